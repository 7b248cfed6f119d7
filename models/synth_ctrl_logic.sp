* ----------------------------------------------------------------------------
* synth_ctrl_logic.sp   d_cosim harness of the control logic
* ----------------------------------------------------------------------------

* The deck defines the model synth_ctrl_vvp, a d_cosim of
* build/rtl/synth_ctrl.vvp with its settings as plusargs, for example
*   .model synth_ctrl_vvp d_cosim simulation="ivlng" delay=300p
*   + sim_args=["build/rtl/synth_ctrl.vvp" "+word=11794383" "+gain=3840" "+ratio=14592"]
* d_cosim takes each vector port most significant bit first. Its delay
* stands for clock to output, and every output leaves through 50 ohm with
* a t_edge edge at v_high, the rail of the receiving buffer.
.subckt synth_ctrl_logic vss ref rst_n mc cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5
+ v_logic=0.5 v_high=1.0 t_edge=50p

Ain    [%vd(ref vss) %vd(rst_n vss)] [ref_in rst_in] logic_bridge

Alogic [ref_in rst_in]
+      [mc_out cc3_out cc2_out cc1_out cc0_out cf5_out cf4_out cf3_out cf2_out cf1_out cf0_out]
+      synth_ctrl_vvp

Aout   [mc_out cc0_out cc1_out cc2_out cc3_out cf0_out cf1_out cf2_out cf3_out cf4_out cf5_out]
+      [mc_drive cc0_drive cc1_drive cc2_drive cc3_drive
+       cf0_drive cf1_drive cf2_drive cf3_drive cf4_drive cf5_drive] out_bridge

Rmc    mc_drive  mc  50
Rcc0   cc0_drive cc0 50
Rcc1   cc1_drive cc1 50
Rcc2   cc2_drive cc2 50
Rcc3   cc3_drive cc3 50
Rcf0   cf0_drive cf0 50
Rcf1   cf1_drive cf1 50
Rcf2   cf2_drive cf2 50
Rcf3   cf3_drive cf3 50
Rcf4   cf4_drive cf4 50
Rcf5   cf5_drive cf5 50

.model logic_bridge adc_bridge in_low={v_logic} in_high={v_logic} rise_delay=1p fall_delay=1p
.model out_bridge   dac_bridge out_low=0 out_high={v_high} t_rise={t_edge} t_fall={t_edge}
.ends synth_ctrl_logic
