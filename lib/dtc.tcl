# ----------------------------------------------------------------------------
# dtc.tcl   code table and figures of the DTC
# ----------------------------------------------------------------------------

namespace eval dtc {
    namespace export code delays table delay_of steps fine_step_max coarse_steps \
        coarse_bow fine_span fine_share span follow_error supply_slope mean_value cpu_seconds
    variable fine_codes 64
    variable coarse_codes 16
}

# ---------------------------------------------------------------- checks

# True for a finite number as ngspice writes it.
proc dtc::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc dtc::check_numbers {values what} {
    if {![llength $values]} {
        error "dtc: no $what"
    }
    foreach value $values {
        if {![dtc::is_number $value]} {
            error "dtc: '$value' in the $what is not a number"
        }
    }
}

# ---------------------------------------------------------------- codes

# Linear code of a coarse and a fine code, 64 fine codes per coarse code.
proc dtc::code {coarse fine} {
    variable fine_codes
    variable coarse_codes
    if {![string is integer -strict $coarse] || ![string is integer -strict $fine]} {
        error "dtc: code '$coarse $fine' is not two integers"
    }
    if {$coarse < 0 || $coarse >= $coarse_codes || $fine < 0 || $fine >= $fine_codes} {
        error "dtc: code '$coarse $fine' is out of range"
    }
    return [expr {$coarse * $fine_codes + $fine}]
}

# ---------------------------------------------------------------- delays

# Delay from every reference edge to the first output edge after it. An
# output edge must follow within one period, or the DTC missed that edge.
proc dtc::delays {ref_edges out_edges period} {
    dtc::check_numbers $ref_edges "reference edges"
    dtc::check_numbers $out_edges "output edges"
    if {![dtc::is_number $period] || $period <= 0} {
        error "dtc: period '$period' is not a positive number"
    }
    set result {}
    set index 0
    foreach edge $ref_edges {
        while {$index < [llength $out_edges] && [lindex $out_edges $index] <= $edge} {
            incr index
        }
        if {$index >= [llength $out_edges]} {
            error "dtc: no output edge after the reference edge at $edge"
        }
        set delay [expr {[lindex $out_edges $index] - $edge}]
        if {$delay >= $period} {
            error "dtc: no output edge within a period of the reference edge at $edge"
        }
        lappend result $delay
    }
    return $result
}

# Dict of linear code to delay. codes is a list of {coarse fine} pairs, one
# for each delay. A code measured twice is an error, because the table must
# not hide a difference between two runs of the same code.
proc dtc::table {codes delays} {
    if {[llength $codes] != [llength $delays]} {
        error "dtc: [llength $codes] codes for [llength $delays] delays"
    }
    dtc::check_numbers $delays "delays"
    set result [dict create]
    foreach pair $codes delay $delays {
        if {[llength $pair] != 2} {
            error "dtc: code '$pair' is not a coarse and a fine code"
        }
        set code [dtc::code {*}$pair]
        if {[dict exists $result $code]} {
            error "dtc: code '$pair' is measured twice"
        }
        dict set result $code $delay
    }
    return $result
}

proc dtc::delay_of {table coarse fine} {
    set code [dtc::code $coarse $fine]
    if {![dict exists $table $code]} {
        error "dtc: code '$coarse $fine' was not measured"
    }
    return [dict get $table $code]
}

# ---------------------------------------------------------------- steps

# Differences between adjacent fine codes at one coarse code, sign kept.
proc dtc::steps {table coarse} {
    variable fine_codes
    set result {}
    set previous [dtc::delay_of $table $coarse 0]
    for {set fine 1} {$fine < $fine_codes} {incr fine} {
        set present [dtc::delay_of $table $coarse $fine]
        lappend result [expr {$present - $previous}]
        set previous $present
    }
    return $result
}

# Fine step of largest magnitude over the given coarse codes, sign kept,
# so a step against the code shows as negative.
proc dtc::fine_step_max {table coarse_list} {
    if {![llength $coarse_list]} {
        error "dtc: no coarse codes for the fine steps"
    }
    set all {}
    foreach coarse $coarse_list {
        lappend all {*}[dtc::steps $table $coarse]
    }
    return [measure::worst $all]
}

# Steps between adjacent coarse codes at fine code 0.
proc dtc::coarse_steps {table} {
    variable coarse_codes
    set result {}
    set previous [dtc::delay_of $table 0 0]
    for {set coarse 1} {$coarse < $coarse_codes} {incr coarse} {
        set present [dtc::delay_of $table $coarse 0]
        lappend result [expr {$present - $previous}]
        set previous $present
    }
    return $result
}

# Largest departure of the coarse codes at fine code 0 from the line through
# coarse codes 0 and 15, sign kept (positive where a code is late).
proc dtc::coarse_bow {table} {
    variable coarse_codes
    set last [expr {$coarse_codes - 1}]
    set first_delay [dtc::delay_of $table 0 0]
    set slope [expr {([dtc::delay_of $table $last 0] - $first_delay) / double($last)}]
    if {$slope <= 0} {
        error "dtc: the coarse line falls from code 0 to code $last"
    }
    set delays {}
    for {set coarse 0} {$coarse < $coarse_codes} {incr coarse} {
        lappend delays [dtc::delay_of $table $coarse 0]
    }
    return [measure::line_departure $delays]
}

# Delay from fine code 0 to the full fine code at one coarse code. A span
# that does not rise fails, because the fine bank must add delay.
proc dtc::fine_span {table coarse} {
    variable fine_codes
    set span [expr {[dtc::delay_of $table $coarse [expr {$fine_codes - 1}]] \
        - [dtc::delay_of $table $coarse 0]}]
    if {$span <= 0} {
        error "dtc: fine span at coarse code $coarse is $span, not positive"
    }
    return $span
}

# Span of the fine codes at one coarse code as a share of the coarse step
# that follows it.
proc dtc::fine_share {table coarse} {
    variable fine_codes
    set base [dtc::delay_of $table $coarse 0]
    set step [expr {[dtc::delay_of $table [expr {$coarse + 1}] 0] - $base}]
    if {$step <= 0} {
        error "dtc: coarse step after code $coarse is $step, not positive"
    }
    set span [expr {[dtc::delay_of $table $coarse [expr {$fine_codes - 1}]] - $base}]
    return [expr {$span / $step}]
}

# Delay from the first code to the last.
proc dtc::span {table} {
    variable coarse_codes
    variable fine_codes
    expr {[dtc::delay_of $table [expr {$coarse_codes - 1}] [expr {$fine_codes - 1}]] \
        - [dtc::delay_of $table 0 0]}
}

# ---------------------------------------------------------------- code order

# Largest difference, sign kept, between delays taken after large code
# jumps and the table's delays of the same codes. A register that applied
# each code to its own reference edge, one edge early, misses by
# coarse steps.
proc dtc::follow_error {table codes delays} {
    if {[llength $codes] != [llength $delays]} {
        error "dtc: [llength $codes] codes for [llength $delays] delays"
    }
    dtc::check_numbers $delays "delays"
    set errors {}
    foreach pair $codes delay $delays {
        if {[llength $pair] != 2} {
            error "dtc: code '$pair' is not a coarse and a fine code"
        }
        lappend errors [expr {$delay - [dtc::delay_of $table {*}$pair]}]
    }
    return [measure::worst $errors]
}

# ---------------------------------------------------------------- supply and power

# Mean change of delay per volt between two equal runs of edges taken at
# two supply voltages.
proc dtc::supply_slope {delays_low delays_high volts} {
    dtc::check_numbers $delays_low "delays at the low supply"
    dtc::check_numbers $delays_high "delays at the high supply"
    if {[llength $delays_low] != [llength $delays_high]} {
        error "dtc: [llength $delays_low] delays at the low supply for [llength $delays_high] at the high"
    }
    if {![dtc::is_number $volts] || $volts == 0} {
        error "dtc: supply step '$volts' is not a nonzero number"
    }
    set sum 0.0
    foreach low $delays_low high $delays_high {
        set sum [expr {$sum + $high - $low}]
    }
    return [expr {$sum / [llength $delays_low] / $volts}]
}

# Time average of a sampled waveform between two times, by the trapezoid
# rule over the samples inside them.
proc dtc::mean_value {times values start stop} {
    dtc::check_numbers $times "times"
    dtc::check_numbers $values "values"
    if {[llength $times] != [llength $values]} {
        error "dtc: [llength $times] times for [llength $values] values"
    }
    if {$stop <= $start} {
        error "dtc: window $start to $stop is empty"
    }
    set area 0.0
    set covered 0.0
    foreach time_a [lrange $times 0 end-1] time_b [lrange $times 1 end] \
        value_a [lrange $values 0 end-1] value_b [lrange $values 1 end] {
        if {$time_a < $start || $time_b > $stop} {
            continue
        }
        set area [expr {$area + 0.5 * ($value_a + $value_b) * ($time_b - $time_a)}]
        set covered [expr {$covered + $time_b - $time_a}]
    }
    if {$covered < 0.99 * ($stop - $start)} {
        error "dtc: samples cover $covered s of the $start to $stop window"
    }
    return [expr {$area / $covered}]
}

# ---------------------------------------------------------------- run

# CPU seconds, user and system, from the report of /usr/bin/time -f "%U %S".
# The report ends with that line, after any message of the command.
proc dtc::cpu_seconds {report} {
    set words [regexp -all -inline {\S+} [lindex [split [string trim $report] "\n"] end]]
    if {[llength $words] != 2} {
        error "dtc: the time report ends without a user and a system time"
    }
    dtc::check_numbers $words "time report"
    return [expr {[lindex $words 0] + [lindex $words 1]}]
}
