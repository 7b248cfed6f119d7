# ----------------------------------------------------------------------------
# dtc.test   known-answer tests of the DTC code-table figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib dtc.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- tables

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Every code of a linear DTC, as the code list and delay list of a run.
proc linear_run {t0 coarse_step fine_step} {
    set codes {}
    set delays {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        for {set fine 0} {$fine < 64} {incr fine} {
            lappend codes [list $coarse $fine]
            lappend delays [expr {$t0 + $coarse * $coarse_step + $fine * $fine_step}]
        }
    }
    return [list $codes $delays]
}

# Linear table with the delay of some codes moved by the given amounts.
proc bent_table {moves} {
    lassign [linear_run 1.0e-9 150e-12 2.6e-12] codes delays
    foreach {pair shift} $moves {
        set index [lsearch -exact $codes $pair]
        lset delays $index [expr {[lindex $delays $index] + $shift}]
    }
    dtc::table $codes $delays
}

# ---------------------------------------------------------------- codes

test code-linear {coarse code counts 64 fine codes} -body {
    list [dtc::code 0 0] [dtc::code 0 63] [dtc::code 1 0] [dtc::code 15 63]
} -result {0 63 64 1023}

test code-range {a fine code of 64 is out of range} -body {
    dtc::code 3 64
} -returnCodes error -match glob -result {*out of range*}

test code-garbled {a code that is not an integer fails} -body {
    dtc::code 3 x
} -returnCodes error -match glob -result {*not two integers*}

# ---------------------------------------------------------------- delays

test delays-known {delays of ramps sampled in a wrdata table} -body {
    set waves [measure::read_table [file join $cases dtc_edges.dat]]
    set times [dict get $waves time]
    set ref [measure::crossings $times [dict get $waves v(ref)] 0.5 rise]
    set out [measure::crossings $times [dict get $waves v(refd)] 0.5 rise]
    lmap delay [dtc::delays $ref $out 8e-9] {expr {round($delay * 1e13) / 10.0}}
} -result {1200.0 1500.0 900.0 2000.0}

test delays-missing {a reference edge without its output edge fails} -body {
    set waves [measure::read_table [file join $cases dtc_missing_edge.dat]]
    set times [dict get $waves time]
    set ref [measure::crossings $times [dict get $waves v(ref)] 0.5 rise]
    set out [measure::crossings $times [dict get $waves v(refd)] 0.5 rise]
    dtc::delays $ref $out 8e-9
} -returnCodes error -match glob -result {*no output edge within a period*}

test delays-early-output {an output edge before the first reference edge is skipped} -body {
    dtc::delays {10.0 20.0} {5.0 12.0 23.5} 8.0
} -result {2.0 3.5}

test delays-last-missing {the last reference edge without output fails} -body {
    dtc::delays {10.0 20.0} {12.0} 8.0
} -returnCodes error -match glob -result {*no output edge after*}

test delays-empty {no output edges fail} -body {
    dtc::delays {10.0 20.0} {} 8.0
} -returnCodes error -match glob -result {*no output edges*}

# ---------------------------------------------------------------- table

test table-lookup {a table gives back the delay of a code} -body {
    set table [dtc::table {{0 0} {2 5}} {1.0e-9 1.3e-9}]
    dict get $table [dtc::code 2 5]
} -result 1.3e-9

test table-length {fewer delays than codes fail} -body {
    dtc::table {{0 0} {0 1}} {1.0e-9}
} -returnCodes error -match glob -result {*2 codes for 1 delays*}

test table-garbled {a delay that is not a number fails} -body {
    dtc::table {{0 0} {0 1}} {1.0e-9 nan}
} -returnCodes error -match glob -result {*not a number*}

test table-twice {a code measured twice fails} -body {
    dtc::table {{0 0} {0 1} {0 0}} {1.0e-9 1.1e-9 1.0e-9}
} -returnCodes error -match glob -result {*measured twice*}

test table-missing-code {a step over a code that was not measured fails} -body {
    dtc::steps [dtc::table {{4 0} {4 1}} {1.0e-9 1.1e-9}] 4
} -returnCodes error -match glob -result {*'4 2' was not measured*}

# ---------------------------------------------------------------- fine steps

test fine-linear {a linear table has every fine step equal} -body {
    set table [bent_table {}]
    list [near [dtc::fine_step_max $table {3 12}] 2.6e-12 1e-18] \
        [llength [dtc::steps $table 3]]
} -result {1 63}

test fine-large-step {one large step is found} -body {
    # codes from 40 up are 6 ps late, so step 39 to 40 is 8.6 ps
    set moves {}
    for {set fine 40} {$fine < 64} {incr fine} {
        lappend moves [list 12 $fine] 6e-12
    }
    near [dtc::fine_step_max [bent_table $moves] {3 12}] 8.6e-12 1e-18
} -result 1

test fine-backward-step {a step against the code keeps its sign} -body {
    # code 3 20 is 7 ps early: steps of -4.4 and +9.6 ps, so the worst is +9.6.
    # Codes 3 50 and 3 51 are 8 ps late and 6 ps early: steps of +10.6, -11.4
    # and +8.6 ps, so the worst is -11.4.
    set early [bent_table {{3 20} -7e-12}]
    set backward [bent_table {{3 50} 8e-12 {3 51} -6e-12}]
    list [near [dtc::fine_step_max $early {3}] 9.6e-12 1e-18] \
        [near [dtc::fine_step_max $backward {3}] -11.4e-12 1e-18]
} -result {1 1}

test fine-both-orders {the worst step is found whichever coarse code holds it} -body {
    set first [bent_table {{2 10} 5e-12 {9 30} -9e-12}]
    set second [bent_table {{2 10} -9e-12 {9 30} 5e-12}]
    list [near [dtc::fine_step_max $first {2 9}] 11.6e-12 1e-18] \
        [near [dtc::fine_step_max $first {9 2}] 11.6e-12 1e-18] \
        [near [dtc::fine_step_max $second {2 9}] 11.6e-12 1e-18]
} -result {1 1 1}

test fine-negative-worst {a backward step larger than every forward one is the figure} -body {
    # codes 5 40 and 5 41 are 20 and 40 ps late: steps of +22.6, +22.6 and -37.4 ps
    set table [bent_table {{5 40} 20e-12 {5 41} 40e-12}]
    near [dtc::fine_step_max $table {5}] -37.4e-12 1e-18
} -result 1

test fine-no-coarse {no coarse codes fail} -body {
    dtc::fine_step_max [bent_table {}] {}
} -returnCodes error -match glob -result {*no coarse codes*}

# ---------------------------------------------------------------- coarse steps

test coarse-steps {a short coarse step and a long one are both seen} -body {
    # code 6 0 is 10 ps late: step 5 to 6 is 160 ps and 6 to 7 is 140 ps
    set steps [dtc::coarse_steps [bent_table {{6 0} 10e-12}]]
    set sorted [lsort -real $steps]
    list [llength $steps] [near [lindex $sorted 0] 140e-12 1e-18] \
        [near [lindex $sorted end] 160e-12 1e-18] \
        [near [lindex $steps 5] 160e-12 1e-18]
} -result {15 1 1 1}

test coarse-steps-reversed {the same steps in the other order} -body {
    set steps [dtc::coarse_steps [bent_table {{6 0} -10e-12}]]
    list [near [lindex $steps 5] 140e-12 1e-18] [near [lindex $steps 6] 160e-12 1e-18]
} -result {1 1}

# ---------------------------------------------------------------- coarse bow

test coarse-bow-linear {a straight coarse line has no bow} -body {
    near [dtc::coarse_bow [bent_table {}]] 0 1e-18
} -result 1

test coarse-bow-sign {a late code reads positive and an early one negative} -body {
    list [near [dtc::coarse_bow [bent_table {{6 0} 3e-12}]] 3e-12 1e-18] \
        [near [dtc::coarse_bow [bent_table {{6 0} -3e-12}]] -3e-12 1e-18]
} -result {1 1}

test coarse-bow-both-orders {the larger departure wins whichever code holds it} -body {
    list [near [dtc::coarse_bow [bent_table {{3 0} 4e-12 {9 0} -7e-12}]] -7e-12 1e-18] \
        [near [dtc::coarse_bow [bent_table {{3 0} 7e-12 {9 0} -4e-12}]] 7e-12 1e-18]
} -result {1 1}

test coarse-bow-end-code {a late code 15 tilts the line through codes 0 and 15} -body {
    # the line rises 1 ps a code faster, so code 14 sits 14 ps below it
    near [dtc::coarse_bow [bent_table {{15 0} 15e-12}]] -14e-12 1e-18
} -result 1

test coarse-bow-missing {a table without coarse code 15 fails} -body {
    dtc::coarse_bow [dtc::table {{0 0} {1 0}} {1.0e-9 1.15e-9}]
} -returnCodes error -match glob -result {*'15 0' was not measured*}

test coarse-bow-falling {a coarse line that falls fails} -body {
    dtc::coarse_bow [bent_table {{15 0} -3e-9}]
} -returnCodes error -match glob -result {*falls*}

# ---------------------------------------------------------------- code order

test follow-exact {delays equal to the table give no error} -body {
    set table [bent_table {}]
    set codes {{0 0} {15 0} {0 63} {1 0}}
    set delays [lmap code $codes {dtc::delay_of $table {*}$code}]
    near [dtc::follow_error $table $codes $delays] 0 1e-18
} -result 1

test follow-one-edge-early {a register that takes each code one edge early misses by the jump} -body {
    # each edge carries the next code of the list, and the last one repeats
    set table [bent_table {}]
    set codes {{0 0} {15 0} {0 63} {1 0}}
    set delays [lmap code {{15 0} {0 63} {1 0} {1 0}} {dtc::delay_of $table {*}$code}]
    # 15 0 in place of 0 0 is 2.25 ns late, 0 63 in place of 15 0 is 2.0862 ns early
    near [dtc::follow_error $table $codes $delays] 2.25e-9 1e-18
} -result 1

test follow-both-orders {the larger error wins whichever edge holds it} -body {
    set table [bent_table {}]
    set codes {{0 0} {15 0}}
    set base [lmap code $codes {dtc::delay_of $table {*}$code}]
    list [near [dtc::follow_error $table $codes [list [expr {[lindex $base 0] + 2e-12}] [expr {[lindex $base 1] - 5e-12}]]] -5e-12 1e-18] \
        [near [dtc::follow_error $table $codes [list [expr {[lindex $base 0] + 5e-12}] [expr {[lindex $base 1] - 2e-12}]]] 5e-12 1e-18]
} -result {1 1}

test follow-garbled {a delay that is not a number fails} -body {
    dtc::follow_error [bent_table {}] {{0 0} {15 0}} {1e-9 x}
} -returnCodes error -match glob -result {*not a number*}

test follow-length {fewer delays than codes fail} -body {
    dtc::follow_error [bent_table {}] {{0 0} {15 0}} {1e-9}
} -returnCodes error -match glob -result {*2 codes for 1 delays*}

test follow-unmeasured {a code the table lacks fails} -body {
    dtc::follow_error [dtc::table {{0 0}} {1e-9}] {{3 0}} {1.4e-9}
} -returnCodes error -match glob -result {*'3 0' was not measured*}

# ---------------------------------------------------------------- span and share

test span-linear {span from code 0 0 to code 15 63} -body {
    near [dtc::span [bent_table {}]] [expr {15 * 150e-12 + 63 * 2.6e-12}] 1e-18
} -result 1

test fine-span {fine span of 63 steps at one coarse code} -body {
    # 63 x 2.6 ps, and 6 ps more when the full fine code is late
    list [near [dtc::fine_span [bent_table {}] 0] 163.8e-12 1e-18] \
        [near [dtc::fine_span [bent_table {{0 63} 6e-12}] 0] 169.8e-12 1e-18] \
        [near [dtc::fine_span [bent_table {{0 0} 6e-12}] 0] 157.8e-12 1e-18]
} -result {1 1 1}

test fine-span-backward {a fine span that does not rise fails} -body {
    dtc::fine_span [bent_table {{0 63} -200e-12}] 0
} -returnCodes error -match glob -result {*not positive*}

test fine-span-missing {a full fine code that was not measured fails} -body {
    dtc::fine_span [dtc::table {{0 0} {1 0}} {1.0e-9 1.15e-9}] 0
} -returnCodes error -match glob -result {*'0 63' was not measured*}

test fine-share {fine span of 63 steps against the coarse step} -body {
    # 63 x 2.6 ps against 150 ps
    near [dtc::fine_share [bent_table {}] 7] 1.092 1e-3
} -result 1

test fine-share-backward {a coarse step that does not rise fails} -body {
    dtc::fine_share [bent_table {{8 0} -200e-12}] 7
} -returnCodes error -match glob -result {*not positive*}

# ---------------------------------------------------------------- supply and power

test supply-slope {delay change per volt, sign kept} -body {
    list [near [dtc::supply_slope {1.00e-9 1.02e-9} {0.98e-9 1.00e-9} 0.01] -2e-9 1e-15] \
        [near [dtc::supply_slope {0.98e-9 1.00e-9} {1.00e-9 1.02e-9} 0.01] 2e-9 1e-15]
} -result {1 1}

test supply-slope-unequal {unequal runs fail} -body {
    dtc::supply_slope {1.0e-9 1.1e-9} {1.0e-9} 0.01
} -returnCodes error -match glob -result {*2 delays at the low supply for 1*}

test mean-ramp {mean of a ramp over a window} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 1e-10}]
        lappend values [expr {$k * 1e-3}]
    }
    # samples from 2 to 8 ns average 50 mV
    near [dtc::mean_value $times $values 2e-9 8e-9] 0.05 1e-9
} -result 1

test mean-short {a window the samples do not cover fails} -body {
    dtc::mean_value {0 1e-9 2e-9} {1 1 1} 0 5e-9
} -returnCodes error -match glob -result {*cover*}

test mean-garbled {a value that is not a number fails} -body {
    dtc::mean_value {0 1e-9 2e-9} {1 nan 1} 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- run

test cpu-report {user and system seconds add} -body {
    set channel [open [file join $cases dtc_time_good.txt] r]
    set report [read $channel]
    close $channel
    near [dtc::cpu_seconds $report] 12.9 1e-9
} -result 1

test cpu-garbled {a report without numbers fails} -body {
    set channel [open [file join $cases dtc_time_garbled.txt] r]
    set report [read $channel]
    close $channel
    dtc::cpu_seconds $report
} -returnCodes error -match glob -result {*not a number*}

test cpu-empty {an empty report fails} -body {
    dtc::cpu_seconds ""
} -returnCodes error -match glob -result {*without a user and a system time*}

cleanupTests
