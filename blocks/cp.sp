* ----------------------------------------------------------------------------
* cp.sp   cascode charge pump with replica amplifier
* ----------------------------------------------------------------------------

.subckt cp vdd vss vbg up upb dn dnb vtune

* ---------------------------------------------------------------- level shift
* Plain inverters on vdd shift the vddt levels, because the step from vddt
* to vdd (0.26 V at most) stays below the PMOS threshold.
XMupp    upswitch   up         vdd      vdd  sg13_lv_pmos w=2u    l=0.13u        ; 12 fF switch gate in 30 ps
XMupn    upswitch   up         vss      vss  sg13_lv_nmos w=1u    l=0.13u
XMupbp   updump     upb        vdd      vdd  sg13_lv_pmos w=2u    l=0.13u
XMupbn   updump     upb        vss      vss  sg13_lv_nmos w=1u    l=0.13u
XMdnp    downdump   dn         vdd      vdd  sg13_lv_pmos w=2u    l=0.13u
XMdnn    downdump   dn         vss      vss  sg13_lv_nmos w=1u    l=0.13u
XMdnbp   downswitch dnb        vdd      vdd  sg13_lv_pmos w=2u    l=0.13u
XMdnbn   downswitch dnb        vss      vss  sg13_lv_nmos w=1u    l=0.13u

* ---------------------------------------------------------------- reference
* Icp is vbg over Rref, which has the width of the filter's R1 so that
* Icp x R1 holds over corners. The drain resistors hold the reference and
* the copy for the sink at one Vsd, so that their ratio holds too.
XMv1     pbias      vbg        vtail    vss  sg13_lv_nmos w=4u    l=0.5u         ; weak inversion, gain 17
XMv2     vload      sense      vtail    vss  sg13_lv_nmos w=4u    l=0.5u
XRv1     vdd        pbias      vss      rppd w=1u   l=279u                      ; 72 kOhm, drops Vsg at balance
XRv2     vdd        vload      vss      rppd w=1u   l=279u
XRvt     vtail      vss        vss      rppd w=1u   l=60u                       ; 18 uA tail
XCpb     pbias      vdd        cap_cmim      w=36u  l=36u                       ; 2 pF, dominant pole

XMref    rdrain     pbias      vdd      vdd  sg13_lv_pmos w=64u   l=0.5u  ng=10  ; 200 uA at 0.56 V
XRdrop   rdrain     sense      vss      rppd w=1u   l=5.59u                     ; 1.5 kOhm, drain at 0.9 V
XRref    sense      vss        vss      rppd w=1u   l=11.4u                     ; 3 kOhm
XMcopy   ddrain     pbias      vdd      vdd  sg13_lv_pmos w=6.4u  l=0.5u  ng=1   ; one finger, 20 uA
XRddrop  ddrain     nbias      vss      rppd w=1u   l=83.0u                     ; drain at 0.9 V
XRdlow   nbias      dlow       vss      rppd w=1u   l=46.2u                     ; 0.2 V on the diode over corners
XMdiode  dlow       nbias      vss      vss  sg13_lv_nmos w=2.65u l=1u   ng=1   ; a sink finger, narrowed 6 % for Vds

* ---------------------------------------------------------------- cascode bias
XRc1     vdd        pcas       vss      rppd w=1u   l=300u
XRc2     pcas       vss        vss      rppd w=1u   l=174u                      ; 0.367 of vdd, 0.2 V on XMsrc
XCpc     pcas       vss        cap_cmim      w=15u  l=15u

* ---------------------------------------------------------------- pump
XMsrc    psource    pbias      vdd      vdd  sg13_lv_pmos w=83.2u l=0.5u  ng=13  ; 260 uA, 13 fingers of XMref
XMcasp   psteer     pcas       psource  vdd  sg13_lv_pmos w=130u  l=0.5u  ng=13  ; Vdsat 0.1 V
XMswp    vtune      upswitch   psteer   vdd  sg13_lv_pmos w=12u   l=0.13u ng=3   ; 30 mV drop
XMdmp    replica    updump     psteer   vdd  sg13_lv_pmos w=12u   l=0.13u ng=3
XMswn    vtune      downswitch nsteer   vss  sg13_lv_nmos w=8u    l=0.13u ng=2   ; 30 mV drop
XMdmn    replica    downdump   nsteer   vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMcasn   nsteer     sense      nsource  vss  sg13_lv_nmos w=24u   l=0.5u  ng=4   ; 0.16 V on XMsnk
XMsnk    nsource    nbias      vss      vss  sg13_lv_nmos w=28u   l=1u    ng=10  ; 200 uA, Icp

* ---------------------------------------------------------------- replica amplifier
* While both switches dump, the replica node carries the up and the down
* current in series. The amplifier holds it at vtune by drawing the
* surplus of the up side off the steering node, so the two currents are
* equal at the voltage of vtune.
XMra     vdd        slow       atail    vss  sg13_lv_nmos w=96u   l=1u    ng=12  ; weak inversion down to 0.3 V
XMrb     psteer     replica    atail    vss  sg13_lv_nmos w=96u   l=1u    ng=12
XMrt     atail      nbias      vss      vss  sg13_lv_nmos w=19.6u l=1u    ng=7   ; 140 uA, twice the up surplus
XCrep    replica    vss        cap_cmim      w=36u  l=36u                       ; 2 pF, dominant pole

* The amplifier sees vtune through a 20 ns low-pass, because a direct
* connection gives the pump a negative output conductance while both
* switches are on, which lifts any step on vtune during the pulse.
XRslow   vtune      slow       vss      rppd w=1u   l=387u                      ; 100 kOhm
XCslow   slow       vss        cap_cmim      w=11.5u l=11.5u                    ; 0.2 pF

.ends cp
