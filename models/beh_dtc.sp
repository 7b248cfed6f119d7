* ----------------------------------------------------------------------------
* beh_dtc.sp   behavioural DTC on the dtc ports
* ----------------------------------------------------------------------------

* Needs build/osdi/dtc_delay.osdi, loaded by pre_osdi in the deck.
* The delay is t_zero + cc x t_coarse + cf x t_fine, and the code taken
* from t_latch after the falling ref edge applies to the next rising one.
.subckt beh_dtc vddt vss ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd
+ t_zero=0.3n t_coarse=114p t_fine=2p t_latch=0.5n span=60p
+ v_logic=0.5 r_out=100 c_in=5f

.model dtc_core dtc_delay
+ t_zero={t_zero}   t_coarse={t_coarse} t_fine={t_fine}
+ t_latch={t_latch} span={span}         v_logic={v_logic}
+ r_out={r_out}

Ncore  vddt vss ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd dtc_core

Cref   ref vss {c_in}              ; reference buffer input
.ends beh_dtc
