* ----------------------------------------------------------------------------
* lanebuf.sp   CML-to-CMOS lane buffer, four phases
* ----------------------------------------------------------------------------

* Each phase is one CMOS driver whose NMOS and PMOS gates are coupled
* separately from the CML stage. The NMOS gates are biased from the ib diode
* and the PMOS gates from a PMOS diode under vddl, so both devices switch
* with more overdrive than an inverter biased at its trip point, and the
* drive does not follow vddl. The 8 kOhm bias resistors let the gates
* settle within a few output cycles at the cost of a 35 % droop per half
* period, which every phase shares.
*
* The kit draws one length spread per device, whatever its width, and at
* 0.13 to 0.15 um that spread sets most of the phase error. The drivers are
* therefore drawn as repeated narrow devices of about the same total width,
* which averages the spread over the copies without adding gate area or
* load.
.subckt lanebuf vdd vddl vss ip in qp qn p0 p90 p180 p270 ib

* ---------------------------------------------------------------- bias
XMdiode  ib        ib        vss      vss  sg13_lv_nmos w=0.7u l=0.5u  ; 0.59 V at 20 uA, also the NMOS gate bias
XMtaili  tail_i    ib        vss      vss  sg13_lv_nmos w=15u  l=0.5u  ; 0.55 mA, long for matching
XMtailq  tail_q    ib        vss      vss  sg13_lv_nmos w=15u  l=0.5u
XMpdiode bias_p    bias_p    vddl     vddl sg13_lv_pmos w=0.6u l=0.13u ; vddl - 0.71 V, PMOS gate bias
XRpdiode bias_p    vss       vss           rppd         w=0.5u l=30u   ; 20 uA through 16 kOhm

* ---------------------------------------------------------------- CML stage
XMip     drive0    ip        tail_i   vss  sg13_lv_nmos w=12u  l=0.13u ; keeps the tail saturated at slow
XMin     drive180  in        tail_i   vss  sg13_lv_nmos w=12u  l=0.13u
XMqp     drive90   qp        tail_q   vss  sg13_lv_nmos w=12u  l=0.13u
XMqn     drive270  qn        tail_q   vss  sg13_lv_nmos w=12u  l=0.13u
XR0      vdd       drive0    vss           rppd         w=1u   l=5u    ; 1.35 kOhm, 0.65 V swing
XR180    vdd       drive180  vss           rppd         w=1u   l=5u
XR90     vdd       drive90   vss           rppd         w=1u   l=5u
XR270    vdd       drive270  vss           rppd         w=1u   l=5u

* ---------------------------------------------------------------- driver p0
* The rising edge of each phase is the PMOS charging its load. The PMOS is
* eight copies at 0.15 um and the NMOS two copies of 4 um, which cuts the
* length spread's share of the phase error by 2 and 1.4 times against two
* and one copies. Narrow copies drive more per micron in the kit, so the
* PMOS copies are 1.9 um rather than 2 um to keep the delay and duty cycle
* of two 8 um devices.
XCn0     drive0    gate_n0                 cap_cmim     w=8u   l=8u     ; 96 fF against 15 fF of gate
XCp0     drive0    gate_p0                 cap_cmim     w=10u  l=10u    ; 150 fF against 30 fF of gate
XRn0     ib        gate_n0   vss           rppd         w=0.5u l=16u    ; 8.4 kOhm
XRp0     bias_p    gate_p0   vss           rppd         w=0.5u l=16u
XMn0a    p0        gate_n0   vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMn0b    p0        gate_n0   vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMp0a    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u  ; 150 fF in 120 ps
XMp0b    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp0c    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp0d    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp0e    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp0f    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp0g    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp0h    p0        gate_p0   vddl     vddl sg13_lv_pmos w=1.9u l=0.15u

* ---------------------------------------------------------------- driver p90
XCn90    drive90   gate_n90                cap_cmim     w=8u   l=8u
XCp90    drive90   gate_p90                cap_cmim     w=10u  l=10u
XRn90    ib        gate_n90  vss           rppd         w=0.5u l=16u
XRp90    bias_p    gate_p90  vss           rppd         w=0.5u l=16u
XMn90a   p90       gate_n90  vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMn90b   p90       gate_n90  vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMp90a   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90b   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90c   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90d   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90e   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90f   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90g   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp90h   p90       gate_p90  vddl     vddl sg13_lv_pmos w=1.9u l=0.15u

* ---------------------------------------------------------------- driver p180
XCn180   drive180  gate_n180               cap_cmim     w=8u   l=8u
XCp180   drive180  gate_p180               cap_cmim     w=10u  l=10u
XRn180   ib        gate_n180 vss           rppd         w=0.5u l=16u
XRp180   bias_p    gate_p180 vss           rppd         w=0.5u l=16u
XMn180a  p180      gate_n180 vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMn180b  p180      gate_n180 vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMp180a  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180b  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180c  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180d  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180e  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180f  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180g  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp180h  p180      gate_p180 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u

* ---------------------------------------------------------------- driver p270
XCn270   drive270  gate_n270               cap_cmim     w=8u   l=8u
XCp270   drive270  gate_p270               cap_cmim     w=10u  l=10u
XRn270   ib        gate_n270 vss           rppd         w=0.5u l=16u
XRp270   bias_p    gate_p270 vss           rppd         w=0.5u l=16u
XMn270a  p270      gate_n270 vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMn270b  p270      gate_n270 vss      vss  sg13_lv_nmos w=4u   l=0.13u
XMp270a  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270b  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270c  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270d  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270e  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270f  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270g  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u
XMp270h  p270      gate_p270 vddl     vddl sg13_lv_pmos w=1.9u l=0.15u

.ends lanebuf
