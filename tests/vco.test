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

cleanupTests
