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

# ---------------------------------------------------------------- word set

test word-set-tones {words beside 2/3 put the third harmonic at 0.3 and 1.2 MHz} -body {
    set words [dict create {*}[concat {*}[model::word_set 125e6]]]
    list [dict get $words 2/3-0.3MHz] [dict get $words 2/3+1.2MHz] [dict get $words 4/5+0.3MHz] \
        [dict get $words 7/11-0.3MHz] [dict get $words 0.7340]
} -result {11171389 11238498 13429826 10672750 12314477}

test word-set-range {no word lies outside alpha 0.600 to 0.824, so 3/5 keeps its upper side} -body {
    set words [dict create {*}[concat {*}[model::word_set 125e6]]]
    list [dict exists $words 3/5-0.3MHz] [dict exists $words 3/5+0.3MHz] [dict exists $words 2/5+0.3MHz] \
        [tcl::mathfunc::min {*}[dict values $words]] [tcl::mathfunc::max {*}[dict values $words]] [dict size $words]
} -result {0 1 0 10071363 13730474 39}

test word-set-seed {the random words follow the seed alone} -body {
    set first [lrange [model::word_set 125e6 7 4] end-3 end]
    set again [lrange [model::word_set 125e6 7 4] end-3 end]
    set other [lrange [model::word_set 125e6 8 4] end-3 end]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test word-set-garbled {a reference frequency that is no number fails} -body {
    model::word_set 125M
} -returnCodes error -match glob -result {*f_ref must be a positive number*}

# ---------------------------------------------------------------- DTC code

test dtc-code-known {residue 0 gives the whole gain, one half rounds its fine part up} -body {
    list [model::dtc_code 0 3840 14592] [model::dtc_code 8388608 3840 14592] [model::dtc_code 12582912 3840 14592]
} -result {{15 0 0} {7 29 0} {3 43 0}}

test dtc-code-saturated {sixteen coarse steps or a fine code of 64 saturate} -body {
    list [model::dtc_code 0 4096 14592] [model::dtc_code 5632 3840 16384]
} -result {{15 63 1} {14 63 1}}

test dtc-lookup {fine codes between measured ones are interpolated from code 0} -body {
    set table [dict create coarse [lrepeat 16 1e-9] fine {{0 5e-12} {16 45e-12} {63 205e-12}}]
    lassign [model::dtc_lookup $table] coarse fine
    list [llength $fine] [format %.1f [expr {[lindex $fine 8] * 1e12}]] [format %.1f [expr {[lindex $fine 16] * 1e12}]] \
        [format %.1f [expr {[lindex $fine 63] * 1e12}]]
} -result {64 20.0 40.0 200.0}

test dtc-lookup-short {a table without fine code 63 fails} -body {
    model::dtc_lookup [dict create coarse [lrepeat 16 0] fine {{0 0} {32 1e-10}}]
} -returnCodes error -match glob -result {*from 0 to 63*}

test dtc-lookup-garbled {a coarse delay that is no number fails} -body {
    model::dtc_lookup [dict create coarse [concat [lrepeat 15 0] slow] fine {{0 0} {63 1e-10}}]
} -returnCodes error -match glob -result {*'slow' is not a number*}

test dtc-errors-gain {a gain 2 % high leaves a sawtooth of 2 % of the output period} -body {
    set t_out [expr {6.0 / 3.5e9}]
    set table [model::linear_table 120e-12 2.5e-12]
    set ideal [expr {$t_out / 120e-12 * 256}]
    # r = 1/3, 2/3 and 1: the error is 0.02 (1 - r) t_out, less its mean
    set errors [model::dtc_errors 5592405 [expr {round($ideal * 1.02)}] 12288 $table $t_out 3]
    lmap error $errors expected {1 0 -1} {near [expr {$error / (0.02 * $t_out) * 3}] $expected 0.15}
} -result {1 1 1}

test measured-table {codes in two runs take their mean, missing coarse codes are interpolated} -body {
    set first [dict create {0 0} 1.0e-9 {15 0} 2.5e-9 {7 0} 1.7e-9 {7 63} 1.9e-9 {7 16} 1.76e-9]
    set second [dict create {0 0} 1.2e-9 {15 0} 2.5e-9 {4 0} 1.6e-9]
    set table [model::measured_table [list $first $second] 7]
    set coarse [dict get $table coarse]
    list [format %.3f [expr {[lindex $coarse 0] * 1e9}]] [format %.3f [expr {[lindex $coarse 2] * 1e9}]] \
        [format %.3f [expr {[lindex $coarse 5] * 1e9}]] [llength $coarse] [lmap point [dict get $table fine] {lindex $point 0}]
} -result {1.100 1.350 1.633 16 {0 16 63}}

test measured-table-missing {runs without coarse code 15 fail} -body {
    model::measured_table [list [dict create {0 0} 1e-9 {7 0} 1.7e-9 {7 63} 1.9e-9]] 7
} -returnCodes error -match glob -result {*coarse codes 0 and 15*}

test table-figures {a bowed coarse code and a long carry into code 32 are read with their signs} -body {
    set coarse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$code * 150e-12 + ($code == 6 ? -3e-12 : 0)}}]
    set table [dict create coarse $coarse fine {{0 0} {31 93e-12} {32 100e-12} {63 189e-12}}]
    lassign [model::table_figures $table] inl carry span
    list [format %.2f [expr {$inl * 1e12}]] [format %.2f [expr {$carry * 1e12}]] [format %.2f $span]
} -result {-3.00 4.00 1.26}

test table-departures {a bowed table departs from its line by the bow, a line by nothing} -body {
    set coarse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {1.2e-9 + $code * 150e-12 + ($code == 2 ? 10e-12 : 0)}}]
    set table [dict create coarse $coarse fine {{7 1.5e-9} {0 1.0e-9} {63 1.189e-9}}]
    lassign [model::table_departures $table 150e-12 3e-12] bowed fine
    lassign [model::table_departures [model::linear_table 150e-12 3e-12] 150e-12 3e-12] flat flat_fine
    list [format %.2f [expr {[lindex $bowed 2] * 1e12}]] [near [lindex $bowed 3] 0 1e-15] \
        [format %.2f [expr {[lindex $fine 7] * 1e12}]] [near [lindex $fine 63] 0 1e-15] \
        [llength $bowed] [llength $fine] [expr {max(abs([tcl::mathfunc::max {*}$flat]), abs([tcl::mathfunc::min {*}$flat]),
            abs([tcl::mathfunc::max {*}$flat_fine]), abs([tcl::mathfunc::min {*}$flat_fine])) < 1e-18}]
} -result {10.00 1 479.00 1 16 64 1}

test table-departures-slope {a line steeper than the table's gives departures falling with the code} -body {
    lassign [model::table_departures [model::linear_table 150e-12 3e-12] 153e-12 3e-12] coarse
    list [format %.2f [expr {[lindex $coarse 1] * 1e12}]] [format %.2f [expr {[lindex $coarse 15] * 1e12}]]
} -result {-3.00 -45.00}

test table-departures-garbled {a table with a coarse delay that is no number fails} -body {
    model::table_departures [dict create coarse [lrepeat 16 x] fine {{0 0} {63 1e-10}}] 150e-12 3e-12
} -returnCodes error -match glob -result {*is not a number*}

test scale-table {delays from code 0 scale, code 0 stays} -body {
    set table [dict create coarse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {1e-9 + $code * 100e-12}}] \
        fine {{63 1.3e-9} {0 1.1e-9}}]
    set scaled [model::scale_table $table 1.02]
    list [format %.1f [expr {[lindex [dict get $scaled coarse] 0] * 1e12}]] \
        [format %.1f [expr {[lindex [dict get $scaled coarse] 15] * 1e12}]] \
        [lmap point [dict get $scaled fine] {format "%d %.1f" [lindex $point 0] [expr {[lindex $point 1] * 1e12}]}]
} -result {1000.0 2530.0 {{0 1100.0} {63 1304.0}}}

test scale-table-negative {a scale of zero or less fails} -body {
    model::scale_table [model::linear_table 150e-12 3e-12] 0
} -returnCodes error -match glob -result {*positive*}

# Code lines sampled every 1 ns with reference edges at 8 and 16 ns: code
# 3 40 up to 9 ns, then 12 5, then 15 63 from 17 ns.
proc code_lines {} {
    set times {}
    set bits [lrepeat 10 {}]
    for {set n 0} {$n <= 24} {incr n} {
        lappend times [expr {$n * 1e-9}]
        set code [expr {$n <= 9 ? {3 40} : ($n <= 17 ? {12 5} : {15 63})}]
        lassign $code coarse fine
        for {set bit 0} {$bit < 10} {incr bit} {
            set value [expr {$bit < 4 ? ($coarse >> $bit) & 1 : ($fine >> ($bit - 4)) & 1}]
            lset bits $bit end+1 [expr {$value * 1.0}]
        }
    }
    list $times $bits
}

test applied-codes {each refd edge takes the code held before the reference edge ahead of it} -body {
    lassign [code_lines] times bits
    model::applied_codes $times $bits {0.5e-9 8e-9 16e-9} {9.6e-9 17.9e-9 2e-9} 0.5
} -result {{3 40} {12 5} {3 40}}

test applied-codes-order {the code follows the reference edge, not the refd edge's own time} -body {
    lassign [code_lines] times bits
    # refd edges at 10.5 and 18.5 ns fall after the code changed, yet take
    # the codes latched for their reference edges
    model::applied_codes $times $bits {8e-9 16e-9} {18.5e-9 10.5e-9} 0.5
} -result {{12 5} {3 40}}

test applied-codes-no-reference {a refd edge before every reference edge fails} -body {
    lassign [code_lines] times bits
    model::applied_codes $times $bits {8e-9 16e-9} {5e-9} 0.5
} -returnCodes error -match glob -result {*no reference edge*}

test applied-codes-lines {nine code lines fail} -body {
    lassign [code_lines] times bits
    model::applied_codes $times [lrange $bits 0 8] {8e-9} {9e-9} 0.5
} -returnCodes error -match glob -result {*9 code lines*}

test applied-codes-garbled {a code level that is no number fails} -body {
    lassign [code_lines] times bits
    lset bits 4 7 high
    model::applied_codes $times $bits {8e-9} {9e-9} 0.5
} -returnCodes error -match glob -result {*not a number*}

test last-sample {the last time at or before a time, at both ends} -body {
    list [model::last_sample {0 1 2 3} 2.5] [model::last_sample {0 1 2 3} 2] [model::last_sample {0 1 2 3} 0] \
        [model::last_sample {0 1 2 3} 9]
} -result {2 2 0 3}

test last-sample-before {a time before the first sample fails} -body {
    model::last_sample {1 2 3} 0.5
} -returnCodes error -match glob -result {*no sample at or before*}

test loop-deck-reset {the fixed logic leaves reset at the release only when asked} -body {
    set folder [makeDirectory model_deck]
    set settings [dict merge [model::loop_defaults] [dict create word 100 gain 3000 ratio 12000]]
    set early [model::loop_deck [file join $folder early.sp] $settings 5e-9 100e-9]
    set late [model::loop_deck [file join $folder late.sp] [dict merge $settings {reset_at_release 1}] 5e-9 100e-9]
    list [format %.2f [expr {$early * 1e9}]] [format %.2f [expr {$late * 1e9}]] \
        [regexp {Vrst   rst_source 0 PWL\(0 0 9\.0+1e-9 0 } [tcltest::viewFile early.sp $folder]] \
        [regexp {Vrst   rst_source 0 PWL\(0 0 8\.90+2e-8 0 } [tcltest::viewFile late.sp $folder]]
} -result {89.00 89.00 1 1} -cleanup {removeDirectory model_deck}

test loop-deck-table {a table gives the DTC its departures, a line none} -body {
    set folder [makeDirectory model_deck]
    set coarse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {1.2e-9 + $code * 150e-12 + ($code == 2 ? 10e-12 : 0)}}]
    set settings [dict merge [model::loop_defaults] [dict create word 100 gain 3000 ratio 12000 \
        t_coarse 150e-12 t_fine 3e-12 table [dict create coarse $coarse fine {{0 0} {63 189e-12}}] codes 1]]
    model::loop_deck [file join $folder table.sp] $settings 5e-9 100e-9
    model::loop_deck [file join $folder line.sp] [dict merge $settings {table {} codes 0}] 5e-9 100e-9
    set text [tcltest::viewFile table.sp $folder]
    set line [tcltest::viewFile line.sp $folder]
    list [regexp {\+ +c0=0.000000e\+00 c1=[-0-9.e+]+ c2=1.000000e-11 } $text] [regexp {f63=} $text] \
        [regexp {wrdata \S+codes.dat v\(ref\) v\(cc0\)} $text] [regexp {f63=|codes.dat} $line]
} -result {1 1 1 0} -cleanup {removeDirectory model_deck}


# ---------------------------------------------------------------- sign-LMS

test lms-converges {the gain converges to t_out / t_coarse from either side} -body {
    set t_out [expr {6.0 / 3.5e9}]
    set table [model::linear_table 120e-12 2.6e-12]
    set ideal_gain [expr {$t_out / 120e-12 * 256}]
    set ideal_ratio [expr {120 / 2.6 * 256}]
    set results {}
    foreach scale {1.03 0.97} {
        lassign [model::lms_emulate 11238498 [expr {round($ideal_gain * $scale)}] [expr {round($ideal_ratio)}] \
            $table $t_out 8192 16 16 0.037 0] gain ratio
        lappend results [near $gain $ideal_gain 2] [near $ratio $ideal_ratio 20]
    }
    set results
} -result {1 1 1 1}

test lms-ratio {the ratio converges to t_coarse / t_fine from 5 % high} -body {
    set t_out [expr {6.0 / 3.5e9}]
    set table [model::linear_table 120e-12 2.6e-12]
    lassign [model::lms_emulate 11238498 3657 [expr {round(120 / 2.6 * 256 * 1.05)}] $table $t_out 8192 16 16 0.037 0] \
        gain ratio
    near $ratio [expr {120 / 2.6 * 256}] 40
} -result 1

test lms-garbled {a gain that is no integer fails} -body {
    model::lms_emulate 11238498 3657.5 11815 [model::linear_table 120e-12 2.6e-12] 1.7e-9 100
} -returnCodes error -match glob -result {*integer gain*}

# ---------------------------------------------------------------- correction table

# A DTC of 150 ps and 150/57 ps steps with a bow on mux A, mux B and the
# fine segments that is zero on the pinned entries 0, 4, 6, 8 and 10.
proc bowed_table {} {
    set t_coarse 150e-12
    set t_fine [expr {150e-12 / 57}]
    set bow_a {0 5e-12 8e-12 3e-12}
    set bow_b {0 12e-12 0 0}
    set bow_segment {0 4e-12 0 3e-12}
    set coarse {}
    for {set code 0} {$code < 16} {incr code} {
        lappend coarse [expr {$code * $t_coarse + [lindex $bow_a [expr {$code & 3}]] + [lindex $bow_b [expr {$code >> 2}]]}]
    }
    set fine {}
    for {set code 0} {$code < 64} {incr code} {
        lappend fine [list $code [expr {$code * $t_fine + [lindex $bow_segment [expr {$code >> 4}]]}]]
    }
    list [dict create coarse $coarse fine $fine] [lmap bow [concat $bow_a $bow_b $bow_segment] {expr {-$bow / $t_fine * 16}}]
}

test dtc-corrected-empty {an empty table gives the plain code} -body {
    lmap residue {0 8388608 12582912 5632} {
        expr {[lrange [model::dtc_corrected $residue 3840 14592] 0 2] eq [model::dtc_code $residue 3840 14592]}
    }
} -result {1 1 1 1}

test dtc-corrected-carry {ten fine codes on mux A tap 3 carry code 3/55 into 4/8} -body {
    set entries [lrepeat 12 0]
    lset entries 3 160
    list [model::dtc_code 12342537 3840 14592] [model::dtc_corrected 12342537 3840 14592 $entries]
} -result {{3 55 0} {4 8 0 3 4 11 1}}

test dtc-corrected-borrow {four fine codes off mux A tap 1 borrow code 5/2 into 4/55} -body {
    set entries [lrepeat 12 0]
    lset entries 1 -64
    list [model::dtc_code 11145566 3840 14592] [model::dtc_corrected 11145566 3840 14592 $entries]
} -result {{5 2 0} {4 55 0 1 5 8 0}}

test dtc-corrected-sum {the three entries add in sixteenths before rounding} -body {
    set entries [lrepeat 12 0]
    lset entries 1 -40
    lset entries 5 16
    lset entries 8 8
    lrange [model::dtc_corrected 11145566 3840 14592 $entries] 0 1
} -result {5 1}

test lms-table-bow {a bowed DTC is learnt within one fine code, the gain within one LSB} -body {
    lassign [bowed_table] table known
    set alpha 0.824
    set t_out [expr {1.0 / ((4 + $alpha) * 125e6)}]
    set ideal [expr {$t_out / 150e-12 * 256}]
    lassign [model::lms_emulate [expr {round($alpha * 16777216)}] [expr {round($ideal * 1.03)}] 14592 $table $t_out \
        65536 16 16 0.037 2] gain ratio entries settled
    list [near $gain $ideal 1] [lmap entry $entries expected $known {near $entry $expected 16}] [expr {$settled < 65536}]
} -result {1 {1 1 1 1 1 1 1 1 1 1 1 1} 1}

test lms-table-linear {a straight DTC leaves the table near zero} -body {
    set t_out [expr {6.0 / 3.5e9}]
    lassign [model::lms_emulate 11238498 3657 11815 [model::linear_table 120e-12 2.6e-12] $t_out 8192] gain ratio entries
    lmap entry $entries {near $entry 0 16}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test lms-table-held {a table step of 0 keeps the entries given} -body {
    set t_out [expr {6.0 / 3.5e9}]
    set start {0 3 -2 5 0 7 0 0 0 -9 0 1}
    lassign [model::lms_emulate 11238498 3657 11815 [model::linear_table 120e-12 2.6e-12] $t_out 256 16 16 0.037 0 \
        $start] gain ratio entries
    lmap entry $entries {expr {round($entry)}}
} -result {0 3 -2 5 0 7 0 0 0 -9 0 1}

test table-entries-short {a table of 11 entries fails} -body {
    model::dtc_errors 11238498 3657 11815 [model::linear_table 120e-12 2.6e-12] 1.7e-9 16 0 [lrepeat 11 0]
} -returnCodes error -match glob -result {*11 entries, not 12*}

test table-entries-garbled {an entry that is no integer fails} -body {
    model::lms_emulate 11238498 3657 11815 [model::linear_table 120e-12 2.6e-12] 1.7e-9 16 16 16 0.037 2 \
        [concat [lrepeat 11 0] 1.5]
} -returnCodes error -match glob -result {*entry '1.5' is not an integer*}

test table-entries-limit {an entry beyond the logic's limit fails} -body {
    model::dtc_errors 11238498 3657 11815 [model::linear_table 120e-12 2.6e-12] 1.7e-9 16 0 [concat [lrepeat 11 0] 1024]
} -returnCodes error -match glob -result {*entry '1024'*}

test settled-updates {the last snapshot outside the band sets the time, in either order} -body {
    set means {0 0}
    set early {{40 0} {0 0} {0 0} {0 0}}
    set late {{0 0} {0 0} {0 -40} {0 0}}
    list [model::settled_updates $early $means 64] [model::settled_updates $late $means 64] \
        [model::settled_updates {{0 0} {5 -5}} $means 64]
} -result {64 192 0}

test settled-updates-garbled {a snapshot of the wrong length fails} -body {
    model::settled_updates {{0 0} {1 2 3}} {0 0} 64
} -returnCodes error -match glob -result {*holds 3 entries, not 2*}

test peak-magnitude {the largest magnitude is found with its sign in either place} -body {
    list [model::peak_magnitude {1 -3 2}] [model::peak_magnitude {2 -3 1}] [model::peak_magnitude {-1 3 -2}]
} -result {3.0 3.0 3.0}

test peak-magnitude-garbled {a value that is no number fails, and so does an empty list} -body {
    list [catch {model::peak_magnitude {1 x 2}}] [catch {model::peak_magnitude {}}]
} -result {1 1}

# ---------------------------------------------------------------- spectrum and lane figures

# A sequence of tones {frequency amplitude} at one value a reference cycle.
proc tones {pairs {count 8192}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {frequency amplitude} $pairs {
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $n / 125e6 + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

test lane-spur-known {1 ps of phase modulation at the lane gives -54.7 dBc} -body {
    set figures [model::lane_figures [tones {0.3e6 1e-12}] 125e6 587.5e6 {}]
    list [near [dict get $figures spur_dbc] [expr {20 * log10(acos(-1) * 587.5e6 * 1e-12)}] 0.05] \
        [near [dict get $figures spur_hz] 0.3e6 20e3] [near [dict get $figures jitter_s] [expr {1e-12 / sqrt(2)}] 0.01e-12]
} -result {1 1 1}

test lane-spur-double {twice the amplitude reads 6.02 dB higher} -body {
    set one [dict get [model::lane_figures [tones {1.234e6 1e-12}] 125e6 587.5e6 {}] spur_dbc]
    set two [dict get [model::lane_figures [tones {1.234e6 2e-12}] 125e6 587.5e6 {}] spur_dbc]
    near [expr {$two - $one}] 6.02 0.05
} -result 1

test lane-spur-worst {the larger tone is the spur in both orders, and both count in the jitter} -body {
    set first [model::lane_figures [tones {0.3e6 1e-12 5.1e6 2e-12}] 125e6 587.5e6 {}]
    set second [model::lane_figures [tones {0.3e6 2e-12 5.1e6 1e-12}] 125e6 587.5e6 {}]
    list [near [dict get $first spur_hz] 5.1e6 20e3] [near [dict get $second spur_hz] 0.3e6 20e3] \
        [near [dict get $first jitter_s] [expr {sqrt(2.5) * 1e-12}] 0.01e-12] \
        [near [dict get $second jitter_s] [expr {sqrt(2.5) * 1e-12}] 0.01e-12]
} -result {1 1 1 1}

test lane-jitter-band {a tone below 10 kHz counts neither as spur nor as jitter} -body {
    set figures [model::lane_figures [tones {3e3 5e-12 2e6 1e-12} 65536] 125e6 587.5e6 {}]
    list [near [dict get $figures spur_hz] 2e6 10e3] [near [dict get $figures jitter_s] [expr {1e-12 / sqrt(2)}] 0.02e-12]
} -result {1 1}

test lane-transfer {the transfer scales each tone at its own frequency} -body {
    proc halve_above {corner frequency} {expr {$frequency > $corner ? 0.5 : 1.0}}
    set figures [model::lane_figures [tones {0.3e6 1e-12 5.1e6 1.5e-12}] 125e6 587.5e6 {halve_above 1e6}]
    list [near [dict get $figures spur_hz] 0.3e6 20e3] \
        [near [dict get $figures jitter_s] [expr {sqrt(0.5 + 0.5 * 0.75 ** 2) * 1e-12}] 0.01e-12]
} -result {1 1}

test spectrum-length {a sequence whose length is no power of two fails} -body {
    model::spectrum [lrepeat 1000 0.0]
} -returnCodes error -match glob -result {*power of two*}

test spectrum-garbled {a value that is no number fails} -body {
    model::spectrum [concat [lrepeat 127 0.0] nan]
} -returnCodes error -match glob -result {*'nan'*not a number*}

test lane-flat {a sequence without a tone fails} -body {
    model::lane_figures [lrepeat 128 1e-12] 125e6 587.5e6 {}
} -returnCodes error -match glob -result {*no tone*}

# ---------------------------------------------------------------- closed loop

test closed-loop-bandwidth {at the unity-gain frequency |H| is 1 / (2 sin(pm / 2))} -body {
    set figures [model::open_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6]
    set pm [expr {[dict get $figures pm_deg] * acos(-1) / 180}]
    set magnitude [model::closed_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6 [dict get $figures bw_hz]]
    near $magnitude [expr {1 / (2 * sin($pm / 2))}] 1e-3
} -result 1

test closed-loop-ends {|H| is one far inside the loop and |G| far outside} -body {
    set inside [model::closed_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6 1e3]
    set outside [model::closed_loop 200e-6 22e3 18e-12 0.9e-12 60e6 28.3 125e6 50e6]
    list [near $inside 1 1e-4] [expr {$outside < 0.01}]
} -result {1 1}

# ---------------------------------------------------------------- lane deviation

test lane-deviation-shift {the shift that leaves a smooth deviation is found} -body {
    set pi [expr {acos(-1)}]
    set dtc {}
    for {set n 0} {$n < 240} {incr n} {
        lappend dtc [expr {(($n * 7919) % 101 - 50) * 1e-13}]
    }
    set smooth {}
    set pfd {}
    for {set n 0} {$n < 200} {incr n} {
        set value [expr {2e-12 * sin(2 * $pi * $n / 80.0)}]
        lappend smooth $value
        lappend pfd [expr {[lindex $dtc [expr {$n + 11}]] - $value}]
    }
    lassign [model::lane_deviation $dtc $pfd 30] shift deviations
    list $shift [near [lindex $deviations 20] [lindex $smooth 20] 1e-18]
} -result {11 1}

test lane-deviation-short {too few DTC cycles for the shift fail} -body {
    model::lane_deviation [lrepeat 40 0.0] [lrepeat 30 0.0] 20
} -returnCodes error -match glob -result {*do not cover*}

# ---------------------------------------------------------------- calibration trace

test trace-read {trace lines give their fields, other lines are left} -body {
    set rows [model::read_trace [file join $cases model_trace.log]]
    list [llength $rows] [lindex $rows 1] [format %.3f [expr {[lindex $rows end 0] * 1e6}]]
} -result {4 {4.869e-6 4 1 777 2990 15360 8 16 0} 13.069}

test trace-garbled {a trace line that does not parse fails} -body {
    model::read_trace [file join $cases model_trace_garbled.log]
} -returnCodes error -match glob -result {*does not parse*}

test trace-empty {a log without a trace fails} -body {
    model::read_trace [file join $cases model_trace_empty.log]
} -returnCodes error -match glob -result {*no trace*}

test trace-missing {a missing log fails} -body {
    model::read_trace [file join $cases model_no_such.log]
} -returnCodes error -match glob -result {*no log*}

# Trace rows every 256 cycles from lock at 5 us: the gain walks from start
# by step an LSB a row to final and stays there with a dither of one LSB.
proc walk {start final {count 40}} {
    set rows {}
    set gain $start
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {5e-6 + $n * 256 * 8e-9}]
        if {$gain != $final} {
            set gain [expr {$gain + ($final > $gain ? 10 : -10)}]
        }
        lappend rows [list $time 4 1 0x19 [expr {$gain + $n % 2}] 15360 7 16 0]
    }
    return $rows
}

test convergence-known {a gain walking 10 LSB a row from 100 LSB off converges at row 8} -body {
    set result [model::convergence [walk 3000 2900] 5e-6 [expr {5e-6 + 40 * 2048e-9}]]
    list [near [dict get $result gain] 2900.5 0.01] [dict get $result trim] \
        [near [dict get $result time] [expr {5e-6 + 8 * 2048e-9}] 1e-12]
} -result {1 7 1}

test convergence-below {the same walk from below converges at the same row} -body {
    set result [model::convergence [walk 2800 2900] 5e-6 [expr {5e-6 + 40 * 2048e-9}]]
    near [dict get $result time] [expr {5e-6 + 8 * 2048e-9}] 1e-12
} -result 1

test convergence-late {a gain that settles within a trim window of the end fails} -body {
    model::convergence [walk 3300 2900] 5e-6 [expr {5e-6 + 40 * 2048e-9}]
} -returnCodes error -match glob -result {*not converged 8.192 us before the end*}

test convergence-hold {the same walk passes once the run goes on for a trim window} -body {
    set result [model::convergence [walk 3300 2900 48] 5e-6 [expr {5e-6 + 48 * 2048e-9}]]
    near [dict get $result time] [expr {5e-6 + 38 * 2048e-9}] 1e-12
} -result 1

test convergence-dither {a trim dithering between two codes has converged, a jump of two has not} -body {
    set rows [walk 3000 2900]
    for {set n 20} {$n < 40} {incr n 2} {
        lset rows $n 6 8
    }
    set dither [model::convergence $rows 5e-6 [expr {5e-6 + 40 * 2048e-9}]]
    lset rows 35 6 5
    list [near [dict get $dither time] [expr {5e-6 + 8 * 2048e-9}] 1e-12] \
        [catch {model::convergence $rows 5e-6 [expr {5e-6 + 40 * 2048e-9}]}]
} -result {1 1}

test convergence-unlocked {a run that leaves lock fails} -body {
    set rows [walk 3000 2900]
    lset rows 30 1 1
    model::convergence $rows 5e-6 1e-4
} -returnCodes error -match glob -result {*left lock*}

test convergence-garbled {a row that is no trace row fails} -body {
    model::convergence [concat [walk 3000 2900] {{1e-5 4 1}}] 5e-6 1e-4
} -returnCodes error -match glob -result {*not a trace row*}

test registers {the calibration registers split the word and force lock after the wait} -body {
    model::calibration_registers 11793743 20 3740 11800 16 600
} -result {{0 F54F} {1 00B3} {4 0014} {7 0E9C} {8 2E18} {9 0010} {2 000F} {wait 600} lock}

test sampler-terms {offset at trim 16 and the mean step come from the centres} -body {
    lassign [model::sampler_terms {0 -44e-12 16 4e-12 31 49e-12}] offset step
    list [near $offset 4e-12 1e-18] [near $step 3e-12 1e-18]
} -result {1 1}

test sampler-terms-reversed {a trim that moves the decision earlier fails} -body {
    model::sampler_terms {0 49e-12 16 4e-12 31 -44e-12}
} -returnCodes error -match glob -result {*not later with the code*}

test sampler-terms-missing {centres of the 4-bit trim, without trim 16, fail} -body {
    model::sampler_terms {0 -20e-12 8 4e-12 15 25e-12}
} -returnCodes error -match glob -result {*not measured at trim 16*}

test sampler-terms-garbled {a centre that is no number fails} -body {
    model::sampler_terms {0 -44e-12 16 x 31 49e-12}
} -returnCodes error -match glob -result {*centre at trim 16 is 'x'*}

# ---------------------------------------------------------------- sampler model

# Decision of the sampler model with fb rising offset after refd. refd and
# fb come through 50 ohm with 50 ps edges, and the decision is read 5 ns on.
proc sampler_decision {t_offset trim offset} {
    set build [file normalize [file join [file dirname [info script]] .. build]]
    set folder [file join $build tests sampler]
    file mkdir $folder
    set osdi [file join $build osdi early_sampler.osdi]
    set start [expr {2.0e-9 + $offset}]
    set bits [lmap bit {0 1 2 3 4} {expr {(($trim >> $bit) & 1) ? "vddt" : "0"}}]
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
    list [sampler_decision 0 16 -2e-12] [sampler_decision 0 16 2e-12]
} -result {1 0}

test sampler-offset {a 5 ps offset moves the decision by 5 ps} -body {
    list [sampler_decision 5e-12 16 3e-12] [sampler_decision 5e-12 16 7e-12]
} -result {1 0}

test sampler-trim {trim 19 moves the decision 9 ps later, trim 12 12 ps earlier} -body {
    list [sampler_decision 0 19 7e-12] [sampler_decision 0 19 11e-12] \
        [sampler_decision 0 12 -14e-12] [sampler_decision 0 12 -10e-12]
} -result {1 0 1 0}

test sampler-trim-ends {trim 31 moves the decision 45 ps later, trim 0 48 ps earlier} -body {
    list [sampler_decision 0 31 43e-12] [sampler_decision 0 31 47e-12] \
        [sampler_decision 0 0 -50e-12] [sampler_decision 0 0 -46e-12]
} -result {1 0 1 0}

cleanupTests
