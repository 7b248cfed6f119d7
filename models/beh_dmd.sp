* ----------------------------------------------------------------------------
* beh_dmd.sp   behavioural 4/5 divider on the dmd ports
* ----------------------------------------------------------------------------

* Needs build/osdi/edge_gate.osdi, loaded by pre_osdi in the deck.
* The counter is XSPICE logic on the I clock. mc is sampled on the second
* rising I edge of each division cycle. The rising fb edge is not taken from
* the logic, whose events fall on time steps, but from the analog I crossing
* itself, gated by the logic, so it carries no time-step jitter.
.subckt beh_dmd vddt vss ip in qp qn mc fb
+ c_in=10f v_logic=0.5 span=0.185 r_out=100 t_flop=20p t_gate=10p
+ t_enable=200p t_edge=50p

* ---------------------------------------------------------------- inputs
* Equal loads on I and Q, as the dummy converter gives the real block.
Cip    ip  vss {c_in}
Cin    in  vss {c_in}
Cqp    qp  vss {c_in}
Cqn    qn  vss {c_in}

Aclock [%vd(ip in)]  [clock]   clock_bridge
Amc    [%vd(mc vss)] [mc_in]   logic_bridge
Aclockn clock clock_n          inverter

.model clock_bridge adc_bridge in_low=0         in_high=0         rise_delay=1p fall_delay=1p
.model logic_bridge adc_bridge in_low={v_logic} in_high={v_logic} rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------- counter
* States 0 to 3, and 4 when dividing by 5. mode holds the sampled mc.
Abit0  next0     clock   NULL NULL bit0   bit0_n flop
Abit1  next1     clock   NULL NULL bit1   bit1_n flop
Abit2  next2     clock   NULL NULL bit2   bit2_n flop
Amode  mode_next clock   NULL NULL mode   mode_n flop

Anext0 [bit2 bit0]          next0   nor_gate
Aodd   [bit1 bit0]          odd     xor_gate
Anext1 [bit2_n odd]         next1   and_gate
Anext2 [bit1 bit0 mode]     next2   and_gate

* mc sampling on the edge that leaves state 1
Aone   [bit2_n bit1_n bit0] one     and_gate
Aonen  one                  one_n   inverter
Akeep  [one_n mode]         keep    and_gate
Atake  [one mc_in]          take    and_gate
Amux   [keep take]          mode_next or_gate

* ---------------------------------------------------------------- fb
* enable is taken on the falling I edge before a cycle starts, late enough
* that the I crossing it gates has finished. hold keeps fb high over
* states 0 and 1 once the gated edge has risen.
Alast4 [bit1 bit0 mode_n]   last4   and_gate
Astart [bit2 last4]         start   or_gate
Aenable start clock_n NULL NULL enable enable_n late_flop
Ahold  [bit2 bit1]          hold    nor_gate

Aout   [enable hold]        [enable_level hold_level] level_bridge

Ngate  vddt vss ip in enable_level hold_level fb fb_gate

* ---------------------------------------------------------------- models
.model flop      d_dff      clk_delay={t_flop}   set_delay={t_flop}   reset_delay={t_flop}
+                           rise_delay=1p        fall_delay=1p        ic=0
.model late_flop d_dff      clk_delay={t_enable} set_delay={t_flop}   reset_delay={t_flop}
+                           rise_delay=1p        fall_delay=1p        ic=0
.model and_gate  d_and      rise_delay={t_gate}  fall_delay={t_gate}
.model or_gate   d_or       rise_delay={t_gate}  fall_delay={t_gate}
.model nor_gate  d_nor      rise_delay={t_gate}  fall_delay={t_gate}
.model xor_gate  d_xor      rise_delay={t_gate}  fall_delay={t_gate}
.model inverter  d_inverter rise_delay={t_gate}  fall_delay={t_gate}
.model level_bridge dac_bridge out_low=0 out_high=1 t_rise={t_edge} t_fall={t_edge}
.model fb_gate      edge_gate  span={span} r_out={r_out}
.ends beh_dmd
