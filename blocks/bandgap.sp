* ----------------------------------------------------------------------------
* bandgap.sp   current-mode bandgap reference, 0.6 V
* ----------------------------------------------------------------------------

.subckt bandgap vdd vss en vbg

* ---------------------------------------------------------------- enable
XMinvp  enb    en     vdd    vdd    sg13_lv_pmos  w=0.3u   l=0.13u
XMinvn  enb    en     vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u
XMoff   gate   en     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  ; mirror off while en low

* ---------------------------------------------------------------- core
XMa     ctat   gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u     ; 7.5 uA, long for matching
XMb     ptat   gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u
XMout   raw    gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u
* Self-heating is off in every npn13G2 here. At a few microwatts each
* warms by less than 0.05 K, and the kit's thermal node gave a NaN that
* stopped the transient as XQsense turned on during a supply ramp.
XQa     ctat   ctat   vss    vss    npn13G2       Nx=1     selft=0
XQb     emit   emit   vss    vss    npn13G2       Nx=8     selft=0  ; area ratio 8
XR1     ptat   emit   vss    rppd   w=0.5u   l=40u                    ; 21 kOhm, PTAT share
XR2a    ctat   vss    vss    rppd   w=0.5u   l=275u                   ; 145 kOhm, CTAT share
XR2b    ptat   vss    vss    rppd   w=0.5u   l=275u
XR3     raw    vss    vss    rppd   w=0.5u   l=153.9u                 ; sets 0.600 V

* ---------------------------------------------------------------- error amplifier
XMinp   mirror ptat   tail   vss    sg13_lv_nmos  w=2u     l=2u
XMinn   gate   ctat   tail   vss    sg13_lv_nmos  w=2u     l=2u
XMldm   mirror mirror vdd    vdd    sg13_lv_pmos  w=0.9u   l=2u     ; 1 uA each side
XMldg   gate   mirror vdd    vdd    sg13_lv_pmos  w=0.9u   l=2u
XRtail  tail   vss    vss    rppd   w=0.5u   l=380u                   ; 2 uA set by the base-emitter level
XCc     gate   vdd    cap_cmim      w=20u    l=20u                    ; dominant pole

* ---------------------------------------------------------------- start-up
* XQsense copies the current of XQa, which is nil in the state where both
* bipolars are off and the amplifier balances at any small current. Its
* doubled copy on sense is held against XMhold, and against XMhigh too
* while kick is high, so release takes twice the current that re-engages.
XQsense qsc    ctat   vss    vss    npn13G2       Nx=1     selft=0
XMsd    qsc    qsc    vdd    vdd    sg13_lv_pmos  w=2u     l=1u     ; keeps XQsense out of saturation
XMsc    sense  qsc    vdd    vdd    sg13_lv_pmos  w=4u     l=1u     ng=2   ; twice XMsd
XMhold  sense  en     vss    vss    sg13_lv_nmos  w=0.15u  l=40u    ; 0.5 uA, re-engage level
XMhigh  sense  kick   vss    vss    sg13_lv_nmos  w=0.15u  l=40u    ; 0.5 uA more until release

* kick, NOR of sense and enb
XMkp1   knor   sense  vdd    vdd    sg13_lv_pmos  w=0.3u   l=0.5u
XMkp2   kick   enb    knor   vdd    sg13_lv_pmos  w=0.3u   l=0.5u
XMkn1   kick   sense  vss    vss    sg13_lv_nmos  w=0.3u   l=0.5u
XMkn2   kick   enb    vss    vss    sg13_lv_nmos  w=0.3u   l=0.5u
XMkick  gate   kick   vss    vss    sg13_lv_nmos  w=0.3u   l=2u     ; pulls the mirror on, leaks little hot

* ---------------------------------------------------------------- output filter
XCraw   raw    vss    cap_cmim      w=20u    l=20u
XRf     raw    vbg    vss    rppd   w=0.5u   l=945u                   ; 500 kOhm
XCf     vbg    vss    cap_cmim      w=52u    l=52u                    ; 4 pF, 80 kHz

.ends bandgap
