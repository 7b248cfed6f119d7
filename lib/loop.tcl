# ----------------------------------------------------------------------------
# loop.tcl   PFD phase error of the closed loop
# ----------------------------------------------------------------------------

namespace eval loop {
    namespace export read_edges nearest start_error phase_errors last_values \
        worst_last mean_last settle_time
}

# ---------------------------------------------------------------- edges

# Rising edges of v(refd) and v(fb) in an ngspice wrdata table, as a dict
# with keys refd and fb.
proc loop::read_edges {path level} {
    set table [measure::read_table $path]
    foreach name {time v(refd) v(fb)} {
        if {![dict exists $table $name]} {
            error "loop: $path has no column $name"
        }
    }
    set times [dict get $table time]
    dict set edges refd [measure::crossings $times [dict get $table v(refd)] $level rise]
    dict set edges fb   [measure::crossings $times [dict get $table v(fb)] $level rise]
    return $edges
}

# Edge of a list nearest to a time.
proc loop::nearest {edges time} {
    if {![llength $edges]} {
        error "loop: no edge near $time"
    }
    set best [lindex $edges 0]
    foreach edge $edges {
        if {abs($edge - $time) < abs($best - $time)} {
            set best $edge
        }
    }
    return $best
}

# Error of the last refd edge before a time against its nearest fb edge.
proc loop::start_error {refd_edges fb_edges time} {
    set last ""
    foreach edge $refd_edges {
        if {$edge < $time} {
            set last $edge
        }
    }
    if {$last eq ""} {
        error "loop: no refd edge before $time"
    }
    return [expr {[loop::nearest $fb_edges $last] - $last}]
}

# ---------------------------------------------------------------- phase error

# Error of each reference cycle as {refd_time fb_minus_refd}, positive when
# fb lags. Every refd edge needs exactly one fb edge within half a period,
# and every fb edge in the span of the refd edges needs its refd edge.
proc loop::phase_errors {refd_edges fb_edges period} {
    if {![llength $refd_edges]} {
        error "loop: no refd edges"
    }
    set half [expr {0.5 * $period}]
    set result {}
    foreach refd $refd_edges {
        set partners {}
        foreach fb $fb_edges {
            if {$fb > $refd - $half && $fb <= $refd + $half} {
                lappend partners $fb
            }
        }
        if {[llength $partners] != 1} {
            error "loop: [llength $partners] fb edges within half a period of the refd edge at $refd"
        }
        lappend result [list $refd [expr {[lindex $partners 0] - $refd}]]
    }

    set first [expr {[lindex $refd_edges 0] - $half}]
    set last [expr {[lindex $refd_edges end] + $half}]
    set inside 0
    foreach fb $fb_edges {
        if {$fb > $first && $fb <= $last} {
            incr inside
        }
    }
    if {$inside != [llength $refd_edges]} {
        error "loop: $inside fb edges against [llength $refd_edges] refd edges"
    }
    return $result
}

# Errors of the last count cycles.
proc loop::last_values {errors count} {
    if {[llength $errors] < $count} {
        error "loop: [llength $errors] cycles, fewer than $count"
    }
    set values {}
    foreach cycle [lrange $errors end-[expr {$count - 1}] end] {
        lappend values [lindex $cycle 1]
    }
    return $values
}

# Worst error, with its sign, of the last count cycles.
proc loop::worst_last {errors count} {
    return [measure::worst [loop::last_values $errors $count]]
}

# Mean error of the last count cycles.
proc loop::mean_last {errors count} {
    set sum 0.0
    foreach value [loop::last_values $errors $count] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $count}]
}

# Time of the first cycle after which every error stays within limit.
proc loop::settle_time {errors limit} {
    if {![llength $errors]} {
        error "loop: no cycles to settle"
    }
    set settled ""
    foreach cycle $errors {
        lassign $cycle time error
        if {abs($error) > $limit} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq ""} {
        error "loop: the last cycle is outside $limit"
    }
    return $settled
}
