* ----------------------------------------------------------------------------
* ilfd.sp   divide-by-3 injection-locked divider, 2f0 feedback
* ----------------------------------------------------------------------------

* The tank coil (6 nH each half, outp-ctap-outn) and L3 (23 nH, a to b) are
* placed outside the block. ctap must be tied to vdd outside, and XCctap
* returns the tank current locally.
*
* The tank capacitors go from each output to vss, not across the outputs.
* With the coil halves uncoupled, a capacitor across the outputs leaves the
* common mode resonating near 2f0, and that loop through M1-M2, L3 and M3
* oscillated on its own at the fast corner (2.9 GHz common mode, divider
* pulled to half of it).
*
* L3 with its 60 fF at node b, C1 and the M3 gate resonates at 2.36 to
* 2.39 GHz at the bias point (slow to fast), near 2f0 at the top of the
* range. With the resonance well below 2f0 the feedback path also runs in a
* second mode under injection, the gate at the resonance and the outputs at
* the injection frequency less it, and the lock phase swings at the
* difference between the resonance and 2f0. L3 sets the resonance, because
* a smaller C1 divides the gate swing and costs range, and a larger C1 on a
* smaller L3 gave the divider a second lock state at fast.
.subckt ilfd vdd vss injp injn outp outn ctap a b band0 band1 band2 band3 ib

* ---------------------------------------------------------------- bias
XMref     ib          ib          vss         vss  sg13_lv_nmos w=1u   l=0.26u         ; 20 uA diode, 0.53 V
XMtail    a           ib          vss         vss  sg13_lv_nmos w=50u  l=0.26u  ng=10  ; 1.2 mA, high impedance at 2f0
XRgm      ib          gm_gate     vss              rppd         w=0.5u l=40u           ; 21 kOhm, keeps M3 biased without L3

* ---------------------------------------------------------------- switch bias
* The switching pair's gates sit on a replica of M3 and M4, so M3's drain
* follows its own gate voltage over the corners and not vdd. The replica
* stack needs up to 1.1 V, above the range of the bias block's output, so
* the cell copies ib through its own PMOS mirror. At 1.14 V and -40 C the
* stack still meets that mirror's limit, and the bias then moves with vdd.
XMsink    copy        ib          vss         vss  sg13_lv_nmos w=1u   l=0.26u         ; 20 uA copy of ib
XMcopy    copy        copy        vdd         vdd  sg13_lv_pmos w=40u  l=1u     ng=4   ; low overdrive for headroom
XMsource  switch_bias copy        vdd         vdd  sg13_lv_pmos w=40u  l=1u     ng=4
XMswitch  switch_bias switch_bias replica     vss  sg13_lv_nmos w=4u   l=0.13u         ; M4 at a fifth of its density
XMreplica replica     replica     vss         vss  sg13_lv_nmos w=2u   l=0.26u         ; M3 at half its density
XCbias    switch_bias vss                          cap_cmim     w=20u  l=20u           ; 0.6 pF

* ---------------------------------------------------------------- core
XM1       outp        outn        a           vss  sg13_lv_nmos w=20u  l=0.13u  ng=4   ; gm 5.5 mS, 2.4 times the coil loss
XM2       outn        outp        a           vss  sg13_lv_nmos w=20u  l=0.13u  ng=4
XC1       b           gm_gate                      cap_cmim     w=14u  l=14u           ; 0.29 pF, L3 resonance at 2.4 GHz
XM3       mixer       gm_gate     vss         vss  sg13_lv_nmos w=90u  l=0.26u  ng=12  ; 2.2 mA at rest

* ---------------------------------------------------------------- injection
* The VCO outputs sit near 0.52 V, so the switching pair is AC coupled. Its
* bias of 0.79 to 0.99 V leaves M3 0.30 to 0.36 V of drain voltage, and
* 0.38 V at 1.14 V and -40 C.
XCinjp    injp        switch_p                     cap_cmim     w=15u  l=15u           ; 340 fF
XCinjn    injn        switch_n                     cap_cmim     w=15u  l=15u
XRinjp    switch_bias switch_p    vss              rppd         w=0.5u l=20u           ; 10 kOhm, corner at 46 MHz
XRinjn    switch_bias switch_n    vss              rppd         w=0.5u l=20u
XM4       outp        switch_p    mixer       vss  sg13_lv_nmos w=40u  l=0.13u  ng=4   ; steers all of M3 at 0.4 V swing
XM5       outn        switch_n    mixer       vss  sg13_lv_nmos w=40u  l=0.13u  ng=4

* ---------------------------------------------------------------- tank
XCtankp   outp        vss                          cap_cmim     w=39u  l=39u           ; 2.3 pF
XCtankn   outn        vss                          cap_cmim     w=39u  l=39u
XCctap    ctap        vss                          cap_cmim     w=36u  l=36u           ; 1.9 pF

* ---------------------------------------------------------------- band bank
* Each bit switches a capacitor pair across the outputs. When a bit is low
* the 47 kOhm pull-ups hold the plates at vdd, so the switch stays off
* through the whole output swing.
XCb0p     outp        bank0_p                      cap_cmim     w=7.42u l=7.42u        ; 83 fF, 1.3 % step at mid code
XCb0n     outn        bank0_n                      cap_cmim     w=7.42u l=7.42u
XMs0      bank0_p     band0       bank0_n     vss  sg13_lv_nmos w=6u   l=0.13u
XMd0p     bank0_p     band0       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XMd0n     bank0_n     band0       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XRu0p     vdd         bank0_p     vss              rppd         w=0.5u l=90u
XRu0n     vdd         bank0_n     vss              rppd         w=0.5u l=90u

XCb1p     outp        bank1_p                      cap_cmim     w=10.5u l=10.5u        ; 165 fF
XCb1n     outn        bank1_n                      cap_cmim     w=10.5u l=10.5u
XMs1      bank1_p     band1       bank1_n     vss  sg13_lv_nmos w=12u  l=0.13u  ng=2
XMd1p     bank1_p     band1       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XMd1n     bank1_n     band1       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XRu1p     vdd         bank1_p     vss              rppd         w=0.5u l=90u
XRu1n     vdd         bank1_n     vss              rppd         w=0.5u l=90u

XCb2p     outp        bank2_p                      cap_cmim     w=14.8u l=14.8u        ; 330 fF
XCb2n     outn        bank2_n                      cap_cmim     w=14.8u l=14.8u
XMs2      bank2_p     band2       bank2_n     vss  sg13_lv_nmos w=24u  l=0.13u  ng=4
XMd2p     bank2_p     band2       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XMd2n     bank2_n     band2       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XRu2p     vdd         bank2_p     vss              rppd         w=0.5u l=90u
XRu2n     vdd         bank2_n     vss              rppd         w=0.5u l=90u

XCb3p     outp        bank3_p                      cap_cmim     w=21u  l=21u           ; 660 fF
XCb3n     outn        bank3_n                      cap_cmim     w=21u  l=21u
XMs3      bank3_p     band3       bank3_n     vss  sg13_lv_nmos w=48u  l=0.13u  ng=8   ; 13 Ohm on, Q near 30 like XMs0
XMd3p     bank3_p     band3       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XMd3n     bank3_n     band3       vss         vss  sg13_lv_nmos w=1u   l=0.13u
XRu3p     vdd         bank3_p     vss              rppd         w=0.5u l=90u
XRu3n     vdd         bank3_n     vss              rppd         w=0.5u l=90u

.ends ilfd
