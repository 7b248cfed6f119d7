# ----------------------------------------------------------------------------
# lock.test   start placement and settling figures of the lock run
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib loop.tcl]
source [file join $here .. lib lock.tcl]
source [file join $here .. benches lock_dtc.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Checks every constraint of a placement and returns the faults found.
proc faults {plan now last_fb t_out old_phase t_ref t_high t0 error {lead 2}} {
    dict with plan {}
    set found {}
    if {abs(($edge + $t0) - ($feedback + $error)) > 1e-15} { lappend found error }
    if {abs(($feedback - $last_fb) / (4 * $t_out) - round(($feedback - $last_fb) / (4 * $t_out))) > 1e-9} {
        lappend found cycle
    }
    # old reference low at the switch
    set old_position [expr {fmod($switch - $old_phase, $t_ref)}]
    if {$old_position < $t_high} { lappend found old_high }
    # new reference low at the switch, with lead of its edges before the edge
    set first_new [expr {$edge - $lead * $t_ref}]
    if {$switch >= $first_new || $first_new - $switch > $t_ref - $t_high} { lappend found new_high }
    if {$switch < $now || $release < $now} { lappend found past }
    if {$release >= $feedback || $release >= $edge} { lappend found late_release }
    if {$release <= $feedback - 4 * $t_out} { lappend found early_release }
    if {$release <= $edge - $t_ref + $t0} { lappend found before_last_refd }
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

test place-rest {the first new edge leaves the DTC its rest after the last old edge} -body {
    set plan [lock::place 60e-9 59.9e-9 1.72e-9 55e-9 8e-9 4e-9 0.5e-9 100e-12]
    expr {[dict get $plan edge] - 2 * 8e-9 - 55e-9 >= 5.5e-9}
} -result 1

test place-lead {two new-phase edges precede the closed-loop edge, three when asked} -body {
    set two [lock::place 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12]
    set three [lock::place 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12 3]
    list [faults $two 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12 2] \
        [faults $three 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12 3] \
        [faults $two 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12 3]
} -result {{} {} new_high}

test place-no-lead {a placement without a leading edge is refused} -body {
    lock::place 60e-9 59.2e-9 1.7e-9 0.3e-9 8e-9 4e-9 0.6e-9 100e-12 0
} -returnCodes error -match glob -result {*at least one new-phase edge*}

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

# ---------------------------------------------------------------- start check

test start-within {a start 5 ps off the intended 100 ps passes} -body {
    near [lock::check_start 105e-12 100e-12 10e-12] 5e-12 1e-18
} -result 1

test start-late {a start 11 ps late fails} -body {
    lock::check_start 111e-12 100e-12 10e-12
} -returnCodes error -match glob -result {*111.0 ps is more than 10 ps from the intended 100 ps*}

test start-early {a start 11 ps early fails too} -body {
    lock::check_start 89e-12 100e-12 10e-12
} -returnCodes error -match glob -result {*89.0 ps*}

test start-sign {a start of the wrong sign fails} -body {
    lock::check_start -100e-12 100e-12 10e-12
} -returnCodes error -match glob -result {*-100.0 ps*}

# ---------------------------------------------------------------- options

set bench_defaults [dict create -dir "" -header h.sp -netlist n.sp -step_ps 5 -models {}]

test options-given {given options replace the defaults and paths come back whole} -body {
    set options [lock::parse_options lock $bench_defaults {-dir run -step_ps 2.5}]
    list [dict get $options -step_ps] [expr {[dict get $options -dir] eq [file normalize run]}] \
        [expr {[dict get $options -header] eq [file normalize h.sp]}]
} -result {2.5 1 1}

test options-models {every -model adds a block where the bench takes them} -body {
    dict get [lock::parse_options lock $bench_defaults {-dir run -model vco=beh_vco -model ilfd=beh_ilfd}] -models
} -result {vco=beh_vco ilfd=beh_ilfd}

test options-no-models {-model is refused by a bench that runs on transistors alone} -body {
    lock::parse_options cycles [dict remove $bench_defaults -models] {-dir run -model vco=beh_vco}
} -returnCodes error -result {cycles: unknown option -model}

test options-unknown {an unknown option fails} -body {
    lock::parse_options lock $bench_defaults {-dir run -settle 9}
} -returnCodes error -result {lock: unknown option -settle}

test options-no-dir {a run folder that is neither given nor set fails} -body {
    lock::parse_options lock $bench_defaults {-step_ps 5}
} -returnCodes error -result {lock: -dir is not given and signoff has not set it}


# ---------------------------------------------------------------- gain and ratio

test run-gain-nominal {on the steps' own rail the gain is t_out over t_coarse} -body {
    lock::run_gain 1.7e-9 150e-12 3e-12 -0.25e-9 1.0 1.0
} -result {2901 12800 1.0}

test run-gain-rail {a rail 2 mV high shortens the step by 0.5 ps and raises the gain} -body {
    lassign [lock::run_gain 1.7e-9 150e-12 3e-12 -0.25e-9 1.002 1.0] gain ratio scale
    list $gain $ratio [format %.5f $scale]
} -result {2911 12800 0.99667}

test run-gain-low {a rail 2 mV low lowers the gain by as much} -body {
    lindex [lock::run_gain 1.7e-9 150e-12 3e-12 -0.25e-9 0.998 1.0] 0
} -result 2892

test run-gain-garbled {a rail that is no number fails} -body {
    lock::run_gain 1.7e-9 150e-12 3e-12 -0.25e-9 {} 1.0
} -returnCodes error -match glob -result {*rail*not a number*}

# ---------------------------------------------------------------- DTC steps

test code-delays {each code takes the delay of its own edge, repeats their mean} -body {
    lassign [lock_dtc::code_delays {{0 0} {15 0} {0 0}} {10e-9 18e-9 26e-9} \
        {5e-9 11.2e-9 21.5e-9 27.2006e-9} 8e-9 1e-12] delays spread
    list [lmap {code delay} $delays {list $code [format %.4f [expr {$delay * 1e9}]]}] \
        [format %.2f [expr {$spread * 1e12}]]
} -result {{{{0 0} 1.2003} {{15 0} 3.5000}} 0.60}

test code-delays-spread {repeats 2 ps apart fail in either order} -body {
    set results {}
    foreach refd {{11.2e-9 21.5e-9 27.202e-9} {11.202e-9 21.5e-9 27.2e-9}} {
        lappend results [catch {lock_dtc::code_delays {{0 0} {15 0} {0 0}} {10e-9 18e-9 26e-9} $refd 8e-9 1e-12} message]
        lappend results [string match {*moved by 2.00 ps*} $message]
    }
    set results
} -result {1 1 1 1}

test code-delays-missed {a reference edge without its refd edge within a period fails} -body {
    lock_dtc::code_delays {{0 0} {15 0}} {10e-9 18e-9} {11.2e-9 26.5e-9} 8e-9 1e-12
} -returnCodes error -match glob -result {*no refd edge within a period*}

test code-delays-count {fewer edges than codes fail} -body {
    lock_dtc::code_delays {{0 0} {15 0}} {10e-9} {11.2e-9} 8e-9 1e-12
} -returnCodes error -match glob -result {*1 reference edges for 2 codes*}

test code-delays-garbled {a code that is not two integers fails} -body {
    lock_dtc::code_delays {{0 x}} {10e-9} {11.2e-9} 8e-9 1e-12
} -returnCodes error -match glob -result {*is not a coarse and a fine code*}

cleanupTests
