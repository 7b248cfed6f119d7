* ----------------------------------------------------------------------------
* beh_cp.sp   behavioural charge pump on the cp ports
* ----------------------------------------------------------------------------

* Needs build/osdi/charge_pump.osdi, loaded by pre_osdi in the deck.
* Icp = vbg / r_set, as in the block.
.subckt beh_cp vdd vss vbg up upb dn dnb vtune
+ r_set=3k mismatch=0 v_sense=0.1 v_headroom=0.15

.model pump_core charge_pump
+ r_set={r_set} mismatch={mismatch} v_sense={v_sense} v_headroom={v_headroom}

Ncore  vdd vss vbg up upb dn dnb vtune pump_core
.ends beh_cp
