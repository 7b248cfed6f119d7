# ----------------------------------------------------------------------------
# lock.test   start placement and settling figures of the lock run
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib loop.tcl]
source [file join $here .. lib lock.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Checks every constraint of a placement and returns the faults found.
proc faults {plan now last_fb t_out old_phase t_ref t_high t0 error} {
    dict with plan {}
    set found {}
    if {abs(($edge + $t0) - ($feedback + $error)) > 1e-15} { lappend found error }
    if {abs(($feedback - $last_fb) / (4 * $t_out) - round(($feedback - $last_fb) / (4 * $t_out))) > 1e-9} {
        lappend found cycle
    }
    # old reference low at the switch
    set old_position [expr {fmod($switch - $old_phase, $t_ref)}]
    if {$old_position < $t_high} { lappend found old_high }
    # new reference low at the switch and the edge after it
    if {$switch >= $edge || $edge - $switch > $t_ref - $t_high} { lappend found new_high }
    if {$switch < $now || $release < $now} { lappend found past }
    if {$release >= $feedback || $release >= $edge} { lappend found late_release }
    if {$release <= $feedback - 4 * $t_out} { lappend found early_release }
    if {abs(fmod($edge - $phase, $t_ref)) > 1e-15 && abs(fmod($edge - $phase, $t_ref) - $t_ref) > 1e-15} {
        lappend found phase
    }
    return $found
}

# ---------------------------------------------------------------- placement

test place-typical {a placement meets every constraint} -body {
    set plan [lock::place 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12]
    faults $plan 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12
} -result {}

test place-error-sign {a negative error places the edge before the feedback edge} -body {
    set plan [lock::place 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 -100e-12]
    near [expr {[dict get $plan edge] + 0.6e-9 - [dict get $plan feedback]}] -100e-12 1e-15
} -result 1

test place-sweep {placements over every phase of the old reference meet every constraint} -body {
    set bad 0
    for {set k 0} {$k < 80} {incr k} {
        set old_phase [expr {$k * 0.1e-9}]
        foreach last_fb {58.1e-9 59.9e-9} t0 {0.4e-9 1.2e-9} {
            set plan [lock::place 60e-9 $last_fb 1.72e-9 $old_phase 8e-9 4e-9 $t0 100e-12]
            if {[llength [faults $plan 60e-9 $last_fb 1.72e-9 $old_phase 8e-9 4e-9 $t0 100e-12]]} {
                incr bad
            }
        }
    }
    set bad
} -result 0

test place-rest {the new edge leaves the DTC its rest after the last old edge} -body {
    set plan [lock::place 60e-9 59.9e-9 1.72e-9 55e-9 8e-9 4e-9 0.5e-9 100e-12]
    expr {[dict get $plan edge] - 55e-9 >= 5.5e-9}
} -result 1

test place-bad-period {a period of zero is refused} -body {
    lock::place 60e-9 59e-9 0 0 8e-9 4e-9 0.5e-9 100e-12
} -returnCodes error -match glob -result {*t_out must be positive*}

test place-future-feedback {a feedback edge after the stop is refused} -body {
    lock::place 60e-9 61e-9 1.7e-9 0 8e-9 4e-9 0.5e-9 100e-12
} -returnCodes error -match glob -result {*lies after the stop*}

# ---------------------------------------------------------------- drift

proc cycles {values} {
    set result {}
    set time 0
    foreach value $values {
        lappend result [list [incr time] $value]
    }
    return $result
}

test drift-ramp {a ramp gives its drift with its sign} -body {
    set values {100e-12}
    for {set k 0} {$k < 32} {incr k} { lappend values [expr {-10e-12 + $k * 0.5e-12}] }
    near [lock::drift [cycles $values]] [expr {24 * 0.5e-12}] 1e-18
} -result 1

test drift-falling {a falling ramp gives a negative drift} -body {
    set values {}
    for {set k 0} {$k < 32} {incr k} { lappend values [expr {10e-12 - $k * 1e-12}] }
    near [lock::drift [cycles $values]] -24e-12 1e-18
} -result 1

test drift-flat {a settled sawtooth has no drift} -body {
    set values {}
    for {set k 0} {$k < 40} {incr k} { lappend values [expr {($k % 2 ? 1 : -1) * 3e-12}] }
    near [lock::drift [cycles $values]] 0 1e-18
} -result 1

test drift-short {too few cycles fail} -body {
    lock::drift [cycles {1 2 3}]
} -returnCodes error -match glob -result {*fewer than 32*}

cleanupTests
