# ----------------------------------------------------------------------------
# lock_place.tcl   end of the open-loop state in the lock run
# ----------------------------------------------------------------------------
#
# tclsh benches/lock_place.tcl DIR
#
# Called by ngspice at the stop. Reads DIR/open.dat and DIR/place.in, writes
# the logic settings to DIR/settings.txt and the placement to DIR/place.raw
# for ngspice to load, and its own account to DIR/place.log.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib lock.tcl]

set directory [lindex $argv 0]
set log [open [file join $directory place.log] w]

proc fail {message} {
    global log
    puts $log "lock_place: $message"
    close $log
    exit 1
}

if {[catch {
    set channel [open [file join $directory place.in] r]
    set inputs [read $channel]
    close $channel
    dict with inputs {}

    set table [measure::read_table [file join $directory open.dat]]
    set times [dict get $table time]

    # ---------------------------------------------------------------- output clock
    # The I clock must be steady over the last 16 ns: the VCO settled, the
    # ILFD locked and the divider running. The mean periods of its two
    # halves must agree within 0.1 ps, about 0.2 MHz at the VCO.
    set clock {}
    foreach p [dict get $table v(xsynth.ip)] n [dict get $table v(xsynth.in)] {
        lappend clock [expr {$p - $n}]
    }
    set early {}
    set late {}
    foreach edge [measure::crossings $times $clock 0 rise] {
        if {$edge > $stop - 16e-9 && $edge <= $stop - 8e-9} { lappend early $edge }
        if {$edge > $stop - 8e-9} { lappend late $edge }
    }
    set t_out [expr {1.0 / [measure::frequency [concat $early $late]]}]
    set drift [expr {1.0 / [measure::frequency $late] - 1.0 / [measure::frequency $early]}]
    if {abs($drift) > 0.1e-12} {
        error "the output period still moves by [format %.3f [expr {$drift * 1e12}]] ps"
    }
    set f_vco [expr {6.0 / $t_out}]

    # ---------------------------------------------------------------- word and gain
    # The word makes the target equal to the free-running frequency at the
    # preset, so that the run starts from a phase error alone.
    set alpha [expr {$f_vco / (6.0 * $f_ref) - 4.0}]
    if {$alpha < 0.600 || $alpha > 0.824} {
        error "the preset runs at [format %.4f [expr {$f_vco / 1e9}]] GHz, alpha $alpha, outside 0.600 to 0.824"
    }
    set word [expr {round($alpha * 16777216)}]

    # The steps deck runs on a stiff rail at vddt, and the loop's timing
    # regulator settles a few mV away from it (1.5 mV above at typical).
    # The coarse step follows the rail, so the gain is taken at the loop's
    # own rail over the last 16 ns.
    set rail [pump::mean_current $times [dict get $table v(xsynth.vddt)] [expr {$stop - 16e-9}] $stop]
    lassign [lock::run_gain $t_out $t_coarse $t_fine $coarse_per_volt $rail $vddt] gain ratio scale

    # ---------------------------------------------------------------- DTC at code 0
    set level [expr {0.5 * $vddt}]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $level rise]
    set refd_edges [measure::crossings $times [dict get $table v(xsynth.refd)] $level rise]
    set delays {}
    foreach edge [lrange $ref_edges end-2 end] {
        lappend delays [expr {[measure::nearest_after $refd_edges $edge] - $edge}]
    }
    if {[measure::spread $delays] > 2e-12} {
        error "the DTC delay at code 0 moves by [format %.2f [expr {[measure::spread $delays] * 1e12}]] ps"
    }
    set t0 [expr {([lindex $delays 0] + [lindex $delays 1] + [lindex $delays 2]) / 3.0}]

    # ---------------------------------------------------------------- placement
    set fb_edges [measure::crossings $times [dict get $table v(fb)] $level rise]
    set plan [lock::place $stop [lindex $fb_edges end] $t_out $phase [expr {1.0 / $f_ref}] \
        [expr {0.5 / $f_ref}] $t0 $error]
} message]} {
    fail $message
}

# ---------------------------------------------------------------- hand-over
set channel [open [file join $directory settings.txt] w]
puts $channel "$word $gain $ratio"
close $channel

set names {phase switch release}
set channel [open [file join $directory place.raw] w]
puts $channel "Title: lock placement"
puts $channel "Date: none"
puts $channel "Plotname: placement"
puts $channel "Flags: real"
puts $channel "No. Variables: [llength $names]"
puts $channel "No. Points: 1"
puts $channel "Variables:"
foreach name $names index {0 1 2} {
    puts $channel "\t$index\t$name\tnone"
}
puts $channel "Values:"
puts $channel " 0\t[dict get $plan phase]"
puts $channel "\t[dict get $plan switch]"
puts $channel "\t[dict get $plan release]"
close $channel

foreach {name value} [list t_out $t_out f_vco $f_vco alpha $alpha word $word gain $gain ratio $ratio \
        rail $rail scale $scale t0 $t0 last_fb [lindex $fb_edges end]] {
    puts $log "$name $value"
}
dict for {name value} $plan {
    puts $log "$name $value"
}
close $log
