# ----------------------------------------------------------------------------
# cpu_times.test   CPU time report of a signoff run
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools cpu_times.tcl]
set cases [file join $here cases]

test collect-runs {every run of every bench is found with its figure} -body {
    set times [cpu_times::collect [file join $cases cpu_run]]
    list [dict get $times iq] [dict get $times vco]
} -result {{{typ_sample_1 30} {typ_sample_2 45}} {{slow 100.5} {typ 120}}}

test report-sums {totals and the longest run per bench} -body {
    lassign [cpu_times::report [cpu_times::collect [file join $cases cpu_run]]] text missing
    list $missing [lindex [split $text "\n"] 1] [lindex [split $text "\n"] 2]
} -result {0 {iq              2         75         45} {vco             2        220        120}}

test report-missing {a run without the figure is listed} -body {
    lassign [cpu_times::report [cpu_times::collect [file join $cases cpu_missing]]] text missing
    list $missing [lindex [split $text "\n"] end]
} -result {1 {missing cpu_s: dtc/typ}}

test collect-no-folder {a folder without runs fails} -body {
    cpu_times::collect [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no spec folder*}

cleanupTests
