# ----------------------------------------------------------------------------
# timing_report.tcl   figures of the logic's mapping and timing
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. lib timing.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh timing_report.tcl OUT_DIR CORNER ..."
    exit 1
}
set out_dir [lindex $argv 0]
set corners [lrange $argv 1 end]

proc figure {name value} {
    puts [format "%-22s = %s" $name $value]
}

if {[catch {
    # ---------------------------------------------------------------- netlist
    set statistics [timing::cells [timing::read_text [file join $out_dir cells.txt]]]
    figure cells      [dict get $statistics cells]
    figure flip_flops [dict get $statistics flops]
    figure area_um2   [format %.1f [dict get $statistics area]]

    # ---------------------------------------------------------------- each corner
    # A corner's slack is the worst of setup and hold, as the flow rows
    # read it. Setup and hold are printed apart as well.
    set missed {}
    foreach corner $corners {
        set base [file join $out_dir $corner]
        set log [string trim [timing::read_text $base.log]]
        if {$log ne ""} {
            error "timing: OpenSTA wrote messages at $corner:\n$log"
        }
        set warnings [timing::setup_warnings [timing::read_text $base.checks]]
        if {[llength $warnings]} {
            error "timing: constraints incomplete at $corner: [join $warnings {; }]"
        }
        set setup [timing::worst [timing::paths [timing::read_text $base.setup]]]
        set hold  [timing::worst [timing::paths [timing::read_text $base.hold]]]
        foreach {check path} [list setup $setup hold $hold] {
            if {[dict get $path type] ne [dict get {setup max hold min} $check]} {
                error "timing: $corner $check report holds [dict get $path type] paths"
            }
            figure ${check}_slack_${corner}_ns [format %.3f [dict get $path slack]]
            figure ${check}_start_$corner [dict get $path start]
            figure ${check}_end_$corner   [dict get $path end]
        }
        set slack [expr {min([dict get $setup slack], [dict get $hold slack])}]
        figure slack_${corner}_ns [format %.3f $slack]

        set violations [timing::violations [timing::read_text $base.violations]]
        figure violations_$corner [llength $violations]
        foreach register [timing::registers $violations] {
            lassign $register name count worst
            puts [format "    %-36s %4d %9.3f" $name $count $worst]
        }
        if {$slack < 0 && ![llength $violations]} {
            error "timing: slack $slack at $corner but no violation listed"
        }
        if {$slack < 0} {
            lappend missed $corner
        }
    }
    if {[llength $missed]} {
        puts "logic-timing: slack negative at [join $missed {, }]"
    } else {
        puts "logic-timing: every path met"
    }
} message]} {
    puts stderr $message
    exit 1
}
