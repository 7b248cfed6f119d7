* ----------------------------------------------------------------------------
* ports.sp   subcircuit header with a continuation line
* ----------------------------------------------------------------------------
.subckt other a b
.ends other
.subckt sample vdd vss in
+ out ctl w=1u l=2u
.ends sample
