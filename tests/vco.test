# ----------------------------------------------------------------------------
# vco.test   known-answer tests of the VCO bench figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib vco.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

proc offset_sine {frequency offset amplitude duration step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $duration} {incr n} {
        set time [expr {$n * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- waveforms

test mean-sine {mean of a sine over whole cycles is its offset} -body {
    lassign [offset_sine 3.5e9 0.55 0.45 3e-9 2e-12] times values
    set edges [measure::crossings $times $values 0.55 rise]
    near [vco::cycle_mean $times $values $edges] 0.55 1e-4
} -result 1

test mean-uneven {uneven steps are weighted by time} -body {
    # 0 for 1 s, then 2 for 3 s, with one short sample in the first part
    set times  {0 0.1 1 1 4}
    set values {0 0   0 2 2}
    near [vco::cycle_mean $times $values {0 4}] 1.5 1e-12
} -result 1

test mean-partial {edges inside samples are interpolated} -body {
    vco::cycle_mean {0 1 2} {0 1 2} {0.5 1.5}
} -result 1.0

test mean-edges {a single edge holds no cycle} -body {
    vco::cycle_mean {0 1 2} {0 1 2} {1}
} -returnCodes error -match glob -result {*hold no whole cycle*}

test mean-outside {an edge beyond the waveform is refused} -body {
    vco::cycle_mean {0 1 2} {0 1 2} {0.5 3}
} -returnCodes error -match glob -result {*outside the waveform*}

test extremes-sine {extremes of a sine are offset plus and minus amplitude} -body {
    lassign [offset_sine 3.5e9 0.55 0.45 3e-9 1e-12] times values
    set edges [measure::crossings $times $values 0.55 rise]
    lassign [vco::cycle_extremes $times $values $edges] low high
    list [near $low 0.10 1e-4] [near $high 1.00 1e-4]
} -result {1 1}

# ---------------------------------------------------------------- whole groups

# Edges whose periods repeat short, long, long, as when the divide-by-3
# pulls the oscillator. The mean period is 286 ps.
proc pulled_edges {count} {
    set edges {0.0}
    for {set n 1} {$n < $count} {incr n} {
        set period [expr {$n % 3 == 1 ? 285.4e-12 : 286.3e-12}]
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

test group-pattern {whole groups give the mean period however many edges follow} -body {
    lmap count {4 5 6 7} {
        format %.6f [expr {[vco::group_frequency [pulled_edges $count] 3] / 1e9}]
    }
} -result {3.496503 3.496503 3.496503 3.496503}

test group-plain {the plain mean of four periods is off by the pattern} -body {
    expr {abs([measure::frequency [pulled_edges 5]] - 1 / 286e-12) > 1e5}
} -result 1

test group-one {a group of one is the plain mean} -body {
    set edges [pulled_edges 5]
    expr {abs([vco::group_frequency $edges 1] - [measure::frequency $edges]) < 1}
} -result 1

test group-short {edges that hold no whole group are refused} -body {
    vco::group_frequency [pulled_edges 3] 3
} -returnCodes error -match glob -result {*3 edges hold no group*}

test group-garbled {an edge that is text is refused} -body {
    vco::group_frequency {0 1e-10 x 3e-10} 3
} -returnCodes error -match glob -result {*not a time*}

test group-size {a group that is not a whole number is refused} -body {
    vco::group_frequency [pulled_edges 7] 1.5
} -returnCodes error -match glob -result {*not a whole number*}

# ---------------------------------------------------------------- bands

test overlap-known {half-shifted equal bands overlap by half} -body {
    format %.3f [vco::overlap_pct {{3.60 3.64} {3.58 3.62}}]
} -result 50.000

test overlap-narrower {the share is taken of the narrower band, in either order} -body {
    list [format %.3f [vco::overlap_pct {{3.60 3.64} {3.59 3.61}}]] \
        [format %.3f [vco::overlap_pct {{3.59 3.61} {3.60 3.64}}]]
} -result {50.000 50.000}

test overlap-unequal {unequal overlaps keep their own values in either order} -body {
    set result [vco::overlap_pct {{3.60 3.64} {3.57 3.61} {3.55 3.58}}]
    set reversed [vco::overlap_pct {{3.55 3.58} {3.57 3.61} {3.60 3.64}}]
    list [lmap value $result {format %.1f $value}] [lmap value $reversed {format %.1f $value}]
} -result {{25.0 33.3} {33.3 25.0}}

test overlap-gap {bands that miss each other give a negative overlap} -body {
    format %.3f [vco::overlap_pct {{3.60 3.64} {3.54 3.58}}]
} -result -50.000

test overlap-order {frequencies within a band may come in either order} -body {
    format %.3f [vco::overlap_pct {{3.64 3.60} {3.62 3.58}}]
} -result 50.000

test overlap-one {a single band has no neighbour} -body {
    vco::overlap_pct {{3.60 3.64}}
} -returnCodes error -match glob -result {*at least two*}

test overlap-missing {a band with a frequency missing is refused} -body {
    vco::overlap_pct {{3.60 3.64} {3.58}}
} -returnCodes error -match glob -result {*band 1 has 1 values*}

test overlap-garbled {a band with text in place of a frequency is refused} -body {
    vco::overlap_pct {{3.60 3.64} {3.58 nan}}
} -returnCodes error -match glob -result {*not a frequency*}

test overlap-flat {a band of zero width is refused} -body {
    vco::overlap_pct {{3.60 3.60} {3.58 3.62}}
} -returnCodes error -match glob -result {*zero width*}

test reversed-none {falling bands have no reversed step} -body {
    vco::reversed_steps {{3.60 3.64} {3.58 3.62} {3.56 3.60}}
} -result 0

test reversed-one {a band above its lower code counts once} -body {
    vco::reversed_steps {{3.60 3.64} {3.61 3.65} {3.56 3.60}}
} -result 1

test coverage-ends {coverage spans the lowest and highest frequency} -body {
    vco::coverage {{3.70 3.75} {3.44 3.48} {3.58 3.63}}
} -result {3.44 3.75}

test touching-range {only bands reaching into the range are listed} -body {
    vco::bands_touching {{3.70 3.75} {3.60 3.66} {3.40 3.45} {3.30 3.35}} 3.45 3.62
} -result {1 2}

test gains-sign {gain keeps its sign and scales with the window} -body {
    set result [vco::gains {{3.500 3.536} {3.536 3.500}} 0.3 0.9]
    list [near [lindex $result 0] 0.06 1e-9] [near [lindex $result 1] -0.06 1e-9]
} -result {1 1}

test gains-window {an empty window is refused} -body {
    vco::gains {{3.5 3.6} {3.4 3.5}} 0.9 0.3
} -returnCodes error -match glob -result {*window*empty*}

# ---------------------------------------------------------------- tables

test table-run {a bench table gives a frequency and a mean} -body {
    set table [measure::read_table [file join $cases vco_run.dat]]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(outp)] n [dict get $table v(outn)] {expr {$p - $n}}]
    set edges [measure::crossings $times $difference 0 rise]
    list [near [measure::frequency $edges] 3.5e9 3.5e5] \
        [near [vco::cycle_mean $times [dict get $table v(outp)] $edges] 0.55 1e-3]
} -result {1 1}

test table-run-garbled {a truncated bench table is refused} -body {
    measure::read_table [file join $cases vco_run_truncated.dat]
} -returnCodes error -match glob -result {*values for 3 names*}

# ---------------------------------------------------------------- local gain

# Frequencies of f0 + k1 (v - 0.6) + k2 (v - 0.6)^2, whose centred
# difference is exactly k1 + 2 k2 (v - 0.6).
proc quadratic_points {voltages f0 k1 k2} {
    lmap voltage $voltages {
        list $voltage [expr {$f0 + $k1 * ($voltage - 0.6) + $k2 * ($voltage - 0.6) ** 2}]
    }
}

test local-known {centred differences give the known slope at each point} -body {
    set points [quadratic_points {0.25 0.35 0.55 0.65 0.85 0.95} 3.5e9 60e6 -50e6]
    lmap gain [vco::local_gains $points {0.3 0.6 0.9} 0.05] {format %.3f [expr {$gain / 1e6}]}
} -result {90.000 60.000 30.000}

test local-order {points may come in any order} -body {
    set points [quadratic_points {0.95 0.25 0.65 0.35 0.85 0.55} 3.5e9 60e6 -50e6]
    lmap gain [vco::local_gains $points {0.9 0.3 0.6} 0.05] {format %.3f [expr {$gain / 1e6}]}
} -result {30.000 90.000 60.000}

test local-sign {a falling band gives a negative gain} -body {
    set points [quadratic_points {0.55 0.65} 3.5e9 -40e6 0]
    format %.3f [expr {[vco::local_gains $points {0.6} 0.05] / 1e6}]
} -result -40.000

test local-edges {frequencies from sine edges give the known slope} -body {
    set points {}
    foreach voltage {0.55 0.65} frequency {3.497e9 3.503e9} {
        lassign [offset_sine $frequency 0 0.4 3e-9 2e-12] times values
        set edges [measure::crossings $times $values 0 rise]
        lappend points [list $voltage [measure::frequency $edges]]
    }
    near [expr {[vco::local_gains $points {0.6} 0.05] / 1e6}] 60.0 0.5
} -result 1

test local-window {the five window points at slow, vdd - 0.3 V included} -body {
    set voltages {}
    foreach centre {0.3 0.45 0.6 0.75 0.84} {
        lappend voltages [expr {$centre - 0.05}] [expr {$centre + 0.05}]
    }
    set points [quadratic_points $voltages 3.5e9 60e6 -50e6]
    lmap gain [vco::local_gains $points {0.3 0.45 0.6 0.75 0.84} 0.05] {format %.3f [expr {$gain / 1e6}]}
} -result {90.000 75.000 60.000 45.000 36.000}

test local-missing {a missing point is refused} -body {
    vco::local_gains {{0.25 3.49e9} {0.35 3.50e9} {0.55 3.51e9}} {0.3 0.6} 0.05
} -returnCodes error -match glob -result {*0 points at 0.65*}

test local-twice {two points at one voltage are refused} -body {
    vco::local_gains {{0.55 3.50e9} {0.55 3.51e9} {0.65 3.52e9}} {0.6} 0.05
} -returnCodes error -match glob -result {*2 points at 0.55*}

test local-garbled {a frequency that is text is refused} -body {
    vco::local_gains {{0.55 3.50e9} {0.65 nan}} {0.6} 0.05
} -returnCodes error -match glob -result {*not a frequency*}

test local-short {a point without its frequency is refused} -body {
    vco::local_gains {{0.55 3.50e9} {0.65}} {0.6} 0.05
} -returnCodes error -match glob -result {*not a voltage and a frequency*}

test local-half {a half step of zero is refused} -body {
    vco::local_gains {{0.6 3.50e9}} {0.6} 0
} -returnCodes error -match glob -result {*not a positive voltage*}

test ratio-worst {the worst ratio and its band are found in either order} -body {
    set first [vco::gain_ratio {{60 50 40} {70 70 35} {55 60 58}}]
    set second [vco::gain_ratio {{58 60 55} {35 70 70} {40 50 60}}]
    list [format "%.3f %d" {*}$first] [format "%.3f %d" {*}$second]
} -result {{2.000 1} {2.000 1}}

test ratio-flat {equal gains give a ratio of one} -body {
    format %.3f [lindex [vco::gain_ratio {{60 60 60}}] 0]
} -result 1.000

test ratio-negative {a negative local gain has no ratio} -body {
    vco::gain_ratio {{60 50 40} {60 -10 30}}
} -returnCodes error -match glob -result {*band 1 has local gain '-10'*}

test ratio-garbled {a gain that is text is refused} -body {
    vco::gain_ratio {{60 abc 40}}
} -returnCodes error -match glob -result {*not a positive gain*}

test ratio-empty {no band is refused} -body {
    vco::gain_ratio {}
} -returnCodes error -match glob -result {*no band*}

test ratio-single {a band with one gain is refused} -body {
    vco::gain_ratio {{60}}
} -returnCodes error -match glob -result {*at least two*}

# ---------------------------------------------------------------- pushing

test pushing-known {a known slope is read from the pair, in either order} -body {
    set down [list -0.06 [expr {3.5e9 - 0.06 * 1.5e6}]]
    set up [list 0.06 [expr {3.5e9 + 0.06 * 1.5e6}]]
    list [format %.3f [expr {[vco::pushing [list $down $up] 0.06] / 1e6}]] \
        [format %.3f [expr {[vco::pushing [list $up $down] 0.06] / 1e6}]]
} -result {1.500 1.500}

test pushing-sign {a frequency that falls with the supply gives a negative pushing} -body {
    format %.3f [expr {[vco::pushing {{-0.06 3.5001e9} {0.06 3.4999e9}} 0.06] / 1e6}]
} -result -1.667

test pushing-edges {frequencies from sine edges give the known pushing} -body {
    set points {}
    foreach shift {-0.06 0.06} frequency {3.4999e9 3.5001e9} {
        lassign [offset_sine $frequency 0 0.4 3e-9 1e-12] times values
        lappend points [list $shift [vco::group_frequency [measure::crossings $times $values 0 rise] 3]]
    }
    near [expr {[vco::pushing $points 0.06] / 1e6}] 1.667 0.05
} -result 1

test pushing-missing {a pair without its upper run is refused} -body {
    vco::pushing {{-0.06 3.5e9}} 0.06
} -returnCodes error -match glob -result {*1 pushing points*}

test pushing-mismatch {runs at another shift are refused} -body {
    vco::pushing {{-0.06 3.5e9} {0.03 3.5e9}} 0.06
} -returnCodes error -match glob -result {*0 points at 0.06*}

test pushing-garbled {a frequency that is text is refused} -body {
    vco::pushing {{-0.06 3.5e9} {0.06 abc}} 0.06
} -returnCodes error -match glob -result {*not a frequency*}

test pushing-shift {a shift of zero is refused} -body {
    vco::pushing {{0 3.5e9} {0 3.5e9}} 0
} -returnCodes error -match glob -result {*not a positive voltage*}

test worst-magnitude {the largest magnitude is found whatever its sign or place} -body {
    list [vco::worst_magnitude {0.4 -1.3 0.9}] [vco::worst_magnitude {0.9 -0.2 1.3}] \
        [vco::worst_magnitude {-1.3 0.4 0.9}]
} -result {1.3 1.3 1.3}

test worst-empty {no value is refused} -body {
    vco::worst_magnitude {}
} -returnCodes error -match glob -result {*no value*}

test worst-garbled {a value that is text is refused} -body {
    vco::worst_magnitude {0.4 nan}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
