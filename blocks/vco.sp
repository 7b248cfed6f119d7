* ----------------------------------------------------------------------------
* vco.sp   LC oscillator with MIM band bank
* ----------------------------------------------------------------------------

.subckt vco vdd vss vtune band0 band1 band2 band3 band4 outp outn ctap ib

* ---------------------------------------------------------------- bias
* Mirrored devices keep equal finger widths, because the kit's transistors
* carry a strong width dependence that would upset the ratios otherwise.
XMib     ib    ib    vss   vss   sg13_lv_nmos  w=2u    l=1u    ng=1   ; 20 uA diode, 0.49 V
XMsink   pc    ib    vss   vss   sg13_lv_nmos  w=10u   l=1u    ng=5   ; five times XMib, 100 uA
XMref    n1    pb    vdd   vdd   sg13_lv_pmos  w=90u   l=1u    ng=6   ; 15 um fingers as in XMtail
XMrefc   pb    pc    n1    vdd   sg13_lv_pmos  w=12u   l=0.2u  ng=2   ; 6 um fingers as in XMcas
XRcas    pb    pc    vss   rppd  w=1u    l=15.1u b=0                  ; 4 kOhm, 0.28 V across XMref and XMtail
XCpb     pb    vdd   cap_cmim    w=20u   l=20u                        ; 0.6 pF, mirror noise
XCpc     pc    vdd   cap_cmim    w=20u   l=20u

* ---------------------------------------------------------------- tail
* The swing moves the frequency by about 25 kHz per uA of tail current.
* With a 0.4 um tail at 0.21 V the current rose 34 % per volt of vdd and
* the oscillator pushed -20 MHz/V, so the tail is 1 um long with 0.28 V
* across. The cascode stays short, because its drain capacitance on ctap
* follows vdd: a 1024 um by 0.5 um cascode pushed +22 MHz/V at slow even
* with an ideal tail current.
XMtail   tm    pb    vdd   vdd   sg13_lv_pmos  w=2880u l=1u    ng=192 ; 32 times XMref, 3.1 mA
XMcas    ctap  pc    tm    vdd   sg13_lv_pmos  w=384u  l=0.2u  ng=64  ; 0.32 V across at typical

* ---------------------------------------------------------------- core
XM1      outp  outn  vss   vss   sg13_lv_nmos  w=40u   l=0.13u ng=10  ; 13 mS, 2.8 times the coil loss
XM2      outn  outp  vss   vss   sg13_lv_nmos  w=40u   l=0.13u ng=10

* ---------------------------------------------------------------- varactors
* Gate on the tank through a MIM capacitor and channel on vtune, so the
* capacitance falls and the frequency rises as vtune rises. One gate bias
* stepped the capacitance over about 0.3 V, so the varactor is split into
* four slices whose gates sit at 0.40, 0.55, 0.75 and 1.00 of vdd. A slice's
* gain spreads about 0.5 V wide because the tank swing sweeps its gate, and
* a slice at vdd still peaks near vtune 0.7 V. The end slices are therefore
* the large ones. Every finger is 0.25 um wide, which lowers the threshold
* and moves each slice about 0.1 V up the window. The top slice's gates
* keep the single varactor's names (gvarp, gvarn), which the noise budget
* reads for the varactors' control voltage.
XMv1p    vvar_tune g1p vvar_tune vss sg13_lv_nmos w=6u  l=0.25u ng=24 rfmode=1  ; lowest slice, carries vtune 0.3 V
XMv1n    vvar_tune g1n vvar_tune vss sg13_lv_nmos w=6u  l=0.25u ng=24 rfmode=1
XMv2p    vvar_tune g2p vvar_tune vss sg13_lv_nmos w=1u  l=0.25u ng=4  rfmode=1
XMv2n    vvar_tune g2n vvar_tune vss sg13_lv_nmos w=1u  l=0.25u ng=4  rfmode=1
XMv3p    vvar_tune g3p vvar_tune vss sg13_lv_nmos w=1u  l=0.25u ng=4  rfmode=1
XMv3n    vvar_tune g3n vvar_tune vss sg13_lv_nmos w=1u  l=0.25u ng=4  rfmode=1
XMv4p    vvar_tune gvarp vvar_tune vss sg13_lv_nmos w=10.5u l=0.25u ng=42 rfmode=1 ; top slice, carries vdd - 0.3 V
XMv4n    vvar_tune gvarn vvar_tune vss sg13_lv_nmos w=10.5u l=0.25u ng=42 rfmode=1

* coupling, about 17 times each slice
XCv1p    outp  g1p   cap_cmim    w=15u   l=15u
XCv1n    outn  g1n   cap_cmim    w=15u   l=15u
XCv2p    outp  g2p   cap_cmim    w=7u    l=7u
XCv2n    outn  g2n   cap_cmim    w=7u    l=7u
XCv3p    outp  g3p   cap_cmim    w=7u    l=7u
XCv3n    outn  g3n   cap_cmim    w=7u    l=7u
XCv4p    outp  gvarp cap_cmim    w=19.9u l=19.9u
XCv4n    outn  gvarn cap_cmim    w=19.9u l=19.9u

* gate feeds, each slice loading the tank as the single varactor's 21 kOhm did
XRv1p    b1    g1p   vss   rppd  w=0.5u  l=161.5u b=0                 ; 84 kOhm
XRv1n    b1    g1n   vss   rppd  w=0.5u  l=161.5u b=0
XRv2p    b2    g2p   vss   rhigh w=0.5u  l=170u   b=0                 ; 500 kOhm
XRv2n    b2    g2n   vss   rhigh w=0.5u  l=170u   b=0
XRv3p    b3    g3p   vss   rhigh w=0.5u  l=170u   b=0
XRv3n    b3    g3n   vss   rhigh w=0.5u  l=170u   b=0
XRv4p    b4    gvarp vss   rppd  w=0.5u  l=92.3u  b=0                 ; 48 kOhm
XRv4n    b4    gvarn vss   rppd  w=0.5u  l=92.3u  b=0

* ---------------------------------------------------------------- gate-bias ladder
* The ladder divides vdd, so the slices follow the window's top end over
* corners. Every tap is filtered near 10 kHz, because the top slice carries
* most of the gain near vdd - 0.3 V and would turn supply ripple into
* frequency. The string draws 10 uA: at 1.2 MOhm the pump deck with this
* block in place found no operating point at slow.
XRl1     t1    vss   vss   rhigh w=0.5u  l=16.2u  b=0                 ; 48 kOhm, tap at 0.40 vdd
XRl2     t2    t1    vss   rhigh w=0.5u  l=6.09u  b=0                 ; 18 kOhm, tap at 0.55 vdd
XRl3     t3    t2    vss   rhigh w=0.5u  l=8.12u  b=0                 ; 24 kOhm, tap at 0.75 vdd
XRl4     vdd   t3    vss   rhigh w=0.5u  l=10.15u b=0                 ; 30 kOhm

XRf1     t1    b1    vss   rhigh w=0.5u  l=169u   b=3                 ; 2 MOhm in four legs
XRf2     t2    b2    vss   rhigh w=0.5u  l=169u   b=3
XRf3     t3    b3    vss   rhigh w=0.5u  l=169u   b=3
XRf4     vdd   b4    vss   rhigh w=0.5u  l=169u   b=3
XCf1     b1    vss   cap_cmim    w=69.3u l=69.3u                      ; 7.2 pF
XCf2     b2    vss   cap_cmim    w=69.3u l=69.3u
XCf3     b3    vss   cap_cmim    w=69.3u l=69.3u
XCf4     b4    vss   cap_cmim    w=69.3u l=69.3u

* The varactors' channels carry 2f0 in common mode, which put 12 to 16 mV
* of ripple on vtune at the pump. XRtune and XCtune keep it inside the
* block, with the pole at 80 MHz (1 degree at 1.5 MHz). XCtune adds to the
* filter's C2 at the loop's frequencies, so the filter's own C2 is smaller.
XRtune   vtune vvar_tune vss   rppd  w=1u    l=38.5u b=0                  ; 10 kOhm
XCtune   vvar_tune vss   cap_cmim    w=11.5u l=11.5u                      ; 0.2 pF, 115 Ohm at 7 GHz

* ---------------------------------------------------------------- fixed tank
XCfixp   outp  outn  cap_cmim    w=20u   l=11.13u                     ; top band 3.84 GHz at typical
XCfixn   outn  outp  cap_cmim    w=20u   l=11.13u

* ---------------------------------------------------------------- band bank
* Each bit is a MIM pair with an NMOS switch between the bottom plates, whose
* mid-point is a virtual ground. The unit is 23 fF on each side, and each
* length carries 0.24 um beyond the binary value to cover the fixed parasitic
* of the bias resistors, which keeps the steps equal.
*
* The bank inverters run from ctap, so an open switch's plates sit at the
* tank's own DC level. From vdd the plates would swing to 1.7 V and the bank
* would move with the supply.
XC0p     outp  x0p   cap_cmim    w=5u    l=3.05u                      ; 1 unit
XC0n     outn  x0n   cap_cmim    w=5u    l=3.05u
XMsw0    x0p   band0 x0n   vss   sg13_lv_nmos  w=4u    l=0.13u ng=2   ; 165 Ohm, Q 25 when on
XI0      x0b   band0 ctap  vss   sg13g2_inv_1
XR0p     x0b   x0p   vss   rppd  w=0.5u  l=38u   b=0                  ; 20 kOhm, far above the tank
XR0n     x0b   x0n   vss   rppd  w=0.5u  l=38u   b=0

XC1p     outp  x1p   cap_cmim    w=5u    l=5.93u                      ; 2 units
XC1n     outn  x1n   cap_cmim    w=5u    l=5.93u
XMsw1    x1p   band1 x1n   vss   sg13_lv_nmos  w=8u    l=0.13u ng=4
XI1      x1b   band1 ctap  vss   sg13g2_inv_1
XR1p     x1b   x1p   vss   rppd  w=0.5u  l=38u   b=0
XR1n     x1b   x1n   vss   rppd  w=0.5u  l=38u   b=0

XC2p     outp  x2p   cap_cmim    w=5u    l=11.69u                     ; 4 units
XC2n     outn  x2n   cap_cmim    w=5u    l=11.69u
XMsw2    x2p   band2 x2n   vss   sg13_lv_nmos  w=16u   l=0.13u ng=8
XI2      x2b   band2 ctap  vss   sg13g2_inv_1
XR2p     x2b   x2p   vss   rppd  w=0.5u  l=38u   b=0
XR2n     x2b   x2n   vss   rppd  w=0.5u  l=38u   b=0

XC3p     outp  x3p   cap_cmim    w=5u    l=23.2u                      ; 8 units
XC3n     outn  x3n   cap_cmim    w=5u    l=23.2u
XMsw3    x3p   band3 x3n   vss   sg13_lv_nmos  w=32u   l=0.13u ng=16
XI3      x3b   band3 ctap  vss   sg13g2_inv_1
XR3p     x3b   x3p   vss   rppd  w=0.5u  l=38u   b=0
XR3n     x3b   x3n   vss   rppd  w=0.5u  l=38u   b=0

XC4p     outp  x4p   cap_cmim    w=5u    l=46.24u                     ; 16 units
XC4n     outn  x4n   cap_cmim    w=5u    l=46.24u
XMsw4    x4p   band4 x4n   vss   sg13_lv_nmos  w=64u   l=0.13u ng=32  ; 10 Ohm, Q 26 when on
XI4      x4b   band4 ctap  vss   sg13g2_inv_1
XR4p     x4b   x4p   vss   rppd  w=0.5u  l=38u   b=0
XR4n     x4b   x4n   vss   rppd  w=0.5u  l=38u   b=0

.ends vco
