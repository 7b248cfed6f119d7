* ----------------------------------------------------------------------------
* beh_pfd.sp   behavioural tristate PFD on the pfd ports
* ----------------------------------------------------------------------------

* Needs build/osdi/pfd_steer.osdi and build/osdi/early_sampler.osdi, loaded
* by pre_osdi in the deck.
* The flip-flops are XSPICE logic, whose events fall on time steps. Each
* output therefore rises on its analog input crossing while armed (flip-flop
* clear and input low a moment ago) and stays up while its flip-flop is set,
* so that only the common reset is timed by the logic. pre holds both
* flip-flops in reset, as in the block. early is high when the fb edge came
* before refd + t_offset + (trim - 16) x trim_step, and swings to vddt.
.subckt beh_pfd vddt vss refd fb up upb dn dnb early pre trim0 trim1 trim2 trim3 trim4
+ v_logic=0.5 t_flop=20p t_reset=100p t_arm=100p t_disarm=50p t_edge=30p
+ r_out=100 t_offset=0 trim_step=3p t_wait=0.2n

* ---------------------------------------------------------------- edges
Ain    [%vd(refd vss) %vd(fb vss) %vd(pre vss)] [refd_in fb_in pre_in] logic_bridge
Ahigh  high                        tie_high

* ---------------------------------------------------------------- phase detector
Aup    high   refd_in NULL reset up_state    NULL flop
Adn    high   fb_in   NULL reset dn_state    NULL flop
Aboth  [up_state dn_state] both reset_gate
Areset [both pre_in] reset or_gate

* ---------------------------------------------------------------- arming
* An output is disarmed after its set level is up and before the reset, so
* that both outputs fall on their set levels alone.
Arefdd refd_in refd_late late_buffer
Afbd   fb_in   fb_late   late_buffer
Aarmup [up_state refd_late] armed_up nor_gate
Aarmdn [dn_state fb_late]   armed_dn nor_gate

* ---------------------------------------------------------------- outputs
Alevel [armed_up up_state armed_dn dn_state]
+      [armed_up_level up_level armed_dn_level dn_level] level_bridge
Nsteer vddt vss refd fb armed_up_level up_level armed_dn_level dn_level up upb dn dnb steer

Nearly vddt vss refd fb trim0 trim1 trim2 trim3 trim4 early sampler

* ---------------------------------------------------------------- models
.model logic_bridge adc_bridge in_low={v_logic} in_high={v_logic} rise_delay=1p fall_delay=1p
.model tie_high     d_pullup
.model flop         d_dff      clk_delay={t_flop}   set_delay={t_flop}  reset_delay={t_flop}
+                              rise_delay=1p        fall_delay=1p       ic=0
.model reset_gate   d_and      rise_delay={t_reset} fall_delay={t_flop}
.model or_gate      d_or       rise_delay=1p        fall_delay=1p
.model late_buffer  d_buffer   rise_delay={t_arm}   fall_delay={t_arm}
.model nor_gate     d_nor      rise_delay={t_flop}  fall_delay={t_disarm}
.model level_bridge dac_bridge out_low=0 out_high=1        t_rise={t_edge} t_fall={t_edge}
.model steer        pfd_steer  v_logic={v_logic} r_out={r_out}
.model sampler      early_sampler t_offset={t_offset} trim_step={trim_step} t_wait={t_wait}
+                              v_logic={v_logic} r_out={r_out}
.ends beh_pfd
