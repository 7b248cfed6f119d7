* ----------------------------------------------------------------------------
* dtc.sp   segmented digital-to-time converter on the reference
* ----------------------------------------------------------------------------

.subckt dtc vddt vss ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd

* ---------------------------------------------------------------- input and pulse shaper
* The reference edge is differentiated, so the chain carries a low pulse of
* about 1.5 ns (0.69 x 20 kOhm x 96 fF) whatever the duty cycle of ref.
XCdiff    ref        spike                            cap_cmim      w=8u l=8u           ; 96 fF, ten times the receiver gate
XRdiff    spike      vss        vss                   rppd          w=0.5u l=40u        ; 21 kOhm, sets the pulse width
XMnin     da0        spike      vss        vss        sg13_lv_nmos  w=0.8u l=0.13u      ; half a chain stage, so ra0 sees a chain-like edge
XMpin     da0        spike      vddt       vddt       sg13_lv_pmos  w=1.6u l=0.13u
XRa0      da0        ra0        vss                   rppd          w=0.5u l=11u        ; twice the chain resistor for the half-size driver

* ---------------------------------------------------------------- section A, taps every stage
* Each stage is a minimum-length inverter into 2.9 kOhm of rppd and the next
* gate, so about half of the 150 ps stage is rppd x gate capacitance. That
* keeps the slow-to-fast spread near 1.5 and the supply pushing low.
XMna1     da1        ra0        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u      ; drives the fine node ra1
XMpa1     da1        ra0        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa1      da1        ra1        vss                   rppd          w=0.5u l=5.5u       ; 2.9 kOhm
XMna2     da2        ra1        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa2     da2        ra1        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa2      da2        ra2        vss                   rppd          w=0.5u l=5.5u
XMna3     da3        ra2        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa3     da3        ra2        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa3      da3        ra3        vss                   rppd          w=0.5u l=5.5u
XMna4     da4        ra3        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u      ; da4, da6, da8, da10 are taps 0 to 3
XMpa4     da4        ra3        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa4      da4        ra4        vss                   rppd          w=0.5u l=5.5u
XMna5     da5        ra4        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa5     da5        ra4        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa5      da5        ra5        vss                   rppd          w=0.5u l=5.5u
XMna6     da6        ra5        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa6     da6        ra5        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa6      da6        ra6        vss                   rppd          w=0.5u l=5.5u
XMna7     da7        ra6        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa7     da7        ra6        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa7      da7        ra7        vss                   rppd          w=0.5u l=5.5u
XMna8     da8        ra7        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa8     da8        ra7        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa8      da8        ra8        vss                   rppd          w=0.5u l=5.5u
XMna9     da9        ra8        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa9     da9        ra8        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa9      da9        ra9        vss                   rppd          w=0.5u l=5.5u
XMna10    da10       ra9        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa10    da10       ra9        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa10     da10       ra10       vss                   rppd          w=0.5u l=5.5u
XCenda    ra10       vss                              cap_cmim      w=2.6u l=2.6u       ; 10 fF, stands in for the next gate

* ---------------------------------------------------------------- fine stage
* Each load is a PMOS gate on ra1, the kind of gate that loads every tap on
* its rising edge, so fine and coarse steps track over process, supply and
* temperature. A load is switched by its source and drain line, never in
* series with the chain, so its gate sees the whole swing of ra1 as a chain
* gate does. With the line high the load is a chain PMOS gate, and with the
* line low its channel cannot form.
* The two upper bits are decoded into three equal segments of 16 units and
* the four lower bits stay binary. Line drivers and loads repeat one unit
* cell with m= of the kit devices, so a segment is exactly 16 units and no
* carry is larger than one unit in the schematic. Half of the bank on ra3
* instead shortened the first coarse step to 123 ps, because tap 0 follows
* ra3 and its edge had not recovered.

* ---------------------------------------------------------------- fine decoder
XMnorpa   nor_mid    cf4        vddt       vddt       sg13_lv_pmos  w=1u l=0.13u          ; segment a is on for cf4 or cf5
XMnorpb   either_n   cf5        nor_mid    vddt       sg13_lv_pmos  w=1u l=0.13u
XMnorna   either_n   cf4        vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnornb   either_n   cf5        vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnori    either     either_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpori    either     either_n   vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnandpa  both_n     cf4        vddt       vddt       sg13_lv_pmos  w=0.5u l=0.13u        ; segment c is on for cf4 and cf5
XMnandpb  both_n     cf5        vddt       vddt       sg13_lv_pmos  w=0.5u l=0.13u
XMnandna  both_n     cf4        nand_mid   vss        sg13_lv_nmos  w=1u l=0.13u
XMnandnb  nand_mid   cf5        vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMnandi   both       both_n     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpandi   both       both_n     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u

* ---------------------------------------------------------------- fine latch, line drivers and loads
* The strobe writes each bit or segment to a small gate, and two inverters
* drive its line. Only the last inverter grows with the weight, because a
* write switch of the coarse latch's size must charge its gate while
* strobe_n is still low.

XMnfw0    cf0        strobe     hold_0     vss        sg13_lv_nmos  w=0.3u l=0.13u        ; write switch, as in the coarse latch
XMpfw0    cf0        strobe_n   hold_0     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfi0    drive_0    hold_0     vss        vss        sg13_lv_nmos  w=1u l=0.13u          ; drives up to 16 line drivers
XMpfi0    drive_0    hold_0     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfk0    hold_0     drive_0    vss        vss        sg13_lv_nmos  w=0.15u l=1u          ; keeper, so no gate floats at the operating point
XMpfk0    hold_0     drive_0    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfd0    line_0     drive_0    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u        ; line driver of the unit
XMpfd0    line_0     drive_0    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u
XMfl0a    line_0     ra1        line_0     vddt       sg13_lv_pmos  w=1.7u l=0.13u        ; unit load, 3.3 ps at typical

XMnfw1    cf1        strobe     hold_1     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpfw1    cf1        strobe_n   hold_1     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfi1    drive_1    hold_1     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi1    drive_1    hold_1     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfk1    hold_1     drive_1    vss        vss        sg13_lv_nmos  w=0.15u l=1u
XMpfk1    hold_1     drive_1    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfd1    line_1     drive_1    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=2
XMpfd1    line_1     drive_1    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=2
XMfl1a    line_1     ra1        line_1     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=2

XMnfw2    cf2        strobe     hold_2     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpfw2    cf2        strobe_n   hold_2     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfi2    drive_2    hold_2     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi2    drive_2    hold_2     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfk2    hold_2     drive_2    vss        vss        sg13_lv_nmos  w=0.15u l=1u
XMpfk2    hold_2     drive_2    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfd2    line_2     drive_2    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=4
XMpfd2    line_2     drive_2    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=4
XMfl2a    line_2     ra1        line_2     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=4

XMnfw3    cf3        strobe     hold_3     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpfw3    cf3        strobe_n   hold_3     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfi3    drive_3    hold_3     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi3    drive_3    hold_3     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfk3    hold_3     drive_3    vss        vss        sg13_lv_nmos  w=0.15u l=1u
XMpfk3    hold_3     drive_3    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfd3    line_3     drive_3    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=8
XMpfd3    line_3     drive_3    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=8
XMfl3a    line_3     ra1        line_3     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=8

XMnfwa    either     strobe     hold_a     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpfwa    either     strobe_n   hold_a     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfia    drive_a    hold_a     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfia    drive_a    hold_a     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfka    hold_a     drive_a    vss        vss        sg13_lv_nmos  w=0.15u l=1u
XMpfka    hold_a     drive_a    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfda    line_a     drive_a    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=16
XMpfda    line_a     drive_a    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=16
XMflaa    line_a     ra1        line_a     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=16

XMnfwb    cf5        strobe     hold_b     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpfwb    cf5        strobe_n   hold_b     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfib    drive_b    hold_b     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfib    drive_b    hold_b     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfkb    hold_b     drive_b    vss        vss        sg13_lv_nmos  w=0.15u l=1u
XMpfkb    hold_b     drive_b    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfdb    line_b     drive_b    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=16
XMpfdb    line_b     drive_b    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=16
XMflba    line_b     ra1        line_b     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=16

XMnfwc    both       strobe     hold_c     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpfwc    both       strobe_n   hold_c     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMnfic    drive_c    hold_c     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfic    drive_c    hold_c     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfkc    hold_c     drive_c    vss        vss        sg13_lv_nmos  w=0.15u l=1u
XMpfkc    hold_c     drive_c    vddt       vddt       sg13_lv_pmos  w=0.15u l=1u
XMnfdc    line_c     drive_c    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=16
XMpfdc    line_c     drive_c    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=16
XMflca    line_c     ra1        line_c     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=16

* ---------------------------------------------------------------- fine node clamp
* A load that turns off or on gives up or takes its channel charge through
* ra1 when its line switches. Without the clamp this kicked ra1 to -0.19 V
* and moved the next edge by up to 30 ps, so ra1 is held to vss while the
* strobe is high.
XMclamp   ra1        strobe     vss        vss        sg13_lv_nmos  w=1u l=0.13u          ; about 1 kOhm against 3 kOhm of the chain


* ---------------------------------------------------------------- coarse code latch
* The strobe writes each coarse bit to a gate, and two PMOS stages with rppd
* loads give both select lines. A line that is high is driven by its PMOS,
* which the mux gates need, and a low line only has to hold its switches off.
XMncw0    cc0        strobe     store0     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpcw0    cc0        strobe_n   store0     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMl0      coarse0_n  store0     vddt       vddt       sg13_lv_pmos  w=4u l=0.13u        ; 1 kOhm against 31 kOhm
XRl0      coarse0_n  vss        vss                   rppd          w=0.5u l=60u
XMh0      coarse0    coarse0_n  vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRh0      coarse0    vss        vss                   rppd          w=0.5u l=60u
XMncw1    cc1        strobe     store1     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpcw1    cc1        strobe_n   store1     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMl1      coarse1_n  store1     vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRl1      coarse1_n  vss        vss                   rppd          w=0.5u l=60u
XMh1      coarse1    coarse1_n  vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRh1      coarse1    vss        vss                   rppd          w=0.5u l=60u
XMncw2    cc2        strobe     store2     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpcw2    cc2        strobe_n   store2     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMl2      coarse2_n  store2     vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRl2      coarse2_n  vss        vss                   rppd          w=0.5u l=60u
XMh2      coarse2    coarse2_n  vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRh2      coarse2    vss        vss                   rppd          w=0.5u l=60u
XMncw3    cc3        strobe     store3     vss        sg13_lv_nmos  w=0.3u l=0.13u
XMpcw3    cc3        strobe_n   store3     vddt       sg13_lv_pmos  w=0.3u l=0.13u
XMl3      coarse3_n  store3     vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRl3      coarse3_n  vss        vss                   rppd          w=0.5u l=60u
XMh3      coarse3    coarse3_n  vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XRh3      coarse3    vss        vss                   rppd          w=0.5u l=60u

* ---------------------------------------------------------------- mux A, one stage apart
XMnma0    da4        coarse0_n  ma0        vss        sg13_lv_nmos  w=0.6u l=0.13u      ; small leaves, the taps carry them
XMpma0    da4        coarse0    ma0        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma1    da6        coarse0    ma0        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma1    da6        coarse0_n  ma0        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma2    da8        coarse0_n  ma1        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma2    da8        coarse0    ma1        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma3    da10       coarse0    ma1        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma3    da10       coarse0_n  ma1        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma4    ma0        coarse1_n  ma         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma4    ma0        coarse1    ma         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma5    ma1        coarse1    ma         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma5    ma1        coarse1_n  ma         vddt       sg13_lv_pmos  w=0.6u l=0.13u

* ---------------------------------------------------------------- section B, taps every four stages
* One buffer stage restores the mux output, so db1 is a chain tap like the
* others. Untapped stages carry a MIM leaf of the size of a mux leaf, so a
* stage of section B is as long as a stage of section A.
XMnb0     db0        ma         vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb0     db0        ma         vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb0      db0        rb0        vss                   rppd          w=0.5u l=5.5u
XMnb1     db1        rb0        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u      ; db1, db9, db17, db25 are taps 0 to 3
XMpb1     db1        rb0        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb1      db1        rb1        vss                   rppd          w=0.5u l=5.5u
XMnb2     db2        rb1        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb2     db2        rb1        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb2      db2        rb2        vss                   rppd          w=0.5u l=5.5u
XMnb3     db3        rb2        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb3     db3        rb2        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb3      db3        rb3        vss                   rppd          w=0.5u l=5.5u
XMnb4     db4        rb3        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb4     db4        rb3        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb4      db4        rb4        vss                   rppd          w=0.5u l=5.5u
XMnb5     db5        rb4        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb5     db5        rb4        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb5      db5        rb5        vss                   rppd          w=0.5u l=5.5u
XMnb6     db6        rb5        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb6     db6        rb5        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb6      db6        rb6        vss                   rppd          w=0.5u l=5.5u
XMnb7     db7        rb6        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb7     db7        rb6        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb7      db7        rb7        vss                   rppd          w=0.5u l=5.5u
XMnb8     db8        rb7        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb8     db8        rb7        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb8      db8        rb8        vss                   rppd          w=0.5u l=5.5u
XMnb9     db9        rb8        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb9     db9        rb8        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb9      db9        rb9        vss                   rppd          w=0.5u l=5.5u
XMnb10    db10       rb9        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb10    db10       rb9        vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb10     db10       rb10       vss                   rppd          w=0.5u l=5.5u
XMnb11    db11       rb10       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb11    db11       rb10       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb11     db11       rb11       vss                   rppd          w=0.5u l=5.5u
XMnb12    db12       rb11       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb12    db12       rb11       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb12     db12       rb12       vss                   rppd          w=0.5u l=5.5u
XMnb13    db13       rb12       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb13    db13       rb12       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb13     db13       rb13       vss                   rppd          w=0.5u l=5.5u
XMnb14    db14       rb13       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb14    db14       rb13       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb14     db14       rb14       vss                   rppd          w=0.5u l=5.5u
XMnb15    db15       rb14       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb15    db15       rb14       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb15     db15       rb15       vss                   rppd          w=0.5u l=5.5u
XMnb16    db16       rb15       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb16    db16       rb15       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb16     db16       rb16       vss                   rppd          w=0.5u l=5.5u
XMnb17    db17       rb16       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb17    db17       rb16       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb17     db17       rb17       vss                   rppd          w=0.5u l=5.5u
XMnb18    db18       rb17       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb18    db18       rb17       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb18     db18       rb18       vss                   rppd          w=0.5u l=5.5u
XMnb19    db19       rb18       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb19    db19       rb18       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb19     db19       rb19       vss                   rppd          w=0.5u l=5.5u
XMnb20    db20       rb19       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb20    db20       rb19       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb20     db20       rb20       vss                   rppd          w=0.5u l=5.5u
XMnb21    db21       rb20       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb21    db21       rb20       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb21     db21       rb21       vss                   rppd          w=0.5u l=5.5u
XMnb22    db22       rb21       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb22    db22       rb21       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb22     db22       rb22       vss                   rppd          w=0.5u l=5.5u
XMnb23    db23       rb22       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb23    db23       rb22       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb23     db23       rb23       vss                   rppd          w=0.5u l=5.5u
XMnb24    db24       rb23       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb24    db24       rb23       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb24     db24       rb24       vss                   rppd          w=0.5u l=5.5u
XMnb25    db25       rb24       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb25    db25       rb24       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb25     db25       rb25       vss                   rppd          w=0.5u l=5.5u
XCl3      db3        vss                              cap_cmim      w=1.14u l=1.14u     ; 2 fF
XCl5      db5        vss                              cap_cmim      w=1.14u l=1.14u
XCl7      db7        vss                              cap_cmim      w=1.14u l=1.14u
XCl11     db11       vss                              cap_cmim      w=1.14u l=1.14u
XCl13     db13       vss                              cap_cmim      w=1.14u l=1.14u
XCl15     db15       vss                              cap_cmim      w=1.14u l=1.14u
XCl19     db19       vss                              cap_cmim      w=1.14u l=1.14u
XCl21     db21       vss                              cap_cmim      w=1.14u l=1.14u
XCl23     db23       vss                              cap_cmim      w=1.14u l=1.14u

* ---------------------------------------------------------------- mux B, four stages apart
XMnmb0    db1        coarse2_n  mb0        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb0    db1        coarse2    mb0        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb1    db9        coarse2    mb0        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb1    db9        coarse2_n  mb0        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb2    db17       coarse2_n  mb1        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb2    db17       coarse2    mb1        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb3    db25       coarse2    mb1        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb3    db25       coarse2_n  mb1        vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb4    mb0        coarse3_n  mb         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb4    mb0        coarse3    mb         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb5    mb1        coarse3    mb         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb5    mb1        coarse3_n  mb         vddt       sg13_lv_pmos  w=0.6u l=0.13u

* ---------------------------------------------------------------- output
* The phase detector's input buffers answer to the whole shape of an
* edge, not to its 10 to 90 % rise alone: at 1.3 um refd rose faster than
* fb (56 against 61 ps, 20 to 80 %) but had a slower top, and the up clock
* came 5 ps after the dn clock. The last stage is sized for the same buffer
* delay from refd as from fb (103.3 against 102.9 ps at typical, fb taken
* from the whole loop). Two inverters first keep the mux output, which is
* slow, off the last stage.
XMnpre    out_a      mb         vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMppre    out_a      mb         vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnmid    out_b      out_a      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpmid    out_b      out_a      vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnout    refd       out_b      vss        vss        sg13_lv_nmos  w=0.65u l=0.13u
XMpout    refd       out_b      vddt       vddt       sg13_lv_pmos  w=1.5u l=0.13u   ; equal buffer delay from refd and fb

* ---------------------------------------------------------------- strobe
* The strobe opens when the pulse leaves the last stage of section B and
* closes when the slow fall of late reaches the stack threshold, about 1 ns
* later at typical and 1.6 ns at slow. It must close before the next
* reference edge, which holds for every code at 125 MHz.
XMnlate   late       rb25       vss        vss        sg13_lv_nmos  w=0.3u l=1.4u       ; slow fall sets the strobe length
XMplate   late       rb25       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u      ; gate area of a chain inverter
XClate    late       vss                              cap_cmim      w=4u l=4u           ; 24 fF
XMsa      strobe_n   rb25       stack      vss        sg13_lv_nmos  w=2u l=0.13u
XMsb      stack      late       vss        vss        sg13_lv_nmos  w=2u l=0.13u
XRs       vddt       strobe_n   vss                   rppd          w=0.5u l=40u        ; 21 kOhm pull-up in place of a PMOS
XMnstrobe strobe     strobe_n   vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpstrobe strobe     strobe_n   vddt       vddt       sg13_lv_pmos  w=2u l=0.13u

.ends dtc
