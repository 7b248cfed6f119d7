* ----------------------------------------------------------------------------
* beh_div2.sp   behavioural CML divide-by-2 on the div2 ports
* ----------------------------------------------------------------------------

* Needs build/osdi/locked_divider.osdi, loaded by pre_osdi in the deck.
* A wide lock range stands in for the static latch pair, which divides over
* a wide input band. I leads Q by a quarter cycle.
.subckt beh_div2 vdd vss ckp ckn ip in qp qn ib
+ f_free=0.59e9 lock_range=0.4 v_reference=0.8 amplitude=0.2 v_drop=0.2
+ sharpness=2 r_out=50 phase0=0 c_in=10f

.model div2_core locked_divider
+ modulus=2               f_top={f_free}          band_step=0
+ lock_range={lock_range} v_reference={v_reference}
+ amplitude={amplitude}   v_drop={v_drop}         sharpness={sharpness}
+ r_out={r_out}           phase0={phase0}

Ncore  vdd vss ckp ckn vss vss vss vss ip in qp qn div2_core

* ---------------------------------------------------------------- loads
Cckp   ckp   vss  {c_in}       ; clock pair gates
Cckn   ckn   vss  {c_in}
Rib    ib    vss  25k          ; 20 uA at 0.5 V, like a diode input
.ends beh_div2
