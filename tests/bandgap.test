# ----------------------------------------------------------------------------
# bandgap.test   known-answer tests of the bandgap start-up figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib bandgap.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The case holds vbg = 0.6 (1 - exp(-(t - 5 us) / 10 us)) from 5 us on, a
# rail ramped from 1 us to 11 us, kick following the rail from 4 to 7 us and
# again from 8 to 8.5 us, one 0.05 V blip on kick at 1.5 us, and an injector
# current of 2 uA while kick is high, 5 nA after it and -8 nA at 100 us.
proc start_case {} {
    measure::read_table [file join $::cases bandgap_start.dat]
}

# ---------------------------------------------------------------- settling

test settle-exponential {a 10 us exponential settles to 1 % in 10 us ln 100 after its start} -body {
    set table [start_case]
    set settle [bandgap::settle_time [bandgap::column $table time] [bandgap::column $table v(vbg)] 1.0 1e-6 20e-6]
    near $settle [expr {5e-6 + 10e-6 * log(100) - 1e-6}] 0.05e-6
} -result 1

test settle-band {a 2 % band settles one 10 us ln 2 earlier than 1 %} -body {
    set table [start_case]
    set times [bandgap::column $table time]
    set values [bandgap::column $table v(vbg)]
    set narrow [bandgap::settle_time $times $values 1.0 0 20e-6]
    set wide [bandgap::settle_time $times $values 2.0 0 20e-6]
    near [expr {$narrow - $wide}] [expr {10e-6 * log(2)}] 0.05e-6
} -result 1

test settle-falling {a waveform falling onto its level settles as one rising onto it} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-6}]
        lappend times $t
        lappend values [expr {0.6 * (1 + exp(-$t / 5e-6))}]
    }
    near [bandgap::settle_time $times $values 1.0 0 20e-6] [expr {5e-6 * log(100)}] 0.02e-6
} -result 1

test settle-before-start {a waveform settled before the start settles at once} -body {
    expr {[bandgap::settle_time {0 1e-6 2e-6 3e-6} {0.6 0.6 0.6 0.6} 1.0 1e-6 1e-6] == 0}
} -result 1

test settle-still-moving {a waveform still moving at the end is an error} -body {
    set table [start_case]
    set times [lrange [bandgap::column $table time] 0 100]
    set values [lrange [bandgap::column $table v(vbg)] 0 100]
    bandgap::settle_time $times $values 1.0 1e-6 20e-6
} -returnCodes error -match glob -result {bandgap: within 1 % only for the last *}

test settle-zero {a waveform ending at zero has no band} -body {
    bandgap::settle_time {0 1 2} {0.3 0.1 0} 1.0 0 0.5
} -returnCodes error -result {bandgap: last value is zero, no band to settle into}

test settle-lengths {unequal lengths are an error} -body {
    bandgap::settle_time {0 1 2} {0.6 0.6} 1.0 0 0.5
} -returnCodes error -result {bandgap: 3 times for 2 values}

test settle-time-order {time that does not rise is an error} -body {
    bandgap::settle_time {0 2 1} {0.6 0.6 0.6} 1.0 0 0.5
} -returnCodes error -result {bandgap: time does not rise at 1 s}

# ---------------------------------------------------------------- releases

test releases-two {two falls of kick, the blip under the rail minimum dropped} -body {
    set table [start_case]
    set released [bandgap::releases [bandgap::column $table time] [bandgap::column $table kick] \
        [bandgap::column $table v(vdd)] 0.3]
    list [llength $released] \
        [expr {[lindex $released 0] > 7.0e-6 && [lindex $released 0] < 7.5e-6}] \
        [expr {[lindex $released 1] > 8.5e-6 && [lindex $released 1] < 9.0e-6}]
} -result {2 1 1}

test releases-blip {with no rail minimum the blip counts as a third release} -body {
    set table [start_case]
    llength [bandgap::releases [bandgap::column $table time] [bandgap::column $table kick] \
        [bandgap::column $table v(vdd)] 0.0]
} -result 3

test releases-rising {a node that only rises gives no release} -body {
    bandgap::releases {0 1 2 3} {0 0.2 1.0 1.2} {1.2 1.2 1.2 1.2} 0.3
} -result {}

test releases-rail-length {a rail of another length is an error} -body {
    bandgap::releases {0 1 2} {0 1 0} {1.2 1.2} 0.3
} -returnCodes error -result {bandgap: 3 times for 2 values}

# ---------------------------------------------------------------- injector

test injector-after {the largest injector current after 60 us keeps its sign} -body {
    set table [start_case]
    expr {[bandgap::largest_after [bandgap::column $table time] [bandgap::column $table injector] 60e-6] == -8e-9}
} -result 1

test injector-during {from the start the 2 uA of injection is the largest} -body {
    set table [start_case]
    expr {[bandgap::largest_after [bandgap::column $table time] [bandgap::column $table injector] 0] == 2e-6}
} -result 1

test injector-late {no samples after the window start is an error} -body {
    bandgap::largest_after {0 1 2} {0 0 0} 3
} -returnCodes error -result {bandgap: no samples after 3 s}

# ---------------------------------------------------------------- corners

test worst-high-last {the value farthest from nominal is found when it comes last} -body {
    lassign [bandgap::worst_deviation {typ 0.597 slow 0.606} 0.600] corner deviation
    list $corner [near $deviation 1.0 1e-9]
} -result {slow 1}

test worst-high-first {the same worst is found when it comes first} -body {
    lassign [bandgap::worst_deviation {slow 0.606 typ 0.597} 0.600] corner deviation
    list $corner [near $deviation 1.0 1e-9]
} -result {slow 1}

test worst-low {a low value farther off is worst with its sign} -body {
    lassign [bandgap::worst_deviation {typ 0.603 fast 0.588 slow 0.599} 0.600] corner deviation
    list $corner [near $deviation -2.0 1e-9]
} -result {fast 1}

test worst-garbled {a value that is not a number is an error} -body {
    bandgap::worst_deviation {typ 0.600 slow 0.6o1} 0.600
} -returnCodes error -result {bandgap: corner slow has '0.6o1', not a number}

test worst-empty {no corners is an error} -body {
    bandgap::worst_deviation {} 0.600
} -returnCodes error -result {bandgap: no corners to take the worst of}

# ---------------------------------------------------------------- tables

test table-garbled {a garbled row in the run's table is an error} -body {
    measure::read_table [file join $cases bandgap_start_garbled.dat]
} -returnCodes error -match glob -result {measure: * row 40 has '2.8e-05x', not a number}

test table-missing-column {a table without the injector column is an error} -body {
    set table [measure::read_table [file join $cases bandgap_no_injector.dat]]
    bandgap::column $table injector
} -returnCodes error -result {bandgap: no column 'injector' in table (time, v(vbg), v(vdd), kick, supply_current)}

test table-missing-file {a missing table is an error} -body {
    measure::read_table [file join $cases bandgap_absent.dat]
} -returnCodes error -match glob -result {measure: no table at *bandgap_absent.dat}

# ---------------------------------------------------------------- logs

proc log_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test log-clean {a clean run from zero supply shows no fault} -body {
    bandgap::log_fault [log_case bandgap_log_clean.txt]
} -result {}

test log-gmin {gmin stepping is a fault even when it completed} -body {
    bandgap::log_fault [log_case bandgap_log_gmin.txt]
} -result {'gmin stepping' on line 2}

test log-timestep {a time step too small is a fault} -body {
    bandgap::log_fault [log_case bandgap_log_timestep.txt]
} -match glob -result {'timestep too small' on line *}

test log-empty {an empty log is a fault} -body {
    bandgap::log_fault "  \n"
} -result {empty log}

cleanupTests
