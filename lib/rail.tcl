# ----------------------------------------------------------------------------
# rail.tcl   regulated rail ripple and DTC delay per cycle
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval rail {
    namespace export series average extremes cycles peak_deviation delays \
        largest_deviation column starts ripple timing
}

# ---------------------------------------------------------------- waveforms

# Times and values must be numbers of equal count, with time not falling.
proc rail::series {times values} {
    if {[llength $times] != [llength $values]} {
        error "rail: [llength $times] times for [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "rail: fewer than two samples"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach time $times value $values {
        if {![regexp $number $time] || ![regexp $number $value]} {
            error "rail: sample '$time $value' is not a pair of numbers"
        }
    }
    foreach first [lrange $times 0 end-1] second [lrange $times 1 end] {
        if {$second < $first} {
            error "rail: time falls from $first to $second"
        }
    }
}

# Value at one instant, linear between samples.
proc rail::at {times values time} {
    set index [lsearch -real -sorted -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$time == [lindex $times end]} {
            return [lindex $values end]
        }
        error "rail: $time s lies outside [lindex $times 0] to [lindex $times end] s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($time - $t0) / double($t1 - $t0) * ($v1 - $v0)}]
}

# Samples from one instant to another, with both ends interpolated.
proc rail::slice {times values from to} {
    if {$to <= $from} {
        error "rail: window $from to $to s is empty"
    }
    set slice_times [list $from]
    set slice_values [list [rail::at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend slice_times $time
            lappend slice_values $value
        }
    }
    lappend slice_times $to
    lappend slice_values [rail::at $times $values $to]
    return [list $slice_times $slice_values]
}

# Mean over time, by the trapezoid rule. The simulator's steps crowd at
# edges, so a plain mean of the samples would weigh the edges too much.
proc rail::average {times values from to} {
    rail::series $times $values
    lassign [rail::slice $times $values $from $to] slice_times slice_values
    set area 0.0
    foreach t0 [lrange $slice_times 0 end-1] t1 [lrange $slice_times 1 end] \
            v0 [lrange $slice_values 0 end-1] v1 [lrange $slice_values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Lowest and highest value in a window.
proc rail::extremes {times values from to} {
    rail::series $times $values
    lassign [rail::slice $times $values $from $to] slice_times slice_values
    return [list [tcl::mathfunc::min {*}$slice_values] [tcl::mathfunc::max {*}$slice_values]]
}

# ---------------------------------------------------------------- cycles

# Mean, lowest and highest value in each interval between successive starts.
proc rail::cycles {times values starts} {
    if {[llength $starts] < 2} {
        error "rail: [llength $starts] cycle starts hold no cycle"
    }
    set result {}
    foreach from [lrange $starts 0 end-1] to [lrange $starts 1 end] {
        set mean [rail::average $times $values $from $to]
        lassign [rail::extremes $times $values $from $to] low high
        lappend result [list $mean $low $high]
    }
    return $result
}

# Largest distance of any value from the mean of its own cycle.
proc rail::peak_deviation {cycles} {
    if {![llength $cycles]} {
        error "rail: no cycles"
    }
    set result 0.0
    foreach cycle $cycles {
        lassign $cycle mean low high
        set result [expr {max($result, $high - $mean, $mean - $low)}]
    }
    return $result
}

# ---------------------------------------------------------------- delays

# Delay from each input edge to the first output edge after it. Every
# output edge must follow within limit, or the stage missed that edge.
proc rail::delays {input_edges output_edges limit} {
    if {![llength $input_edges]} {
        error "rail: no input edges to time"
    }
    set result {}
    foreach edge $input_edges {
        set found {}
        foreach output $output_edges {
            if {$output > $edge} {
                set found $output
                break
            }
        }
        if {$found eq {} || $found - $edge > $limit} {
            error [format "rail: no output edge within %.3g ns of the input edge at %.4g s" [expr {$limit * 1e9}] $edge]
        }
        lappend result [expr {$found - $edge}]
    }
    return $result
}

# Largest distance of a value from the mean of all of them.
proc rail::largest_deviation {values} {
    if {![llength $values]} {
        error "rail: no values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value - $mean))}]
    }
    return $result
}

# ---------------------------------------------------------------- run

# One column of a run's table, or an error naming the missing one.
proc rail::column {table name} {
    if {![dict exists $table $name]} {
        error "rail: no column '$name' in the table"
    }
    return [dict get $table $name]
}

# The first count + 1 rising crossings of level by v(ref) at or after from,
# which bound count reference cycles.
proc rail::starts {table from count level} {
    set edges [measure::crossings [rail::column $table time] [rail::column $table v(ref)] $level rise]
    set result {}
    foreach edge $edges {
        if {$edge >= $from && [llength $result] <= $count} {
            lappend result $edge
        }
    }
    if {[llength $result] < $count + 1} {
        error "rail: [expr {max(0, [llength $result] - 1)}] whole reference cycles after $from s, $count needed"
    }
    return $result
}

# Mean, peak-to-peak and worst in-cycle peak of v(vddt) over the cycles.
proc rail::ripple {table starts} {
    set times [rail::column $table time]
    set rail [rail::column $table v(vddt)]
    rail::series $times $rail
    set first [lindex $starts 0]
    set last [lindex $starts end]
    lassign [rail::extremes $times $rail $first $last] low high
    set cycles [rail::cycles $times $rail $starts]
    return [dict create \
        mean   [rail::average $times $rail $first $last] \
        pp     [expr {$high - $low}] \
        peak   [rail::peak_deviation $cycles] \
        cycles $cycles]
}

# Delay from each cycle's ref edge to the next rising crossing of v(refd)
# through half the rail's mean, and its spread over the cycles.
proc rail::timing {table starts rail_mean} {
    set times [rail::column $table time]
    set output [rail::column $table v(refd)]
    rail::series $times $output
    set period [expr {([lindex $starts end] - [lindex $starts 0]) / ([llength $starts] - 1)}]
    set edges [measure::crossings $times $output [expr {$rail_mean / 2}] rise]
    set delays [rail::delays [lrange $starts 0 end-1] $edges $period]
    return [dict create \
        delays    $delays \
        mean      [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}] \
        spread    [measure::spread $delays] \
        deviation [rail::largest_deviation $delays]]
}
