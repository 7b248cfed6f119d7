# ----------------------------------------------------------------------------
# ldo.tcl   regulator figures from small-signal tables
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval ldo {
    namespace export column at_frequency rejection_db worst_rejection_db \
        band_rejection loop_margin worst_margin within peak log_fault
}

# ---------------------------------------------------------------- tables

# One column of a table from measure::read_table, or an error if it is absent.
proc ldo::column {table name} {
    if {![dict exists $table $name]} {
        error "ldo: no column '$name' in table ([join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Value at one frequency, interpolated linearly against log frequency.
proc ldo::at_frequency {frequencies values frequency} {
    if {[llength $frequencies] != [llength $values]} {
        error "ldo: [llength $frequencies] frequencies for [llength $values] values"
    }
    if {[llength $frequencies] < 2} {
        error "ldo: fewer than two points"
    }
    set previous_frequency [lindex $frequencies 0]
    foreach next [lrange $frequencies 1 end] {
        if {$next <= $previous_frequency} {
            error "ldo: frequencies do not rise at $next"
        }
        set previous_frequency $next
    }
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "ldo: $frequency Hz lies outside [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }

    set index 0
    while {[lindex $frequencies $index+1] < $frequency} {
        incr index
    }
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {$v0 + $share * ($v1 - $v0)}]
}

# ---------------------------------------------------------------- rejection

# Supply rejection in dB from the magnitude of vout per volt of vdd,
# interpolated in dB between points.
proc ldo::rejection_db {frequencies magnitudes frequency} {
    set rejections {}
    foreach magnitude $magnitudes {
        if {$magnitude <= 0} {
            error "ldo: magnitude $magnitude is not positive"
        }
        lappend rejections [expr {-20.0 * log10($magnitude)}]
    }
    return [ldo::at_frequency $frequencies $rejections $frequency]
}

# Smallest rejection from low to high, both ends included.
proc ldo::worst_rejection_db {frequencies magnitudes low high} {
    if {$low >= $high} {
        error "ldo: band $low to $high Hz is empty"
    }
    set result [ldo::rejection_db $frequencies $magnitudes $low]
    foreach frequency [concat $frequencies [list $high]] {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set rejection [ldo::rejection_db $frequencies $magnitudes $frequency]
        if {$rejection < $result} {
            set result $rejection
        }
    }
    return $result
}

# Worst rejection in each band of a limit list {upto required upto required
# ...}, the first band starting at low and each next one at the previous
# upper edge. Returns {low high worst required} for every band.
proc ldo::band_rejection {frequencies magnitudes low limits} {
    if {![llength $limits] || [llength $limits] % 2} {
        error "ldo: limit list '$limits' is not pairs of frequency and dB"
    }
    set result {}
    foreach {upto required} $limits {
        foreach value [list $upto $required] {
            if {![string is double -strict $value]} {
                error "ldo: limit '$value' is not a number"
            }
        }
        if {$upto <= $low} {
            error "ldo: band edge $upto Hz does not rise above $low Hz"
        }
        lappend result [list $low $upto [ldo::worst_rejection_db $frequencies $magnitudes $low $upto] $required]
        set low $upto
    }
    return $result
}

# ---------------------------------------------------------------- impedance

# Frequency and value of the largest value, the first one on a tie.
proc ldo::peak {frequencies values} {
    if {[llength $frequencies] != [llength $values]} {
        error "ldo: [llength $frequencies] frequencies for [llength $values] values"
    }
    if {![llength $values]} {
        error "ldo: no values to find a peak in"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "ldo: '$value' is not a number"
        }
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return [list [lindex $frequencies $best] [lindex $values $best]]
}

# ---------------------------------------------------------------- loop

# Unity-gain frequency and phase margin of a loop gain given in dB and
# degrees, with the phase near 0 well below crossover. The first crossing
# of 0 dB from above is taken.
proc ldo::loop_margin {frequencies gain_db phase_deg} {
    if {[llength $frequencies] != [llength $gain_db] || [llength $frequencies] != [llength $phase_deg]} {
        error "ldo: frequency, gain and phase lists differ in length"
    }
    if {[lindex $gain_db 0] <= 0} {
        error "ldo: loop gain [lindex $gain_db 0] dB at the lowest frequency, no crossover to find"
    }
    set decades [lmap f $frequencies {expr {log10($f)}}]
    set edges [measure::crossings $decades $gain_db 0 fall]
    if {![llength $edges]} {
        error "ldo: loop gain never falls through 0 dB"
    }
    set unity [expr {10.0 ** [lindex $edges 0]}]
    set phase [ldo::at_frequency $frequencies $phase_deg $unity]
    return [list $unity [expr {180.0 + $phase}]]
}

# Smallest margin over cases given as a dict of case to margin in degrees.
# Returns the case and its margin, the first one on a tie.
proc ldo::worst_margin {margins} {
    if {![dict size $margins]} {
        error "ldo: no margin to take the worst of"
    }
    set worst {}
    dict for {case margin} $margins {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $margin]} {
            error "ldo: margin '$margin' of $case is not a number"
        }
        if {![llength $worst] || $margin < [lindex $worst 1]} {
            set worst [list $case $margin]
        }
    }
    return $worst
}

# ---------------------------------------------------------------- logs

# First sign of a failed run in an ngspice log, or an empty string.
# A singular matrix or a failed stepping method is harmless when a stepping
# method after it completes, so only an unresolved one counts.
proc ldo::log_fault {text} {
    if {![string length [string trim $text]]} {
        return "empty log"
    }
    set unresolved {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string first Error $line] >= 0} {
            return "'Error' on line $number"
        }
        foreach pattern {{timestep too small} {no convergence} {aborted} {iteration limit}} {
            if {[string match -nocase "*$pattern*" $line]} {
                return "'$pattern' on line $number"
            }
        }
        if {[regexp {singular matrix|stepping failed} $line warning]} {
            set unresolved [list $warning $number]
        } elseif {[regexp {stepping completed} $line]} {
            set unresolved {}
        }
    }
    if {[llength $unresolved]} {
        return "'[lindex $unresolved 0]' on line [lindex $unresolved 1], not resolved by stepping"
    }
    return ""
}

# ---------------------------------------------------------------- limits

# 1 when value lies within percent of nominal.
proc ldo::within {value nominal percent} {
    expr {abs($value - $nominal) <= abs($nominal) * $percent / 100.0}
}
