* ----------------------------------------------------------------------------
* beh_vco.sp   behavioural VCO on the ports of the vco block
* ----------------------------------------------------------------------------

* Needs build/osdi/vco_phase.osdi, loaded by pre_osdi in the deck.
* ctap sits at the output common mode, so an outer coil carries no DC.
.subckt beh_vco vdd vss vtune band0 band1 band2 band3 band4 outp outn ctap ib
+ f_top=3.66e9 band_step=7e6 kvco=60e6 v_center=0.6 amplitude=0.6
+ v_common=0.6 sharpness=0 r_out=50 phase0=0 c_tune=250f

.model vco_core vco_phase
+ f_top={f_top}         band_step={band_step}   kvco={kvco}
+ v_center={v_center}   amplitude={amplitude}   v_common={v_common}
+ sharpness={sharpness} r_out={r_out}           phase0={phase0}

Ncore  vdd vss vtune band0 band1 band2 band3 band4 outp outn vco_core

* ---------------------------------------------------------------- loads
Ctune  vtune vss  {c_tune}     ; tuning-line decoupling and varactor channels
Rtapp  ctap  outp 2k
Rtapn  ctap  outn 2k
Rib    ib    vss  25k          ; 20 uA at 0.5 V, like a diode input
.ends beh_vco
