* ----------------------------------------------------------------------------
* beh_lpf.sp   loop filter with a behavioural preset switch
* ----------------------------------------------------------------------------

* Needs build/osdi/preset_switch.osdi, loaded by pre_osdi in the deck.
* While pre is high, vtune and the R1-C1 node are pulled to vdd/2.
.subckt beh_lpf vdd vss vtune pre
+ r1=26k c1=108p c2=0.7p r_on=100

.model switch_core preset_switch r_on={r_on}

R1       vtune  middle {r1}
C1       middle vss    {c1}
C2       vtune  vss    {c2}
Npreset  vdd vss pre vtune middle switch_core
.ends beh_lpf
