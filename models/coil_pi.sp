* ----------------------------------------------------------------------------
* coil_pi.sp   pi model of an on-chip coil
* ----------------------------------------------------------------------------

* The kit has no inductor model. Series loss is set for the given Q at the
* tank frequency f, and each end carries its own shunt capacitance to the
* substrate node.
.subckt coil_pi a b sub l=1n q=10 f=3.5g cp=20f
Lseries a mid {l}
Rseries mid b {6.283185307*f*l/q}
Ca      a   sub {cp}
Cb      b   sub {cp}
.ends coil_pi
