# ----------------------------------------------------------------------------
# dmd_check.tcl   division and fb delay of the dmd
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib dmd.tcl]

# ---------------------------------------------------------------- settings
# Pairs on the command line override these, e.g. corners "slow" or
# frequencies "slow {1.1e9}". swing is the single-ended clock swing in volts.
set settings [dict create \
    corners     {typ slow fast} \
    frequencies {typ {650e6 603e6 575e6} slow {650e6 603e6 575e6} fast {650e6 603e6 575e6}} \
    steps       200 \
    cycles      16 \
    probes      12 \
    seed        20261 \
    push        1 \
    swing       0.3 \
    directory   [file join $root build dmd_check]]
foreach {key value} $argv {
    if {![dict exists $settings $key]} {
        puts stderr "dmd_check: unknown setting '$key'"
        exit 2
    }
    dict set settings $key $value
}
dict with settings {}
set directory [file normalize $directory]
foreach corner $corners {
    if {![dict exists $frequencies $corner] || ![llength [dict get $frequencies $corner]]} {
        puts stderr "dmd_check: no frequency is set for corner '$corner'"
        exit 2
    }
}

set corner_table {
    typ  {mos mos_tt res res_typ cap cap_typ vdd 1.20 temp 27  vddt 1.00}
    slow {mos mos_ss res res_wcs cap cap_wcs vdd 1.14 temp 125 vddt 0.97}
    fast {mos mos_ff res res_bcs cap cap_bcs vdd 1.26 temp -40 vddt 1.03}
}

set source_ohm       450       ;# divider's rppd load
set mc_lag           1e-9
set dtc_offset       0.4e-9    ;# fixed DTC delay assumed in lock
set settle           16e-9
set check_start      6e-9
set rule_distance    2e-9
set probe_distance   0.35e-9
set push_frequency   603e6
set push_mv          20

# ---------------------------------------------------------------- stimulus

# One side of a CML clock as a PWL list. Rising crossings of the true side
# (sign 1) fall at delay + n period, edges last a quarter period, and the
# wave starts from the common mode so that the coupling capacitors begin
# balanced.
proc cml_points {common swing period delay stop sign} {
    set edge [expr {0.25 * $period}]
    set high [expr {$common + $sign * $swing / 2}]
    set low [expr {$common - $sign * $swing / 2}]
    set points [list 0 $common]
    set first 1
    for {set k [expr {int(floor(-$delay / ($period / 2))) - 1}]} {1} {incr k} {
        set middle [expr {$delay + $k * $period / 2}]
        if {$middle > $stop} {
            break
        }
        set target [expr {$k % 2 == 0 ? $high : $low}]
        set before [expr {$k % 2 == 0 ? $low : $high}]
        set begin [expr {$middle - $edge / 2}]
        set end [expr {$middle + $edge / 2}]
        if {$end <= 0} {
            continue
        }
        if {$begin > 0} {
            set reach [expr {$first ? min($edge / 2, $begin) : $begin}]
            lappend points $reach $before
            if {$begin > $reach} {
                lappend points $begin $before
            }
        }
        lappend points $end $target
        set first 0
    }
    return $points
}

# mc from the logic: 0 until the first change, then each level from its
# change time, with 50 ps edges.
proc mc_points {changes levels vddt} {
    set points [list 0 0]
    set previous 0
    foreach time $changes level $levels {
        lappend points $time [expr {$previous * $vddt}] [expr {$time + 50e-12}] [expr {$level * $vddt}]
        set previous $level
    }
    return $points
}

# ngspice PWL text, four points a line.
proc pwl {points} {
    set text "pwl("
    set count 0
    foreach {time value} $points {
        if {$count && $count % 4 == 0} {
            append text "\n+ "
        }
        append text [format "%.6e %.6f " $time $value]
        incr count
    }
    return "[string trimright $text])"
}

# ---------------------------------------------------------------- deck
proc write_deck {name corner frequency vddt mc stop step} {
    global root directory corner_table swing source_ohm
    set table [file join $directory $name.dat]
    set c [dict get $corner_table $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set common [expr {[dict get $c vdd] - 0.2}]
    set period [expr {1.0 / $frequency}]

    set channel [open [file join $directory $name.sp] w]
    puts $channel "dmd check, $corner corner, [expr {$frequency / 1e6}] MHz, vddt $vddt
.lib [file join $models cornerMOSlv.lib] [dict get $c mos]
.lib [file join $models cornerRES.lib] [dict get $c res]
.lib [file join $models cornerCAP.lib] [dict get $c cap]
.include $cells
.include [file join $root blocks dmd.sp]
.temp [dict get $c temp]
.options method=trap

* ---------------------------------------------------------------- supplies
* The mc buffer and the fb load have their own source, so that i(vvddt) is
* the divider's current alone.
Vvddt    vddt      0 $vddt
Vloads   vddt_loads 0 $vddt

* ---------------------------------------------------------------- clock
* I and Q as the divider gives them, Q a quarter period behind, each side
* through the divider's load resistance and the 15 fF wire."
    foreach {net sign delay} [list ip 1 0 in -1 0 qp 1 [expr {$period / 4}] qn -1 [expr {$period / 4}]] {
        puts $channel "V$net    ${net}_source 0 [pwl [cml_points $common $swing $period $delay $stop $sign]]"
        puts $channel "R$net    ${net}_source $net $source_ohm"
        puts $channel "C$net    $net      0 15f"
    }
    puts $channel "
* ---------------------------------------------------------------- mc
Vmc      mc_logic  0 [pwl $mc]
Rmc      mc_logic  mc_in 50
Xmcbuf   mc        mc_in vddt_loads 0 sg13g2_buf_1
Cmc      mc        0 5f

* ---------------------------------------------------------------- divider
Xdmd     vddt 0 ip in qp qn mc fb dmd

* ---------------------------------------------------------------- fb load
* The phase detector's own input cells: fb clocks the dn flip-flop and is
* the data of the bang-bang sampler.
Xdn      dn dn_b fb vddt_loads vddt_loads vddt_loads 0 sg13g2_dfrbp_1
Xearly   early 0 fb vddt_loads vddt_loads 0 sg13g2_dfrbpq_1
Cfb      fb        0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata $table v(ip) v(in) v(fb) v(mc) i(vvddt)
.endc
.end"
    close $channel
}

# Runs one deck and returns its table and CPU seconds. Any failure of
# ngspice, a missing table or a run that stopped short is an error.
proc simulate {name stop} {
    global directory
    set deck [file join $directory $name.sp]
    set table [file join $directory $name.dat]
    set timing [file join $directory $name.cpu]
    file delete -force $table $timing
    set here [pwd]
    cd $directory
    set failed [catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck >& [file join $directory $name.log]} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set channel [open $timing r]
    lassign [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]] user system
    close $channel
    set waves [measure::read_table $table]
    if {[lindex [dict get $waves time] end] < 0.999 * $stop} {
        error "$name stopped at [lindex [dict get $waves time] end] s of $stop s"
    }
    return [list $waves [expr {$user + $system}]]
}

# First rising fb edge at or after time.
proc first_fb_after {waves vddt time} {
    set edges [measure::crossings [dict get $waves time] [dict get $waves v(fb)] [expr {$vddt / 2}] rise]
    return [measure::nearest_after $edges $time]
}

# ---------------------------------------------------------------- runs
file mkdir $directory
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2

set cpu 0.0
set failures 0
set results {}

# mc pattern
# Every run takes the same seeded pattern. The first part places reference
# edges as the loop does in lock, a random lead of up to one period ahead of
# the fb edge plus the DTC offset, and changes mc 1 ns after each. The probe
# part then changes mc just before or just after the clock edge that should
# sample it, so that sampling on any other edge miscounts.
set random [dmd::random $seed [expr {2 * ($cycles + $probes)}]]
set levels [lmap value [lrange $random 0 [expr {$cycles - 1}]] {expr {$value < 0.5 ? 1 : 0}}]
set leads [lrange $random $cycles [expr {2 * $cycles - 1}]]
set probe_levels [lmap value [lrange $random [expr {2 * $cycles}] [expr {2 * $cycles + $probes - 1}]] {
    expr {$value < 0.5 ? 1 : 0}
}]
set probe_sides [lmap value [lrange $random [expr {2 * $cycles + $probes}] [expr {2 * $cycles + 2 * $probes - 1}]] {
    expr {$value < 0.5 ? -1 : 1}
}]
set pairs {}
foreach previous [lrange $levels 0 end-1] next [lrange $levels 1 end] {
    dict incr pairs $previous$next
}
set flips {}
set previous [lindex $levels end]
foreach level $probe_levels side $probe_sides {
    if {$level != $previous} {
        dict incr flips $side
    }
    set previous $level
}
if {[dict size $pairs] < 4 || ![dict exists $flips -1] || ![dict exists $flips 1]} {
    puts "dmd_check: seed $seed gives a pattern without every mc change and probe side"
    exit 1
}

# The divider starts in an unknown state, so a first run with mc low finds
# its phase, and the second run repeats it with the pattern from the fb
# edge that follows the settling time.
foreach corner $corners {
    set vddt [dict get $corner_table $corner vddt]
    foreach frequency [dict get $frequencies $corner] {
        set name "${corner}_[expr {round($frequency / 1e6)}]"
        set period [expr {1.0 / $frequency}]
        set step [expr {$period / $steps}]
        if {[catch {
            set stop [expr {$settle + 6 * $period}]
            write_deck ${name}_phase $corner $frequency $vddt {0 0} $stop $step
            lassign [simulate ${name}_phase $stop] waves seconds
            set cpu [expr {$cpu + $seconds}]
            set first [first_fb_after $waves $vddt $settle]

            # lock part, with mc low before it
            lassign [dmd::lock_references $first $period $levels $leads $dtc_offset] fb_plan references
            set changes [lmap time $references {expr {$time + $mc_lag}}]
            set warm_up {}
            for {set edge [expr {$first - 4 * $period}]} {$edge - $dtc_offset - $period / 2 > 1e-9} \
                    {set edge [expr {$edge - 4 * $period}]} {
                set warm_up [linsert $warm_up 0 [expr {$edge - $dtc_offset - $period / 2}]]
            }
            set all_references [concat $warm_up $references]
            set all_levels [concat [lrepeat [llength $warm_up] 0] $levels]
            set instants [lmap time $all_references {expr {$time + $mc_lag + 1.5e-9}}]

            # probe part: the sample edge of each cycle is two clock periods
            # after the clock edge that starts it
            set start [lindex $fb_plan end]
            set previous [lindex $levels end]
            foreach level $probe_levels side $probe_sides {
                set sample [expr {(floor($start / $period) + 2) * $period}]
                lappend changes [expr {$sample + $side * $probe_distance}]
                set start [expr {$start + (4 + ($side < 0 ? $level : $previous)) * $period}]
                set previous $level
            }
            set stop [expr {[lindex $changes end] + 5 * $period + 2e-9}]
            write_deck $name $corner $frequency $vddt [mc_points $changes [concat $levels $probe_levels] $vddt] $stop $step
            lassign [simulate $name $stop] waves seconds
            set cpu [expr {$cpu + $seconds}]

            set begin [expr {max($check_start, [lindex $all_references 0])}]
            set last [expr {[lindex $fb_plan end-1] + $period}]
            set result [dmd::analyse $waves $vddt $all_references $instants $begin $last]
            if {[dict get $result levels] ne $all_levels} {
                error "mc arrived as [dict get $result levels], not $all_levels"
            }
            if {abs([first_fb_after $waves $vddt $settle] - $first) > 2e-12} {
                error "the second run lost the fb phase of the first"
            }
            set fb_edges [dict get $result fb_edges]
            set lock_cycles [llength [dict get $result expected]]
            set index [lsearch -real -bisect $fb_edges [expr {$first - 1e-12}]]
            if {$lock_cycles - $index - 1 < $cycles} {
                error "only [expr {$lock_cycles - $index - 1}] cycles from the start of the mc pattern"
            }
            set probed [expr {[llength [dict get $result counts]] - $lock_cycles}]
            if {$probed < $probes} {
                error "only $probed probe cycles"
            }

            # mc changes clear of the sample edges
            set mc_edges [measure::crossings [dict get $waves time] [dict get $waves v(mc)] [expr {$vddt / 2}] both]
            set lock_flips 0
            set previous 0
            foreach level $levels {
                incr lock_flips [expr {$level != $previous}]
                set previous $level
            }
            set lock_changes [lrange $mc_edges 0 [expr {$lock_flips - 1}]]
            set lock_samples [lrange [dict get $result samples] 0 $lock_cycles-1]
            set distance [dmd::nearest [lsort -real $lock_changes] $lock_samples]
            if {$distance < $rule_distance} {
                error [format "mc changed %.2f ns from a sample edge in the lock part" [expr {$distance * 1e9}]]
            }

            set current [expr {-[dmd::window_mean [dict get $waves time] [dict get $waves i(vvddt)] \
                [lindex $fb_edges 0] [lindex $fb_edges end]]}]
            set delays [dict get $result delays]
            set errors [lsort -integer -unique [concat [dict get $result errors] [dict get $result sample_errors]]]
            set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
            set counts [dict get $result counts]
            puts [format "%-5s %4.0f MHz  %2d cycles (%d of 5)  %d count errors  fb delay %.1f ps (%.1f to %.1f)  mc %.2f ns from its sample  idd %.0f uA" \
                $corner [expr {$frequency / 1e6}] [llength $counts] [llength [lsearch -all $counts 5]] \
                [llength $errors] [expr {$mean * 1e12}] [expr {[lindex [lsort -real $delays] 0] * 1e12}] \
                [expr {[lindex [lsort -real $delays] end] * 1e12}] [expr {$distance * 1e9}] [expr {$current * 1e6}]]
            foreach index $errors {
                puts [format "      cycle %d at %.3f ns counted %d, mc set %s, sampled %d" $index \
                    [expr {[lindex $fb_edges $index] * 1e9}] [lindex $counts $index] \
                    [lindex [dict get $result expected] $index] [lindex [dict get $result sampled] $index]]
            }
            incr failures [llength $errors]
            dict set results $name [dict create errors [llength $errors] delay $mean current $current]
        } message]} {
            puts "$corner [expr {round($frequency / 1e6)}] MHz: $message"
            incr failures
        }
    }
}

# ---------------------------------------------------------------- supply push
# Steady fb delay at each corner with vddt moved by push_mv either way,
# mc low.
set slopes {}
if {$push} {
    set period [expr {1.0 / $push_frequency}]
    set step [expr {$period / $steps}]
    set stop [expr {$settle + 20 * $period}]
    foreach corner $corners {
        set means {}
        if {[catch {
            foreach offset [list -$push_mv $push_mv] {
                set vddt [expr {[dict get $corner_table $corner vddt] + $offset / 1000.0}]
                set name "${corner}_push_[expr {$offset < 0 ? "low" : "high"}]"
                write_deck $name $corner $push_frequency $vddt {0 0} $stop $step
                lassign [simulate $name $stop] waves seconds
                set cpu [expr {$cpu + $seconds}]
                set result [dmd::analyse $waves $vddt {0} {1e-12} $settle]
                if {[llength [dict get $result errors]] || [llength [dict get $result sample_errors]]} {
                    error "$name miscounted"
                }
                set delays [dict get $result delays]
                lappend means [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
            }
            set slope [expr {([lindex $means 1] - [lindex $means 0]) * 1e12 / (2 * $push_mv)}]
            dict set slopes $corner $slope
            puts [format "%-5s push  fb delay %.1f ps at -%d mV, %.1f ps at +%d mV, %.3f ps/mV" $corner \
                [expr {[lindex $means 0] * 1e12}] $push_mv [expr {[lindex $means 1] * 1e12}] $push_mv $slope]
        } message]} {
            puts "$corner push: $message"
            incr failures
        }
    }
}

# ---------------------------------------------------------------- figures
foreach name [dict keys $results] {
    puts [format "count_errors_%s = %d" $name [dict get $results $name errors]]
    puts [format "fb_delay_ps_%s = %.1f" $name [expr {[dict get $results $name delay] * 1e12}]]
    puts [format "idd_ua_%s = %.0f" $name [expr {[dict get $results $name current] * 1e6}]]
}
foreach corner [dict keys $slopes] {
    puts [format "fb_delay_ps_per_mv_%s = %.3f" $corner [dict get $slopes $corner]]
}
puts [format "cpu_s = %.0f" $cpu]
puts "failures = $failures"
exit [expr {$failures ? 1 : 0}]
