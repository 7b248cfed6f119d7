# ----------------------------------------------------------------------------
# dmd_check.tcl   division and fb delay of the dmd
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib dmd.tcl]

# ---------------------------------------------------------------- settings
# Pairs on the command line override these, e.g. corners "slow" or
# frequencies "1.1e9". swing is the single-ended clock swing in volts.
set settings [dict create \
    corners     {typ slow fast} \
    frequencies {603e6 575e6} \
    steps       200 \
    cycles      12 \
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

set corner_table {
    typ  {mos mos_tt res res_typ cap cap_typ vdd 1.20 temp 27  vddt 1.00}
    slow {mos mos_ss res res_wcs cap cap_wcs vdd 1.14 temp 125 vddt 0.97}
    fast {mos mos_ff res res_bcs cap cap_bcs vdd 1.26 temp -40 vddt 1.03}
}

set reference_period 8e-9
set source_ohm       450       ;# divider's rppd load
set mc_lag           1e-9
set dtc_offset       0.4e-9    ;# fixed DTC delay assumed in lock
set settle           16e-9
set check_start      6e-9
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

# The divider starts in an unknown state, so a first run with mc low finds
# its phase. The second run repeats it and places the reference grid as the
# loop would in lock, fb_k = ref_k + dtc_offset + (1 - r_k-1) T, before the
# mc pattern begins.
foreach corner $corners {
    set vddt [dict get $corner_table $corner vddt]
    foreach frequency $frequencies {
        set name "${corner}_[expr {round($frequency / 1e6)}]"
        set period [expr {1.0 / $frequency}]
        set step [expr {$period / $steps}]
        set alpha [expr {$frequency * $reference_period - 4}]
        set reference [expr {$reference_period}]
        if {$alpha < 0 || $alpha >= 1} {
            set alpha 0.703
            set reference [expr {(4 + $alpha) * $period}]
        }
        if {[catch {
            set stop [expr {$settle + 6 * $period}]
            write_deck ${name}_phase $corner $frequency $vddt {0 0} $stop $step
            lassign [simulate ${name}_phase $stop] waves seconds
            set cpu [expr {$cpu + $seconds}]
            set first [first_fb_after $waves $vddt $settle]

            set start [expr {$first - $dtc_offset - $period}]
            set carries [dmd::carries $alpha $cycles]
            set references {}
            for {set k [expr {-int(($start - 1e-9) / $reference)}]} {$k < $cycles} {incr k} {
                lappend references [expr {$start + $k * $reference}]
            }
            set levels [concat [lrepeat [expr {[llength $references] - $cycles}] 0] $carries]
            set changes [lmap time [lrange $references end-[expr {$cycles - 1}] end] {expr {$time + $mc_lag}}]
            set instants [lmap time $references {expr {$time + $mc_lag + $reference / 2}}]
            set stop [expr {$start + $cycles * $reference + 3e-9}]
            write_deck $name $corner $frequency $vddt [mc_points $changes $carries $vddt] $stop $step
            lassign [simulate $name $stop] waves seconds
            set cpu [expr {$cpu + $seconds}]

            set begin [expr {max($check_start, [lindex $references 0])}]
            set result [dmd::analyse $waves $vddt $references $instants $begin]
            if {[dict get $result levels] ne $levels} {
                error "mc arrived as [dict get $result levels], not $levels"
            }
            if {abs([first_fb_after $waves $vddt $settle] - $first) > 2e-12} {
                error "the second run lost the fb phase of the first"
            }
            set fb_edges [dict get $result fb_edges]
            set index [lsearch -real -bisect $fb_edges [expr {$first - 1e-12}]]
            set following [llength [lrange $fb_edges [expr {$index + 1}] end]]
            if {$following < $cycles + 1} {
                error "only $following fb edges from the start of the mc pattern"
            }
            set current [expr {-[dmd::window_mean [dict get $waves time] [dict get $waves i(vvddt)] \
                [lindex $fb_edges 0] [lindex $fb_edges end]]}]
            set delays [dict get $result delays]
            set errors [dict get $result errors]
            set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
            puts [format "%-5s %4.0f MHz  %2d cycles  %d count errors  fb delay %.1f ps (%.1f to %.1f)  idd %.0f uA" \
                $corner [expr {$frequency / 1e6}] [llength [dict get $result counts]] [llength $errors] \
                [expr {$mean * 1e12}] [expr {[lindex [lsort -real $delays] 0] * 1e12}] \
                [expr {[lindex [lsort -real $delays] end] * 1e12}] [expr {$current * 1e6}]]
            foreach index $errors {
                puts [format "      cycle %d at %.3f ns counted %d, mc set %d" $index \
                    [expr {[lindex $fb_edges $index] * 1e9}] [lindex [dict get $result counts] $index] \
                    [lindex [dict get $result expected] $index]]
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
# Steady fb delay at typ with vddt moved by push_mv either way, mc low.
set slope {}
if {$push} {
    set frequency [lindex $frequencies 0]
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $steps}]
    set stop [expr {$settle + 20 * $period}]
    set means {}
    if {[catch {
        foreach offset [list -$push_mv $push_mv] {
            set vddt [expr {[dict get $corner_table typ vddt] + $offset / 1000.0}]
            set name "push_[expr {$offset < 0 ? "low" : "high"}]"
            write_deck $name typ $frequency $vddt {0 0} $stop $step
            lassign [simulate $name $stop] waves seconds
            set cpu [expr {$cpu + $seconds}]
            set result [dmd::analyse $waves $vddt {0} {1e-12} $settle]
            if {[llength [dict get $result errors]]} {
                error "$name miscounted"
            }
            set delays [dict get $result delays]
            lappend means [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
        }
        set slope [expr {([lindex $means 1] - [lindex $means 0]) * 1e12 / (2 * $push_mv)}]
        puts [format "typ push  fb delay %.1f ps at -%d mV, %.1f ps at +%d mV, %.3f ps/mV" \
            [expr {[lindex $means 0] * 1e12}] $push_mv [expr {[lindex $means 1] * 1e12}] $push_mv $slope]
    } message]} {
        puts "typ push: $message"
        incr failures
    }
}

# ---------------------------------------------------------------- figures
foreach name [dict keys $results] {
    puts [format "count_errors_%s = %d" $name [dict get $results $name errors]]
    puts [format "fb_delay_ps_%s = %.1f" $name [expr {[dict get $results $name delay] * 1e12}]]
    puts [format "idd_ua_%s = %.0f" $name [expr {[dict get $results $name current] * 1e6}]]
}
if {$slope ne {}} {
    puts [format "fb_delay_ps_per_mv = %.3f" $slope]
}
puts [format "cpu_s = %.0f" $cpu]
puts "failures = $failures"
exit [expr {$failures ? 1 : 0}]
