* ----------------------------------------------------------------------------
* dmd.sp   4/5 dual-modulus divider with CML inputs
* ----------------------------------------------------------------------------

* The inputs are coupled through MIM capacitors because the divider's common
* mode (vdd - 0.2 V) sits above vddt. The Q converter copies the I one, with
* dummy loads in place of the prescaler, so I and Q see equal loads.
*
* fb is not taken from a flip-flop. It is the I converter's output gated by
* the decoded state 110, so its rising edge follows the ip - in rising
* crossing through two stages only and the flip-flops' clock-to-Q stays out
* of the loop. The decode is held in a transmission-gate latch that is open
* while clk is low, so fb cannot glitch when the state changes. enable_held
* is a dynamic node and is refreshed every clock period.
*
* fb rises on the clock edge that enters state 011. mc reaches flip-flop 1
* through the next-state gate only in state 001, so it is sampled on the
* clock edge two periods after fb rises, and the level there sets whether
* the cycle is 4 (mc = 0) or 5 (mc = 1) clock periods long.
.subckt dmd vddt vss ip in qp qn mc fb

* ---------------------------------------------------------------- input bias
XRBT   vddt      bias      vss       rppd         w=0.5u  l=40u   ; 20.8 kOhm, 12 uA
XRBB   bias      vss       vss       rppd         w=0.5u  l=120u  ; 62.4 kOhm, bias 0.75 vddt
XCB    bias      vss                 cap_cmim     w=10u   l=10u   ; 150 fF, keeps the bias quiet

* ---------------------------------------------------------------- I converter
XCIP   ip        ip_gate             cap_cmim     w=6u    l=6u    ; 54 fF, 0.5 (ip) to 0.8 (in) reaches the gate
XCIN   in        in_gate             cap_cmim     w=6u    l=6u
XRIP   bias      ip_gate   vss       rppd         w=0.5u  l=100u  ; 52 kOhm, high-pass at 25 to 45 MHz
XRIN   bias      in_gate   vss       rppd         w=0.5u  l=100u
XRIT   i_tail    vss       vss       rppd         w=1u    l=2.1u  ; 550 Ohm, 260 uA at 0.14 V
XM1    i_mirror  in_gate   i_tail    vss  sg13_lv_nmos w=6u    l=0.13u ; gain near 5 at 600 MHz
XM2    i_amp     ip_gate   i_tail    vss  sg13_lv_nmos w=6u    l=0.13u
XM3    i_mirror  i_mirror  vddt      vddt sg13_lv_pmos w=12u   l=0.13u ; rests at 0.43 V, near the inverter threshold
XM4    i_amp     i_mirror  vddt      vddt sg13_lv_pmos w=12u   l=0.13u
XM5    clk       i_amp     vss       vss  sg13_lv_nmos w=1.5u  l=0.13u ; three flip-flop clocks
XM6    clk       i_amp     vddt      vddt sg13_lv_pmos w=3u    l=0.13u

* ---------------------------------------------------------------- Q converter
XCQP   qp        qp_gate             cap_cmim     w=6u    l=6u
XCQN   qn        qn_gate             cap_cmim     w=6u    l=6u
XRQP   bias      qp_gate   vss       rppd         w=0.5u  l=100u
XRQN   bias      qn_gate   vss       rppd         w=0.5u  l=100u
XRQT   q_tail    vss       vss       rppd         w=1u    l=2.1u
XM7    q_mirror  qn_gate   q_tail    vss  sg13_lv_nmos w=6u    l=0.13u
XM8    q_amp     qp_gate   q_tail    vss  sg13_lv_nmos w=6u    l=0.13u
XM9    q_mirror  q_mirror  vddt      vddt sg13_lv_pmos w=12u   l=0.13u
XM10   q_amp     q_mirror  vddt      vddt sg13_lv_pmos w=12u   l=0.13u
XM11   clk_q     q_amp     vss       vss  sg13_lv_nmos w=1.5u  l=0.13u
XM12   clk_q     q_amp     vddt      vddt sg13_lv_pmos w=3u    l=0.13u
XM13   vss       q_amp     vss       vss  sg13_lv_nmos w=1.5u  l=0.13u ; fb gate and latch on i_amp
XM14   vddt      q_amp     vddt      vddt sg13_lv_pmos w=8u    l=0.13u
XM15   clk_q_load clk_q    vss       vss  sg13_lv_nmos w=2.22u l=0.13u ng=3 ; three clock pins and the latch on clk
XM16   clk_q_load clk_q    vddt      vddt sg13_lv_pmos w=3.86u l=0.13u ng=3

* ---------------------------------------------------------------- prescaler
XFF1   q1        clk       next      vddt vddt vss  sg13g2_dfrbpq_1
XFF2   q2        clk       q1        vddt vddt vss  sg13g2_dfrbpq_1
XFF3   q3        clk       q2        vddt vddt vss  sg13g2_dfrbpq_1
XNEXT  next      q3        mc        q2   vddt vss  sg13g2_a21oi_1
XSTATE enable_b  q1        q2        vddt vss       sg13g2_nand2_1

* ---------------------------------------------------------------- fb gate
XM17   enable_b  i_amp     enable_held vss  sg13_lv_nmos w=0.5u l=0.13u ; open while clk is low
XM18   enable_b  clk       enable_held vddt sg13_lv_pmos w=0.5u l=0.13u
XM19   fb        i_amp     vss       vss  sg13_lv_nmos w=1u    l=0.13u
XM20   fb        enable_held vss     vss  sg13_lv_nmos w=1u    l=0.13u
XM21   fb        i_amp     fb_stack  vddt sg13_lv_pmos w=8u    l=0.13u ; 85 ps rise into the phase detector
XM22   fb_stack  enable_held vddt    vddt sg13_lv_pmos w=8u    l=0.13u

.ends dmd
