* ----------------------------------------------------------------------------
* bias.sp   constant-gm current reference, twelve 20 uA outputs
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11

* ---------------------------------------------------------------- enable
XMinvp  enb    en     vdd    vdd    sg13_lv_pmos  w=0.3u   l=0.13u
XMinvn  enb    en     vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u
XMoff   gate   en     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  ; mirror off while en low

* ---------------------------------------------------------------- core
* Mirrored devices keep equal finger widths, because the kit's transistors
* carry a strong width dependence that would upset the ratios otherwise.
XMn1    ngate  ngate  vss    vss    sg13_lv_nmos  w=2u     l=1u     ; 0.17 V overdrive at 10 uA
XMn2    gate   ngate  degen  vss    sg13_lv_nmos  w=8u     l=1u     ng=4   ; four times XMn1
XRs     degen  vss    vss    rppd   w=1u     l=39.5u                  ; 10 kOhm, gm of XMn1 is 1/R
XMp1    ngate  gate   vdd    vdd    sg13_lv_pmos  w=7u     l=1u     ; 10 uA
XMp2    gate   gate   vdd    vdd    sg13_lv_pmos  w=7u     l=1u

* ---------------------------------------------------------------- outputs
XMo0    ib0    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2   ; twice XMp2, 20 uA, 0.19 V saturation
XMo1    ib1    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo2    ib2    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo3    ib3    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo4    ib4    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo5    ib5    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo6    ib6    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo7    ib7    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo8    ib8    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo9    ib9    gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo10   ib10   gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2
XMo11   ib11   gate   vdd    vdd    sg13_lv_pmos  w=14u    l=1u     ng=2

* ---------------------------------------------------------------- start-up
XMup    kick   enb    vdd    vdd    sg13_lv_pmos  w=0.15u  l=10u    ; 0.6 uA pull-up
XMsense kick   ngate  vss    vss    sg13_lv_nmos  w=1u     l=0.5u
XMclamp kick   enb    vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u
XMkick  gate   kick   vss    vss    sg13_lv_nmos  w=0.5u   l=1u

.ends bias
