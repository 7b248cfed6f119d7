# ----------------------------------------------------------------------------
# ilfd_map.tcl   divider band code for each VCO band
# ----------------------------------------------------------------------------

# Fitted at the typical corner by make ilfd-map. Both banks add capacitance
# as their band number rises, so the slope is positive.
namespace eval ilfd_map {
    variable slope  0.3492
    variable offset 2.0495
    variable top    15
}

proc ilfd_map::code {band} {
    variable slope
    variable offset
    variable top
    if {![string is integer -strict $band]} {
        error "ilfd_map: '$band' is not a band number"
    }
    set code [expr {int(round($slope * $band + $offset))}]
    return [expr {min($top, max(0, $code))}]
}
