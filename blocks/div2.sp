* ----------------------------------------------------------------------------
* div2.sp   CML divide-by-2 with quadrature outputs
* ----------------------------------------------------------------------------

* The clock arrives at about vdd from the ILFD tank, so it is coupled through
* MIM capacitors onto gates biased from the ib diode. The clock transistors
* carry each latch's whole current, with no tail device under them, so the
* current grows with the clock amplitude (2.7 mA at 0.4 V at the typical
* corner).
.subckt div2 vdd vss ckp ckn ip in qp qn ib

* ---------------------------------------------------------------- clock bias
XMdiode   ib           ib           vss          vss sg13_lv_nmos w=1u   l=0.13u ; 0.6 V at 20 uA
XRbiasp   ib           clock_p      vss              rppd         w=0.5u l=6.4u  ; 3.5 kOhm, 1.5 ns with the coupling cap
XRbiasn   ib           clock_n      vss              rppd         w=0.5u l=6.4u
XCclockp  ckp          clock_p                       cap_cmim     w=15.5u l=15.5u ; 360 fF against 80 fF of gates
XCclockn  ckn          clock_n                       cap_cmim     w=15.5u l=15.5u

* ---------------------------------------------------------------- master latch, I
* The threshold spread of the clock transistors moves the point on the clock
* sine where each latch tracks and holds, and it sets most of the divider's
* share of the I/Q error. At 11 um by 0.3 um they hold 1.65 times the area
* of a 10 um by 0.2 um device, for a spread smaller by 1.28 times, and
* carry about the same current at the typical corner.
XMmtrack  master_track clock_p      vss          vss sg13_lv_nmos w=11u  l=0.3u  ; 1.3 mA mean, class AB
XMmhold   master_hold  clock_n      vss          vss sg13_lv_nmos w=11u  l=0.3u
XMmtp     in           qn           master_track vss sg13_lv_nmos w=10u  l=0.13u ; samples Q inverted
XMmtn     ip           qp           master_track vss sg13_lv_nmos w=10u  l=0.13u
XMmhp     in           ip           master_hold  vss sg13_lv_nmos w=12u  l=0.13u ; full swing at the slow corner
XMmhn     ip           in           master_hold  vss sg13_lv_nmos w=12u  l=0.13u
XRmp      vdd          ip           vss              rppd         w=4u   l=6.4u  ; 445 Ohm, 0.6 V swing
XRmn      vdd          in           vss              rppd         w=4u   l=6.4u

* ---------------------------------------------------------------- slave latch, Q
XMstrack  slave_track  clock_n      vss          vss sg13_lv_nmos w=11u  l=0.3u
XMshold   slave_hold   clock_p      vss          vss sg13_lv_nmos w=11u  l=0.3u
XMstp     qn           ip           slave_track  vss sg13_lv_nmos w=10u  l=0.13u
XMstn     qp           in           slave_track  vss sg13_lv_nmos w=10u  l=0.13u
XMshp     qn           qp           slave_hold   vss sg13_lv_nmos w=12u  l=0.13u
XMshn     qp           qn           slave_hold   vss sg13_lv_nmos w=12u  l=0.13u
XRsp      vdd          qp           vss              rppd         w=4u   l=6.4u
XRsn      vdd          qn           vss              rppd         w=4u   l=6.4u

.ends div2
