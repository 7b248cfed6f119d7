* ----------------------------------------------------------------------------
* ldo.sp   PMOS-pass regulator, 1.00 V from vbg
* ----------------------------------------------------------------------------

.subckt ldo vdd vss en vbg ib vout

* ---------------------------------------------------------------- bias
XMdiode ib     ib     vss    vss    sg13_lv_nmos  w=4u     l=1u     ; takes the 20 uA
XRbias  ib     nbias  vss    rppd   w=0.5u   l=760u                   ; 400 kOhm
XCbias  nbias  vss    cap_cmim      w=52u    l=52u                    ; 4 pF, filters bias ripple
XMtail  tail   nbias  sw     vss    sg13_lv_nmos  w=120u   l=1u     ng=30  ; 450 uA, fingers as XMdiode
XMsink  mirror nbias  sw     vss    sg13_lv_nmos  w=12u    l=1u     ng=3   ; 50 uA for XMshift
XMsw    sw     en     vss    vss    sg13_lv_nmos  w=16u    l=0.13u

* ---------------------------------------------------------------- error amplifier
* The input pair is cascoded so that the gate follows the sense node, not
* the drain conductance of XMinr. Without the cascodes the gate followed
* 0.93 of the vdd ripple at slow and -40 C and 1.14 at fast and 125 C,
* because the two drains sit at different voltages.
XMinf   senc   fb     tail   vss    sg13_lv_nmos  w=120u   l=0.5u   ; 4 mS at 220 uA
XMinr   gatc   ref    tail   vss    sg13_lv_nmos  w=120u   l=0.5u
XMcf    sense  casc   senc   vss    sg13_lv_nmos  w=160u   l=0.5u
XMcr    gate   casc   gatc   vss    sg13_lv_nmos  w=160u   l=0.5u
XMldm   sense  mirror vdd    vdd    sg13_lv_pmos  w=128u   l=0.5u
XMldg   gate   mirror vdd    vdd    sg13_lv_pmos  w=128u   l=0.5u

* cascode bias, one diode above the tail
XMcb    casc   mirror vdd    vdd    sg13_lv_pmos  w=2u     l=1u     ; 17 uA, tracks vdd
XMcasc  casc   casc   tail   vss    sg13_lv_nmos  w=4u     l=1u     ; 0.15 V on the input pair at slow

* The mirror is closed through a source follower, so the drain of XMinf sits
* one gate-source voltage above the mirror gate. A plain diode left XMinf in
* triode at the slow corner, where the load needs 0.75 V of source-gate.
* The follower runs at 50 uA so that sense stays high enough for XMcf at
* fast, 125 C and 1.14 V, and the mirror tracks vdd up to 20 MHz.
XMshift vdd    sense  mirror vss    sg13_lv_nmos  w=12u    l=1u     ; lifts sense about 0.4 V

* ---------------------------------------------------------------- pass device
XMpass  vout   gate   vdd    vdd    sg13_lv_pmos  w=2000u  l=0.13u  ng=200 ; 10 mA at 0.14 V, slow corner
XMoff   gate   en     vdd    vdd    sg13_lv_pmos  w=1u     l=0.13u  ; pass off while en low

* ---------------------------------------------------------------- reference and feedback
* The reference is filtered here because the gate and tail swing of XMinr
* couples back into its input and would otherwise reach the shared vbg.
* XCref also sets the ripple that this coupling leaves on ref, which the
* loop passes to vout as if it were reference error.
XRref   vbg    ref    vss    rppd   w=0.5u   l=190u                   ; 100 kOhm
XCref   ref    vss    cap_cmim      w=130u   l=130u                   ; 25 pF
XRtop   vout   fb     vss    rppd   w=0.5u   l=40u                    ; vout = 1.667 vbg
XRbot   fb     vss    vss    rppd   w=0.5u   l=60u

* XCfeed bypasses XRtop from about 20 MHz, which cancels the pole of the
* divider against the input gate and gives phase lead near crossover.
XCfeed  vout   fb     cap_cmim      w=16.4u  l=16.4u                  ; 0.4 pF

* The pass device needs its gate to move 1 + gds/gm times the vdd ripple,
* 1.07 to 1.24 over the corners. XCsupply feeds vdd ripple into fb, which
* the loop turns into that extra gate ripple. Its current is in quadrature,
* as the amplifier's output is between its own pole and the zero up to
* 2 MHz, so it cancels the loop's residual there.
XCsupply vdd   fb     cap_cmim      w=5.8u   l=5.8u                   ; 50 fF

* ---------------------------------------------------------------- compensation
* The output decoupling sets the dominant pole. Above 12 MHz XRzero loads the
* pass gate, which holds the amplifier's gain near 4 and keeps the gate
* pole well above the 30 to 70 MHz crossover. Below that the full gain
* returns for rejection. The branch goes to vdd so that the gate follows
* supply ripple.
XRzero  gate   zero   vss    rppd   w=2u     l=7u                     ; 1 kOhm
XCzero  zero   vdd    cap_cmim      w=93u    l=93u                    ; 12.8 pF, zero at 12 MHz

* ---------------------------------------------------------------- decoupling
* One NMOS in inversion, 40000 um2. Fingers of 10 um by 2 um keep its
* channel resistance low into the GHz range.
XMdecap vss    vout   vss    vss    sg13_lv_nmos  w=20000u l=2u     ng=2000 ; 470 to 520 pF over corners

.ends ldo
