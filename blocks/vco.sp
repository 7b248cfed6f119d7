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
* Gate on the tank and channel on vtune, so the capacitance falls and the
* frequency rises as vtune rises.
XMvarp   vtune outp  vtune vss   sg13_lv_nmos  w=70u   l=0.25u ng=35 rfmode=1  ; 57 MHz/V at 3.55 GHz, typical
XMvarn   vtune outn  vtune vss   sg13_lv_nmos  w=70u   l=0.25u ng=35 rfmode=1

* ---------------------------------------------------------------- fixed tank
XCfixp   outp  outn  cap_cmim    w=20u   l=11.29u                     ; top band 3.83 GHz at typical
XCfixn   outn  outp  cap_cmim    w=20u   l=11.29u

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
