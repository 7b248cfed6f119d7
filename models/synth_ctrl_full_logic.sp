* ----------------------------------------------------------------------------
* synth_ctrl_full_logic.sp   d_cosim harness of the whole control logic
* ----------------------------------------------------------------------------

* The deck defines the model synth_ctrl_full_vvp, a d_cosim of
* build/rtl/synth_ctrl_full.vvp, for example
*   .model synth_ctrl_full_vvp d_cosim simulation="ivlng" delay=300p
*   + sim_args=["build/rtl/synth_ctrl_full.vvp" "+registers=1" "+trace=1"]
* d_cosim takes each vector port most significant bit first. Its delay
* stands for clock to output. Every output leaves through 50 ohm with a
* t_edge edge, the codes and the trim at v_high (vddt) and the bands and the
* preset at v_band (vdd), the rails of the blocks they drive. The logic
* sets pre asynchronously in reset, which d_cosim shows only after its first
* event, so the harness gives pre the reset level at the operating point.
.subckt synth_ctrl_full_logic vss ref rst_n fb early mc cc0 cc1 cc2 cc3
+ cf0 cf1 cf2 cf3 cf4 cf5 vb0 vb1 vb2 vb3 vb4 ib0 ib1 ib2 ib3 pre
+ trim0 trim1 trim2 trim3 trim4
+ v_logic=0.5 v_high=1.0 v_band=1.2 t_edge=50p

Ain    [%vd(ref vss) %vd(rst_n vss) %vd(fb vss) %vd(early vss)]
+      [ref_in rst_in fb_in early_in] logic_bridge

Alogic [ref_in rst_in fb_in early_in]
+      [mc_out cc3_out cc2_out cc1_out cc0_out cf5_out cf4_out cf3_out cf2_out cf1_out cf0_out
+       vb4_out vb3_out vb2_out vb1_out vb0_out ib3_out ib2_out ib1_out ib0_out pre_out
+       trim4_out trim3_out trim2_out trim1_out trim0_out]
+      synth_ctrl_full_vvp

* ---------------------------------------------------------------- codes
Aout   [mc_out cc0_out cc1_out cc2_out cc3_out cf0_out cf1_out cf2_out cf3_out cf4_out cf5_out
+       trim0_out trim1_out trim2_out trim3_out trim4_out]
+      [mc_drive cc0_drive cc1_drive cc2_drive cc3_drive
+       cf0_drive cf1_drive cf2_drive cf3_drive cf4_drive cf5_drive
+       trim0_drive trim1_drive trim2_drive trim3_drive trim4_drive] out_bridge

Rmc    mc_drive    mc    50
Rcc0   cc0_drive   cc0   50
Rcc1   cc1_drive   cc1   50
Rcc2   cc2_drive   cc2   50
Rcc3   cc3_drive   cc3   50
Rcf0   cf0_drive   cf0   50
Rcf1   cf1_drive   cf1   50
Rcf2   cf2_drive   cf2   50
Rcf3   cf3_drive   cf3   50
Rcf4   cf4_drive   cf4   50
Rcf5   cf5_drive   cf5   50
Rtrim0 trim0_drive trim0 50
Rtrim1 trim1_drive trim1 50
Rtrim2 trim2_drive trim2 50
Rtrim3 trim3_drive trim3 50
Rtrim4 trim4_drive trim4 50

* ---------------------------------------------------------------- bands and preset
Areset rst_in reset_in inverter
Apre   [pre_out reset_in] pre_level or_gate
Aband  [vb0_out vb1_out vb2_out vb3_out vb4_out ib0_out ib1_out ib2_out ib3_out pre_level]
+      [vb0_drive vb1_drive vb2_drive vb3_drive vb4_drive
+       ib0_drive ib1_drive ib2_drive ib3_drive pre_drive] band_bridge

Rvb0   vb0_drive   vb0   50
Rvb1   vb1_drive   vb1   50
Rvb2   vb2_drive   vb2   50
Rvb3   vb3_drive   vb3   50
Rvb4   vb4_drive   vb4   50
Rib0   ib0_drive   ib0   50
Rib1   ib1_drive   ib1   50
Rib2   ib2_drive   ib2   50
Rib3   ib3_drive   ib3   50
Rpre   pre_drive   pre   50

.model logic_bridge adc_bridge in_low={v_logic} in_high={v_logic} rise_delay=1p fall_delay=1p
.model out_bridge   dac_bridge out_low=0 out_high={v_high} t_rise={t_edge} t_fall={t_edge}
.model band_bridge  dac_bridge out_low=0 out_high={v_band} t_rise={t_edge} t_fall={t_edge}
.model inverter     d_inverter rise_delay=1p fall_delay=1p
.model or_gate      d_or       rise_delay=1p fall_delay=1p
.ends synth_ctrl_full_logic
