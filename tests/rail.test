# ----------------------------------------------------------------------------
# rail.test   known-answer tests of the rail ripple and delay figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib rail.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A sine of the given amplitude on a level, sampled every step, with each
# cycle of period shifted by the next entry of offsets.
proc sine_rail {level amplitude period offsets step} {
    set times {}
    set values {}
    set stop [expr {$period * [llength $offsets]}]
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        set cycle [expr {min(int($time / $period), [llength $offsets] - 1)}]
        lappend times $time
        lappend values [expr {$level + [lindex $offsets $cycle] + $amplitude * sin(2 * acos(-1) * $time / $period)}]
    }
    return [list $times $values]
}

# The line v = t, sampled once in the first half and densely near t = 1.
proc crowded_line {} {
    set times {0 0.9}
    for {set k 1} {$k <= 9} {incr k} {
        lappend times [expr {0.9 + 0.01 * $k}]
    }
    lappend times 1.0 4.0
    return [list $times $times]
}

# ---------------------------------------------------------------- average

test average-line {a line averages to its midpoint, crowded samples or not} -body {
    lassign [crowded_line] times values
    near [rail::average $times $values 0 4] 2.0 1e-12
} -result 1

test average-window {window ends between samples are interpolated} -body {
    near [rail::average {0 10} {0 10} 2 4] 3.0 1e-12
} -result 1

test average-sine {a sine over whole cycles averages to its level} -body {
    lassign [sine_rail 1.0 0.002 8e-9 {0 0 0} 50e-12] times values
    near [rail::average $times $values 0 24e-9] 1.0 1e-7
} -result 1

test extremes-window {extremes see only their window} -body {
    set times {0 1 2 3 4}
    set values {0 5 1 -3 0}
    lmap value [concat [rail::extremes $times $values 0 2] [rail::extremes $times $values 2 4]] {
        format %.1f $value
    }
} -result {0.0 5.0 -3.0 1.0}

# ---------------------------------------------------------------- cycles

test peak-sine {a 2 mV sine gives a 2 mV peak, not 4} -body {
    lassign [sine_rail 1.0 0.002 8e-9 {0 0 0} 20e-12] times values
    set cycles [rail::cycles $times $values {0 8e-9 16e-9 24e-9}]
    near [rail::peak_deviation $cycles] 0.002 2e-6
} -result 1

test peak-own-mean {a ramp of 1 mV/ns is 4 mV from each cycle's mean, not 12 from the run's} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 240} {incr k} {
        lappend times [expr {$k * 0.1e-9}]
        lappend values [expr {1.0 + 1e6 * $k * 0.1e-9}]
    }
    set cycles [rail::cycles $times $values {0 8e-9 16e-9 24e-9}]
    list [near [rail::peak_deviation $cycles] 0.004 1e-9] \
         [near [lindex $cycles 1 0] 1.012 1e-9]
} -result {1 1}

test peak-worst-order {the worst cycle is found in either order, on either side} -body {
    set cycles {{1.0 0.99 1.002} {1.0 0.998 1.02}}
    list [near [rail::peak_deviation $cycles] 0.02 1e-12] \
         [near [rail::peak_deviation [lreverse $cycles]] 0.02 1e-12] \
         [near [rail::peak_deviation {{1.0 0.97 1.001} {1.0 0.999 1.02}}] 0.03 1e-12]
} -result {1 1 1}

# ---------------------------------------------------------------- delays

test delays-known {each input edge takes the next output edge} -body {
    set delays [rail::delays {1e-9 9e-9 17e-9} {2.5e-9 10.6e-9 18.4e-9} 8e-9]
    lmap delay $delays {format %.2f [expr {$delay * 1e9}]}
} -result {1.50 1.60 1.40}

test delays-before {an output edge before its input edge is not taken} -body {
    format %.2f [expr {[rail::delays {1e-9} {0.5e-9 2e-9} 8e-9] * 1e9}]
} -result 1.00

test delays-missing {an input edge with no output edge fails} -body {
    rail::delays {1e-9 9e-9} {2.5e-9} 8e-9
} -returnCodes error -match glob -result {*no output edge*}

test delays-late {an output edge a period late is a missed edge} -body {
    rail::delays {1e-9 9e-9} {2.5e-9 17.5e-9} 8e-9
} -returnCodes error -match glob -result {*no output edge*}

test deviation-order {largest deviation from the mean, in either order} -body {
    list [rail::largest_deviation {1 2 6}] [rail::largest_deviation {6 2 1}] \
         [rail::largest_deviation {0 4 5}]
} -result {3.0 3.0 3.0}

# ---------------------------------------------------------------- run table

test run-ripple {a run table with a 2 mV sine on 1.00 V} -body {
    set table [measure::read_table [file join $cases rail_run.dat]]
    set starts [rail::starts $table 0.5e-9 3 0.5]
    set ripple [rail::ripple $table $starts]
    list [lmap edge $starts {format %.3f [expr {$edge * 1e9}]}] \
         [near [dict get $ripple mean] 1.0 2e-6] \
         [near [dict get $ripple pp] 0.004 4e-6] \
         [near [dict get $ripple peak] 0.002 4e-6]
} -result {{1.000 9.000 17.000 25.000} 1 1 1}

test run-timing {and refd 1.50, 1.52 and 1.49 ns after ref} -body {
    set table [measure::read_table [file join $cases rail_run.dat]]
    set starts [rail::starts $table 0.5e-9 3 0.5]
    set timing [rail::timing $table $starts 1.0]
    list [lmap delay [dict get $timing delays] {format %.2f [expr {$delay * 1e12}]}] \
         [format %.2f [expr {[dict get $timing spread] * 1e12}]] \
         [format %.2f [expr {[dict get $timing deviation] * 1e12}]]
} -result {{1500.00 1520.00 1490.00} 30.00 16.67}

test run-start {cycles start at the first ref edge at or after the start time} -body {
    set table [measure::read_table [file join $cases rail_run.dat]]
    lmap edge [rail::starts $table 2e-9 2 0.5] {format %.3f [expr {$edge * 1e9}]}
} -result {9.000 17.000 25.000}

# ---------------------------------------------------------------- bad input

test run-short {a run with too few reference cycles fails} -body {
    set table [measure::read_table [file join $cases rail_run.dat]]
    rail::starts $table 2e-9 3 0.5
} -returnCodes error -match glob -result {*2 whole reference cycles*3 needed*}

test run-no-refd {a run whose refd never rises fails} -body {
    set table [measure::read_table [file join $cases rail_no_refd.dat]]
    set starts [rail::starts $table 0.5e-9 3 0.5]
    rail::timing $table $starts 1.0
} -returnCodes error -match glob -result {*no output edge*}

test run-no-rail {a run without the rail column fails} -body {
    set table [measure::read_table [file join $cases rail_no_rail.dat]]
    rail::ripple $table {1e-9 9e-9}
} -returnCodes error -match glob -result {*no column 'v(vddt)'*}

test run-garbled {a garbled run table fails to read} -body {
    measure::read_table [file join $cases rail_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test series-garbled {a sample that is not a number fails} -body {
    rail::average {0 1 2} {1.0 nan 1.0} 0 2
} -returnCodes error -match glob -result {*not a pair of numbers*}

test series-length {unequal times and values fail} -body {
    rail::extremes {0 1 2} {1.0 1.0} 0 2
} -returnCodes error -match glob -result {*3 times for 2 values*}

test series-order {time that falls fails} -body {
    rail::average {0 2 1} {1.0 1.0 1.0} 0 1
} -returnCodes error -match glob -result {*time falls*}

test window-outside {a window beyond the samples fails} -body {
    rail::average {0 1 2} {1.0 1.0 1.0} 1 3
} -returnCodes error -match glob -result {*outside*}

cleanupTests
