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
* True single-phase flip-flops: a p-latch, a precharged stage and an n-latch,
* each output the inverse of its data. Flip-flop 1 holds the next-state
* gate in its p-latch, so q1 = NOT(q2 OR (q3 AND mc)). Clock gate widths
* add up to about the kit cells' that the Q dummy copies.

* flip-flop 1, next-state gate
XM23   x1_top    q2        vddt      vddt sg13_lv_pmos w=1.5u  l=0.13u ; three in series, rises within half a clock at slow
XM24   x1_mid    q3        x1_top    vddt sg13_lv_pmos w=1.5u  l=0.13u
XM25   x1_mid    mc        x1_top    vddt sg13_lv_pmos w=1.5u  l=0.13u
XM26   x1        clk       x1_mid    vddt sg13_lv_pmos w=0.8u  l=0.13u
XM27   x1        q2        vss       vss  sg13_lv_nmos w=0.5u  l=0.13u
XM28   x1        q3        x1_gated  vss  sg13_lv_nmos w=0.5u  l=0.13u
XM29   x1_gated  mc        vss       vss  sg13_lv_nmos w=0.5u  l=0.13u
XM30   y1        clk       vddt      vddt sg13_lv_pmos w=0.5u  l=0.13u
XM31   y1        x1        y1_foot   vss  sg13_lv_nmos w=0.8u  l=0.13u ; y falls before the next stage's data moves
XM32   y1_foot   clk       vss       vss  sg13_lv_nmos w=0.45u l=0.13u
XM33   q1        y1        vddt      vddt sg13_lv_pmos w=1u    l=0.13u
XM34   q1        clk       q1_foot   vss  sg13_lv_nmos w=0.3u  l=0.13u ; narrow, keeps the precharge glitch small
XM35   q1_foot   y1        vss       vss  sg13_lv_nmos w=0.5u  l=0.13u

* flip-flop 2, gives q2_b
XM36   x2_top    q1        vddt      vddt sg13_lv_pmos w=0.7u  l=0.13u
XM37   x2        clk       x2_top    vddt sg13_lv_pmos w=0.5u  l=0.13u
XM38   x2        q1        vss       vss  sg13_lv_nmos w=0.5u  l=0.13u
XM39   y2        clk       vddt      vddt sg13_lv_pmos w=0.5u  l=0.13u
XM40   y2        x2        y2_foot   vss  sg13_lv_nmos w=0.8u  l=0.13u
XM41   y2_foot   clk       vss       vss  sg13_lv_nmos w=0.45u l=0.13u
XM42   q2_b      y2        vddt      vddt sg13_lv_pmos w=1u    l=0.13u
XM43   q2_b      clk       q2_foot   vss  sg13_lv_nmos w=0.3u  l=0.13u
XM44   q2_foot   y2        vss       vss  sg13_lv_nmos w=0.5u  l=0.13u

* flip-flop 3, gives q3
XM45   x3_top    q2_b      vddt      vddt sg13_lv_pmos w=0.7u  l=0.13u
XM46   x3        clk       x3_top    vddt sg13_lv_pmos w=0.5u  l=0.13u
XM47   x3        q2_b      vss       vss  sg13_lv_nmos w=0.5u  l=0.13u
XM48   y3        clk       vddt      vddt sg13_lv_pmos w=0.5u  l=0.13u
XM49   y3        x3        y3_foot   vss  sg13_lv_nmos w=0.8u  l=0.13u
XM50   y3_foot   clk       vss       vss  sg13_lv_nmos w=0.45u l=0.13u
XM51   q3        y3        vddt      vddt sg13_lv_pmos w=1u    l=0.13u
XM52   q3        clk       q3_foot   vss  sg13_lv_nmos w=0.3u  l=0.13u
XM53   q3_foot   y3        vss       vss  sg13_lv_nmos w=0.5u  l=0.13u

* q2 and the state decode
XM54   q2        q2_b      vss       vss  sg13_lv_nmos w=0.5u  l=0.13u
XM55   q2        q2_b      vddt      vddt sg13_lv_pmos w=1u    l=0.13u
XM56   enable_b  q1        decode    vss  sg13_lv_nmos w=1u    l=0.13u ; drains the held node through the latch
XM57   decode    q2        vss       vss  sg13_lv_nmos w=1u    l=0.13u
XM58   enable_b  q1        vddt      vddt sg13_lv_pmos w=0.5u  l=0.13u
XM59   enable_b  q2        vddt      vddt sg13_lv_pmos w=0.5u  l=0.13u

* start state
* The operating point starts the prescaler in state 100 with fb low. With
* the clock at a DC level the dynamic chain has no single state, and the
* whole loop's operating point failed without these.
.ic v(q1)=1 v(q2_b)=1 v(q2)=0 v(q3)=0 v(enable_held)=1

* ---------------------------------------------------------------- fb gate
XM17   enable_b  i_amp     enable_held vss  sg13_lv_nmos w=0.5u l=0.13u ; open while clk is low
XM18   enable_b  clk       enable_held vddt sg13_lv_pmos w=0.5u l=0.13u
XM19   fb        i_amp     vss       vss  sg13_lv_nmos w=1u    l=0.13u
XM20   fb        enable_held vss     vss  sg13_lv_nmos w=1u    l=0.13u
XM21   fb        i_amp     fb_stack  vddt sg13_lv_pmos w=8u    l=0.13u ; 85 ps rise into the phase detector
XM22   fb_stack  enable_held vddt    vddt sg13_lv_pmos w=8u    l=0.13u

.ends dmd
