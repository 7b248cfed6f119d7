* ----------------------------------------------------------------------------
* bandgap.sp   bandgap start-up testbench circuit
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
* The rail ramps from zero through the source resistance and the rail's
* decoupling. The enable follows the rail, as in the assembly.
Vramp     ramp      0         pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {supply})
Rsource   ramp      vdd       10
Crail     vdd       0         100p
Vblock    vdd       vdd_block 0
Renable   vdd       en        50
Cenable   en        0         5f

* ---------------------------------------------------------------- bandgap
Xbandgap  vdd_block 0 en vbg bandgap
Cvbg      vbg       0         40f

* ---------------------------------------------------------------- regulator inputs
* Each regulator takes vbg through its own 100 kOhm and 7.8 pF filter into
* the gate of an 80 um input transistor, copied here with that transistor
* as a follower carrying half the amplifier's tail (1.2 kOhm, 160 uA).
XRref_t   vbg       ref_t     0    rppd     w=0.5u  l=190u
XCref_t   ref_t     0         cap_cmim w=72u   l=72u
XMin_t    vdd       ref_t     tail_t    0   sg13_lv_nmos w=80u l=0.5u
XRtail_t  tail_t    0         0    rppd     w=2u    l=9.6u
XRref_l   vbg       ref_l     0    rppd     w=0.5u  l=190u
XCref_l   ref_l     0         cap_cmim w=72u   l=72u
XMin_l    vdd       ref_l     tail_l    0   sg13_lv_nmos w=80u l=0.5u
XRtail_l  tail_l    0         0    rppd     w=2u    l=9.6u

* ---------------------------------------------------------------- pump reference input
* The pump's Icp amplifier takes vbg on one 4 um input transistor, copied
* with its drain and tail resistors.
XMin_p    pbias     vbg       tail_p    0   sg13_lv_nmos w=4u  l=0.5u
XRload_p  vdd       pbias     0    rppd     w=1u    l=279u
XRtail_p  tail_p    0         0    rppd     w=1u    l=60u
