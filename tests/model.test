# ----------------------------------------------------------------------------
# model.test   known-answer tests of the loop model figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib model.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# {time error} pairs from a list of errors, one reference period apart.
proc cycles {errors} {
    set result {}
    set n 0
    foreach error $errors {
        lappend result [list [expr {$n * 8e-9}] $error]
        incr n
    }
    return $result
}

# ---------------------------------------------------------------- open loop

test open-loop-plan {the planned loop gives 1.45 MHz and 62.7 degrees} -body {
    set figures [model::open_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6]
    list [near [dict get $figures bw_hz] 1.4465e6 2e3] [near [dict get $figures pm_deg] 62.66 0.05]
} -result {1 1}

test open-loop-double-gain {twice the pump current gives 2.72 MHz and 59.8 degrees} -body {
    set figures [model::open_loop 400e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6]
    list [near [dict get $figures bw_hz] 2.7208e6 3e3] [near [dict get $figures pm_deg] 59.81 0.05]
} -result {1 1}

test open-loop-ratio {twice the ratio halves the gain as the pump current does} -body {
    set half [model::open_loop 100e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6]
    set ratio [model::open_loop 200e-6 22e3 18e-12 0.9e-12 60e6 56.6 125e6]
    near [dict get $half bw_hz] [dict get $ratio bw_hz] 1
} -result 1

test open-loop-delay {the half-period delay takes omega T / 2 off the margin} -body {
    set slow [model::open_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6]
    set fast [model::open_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e9]
    set omega [expr {2 * acos(-1) * [dict get $slow bw_hz]}]
    near [expr {[dict get $fast pm_deg] - [dict get $slow pm_deg]}] [expr {0.5 * $omega * 8e-9 * 180 / acos(-1)}] 0.01
} -result 1

test open-loop-negative {a negative pump current fails} -body {
    model::open_loop -200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6
} -returnCodes error -match glob -result {*Icp must be a positive number*}

test open-loop-garbled {a value that is no number fails} -body {
    model::open_loop 200e-6 22k 18e-12 0.9e-12 60e6 28.3 125e6
} -returnCodes error -match glob -result {*R1 must be a positive number*}

# ---------------------------------------------------------------- worst bandwidth

test worst-bandwidth-near {the value nearest either limit is the worst} -body {
    list [model::worst_bandwidth {1.2 1.5 1.82} 1.125 1.875] [model::worst_bandwidth {1.82 1.5 1.2} 1.125 1.875] \
        [model::worst_bandwidth {1.16 1.82} 1.125 1.875] [model::worst_bandwidth {1.82 1.16} 1.125 1.875]
} -result {1.82 1.82 1.16 1.16}

test worst-bandwidth-outside {a value outside the range is worse than any inside} -body {
    list [model::worst_bandwidth {1.13 2.0} 1.125 1.875] [model::worst_bandwidth {2.0 1.13} 1.125 1.875]
} -result {2.0 2.0}

test worst-bandwidth-empty {no values fail} -body {
    model::worst_bandwidth {} 1.125 1.875
} -returnCodes error -match glob -result {*no bandwidths*}

test worst-bandwidth-garbled {a value that is no number fails} -body {
    model::worst_bandwidth {1.5 fast} 1.125 1.875
} -returnCodes error -match glob -result {*'fast' is not a number*}

# ---------------------------------------------------------------- tuning curve

test tuning-terms {a cubic through the window ends is recovered} -body {
    set h 0.3
    set f_mid 3.5e9
    set k1 60e6
    set f_low [expr {$f_mid - $k1 * $h + 40e6 * $h ** 2 - 25e6 * $h ** 3}]
    set f_high [expr {$f_mid + $k1 * $h + 40e6 * $h ** 2 + 25e6 * $h ** 3}]
    lassign [model::tuning_terms $f_low $f_mid $f_high $k1 $h] k2 k3
    list [near $k2 40e6 1] [near $k3 25e6 1]
} -result {1 1}

test tuning-terms-order {window ends swapped change the sign of the odd term} -body {
    set h 0.3
    lassign [model::tuning_terms 3.53e9 3.5e9 3.47e9 60e6 $h] k2 k3
    expr {$k3 < 0 && abs($k2) < 1}
} -result 1

# ---------------------------------------------------------------- trajectories

test trajectory-read {a trajectory file gives its cycles} -body {
    set cycles [model::read_trajectory [file join $cases model_trajectory.txt]]
    list [llength $cycles] [lindex $cycles 0] [lindex $cycles end]
} -result {4 {3.967 97.212} {29.344 80.972}}

test trajectory-missing {a missing trajectory fails} -body {
    model::read_trajectory [file join $cases model_no_such_trajectory.txt]
} -returnCodes error -match glob -result {*no trajectory*}

test trajectory-garbled {a line with three fields fails} -body {
    model::read_trajectory [file join $cases model_trajectory_garbled.txt]
} -returnCodes error -match glob -result {*line 2*not a time and an error*}

test trajectory-nan {a line holding nan fails} -body {
    model::read_trajectory [file join $cases model_trajectory_nan.txt]
} -returnCodes error -match glob -result {*line 2*}

test trajectory-backwards {a time that goes back fails} -body {
    model::read_trajectory [file join $cases model_trajectory_backwards.txt]
} -returnCodes error -match glob -result {*goes back in time*}

test corrections {corrections are the start less each error} -body {
    model::corrections [cycles {100 60 -10 0}]
} -result {0 40 110 100}

# ---------------------------------------------------------------- step error

test step-error-known {transistors correcting 10 % more than the model give 10 %} -body {
    set model [cycles {100 70 40 10 -5 0 0}]
    set transistor [cycles {100 67 34 1 -15.5 -10}]
    near [model::step_error_pct $transistor $model] 10.0 1e-9
} -result 1

test step-error-swapped {swapped trajectories scale by the transistors' correction} -body {
    set model [cycles {100 70 40 10 -5 0}]
    set transistor [cycles {100 67 34 1 -15.5 -10}]
    near [model::step_error_pct $model $transistor] [expr {100.0 * 10.5 / 115.5}] 1e-9
} -result 1

test step-error-sign {a correction of the wrong sign gives 200 %} -body {
    set model [cycles {100 50 0}]
    set transistor [cycles {100 150 200}]
    near [model::step_error_pct $transistor $model] 200.0 1e-9
} -result 1

test step-error-start {only corrections count, not the start error} -body {
    set model [cycles {100 50 0}]
    set transistor [cycles {97 47 -3}]
    near [model::step_error_pct $transistor $model] 0.0 1e-9
} -result 1

test step-error-short-model {a model shorter than the transistor run fails} -body {
    model::step_error_pct [cycles {100 50 0 -5}] [cycles {100 50 0}]
} -returnCodes error -match glob -result {*fewer than the transistors'*}

test step-error-flat-model {a model that makes no correction fails} -body {
    model::step_error_pct [cycles {100 50 0}] [cycles {100 100 100}]
} -returnCodes error -match glob -result {*makes no correction*}

test step-error-missing {an empty transistor trajectory fails} -body {
    model::step_error_pct {} [cycles {100 50 0}]
} -returnCodes error -match glob -result {*holds 0 cycles*}

test step-error-garbled {a garbled error in a trajectory fails} -body {
    model::step_error_pct [list {0 100} {8 fifty} {16 0}] [cycles {100 50 0}]
} -returnCodes error -match glob -result {*'8 fifty' is not a time and an error*}

# ---------------------------------------------------------------- settling

# 100 cycles at 10 ps, then -3 ps with a pattern of 1 ps either way.
proc step_down {count} {
    set errors {}
    for {set n 0} {$n < $count} {incr n} {
        lappend errors [expr {$n < 100 ? 10e-12 : ($n % 2 ? -2e-12 : -4e-12)}]
    }
    return [cycles $errors]
}

test settle-known {a run settles where the window holds one old cycle} -body {
    set settled [model::settle [step_down 200]]
    list [dict get $settled index] [near [dict get $settled mean] -3e-12 1e-18] \
        [near [dict get $settled worst] 10e-12 1e-18] [near [dict get $settled time] [expr {99 * 8e-9}] 1e-15]
} -result {99 1 1 1}

test settle-sign {a run from below settles with its sign kept} -body {
    set errors [lmap cycle [step_down 200] {expr {-[lindex $cycle 1]}}]
    set settled [model::settle [cycles $errors]]
    list [dict get $settled index] [near [dict get $settled worst] -10e-12 1e-18]
} -result {99 1}

test settle-drifting {a run that still drifts at its end fails} -body {
    set errors {}
    for {set n 0} {$n < 200} {incr n} {
        lappend errors [expr {20e-12 - 0.1e-12 * $n}]
    }
    model::settle [cycles $errors]
} -returnCodes error -match glob -result {*still drifts*}

test settle-late {a run whose last window strays from the final mean fails} -body {
    set tail [concat [lrepeat 4 10e-12] [lrepeat 24 0] [lrepeat 4 10e-12]]
    model::settle [cycles [concat [lrepeat 40 0] $tail]]
} -returnCodes error -match glob -result {*never settles*}

test settle-short {a run too short to judge fails} -body {
    model::settle [cycles [lrepeat 20 0]]
} -returnCodes error -match glob -result {*too few*}

test settle-garbled {a garbled cycle fails} -body {
    model::settle [concat [cycles [lrepeat 50 0]] {{4e-7 x}}]
} -returnCodes error -match glob -result {*not a time and an error*}

# ---------------------------------------------------------------- edges

test table-edges {rising crossings of each column are interpolated} -body {
    lassign [model::table_edges [file join $cases model_edges.dat] {v(refd) v(fb)} 0.5] refd fb
    list [lmap edge $refd {format %.4f [expr {$edge * 1e9}]}] [lmap edge $fb {format %.4f [expr {$edge * 1e9}]}]
} -result {{1.5000 5.7500} {1.5000 5.5000}}

test table-edges-garbled {a garbled value fails} -body {
    model::table_edges [file join $cases model_edges_garbled.dat] {v(refd) v(fb)} 0.5
} -returnCodes error -match glob -result {*row 8*not a number*}

test table-edges-columns {a table with other columns fails} -body {
    model::table_edges [file join $cases model_edges.dat] {v(fb) v(refd)} 0.5
} -returnCodes error -match glob -result {*not time v(fb) v(refd)*}

test table-edges-missing {a missing table fails} -body {
    model::table_edges [file join $cases model_no_such_table.dat] {v(refd) v(fb)} 0.5
} -returnCodes error -match glob -result {*no table*}

cleanupTests

# ---------------------------------------------------------------- sampler model

# Decision of the sampler model with fb rising offset after refd. refd and
# fb come through 50 ohm with 50 ps edges, and the decision is read 5 ns on.
proc sampler_decision {t_offset trim offset} {
    set build [file normalize [file join [file dirname [info script]] .. build]]
    set folder [file join $build tests sampler]
    file mkdir $folder
    set osdi [file join $build osdi early_sampler.osdi]
    set start [expr {2.0e-9 + $offset}]
    set bits [lmap bit {0 1 2 3} {expr {(($trim >> $bit) & 1) ? "vddt" : "0"}}]
    set channel [open [file join $folder sampler.sp] w]
    puts $channel "sampler decision
.control
pre_osdi $osdi
.endc
Vvddt  vddt 0 1.0
Vrefd  refd_source 0 PULSE(0 1 2n 50p 50p 3.95n 8n)
Rrefd  refd_source refd 50
Vfb    fb_source 0 PWL(0 0 $start 0 [expr {$start + 50e-12}] 1 5n 1 5.05n 0)
Rfb    fb_source fb 50
Nearly vddt 0 refd fb $bits early sampler
.model sampler early_sampler t_offset=$t_offset trim_step=3p
.control
set num_threads=1
tran 1p 7.5n 0 5p
meas tran decision find v(early) at=7n
.endc
.end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b sampler.sp 2>@1} output]
    cd $here
    if {$status || ![regexp {\ndecision\s+=\s+(\S+)} $output -> level]} {
        error "sampler run failed: $output"
    }
    expr {$level > 0.5}
}

test sampler-zero {fb 2 ps before refd is early, 2 ps after is not} -body {
    list [sampler_decision 0 8 -2e-12] [sampler_decision 0 8 2e-12]
} -result {1 0}

test sampler-offset {a 5 ps offset moves the decision by 5 ps} -body {
    list [sampler_decision 5e-12 8 3e-12] [sampler_decision 5e-12 8 7e-12]
} -result {1 0}

test sampler-trim {trim 11 moves the decision 9 ps later, trim 4 12 ps earlier} -body {
    list [sampler_decision 0 11 7e-12] [sampler_decision 0 11 11e-12] \
        [sampler_decision 0 4 -14e-12] [sampler_decision 0 4 -10e-12]
} -result {1 0 1 0}
