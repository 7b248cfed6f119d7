# ----------------------------------------------------------------------------
# logic.test   readers and checks of the logic bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc log_of {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- known answers

test reset-clean {a log with every output known gives 0} -body {
    logic::reset_unknowns [log_of logic_reset_clean.log]
} -result 0

test reset-unknown {three named unknown bits give 3} -body {
    logic::reset_unknowns [log_of logic_reset_unknown.log]
} -result 3

test reset-count-mismatch {a count that differs from the named bits fails} -body {
    regsub -line {^unknown output bit trim\[1\]\n} [log_of logic_reset_unknown.log] {} text
    logic::reset_unknowns $text
} -returnCodes error -match glob -result {*names 2 unknown bits but counts 3*}

# ---------------------------------------------------------------- bad logs

test reset-garbled {a summary without a number fails} -body {
    logic::reset_unknowns [log_of logic_reset_garbled.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test reset-empty {an empty log fails} -body {
    logic::reset_unknowns ""
} -returnCodes error -match glob -result {*0 summary lines*}

test reset-fatal {a fatal line fails even beside a summary} -body {
    logic::reset_unknowns [log_of logic_reset_fatal.log]
} -returnCodes error -match glob -result {*FATAL*}

test reset-twice {two summaries fail} -body {
    set text [log_of logic_reset_clean.log]
    logic::reset_unknowns $text$text
} -returnCodes error -match glob -result {*2 summary lines*}

test reset-nothing-watched {a run that sampled nothing fails} -body {
    logic::reset_unknowns "synth_ctrl_reset_tb: 0 unknown output bits after reset, 41 watched over 0 samples\n"
} -returnCodes error -match glob -result {*over 0 samples*}

# ---------------------------------------------------------------- trace

proc text_of {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test trace-lines {every trace line is taken, one behind a progress report} -body {
    set trace [logic_bench::trace [text_of logic_trace_good.log]]
    list [llength $trace] [lmap line $trace {dict get $line state}] [dict get [lindex $trace 1] time]
} -result {5 {1 2 4 4 1} 2.12e-6}

test trace-fields {status is read as hexadecimal and the other fields as decimal} -body {
    set line [lindex [logic_bench::trace [text_of logic_trace_good.log]] 3]
    list [dict get $line status] [dict get $line gain] [dict get $line ratio] [dict get $line trim] \
        [dict get $line vco] [dict get $line locked]
} -result {1035 4096 11730 7 17 1}

test trace-unknown {a trace line with unknown bits fails} -body {
    logic_bench::trace [text_of logic_trace_unknown.log]
} -returnCodes error -match glob -result {*status 020X*does not parse*}

test trace-missing {a log without a trace fails} -body {
    logic_bench::trace "synth_ctrl_full_cosim: 5 register writes from registers.txt\n"
} -returnCodes error -match glob -result {*no trace*}

test bit-times {first set and last clear of a status bit} -body {
    set trace [logic_bench::trace [text_of logic_trace_good.log]]
    lmap bit {0 1 2} {
        lmap time [logic_bench::bit_times $trace $bit] {
            if {$time eq ""} {string cat never} else {format %.4g $time}
        }
    }
} -result {{1.23e-05 1.639e-05} {1.434e-05 1.23e-05} {never 1.639e-05}}

test trims-known {the standing code and every later one, from a logged trace} -body {
    set trace [logic_bench::trace [text_of logic_trace_good.log]]
    list [logic_bench::trims $trace 5e-6] [logic_bench::trims $trace 13e-6]
} -result {{7 8} 7}

test trims-order {codes come back in rising order whichever is read first} -body {
    set up [lmap {time trim} {1e-6 30 2e-6 31 3e-6 30 4e-6 29} {dict create time $time trim $trim}]
    set down [lmap {time trim} {1e-6 31 2e-6 30 3e-6 31 4e-6 29} {dict create time $time trim $trim}]
    list [logic_bench::trims $up 2.5e-6] [logic_bench::trims $down 2.5e-6] \
        [logic_bench::trims $up 3.5e-6] [logic_bench::trims $down 3.5e-6]
} -result {{29 30 31} {29 30 31} {29 30} {29 31}}

test trims-no-standing {a start before the first line fails} -body {
    logic_bench::trims [logic_bench::trace [text_of logic_trace_good.log]] 1e-8
} -returnCodes error -match glob -result {*no trace line at or before*}

# ---------------------------------------------------------------- register dumps

test dumps-good {two dumps of 15 registers, the second with the refused bit} -body {
    set dumps [logic_bench::dumps [text_of logic_dump_good.log]]
    list [llength $dumps] [lindex [dict get [lindex $dumps 1] values] 3] [lindex [dict get [lindex $dumps 0] values] 14] \
        [dict get [lindex $dumps 0] time]
} -result {2 772 32768 1.2052015e-5}

test dumps-short {a dump of 14 registers fails} -body {
    logic_bench::dumps [text_of logic_dump_short.log]
} -returnCodes error -match glob -result {*14 registers, not 15*}

test dumps-garbled {a dump field out of order fails} -body {
    logic_bench::dumps "synth_ctrl_full_cosim: 5 ps registers 1:f7cf 0:00b3\n"
} -returnCodes error -match glob -result {*'1:f7cf' does not parse*}

# ---------------------------------------------------------------- event edges

# Event files in the form that ngspice's event dump takes, written here.
set events [makeFile {$timescale 1 ps $end
$var wire 1 ! ref $end
$var wire 1 " fb $end
$enddefinitions $end
$dumpvars
1!
0"
$end
#813
1"
#2519
0"
#4000
0!
#5930
1"
#8000
1!
#9342
0"} logic_events.txt]
set events_no_timescale [makeFile {$var wire 1 ! ref $end
$enddefinitions $end
#5
1!} logic_events_no_timescale.txt]

test vcd-edges {rising edges of each node in seconds, the initial level left out} -body {
    set edges [logic_bench::vcd_edges $events {fb ref}]
    list [dict get $edges fb] [dict get $edges ref]
} -result {{8.13e-10 5.93e-9} 8e-9}

test vcd-count {edges counted from start to before stop} -body {
    set edges [logic_bench::vcd_edges $events {fb}]
    list [logic_bench::count_edges [dict get $edges fb] 0 5.93e-9] [logic_bench::count_edges [dict get $edges fb] 0 6e-9]
} -result {1 2}

test vcd-missing-node {a node the file does not declare fails} -body {
    logic_bench::vcd_edges $events {fb early}
} -returnCodes error -match glob -result {*no node early*}

test vcd-no-timescale {a file without its timescale fails} -body {
    logic_bench::vcd_edges $events_no_timescale {ref}
} -returnCodes error -match glob -result {*no timescale*}

test vcd-missing-file {a missing event file fails} -body {
    logic_bench::vcd_edges [file join $::cases no_such.vcd] {ref}
} -returnCodes error -match glob -result {*no event file*}

# ---------------------------------------------------------------- vtune window

test window-known {lowest and highest vtune over an interval} -body {
    set samples [logic_bench::samples [file join $::cases logic_vtune.dat]]
    set window [logic_bench::window $samples 1.5e-6 4.5e-6 0.3 0.9]
    list [format %.3f [dict get $window low]] [format %.3f [dict get $window high]] [dict get $window inside]
} -result {0.440 0.620 1}

test window-order {the extremes do not depend on the order of the samples} -body {
    set samples [lreverse [logic_bench::samples [file join $::cases logic_vtune.dat]]]
    set window [logic_bench::window $samples 0 5e-6 0.3 0.9]
    list [format %.3f [dict get $window low]] [format %.3f [dict get $window high]]
} -result {0.440 0.870}

test window-outside-high {a sample above the window fails it} -body {
    set samples [logic_bench::samples [file join $::cases logic_vtune.dat]]
    dict get [logic_bench::window $samples 0 5e-6 0.3 0.84] inside
} -result 0

test window-outside-low {a sample below the window fails it} -body {
    set samples [logic_bench::samples [file join $::cases logic_vtune.dat]]
    dict get [logic_bench::window $samples 3.5e-6 5e-6 0.45 0.9] inside
} -result 0

test window-empty {an interval without samples fails} -body {
    set samples [logic_bench::samples [file join $::cases logic_vtune.dat]]
    logic_bench::window $samples 1.2e-6 1.8e-6 0.3 0.9
} -returnCodes error -match glob -result {*no vtune sample*}

test window-garbled {a sample that is not a number fails} -body {
    set samples [logic_bench::samples [file join $::cases logic_vtune_garbled.dat]]
    logic_bench::window $samples 0 5e-6 0.3 0.9
} -returnCodes error -match glob -result {*}

test samples-missing {a missing vtune table fails} -body {
    logic_bench::samples [file join $::cases no_such_vtune.dat]
} -returnCodes error -match glob -result {*}

# ---------------------------------------------------------------- gain settling

proc gains {values} {
    set trace {}
    set time 0
    foreach value $values {
        lappend trace [dict create time [incr time] gain $value]
    }
    return $trace
}

test settle-worst-high {the worst gain above its ideal value with its sign} -body {
    format %.3f [logic_bench::settle [gains {2000 2800 2905 2850 2860}] 2 2850]
} -result 1.930

test settle-worst-low {the worst gain below its ideal value, before the high one} -body {
    format %.3f [logic_bench::settle [gains {2000 2794 2850 2905}] 2 2850 3]
} -result -1.965

test settle-worst-low-last {the same worst with the low value last} -body {
    format %.3f [logic_bench::settle [gains {2000 2905 2850 2794}] 2 2850 3]
} -result -1.965

test settle-from-start {lines before the start are left out} -body {
    format %.3f [logic_bench::settle [gains {1425 2850 2850 2850 2850}] 2 2850]
} -result 0.000

test settle-factor-two {a gain at half its ideal value reads -50 %} -body {
    format %.1f [logic_bench::settle [gains {1425 1425 1425 1425}] 0 2850]
} -result -50.0

test settle-too-few {fewer trace lines than asked fail} -body {
    logic_bench::settle [gains {2850 2850 2850}] 0 2850
} -returnCodes error -match glob -result {*too few*}

test settle-no-ideal {an ideal gain of zero fails} -body {
    logic_bench::settle [gains {2850 2850 2850 2850}] 0 0
} -returnCodes error -match glob -result {*positive*}

# ---------------------------------------------------------------- figures and settings

test figures-good {the typical figures file gives every figure} -body {
    set figures [logic_bench::figures [file join $::cases logic_figures_typ.txt]]
    list [dict get $figures vdd] [dict get $figures band_fmin_low] [dict get $figures trim_step_ps]
} -result {1.20 20 4.371}

test figures-garbled {a value that is not a number fails} -body {
    logic_bench::figures [file join $::cases logic_figures_garbled.txt]
} -returnCodes error -match glob -result {*dtc_fine_ps*3.2959q*}

test figures-missing {a figure left out fails} -body {
    logic_bench::figures [file join $::cases logic_figures_missing.txt]
} -returnCodes error -match glob -result {*gives no trim_step_ps*}

test log-figures-repeated {a bench log that gives a figure twice fails} -body {
    logic_bench::log_figures [file join $::cases logic_bench_log.txt]
} -returnCodes error -match glob -result {*icp_ua twice*}

test hermite-known {a cubic is recovered from its values and gains at both window ends} -body {
    set h 0.27
    set f {x {expr {3.5e9 + 60e6 * $x - 20e6 * $x ** 2 - 100e6 * $x ** 3}}}
    set g {x {expr {60e6 - 40e6 * $x - 300e6 * $x ** 2}}}
    lmap value [logic_bench::hermite [apply $f -$h] [apply $f $h] [apply $g -$h] [apply $g $h] $h] {
        format %.6g $value
    }
} -result {3.5e+09 6e+07 -2e+07 -1e+08}

test corner-band-end {the band end nearer the target gives the curve} -body {
    set figures [logic_bench::figures [file join $::cases logic_figures_typ.txt]]
    list [dict get [logic_bench::corner_settings $figures 3.45e9] band_ref] \
        [dict get [logic_bench::corner_settings $figures 3.62e9] band_ref] \
        [format %.4g [dict get [logic_bench::corner_settings $figures 3.45e9] band_step]]
} -result {20 10 1.686e+07}

test ideal-gain {gain of the reset word on a 150.933 ps coarse step} -body {
    format %.1f [logic_bench::ideal_gain 11794383 150.933e-12]
} -result 2885.2

test word-writes {the low half goes first} -body {
    logic_bench::word_writes 11794383
} -result {{0 f7cf} {1 00b3}}

test word-of-frequency {word of 3.5 GHz is alpha 2/3} -body {
    logic_bench::word 3.5e9
} -result 11184811

test loop-settings {the reset word at typical takes band 15 and the ideal coefficients} -body {
    set settings [logic::loop typ 11794383]
    list [dict get $settings band] [dict get $settings gain] [dict get $settings ratio] \
        [format %.5g [dict get $settings target]]
} -result {15 2925 11340 3.5273e+09}

test loop-settings-slow {the slow corner takes its own band end and supply} -body {
    set settings [logic::loop slow 13824426]
    list [dict get $settings band_ref] [dict get $settings vdd] [format %.4g [dict get $settings band_step]]
} -result {3 1.14 1.88e+07}

test phase-seeded {a run's start phase depends on its name alone} -body {
    set first [logic::phase "slow alpha_600"]
    set again [logic::phase "slow alpha_600"]
    set other [logic::phase "fast alpha_600"]
    list [expr {$first == $again}] [expr {$first != $other}] [expr {$first >= 0 && $first < 360}]
} -result {1 1 1}


# ---------------------------------------------------------------- relock and cold start

set relock_log "synth_ctrl_full_cosim: 5 register writes from registers.txt
 Reference value :  1.0e-08synth_ctrl_full_cosim: 18025 ps write 0 f7cf
synth_ctrl_full_cosim: 26025 ps write 1 00b3
synth_ctrl_full_cosim: 34025 ps write 2 0003
synth_ctrl_full_cosim: 40000 ps state 1 locked 0 status 0000 gain 2920 ratio 10888 trim 8 vco 16 ilfd 8
synth_ctrl_full_cosim: 240064025 ps write 0 9d05
synth_ctrl_full_cosim: 240072025 ps write 1 00a5
"

test writes-known {write lines give time, address and data, other lines left out} -body {
    lmap write [logic_bench::writes $relock_log] {
        lassign $write time address data
        format "%.6g %d %04x" $time $address $data
    }
} -result {{1.8025e-08 0 f7cf} {2.6025e-08 1 00b3} {3.4025e-08 2 0003} {0.000240064 0 9d05} {0.000240072 1 00a5}}

test writes-garbled {a write line with an unknown bit fails} -body {
    logic_bench::writes "synth_ctrl_full_cosim: 26025 ps write 1 00x3\n"
} -returnCodes error -match glob -result {*'synth_ctrl_full_cosim: 26025 ps write 1 00x3' does not parse*}

test word-time-known {the upper half of a word completes it, from start on} -body {
    set writes [logic_bench::writes $relock_log]
    list [format %.6g [logic_bench::word_time $writes 0]] [format %.6g [logic_bench::word_time $writes 1e-6]]
} -result {2.6025e-08 0.000240072}

test word-time-none {no word write after start fails} -body {
    logic_bench::word_time [logic_bench::writes $relock_log] 1e-3
} -returnCodes error -match glob -result {*no word write*}

proc status_trace {pairs} {
    lmap {time status} $pairs {dict create time $time status $status}
}

test lock-from-known {the first clear line after start, then the first set line} -body {
    logic_bench::lock_from [status_trace {1e-6 0x10 2e-6 0x11 3e-6 0x10 4e-6 0x08 5e-6 0x19 6e-6 0x10}] 2.5e-6
} -result {3e-6 5e-6}

test lock-from-held {a bit set before any clear line is not a new lock} -body {
    logic_bench::lock_from [status_trace {1e-6 0x01 2e-6 0x01 3e-6 0x00}] 0
} -result {3e-6 {}}

test lock-from-never {a lock bit that never sets gives no declaration} -body {
    logic_bench::lock_from [status_trace {1e-6 0x08 2e-6 0x10}] 0
} -result {1e-6 {}}

test lock-from-empty {a trace that ends before start fails} -body {
    logic_bench::lock_from [status_trace {1e-6 0x01}] 2e-6
} -returnCodes error -match glob -result {*no trace line*}

test phase-errors-known {each refd edge takes the nearest fb edge, with the error's sign} -body {
    lmap pair [logic_bench::phase_errors {0 8e-9 16e-9} {-3e-9 1e-12 8.005e-9 15.99e-9 24e-9}] {
        format %.3g [expr {[lindex $pair 1] * 1e12}]
    }
} -result {1 5 -10}

test phase-errors-missing-fb {a missing fb edge pairs with the nearer neighbour} -body {
    lmap pair [logic_bench::phase_errors {0 8e-9 16e-9} {1e-12 15.99e-9}] {
        format %.4g [expr {[lindex $pair 1] * 1e12}]
    }
} -result {1 7990 -10}

test phase-errors-empty {no fb edge fails} -body {
    logic_bench::phase_errors {0 8e-9} {}
} -returnCodes error -match glob -result {*0 fb edges*}

proc error_list {errors {period 8e-9}} {
    set result {}
    set time 0.0
    foreach error $errors {
        lappend result [list $time [expr {$error * 1e-12}]]
        set time [expr {$time + $period}]
    }
    return $result
}

test settle-time-known {time from start to the first edge of the last run inside the bound} -body {
    set errors [error_list [concat {900 -40 25 -19 12 21 -15} [lrepeat 8 5]]]
    format %.3g [logic_bench::settle_time $errors 8e-9 20e-12 4]
} -result 4e-08

test settle-time-bound {half the bound moves the settling point} -body {
    set errors [error_list [concat {900 -40 25 -19 12 21 -15} [lrepeat 8 5]]]
    format %.3g [logic_bench::settle_time $errors 8e-9 10e-12 4]
} -result 4.8e-08

test settle-time-sign {a negative error outside the bound counts as a positive one} -body {
    set errors [error_list [concat {900 -40 25 -19 12 -21 -15} [lrepeat 8 -5]]]
    format %.3g [logic_bench::settle_time $errors 8e-9 20e-12 4]
} -result 4e-08

test settle-time-unsettled {an error outside the bound at the end fails} -body {
    logic_bench::settle_time [error_list [concat [lrepeat 8 5] 30]] 0 20e-12 4
} -returnCodes error -match glob -result {*not within 20 ps for the last 4 edges (only 0)*}

test settle-time-short-tail {too few edges inside the bound fail} -body {
    logic_bench::settle_time [error_list {30 5 5}] 0 20e-12 4
} -returnCodes error -match glob -result {*(only 2)*}

test settle-time-garbled {an error that is not a number fails} -body {
    logic_bench::settle_time [list {0 5e-12} {8e-9 nan} {16e-9 5e-12}] 0 20e-12 1
} -returnCodes error -match glob -result {*'nan'*not a number*}

test settle-time-none {no edge after start fails} -body {
    logic_bench::settle_time [error_list {5 5}] 1e-6 20e-12 1
} -returnCodes error -match glob -result {*no phase error*}

test relock-steps {one percent up from alpha 0.600 and down from 0.824} -body {
    lmap step [logic_bench::relock_steps] {
        lassign $step name from to
        list $name [format %.4f [expr {(4.0 + $to / 16777216.0) / (4.0 + $from / 16777216.0)}]]
    }
} -result {{up_from_0600 1.0100} {down_from_0824 0.9900}}

test relock-worst {the longest of each figure, in both orders} -body {
    set first [dict create cold_start 210e-6 relock 131e-6 settle 5e-6]
    set second [dict create cold_start 215e-6 relock 130e-6 settle 0.6e-6]
    lmap results [list [list $first $second] [list $second $first]] {
        dict map {name value} [logic_bench::relock_worst $results] {format %.4g [expr {$value * 1e6}]}
    }
} -result {{cold_start 215 relock 131 settle 5} {cold_start 215 relock 131 settle 5}}

test relock-worst-unreached {a figure that one run did not reach has no worst} -body {
    set first [dict create cold_start 210e-6 relock "" settle 5e-6]
    set second [dict create cold_start 215e-6 relock 130e-6 settle 0.6e-6]
    list [dict get [logic_bench::relock_worst [list $second $first]] relock] \
        [dict get [logic_bench::relock_worst [list $first $second]] relock]
} -result {{} {}}

test relock-worst-garbled {a figure that is not a number fails} -body {
    logic_bench::relock_worst [list [dict create cold_start 210e-6 relock 131us settle 5e-6]]
} -returnCodes error -match glob -result {*relock = '131us'*}

test relock-worst-missing {a result without a figure, or no result, fails} -body {
    list [catch {logic_bench::relock_worst [list [dict create cold_start 210e-6 settle 5e-6]]} message] $message \
        [catch {logic_bench::relock_worst {}} message] $message
} -result {1 {logic_bench: a relock result gives no relock} 1 {logic_bench: no relock result to judge}}

test release-time {reset is released 1.25 reference periods and half its edge in} -body {
    format %.5g [logic_bench::release_time 125e6]
} -result 1.0025e-08
# ---------------------------------------------------------------- sampler trim

proc pfd_lines {t_offset trim_step} {
    set folder [makeDirectory logic_pfd]
    set path [file join $folder pfd.sp]
    set channel [open $path w]
    logic_bench::pfd $channel 200e-12 $t_offset $trim_step
    close $channel
    set channel [open $path r]
    set text [read $channel]
    close $channel
    removeDirectory logic_pfd
    return $text
}

test pfd-taps {codes 0, 16 and 31 sit 48 ps before, at and 45 ps after wait plus offset} -body {
    set text [pfd_lines 5e-12 3e-12]
    lmap code {0 16 31} {
        regexp "\n\\.model tap$code d_buffer rise_delay=(\\S+) " $text -> delay
        format %.1f [expr {$delay * 1e12}]
    }
} -result {157.0 205.0 250.0}

test pfd-select {trim4 is the most significant line, every code has its own tap} -body {
    set text [pfd_lines 0 3e-12]
    list [regexp {Atsel16 \[trim0_n trim1_n trim2_n trim3_n trim4\] tsel16 gate} $text] \
        [regexp {Atsel31 \[trim0 trim1 trim2 trim3 trim4\] tsel31 gate} $text] \
        [regexp -all {\nAtdel\d+ } $text] [regexp -all {\nAtrimn\d } $text]
} -result {1 1 32 5}

proc deck_text {settings} {
    set folder [makeDirectory logic_deck]
    set path [file join $folder loop.sp]
    catch {logic_bench::deck $path $settings} message
    set text ""
    if {[file exists $path]} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    }
    removeDirectory logic_deck
    list $message $text
}

test deck-trim-lines {the image drives five trim lines, trim4 first as its MSB} -body {
    lassign [deck_text {trim_step 3e-12}] message text
    regexp {pre_d trim4 trim3 trim2 trim1 trim0\] synth_ctrl_full_vvp} $text
} -result 1

test deck-trim-reach {an offset that leaves code 0 no delay fails, 16 codes below the middle} -body {
    lindex [deck_text {t_offset -160e-12 trim_step 3e-12}] 0
} -match glob -result {*leaves no delay to the decision*}

test deck-trim-step {a trim step of zero fails} -body {
    lindex [deck_text {trim_step 0}] 0
} -match glob -result {*trim_step*}

test deck-dtc-linear {without a table the DTC's delays follow its two steps} -body {
    lassign [deck_text {t_coarse 150e-12 t_fine 3e-12 t_zero 0.3e-9}] message text
    list [regexp {model coarse3 d_buffer rise_delay=4.51e-10 } $text] [regexp {model fine10 d_buffer rise_delay=3.3e-10 } $text]
} -result {1 1}

test deck-dtc-table {a table's delays, counted from code 0, replace the steps} -body {
    set coarse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {2e-9 + $code * 150e-12 + ($code == 3 ? 10e-12 : 0)}}]
    set table [dict create coarse $coarse fine {{0 1e-9} {10 1.04e-9} {63 1.2e-9}}]
    lassign [deck_text [dict create t_coarse 1e-12 t_fine 1e-12 t_zero 0.3e-9 table $table]] message text
    list [regexp {model coarse3 d_buffer rise_delay=4.61e-10 } $text] [regexp {model fine10 d_buffer rise_delay=3.4e-10 } $text] \
        [regexp {model fine5 d_buffer rise_delay=3.2e-10 } $text]
} -result {1 1 1}

test deck-dtc-table-short {a table without 16 coarse delays fails} -body {
    lindex [deck_text [dict create table {coarse {0 1e-10} fine {{0 0} {63 2e-10}}}]] 0
} -match glob -result {*2 coarse delays, not 16*}

# ---------------------------------------------------------------- lane clock

# Feedback edges of a loop at alpha 0.6 (4, 5, 5, 4, 5 output periods), each
# moved by its deviation in s.
proc feedback_edges {deviations {t_out 0}} {
    if {$t_out == 0} {
        set t_out [expr {1.0 / (4.6 * 125e6)}]
    }
    set edges {}
    set whole 0
    set index 0
    foreach deviation $deviations {
        lappend edges [expr {1e-6 + $whole * $t_out + $deviation}]
        incr whole [lindex {4 5 5 4 5} [expr {$index % 5}]]
        incr index
    }
    return $edges
}

proc tone {count amplitude cycles} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$amplitude * sin(2 * acos(-1) * $cycles * $n / $count)}]
    }
    return $result
}

test lane-tone-known {a 5 ps tone at 1.22 MHz on the lane clock reads -40.9 dBc there} -body {
    set t_out [expr {1.0 / (4.6 * 125e6)}]
    set deviations [logic_bench::lane_deviations [feedback_edges [tone 1024 5e-12 10]] $t_out 0 1024]
    set figures [model::lane_figures $deviations 125e6 [expr {1.0 / $t_out}] {}]
    list [format %.1f [dict get $figures spur_dbc]] [format %.3f [expr {[dict get $figures spur_hz] / 1e6}]]
} -result {-40.9 1.221}

test lane-tone-half {half the tone reads 6 dB lower} -body {
    set t_out [expr {1.0 / (4.6 * 125e6)}]
    set deviations [logic_bench::lane_deviations [feedback_edges [tone 1024 2.5e-12 10]] $t_out 0 1024]
    format %.1f [dict get [model::lane_figures $deviations 125e6 [expr {1.0 / $t_out}] {}] spur_dbc]
} -result -46.9

test lane-late-edge {an edge 3 ps late reads 3 ps above the others} -body {
    set t_out [expr {1.0 / (4.6 * 125e6)}]
    set deviations [lrepeat 64 0.0]
    lset deviations 20 3e-12
    set result [logic_bench::lane_deviations [feedback_edges $deviations] $t_out 0 64]
    format %.2f [expr {([lindex $result 20] - [lindex $result 19]) * 1e12}]
} -result 3.00

test lane-trend {a frequency error of 1 ppm leaves no deviation} -body {
    set t_out [expr {1.0 / (4.6 * 125e6)}]
    set deviations [logic_bench::lane_deviations [feedback_edges [lrepeat 256 0.0] [expr {$t_out * 1.000001}]] $t_out 0 256]
    expr {[model::peak_magnitude $deviations] < 1e-16}
} -result 1

test lane-from-start {edges before start are left out} -body {
    set t_out [expr {1.0 / (4.6 * 125e6)}]
    llength [logic_bench::lane_deviations [feedback_edges [lrepeat 100 0.0]] $t_out 1.1e-6 64]
} -result 64

test lane-missing-edge {a missing edge leaves two divisions between edges and fails} -body {
    set t_out [expr {1.0 / (4.6 * 125e6)}]
    set edges [feedback_edges [lrepeat 64 0.0]]
    logic_bench::lane_deviations [lreplace $edges 30 30] $t_out 0 63
} -returnCodes error -match glob -result {*9 output periods apart*}

test lane-too-few {fewer edges than asked fail} -body {
    logic_bench::lane_deviations [feedback_edges [lrepeat 10 0.0]] 1.7e-9 0 16
} -returnCodes error -match glob -result {*10 feedback edges*not 16*}

test lane-garbled {an edge that is not a number fails} -body {
    logic_bench::lane_deviations {0 7e-9 x 2.1e-8} 1.7e-9 0 4
} -returnCodes error -match glob -result {*'x' is not a number*}

# ---------------------------------------------------------------- calibration runs

proc calibration_run {name spur jitter {failed ""} {held 1}} {
    dict create name $name spur_dbc $spur spur_hz 61e3 jitter_s $jitter failed $failed held $held
}

test calibration-worst-first {the strongest line and the largest jitter, the worst run first} -body {
    set worst [logic_bench::calibration_worst [list [calibration_run 0600 -35.0 1e-12] [calibration_run 0703 -50.0 3e-12]]]
    list [dict get $worst name] [dict get $worst spur_dbc] [dict get $worst jitter_s] [dict get $worst failures]
} -result {0600 -35.0 3e-12 0}

test calibration-worst-last {the same worst with the runs in the other order} -body {
    set worst [logic_bench::calibration_worst [list [calibration_run 0703 -50.0 3e-12] [calibration_run 0600 -35.0 1e-12]]]
    list [dict get $worst name] [dict get $worst spur_dbc] [dict get $worst jitter_s]
} -result {0600 -35.0 3e-12}

test calibration-failures {a failed calibration and a lost lock each count} -body {
    dict get [logic_bench::calibration_worst [list [calibration_run a -60 1e-12 2.5e-4] \
        [calibration_run b -60 1e-12 "" 0] [calibration_run c -60 1e-12]]] failures
} -result 2

test calibration-empty {no run fails} -body {
    logic_bench::calibration_worst {}
} -returnCodes error -match glob -result {*no calibration run*}

test calibration-garbled {a run without its line fails} -body {
    logic_bench::calibration_worst [list [dict remove [calibration_run a -60 1e-12] spur_dbc]]
} -returnCodes error -match glob -result {*gives no spur_dbc*}

test calibration-words {the three words are alpha 0.6003, 0.7030 and 0.8003} -body {
    lmap {name word} [logic_bench::calibration_words] {format %.4f [expr {$word / 16777216.0}]}
} -result {0.6003 0.7030 0.8003}

cleanupTests
