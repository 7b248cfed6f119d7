# ----------------------------------------------------------------------------
# iq.tcl   phase, duty and delay of the lane clocks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval iq {
    namespace export mean_angle_deg lane_error_deg worst_abs window_mean \
        duty mean_delay rise_time
}

# ---------------------------------------------------------------- angles

# Circular mean, so that errors near +180 and -180 do not average to zero.
proc iq::mean_angle_deg {angles} {
    if {![llength $angles]} {
        error "iq: no angles to average"
    }
    set pi [expr {acos(-1)}]
    set sine 0.0
    set cosine 0.0
    foreach angle $angles {
        set sine [expr {$sine + sin($angle * $pi / 180)}]
        set cosine [expr {$cosine + cos($angle * $pi / 180)}]
    }
    if {hypot($sine, $cosine) < 1e-6 * [llength $angles]} {
        error "iq: angles cancel and have no mean"
    }
    return [expr {atan2($sine, $cosine) * 180 / $pi}]
}

# ---------------------------------------------------------------- edges

# Rising crossings of level at or after time settle.
proc iq::rising_after {times values level settle} {
    set result {}
    foreach edge [measure::crossings $times $values $level rise] {
        if {$edge >= $settle} {
            lappend result $edge
        }
    }
    return $result
}

# ---------------------------------------------------------------- lanes

# Mean of phase(p90) - phase(p0) - 90 degrees over the rising crossings of
# level after time settle. At least cycles whole periods of p0 must follow.
proc iq::lane_error_deg {times p0 p90 level settle {cycles 3}} {
    set edges_0 [iq::rising_after $times $p0 $level $settle]
    set edges_90 [iq::rising_after $times $p90 $level $settle]
    if {[llength $edges_0] < $cycles + 1} {
        error "iq: p0 has [llength $edges_0] rising edges after $settle, fewer than [expr {$cycles + 1}]"
    }
    set errors {}
    foreach phase [measure::phase_deg $edges_0 $edges_90] {
        lappend errors [expr {$phase - 90.0}]
    }
    if {[llength $errors] < $cycles} {
        error "iq: p90 has [llength $errors] edges within periods of p0, fewer than $cycles"
    }
    return [iq::mean_angle_deg $errors]
}

# Largest magnitude over the lanes.
proc iq::worst_abs {errors} {
    return [expr {abs([measure::worst $errors])}]
}

# ---------------------------------------------------------------- waveforms

# Time-weighted mean of a piecewise-linear waveform from start to stop.
proc iq::window_mean {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "iq: [llength $times] times for [llength $values] values"
    }
    if {$stop <= $start} {
        error "iq: window from $start to $stop is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "iq: window from $start to $stop lies outside the waveform"
    }
    set area 0.0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set low [expr {max($previous_time, $start)}]
        set high [expr {min($time, $stop)}]
        if {$high > $low} {
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set first [expr {$previous + $slope * ($low - $previous_time)}]
            set last [expr {$previous + $slope * ($high - $previous_time)}]
            set area [expr {$area + 0.5 * ($first + $last) * ($high - $low)}]
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($stop - $start)}]
}

# Mean share of each period, rising edge to rising edge after settle, spent
# above level.
proc iq::duty {times values level settle} {
    set rising [iq::rising_after $times $values $level $settle]
    if {[llength $rising] < 2} {
        error "iq: [llength $rising] rising edges after $settle hold no whole period"
    }
    set falling [measure::crossings $times $values $level fall]
    set shares {}
    foreach start [lrange $rising 0 end-1] stop [lrange $rising 1 end] {
        set fall [measure::nearest_after $falling $start]
        if {$fall >= $stop} {
            error "iq: no falling edge between rising edges at $start and $stop"
        }
        lappend shares [expr {($fall - $start) / ($stop - $start)}]
    }
    return [expr {[tcl::mathop::+ {*}$shares] / [llength $shares]}]
}

# Mean delay from each rising crossing of the reference after settle to the
# first rising crossing of the target that follows it. A target edge must
# come before the next reference edge.
proc iq::mean_delay {times reference reference_level target target_level settle {cycles 3}} {
    set starts [iq::rising_after $times $reference $reference_level $settle]
    set ends [measure::crossings $times $target $target_level rise]
    set delays {}
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set end [measure::nearest_after $ends $start]
        if {$end >= $next} {
            error "iq: no target edge between reference edges at $start and $next"
        }
        lappend delays [expr {$end - $start}]
    }
    if {[llength $delays] < $cycles} {
        error "iq: [llength $delays] delays after $settle, fewer than $cycles"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Mean time from low to high over the rising edges after settle. Each edge
# is found at its crossing of the middle level, so ripple that recrosses low
# or high away from an edge is not taken for one.
proc iq::rise_time {times values low high settle {cycles 3}} {
    if {$high <= $low} {
        error "iq: high level $high is not above low level $low"
    }
    set middles [iq::rising_after $times $values [expr {($low + $high) / 2.0}] $settle]
    set starts [measure::crossings $times $values $low rise]
    set ends [measure::crossings $times $values $high rise]
    set rises {}
    foreach middle $middles {
        set start {}
        foreach edge $starts {
            if {$edge > $middle} {
                break
            }
            set start $edge
        }
        if {$start eq {}} {
            continue
        }
        if {[catch {measure::nearest_after $ends $middle} end]} {
            continue
        }
        lappend rises [expr {$end - $start}]
    }
    if {[llength $rises] < $cycles} {
        error "iq: [llength $rises] whole rising edges after $settle, fewer than $cycles"
    }
    return [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
}
