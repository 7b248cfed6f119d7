* ----------------------------------------------------------------------------
* vco.sp   LC oscillator with MIM band bank
* ----------------------------------------------------------------------------

.subckt vco vdd vss vtune band0 band1 band2 band3 band4 outp outn ctap ib

* ---------------------------------------------------------------- bias
* Mirrored devices keep equal finger widths, because the kit's transistors
* carry a strong width dependence that would upset the ratios otherwise.
XMib     ib    ib    vss   vss   sg13_lv_nmos  w=2u    l=1u    ng=1   ; 20 uA diode, 0.49 V
XMsink   pc    ib    vss   vss   sg13_lv_nmos  w=10u   l=1u    ng=5   ; five times XMib, 100 uA
XMref    n1    pb    vdd   vdd   sg13_lv_pmos  w=30u   l=0.4u  ng=2   ; 15 um fingers as in XMtail
XMrefc   pb    pc    n1    vdd   sg13_lv_pmos  w=8u    l=0.13u ng=1   ; 8 um finger as in XMcas
XRcas    pb    pc    vss   rppd  w=1u    l=11.4u b=0                  ; 3 kOhm, 0.2 V across XMref and XMtail
XCpb     pb    vdd   cap_cmim    w=20u   l=20u                        ; 0.6 pF, mirror noise
XCpc     pc    vdd   cap_cmim    w=20u   l=20u

* ---------------------------------------------------------------- tail
XMtail   tm    pb    vdd   vdd   sg13_lv_pmos  w=960u  l=0.4u  ng=64  ; 32 times XMref, 3.1 mA
XMcas    ctap  pc    tm    vdd   sg13_lv_pmos  w=256u  l=0.13u ng=32  ; 0.35 V across at typical

* ---------------------------------------------------------------- core
XM1      outp  outn  vss   vss   sg13_lv_nmos  w=40u   l=0.13u ng=10  ; 13 mS, 2.8 times the coil loss
XM2      outn  outp  vss   vss   sg13_lv_nmos  w=40u   l=0.13u ng=10

* ---------------------------------------------------------------- varactors
* Gate on the tank through XCv and channel on vtune, so the capacitance falls
* and the frequency rises as vtune rises. With the gates at the tank's own
* 0.54 V the transition sat near vtune 0.3 V, and the gain fell from
* 150 MHz/V there to 10 MHz/V above 0.6 V. The gates are therefore AC
* coupled and held at vvar, two NMOS diodes high (1.04 V at typical), which
* puts the transition at mid-window and makes it follow the threshold over
* corners.
XMvb     vvar_raw pb  vdd   vdd   sg13_lv_pmos  w=3u    l=0.4u  ng=1   ; about 10 uA from the tail mirror
XMd1     vvar_raw vvar_raw vmid vss sg13_lv_nmos w=1u   l=1u    ng=1
XMd2     vmid  vmid  vss   vss   sg13_lv_nmos  w=1u    l=1u    ng=1
XRvvar   vvar_raw vvar vss rppd  w=0.5u  l=200u  b=0                  ; 104 kOhm, 140 ns with XCvvar
XCvvar   vvar  vss   cap_cmim    w=30u   l=30u                        ; 1.35 pF
XCvp     outp  gvarp cap_cmim    w=30u   l=30u                        ; 1.35 pF, 17 times the varactor
XCvn     outn  gvarn cap_cmim    w=30u   l=30u
XRvp     vvar  gvarp vss   rppd  w=0.5u  l=40u   b=0                  ; 21 kOhm, 2 % of the tank's Q
XRvn     vvar  gvarn vss   rppd  w=0.5u  l=40u   b=0
XMvarp   vvar_tune gvarp vvar_tune vss sg13_lv_nmos w=24u l=0.25u ng=12 rfmode=1  ; 66 MHz/V at 0.6 V, typical
XMvarn   vvar_tune gvarn vvar_tune vss sg13_lv_nmos w=24u l=0.25u ng=12 rfmode=1

* The varactors' channels carry 2f0 in common mode, which put 12 to 16 mV
* of ripple on vtune at the pump. XRtune and XCtune keep it inside the
* block, with the pole at 80 MHz (1 degree at 1.5 MHz). XCtune adds to the
* filter's C2 at the loop's frequencies, so the filter's own C2 is smaller.
XRtune   vtune vvar_tune vss   rppd  w=1u    l=38.5u b=0                  ; 10 kOhm
XCtune   vvar_tune vss   cap_cmim    w=11.5u l=11.5u                      ; 0.2 pF, 115 Ohm at 7 GHz

* ---------------------------------------------------------------- fixed tank
XCfixp   outp  outn  cap_cmim    w=20u   l=11.6u                      ; top band 3.84 GHz at typical
XCfixn   outn  outp  cap_cmim    w=20u   l=11.6u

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
