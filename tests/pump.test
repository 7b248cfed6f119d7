# ----------------------------------------------------------------------------
# pump.test   known-answer tests of the pump bench figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib pump.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sine on a ramp, sampled at steps that alternate between short and long.
proc ramp_sine {frequency amplitude slope duration} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set time 0.0
    set short 1
    while {$time <= $duration} {
        lappend times $time
        lappend values [expr {0.6 + $slope * $time + $amplitude * sin(2 * $pi * $frequency * $time + 0.7)}]
        set time [expr {$time + ($short ? 7e-12 : 23e-12)}]
        set short [expr {!$short}]
    }
    return [list $times $values]
}

# Line through zero at crossing, sampled at the offsets.
proc line {offsets slope crossing} {
    lmap offset $offsets {expr {$slope * ($offset - $crossing)}}
}

# Impedance of R1 in series with C1, with C2 across both.
proc filter {frequency resistance series shunt} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set branch_real [expr {$resistance / ($resistance ** 2 + 1.0 / ($omega * $series) ** 2)}]
    set branch_imaginary [expr {(1.0 / ($omega * $series)) / ($resistance ** 2 + 1.0 / ($omega * $series) ** 2)}]
    set conductance $branch_real
    set susceptance [expr {$branch_imaginary + $omega * $shunt}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    return [list $frequency [expr {$conductance / $magnitude}] [expr {-$susceptance / $magnitude}]]
}

# ---------------------------------------------------------------- charge

test charges-constant {1 mA over two halves of 1 ns gives 0.5 pC each} -body {
    set result [pump::charges {0 0.3e-9 1e-9} {1e-3 1e-3 1e-3} {0 0.5e-9 1e-9}]
    list [near [lindex $result 0] 0.5e-12 1e-18] [near [lindex $result 1] 0.5e-12 1e-18]
} -result {1 1}

test charges-pulses {an up pulse and a down pulse keep their signs} -body {
    # 200 uA for 100 ps in the first interval, -100 uA for 100 ps in the second
    set times    {0 1e-9 1.001e-9 1.1e-9 1.101e-9 5e-9 5.001e-9 5.1e-9 5.101e-9 8e-9}
    set currents {0 0    200e-6   200e-6 0        0    -100e-6  -100e-6 0       0}
    lassign [pump::charges $times $currents {0 4e-9 8e-9}] first second
    list [near $first 2.0e-14 0.02e-14] [near $second -1.0e-14 0.01e-14]
} -result {1 1}

test charges-order {times out of order are refused} -body {
    pump::charges {0 2e-9 1e-9} {0 0 0} {0 1e-9}
} -returnCodes error -match glob -result {*not strictly rising*}

test charges-outside {a boundary beyond the waveform is refused} -body {
    pump::charges {0 1e-9} {0 0} {0 2e-9}
} -returnCodes error -match glob -result {*outside the waveform*}

test charges-garbled {a value that is no number is refused} -body {
    pump::charges {0 1e-9} {0 nan} {0 1e-9}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- balance

test fit-line {slope and intercept of an exact line} -body {
    lassign [pump::line_fit {-2 0 3} {-3 1 7}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test fit-single {one point gives no line} -body {
    pump::line_fit {1} {2}
} -returnCodes error -match glob -result {*give no line*}

test zero-negative {a crossing at -13 ps keeps its sign} -body {
    set offsets {-40e-12 -20e-12 0 20e-12 40e-12}
    near [pump::zero_crossing $offsets [line $offsets 2e-4 -13e-12]] -13e-12 1e-16
} -result 1

test zero-falling {a falling line crosses at the same offset} -body {
    set offsets {-40e-12 -20e-12 0 20e-12 40e-12}
    near [pump::zero_crossing $offsets [line $offsets -4e-4 27e-12]] 27e-12 1e-16
} -result 1

test zero-none {values of one sign have no crossing} -body {
    pump::zero_crossing {0 1 2} {1 2 3}
} -returnCodes error -match glob -result {*do not cross zero*}

test zero-twice {two crossings are refused} -body {
    pump::zero_crossing {0 1 2 3} {-1 1 -1 -2}
} -returnCodes error -match glob -result {*cross zero 2 times*}

test zero-order {offsets out of order are refused} -body {
    pump::zero_crossing {0 2 1} {-1 1 2}
} -returnCodes error -match glob -result {*not strictly rising*}

test zero-length {offsets and values of unequal length are refused} -body {
    pump::zero_crossing {0 1 2} {-1 1}
} -returnCodes error -match glob -result {*3 offsets for 2 values*}

# ---------------------------------------------------------------- sampler

test flip-falling {a decision that falls from 1 to 0} -body {
    pump::flip_offset {-40 -30 -20 -10 0} {1 1 1 0 0}
} -result {-15.0 1}

test flip-rising {a decision that rises from 0 to 1} -body {
    pump::flip_offset {-40 -30 -20 -10 0} {0 1 1 1 1}
} -result {-35.0 0}

test flip-none {a decision that never changes is refused} -body {
    pump::flip_offset {0 1 2} {1 1 1}
} -returnCodes error -match glob -result {*does not change*}

test flip-twice {a decision that changes twice is refused} -body {
    pump::flip_offset {0 1 2 3} {1 0 1 1}
} -returnCodes error -match glob -result {*changes 2 times*}

test flip-garbled {a decision other than 0 or 1 is refused} -body {
    pump::flip_offset {0 1 2} {1 0.5 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

# ---------------------------------------------------------------- bisection

test halve-early {an early decision at the middle keeps the upper half} -body {
    lassign [pump::halve -120e-12 120e-12 1] low high
    list [near $low 0 1e-18] [near $high 120e-12 1e-18]
} -result {1 1}

test halve-late {a late decision at the middle keeps the lower half} -body {
    lassign [pump::halve -120e-12 120e-12 0] low high
    list [near $low -120e-12 1e-18] [near $high 0 1e-18]
} -result {1 1}

test halve-converges {eleven halvings put a step at -13.7 ps within 0.12 ps} -body {
    set low -120e-12
    set high 120e-12
    for {set k 0} {$k < 11} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [pump::halve $low $high [expr {$middle < -13.7e-12 ? 1 : 0}]] low high
    }
    list [near [expr {0.5 * ($low + $high)}] -13.7e-12 0.06e-12] [near [expr {$high - $low}] 0.117e-12 0.001e-12]
} -result {1 1}

test halve-empty {an empty bracket is refused} -body {
    pump::halve 5 5 1
} -returnCodes error -match glob -result {*is empty*}

test halve-garbled {a decision other than 0 or 1 is refused} -body {
    pump::halve 0 1 0.4
} -returnCodes error -match glob -result {*not 0 or 1*}

# ---------------------------------------------------------------- trim

test nearest-between {a target between codes 7 and 8 goes to the nearer} -body {
    list [pump::nearest_code {0 -30 7 -3 8 1 15 30} -1.5] [pump::nearest_code {0 -30 7 -3 8 1 15 30} 0.5]
} -result {7 8}

test nearest-interpolated {a target inside a wide gap is interpolated} -body {
    pump::nearest_code {0 -30 7 -2 8 2 15 30} 18
} -result 12

test nearest-ends {a target past either end takes that end} -body {
    list [pump::nearest_code {0 -30 15 30} -50] [pump::nearest_code {0 -30 15 30} 50]
} -result {0 15}

test nearest-five-bit {an interpolated code is held to 31 unless another top is given} -body {
    list [pump::nearest_code {0 -45 31 48} 0] [pump::nearest_code {0 -45 31 48} 60] \
        [pump::nearest_code {0 -45 31 48} 40] [pump::nearest_code {0 -45 31 48} 40 15]
} -result {15 31 28 15}

test nearest-falling {decision points that fall with the code are refused} -body {
    pump::nearest_code {0 30 15 -30} 0
} -returnCodes error -match glob -result {*not strictly rising*}

test nearest-single {one code gives no line} -body {
    pump::nearest_code {0 1} 0
} -returnCodes error -match glob -result {*give no line*}

# Decision points 4 ps a code from -30 ps, with 0.4 ps of hysteresis at
# code 7 and -0.8 ps at code 8.
proc trim_case {} {
    set early [dict create]
    set late [dict create]
    foreach code {0 6 7 8 15} {
        set centre [expr {-30e-12 + 4e-12 * $code}]
        set width [expr {$code == 7 ? 0.4e-12 : $code == 8 ? -0.8e-12 : 0.0}]
        dict set early $code [expr {$centre + $width / 2}]
        dict set late $code [expr {$centre - $width / 2}]
    }
    list $early $late
}

test trim-figures {span, step, nearest code and distance of a known trim} -body {
    lassign [trim_case] early late
    set trim [pump::trim_figures $early $late -3e-12]
    list [near [dict get $trim span] 60e-12 1e-16] [near [dict get $trim step] 4e-12 1e-16] \
        [dict get $trim nearest] [near [dict get $trim distance] 1e-12 1e-16] \
        [near [dict get $trim hysteresis] -0.8e-12 1e-16]
} -result {1 1 7 1 1}

test trim-hysteresis-order {the worst hysteresis is found in either order of the codes} -body {
    lassign [trim_case] early late
    set first [dict get [pump::trim_figures $early $late 0] hysteresis]
    set reversed_early [dict create]
    set reversed_late [dict create]
    foreach code [lreverse [dict keys $early]] {
        dict set reversed_early $code [dict get $early $code]
        dict set reversed_late $code [dict get $late $code]
    }
    dict set reversed_early 8 [expr {[dict get $reversed_early 8] + 1.0e-12}]
    dict set reversed_late 8 [expr {[dict get $reversed_late 8] - 1.0e-12}]
    set second [dict get [pump::trim_figures $reversed_early $reversed_late 0] hysteresis]
    list [near $first -0.8e-12 1e-16] [near $second 1.2e-12 1e-16]
} -result {1 1}

test trim-step-carry {a large step at the carry from 7 to 8 is the step} -body {
    lassign [trim_case] early late
    dict set early 8 [expr {[dict get $early 8] + 5e-12}]
    dict set late 8 [expr {[dict get $late 8] + 5e-12}]
    near [dict get [pump::trim_figures $early $late 0] step] 9e-12 1e-16
} -result 1

test trim-not-monotonic {a trim whose decision falls at a code is refused} -body {
    lassign [trim_case] early late
    dict set early 8 -10e-12
    dict set late 8 -10e-12
    pump::trim_figures $early $late 0
} -returnCodes error -match glob -result {*not strictly rising*}

# Decision points 3 ps a code from -45 ps at the five-bit trim's ends and
# middle, with the balance at 2 ps.
proc reach_case {} {
    set points [dict create]
    foreach code {0 15 16 31} {
        dict set points $code [expr {-45e-12 + 3e-12 * $code}]
    }
    return $points
}

test trim-reach {reach below and above the balance of a known trim} -body {
    set points [reach_case]
    set trim [pump::trim_figures $points $points 2e-12]
    list [near [dict get $trim low] 47e-12 1e-16] [near [dict get $trim high] 46e-12 1e-16] \
        [near [dict get $trim span] 93e-12 1e-16] [dict get $trim nearest]
} -result {1 1 1 16}

test trim-reach-beyond {a balance beyond an end gives a negative reach on that side only} -body {
    set points [reach_case]
    set below [pump::trim_figures $points $points -50e-12]
    set above [pump::trim_figures $points $points 60e-12]
    list [near [dict get $below low] -5e-12 1e-16] [near [dict get $below high] 98e-12 1e-16] \
        [near [dict get $above low] 105e-12 1e-16] [near [dict get $above high] -12e-12 1e-16]
} -result {1 1 1 1}

test trim-reach-garbled {a balance that is no number is refused} -body {
    set points [reach_case]
    pump::trim_figures $points $points 2e-12x
} -returnCodes error -match glob -result {*target '2e-12x' is not a number*}

test trim-sides {codes missing from one side are refused} -body {
    pump::trim_figures {0 -1e-12 15 1e-12} {0 -1e-12} 0
} -returnCodes error -match glob -result {*codes approached from each side differ*}

test trim-garbled {a decision point that is no number is refused} -body {
    pump::trim_figures {0 x 15 1e-12} {0 0 15 1e-12} 0
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- currents

test mean-current {200 uA over 1 ns inside a 2 ns window averages 100 uA} -body {
    set times    {0 1e-9 1.001e-9 2e-9 2.001e-9 4e-9}
    set currents {0 0    200e-6   200e-6 0      0}
    near [pump::mean_current $times $currents 0.5e-9 2.5e-9] 100e-6 0.2e-6
} -result 1

test mean-empty {an empty window is refused} -body {
    pump::mean_current {0 1} {0 0} 0.5 0.5
} -returnCodes error -match glob -result {*is empty*}

test mismatch-sign {up 210 uA against 190 uA is +10 %, and the reverse -10 %} -body {
    list [near [pump::current_mismatch {{210e-6 190e-6}}] 10.0 1e-9] \
        [near [pump::current_mismatch {{190e-6 210e-6}}] -10.0 1e-9]
} -result {1 1}

test mismatch-worst {the largest mismatch is taken in either order} -body {
    list [near [pump::current_mismatch {{201e-6 199e-6} {190e-6 210e-6}}] -10.0 1e-9] \
        [near [pump::current_mismatch {{190e-6 210e-6} {201e-6 199e-6}}] -10.0 1e-9]
} -result {1 1}

test mismatch-reversed {a current that flows the wrong way is refused} -body {
    pump::current_mismatch {{200e-6 -5e-6}}
} -returnCodes error -match glob -result {*must both be positive*}

test mismatch-garbled {a pair with one current is refused} -body {
    pump::current_mismatch {{200e-6}}
} -returnCodes error -match glob -result {*not an up and a down current*}

test levels-typical {a 1.2 V supply puts the top at 0.9 V} -body {
    set levels [pump::tune_levels 1.2]
    list [lindex $levels 0] [lindex $levels 2] [lindex $levels 4] \
        [near [lindex $levels 1] 0.3 1e-12] [near [lindex $levels 3] 0.6 1e-12] [near [lindex $levels 5] 0.9 1e-12]
} -result {0v3 0v6 top 1 1 1}

test levels-slow {a 1.14 V supply puts the top at 0.84 V} -body {
    near [lindex [pump::tune_levels 1.14] 5] 0.84 1e-12
} -result 1

test levels-narrow {a supply that leaves no window above 0.6 V is refused} -body {
    pump::tune_levels 0.85
} -returnCodes error -match glob -result {*no window above 0.6 V*}

test levels-garbled {a supply that is no number is refused} -body {
    pump::tune_levels {}
} -returnCodes error -match glob -result {*is not a number*}

# Current into vtune held, sampled every 10 ps over 20 ns: an idle leak,
# both switches from both for 2 ns, dn alone from down for 2 ns.
proc switched {leak up down {both 5e-9} {alone 15e-9}} {
    set times {}
    set flows {}
    for {set k 0} {$k <= 2000} {incr k} {
        set time [expr {$k * 10e-12}]
        set flow $leak
        if {$time >= $both && $time < $both + 2e-9} {
            set flow [expr {$flow + $up - $down}]
        }
        if {$time >= $alone && $time < $alone + 2e-9} {
            set flow [expr {$flow - $down}]
        }
        lappend times $time
        lappend flows $flow
    }
    return [list $times $flows]
}

test switched-known {up 206 uA and dn 194 uA read back over a 3 uA leak} -body {
    lassign [switched 3e-6 206e-6 194e-6] times flows
    lassign [pump::switched_currents $times $flows 5e-9 15e-9] up down
    list [near $up 206e-6 0.05e-6] [near $down 194e-6 0.05e-6]
} -result {1 1}

test switched-order {dn above up reads back in its place} -body {
    lassign [switched -3e-6 194e-6 206e-6] times flows
    lassign [pump::switched_currents $times $flows 5e-9 15e-9] up down
    list [near $up 194e-6 0.05e-6] [near $down 206e-6 0.05e-6]
} -result {1 1}

test switched-reversed {a pump that sources on dn is refused} -body {
    lassign [switched 0 200e-6 -200e-6] times flows
    pump::switched_currents $times $flows 5e-9 15e-9
} -returnCodes error -match glob -result {*up gives*}

test switched-short {a waveform that ends inside the dn pulse is refused} -body {
    lassign [switched 0 200e-6 200e-6] times flows
    pump::switched_currents [lrange $times 0 1550] [lrange $flows 0 1550] 5e-9 15e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test switched-garbled {a value that is no number is refused} -body {
    lassign [switched 0 200e-6 200e-6] times flows
    pump::switched_currents $times [lreplace $flows 700 700 nan] 5e-9 15e-9
} -returnCodes error -match glob -result {*not a number*}

test switched-table {a run's table with a garbled row is refused} -body {
    source [file join [file dirname [info script]] .. lib measure.tcl]
    measure::read_table [file join $cases pump_currents_garbled.dat]
} -returnCodes error -match glob -result {*row 4*}

# ---------------------------------------------------------------- spur

test tone-ramp {2 mV at 125 MHz on a 1 V/us ramp reads back within 1 %} -body {
    lassign [ramp_sine 125e6 2e-3 1e6 40e-9] times values
    near [pump::tone $times $values 125e6 5e-9 4] 2e-3 2e-5
} -result 1

test tone-double {twice the amplitude reads twice} -body {
    lassign [ramp_sine 125e6 4e-3 1e6 40e-9] times values
    near [pump::tone $times $values 125e6 5e-9 4] 4e-3 4e-5
} -result 1

test tone-harmonic {a tone at twice the frequency stays out} -body {
    lassign [ramp_sine 250e6 5e-3 1e6 40e-9] times values
    expr {[pump::tone $times $values 125e6 5e-9 4] < 5e-5}
} -result 1

test tone-outside {cycles beyond the waveform are refused} -body {
    lassign [ramp_sine 125e6 2e-3 1e6 20e-9] times values
    pump::tone $times $values 125e6 5e-9 4
} -returnCodes error -match glob -result {*outside the waveform*}

test tone-single {a single cycle cannot hold a drift} -body {
    lassign [ramp_sine 125e6 2e-3 1e6 20e-9] times values
    pump::tone $times $values 125e6 5e-9 1
} -returnCodes error -match glob -result {*two whole cycles*}

test tone-sparse {too few samples are refused} -body {
    pump::tone {0 10e-9 20e-9 30e-9 40e-9} {0 0 0 0 0} 125e6 5e-9 2
} -returnCodes error -match glob -result {*too few*}

test spur-known {60 MHz/V and 33.4 mV at 125 MHz give -41.9 dBc} -body {
    near [pump::spur_dbc 60e6 33.4e-3 125e6] -41.92 0.01
} -result 1

test spur-double {twice the ripple adds 6 dB} -body {
    set one [pump::spur_dbc 60e6 1e-3 125e6]
    set two [pump::spur_dbc 60e6 2e-3 125e6]
    near [expr {$two - $one}] 6.02 0.01
} -result 1

test spur-zero {a ripple of zero has no spur in dB} -body {
    pump::spur_dbc 60e6 0 125e6
} -returnCodes error -match glob -result {*positive number*}

# ---------------------------------------------------------------- filter

test filter-known {22 kOhm, 18 pF and 0.9 pF are read back} -body {
    lassign [pump::series_rc {*}[filter 200e3 22e3 18e-12 0.9e-12] {*}[filter 5e6 22e3 18e-12 0.9e-12]] \
        resistance series shunt
    list [near $resistance 22e3 1] [near $series 18e-12 1e-15] [near $shunt 0.9e-12 1e-16]
} -result {1 1 1}

test filter-double {twice the resistor reads twice} -body {
    lassign [pump::series_rc {*}[filter 200e3 44e3 18e-12 0.9e-12] {*}[filter 5e6 44e3 18e-12 0.9e-12]] \
        resistance
    near $resistance 44e3 2
} -result 1

test filter-frequencies {one frequency twice is refused} -body {
    pump::series_rc 1e6 100 -100 1e6 100 -100
} -returnCodes error -match glob -result {*must be positive and differ*}

test filter-capacitor {a pure capacitor is refused} -body {
    pump::series_rc 1e6 0 -1000 2e6 0 -500
} -returnCodes error -match glob -result {*no resistive part*}

# ---------------------------------------------------------------- CPU time

test cpu-good {user and system seconds are added} -body {
    pump::read_cpu [file join $cases pump_time_good.txt]
} -result 1.75

test cpu-garbled {a line without two numbers is refused} -body {
    pump::read_cpu [file join $cases pump_time_garbled.txt]
} -returnCodes error -match glob -result {*not user and system seconds*}

test cpu-missing {a missing file is refused} -body {
    pump::read_cpu [file join $cases no_such_time.txt]
} -returnCodes error -match glob -result {*no timing*}

cleanupTests
