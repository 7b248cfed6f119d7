# ----------------------------------------------------------------------------
# bandgap.tcl   start-up figures of the bandgap
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval bandgap {
    namespace export column check_waveform settle_time releases largest_after \
        worst_deviation log_fault
}

# ---------------------------------------------------------------- waveforms

# One column of a table from measure::read_table, or an error if it is absent.
proc bandgap::column {table name} {
    if {![dict exists $table $name]} {
        error "bandgap: no column '$name' in table ([join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Equal lengths, at least two points and rising time.
proc bandgap::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "bandgap: [llength $times] times for [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "bandgap: fewer than two points"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "bandgap: time does not rise at $time s"
        }
        set previous $time
    }
}

# Time after start from which the waveform stays within percent of its last
# value. The band must then hold for at least hold seconds before the end,
# or the waveform has not settled and this is an error.
proc bandgap::settle_time {times values percent start hold} {
    check_waveform $times $values
    set final [lindex $values end]
    set band [expr {abs($final) * $percent / 100.0}]
    if {$band <= 0} {
        error "bandgap: last value is zero, no band to settle into"
    }

    # last sample outside the band, then the crossing into it
    set settled $start
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        set value [lindex $values $index]
        if {abs($value - $final) > $band} {
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set v0 [expr {abs($value - $final)}]
            set v1 [expr {abs([lindex $values $index+1] - $final)}]
            set settled [expr {$t0 + ($t1 - $t0) * ($v0 - $band) / ($v0 - $v1)}]
            break
        }
    }
    if {$settled < $start} {
        set settled $start
    }
    if {[lindex $times end] - $settled < $hold} {
        error [format "bandgap: within %g %% only for the last %.3g s, %.3g s needed" \
            $percent [expr {[lindex $times end] - $settled}] $hold]
    }
    return [expr {$settled - $start}]
}

# Times at which a logic node falls through half of its rail, which is still
# ramping at the first releases. Crossings while the rail is below minimum
# are dropped, because the node then sits at a few millivolts either way.
proc bandgap::releases {times values rail minimum} {
    check_waveform $times $values
    check_waveform $times $rail
    set differences [lmap value $values supply $rail {expr {$value - $supply / 2.0}}]
    set result {}
    foreach time [measure::crossings $times $differences 0.0 fall] {
        set index [lsearch -sorted -real -bisect $times $time]
        if {[lindex $rail $index] >= $minimum} {
            lappend result $time
        }
    }
    return $result
}

# Largest magnitude, with its sign, of the samples at or after from.
proc bandgap::largest_after {times values from} {
    check_waveform $times $values
    set selected {}
    foreach time $times value $values {
        if {$time >= $from} {
            lappend selected $value
        }
    }
    if {![llength $selected]} {
        error "bandgap: no samples after $from s"
    }
    return [measure::worst $selected]
}

# ---------------------------------------------------------------- corners

# Corner and deviation in percent of the value farthest from nominal, from a
# dict of corner to value.
proc bandgap::worst_deviation {values nominal} {
    if {![dict size $values]} {
        error "bandgap: no corners to take the worst of"
    }
    if {$nominal == 0} {
        error "bandgap: nominal of zero"
    }
    set worst_corner {}
    set worst 0.0
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "bandgap: corner $corner has '$value', not a number"
        }
        set deviation [expr {100.0 * ($value - $nominal) / $nominal}]
        if {$worst_corner eq {} || abs($deviation) > abs($worst)} {
            set worst_corner $corner
            set worst $deviation
        }
    }
    return [list $worst_corner $worst]
}

# ---------------------------------------------------------------- logs

# Empty when the ngspice log shows a clean run. The run starts from zero
# supply, so any stepping to reach an operating point counts as a fault.
proc bandgap::log_fault {text} {
    if {![string length [string trim $text]]} {
        return "empty log"
    }
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string first Error $line] >= 0} {
            return "'Error' on line $number"
        }
        foreach pattern {{timestep too small} {no convergence} {aborted} {iteration limit}
                         {singular matrix} {gmin stepping} {source stepping}} {
            if {[string match -nocase "*$pattern*" $line]} {
                return "'$pattern' on line $number"
            }
        }
    }
    return ""
}
