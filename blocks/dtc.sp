* ----------------------------------------------------------------------------
* dtc.sp   segmented digital-to-time converter on the reference
* ----------------------------------------------------------------------------

.subckt dtc vddt vss ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd

* ---------------------------------------------------------------- pulse generator
* The chain carries a low pulse that starts on the reference edge and ends
* once fine_out has fallen, held so until ref falls. The pulse is then only
* as long as the fine stage needs at its code, at every corner. A
* differentiator on ref gave no edge at slow and -40 degrees C. With only
* gates on ref, trap integration stalled at reference edges (time step too
* small at typical and at slow and -40 degrees C), which the MIM ends.
XCref     ref        vss                              cap_cmim      w=5.8u l=5.8u       ; 50 fF, keeps the pin's time constant near 2.5 ps behind 50 Ohm
XMnpa     pulse_n    ref        pulse_mid  vss        sg13_lv_nmos  w=2u l=0.13u    ; the leading edge, full swing at every corner
XMnpb     pulse_mid  armed      vss        vss        sg13_lv_nmos  w=2u l=0.13u
XMppa     pulse_n    ref        vddt       vddt       sg13_lv_pmos  w=1.6u l=0.13u
XMppb     pulse_n    armed      vddt       vddt       sg13_lv_pmos  w=1.6u l=0.13u
XMnaa     armed      ref        armed_mid  vss        sg13_lv_nmos  w=1.2u l=0.13u  ; armed falls once done is set
XMnab     armed_mid  done       vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMpaa     armed      ref        vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpab     armed      done       vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnda     done       fine_out   done_mid   vss        sg13_lv_nmos  w=1.2u l=0.13u  ; done holds through armed
XMndb     done_mid   armed      vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMpda     done       fine_out   vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpdb     done       armed      vddt       vddt       sg13_lv_pmos  w=1u l=0.13u

* ---------------------------------------------------------------- fine stage
* The fine bank sits on its own node behind its own buffer, and one plain
* inverter restores its slow edge before the chain, so no coarse tap is
* loaded by the bank or follows its edge. Each load is a PMOS gate on
* the fine node, the kind of gate that loads every tap on its rising edge,
* so fine and coarse steps track over process, supply and temperature. A
* load is switched by its source and drain line, never in series with the
* edge: with the line high it is a chain PMOS gate, and with the line low
* its channel cannot form. cf4 and cf5 are decoded into three equal
* segments of 16 units and the four lower bits stay binary.
XMnfb     fine_d     pulse_n    vss        vss        sg13_lv_nmos  w=1.6u l=0.13u  ; as a chain stage, so the unit keeps its 3.3 ps
XMpfb     fine_d     pulse_n    vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRfb      fine_d     fine       vss                   rppd          w=0.5u l=5.5u       ; 2.9 kOhm
XMnclamp  fine       pulse_n    vss        vss        sg13_lv_nmos  w=4u l=0.13u    ; holds the bank's node between pulses, against the kick of its lines
XMnfr     fine_out   fine       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u  ; restores the slow edge of the bank
XMpfr     fine_out   fine       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u

XMfl0a    line_0     fine       line_0     vddt       sg13_lv_pmos  w=1.7u l=0.13u  ; unit load
XMfl1a    line_1     fine       line_1     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=2
XMfl2a    line_2     fine       line_2     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=4
XMfl3a    line_3     fine       line_3     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=8
XMflaa    line_a     fine       line_a     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=16
XMflba    line_b     fine       line_b     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=16
XMflca    line_c     fine       line_c     vddt       sg13_lv_pmos  w=1.7u l=0.13u m=16

* ---------------------------------------------------------------- section A, taps every stage
* Each stage is a minimum-length inverter into 2.9 kOhm of rppd and the next
* gate, so about half of the 150 ps stage is rppd x gate capacitance. That
* keeps the slow-to-fast spread near 1.5 and the supply pushing low.
XMna3     da3        fine_out   vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpa3     da3        fine_out   vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa3      da3        ra3        vss                   rppd          w=0.5u l=5.5u
XMna4     da4        ra3        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u  ; da4, da6, da8, da10 are taps 0 to 3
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
XMna11    da11       ra10       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u  ; dummy stage, so tap 3 is loaded as taps 0 to 2 are
XMpa11    da11       ra10       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRa11     da11       ra11       vss                   rppd          w=0.5u l=5.5u

* ---------------------------------------------------------------- mux A, one-hot, one stage apart
* Each tap has its own switch into ma, so a tap that is not selected
* always carries one switch that is off, whatever the code. A two-level
* tree loaded the taps upstream of the selected one by code and gave
* coarse steps of 149, 156 and 153 ps in every group of four at typical.
XMnma0    da4        sel_a0     ma         vss        sg13_lv_nmos  w=0.6u l=0.13u  ; small leaves, the taps carry them
XMpma0    da4        sel_a0_n   ma         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma1    da6        sel_a1     ma         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma1    da6        sel_a1_n   ma         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma2    da8        sel_a2     ma         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma2    da8        sel_a2_n   ma         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnma3    da10       sel_a3     ma         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpma3    da10       sel_a3_n   ma         vddt       sg13_lv_pmos  w=0.6u l=0.13u

* ---------------------------------------------------------------- section B, taps every four stages
* One buffer stage restores the mux output, so db1 is a chain tap like the
* others. Every odd stage that is not a tap carries a switch that is off,
* as each tap does, so a stage of section B is as long as a stage of
* section A.
XMnb0     db0        ma         vss        vss        sg13_lv_nmos  w=1.6u l=0.13u
XMpb0     db0        ma         vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XRb0      db0        rb0        vss                   rppd          w=0.5u l=5.5u
XMnb1     db1        rb0        vss        vss        sg13_lv_nmos  w=1.6u l=0.13u  ; db1, db9, db17, db25 are taps 0 to 3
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
XMnl3     db3        vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u  ; the drains of an off switch, as on every tap
XMnl5     db5        vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl7     db7        vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl11    db11       vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl13    db13       vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl15    db15       vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl19    db19       vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl21    db21       vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u
XMnl23    db23       vss        vss        vss        sg13_lv_nmos  w=1.2u l=0.13u

* ---------------------------------------------------------------- mux B, one-hot, four stages apart
XMnmb0    db1        sel_b0     mb         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb0    db1        sel_b0_n   mb         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb1    db9        sel_b1     mb         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb1    db9        sel_b1_n   mb         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb2    db17       sel_b2     mb         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb2    db17       sel_b2_n   mb         vddt       sg13_lv_pmos  w=0.6u l=0.13u
XMnmb3    db25       sel_b3     mb         vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpmb3    db25       sel_b3_n   mb         vddt       sg13_lv_pmos  w=0.6u l=0.13u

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
XMpout    refd       out_b      vddt       vddt       sg13_lv_pmos  w=1.5u l=0.13u  ; equal buffer delay from refd and fb

* ---------------------------------------------------------------- register strobe
* The code register is written by a short strobe made from the pulse's
* end at the last tap (rb25 rising), when the pulse has passed every tap,
* so the muxes and the bank change while the chain is idle. The strobe
* lasts three inverter delays and closes by itself, 3 to 6.3 ns after
* the reference edge over the corners, long before the logic launches the
* next code on the next edge. In any static state the NOR sees a level and its inverse, so
* the strobe is low at the operating point. A master and slave register
* clocked from rb25 left its slave open at the operating point, which tied
* the mux selects to the chain's own end, and the lock bench's DTC run
* then lost its operating point at slow.
XMnck     clock_n    rb25       vss        vss        sg13_lv_nmos  w=1.6u l=0.13u  ; loads rb25 as a chain stage does
XMpck     clock_n    rb25       vddt       vddt       sg13_lv_pmos  w=3.2u l=0.13u
XMnd1     delay_1    clock_n    vss        vss        sg13_lv_nmos  w=0.3u l=0.3u   ; three slow inverters set the strobe
XMpd1     delay_1    clock_n    vddt       vddt       sg13_lv_pmos  w=0.6u l=0.3u
XMnd2     delay_2    delay_1    vss        vss        sg13_lv_nmos  w=0.3u l=0.3u
XMpd2     delay_2    delay_1    vddt       vddt       sg13_lv_pmos  w=0.6u l=0.3u
XMnd3     delay_3    delay_2    vss        vss        sg13_lv_nmos  w=0.3u l=0.3u
XMpd3     delay_3    delay_2    vddt       vddt       sg13_lv_pmos  w=0.6u l=0.3u
XMnsa     strobe     clock_n    vss        vss        sg13_lv_nmos  w=1u l=0.13u  ; high while clock_n has fallen and delay_3 has not risen
XMnsb     strobe     delay_3    vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpsa     strobe_mid clock_n    vddt       vddt       sg13_lv_pmos  w=4u l=0.13u
XMpsb     strobe     delay_3    strobe_mid vddt       sg13_lv_pmos  w=4u l=0.13u
XMnsi     strobe_n   strobe     vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpsi     strobe_n   strobe     vddt       vddt       sg13_lv_pmos  w=2u l=0.13u

* ---------------------------------------------------------------- code register
* Each bit is a transmission gate into a gate that holds the code for one
* reference period. An off NMOS on each hold node sets code 0 at the
* operating point and leaks far too little to move a held bit in 8 ns.
XMnw0     cc0        strobe     store0     vss        sg13_lv_nmos  w=1u l=0.13u    ; writes the hold node and the decoder gates fully within the strobe at slow and -40 degrees C
XMpw0     cc0        strobe_n   store0     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnl0c    store0     vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u ; off, code 0 at the operating point
XMnw1     cc1        strobe     store1     vss        sg13_lv_nmos  w=1u l=0.13u
XMpw1     cc1        strobe_n   store1     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnl1c    store1     vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnw2     cc2        strobe     store2     vss        sg13_lv_nmos  w=1u l=0.13u
XMpw2     cc2        strobe_n   store2     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnl2c    store2     vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnw3     cc3        strobe     store3     vss        sg13_lv_nmos  w=1u l=0.13u
XMpw3     cc3        strobe_n   store3     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnl3c    store3     vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u

XMnfw0    cf0        strobe     fine0      vss        sg13_lv_nmos  w=1u l=0.13u
XMpfw0    cf0        strobe_n   fine0      vddt       sg13_lv_pmos  w=1u l=0.13u
XMnfl0    fine0      vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnfw1    cf1        strobe     fine1      vss        sg13_lv_nmos  w=1u l=0.13u
XMpfw1    cf1        strobe_n   fine1      vddt       sg13_lv_pmos  w=1u l=0.13u
XMnfl1    fine1      vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnfw2    cf2        strobe     fine2      vss        sg13_lv_nmos  w=1u l=0.13u
XMpfw2    cf2        strobe_n   fine2      vddt       sg13_lv_pmos  w=1u l=0.13u
XMnfl2    fine2      vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnfw3    cf3        strobe     fine3      vss        sg13_lv_nmos  w=1u l=0.13u
XMpfw3    cf3        strobe_n   fine3      vddt       sg13_lv_pmos  w=1u l=0.13u
XMnfl3    fine3      vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnfw4    cf4        strobe     fine4      vss        sg13_lv_nmos  w=1u l=0.13u
XMpfw4    cf4        strobe_n   fine4      vddt       sg13_lv_pmos  w=1u l=0.13u
XMnfl4    fine4      vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u
XMnfw5    cf5        strobe     fine5      vss        sg13_lv_nmos  w=1u l=0.13u
XMpfw5    cf5        strobe_n   fine5      vddt       sg13_lv_pmos  w=1u l=0.13u
XMnfl5    fine5      vss        vss        vss        sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- fine decoder and line drivers
* The decoder follows the register, so its outputs settle while the chain
* is idle. The line drivers invert, and each load's line follows its bit.
XMnorpa   nor_mid    fine4      vddt       vddt       sg13_lv_pmos  w=3u l=0.13u    ; segment a is on for cf4 or cf5, and its 16 line drivers settle within 1 ns at slow and -40 degrees C
XMnorpb   either_n   fine5      nor_mid    vddt       sg13_lv_pmos  w=3u l=0.13u
XMnorna   either_n   fine4      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMnornb   either_n   fine5      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMnandpa  both_n     fine4      vddt       vddt       sg13_lv_pmos  w=1u l=0.13u  ; segment c is on for cf4 and cf5
XMnandpb  both_n     fine5      vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnandna  both_n     fine4      nand_mid   vss        sg13_lv_nmos  w=2u l=0.13u
XMnandnb  nand_mid   fine5      vss        vss        sg13_lv_nmos  w=2u l=0.13u
XMnfi0    drive_0    fine0      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi0    drive_0    fine0      vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfi1    drive_1    fine1      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi1    drive_1    fine1      vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfi2    drive_2    fine2      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi2    drive_2    fine2      vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfi3    drive_3    fine3      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi3    drive_3    fine3      vddt       vddt       sg13_lv_pmos  w=2u l=0.13u
XMnfi5    drive_b    fine5      vss        vss        sg13_lv_nmos  w=1u l=0.13u
XMpfi5    drive_b    fine5      vddt       vddt       sg13_lv_pmos  w=2u l=0.13u

XMnfd0    line_0     drive_0    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u
XMpfd0    line_0     drive_0    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u
XMnfd1    line_1     drive_1    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=2
XMpfd1    line_1     drive_1    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=2
XMnfd2    line_2     drive_2    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=4
XMpfd2    line_2     drive_2    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=4
XMnfd3    line_3     drive_3    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=8
XMpfd3    line_3     drive_3    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=8
XMnfda    line_a     either_n   vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=16
XMpfda    line_a     either_n   vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=16
XMnfdb    line_b     drive_b    vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=16
XMpfdb    line_b     drive_b    vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=16
XMnfdc    line_c     both_n     vss        vss        sg13_lv_nmos  w=0.6u l=0.13u m=16
XMpfdc    line_c     both_n     vddt       vddt       sg13_lv_pmos  w=1.2u l=0.13u m=16

* ---------------------------------------------------------------- coarse decoders
* Each pair of registered coarse bits is decoded to four selects and their
* complements for the switches of one mux.
XMnci0    store0_n   store0     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpci0    store0_n   store0     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnci1    store1_n   store1     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpci1    store1_n   store1     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnci2    store2_n   store2     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpci2    store2_n   store2     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnci3    store3_n   store3     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpci3    store3_n   store3     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u

XMnsa0a   sel_a0     store0     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsa0b   sel_a0     store1     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa0a   nor_a0     store0     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsa0b   sel_a0     store1     nor_a0     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa0i   sel_a0_n   sel_a0     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa0i   sel_a0_n   sel_a0     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa1a   sel_a1     store0_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsa1b   sel_a1     store1     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa1a   nor_a1     store0_n   vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsa1b   sel_a1     store1     nor_a1     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa1i   sel_a1_n   sel_a1     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa1i   sel_a1_n   sel_a1     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa2a   sel_a2     store0     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsa2b   sel_a2     store1_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa2a   nor_a2     store0     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsa2b   sel_a2     store1_n   nor_a2     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa2i   sel_a2_n   sel_a2     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa2i   sel_a2_n   sel_a2     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa3a   sel_a3     store0_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsa3b   sel_a3     store1_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa3a   nor_a3     store0_n   vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsa3b   sel_a3     store1_n   nor_a3     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsa3i   sel_a3_n   sel_a3     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsa3i   sel_a3_n   sel_a3     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u

XMnsb0a   sel_b0     store2     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsb0b   sel_b0     store3     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb0a   nor_b0     store2     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsb0b   sel_b0     store3     nor_b0     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb0i   sel_b0_n   sel_b0     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb0i   sel_b0_n   sel_b0     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb1a   sel_b1     store2_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsb1b   sel_b1     store3     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb1a   nor_b1     store2_n   vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsb1b   sel_b1     store3     nor_b1     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb1i   sel_b1_n   sel_b1     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb1i   sel_b1_n   sel_b1     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb2a   sel_b2     store2     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsb2b   sel_b2     store3_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb2a   nor_b2     store2     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsb2b   sel_b2     store3_n   nor_b2     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb2i   sel_b2_n   sel_b2     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb2i   sel_b2_n   sel_b2     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb3a   sel_b3     store2_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMnsb3b   sel_b3     store3_n   vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb3a   nor_b3     store2_n   vddt       vddt       sg13_lv_pmos  w=1u l=0.13u
XMpsb3b   sel_b3     store3_n   nor_b3     vddt       sg13_lv_pmos  w=1u l=0.13u
XMnsb3i   sel_b3_n   sel_b3     vss        vss        sg13_lv_nmos  w=0.5u l=0.13u
XMpsb3i   sel_b3_n   sel_b3     vddt       vddt       sg13_lv_pmos  w=1u l=0.13u

.ends dtc
