# ----------------------------------------------------------------------------
# dr1_check.tcl   DTC correction sign in the behavioural loop
# ----------------------------------------------------------------------------

# Both words must keep the PFD error within one fine step with the preset
# gain exact. The planted old sign (tests/faults/dtc_old_sign.patch) is run by
# signoff as a fault against this check. Exits non-zero on a miss, and on any
# run that does not give its figures.

set root      [file normalize [file join [file dirname [info script]] ..]]
set words     {0.600 0.703}
set settle_us 5.0
set base      [file join $root build dr1]

# ---------------------------------------------------------------- runs
# Both words run at once, each in its own folder and process.
set channels {}
foreach alpha $words {
    set command [list tclsh [file join $root benches beh_loop.tcl] -alpha $alpha \
        -settle_us $settle_us -dir [file join $base alpha_$alpha]]
    dict set channels $alpha [open "|$command 2>@1" r]
}

set rows {}
set missed 0
set cpu 0.0
foreach alpha $words {
    set channel [dict get $channels $alpha]
    set output [read $channel]
    set status [catch {close $channel}]
    puts "---- alpha $alpha"
    puts $output
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {$status || ![dict exists $figures lock_err_ps] || ![dict exists $figures fine_step_ps]} {
        puts stderr "dr1_check: the run at alpha $alpha gave no figures"
        exit 1
    }
    set error [dict get $figures lock_err_ps]
    set step [dict get $figures fine_step_ps]
    set within [expr {$error <= $step}]
    if {!$within} {
        set missed 1
    }
    set cpu [expr {$cpu + [dict get $figures cpu_s]}]
    lappend rows [list $alpha $error $step [expr {$within ? "within" : "outside"}]]
}

# ---------------------------------------------------------------- verdict
puts ""
puts [format "%-7s %14s %14s  %s" alpha lock_err_ps fine_step_ps "one fine step"]
foreach row $rows {
    puts [format "%-7s %14.3f %14.3f  %s" {*}$row]
}
puts [format "cpu_s = %.1f" $cpu]
if {$missed} {
    puts "DR-1 check failed: the PFD error is outside one fine step"
    exit 1
}
puts "DR-1 check passed: the PFD error holds within one fine step at both words"
