* ----------------------------------------------------------------------------
* bandgap.sp   current-mode bandgap reference, 0.6 V
* ----------------------------------------------------------------------------

.subckt bandgap vdd vss en vbg

* ---------------------------------------------------------------- enable
XMinvp  enb    en     vdd    vdd    sg13_lv_pmos  w=0.3u   l=0.13u
XMinvn  enb    en     vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u
XMoff   gate   en     vdd    vdd    sg13_lv_pmos  w=0.3u   l=1u     ; mirror off while en low, long against hot leakage

* ---------------------------------------------------------------- core
XMa     ctat   gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u     ; 7.5 uA, long for matching
XMb     ptat   gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u
XMout   raw    gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u
* Self-heating is off in every npn13G2 here. At a few microwatts each
* warms by less than 0.05 K, and the kit's thermal node gave a NaN that
* stopped the transient as XQsense turned on during a supply ramp.
XQa     ctat   ctat   vss    vss    npn13G2       Nx=1     selft=0
XQb     emit   emit   vss    vss    npn13G2       Nx=8     selft=0  ; area ratio 8
XR1     ptat   emit   vss    rppd   w=0.5u   l=38.5u                  ; 20 kOhm, PTAT share
XR2a    ctat   vss    vss    rppd   w=0.5u   l=275u                   ; 145 kOhm, CTAT share
XR2b    ptat   vss    vss    rppd   w=0.5u   l=275u
XR3     raw    vss    vss    rppd   w=0.5u   l=151.9u                 ; sets 0.600 V

* ---------------------------------------------------------------- error amplifier
XMinp   mirror ptat   tail   vss    sg13_lv_nmos  w=2u     l=2u
XMinn   gate   ctat   tail   vss    sg13_lv_nmos  w=2u     l=2u
XMldm   mirror mirror vdd    vdd    sg13_lv_pmos  w=0.9u   l=2u     ; 1 uA each side
XMldg   gate   mirror vdd    vdd    sg13_lv_pmos  w=0.9u   l=2u
XRtail  tail   vss    vss    rppd   w=0.5u   l=380u                   ; 2 uA set by the base-emitter level
XCc     gate   vdd    cap_cmim      w=20u    l=20u                    ; dominant pole

* ---------------------------------------------------------------- start-up
* XQsense copies the current of XQa, which is nil in the state where both
* bipolars are off and the amplifier balances at any small current. Four
* times that current on sense is held against XMhold and, while kick is
* high, XMhigh too, so release takes about sixteen times the current that
* re-engages, and XCsense delays re-engaging by about 5 us.
XQsense qsc    ctat   vss    vss    npn13G2       Nx=1     selft=0
XMsd    qsc    qsc    vdd    vdd    sg13_lv_pmos  w=2u     l=1u     ; keeps XQsense out of saturation
XMsc    sense  qsc    vdd    vdd    sg13_lv_pmos  w=8u     l=1u     ng=4   ; four times XMsd
XMhold  sense  en     vss    vss    sg13_lv_nmos  w=0.15u  l=160u   ; 0.12 uA, re-engage level
XMhigh  sense  kick   vss    vss    sg13_lv_nmos  w=0.15u  l=10u    ; 2 uA more until release
XCsense sense  vss    cap_cmim      w=26u    l=26u                    ; 1 pF, re-engage after 5 us
XMclear sense  enb    vss    vss    sg13_lv_nmos  w=0.3u   l=0.5u   ; start from inject when en rises

* kick, NOR of sense and enb. The enb device sits at the rail, so that
* knor is driven while enabled. With sense at the rail, knor was held by
* leakage alone (about 1 TOhm at slow and -40 degrees C).
XMkp1   knor   enb    vdd    vdd    sg13_lv_pmos  w=0.3u   l=0.5u
XMkp2   kick   sense  knor   vdd    sg13_lv_pmos  w=0.3u   l=0.5u
XMkn1   kick   sense  vss    vss    sg13_lv_nmos  w=0.3u   l=0.5u
XMkn2   kick   enb    vss    vss    sg13_lv_nmos  w=0.3u   l=0.5u

* XMkick pulls the mirror gate down only as far as the amplifier's tail.
* Pulled to vss it lifted the core past release at supplies near 0.7 V,
* where the amplifier cannot hold the core, and on a 1 ms ramp the core
* then fell back and re-engaged over and over.
XMkick  gate   kick   tail   vss    sg13_lv_nmos  w=0.3u   l=2u     ; pulls the mirror on

* ---------------------------------------------------------------- output filter
XCraw   raw    vss    cap_cmim      w=20u    l=20u
XRf     raw    vbg    vss    rppd   w=0.5u   l=945u                   ; 500 kOhm
XCf     vbg    vss    cap_cmim      w=52u    l=52u                    ; 4 pF, 80 kHz

.ends bandgap
