# ----------------------------------------------------------------------------
# iq.test   known-answer tests of the lane clock measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib iq.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

# Square wave between 0 and 1 with 20 ps linear edges, high for the share
# duty of each period, rising at delay plus whole periods.
proc square {period delay duty duration step} {
    set edge 20e-12
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $duration} {incr n} {
        set time [expr {$n * $step}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        set high [expr {$duty * $period}]
        if {$phase < $edge} {
            set value [expr {$phase / $edge}]
        } elseif {$phase < $high} {
            set value 1.0
        } elseif {$phase < $high + $edge} {
            set value [expr {1.0 - ($phase - $high) / $edge}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set period [expr {1 / 589e6}]

# ---------------------------------------------------------------- phase error

test lane-exact {an exact quadrature pair reads zero} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    lassign [square $period [expr {0.1e-9 + $period / 4}] 0.5 12e-9 1e-12] times p90
    near [iq::lane_error_deg $times $p0 $p90 0.5 2e-9] 0 0.001
} -result 1

test lane-92 {a pair 92 degrees apart reads +2} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    lassign [square $period [expr {0.1e-9 + $period * 92 / 360}] 0.5 12e-9 1e-12] times p90
    near [iq::lane_error_deg $times $p0 $p90 0.5 2e-9] 2 0.001
} -result 1

test lane-88 {a pair 88 degrees apart reads -2} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    lassign [square $period [expr {0.1e-9 + $period * 88 / 360}] 0.5 12e-9 1e-12] times p90
    near [iq::lane_error_deg $times $p0 $p90 0.5 2e-9] -2 0.001
} -result 1

test lane-swapped {a swapped pair reads 180, not zero} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    lassign [square $period [expr {0.1e-9 + $period / 4}] 0.5 12e-9 1e-12] times p90
    near [expr {abs([iq::lane_error_deg $times $p90 $p0 0.5 2e-9])}] 180 0.001
} -result 1

test lane-settle {edges before settle are left out} -body {
    set times {}
    set p0 {}
    set p90 {}
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    lassign [square $period [expr {0.1e-9 + $period * 100 / 360}] 0.5 12e-9 1e-12] times late
    lassign [square $period [expr {0.1e-9 + $period / 4}] 0.5 12e-9 1e-12] times exact
    foreach time $times a $late b $exact {
        lappend p90 [expr {$time < 4e-9 ? $a : $b}]
    }
    near [iq::lane_error_deg $times $p0 $p90 0.5 4.2e-9] 0 0.001
} -result 1

test lane-level {the error is read at the given level} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    lassign [square $period [expr {0.1e-9 + $period / 4}] 0.5 12e-9 1e-12] times p90
    set slow [lmap value $p90 {expr {$value * $value}}]
    set expected [expr {360 * 20e-12 * (sqrt(0.5) - 0.5) / $period}]
    near [iq::lane_error_deg $times $p0 $slow 0.5 2e-9] $expected 0.005
} -result 1

test lane-few {too few settled cycles is an error} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    iq::lane_error_deg $times $p0 $p0 0.5 8e-9
} -returnCodes error -match glob -result {*fewer than 4*}

test lane-flat {a lane that never switches is an error} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times p0
    set flat [lmap value $p0 {expr {0.0}}]
    iq::lane_error_deg $times $p0 $flat 0.5 2e-9
} -returnCodes error -match glob -result {*no edge of b*}

test angle-wrap {errors either side of 180 average to 180} -body {
    near [expr {abs([iq::mean_angle_deg {179 -179 179.5 -179.5}])}] 180 1e-9
} -result 1

test angle-cancel {opposite angles have no mean} -body {
    iq::mean_angle_deg {90 -90}
} -returnCodes error -match glob -result {*no mean*}

# ---------------------------------------------------------------- worst lane

test worst-order {the worst lane is found in either order} -body {
    list [iq::worst_abs {0.5 -1.5 1.0}] [iq::worst_abs {1.0 -1.5 0.5}] \
        [iq::worst_abs {-0.2 0.7}] [iq::worst_abs {0.7 -0.2}]
} -result {1.5 1.5 0.7 0.7}

test worst-empty {no lanes is an error} -body {
    iq::worst_abs {}
} -returnCodes error -match glob -result {*no values*}

# ---------------------------------------------------------------- duty and delay

test duty-40 {a 40 % wave reads 0.4} -body {
    lassign [square $period 0.1e-9 0.4 12e-9 1e-12] times wave
    near [iq::duty $times $wave 0.5 2e-9] 0.4 0.0005
} -result 1

test duty-flat {a flat wave has no duty} -body {
    iq::duty {0 1 2} {0 0 0} 0.5 0
} -returnCodes error -match glob -result {*hold no whole period*}

test delay-known {a 75 ps shift reads 75 ps} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times reference
    lassign [square $period [expr {0.1e-9 + 75e-12}] 0.5 12e-9 1e-12] times target
    near [iq::mean_delay $times $reference 0.5 $target 0.5 2e-9] 75e-12 0.1e-12
} -result 1

test delay-order {a target ahead of the reference reads a period less its lead} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times reference
    lassign [square $period [expr {0.1e-9 - 75e-12}] 0.5 12e-9 1e-12] times target
    near [iq::mean_delay $times $reference 0.5 $target 0.5 2e-9] [expr {$period - 75e-12}] 0.1e-12
} -result 1

test delay-edge {rise time from 20 % to 80 % of a 20 ps edge} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times wave
    near [iq::mean_delay $times $wave 0.2 $wave 0.8 2e-9] 12e-12 0.1e-12
} -result 1

test delay-missing {a target with no edge is an error} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times reference
    iq::mean_delay $times $reference 0.5 [lmap value $reference {expr {0.0}}] 0.5 2e-9
} -returnCodes error -match glob -result {*no edge after*}

test rise-edge {rise from 20 % to 80 % of a 20 ps edge} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times wave
    near [iq::rise_time $times $wave 0.2 0.8 2e-9] 12e-12 0.1e-12
} -result 1

test rise-ripple {ripple that recrosses the low level is not an edge} -body {
    lassign [square $period 0.1e-9 0.5 12e-9 1e-12] times wave
    set pi [expr {acos(-1)}]
    set rippled [lmap time $times value $wave {
        expr {$value + 0.15 * sin(2 * $pi * 4 * $time / $period)}
    }]
    set rise [iq::rise_time $times $rippled 0.2 0.8 2e-9]
    expr {$rise > 5e-12 && $rise < 20e-12}
} -result 1

test rise-levels {levels in the wrong order are an error} -body {
    iq::rise_time {0 1 2} {0 1 0} 0.8 0.2 0
} -returnCodes error -match glob -result {*not above*}

# ---------------------------------------------------------------- means

test mean-ramp {the mean of a ramp over part of it} -body {
    near [iq::window_mean {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} -result 1

test mean-outside {a window past the waveform is an error} -body {
    iq::window_mean {0 1 2} {0 1 2} 0.5 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

# ---------------------------------------------------------------- tables

test table-lanes {a lane table from ngspice reads and measures} -body {
    set table [measure::read_table [file join $cases iq_lanes.dat]]
    set times [dict get $table time]
    near [iq::lane_error_deg $times [dict get $table v(lane1_p0)] [dict get $table v(lane1_p90)] 0.5 2e-9] 1.0 0.01
} -result 1

test table-no-lane {a table without the lane asked for is an error} -body {
    set table [measure::read_table [file join $cases iq_lanes.dat]]
    dict get $table v(lane2_p0)
} -returnCodes error -match glob -result {*not known*}

test table-garbled {a garbled lane table is an error} -body {
    measure::read_table [file join $cases iq_lanes_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [file normalize [info script]] eq [file normalize $argv0]} {
    exit 1
}
