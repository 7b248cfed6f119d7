# ----------------------------------------------------------------------------
# timing.test   known-answer tests of the logic timing figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root lib timing.tcl]

# ---------------------------------------------------------------- report writers

# One path as report_checks prints it. A name longer than the column puts
# its description on a line of its own, as OpenSTA does.
proc path_text {start end group type launch slack} {
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    set check [expr {$type eq "max" ? "setup" : "hold"}]
    set required [expr {$launch + $slack}]
    set lines {}
    if {[string length $start] > 20} {
        lappend lines "Startpoint: $start"
        lappend lines "            (rising edge-triggered flip-flop clocked by ref_clk)"
    } else {
        lappend lines "Startpoint: $start (rising edge-triggered flip-flop clocked by ref_clk)"
    }
    lappend lines "Endpoint: $end (rising edge-triggered flip-flop clocked by ref_clk)"
    lappend lines "Path Group: $group" "Path Type: $type" ""
    lappend lines "   Delay     Time   Description"
    lappend lines [string repeat - 59]
    lappend lines [format "%8.3f %8.3f ^ %s/Q (sg13g2_dfrbpq_1)" $launch $launch $start]
    lappend lines [format "         %8.3f   data arrival time" $launch] ""
    lappend lines [format "         %8.3f   data required time" $required]
    lappend lines [format "         %8.3f   data arrival time" [expr {-$launch}]]
    lappend lines [string repeat - 59]
    lappend lines [format "         %8.3f   slack (%s)" $slack $verdict] "" ""
    return [join $lines \n]
}

proc endpoint_text {endpoint required actual {check setup}} {
    set slack [expr {$check eq "hold" ? $actual - $required : $required - $actual}]
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    format "%s (sg13g2_dfrbpq_1) %8.3f %8.3f %8.3f (%s)" $endpoint $required $actual $slack $verdict
}

proc endpoints_text {check group lines} {
    set type [expr {$check eq "hold" ? "min" : "max"}]
    set header [list "${type}_delay/$check group $group" "" \
        "                                     Required   Actual" \
        "Endpoint                                Delay    Delay    Slack" \
        [string repeat - 63]]
    join [concat $header $lines [list ""]] \n
}

proc statistics_text {area} {
    set lines {
        "=== synth_ctrl ==="
        "     7464        - wires"
        "     7490 1.01E+05 cells"
        "      209 2.65E+03   sg13g2_a21o_1"
        "      690 3.38E+04   sg13g2_dfrbpq_1"
        "        2   97.978   sg13g2_sdfrbpq_1"
        "      354 1.93E+03   sg13g2_inv_1"
        ""
    }
    if {$area ne ""} {
        lappend lines "   Chip area for module '\\synth_ctrl': $area"
    }
    join $lines \n
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- paths

set three_paths [join [list \
    [path_text fb_counter.fb_rst_n_reg {fb_counter.fb_binary[0]_reg} asynchronous max 0.993 4.475] \
    [path_text accumulator.first_reg {cf[3]_reg} ref_clk max 13.800 -6.006] \
    [path_text {fb_binary[0]_reg} {fb_binary[15]_reg} fb max 2.802 2.996]] ""]

test paths-known {three paths give their slacks, groups and points} -body {
    lmap path [timing::paths $three_paths] {
        list [dict get $path start] [dict get $path end] [dict get $path group] [dict get $path slack]
    }
} -result [list \
    [list fb_counter.fb_rst_n_reg {fb_counter.fb_binary[0]_reg} asynchronous 4.475] \
    [list accumulator.first_reg {cf[3]_reg} ref_clk -6.006] \
    [list {fb_binary[0]_reg} {fb_binary[15]_reg} fb 2.996]]

test paths-worst {the worst of three paths is the violated one} -body {
    set worst [timing::worst [timing::paths $three_paths]]
    list [dict get $worst start] [dict get $worst end] [dict get $worst slack]
} -result [list accumulator.first_reg {cf[3]_reg} -6.006]

test worst-first {the worst path is found in first place} -body {
    dict get [timing::worst [list {start a slack -0.5} {start b slack 0.25}]] start
} -result a

test worst-last {the worst path is found in last place} -body {
    dict get [timing::worst [list {start b slack 0.25} {start a slack -0.5}]] start
} -result a

test worst-empty {no path to choose from fails} -body {
    timing::worst {}
} -returnCodes error -match glob -result {*no path to choose from*}

test paths-hold {a hold path keeps its type} -body {
    set path [lindex [timing::paths [path_text {ilfd_band[1]_reg} {ilfd_band[1]} ref_clk min 0.101 0.101]] 0]
    list [dict get $path type] [dict get $path slack]
} -result {min 0.101}

# ---------------------------------------------------------------- bad reports

test paths-missing-file {a report that was not written fails} -body {
    timing::read_text [file join [temporaryDirectory] no_such.setup]
} -returnCodes error -match glob -result {*no report*}

test paths-empty {an empty report fails} -body {
    timing::paths ""
} -returnCodes error -match glob -result {*no path in the report*}

test paths-none-found {a report of no path fails} -body {
    timing::paths "No paths found.\n"
} -returnCodes error -match glob -result {*no path in the report*}

test paths-truncated {a path cut before its slack fails} -body {
    set text [path_text a_reg b_reg ref_clk max 1.0 2.0]
    timing::paths [string range $text 0 [string first "data required" $text]]
} -returnCodes error -match glob -result {*has no slack*}

test paths-slack-garbled {a slack that is not a number fails} -body {
    regsub {2\.000   slack} [path_text a_reg b_reg ref_clk max 1.0 2.0] {2.0x0   slack} text
    timing::paths $text
} -returnCodes error -match glob -result {*not understood*}

test paths-verdict-swapped {a negative slack marked MET fails} -body {
    regsub {VIOLATED} [path_text a_reg b_reg ref_clk max 9.0 -1.0] {MET} text
    timing::paths $text
} -returnCodes error -match glob -result {*marked MET*}

test paths-no-endpoint {a path without its endpoint fails} -body {
    regsub -line {^Endpoint:.*$} [path_text a_reg b_reg ref_clk max 1.0 2.0] {} text
    timing::paths $text
} -returnCodes error -match glob -result {*has no end*}

# ---------------------------------------------------------------- violations

set endpoints [join [list \
    [endpoints_text setup ref_clk [list \
        [endpoint_text {band_choice.landing_count[4]_reg/D} 7.773 14.441] \
        [endpoint_text {cf[3]_reg/D} 7.800 13.886] \
        [endpoint_text {band_choice.landing_count[1]_reg/D} 7.773 14.438] \
        [endpoint_text {cc[2]} 7.000 7.250]]] \
    [endpoints_text hold ref_clk [list \
        [endpoint_text {cf[0]_reg/D} 0.050 0.020 hold]]]] \n]

test violations-known {five endpoints with their checks and slacks} -body {
    lmap violation [timing::violations $endpoints] {
        list [dict get $violation endpoint] [dict get $violation check] [dict get $violation slack]
    }
} -result [list \
    [list {band_choice.landing_count[4]_reg/D} setup -6.668] \
    [list {cf[3]_reg/D} setup -6.086] \
    [list {band_choice.landing_count[1]_reg/D} setup -6.665] \
    [list {cc[2]} setup -0.25] \
    [list {cf[0]_reg/D} hold -0.03]]

test violations-registers {endpoints gathered by register, worst first} -body {
    timing::registers [timing::violations $endpoints]
} -result {{band_choice.landing_count 2 -6.668} {cf 2 -6.086} {cc 1 -0.25}}

test registers-order {the worst register leads in either input order} -body {
    set first  {{endpoint x_reg/D slack -2.0} {endpoint y_reg/D slack -1.0}}
    set second {{endpoint y_reg/D slack -1.0} {endpoint x_reg/D slack -2.0}}
    list [timing::registers $first] [timing::registers $second]
} -result {{{x 1 -2.0} {y 1 -1.0}} {{x 1 -2.0} {y 1 -1.0}}}

test violations-none {a report of no violation gives none} -body {
    timing::violations "No paths found.\n\n"
} -result {}

test violations-garbled {an endpoint line that is not understood fails} -body {
    timing::violations [endpoints_text setup ref_clk [list {cf[3]_reg/D (sg13g2_dfrbpq_1) 7.8 13.9 abc (VIOLATED)}]]
} -returnCodes error -match glob -result {*not a number*}

test violations-headless {an endpoint before its group fails} -body {
    timing::violations [endpoint_text {cf[3]_reg/D} 7.800 13.886]
} -returnCodes error -match glob -result {*before any group*}

# ---------------------------------------------------------------- setup checks

test checks-clean {an empty check_setup report has no warning} -body {
    timing::setup_warnings "\n"
} -result {}

test checks-warning {an unconstrained endpoint is listed} -body {
    timing::setup_warnings "Warning: There is 1 unconstrained endpoint.\n  calibration.early_sync\[0\]_reg/D\n"
} -result {{There is 1 unconstrained endpoint.}}

test checks-garbled {a line that is neither warning nor name fails} -body {
    timing::setup_warnings "unconstrained endpoints follow\n"
} -returnCodes error -match glob -result {*not understood*}

# ---------------------------------------------------------------- cells

test cells-known {cells, flip-flops and area of a stat report} -body {
    timing::cells [statistics_text 100584.0124]
} -result {cells 7490 flops 692 area 100584.0124}

test cells-no-area {a stat report without its area fails} -body {
    timing::cells [statistics_text ""]
} -returnCodes error -match glob -result {*no area*}

test cells-empty {an empty stat report fails} -body {
    timing::cells ""
} -returnCodes error -match glob -result {*no cell count*}

# ---------------------------------------------------------------- report script

# A finished corner's files in a folder of their own.
proc corner_folder {name setup_slack {skip {}}} {
    set folder [makeDirectory $name]
    set files [dict create \
        cells.txt       [statistics_text 100584.0] \
        slow.log        "" \
        slow.checks     "" \
        slow.setup      [path_text a_reg b_reg ref_clk max 8.0 $setup_slack] \
        slow.hold       [path_text c_reg d_reg ref_clk min 0.2 0.2] \
        slow.violations "No paths found.\n"]
    if {$setup_slack < 0} {
        dict set files slow.violations [endpoints_text setup ref_clk \
            [list [endpoint_text b_reg/D 7.8 [expr {7.8 - $setup_slack}]]]]
    }
    dict for {file text} $files {
        if {$file ni $skip} {
            write_file [file join $folder $file] $text
        }
    }
    return $folder
}

proc report {folder args} {
    exec tclsh [file join $::root flow timing_report.tcl] $folder {*}$args 2>@1
}

test report-figures {a corner prints its slack and worst path} -body {
    set lines [split [report [corner_folder timing_met 0.5] slow] \n]
    lsearch -all -inline -regexp $lines {^(cells|slack_slow_ns|setup_start_slow|setup_end_slow|hold_slack_slow_ns) }
} -result {{cells                  = 7490} {setup_start_slow       = a_reg} {setup_end_slow         = b_reg} {hold_slack_slow_ns     = 0.200} {slack_slow_ns          = 0.200}} -cleanup {removeDirectory timing_met}

test report-missed {a negative slack is printed with its register} -body {
    set output [report [corner_folder timing_missed -1.25] slow]
    list [regexp -line {^slack_slow_ns += -1.250$} $output] [regexp -line {^ +b +1 +-1.250$} $output]
} -result {1 1} -cleanup {removeDirectory timing_missed}

test report-missing-hold {a corner without its hold report fails} -body {
    report [corner_folder timing_no_hold 0.5 slow.hold] slow
} -returnCodes error -match glob -result {*no report*slow.hold*} -cleanup {removeDirectory timing_no_hold}

test report-missing-corner {a corner that was not timed fails} -body {
    report [corner_folder timing_one 0.5] slow fast
} -returnCodes error -match glob -result {*no report*fast*} -cleanup {removeDirectory timing_one}

test report-tool-message {a message from OpenSTA fails the corner} -body {
    set folder [corner_folder timing_warned 0.5]
    write_file [file join $folder slow.log] "Warning: synth_ctrl.sdc line 40, port 'mc' not found.\n"
    report $folder slow
} -returnCodes error -match glob -result {*OpenSTA wrote messages*} -cleanup {removeDirectory timing_warned}

test report-unlisted {a negative slack with no violation listed fails} -body {
    set folder [corner_folder timing_unlisted -1.0]
    write_file [file join $folder slow.violations] "No paths found.\n"
    report $folder slow
} -returnCodes error -match glob -result {*no violation listed*} -cleanup {removeDirectory timing_unlisted}

cleanupTests
