# ----------------------------------------------------------------------------
# ilfd_map.tcl   divider band code for each VCO band
# ----------------------------------------------------------------------------

# One map serves every corner, because the logic holds one register map. It
# is fitted to the lock edges of the ilfd bench at typical, slow and fast
# for the largest worst tracking margin (make ilfd-map, or the fit mode of
# the bench on three corner runs). Both banks add capacitance as their band
# number rises, so the slope is positive.
namespace eval ilfd_map {
    variable slope  0.364
    variable offset 0.31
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
