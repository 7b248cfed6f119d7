# ----------------------------------------------------------------------------
# bias_double.tcl   bias map with one output given to two blocks
# ----------------------------------------------------------------------------

set bias_map {
    ib0   xldo_t
    ib1   xldo_l
    ib2   xvco
    ib2   xilfd
    ib4   xdiv2
    ib5   xlane0
    ib6   xlane1
    ib7   xlane2
    ib8   xlane3
    ib9   spare
    ib10  spare
    ib11  spare
    ib3   spare
}
