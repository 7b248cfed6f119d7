* ----------------------------------------------------------------------------
* beh_ilfd.sp   behavioural divide-by-3 ILFD on the ilfd ports
* ----------------------------------------------------------------------------

* Needs build/osdi/locked_divider.osdi, loaded by pre_osdi in the deck.
* lock_range is the share of the input frequency held in lock at an input
* peak of v_reference (differential), and it scales with the input.
* ctap sits at the output common mode (vdd), and a and b are only tied
* down, so that an outer tank coil and L3 carry no DC.
.subckt beh_ilfd vdd vss injp injn outp outn ctap a b band0 band1 band2 band3 ib
+ f_top=1.22e9 band_step=5e6 lock_range=0.08 v_reference=1.2 amplitude=0.4
+ sharpness=0 r_out=50 phase0=0 c_in=20f

.model ilfd_core locked_divider
+ modulus=3               f_top={f_top}           band_step={band_step}
+ lock_range={lock_range} v_reference={v_reference}
+ amplitude={amplitude}   v_drop=0                sharpness={sharpness}
+ r_out={r_out}           phase0={phase0}

Ncore  vdd vss injp injn band0 band1 band2 band3 outp outn quadp quadn ilfd_core

* ---------------------------------------------------------------- loads
Cinjp  injp  vss  {c_in}       ; switching pair gates
Cinjn  injn  vss  {c_in}
Rtapp  ctap  outp 2k
Rtapn  ctap  outn 2k
Ra     a     vss  1meg
Rb     b     vss  1meg
Rib    ib    vss  25k          ; 20 uA at 0.5 V, like a diode input
.ends beh_ilfd
