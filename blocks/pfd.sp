* ----------------------------------------------------------------------------
* pfd.sp   tristate phase detector and bang-bang sampler
* ----------------------------------------------------------------------------

.subckt pfd vddt vss refd fb up upb dn dnb early pre

* ---------------------------------------------------------------- tie-high
Xtie     high     vddt   vss                          sg13g2_tiehi

* ---------------------------------------------------------------- phase detector
Xup      up       upb    refd   high   reset vddt vss  sg13g2_dfrbp_1
Xdn      dn       dnb    fb     high   reset vddt vss  sg13g2_dfrbp_1

* ---------------------------------------------------------------- reset path
* Reset is asserted while both outputs are up, and while pre is high, so
* that the pump stays off during the preset and the loop closes on a fresh
* edge pair. The gate and the flip-flops' own slow clear (about 0.4 ns at
* 1.0 V) hold both outputs high for over half a nanosecond, well past the
* 0.1 ns the pump needs to reach full current, so no further delay element
* is placed.
Xreset   reset    up     dn     pre    vddt   vss      sg13g2_a21oi_1

* ---------------------------------------------------------------- sampler
* fb is sampled on a delayed refd edge, so early is high when fb rose first.
* The RC delay cancels most of the flip-flop's setup time, to avoid a wide
* gap between the sampler's decision point and the pump's balance point.
XRsample refd     sample vss    rppd   w=1u   l=27.85u              ; 7.25 kOhm
XCsample sample   vss    cap_cmim      w=2.6u l=2.6u                ; 10 fF
Xearly   early    sample fb     high   vddt   vss      sg13g2_dfrbpq_1

.ends pfd
