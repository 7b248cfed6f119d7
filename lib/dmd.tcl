# ----------------------------------------------------------------------------
# dmd.tcl   division counts and fb delay of the dmd
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval dmd {
    namespace export random lock_references cycle_counts \
        expected_moduli sample_edges count_errors edge_delays levels_at \
        nearest window_mean analyse
}

# ---------------------------------------------------------------- stimulus

# Seeded fractions in [0, 1) from a 31-bit linear congruential generator, so
# that a pattern is the same on every machine and Tcl version.
proc dmd::random {seed count} {
    if {![string is integer -strict $seed] || $seed < 0} {
        error "dmd: seed '$seed' is not a non-negative integer"
    }
    set state [expr {$seed % 2147483648}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend result [expr {($state >> 8) / 8388608.0}]
    }
    return $result
}

# Reference edges placed as the loop places them in lock: cycle k starts at
# fb_k = first + period x (sum of the moduli before it), and its reference
# edge leads fb_k by offset + lead_k x period, with each lead in [0, 1].
# Returns the fb edges (one more than the levels) and the reference edges.
proc dmd::lock_references {first period levels leads offset} {
    if {[llength $levels] != [llength $leads]} {
        error "dmd: [llength $levels] mc levels for [llength $leads] leads"
    }
    if {$period <= 0} {
        error "dmd: period $period is not positive"
    }
    set fb [list $first]
    set references {}
    foreach level $levels lead $leads {
        if {$level ni {0 1}} {
            error "dmd: mc level '$level' is neither 0 nor 1"
        }
        if {$lead < 0 || $lead > 1} {
            error "dmd: lead $lead lies outside \[0, 1\]"
        }
        set start [lindex $fb end]
        lappend references [expr {$start - $offset - $lead * $period}]
        lappend fb [expr {$start + (4 + $level) * $period}]
    }
    return [list $fb $references]
}

# ---------------------------------------------------------------- cycles

# Edges that are not numbers or not in time order are refused.
proc dmd::ascending {edges what} {
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "dmd: $what edge '$edge' is not a number"
        }
    }
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        if {$second <= $first} {
            error "dmd: $what edges are not in time order"
        }
    }
}

# Input clock edges in (fb_k, fb_k+1] for each pair of successive fb edges.
# A clock that stopped early gives short counts, which count_errors reports.
proc dmd::cycle_counts {clock_edges fb_edges} {
    if {[llength $fb_edges] < 2} {
        error "dmd: [llength $fb_edges] fb edges hold no division cycle"
    }
    dmd::ascending $clock_edges clock
    dmd::ascending $fb_edges fb
    set counts {}
    set index 0
    foreach start [lrange $fb_edges 0 end-1] end [lrange $fb_edges 1 end] {
        while {$index < [llength $clock_edges] && [lindex $clock_edges $index] <= $start} {
            incr index
        }
        set count 0
        while {$index < [llength $clock_edges] && [lindex $clock_edges $index] <= $end} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# Modulus each cycle must have: 4 + mc, where mc is the level set on the
# last reference edge at or before the fb edge that starts the cycle.
# mc_levels holds one level for each reference edge.
proc dmd::expected_moduli {reference_edges mc_levels fb_edges} {
    if {[llength $reference_edges] != [llength $mc_levels]} {
        error "dmd: [llength $reference_edges] reference edges for [llength $mc_levels] mc levels"
    }
    dmd::ascending $reference_edges reference
    set result {}
    foreach start [lrange $fb_edges 0 end-1] {
        set level {}
        foreach edge $reference_edges mc $mc_levels {
            if {$edge > $start} {
                break
            }
            set level $mc
        }
        if {$level eq {}} {
            error "dmd: the cycle at $start starts before the first reference edge"
        }
        if {$level ni {0 1}} {
            error "dmd: mc level '$level' is neither 0 nor 1"
        }
        lappend result [expr {4 + $level}]
    }
    return $result
}

# Clock edge on which each cycle samples mc: the second clock edge after the
# fb edge that starts the cycle.
proc dmd::sample_edges {clock_edges fb_edges} {
    dmd::ascending $clock_edges clock
    dmd::ascending $fb_edges fb
    set result {}
    set index 0
    foreach start [lrange $fb_edges 0 end-1] {
        while {$index < [llength $clock_edges] && [lindex $clock_edges $index] <= $start} {
            incr index
        }
        if {$index + 1 >= [llength $clock_edges]} {
            error "dmd: the cycle at $start has no second clock edge"
        }
        lappend result [lindex $clock_edges $index+1]
    }
    return $result
}

# Indices of the cycles whose count differs from the expected modulus.
proc dmd::count_errors {counts expected} {
    if {![llength $counts]} {
        error "dmd: no cycles to check"
    }
    if {[llength $counts] != [llength $expected]} {
        error "dmd: [llength $counts] counts for [llength $expected] expected moduli"
    }
    set result {}
    set index 0
    foreach count $counts modulus $expected {
        if {$count != $modulus} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# ---------------------------------------------------------------- timing

# Delay of each fb edge after the last clock edge before it.
proc dmd::edge_delays {clock_edges fb_edges} {
    if {![llength $fb_edges]} {
        error "dmd: no fb edges to time"
    }
    dmd::ascending $clock_edges clock
    set delays {}
    foreach edge $fb_edges {
        set last {}
        foreach clock $clock_edges {
            if {$clock >= $edge} {
                break
            }
            set last $clock
        }
        if {$last eq {}} {
            error "dmd: the fb edge at $edge has no clock edge before it"
        }
        lappend delays [expr {$edge - $last}]
    }
    return $delays
}

# ---------------------------------------------------------------- levels

# Logic level of a waveform at each instant, linearly interpolated: 1 at or
# above high, 0 at or below low, and an error in between.
proc dmd::levels_at {times values instants low high} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "dmd: [llength $times] times for [llength $values] values"
    }
    set result {}
    set index 0
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "dmd: instant $instant lies outside the waveform"
        }
        while {[lindex $times $index+1] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0) : $v1}]
        if {$value >= $high} {
            lappend result 1
        } elseif {$value <= $low} {
            lappend result 0
        } else {
            error "dmd: level $value at $instant is neither low nor high"
        }
    }
    return $result
}

# Smallest distance from any edge of one list to any edge of the other.
proc dmd::nearest {edges others} {
    if {![llength $edges] || ![llength $others]} {
        error "dmd: no edges to compare"
    }
    dmd::ascending $edges first
    dmd::ascending $others second
    set result {}
    foreach edge $edges {
        foreach other $others {
            set distance [expr {abs($edge - $other)}]
            if {$result eq {} || $distance < $result} {
                set result $distance
            }
        }
    }
    return $result
}

# Time-weighted mean of a waveform between two instants (trapezoids over
# the samples inside, so uneven steps weigh correctly).
proc dmd::window_mean {times values start end} {
    if {[llength $times] != [llength $values]} {
        error "dmd: [llength $times] times for [llength $values] values"
    }
    if {$end <= $start || $start < [lindex $times 0] || $end > [lindex $times end]} {
        error "dmd: window $start to $end lies outside the waveform"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $start || $t0 >= $end} {
            continue
        }
        set slope [expr {$t1 > $t0 ? ($v1 - $v0) / ($t1 - $t0) : 0.0}]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $end)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($end - $start)}]
}

# ---------------------------------------------------------------- run

# Counts, moduli and fb delays of one run. waves is a table from
# measure::read_table, and the clock is the rising crossing of ip - in.
# Cycles start at the rising fb edges at or after start. Every cycle is held
# to the mc level at its sample edge (sampled, sample_errors). Cycles that
# start at or before last are also held to the level set on the reference
# edge before them (expected, errors), with mc read back at mc_instants, one
# for each reference edge.
proc dmd::analyse {waves vddt reference_edges mc_instants start {last {}}} {
    foreach name {time v(ip) v(in) v(fb) v(mc)} {
        if {![dict exists $waves $name]} {
            error "dmd: the table has no column $name"
        }
    }
    set times [dict get $waves time]
    set difference {}
    foreach p [dict get $waves v(ip)] n [dict get $waves v(in)] {
        lappend difference [expr {$p - $n}]
    }
    set clock_edges [measure::crossings $times $difference 0 rise]

    set fb_edges {}
    foreach edge [measure::crossings $times [dict get $waves v(fb)] [expr {$vddt / 2}] rise] {
        if {$edge >= $start} {
            lappend fb_edges $edge
        }
    }

    set low [expr {0.3 * $vddt}]
    set high [expr {0.7 * $vddt}]
    set counts [dmd::cycle_counts $clock_edges $fb_edges]
    set samples [dmd::sample_edges $clock_edges $fb_edges]
    set sampled [lmap level [dmd::levels_at $times [dict get $waves v(mc)] $samples $low $high] {
        expr {4 + $level}
    }]

    set checked $fb_edges
    if {$last ne {}} {
        set checked {}
        foreach edge $fb_edges {
            lappend checked $edge
            if {$edge > $last} {
                break
            }
        }
    }
    set levels [dmd::levels_at $times [dict get $waves v(mc)] $mc_instants $low $high]
    set expected [dmd::expected_moduli $reference_edges $levels $checked]
    return [dict create \
        fb_edges      $fb_edges \
        levels        $levels \
        counts        $counts \
        samples       $samples \
        sampled       $sampled \
        sample_errors [dmd::count_errors $counts $sampled] \
        expected      $expected \
        errors        [dmd::count_errors [lrange $counts 0 [llength $expected]-1] $expected] \
        delays        [dmd::edge_delays $clock_edges $fb_edges]]
}
