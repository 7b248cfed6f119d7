* ----------------------------------------------------------------------------
* pfd.sp   tristate phase detector and trimmed sense-amplifier sampler
* ----------------------------------------------------------------------------

.subckt pfd vddt vss refd fb up upb dn dnb early pre trim0 trim1 trim2 trim3 trim4

* ---------------------------------------------------------------- input buffers
* Equal buffers, each with one flip-flop clock on its output, give both
* flip-flops the same clock edge. Their sizes and the sampler's first gates
* load refd and fb as before, because the DTC's last stage is sized for equal
* delay through these buffers.
XMrefa   refd_a   refd     vss      vss  sg13_lv_nmos w=0.64u l=0.13u          ; sizes of the kit buffer that the DTC was sized against
XMrefb   refd_a   refd     vddt     vddt sg13_lv_pmos w=1.0u  l=0.13u
XMrefc   refd_clk refd_a   vss      vss  sg13_lv_nmos w=0.74u l=0.13u ng=2
XMrefd   refd_clk refd_a   vddt     vddt sg13_lv_pmos w=1.12u l=0.13u ng=2
XMfba    fb_a     fb       vss      vss  sg13_lv_nmos w=0.64u l=0.13u
XMfbb    fb_a     fb       vddt     vddt sg13_lv_pmos w=1.0u  l=0.13u
XMfbc    fb_clk   fb_a     vss      vss  sg13_lv_nmos w=0.74u l=0.13u ng=2
XMfbd    fb_clk   fb_a     vddt     vddt sg13_lv_pmos w=1.12u l=0.13u ng=2

* ---------------------------------------------------------------- up flip-flop
* Precharged set stage: upy charges while the clock is low and reset is off,
* and the rising clock then pulls upq low. Reset empties upy and blocks its
* precharge, so a clock still high after reset cannot set the flip-flop again.
* upb is taken one inverter before up, as from the kit flip-flop that the
* pump was balanced with, and its inverter is sized for the pump's balance.
* The skew between up and upb decides how long each pump side leaves its
* steering node floating. With upb one inverter after up the pump balanced
* near +100 ps, and with a 1.0/2.0 um upb inverter near -40 ps.
* With the clock low and reset off nothing drives upq, so a weak inverter
* from up_x keeps it. Without it the operating point failed at the slow
* corner and -40 degrees C.
XMupa    upy_p    refd_clk vddt     vddt sg13_lv_pmos w=0.84u l=0.13u          ; minimum pair, precharge within the low time
XMupb    upy      reset    upy_p    vddt sg13_lv_pmos w=0.84u l=0.13u
XMupc    upy      reset    vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMupd    upq      upy      vddt     vddt sg13_lv_pmos w=1.12u l=0.13u          ; holds upq high while reset lasts
XMupe    upq      refd_clk upq_n    vss  sg13_lv_nmos w=1.0u  l=0.13u          ; series pair sets the clock-to-output delay
XMupf    upq_n    upy      vss      vss  sg13_lv_nmos w=1.0u  l=0.13u
XMupg    up_x     upq      vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMuph    up_x     upq      vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMupo    upq      up_x     vss      vss  sg13_lv_nmos w=0.15u l=0.3u          ; keeper, weak against the set pair and XMupd
XMupp    upq      up_x     vddt     vddt sg13_lv_pmos w=0.15u l=0.3u
XMupi    upb      up_x     vss      vss  sg13_lv_nmos w=0.7u  l=0.13u          ; sets the pump's balance
XMupj    upb      up_x     vddt     vddt sg13_lv_pmos w=1.1u  l=0.13u
XMupk    up_y     up_x     vss      vss  sg13_lv_nmos w=0.74u l=0.13u          ; second stage puts up one inverter behind upb
XMupl    up_y     up_x     vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMupm    up       up_y     vss      vss  sg13_lv_nmos w=1.0u  l=0.13u          ; 10 fF wire and the pump's level shifter
XMupn    up       up_y     vddt     vddt sg13_lv_pmos w=2.0u  l=0.13u

* ---------------------------------------------------------------- dn flip-flop
XMdna    dny_p    fb_clk   vddt     vddt sg13_lv_pmos w=0.84u l=0.13u
XMdnb    dny      reset    dny_p    vddt sg13_lv_pmos w=0.84u l=0.13u
XMdnc    dny      reset    vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMdnd    dnq      dny      vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMdne    dnq      fb_clk   dnq_n    vss  sg13_lv_nmos w=1.0u  l=0.13u
XMdnf    dnq_n    dny      vss      vss  sg13_lv_nmos w=1.0u  l=0.13u
XMdng    dn_x     dnq      vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMdnh    dn_x     dnq      vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMdno    dnq      dn_x     vss      vss  sg13_lv_nmos w=0.15u l=0.3u          ; as XMupo
XMdnp    dnq      dn_x     vddt     vddt sg13_lv_pmos w=0.15u l=0.3u
XMdni    dnb      dn_x     vss      vss  sg13_lv_nmos w=0.7u  l=0.13u          ; as XMupi
XMdnj    dnb      dn_x     vddt     vddt sg13_lv_pmos w=1.1u  l=0.13u
XMdnk    dn_y     dn_x     vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMdnl    dn_y     dn_x     vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMdnm    dn       dn_y     vss      vss  sg13_lv_nmos w=1.0u  l=0.13u
XMdnn    dn       dn_y     vddt     vddt sg13_lv_pmos w=2.0u  l=0.13u

* ---------------------------------------------------------------- reset path
* reset = (up and dn) or pre, from upb and dnb through one OAI gate, then a
* delay pair. pre alone holds both flip-flops clear, which also gives the
* operating point a single state.
XMarma   armed    pre      vss      vss  sg13_lv_nmos w=0.42u l=0.13u          ; static, minimum
XMarmb   armed    pre      vddt     vddt sg13_lv_pmos w=0.63u l=0.13u
XMclra   clear_p  upb      vddt     vddt sg13_lv_pmos w=1.12u l=0.13u          ; kit OAI sizes
XMclrb   clear    dnb      clear_p  vddt sg13_lv_pmos w=1.12u l=0.13u
XMclrc   clear    armed    vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMclrd   clear    armed    clear_n  vss  sg13_lv_nmos w=0.74u l=0.13u
XMclre   clear_n  upb      vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMclrf   clear_n  dnb      vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMdlya   delay    clear    vss      vss  sg13_lv_nmos w=0.42u l=0.13u          ; weak stage stretches the reset pulse to about 0.55 ns
XMdlyb   delay    clear    vddt     vddt sg13_lv_pmos w=0.63u l=0.13u
XMdlyc   reset    delay    vss      vss  sg13_lv_nmos w=0.74u l=0.13u
XMdlyd   reset    delay    vddt     vddt sg13_lv_pmos w=1.12u l=0.13u

* ---------------------------------------------------------------- sampler clock
* The driver charges its node through the switched loads. Each load is a MIM
* capacitor whose bottom plate a switch ties to vss, so an enabled load sees
* the full swing and the switch's threshold never enters the step. A
* disabled load leaves only its switch's junction in series.
XMsca    clock_a  refd     vss      vss  sg13_lv_nmos w=0.55u l=0.13u          ; same input load on refd as on fb
XMscb    clock_a  refd     vddt     vddt sg13_lv_pmos w=0.84u l=0.13u
XMscc    clock_t  clock_a  vss      vss  sg13_lv_nmos w=3.0u  l=0.13u ng=3
XMscd    clock_t  clock_a  vddt     vddt sg13_lv_pmos w=6.0u  l=0.13u ng=3     ; about 3 ps a least-bit step at typical
XCt0     clock_t  bottom0  cap_cmim      w=1.2u l=1.2u                         ; about 2 fF, least bit
XCt1     clock_t  bottom1  cap_cmim      w=1.2u l=2.4u
XCt2     clock_t  bottom2  cap_cmim      w=2.4u l=2.4u
XCt3     clock_t  bottom3  cap_cmim      w=2.4u l=4.8u
XCt4     clock_t  bottom4  cap_cmim      w=4.8u l=4.8u
XMst0    bottom0  trim0    vss      vss  sg13_lv_nmos w=0.5u  l=0.13u          ; switch widths follow the loads, one time constant
XMst1    bottom1  trim1    vss      vss  sg13_lv_nmos w=1.0u  l=0.13u
XMst2    bottom2  trim2    vss      vss  sg13_lv_nmos w=2.0u  l=0.13u
XMst3    bottom3  trim3    vss      vss  sg13_lv_nmos w=4.0u  l=0.13u
XMst4    bottom4  trim4    vss      vss  sg13_lv_nmos w=8.0u  l=0.13u
XMsce    clock_b  clock_t  vss      vss  sg13_lv_nmos w=0.74u l=0.13u          ; minimum stage behind the trim node
XMscf    clock_b  clock_t  vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMscg    clock    clock_b  vss      vss  sg13_lv_nmos w=1.0u  l=0.13u          ; drives the latch tail and four precharge gates
XMsch    clock    clock_b  vddt     vddt sg13_lv_pmos w=2.0u  l=0.13u

* ---------------------------------------------------------------- sampler data
* fb reaches the latch through as many gates as refd, with a fixed load in
* place of the trim, so that the two paths track over corners.
XMsda    data_a   fb       vss      vss  sg13_lv_nmos w=0.42u l=0.13u          ; input load of the kit sampler that fb carried before
XMsdb    data_a   fb       vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMsdc    data_t   data_a   vss      vss  sg13_lv_nmos w=3.0u  l=0.13u ng=3
XMsdd    data_t   data_a   vddt     vddt sg13_lv_pmos w=6.0u  l=0.13u ng=3
XCdt     data_t   vss      cap_cmim      w=4.8u l=4.8u                         ; mid-range trim load, so the paths match near code 16
XMsde    data_b   data_t   vss      vss  sg13_lv_nmos w=0.74u l=0.13u          ; as in the clock path
XMsdf    data_b   data_t   vddt     vddt sg13_lv_pmos w=1.12u l=0.13u
XMsdg    data     data_b   vss      vss  sg13_lv_nmos w=1.0u  l=0.13u
XMsdh    data     data_b   vddt     vddt sg13_lv_pmos w=2.0u  l=0.13u

* ---------------------------------------------------------------- threshold
XRvt     vddt     level    vss      rppd w=0.5u l=35u                          ; 20 kOhm
XRvb     level    vss      vss      rppd w=0.5u l=142u                         ; 80 kOhm, 0.8 of vddt
XCvl     level    vss      cap_cmim      w=8u   l=8u                           ; 100 fF against kickback

* ---------------------------------------------------------------- latch
* StrongARM latch. Both output and both internal nodes are precharged while
* the clock is low, so no decision is carried into the next one.
XMlta    side_p   data     tail     vss  sg13_lv_nmos w=4.0u  l=0.13u ng=4     ; wide pair, 0.8 V of gate drive at the decision
XMltb    side_n   level    tail     vss  sg13_lv_nmos w=4.0u  l=0.13u ng=4
XMltc    tail     clock    vss      vss  sg13_lv_nmos w=4.0u  l=0.13u ng=4     ; tail as wide as each input device
XMltd    out_p    out_n    side_p   vss  sg13_lv_nmos w=1.0u  l=0.13u          ; cross pair half the input width, fast regeneration
XMlte    out_n    out_p    side_n   vss  sg13_lv_nmos w=1.0u  l=0.13u
XMltf    out_p    out_n    vddt     vddt sg13_lv_pmos w=1.0u  l=0.13u
XMltg    out_n    out_p    vddt     vddt sg13_lv_pmos w=1.0u  l=0.13u
XMlth    out_p    clock    vddt     vddt sg13_lv_pmos w=0.6u  l=0.13u          ; precharge within the clock low time
XMlti    out_n    clock    vddt     vddt sg13_lv_pmos w=0.6u  l=0.13u
XMltj    side_p   clock    vddt     vddt sg13_lv_pmos w=0.42u l=0.13u          ; internal nodes cleared as well
XMltk    side_n   clock    vddt     vddt sg13_lv_pmos w=0.42u l=0.13u

* ---------------------------------------------------------------- SR stage
* out_p falls when data lies above the threshold at the decision, that is
* when fb rose first, and sets early. Two inverters stand between each
* latch output and the SR gates, because a NAND input's capacitance follows
* the held state. Loaded straight by the SR gates the latch kept its last
* decision over 4.7 ps. The preset clears the SR stage (early low), because
* the whole loop found no operating point with it free.
XMbfa    out_pi   out_p    vss      vss  sg13_lv_nmos w=0.42u l=0.13u          ; minimum, equal load on both latch outputs
XMbfb    out_pi   out_p    vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMbfc    out_ni   out_n    vss      vss  sg13_lv_nmos w=0.42u l=0.13u
XMbfd    out_ni   out_n    vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMbfe    set_b    out_pi   vss      vss  sg13_lv_nmos w=0.42u l=0.13u
XMbff    set_b    out_pi   vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMbfg    reset_b  out_ni   vss      vss  sg13_lv_nmos w=0.42u l=0.13u
XMbfh    reset_b  out_ni   vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMsra    held     set_b    vddt     vddt sg13_lv_pmos w=0.42u l=0.13u          ; minimum NAND latch, drives early only
XMsrb    held     held_b   vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMsrc    held     set_b    held_n   vss  sg13_lv_nmos w=0.42u l=0.13u
XMsrd    held_n   held_b   vss      vss  sg13_lv_nmos w=0.42u l=0.13u
XMsrk    held     pre      vss      vss  sg13_lv_nmos w=0.42u l=0.13u
XMsre    held_b   reset_b  vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMsrf    held_b   held     vddt     vddt sg13_lv_pmos w=0.42u l=0.13u
XMsrg    held_b   held     held_bn  vss  sg13_lv_nmos w=0.42u l=0.13u          ; reset_b at the foot, so held_bn sits at vss in preset
XMsrh    held_bn  reset_b  vss      vss  sg13_lv_nmos w=0.42u l=0.13u
XMsri    early    held_b   vss      vss  sg13_lv_nmos w=0.74u l=0.13u          ; the logic input and its wire
XMsrj    early    held_b   vddt     vddt sg13_lv_pmos w=1.12u l=0.13u

* ---------------------------------------------------------------- preset clamps
* At the slow corner and -40 degrees C an off transistor conducts less than
* 1e-15 S, so a node held only by off devices left the operating point
* without a usable DC path. While pre is asserted, minimum devices tie each
* such node to a rail, and in operation they are off.
XMpca    bottom0  pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u          ; disabled trim plates
XMpcb    bottom1  pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
XMpcc    bottom2  pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
XMpcd    bottom3  pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
XMpci    bottom4  pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
XMpce    upq_n    pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u          ; set stacks, both gates low in preset
XMpcf    dnq_n    pre      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
XMpcg    clear_p  armed    vddt     vddt sg13_lv_pmos w=0.15u l=0.13u          ; OAI stack, upb and dnb high in preset
XMpch    tail     armed    vddt     vddt sg13_lv_pmos w=0.15u l=0.13u          ; latch tail with the clock low

.ends pfd
