* ----------------------------------------------------------------------------
* cp.sp   cascode charge pump with rail-to-rail replica amplifier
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
XMdnbp   downswitch dnb        vdd      vdd  sg13_lv_pmos w=2.6u  l=0.13u        ; sets the pump's balance
XMdnbn   downswitch dnb        vss      vss  sg13_lv_nmos w=1u    l=0.13u

* ---------------------------------------------------------------- reference
* Icp is vbg over Rref, which has the width of the filter's R1 so that
* Icp x R1 holds over corners. The reference is cascoded like the pump's
* up source, so that both sit at one Vsd. PMOS fingers stay at 10 um,
* because the kit's model gives less current for a wider finger.
XMv1     pbias      vbg        vtail    vss  sg13_lv_nmos w=4u    l=0.5u
XMv2     vload      sense      vtail    vss  sg13_lv_nmos w=4u    l=0.5u
XMv3     vload      vload      vdd      vdd  sg13_lv_pmos w=4u    l=1u           ; mirror load, no second state at 1.14 V
XMv4     pbias      vload      vdd      vdd  sg13_lv_pmos w=4u    l=1u
XRvt     vtail      vss        vss      rppd w=1u   l=60u                       ; 18 uA tail
XCpb     pbias      vdd        cap_cmim      w=36u  l=36u                       ; 2 pF, dominant pole

XMref    rsource    pbias      vdd      vdd  sg13_lv_pmos w=200u  l=0.5u  ng=20  ; 200 uA, 10 uA a finger
XMrefc   sense      pcas       rsource  vdd  sg13_lv_pmos w=200u  l=0.2u  ng=20
XRref    sense      vss        vss      rppd w=1u   l=11.4u                     ; 3 kOhm

* ---------------------------------------------------------------- sink input
* A cascoded diode at a tenth of the sink, so that its Vds follows the
* sink's over corners.
XMcopy   csource    pbias      vdd      vdd  sg13_lv_pmos w=20u   l=0.5u  ng=2   ; 20 uA
XMcopyc  nbias      pcas       csource  vdd  sg13_lv_pmos w=20u   l=0.2u  ng=2
XMdcas   nbias      ncas       dsource  vss  sg13_lv_nmos w=10.7u l=0.2u  ng=1
XMdiode  dsource    nbias      vss      vss  sg13_lv_nmos w=24u   l=1u    ng=2

* ---------------------------------------------------------------- cascode bias
* Each cascode gate comes from a diode of the cascode's kind at six times
* its current density, which leaves the source or sink near its Vdsat.
* The PMOS bias is fed from a resistor, because feeding it from nbias gave
* a state with no current.
XMnbc    nbsource   pbias      vdd      vdd  sg13_lv_pmos w=20u   l=0.5u  ng=2   ; 20 uA
XMnbcc   ncas       pcas       nbsource vdd  sg13_lv_pmos w=20u   l=0.2u  ng=2
XMncb    ncas       ncas       vss      vss  sg13_lv_nmos w=1.78u l=0.2u         ; sink cascode finger / 6
XMpbc    pcas       pcas       vdd      vdd  sg13_lv_pmos w=3.33u l=0.2u         ; up cascode finger / 6
XRpb     pcas       vss        vss      rppd w=1u   l=125u                      ; 32 kOhm, about 20 uA
XCpc     pcas       vdd        cap_cmim      w=15u  l=15u
XCnc     ncas       vss        cap_cmim      w=15u  l=15u

* ---------------------------------------------------------------- pump
* The up source is 5 % above the sink, so that the amplifier's correction
* stays small at both ends of the window.
XMsrc    psource    pbias      vdd      vdd  sg13_lv_pmos w=210u  l=0.5u  ng=21  ; 210 uA
XMcasp   psteer     pcas       psource  vdd  sg13_lv_pmos w=213u  l=0.2u  ng=22  ; short, for little charge on psteer
XMswp    vtune      upswitch   psteer   vdd  sg13_lv_pmos w=12u   l=0.13u ng=3   ; 30 mV drop
XMdmp    replica    updump     psteer   vdd  sg13_lv_pmos w=12u   l=0.13u ng=3
XMswn    vtune      downswitch nsteer   vss  sg13_lv_nmos w=8u    l=0.13u ng=2   ; 30 mV drop
XMdmn    replica    downdump   nsteer   vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMcasn   nsteer     ncas       nsource  vss  sg13_lv_nmos w=107u  l=0.2u  ng=10  ; short, for little charge on nsteer
XMsnk    nsource    nbias      vss      vss  sg13_lv_nmos w=240u  l=1u    ng=20  ; 200 uA, Icp

* ---------------------------------------------------------------- replica amplifier
* While both switches dump, the replica node carries the up and the down
* current in series. Two transconductors hold it at vtune. The NMOS pair
* works from mid-rail up and trims the up current at psource, the PMOS
* pair works from mid-rail down and trims the down current at nsource.
* Each pair returns its other half through a mirror, so its output is zero
* at zero input and the two outputs add. The outputs enter below the
* cascodes, so that the steering nodes carry neither their capacitance nor
* their conductance, and each mirror's diode is cascoded like the source
* or sink that it feeds.
XMna     pmirror    slow       ntail    vss  sg13_lv_nmos w=20u   l=0.5u  ng=2   ; small, little charge on psource
XMnb     psource    replica    ntail    vss  sg13_lv_nmos w=20u   l=0.5u  ng=2
XMnt     ntail      nbias      vss      vss  sg13_lv_nmos w=48u   l=1u    ng=4   ; four sink fingers
XMpmd    pmd        pmirror    vdd      vdd  sg13_lv_pmos w=20u   l=0.5u  ng=2   ; two up source fingers
XMpmdc   pmirror    pcas       pmd      vdd  sg13_lv_pmos w=20u   l=0.2u  ng=2
XMpmo    psource    pmirror    vdd      vdd  sg13_lv_pmos w=20u   l=0.5u  ng=2

XMpc     nsource    replica    ptail    vdd  sg13_lv_pmos w=40u   l=0.5u  ng=4   ; small, little charge on nsource
XMpd     nmirror    slow       ptail    vdd  sg13_lv_pmos w=40u   l=0.5u  ng=4
XMpt     ptail      pbias      vdd      vdd  sg13_lv_pmos w=40u   l=0.5u  ng=4   ; 40 uA
XMnmd    nmd        nmirror    vss      vss  sg13_lv_nmos w=24u   l=1u    ng=2   ; two sink fingers
XMnmdc   nmirror    ncas       nmd      vss  sg13_lv_nmos w=10.7u l=0.2u  ng=1
XMnmo    nsource    nmirror    vss      vss  sg13_lv_nmos w=24u   l=1u    ng=2

XCrep    replica    vss        cap_cmim      w=36u  l=36u                       ; 2 pF, dominant pole

* The replica node gets a DC path to the sense input, because without it
* the pump bench's operating point failed at slow.
XRleak   replica    slow       vss      rppd w=1u   l=3000u                     ; 0.8 MOhm

* The amplifier sees vtune through a 20 ns low-pass, because a direct
* connection gives the pump a negative output conductance while both
* switches are on, which lifts any step on vtune during the pulse.
XRslow   vtune      slow       vss      rppd w=1u   l=387u                      ; 100 kOhm
XCslow   slow       vss        cap_cmim      w=11.5u l=11.5u                    ; 0.2 pF

.ends cp
