* ----------------------------------------------------------------------------
* bandgap.sp   current-mode bandgap reference, 0.6 V
* ----------------------------------------------------------------------------

.subckt bandgap vdd vss en vbg

* ---------------------------------------------------------------- enable
XMinvp  enb    en     vdd    vdd    sg13_lv_pmos  w=0.3u   l=0.13u
XMinvn  enb    en     vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u
XMoff   gate   en     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  ; mirror off while en low

* ---------------------------------------------------------------- core
XMa     ctat   gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u     ; 9 uA, long for matching
XMb     ptat   gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u
XMout   raw    gate   vdd    vdd    sg13_lv_pmos  w=8u     l=2u
XQa     ctat   ctat   vss    vss    npn13G2       Nx=1
XQb     emit   emit   vss    vss    npn13G2       Nx=8                ; area ratio 8
XR1     ptat   emit   vss    rppd   w=0.5u   l=34u                    ; 18 kOhm, PTAT share
XR2a    ctat   vss    vss    rppd   w=0.5u   l=275u                   ; 145 kOhm, CTAT share
XR3     raw    vss    vss    rppd   w=0.5u   l=132.7u                 ; sets 0.600 V

* XR2b is made 9 % shorter than XR2a on purpose. With equal resistors the
* state in which both transistors are off balances the amplifier at any small
* current, and the start-up sense releases before the core reaches its point.
XR2b    ptat   vss    vss    rppd   w=0.5u   l=250u

* ---------------------------------------------------------------- error amplifier
XMinp   mirror ptat   tail   vss    sg13_lv_nmos  w=2u     l=2u
XMinn   gate   ctat   tail   vss    sg13_lv_nmos  w=2u     l=2u
XMldm   mirror mirror vdd    vdd    sg13_lv_pmos  w=0.9u   l=2u     ; 1 uA each side
XMldg   gate   mirror vdd    vdd    sg13_lv_pmos  w=0.9u   l=2u
XRtail  tail   vss    vss    rppd   w=0.5u   l=380u                   ; 2 uA set by the base-emitter level
XCc     gate   vdd    cap_cmim      w=20u    l=20u                    ; dominant pole

* ---------------------------------------------------------------- start-up
XMup    kick   enb    vdd    vdd    sg13_lv_pmos  w=0.15u  l=10u    ; 0.6 uA pull-up
XMsense kick   ctat   vss    vss    sg13_lv_nmos  w=1u     l=0.5u
XMclamp kick   enb    vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u
XMkick  gate   kick   vss    vss    sg13_lv_nmos  w=0.5u   l=1u

* ---------------------------------------------------------------- output filter
XCraw   raw    vss    cap_cmim      w=20u    l=20u
XRf     raw    vbg    vss    rppd   w=0.5u   l=945u                   ; 500 kOhm
XCf     vbg    vss    cap_cmim      w=52u    l=52u                    ; 4 pF, 80 kHz

.ends bandgap
