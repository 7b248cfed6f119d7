* ----------------------------------------------------------------------------
* ldo.sp   PMOS-pass regulator, 1.00 V from vbg
* ----------------------------------------------------------------------------

.subckt ldo vdd vss en vbg ib vout

* ---------------------------------------------------------------- bias
XMdiode ib     ib     vss    vss    sg13_lv_nmos  w=4u     l=1u     ; takes the 20 uA
XRbias  ib     nbias  vss    rppd   w=0.5u   l=760u                   ; 400 kOhm
XCbias  nbias  vss    cap_cmim      w=52u    l=52u                    ; 4 pF, filters bias ripple
XMtail  tail   nbias  sw     vss    sg13_lv_nmos  w=80u    l=1u     ng=20  ; 330 uA, fingers as XMdiode
XMsink  mirror nbias  sw     vss    sg13_lv_nmos  w=4u     l=1u     ; 20 uA for XMshift
XMsw    sw     en     vss    vss    sg13_lv_nmos  w=16u    l=0.13u

* ---------------------------------------------------------------- error amplifier
XMinf   sense  fb     tail   vss    sg13_lv_nmos  w=80u    l=0.5u   ; 2.9 mS at 160 uA
XMinr   gate   ref    tail   vss    sg13_lv_nmos  w=80u    l=0.5u
XMldm   sense  mirror vdd    vdd    sg13_lv_pmos  w=128u   l=0.5u
XMldg   gate   mirror vdd    vdd    sg13_lv_pmos  w=128u   l=0.5u

* The mirror is closed through a source follower, so the drain of XMinf sits
* one gate-source voltage above the mirror gate. A plain diode left XMinf in
* triode at the slow corner, where the load needs 0.75 V of source-gate.
XMshift vdd    sense  mirror vss    sg13_lv_nmos  w=16u    l=0.5u

* ---------------------------------------------------------------- pass device
XMpass  vout   gate   vdd    vdd    sg13_lv_pmos  w=2000u  l=0.13u  ng=200 ; 10 mA at 0.14 V, slow corner
XMoff   gate   en     vdd    vdd    sg13_lv_pmos  w=1u     l=0.13u  ; pass off while en low

* ---------------------------------------------------------------- reference and feedback
* The reference is filtered here because the gate and tail swing of XMinr
* couples back into its input and would otherwise reach the shared vbg.
XRref   vbg    ref    vss    rppd   w=0.5u   l=190u                   ; 100 kOhm
XCref   ref    vss    cap_cmim      w=72u    l=72u                    ; 7.8 pF
XRtop   vout   fb     vss    rppd   w=0.5u   l=40u                    ; vout = 1.667 vbg
XRbot   fb     vss    vss    rppd   w=0.5u   l=60u

* XCfeed bypasses XRtop from about 15 MHz, which cancels the pole of the
* divider against the input gate and gives phase lead near crossover.
XCfeed  vout   fb     cap_cmim      w=18u    l=18u                    ; 0.5 pF

* ---------------------------------------------------------------- compensation
* The output decoupling sets the dominant pole. Above 9 MHz XRzero loads the
* pass gate, which holds the amplifier's gain near 3.5 and keeps the gate
* pole well above the 30 to 70 MHz crossover. Below that the full gain
* returns for rejection. The branch goes to vdd so that the gate follows
* supply ripple.
XRzero  gate   zero   vss    rppd   w=2u     l=11u                    ; 1.5 kOhm
XCzero  zero   vdd    cap_cmim      w=90u    l=90u                    ; 12 pF, zero at 9 MHz

* ---------------------------------------------------------------- decoupling
* One NMOS in inversion, 40000 um2. Fingers of 10 um by 2 um keep its
* channel resistance low into the GHz range.
XMdecap vss    vout   vss    vss    sg13_lv_nmos  w=20000u l=2u     ng=2000 ; 470 to 520 pF over corners

.ends ldo
