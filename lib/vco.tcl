# ----------------------------------------------------------------------------
# vco.tcl   band and waveform figures of the VCO bench
# ----------------------------------------------------------------------------

namespace eval vco {
    namespace export cycle_mean cycle_extremes check_bands overlap_pct \
        reversed_steps coverage bands_touching gains local_gains gain_ratio \
        group_frequency pushing worst_magnitude
}

# ---------------------------------------------------------------- waveforms

# Value at a time between samples
proc vco::value_at {times values time} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$time == $previous_time} {
        return $previous
    }
    foreach present_time [lrange $times 1 end] present [lrange $values 1 end] {
        if {$time >= $previous_time && $time <= $present_time} {
            set share [expr {($time - $previous_time) / ($present_time - $previous_time)}]
            return [expr {$previous + $share * ($present - $previous)}]
        }
        set previous_time $present_time
        set previous $present
    }
    error "vco: time $time lies outside the waveform"
}

# Mean over whole cycles
# The simulator's steps are uneven, so every segment is weighted by its length.
proc vco::cycle_mean {times values edges} {
    if {[llength $times] != [llength $values]} {
        error "vco: [llength $times] times for [llength $values] values"
    }
    if {[llength $edges] < 2} {
        error "vco: [llength $edges] edges hold no whole cycle"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    if {$stop <= $start} {
        error "vco: edges are not in time order"
    }
    set area 0.0
    set previous_time $start
    set previous [vco::value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($previous + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [vco::value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($previous + $last) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# Extremes over whole cycles
proc vco::cycle_extremes {times values edges} {
    if {[llength $times] != [llength $values]} {
        error "vco: [llength $times] times for [llength $values] values"
    }
    if {[llength $edges] < 2} {
        error "vco: [llength $edges] edges hold no whole cycle"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set inside {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend inside $value
        }
    }
    if {![llength $inside]} {
        error "vco: no sample between $start and $stop"
    }
    set sorted [lsort -real $inside]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Frequency over whole groups of periods
# The mean is taken from the first edge over the largest whole number of
# groups that the edges hold, so that a pattern repeating every group
# periods cancels.
proc vco::group_frequency {edges group} {
    if {![string is integer -strict $group] || $group < 1} {
        error "vco: group '$group' is not a whole number of periods"
    }
    set periods [expr {(([llength $edges] - 1) / $group) * $group}]
    if {$periods < $group} {
        error "vco: [llength $edges] edges hold no group of $group periods"
    }
    foreach edge $edges {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $edge]} {
            error "vco: edge '$edge' is not a time"
        }
    }
    set span [expr {[lindex $edges $periods] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "vco: edges are not in time order"
    }
    return [expr {$periods / $span}]
}

# ---------------------------------------------------------------- bands

# A band is {f_low f_high}, the frequencies at the low and the high end of
# the tuning window. Bands are listed in code order.
proc vco::check_bands {bands} {
    if {[llength $bands] < 2} {
        error "vco: [llength $bands] bands, at least two are needed"
    }
    set code 0
    foreach band $bands {
        if {[llength $band] != 2} {
            error "vco: band $code has [llength $band] values, not two"
        }
        foreach value $band {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                    || $value <= 0} {
                error "vco: band $code has '$value', not a frequency"
            }
        }
        incr code
    }
}

# Overlap of adjacent codes
# The share is taken of the narrower band. Bands that miss each other give a
# negative share.
proc vco::overlap_pct {bands} {
    vco::check_bands $bands
    set result {}
    foreach first [lrange $bands 0 end-1] second [lrange $bands 1 end] {
        set first [lsort -real $first]
        set second [lsort -real $second]
        set narrower [expr {min([lindex $first 1] - [lindex $first 0], \
            [lindex $second 1] - [lindex $second 0])}]
        if {$narrower <= 0} {
            error "vco: a band of zero width has no overlap share"
        }
        set shared [expr {min([lindex $first 1], [lindex $second 1]) \
            - max([lindex $first 0], [lindex $second 0])}]
        lappend result [expr {100.0 * $shared / $narrower}]
    }
    return $result
}

# Steps that raise the band centre
proc vco::reversed_steps {bands} {
    vco::check_bands $bands
    set count 0
    foreach first [lrange $bands 0 end-1] second [lrange $bands 1 end] {
        set first_centre [expr {([lindex $first 0] + [lindex $first 1]) / 2.0}]
        set second_centre [expr {([lindex $second 0] + [lindex $second 1]) / 2.0}]
        if {$second_centre >= $first_centre} {
            incr count
        }
    }
    return $count
}

# Lowest and highest frequency
proc vco::coverage {bands} {
    vco::check_bands $bands
    set sorted [lsort -real [concat {*}$bands]]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Codes reaching into a range
proc vco::bands_touching {bands low high} {
    vco::check_bands $bands
    if {$high <= $low} {
        error "vco: range $low to $high is empty"
    }
    set result {}
    set code 0
    foreach band $bands {
        set band [lsort -real $band]
        if {[lindex $band 1] >= $low && [lindex $band 0] <= $high} {
            lappend result $code
        }
        incr code
    }
    return $result
}

# Signed tuning gain per band
proc vco::gains {bands v_low v_high} {
    vco::check_bands $bands
    if {$v_high <= $v_low} {
        error "vco: tuning window $v_low to $v_high is empty"
    }
    set result {}
    foreach band $bands {
        lappend result [expr {([lindex $band 1] - [lindex $band 0]) / ($v_high - $v_low)}]
    }
    return $result
}

# ---------------------------------------------------------------- local gain

# Centred differences
# points holds {vtune frequency} pairs in any order. Every centre needs one
# point at centre - half and one at centre + half, matched within 1 uV.
proc vco::local_gains {points centres half} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $half] || $half <= 0} {
        error "vco: half step '$half' is not a positive voltage"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "vco: point '$point' is not a voltage and a frequency"
        }
        lassign $point voltage frequency
        if {![regexp $number $voltage]} {
            error "vco: '$voltage' is not a voltage"
        }
        if {![regexp $number $frequency] || $frequency <= 0} {
            error "vco: point at $voltage V has '$frequency', not a frequency"
        }
    }

    set result {}
    foreach centre $centres {
        set pair {}
        foreach voltage [list [expr {$centre - $half}] [expr {$centre + $half}]] {
            set found {}
            foreach point $points {
                if {abs([lindex $point 0] - $voltage) < 1e-6} {
                    lappend found [lindex $point 1]
                }
            }
            if {[llength $found] != 1} {
                error [format "vco: %d points at %.4g V around %.4g V, one is needed" [llength $found] $voltage $centre]
            }
            lappend pair [lindex $found 0]
        }
        lappend result [expr {([lindex $pair 1] - [lindex $pair 0]) / (2.0 * $half)}]
    }
    return $result
}

# Largest ratio within one band
# bands holds one list of local gains a band. Returns the worst ratio of
# largest to smallest gain and the index of its band. A gain at or below
# zero has no ratio and is refused.
proc vco::gain_ratio {bands} {
    if {![llength $bands]} {
        error "vco: no band to take a gain ratio of"
    }
    set worst 0.0
    set worst_index -1
    set index 0
    foreach gains $bands {
        if {[llength $gains] < 2} {
            error "vco: band $index has [llength $gains] local gains, at least two are needed"
        }
        foreach gain $gains {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $gain] || $gain <= 0} {
                error "vco: band $index has local gain '$gain', not a positive gain"
            }
        }
        set sorted [lsort -real $gains]
        set ratio [expr {double([lindex $sorted end]) / [lindex $sorted 0]}]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_index $index
        }
        incr index
    }
    return [list $worst $worst_index]
}

# ---------------------------------------------------------------- pushing

# Frequency change per volt of supply
# points holds {shift frequency} pairs, exactly one at -shift and one at
# +shift, so a drift common to both runs cancels.
proc vco::pushing {points shift} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $shift] || $shift <= 0} {
        error "vco: supply shift '$shift' is not a positive voltage"
    }
    if {[llength $points] != 2} {
        error "vco: [llength $points] pushing points, one below and one above are needed"
    }
    return [lindex [vco::local_gains $points {0} $shift] 0]
}

# Largest magnitude in a list
proc vco::worst_magnitude {values} {
    if {![llength $values]} {
        error "vco: no value to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "vco: '$value' is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}
