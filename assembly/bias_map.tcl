# ----------------------------------------------------------------------------
# bias_map.tcl   users of the twelve bias outputs
# ----------------------------------------------------------------------------

# Output, then the instance that takes it. Outputs ib9 to ib11 are kept for a
# second output divider and are tied to vss by the assembly.
set bias_map {
    ib0   xldo_t
    ib1   xldo_l
    ib2   xvco
    ib3   xilfd
    ib4   xdiv2
    ib5   xlane0
    ib6   xlane1
    ib7   xlane2
    ib8   xlane3
    ib9   spare
    ib10  spare
    ib11  spare
}
