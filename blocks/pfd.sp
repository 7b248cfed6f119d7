* ----------------------------------------------------------------------------
* pfd.sp   tristate phase detector and bang-bang sampler
* ----------------------------------------------------------------------------

.subckt pfd vddt vss refd fb up upb dn dnb early pre

* ---------------------------------------------------------------- preset
* While pre is high the flip-flops are held clear and take a low D, so the
* pump is off during the preset and the loop closes on a fresh edge pair.
* Holding them clear also gives the operating point one state, where the
* reset loop through free flip-flops had none that the solver could find.
Xpre     armed    pre    vddt   vss                   sg13g2_inv_1

* ---------------------------------------------------------------- input buffers
* Equal buffers, each with one flip-flop clock on its output, give both
* flip-flops the same clock edge. With the sampler's RC delay on refd, the
* up clock crept over its last 15 % for 300 ps and its clock-to-output
* delay grew by 28 ps, which the loop took as a static phase error.
Xbufr    refd_clk refd   vddt   vss                   sg13g2_buf_2
Xbuff    fb_clk   fb     vddt   vss                   sg13g2_buf_2
Xbufs    refd_rc  refd   vddt   vss                   sg13g2_buf_1   ; sampler clock

* ---------------------------------------------------------------- phase detector
Xup      up       upb    refd_clk armed reset vddt vss sg13g2_dfrbp_1
Xdn      dn       dnb    fb_clk   armed reset vddt vss sg13g2_dfrbp_1

* ---------------------------------------------------------------- reset path
* The gate on the inverted outputs and the flip-flops' own slow clear
* (about 0.4 ns at 1.0 V) hold both outputs high for about 0.65 ns, well
* past the 0.1 ns the pump needs to reach full current, so no further
* delay element is placed.
Xclear   clear    upb    dnb    armed  vddt   vss      sg13g2_o21ai_1
Xreset   reset    clear  vddt   vss                    sg13g2_inv_1

* ---------------------------------------------------------------- sampler
* fb is sampled on a delayed refd edge, so early is high when fb rose first.
* The buffer, slowed by XCsample, cancels most of the flip-flop's setup
* time, to avoid a wide gap between the sampler's decision point and the
* pump's balance point. The decision moves 5 ps for each 1.5 fF.
XCsample refd_rc  vss    cap_cmim      w=1.7u l=1.7u                ; 4.5 fF
Xearly   early    refd_rc fb    armed  vddt   vss      sg13g2_dfrbpq_1

.ends pfd
