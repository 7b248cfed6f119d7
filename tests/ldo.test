# ----------------------------------------------------------------------------
# ldo.test   known-answer tests of the regulator figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib ldo.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc decades {low high points} {
    set result {}
    for {set k 0} {$k <= $points} {incr k} {
        lappend result [expr {$low * ($high / double($low)) ** ($k / double($points))}]
    }
    return $result
}

# Loop gain a0 / ((1 + s/p1)(1 + s/p2)) in dB and degrees.
proc two_pole {frequencies a0 f1 f2} {
    set gain {}
    set phase {}
    foreach f $frequencies {
        set x1 [expr {$f / $f1}]
        set x2 [expr {$f / $f2}]
        lappend gain [expr {20 * log10($a0 / sqrt((1 + $x1 * $x1) * (1 + $x2 * $x2)))}]
        lappend phase [expr {-(atan($x1) + atan($x2)) * 180 / acos(-1)}]
    }
    return [list $gain $phase]
}

# Unity-gain frequency and margin of two_pole, solved in closed form.
proc two_pole_answer {a0 f1 f2} {
    set b [expr {$f1 * $f1 + $f2 * $f2}]
    set c [expr {(1 - $a0 * $a0) * $f1 * $f1 * $f2 * $f2}]
    set unity [expr {sqrt((-$b + sqrt($b * $b - 4 * $c)) / 2)}]
    set margin [expr {180 - (atan($unity / $f1) + atan($unity / $f2)) * 180 / acos(-1)}]
    return [list $unity $margin]
}

# ---------------------------------------------------------------- rejection

test rejection-corner {a first-order low-pass rejects 3.01 dB at its corner} -body {
    set table [measure::read_table [file join $cases ldo_lowpass.dat]]
    set rejection [ldo::rejection_db [ldo::column $table frequency] [ldo::column $table m] 1e6]
    near $rejection 3.0103 0.03
} -result 1

test rejection-decade {and 20.04 dB a decade above} -body {
    set table [measure::read_table [file join $cases ldo_lowpass.dat]]
    set rejection [ldo::rejection_db [ldo::column $table frequency] [ldo::column $table m] 1e7]
    near $rejection 20.043 0.2
} -result 1

test rejection-between {mid-decade between 20 and 40 dB gives 30 dB} -body {
    set rejection [ldo::rejection_db {1e6 1e7} {0.1 0.01} 3.16227766e6]
    near $rejection 30.0 0.3
} -result 1

test rejection-half {a magnitude of one half is 6.02 dB, not 3 or 12} -body {
    near [ldo::rejection_db {1e5 1e8} {0.5 0.5} 2e6] 6.0206 0.06
} -result 1

test worst-falling {worst rejection of a falling curve is at the top of the band} -body {
    set worst [ldo::worst_rejection_db {1e5 1e6 1e7 1e8} {0.01 0.02 0.1 0.3} 5e5 2e6]
    set expected [ldo::rejection_db {1e5 1e6 1e7 1e8} {0.01 0.02 0.1 0.3} 2e6]
    near $worst $expected 1e-9
} -result 1

test worst-rising {and of a rising curve at the bottom} -body {
    set worst [ldo::worst_rejection_db {1e5 1e6 1e7 1e8} {0.3 0.1 0.02 0.01} 5e5 2e6]
    set expected [ldo::rejection_db {1e5 1e6 1e7 1e8} {0.3 0.1 0.02 0.01} 5e5]
    near $worst $expected 1e-9
} -result 1

test worst-inside {a dip inside the band is found} -body {
    near [ldo::worst_rejection_db {1e5 1e6 1e7 1e8} {0.01 0.2 0.02 0.01} 5e5 2e7] 13.979 0.14
} -result 1

# ---------------------------------------------------------------- bands

test band-lowpass {a low-pass is worst at the bottom of each band} -body {
    set table [measure::read_table [file join $cases ldo_lowpass.dat]]
    set bands [ldo::band_rejection [ldo::column $table frequency] [ldo::column $table m] 0.5e6 {2e6 43 10e6 20}]
    lassign [lindex $bands 0] low0 high0 worst0 required0
    lassign [lindex $bands 1] low1 high1 worst1 required1
    list [llength $bands] $low0 $high0 [near $worst0 0.969 0.05] $required0 \
        $low1 $high1 [near $worst1 6.99 0.1] $required1
} -result {2 0.5e6 2e6 1 43 2e6 10e6 1 20}

test band-rising {a rising magnitude is worst at the top of each band} -body {
    set bands [ldo::band_rejection {1e5 1e6 1e7 1e8} {0.001 0.01 0.1 1.0} 0.5e6 {2e6 43 10e6 20}]
    list [near [lindex $bands 0 2] 33.98 0.01] [near [lindex $bands 1 2] 20.0 0.01]
} -result {1 1}

test band-dip {a dip counts only in the band that holds it} -body {
    set frequencies {1e5 1e6 3e6 5e6 1e7 2e7}
    set magnitudes {0.001 0.001 0.001 0.1 0.001 0.001}
    set bands [ldo::band_rejection $frequencies $magnitudes 0.5e6 {2e6 43 10e6 20}]
    list [near [lindex $bands 0 2] 60.0 0.01] [near [lindex $bands 1 2] 20.0 0.01]
} -result {1 1}

test band-single {one band spans the whole sweep} -body {
    set bands [ldo::band_rejection {1e5 1e6 1e7 1e8} {0.01 0.02 0.1 0.3} 0.5e6 {20e6 23}]
    list [llength $bands] [lrange [lindex $bands 0] 0 1] [lindex $bands 0 3]
} -result {1 {0.5e6 20e6} 23}

test band-odd {a limit list that is not pairs fails} -body {
    ldo::band_rejection {1e5 1e8} {0.1 0.1} 0.5e6 {2e6 43 10e6}
} -returnCodes error -match glob -result {*not pairs*}

test band-empty {an empty limit list fails} -body {
    ldo::band_rejection {1e5 1e8} {0.1 0.1} 0.5e6 {}
} -returnCodes error -match glob -result {*not pairs*}

test band-garbled {a limit that is not a number fails} -body {
    ldo::band_rejection {1e5 1e8} {0.1 0.1} 0.5e6 {2e6 forty}
} -returnCodes error -match glob -result {*'forty' is not a number*}

test band-order {band edges that do not rise fail} -body {
    ldo::band_rejection {1e5 1e8} {0.1 0.1} 0.5e6 {10e6 20 2e6 43}
} -returnCodes error -match glob -result {*2e6 Hz does not rise above 10e6 Hz*}

test band-outside {a band beyond the sweep fails} -body {
    ldo::band_rejection {1e5 1e7} {0.1 0.1} 0.5e6 {20e6 23}
} -returnCodes error -match glob -result {*outside*}

# ---------------------------------------------------------------- impedance

# |Z| of a parallel RLC, 10 Ohm at 10 MHz with Q = 2, on a log axis.
proc resonance {frequencies} {
    set result {}
    foreach f $frequencies {
        set x [expr {2.0 * ($f / 1e7 - 1e7 / $f)}]
        lappend result [expr {10.0 / sqrt(1 + $x * $x)}]
    }
    return $result
}

test peak-resonance {a 10 Ohm resonance at 10 MHz is found} -body {
    set frequencies [decades 1e5 1e9 400]
    lassign [ldo::peak $frequencies [resonance $frequencies]] frequency value
    list [near $frequency 1e7 [expr {0.03e7}]] [near $value 10.0 0.01]
} -result {1 1}

test peak-order {the larger of two values wins in either order} -body {
    list [ldo::peak {1e6 1e7} {2.0 5.0}] [ldo::peak {1e6 1e7} {5.0 2.0}]
} -result {{1e7 5.0} {1e6 5.0}}

test peak-garbled {a value that is not a number fails} -body {
    ldo::peak {1e6 1e7} {2.0 nan}
} -returnCodes error -match glob -result {*not a number*}

test peak-length {unequal lists fail} -body {
    ldo::peak {1e6 1e7 1e8} {2.0 5.0}
} -returnCodes error -match glob -result {*3 frequencies for 2 values*}

# ---------------------------------------------------------------- loop

test margin-two-pole {unity-gain frequency and margin of a two-pole loop} -body {
    set frequencies [decades 1e3 1e10 700]
    lassign [two_pole $frequencies 1000 1e5 1e8] gain phase
    lassign [ldo::loop_margin $frequencies $gain $phase] unity margin
    lassign [two_pole_answer 1000 1e5 1e8] unity_expected margin_expected
    list [near $unity $unity_expected [expr {0.01 * $unity_expected}]] \
         [near $margin $margin_expected [expr {0.01 * $margin_expected}]]
} -result {1 1}

test margin-low {a second pole near crossover leaves a small margin} -body {
    set frequencies [decades 1e3 1e10 700]
    lassign [two_pole $frequencies 1000 1e5 1e7] gain phase
    lassign [ldo::loop_margin $frequencies $gain $phase] unity margin
    lassign [two_pole_answer 1000 1e5 1e7] unity_expected margin_expected
    list [near $unity $unity_expected [expr {0.01 * $unity_expected}]] \
         [near $margin $margin_expected [expr {0.01 * $margin_expected}]] [expr {$margin < 60}]
} -result {1 1 1}

test margin-inverted {a gain that rises through 0 dB is refused} -body {
    ldo::loop_margin {1e3 1e6 1e9} {-10 0.5 20} {0 -45 -90}
} -returnCodes error -match glob -result {*no crossover*}

test margin-no-crossing {a gain that stays above 0 dB is refused} -body {
    ldo::loop_margin {1e3 1e6 1e9} {60 40 20} {0 -45 -90}
} -returnCodes error -match glob -result {*never falls*}

test worst-margin-order {the smallest margin is found in either order} -body {
    list [ldo::worst_margin {{vddt at 1 mA} 62.5 {vddl at 10 mA} 44.0 {vddt at 10 mA} 51.0}] \
         [ldo::worst_margin {{vddt at 10 mA} 51.0 {vddl at 10 mA} 44.0 {vddt at 1 mA} 62.5}]
} -result {{{vddl at 10 mA} 44.0} {{vddl at 10 mA} 44.0}}

test worst-margin-negative {a negative margin is the worst} -body {
    ldo::worst_margin {a 12.0 b -3.5 c 0.0}
} -result {b -3.5}

test worst-margin-empty {no margin fails} -body {
    ldo::worst_margin {}
} -returnCodes error -match glob -result {*no margin*}

test worst-margin-garbled {a margin that is not a number fails} -body {
    ldo::worst_margin {a 50.0 b nan}
} -returnCodes error -match glob -result {*margin 'nan' of b*}

# ---------------------------------------------------------------- logs

proc log_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test log-resolved {a singular matrix that gmin stepping resolves passes} -body {
    ldo::log_fault [log_text ldo_log_resolved.txt]
} -result {}

test log-source {a failed gmin stepping that source stepping resolves passes} -body {
    ldo::log_fault [log_text ldo_log_source.txt]
} -result {}

test log-unresolved {a singular matrix left unresolved fails} -body {
    ldo::log_fault [log_text ldo_log_unresolved.txt]
} -match glob -result {'stepping failed' on line 4, not resolved*}

test log-aborted {an aborted operating point fails} -body {
    ldo::log_fault [log_text ldo_log_aborted.txt]
} -match glob -result {'iteration limit' on line 5}

test log-timestep {a transient that stops on its time step fails} -body {
    ldo::log_fault "tran started\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07\n"
} -result {'timestep too small' on line 2}

test log-empty {an empty log fails} -body {
    ldo::log_fault "  \n"
} -result {empty log}

# ---------------------------------------------------------------- limits

test within-edges {3 % of 1.00 V accepts 0.975 and 1.029, refuses 0.969 and 1.031} -body {
    list [ldo::within 0.975 1.0 3] [ldo::within 1.029 1.0 3] [ldo::within 0.969 1.0 3] [ldo::within 1.031 1.0 3]
} -result {1 1 0 0}

# ---------------------------------------------------------------- bad input

test column-missing {a table without the magnitude column fails} -body {
    set table [measure::read_table [file join $cases ldo_no_magnitude.dat]]
    ldo::column $table m
} -returnCodes error -match glob -result {*no column 'm'*}

test table-garbled {a garbled table fails to read} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test frequency-outside {a frequency outside the table fails} -body {
    ldo::rejection_db {1e5 1e6} {0.1 0.01} 2e7
} -returnCodes error -match glob -result {*outside*}

test frequency-order {frequencies that do not rise fail} -body {
    ldo::rejection_db {1e5 1e7 1e6} {0.1 0.01 0.02} 2e6
} -returnCodes error -match glob -result {*do not rise*}

test length-mismatch {unequal lists fail} -body {
    ldo::rejection_db {1e5 1e6 1e7} {0.1 0.01} 2e6
} -returnCodes error -match glob -result {*3 frequencies for 2 values*}

test magnitude-zero {a zero magnitude fails instead of giving infinite rejection} -body {
    ldo::rejection_db {1e5 1e6} {0 0} 2e5
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
