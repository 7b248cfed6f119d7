# ----------------------------------------------------------------------------
# logic.tcl   reset test of the control logic in Icarus
# ----------------------------------------------------------------------------

namespace eval logic {}

# Unknown output bits from the reset testbench's log. The summary must stand
# once, with one named line for each unknown bit and a nonzero number of
# watched bits and samples.
proc logic::reset_unknowns {text} {
    set summary {^synth_ctrl_reset_tb: (\d+) unknown output bits after reset, (\d+) watched over (\d+) samples$}
    set found {}
    set named 0
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {[regexp {^(FATAL|ERROR|FAIL)} $line]} {
            error "logic: the reset test reported '$line'"
        }
        if {[regexp $summary $line -> count watched samples]} {
            lappend found [list $count $watched $samples]
        } elseif {[regexp {^unknown output bit \S+$} $line]} {
            incr named
        }
    }
    if {[llength $found] != 1} {
        error "logic: [llength $found] summary lines in the reset test's log, wanted 1"
    }
    lassign [lindex $found 0] count watched samples
    if {$watched == 0 || $samples == 0} {
        error "logic: the reset test watched $watched bits over $samples samples"
    }
    if {$named != $count} {
        error "logic: the reset test names $named unknown bits but counts $count"
    }
    return $count
}

# ---------------------------------------------------------------- run
proc logic::main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory
    set image [file join $directory reset_tb.vvp]
    set log [file join $directory reset.log]
    file delete -force $image $log

    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root tb synth_ctrl_reset_tb.sv]
    if {[catch {exec iverilog -g2012 -Wall -s synth_ctrl_reset_tb -o $image {*}$sources 2>@1} message]} {
        puts stderr "logic: the reset test did not build: $message"
        exit 1
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        puts stderr "logic: the reset test did not run to its end: $message (see $log)"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {logic::reset_unknowns $text} count]} {
        puts stderr "$count (see $log)"
        exit 1
    }
    puts "reset_unknown_outputs = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
