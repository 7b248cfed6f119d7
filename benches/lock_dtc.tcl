# ----------------------------------------------------------------------------
# lock_dtc.tcl   DTC code table for the whole-loop runs
# ----------------------------------------------------------------------------
#
# Sourced by benches/lock.tcl, benches/cycles.tcl and benches/model.tcl,
# whose globals (root, options, vdd, vddt, f_ref, step, run_ngspice,
# osdi_lines) it uses.

namespace eval lock_dtc {
    # Codes in the order of the reference edges after the first. Three
    # edges at code 0 let the register and the chain settle from the rail's
    # start, and code 0 again at the end catches any drift over the table.
    variable warm {{0 0} {0 0} {0 0}}
    variable codes {
        {0 0} {1 0} {2 0} {3 0} {4 0} {5 0} {6 0} {7 0}
        {8 0} {9 0} {10 0} {11 0} {12 0} {13 0} {14 0} {15 0}
        {7 15} {7 16} {7 31} {7 32} {7 47} {7 48} {7 63} {0 0}
    }
    # codes taken again with the rail raised by rail_step
    variable rail_codes {{0 0} {15 0}}
    variable rail_step 10e-3
    # largest spread allowed between repeats of one code
    variable spread_limit 1e-12
}

# Delay from each reference edge to the first refd edge after it, where
# edge k carries code k. Returns a dict of code to the mean delay of its
# edges and the largest spread between the edges of one code, as a list. A
# spread above limit fails, and so does an edge with no refd edge within a
# period.
proc lock_dtc::code_delays {codes edges refd_edges period limit} {
    if {[llength $edges] != [llength $codes]} {
        error "[llength $edges] reference edges for [llength $codes] codes"
    }
    set found [dict create]
    foreach code $codes edge $edges {
        if {[llength $code] != 2 || ![string is integer -strict [lindex $code 0]]
                || ![string is integer -strict [lindex $code 1]]} {
            error "code '$code' is not a coarse and a fine code"
        }
        set delay ""
        foreach candidate $refd_edges {
            if {$candidate > $edge} {
                set delay [expr {$candidate - $edge}]
                break
            }
        }
        if {$delay eq "" || $delay >= $period} {
            error "no refd edge within a period of the reference edge at $edge"
        }
        dict lappend found $code $delay
    }
    set delays [dict create]
    set spread 0.0
    dict for {code values} $found {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set spread [expr {max($spread, $high - $low)}]
        if {$high - $low > $limit} {
            error [format "code {%s} moved by %.2f ps between its edges" $code [expr {($high - $low) * 1e12}]]
        }
        dict set delays $code [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return [list $delays $spread]
}

# Runs the DTC alone on a stiff rail with its pfd load and returns a dict
# of delays (code to delay), t_coarse and t_fine (the mean steps over the
# coarse span and the fine span at coarse code 7), t_zero (code 0),
# coarse_per_volt (the change of t_coarse with the rail), spread and vddt.
proc lock_dtc::measure {directory} {
    global root options vdd vddt f_ref step
    variable warm
    variable codes
    variable rail_codes
    variable rail_step
    variable spread_limit

    set all [concat $warm $codes $rail_codes]
    set t_ref [expr {1.0 / $f_ref}]
    set phase 3.7e-9
    set ramp 0.3e-9
    set edges [expr {[llength $all] + 1}]
    set end [expr {$phase + $edges * $t_ref}]
    set first_raised [expr {[llength $all] - [llength $rail_codes] + 1}]
    set raise [expr {$phase + $first_raised * $t_ref - 2e-9}]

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

    # The rail is stiff, 2 Ohm behind the regulator's 8 pF, and rises from
    # zero before the first edge. On the timing regulator itself vddt rang
    # by 10 mV over 200 ns after the DTC started switching, and the table
    # took that ringing as a bow.
    puts $channel "\n* ---------------------------------------------------------------- timing rail"
    set low [format %.4f $vddt]
    set high [format %.4f [expr {$vddt + $rail_step}]]
    puts $channel "Vrail rail_source 0 PWL(0 0 $ramp $low [format %.6e $raise] $low [format %.6e [expr {$raise + 1e-9}]] $high)"
    puts $channel "Rrail rail_source vddt 2"
    puts $channel "XCrail vddt 0 cap_cmim w=75u l=75u"

    puts $channel "\n* ---------------------------------------------------------------- reference"
    puts $channel "Bref ref_source 0 V = $vddt / (1 + exp(-112 * sin(6.283185307e0 * $f_ref * (time - $phase))))"
    puts $channel "Rref ref_source ref 50"

    # Each code changes 1 ns after a rising reference edge, as the logic's
    # does, and is latched by the DTC for the edge after.
    puts $channel "\n* ---------------------------------------------------------------- codes"
    set names {cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5}
    foreach name $names {
        set bit [lsearch $names $name]
        set points [list 0 0]
        set level 0
        set index 0
        foreach code $all {
            lassign $code coarse fine
            set value [expr {$bit < 4 ? ($coarse >> $bit) & 1 : ($fine >> ($bit - 4)) & 1}]
            set time [expr {$phase + $index * $t_ref + 1e-9}]
            lappend points [format %.12g $time] $level [format %.12g [expr {$time + 50e-12}]] \
                [expr {$value * $vddt}]
            set level [expr {$value * $vddt}]
            incr index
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

    if {[llength $ref_edges] != $edges} {
        error "[llength $ref_edges] reference edges, not $edges"
    }

    # edge k + 1 carries the code of index k
    set first [expr {[llength $warm] + 1}]
    set last [expr {$first + [llength $codes] - 1}]
    lassign [lock_dtc::code_delays $codes [lrange $ref_edges $first $last] $refd_edges $t_ref \
        $spread_limit] delays spread
    lassign [lock_dtc::code_delays $rail_codes [lrange $ref_edges $first_raised end] $refd_edges $t_ref \
        $spread_limit] raised
    set t_coarse [expr {([dict get $delays {15 0}] - [dict get $delays {0 0}]) / 15.0}]
    set t_fine [expr {([dict get $delays {7 63}] - [dict get $delays {7 0}]) / 63.0}]
    if {$t_coarse <= 0 || $t_fine <= 0} {
        error "steps of [expr {$t_coarse * 1e12}] and [expr {$t_fine * 1e12}] ps do not rise with code"
    }
    set raised_coarse [expr {([dict get $raised {15 0}] - [dict get $raised {0 0}]) / 15.0}]
    return [dict create t_coarse $t_coarse t_fine $t_fine t_zero [dict get $delays {0 0}] \
        coarse_per_volt [expr {($raised_coarse - $t_coarse) / $rail_step}] \
        delays $delays spread $spread vddt $vddt]
}
