# ----------------------------------------------------------------------------
# lock_dtc.tcl   DTC steps for the preset gain of the lock run
# ----------------------------------------------------------------------------
#
# Sourced by benches/lock.tcl, whose globals (root, options, vdd, vddt,
# f_ref, step, run_ngspice, osdi_lines) it uses.

namespace eval lock_dtc {
    # coarse and fine codes, one for each reference edge after the first
    variable codes {{0 0} {15 0} {0 0} {7 0} {7 63} {7 0} {15 0}}
}

# Runs the DTC on its own regulator with its pfd load and returns a dict of
# t_coarse and t_fine, the mean steps over the coarse span and the fine span.
proc lock_dtc::measure {directory} {
    global root options vdd vddt f_ref step
    variable codes

    set t_ref [expr {1.0 / $f_ref}]
    set phase 0.7e-9
    set edges [expr {[llength $codes] + 1}]
    set end [expr {$phase + $edges * $t_ref}]

    set blocks [dict create dtc dtc pfd pfd]
    foreach model [dict get $options -models] {
        lassign [split $model =] block cell
        if {[dict exists $blocks $block]} {
            dict set blocks $block $cell
        }
    }

    set deck [file join $directory dtc_steps.sp]
    set channel [open $deck w]
    puts $channel "lock bench, DTC steps"
    puts $channel [osdi_lines]
    puts $channel ".include [dict get $options -header]"
    puts $channel ".include [dict get $options -netlist]"
    puts $channel ".include [file join $directory kit_cells.sp]"
    foreach {block cell} $blocks {
        if {$cell ne $block} {
            puts $channel ".include [file join $root models $cell.sp]"
        }
    }

    puts $channel "\n* ---------------------------------------------------------------- supply and regulator"
    puts $channel "Vsupply supply 0 $vdd"
    puts $channel "Rsupply supply vdd 0.1"
    puts $channel "Xbandgap vdd 0 vdd vbg bandgap"
    set outputs {}
    for {set k 0} {$k < 12} {incr k} {
        lappend outputs [expr {$k == 0 ? "bias_ldo" : 0}]
    }
    puts $channel "Xbias vdd 0 vdd [join $outputs] bias"
    puts $channel "Xldo vdd 0 vdd vbg bias_ldo vddt ldo"

    puts $channel "\n* ---------------------------------------------------------------- reference"
    puts $channel "Bref ref_source 0 V = $vddt / (1 + exp(-112 * sin(6.283185307e0 * $f_ref * (time - $phase))))"
    puts $channel "Rref ref_source ref 50"

    # Each code changes 1 ns after a rising reference edge, as the logic's
    # does, and is latched by the DTC for the edge after.
    puts $channel "\n* ---------------------------------------------------------------- codes"
    set names {cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5}
    foreach name $names {
        set points [list 0 0]
        set level 0
        foreach code $codes index [lrange {0 1 2 3 4 5 6 7 8 9} 0 [llength $codes]-1] {
            lassign $code coarse fine
            set bit [lsearch $names $name]
            set value [expr {$bit < 4 ? ($coarse >> $bit) & 1 : ($fine >> ($bit - 4)) & 1}]
            set time [expr {$phase + $index * $t_ref + 1e-9}]
            lappend points [format %.12g $time] $level [format %.12g [expr {$time + 50e-12}]] \
                [expr {$value * $vddt}]
            set level [expr {$value * $vddt}]
        }
        puts $channel "V$name ${name}_source 0 PWL([join $points])"
        puts $channel "R$name ${name}_source ${name}_in 50"
        puts $channel "Xbuffer_$name $name ${name}_in vddt 0 sg13g2_buf_1"
    }

    puts $channel "\n* ---------------------------------------------------------------- DTC and load"
    puts $channel "Xdtc vddt 0 ref [join $names] refd [dict get $blocks dtc]"

    # pfd load with fb low and its preset holding it clear, connected by port name
    set cell [dict get $blocks pfd]
    set path [file join $root [expr {$cell eq "pfd" ? "blocks" : "models"}] $cell.sp]
    set nets {}
    foreach port [assembly::ports $path $cell] {
        lappend nets [dict get {vddt vddt vss 0 refd refd fb 0 pre vddt up up upb upb dn dn dnb dnb
            early early trim0 0 trim1 0 trim2 0 trim3 0 trim4 0} $port]
    }
    puts $channel "Xpfd [join $nets] $cell"
    puts $channel "Cwire refd 0 5f"
    puts $channel ".options method=trap klu reltol=1e-2"

    puts $channel "\n* ---------------------------------------------------------------- run"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "tran $step $end 0 $step"
    puts $channel "wrdata [file join $directory dtc_steps.dat] v(ref) v(refd)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    file delete -force [file join $directory dtc_steps.dat]
    run_ngspice $deck [file join $directory dtc_steps.log]

    set table [measure::read_table [file join $directory dtc_steps.dat]]
    set times [dict get $table time]
    set level [expr {0.5 * $vddt}]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $level rise]
    set refd_edges [measure::crossings $times [dict get $table v(refd)] $level rise]
    if {[llength $ref_edges] < $edges} {
        error "[llength $ref_edges] reference edges, not $edges"
    }

    # delay of edge k + 1, which carries code k
    foreach code $codes index [lrange {0 1 2 3 4 5 6 7 8 9} 0 [llength $codes]-1] {
        set edge [lindex $ref_edges $index+1]
        dict set delays $code [expr {[measure::nearest_after $refd_edges $edge] - $edge}]
    }
    set t_coarse [expr {([dict get $delays {15 0}] - [dict get $delays {0 0}]) / 15.0}]
    set t_fine [expr {([dict get $delays {7 63}] - [dict get $delays {7 0}]) / 63.0}]
    if {$t_coarse <= 0 || $t_fine <= 0} {
        error "steps of [expr {$t_coarse * 1e12}] and [expr {$t_fine * 1e12}] ps do not rise with code"
    }
    return [dict create t_coarse $t_coarse t_fine $t_fine delays $delays]
}
