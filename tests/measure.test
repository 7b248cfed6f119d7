# ----------------------------------------------------------------------------
# measure.test   known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib measure.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

proc sine {frequency phase_deg duration step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $duration} {incr n} {
        set time [expr {$n * $step}]
        lappend times $time
        lappend values [expr {sin(2 * $pi * $frequency * $time + $phase_deg * $pi / 180)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- edges

test crossings-rise {rising edges of a sine sit at whole periods} -body {
    lassign [sine 1e9 0 5.2e-9 1e-12] times values
    set edges [measure::crossings $times $values 0 rise]
    list [llength $edges] [near [lindex $edges 0] 1e-9 1e-13] [near [lindex $edges 1] 2e-9 1e-13]
} -result {5 1 1}

test crossings-fall {falling edges sit half a period later} -body {
    lassign [sine 1e9 0 5.2e-9 1e-12] times values
    set edges [measure::crossings $times $values 0 fall]
    near [lindex $edges 0] 0.5e-9 1e-13
} -result 1

test crossings-both {both directions give twice the edges} -body {
    lassign [sine 1e9 0 4.7e-9 1e-12] times values
    llength [measure::crossings $times $values 0 both]
} -result 9

test crossings-level {a raised level moves the rising edge later} -body {
    set edges [measure::crossings {0 1 2} {0 1 2} 0.25 rise]
    near [lindex $edges 0] 0.25 1e-12
} -result 1

test crossings-direction {an unknown direction is refused} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*not rise, fall or both*}

test crossings-length {times and values of unequal length are refused} -body {
    measure::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 times for 2 values*}

test frequency-sine {frequency of a 3.5 GHz sine within 0.01 %} -body {
    lassign [sine 3.5e9 30 3e-9 0.5e-12] times values
    set edges [measure::crossings $times $values 0 rise]
    near [measure::frequency $edges] 3.5e9 3.5e5
} -result 1

test frequency-few {a single edge gives no frequency} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*give no frequency*}

test frequency-order {edges out of order are refused} -body {
    measure::frequency {2e-9 1e-9}
} -returnCodes error -match glob -result {*not in time order*}

test periods-values {periods of uneven edges} -body {
    measure::periods {0 1 3 6}
} -result {1 2 3}

test nearest-after {first edge at or after a time} -body {
    measure::nearest_after {1 2 3} 1.5
} -result 2

test nearest-after-none {no edge after the last} -body {
    measure::nearest_after {1 2 3} 3.5
} -returnCodes error -match glob -result {*no edge after*}

# ---------------------------------------------------------------- phase

test phase-quadrature {a sine 90 degrees behind crosses a quarter period later} -body {
    lassign [sine 6e8 0 8e-9 1e-12] times reference
    lassign [sine 6e8 -90 8e-9 1e-12] times lagging
    set a [measure::crossings $times $reference 0 rise]
    set b [measure::crossings $times $lagging 0 rise]
    near [lindex [measure::phase_deg $a $b] 0] 90 0.01
} -result 1

test phase-swapped {swapping the signals gives 270, not 90} -body {
    lassign [sine 6e8 0 8e-9 1e-12] times reference
    lassign [sine 6e8 -90 8e-9 1e-12] times lagging
    set a [measure::crossings $times $reference 0 rise]
    set b [measure::crossings $times $lagging 0 rise]
    near [lindex [measure::phase_deg $b $a] 0] 270 0.01
} -result 1

test phase-none {edges of b outside every period of a are an error} -body {
    measure::phase_deg {0 1} {5 6}
} -returnCodes error -match glob -result {*no edge of b*}

# ---------------------------------------------------------------- statistics

test worst-order {worst keeps its sign in either order} -body {
    list [measure::worst {3 -7 5}] [measure::worst {5 -7 3}] [measure::worst {-2 4}] [measure::worst {4 -2}]
} -result {-7 -7 4 4}

test worst-empty {no values is an error} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

test spread-order {spread is the same in either order} -body {
    list [measure::spread {1 4 2}] [measure::spread {4 2 1}]
} -result {3 3}

# ---------------------------------------------------------------- tables

test table-read {a wrdata table with a header reads by name} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    list [dict keys $table] [expr {[lindex [dict get $table v(outp)] 2] + 0.0}]
} -result {{time v(outp) v(outn)} 0.3}

test table-missing {a missing table is an error} -body {
    measure::read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*no table at*}

test table-garbled {a row with text in place of a number is an error} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a row with a value missing is an error} -body {
    measure::read_table [file join $cases table_short_row.dat]
} -returnCodes error -match glob -result {*2 values for 3 names*}

test table-repeated-name {a table that names a vector twice is an error} -body {
    measure::read_table [file join $cases table_repeated.dat]
} -returnCodes error -match glob -result {*names v(outp) twice*}

test line-departure-straight {values on a line depart by nothing} -body {
    expr {abs([measure::line_departure {1.0 3.0 5.0 7.0}]) < 1e-12}
} -result 1

test line-departure-sign {a late and an early middle value keep their signs} -body {
    list [measure::line_departure {0.0 1.5 2.0 3.0}] [measure::line_departure {0.0 0.5 2.0 3.0}]
} -result {0.5 -0.5}

test line-departure-worst {the larger departure wins in either order} -body {
    list [format %.3f [measure::line_departure {0.0 1.2 1.7 3.0}]] \
        [format %.3f [measure::line_departure {0.0 0.8 2.3 3.0}]]
} -result {-0.300 0.300}

test line-departure-short {one value draws no line} -body {
    measure::line_departure {1.0}
} -returnCodes error -match glob -result {*fewer than two values*}

test cosim-image-link {the image is linked into a folder named in capitals} -body {
    set folder [makeDirectory Cosim_Run]
    set image [makeFile "image" synth_ctrl.vvp]
    set name [measure::cosim_image $folder $image]
    set channel [open [file join $folder $name] r]
    set text [string trim [read $channel]]
    close $channel
    removeDirectory Cosim_Run
    list $name $text
} -result {synth_ctrl.vvp image}

test cosim-image-capitals {an image named in capitals cannot be named in a deck} -body {
    measure::cosim_image [temporaryDirectory] [makeFile "image" Synth.vvp]
} -returnCodes error -match glob -result {*must be named in lower case*}

cleanupTests
