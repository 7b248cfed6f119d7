# ----------------------------------------------------------------------------
# cpu_times.tcl   CPU time of each bench from a signoff run
# ----------------------------------------------------------------------------
#
# tclsh tools/cpu_times.tcl RUN_FOLDER
#
# Sums the cpu_s figure that every bench prints, over its corners and
# samples, from RUN_FOLDER/spec/BENCH/RUN/command.log. A run folder without
# the figure is listed as missing, and the script then exits non-zero.

namespace eval cpu_times {}

# Returns a dict of bench to a list of {run seconds}, with seconds empty
# where the log holds no cpu_s figure.
proc cpu_times::collect {folder} {
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "cpu_times: no spec folder in $folder"
    }
    set result [dict create]
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            set log [file join $run command.log]
            set seconds ""
            if {[file exists $log]} {
                set channel [open $log r]
                set text [read $channel]
                close $channel
                regexp -line {^cpu_s = ([0-9.eE+]+)\s*$} $text -> seconds
            }
            dict lappend result [file tail $bench] [list [file tail $run] $seconds]
        }
    }
    if {![dict size $result]} {
        error "cpu_times: no bench runs in $spec"
    }
    return $result
}

proc cpu_times::report {times} {
    set lines [list [format "%-10s %6s %10s %10s" bench runs cpu_s "longest_s"]]
    set missing {}
    dict for {bench runs} $times {
        set total 0.0
        set longest 0.0
        foreach run $runs {
            lassign $run name seconds
            if {$seconds eq ""} {
                lappend missing "$bench/$name"
                continue
            }
            set total [expr {$total + $seconds}]
            set longest [expr {max($longest, $seconds)}]
        }
        lappend lines [format "%-10s %6d %10.0f %10.0f" $bench [llength $runs] $total $longest]
    }
    foreach run $missing {
        lappend lines "missing cpu_s: $run"
    }
    return [list [join $lines "\n"] [llength $missing]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cpu_times::collect [lindex $argv 0]} times]} {
        puts stderr $times
        exit 1
    }
    lassign [cpu_times::report $times] text missing
    puts $text
    exit [expr {$missing > 0}]
}
