* ----------------------------------------------------------------------------
* lpf.sp   second-order loop filter with mid-rail preset
* ----------------------------------------------------------------------------

.subckt lpf vdd vss vtune pre

* ---------------------------------------------------------------- filter
XR1      vtune  zero   vss    rppd      w=1u    l=100.8u          ; 26 kOhm, width of the pump's Rref
XC1      zero   vss    cap_cmim         w=268.7u l=268.7u         ; 108 pF, zero at 57 kHz, keeps the step's overshoot small
XC2      vtune  vss    cap_cmim         w=21.6u l=21.6u           ; 0.7 pF, with the VCO's 0.2 pF the loop's 0.9 pF

* ---------------------------------------------------------------- preset
* The divider draws current only while pre is high.
XRtop    vdd    half   vss    rppd      w=1u    l=77.2u           ; 20 kOhm
XRbottom half   foot   vss    rppd      w=1u    l=77.2u
XMfoot   foot   pre    vss    vss       sg13_lv_nmos w=4u l=0.13u  ; 0.2 kOhm against 20 kOhm
XMtune   vtune  pre    half   vss       sg13_lv_nmos w=4u l=0.13u  ; 11 ns time constant on C2
XMzero   zero   pre    half   vss       sg13_lv_nmos w=4u l=0.13u  ; 1.3 us time constant on C1

.ends lpf
