# ----------------------------------------------------------------------------
# vco.tcl   VCO band coverage, tuning gain, pushing and swing
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib vco.tcl]
source [file join $root lib ilfd_map.tcl]

# ---------------------------------------------------------------- settings
set directory   $env(SIGNOFF_DIR)
set supply      $env(SIGNOFF_VDD)
set tune_low    0.3
set tune_high   [expr {$supply - 0.3}]
set target_low  3.45e9
set target_high 3.62e9
set codes       32
set step        5e-12
set stop        3.6e-9
set settle      2.2e-9
set pull_group  3
set local_tune  [list 0.3 0.45 0.6 0.75 $tune_high]
set local_half  0.05
set push_shift  0.02
set push_edge   100e-12
set push_at     2.4e-9
set push_from   3.0e-9
set push_stop   6.6e-9
set cpu         0.0

# ---------------------------------------------------------------- ngspice
proc simulate {deck} {
    global directory cpu
    set timing [file rootname $deck].cpu
    set log [file rootname $deck].log
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck >& $log} message]} {
        puts stderr "vco: ngspice failed on [file tail $deck]: $message"
        exit 1
    }
    set channel [open $timing r]
    set words [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]]
    close $channel
    if {[llength $words] != 2} {
        puts stderr "vco: no CPU time in $timing"
        exit 1
    }
    set cpu [expr {$cpu + [lindex $words 0] + [lindex $words 1]}]
    return $log
}

proc common_circuit {channel} {
    puts $channel "
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.options method=trap

* ---------------------------------------------------------------- supplies
Vsupply  vdd      0    {vdd}
Vcore    vdd_vco  0    dc {vdd} pulse({vdd} {vdd} 0 100p 100p 1 2)

* ---------------------------------------------------------------- tuning
* The filter's own C2 sits on vtune, so the varactors' ripple is loaded as
* in the loop.
Vtuning  tune_source 0 dc $::tune_low
Rtune    tune_source vtune 1k
XCtune   vtune    0    cap_cmim w=24.5u l=24.5u
Cvtune   vtune    0    20f

* ---------------------------------------------------------------- band bits"
    for {set bit 0} {$bit < 5} {incr bit} {
        puts $channel "Vband$bit   band${bit}_source 0 dc 0"
        puts $channel "Rband$bit   band${bit}_source band$bit 50"
        puts $channel "Cband$bit   band$bit 0 5f"
    }
    puts $channel "
* ---------------------------------------------------------------- oscillator
Xvco     vdd_vco 0 vtune band0 band1 band2 band3 band4 outp outn ctap ib vco
Xcoilp   outp     ctap 0 coil_pi l=1n q=10 f=3.5g cp=40f
Xcoiln   ctap     outn 0 coil_pi l=1n q=10 f=3.5g cp=40f
Coutp    outp     0    15f
Coutn    outn     0    15f
Cib      ib       0    20f

* ---------------------------------------------------------------- divider
* The divide-by-3 loads the outputs with its switching pair, and its own
* tank and L3 are in place so that it runs as in the chain.
Xilfd     vdd 0 outp outn divider_p divider_n vdd divider_a divider_b iband0 iband1 iband2 iband3 ib_ilfd ilfd
Xtankp    divider_p vdd       0 coil_pi l=6n  q=10 f=1.18g cp=100f
Xtankn    vdd       divider_n 0 coil_pi l=6n  q=10 f=1.18g cp=100f
XL3       divider_a divider_b 0 coil_pi l=23n q=10 f=2.36g cp=60f
Cdividerp divider_p 0    10f
Cdividern divider_n 0    10f
Cib_ilfd  ib_ilfd   0    20f"
    for {set bit 0} {$bit < 4} {incr bit} {
        puts $channel "Viband$bit  iband${bit}_source 0 dc 0"
        puts $channel "Riband$bit  iband${bit}_source iband$bit 50"
        puts $channel "Ciband$bit  iband$bit 0 5f"
    }
}

file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2
cd $directory

# ---------------------------------------------------------------- bias current
# The bias block sets the tail current, so its output is measured at the
# corner into the oscillator's own ib pin. The band runs then copy it through
# a mirror of the bias block's output devices, which keeps 23 transistors
# out of every time point.
set deck [file join $directory vco_bias.sp]
set channel [open $deck w]
puts $channel "vco bias
* ----------------------------------------------------------------------------
* vco_bias.sp   bias block output into the oscillator
* ----------------------------------------------------------------------------"
common_circuit $channel
puts $channel "* ---------------------------------------------------------------- bias
* Outputs that feed no block in this bench are tied to vdd.
Venable  enable_source 0 {vdd}
Renable  enable_source enable 50
Cenable  enable   0    5f
Xbias    vdd 0 enable bias_out vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Vprobe   bias_out ib   0

.control
set num_threads=1
op
let bias_current = i(vprobe)
print bias_current
.endc
.end"
close $channel
set log [simulate $deck]
set channel [open $log r]
set text [read $channel]
close $channel
if {![regexp {bias_current\s*=\s*(\S+)} $text -> bias_current]
        || ![string is double -strict $bias_current]
        || $bias_current < 5e-6 || $bias_current > 60e-6} {
    puts stderr "vco: no valid bias current in [file tail $log]"
    exit 1
}

# ---------------------------------------------------------------- oscillator runs
# Band bits come from 50 ohm sources with 5 fF wire loads, because they stay
# static within each run. Each run is {name code vtune ?shift?}, where shift
# steps the oscillator's own supply pin at push_at and the run keeps only
# the window from push_from.
proc write_runs {deck title runs} {
    global directory bias_current supply step stop settle push_edge push_at push_from push_stop
    set channel [open $deck w]
    puts $channel "[string map {_ " "} [file rootname [file tail $deck]]]
* ----------------------------------------------------------------------------
* [file tail $deck]   $title
* ----------------------------------------------------------------------------"
    common_circuit $channel
    puts $channel "* ---------------------------------------------------------------- bias
Ibias    bias_ref 0    $bias_current
XMbias   bias_ref bias_ref vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XMout    ib       bias_ref vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XMilfd   ib_ilfd  bias_ref vdd vdd sg13_lv_pmos w=14u l=1u ng=2

* small differential kick
.ic v(outp)=0.62 v(outn)=0.58 v(divider_p)=1.25 v(divider_n)=1.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames"
    foreach run $runs {
        lassign $run name code voltage shift
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $supply : 0}]
            puts $channel "alter vband$bit dc=$level"
        }
        set divider_code [ilfd_map::code $code]
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [expr {($divider_code >> $bit) & 1 ? $supply : 0}]
            puts $channel "alter viband$bit dc=$level"
        }
        puts $channel "alter vtuning dc=$voltage"
        if {$shift eq ""} {
            puts $channel "alter @vcore\[pulse\] = \[ $supply $supply 0 $push_edge $push_edge 1 2 \]"
            puts $channel "tran $step $stop $settle $step"
        } else {
            set stepped [format %.4f [expr {$supply + $shift}]]
            puts $channel "alter @vcore\[pulse\] = \[ $supply $stepped $push_at $push_edge $push_edge 1 2 \]"
            puts $channel "tran $step $push_stop $push_from $step"
        }
        puts $channel "wrdata [file join $directory $name.dat] v(outp) v(outn) i(vcore)"
        puts $channel "destroy all"
    }
    puts $channel ".endc
.end"
    close $channel
}

# Edges of the differential output after the settling time
# The divide-by-3 pulls the oscillator, so its periods repeat short, long,
# long by about 0.6 ps. Frequencies are therefore taken over whole groups of
# three periods, because a run with one edge more than its neighbour read
# up to 10 MHz/V off in a 0.1 V difference.
proc run_edges {name {end ""}} {
    global directory stop
    if {$end eq ""} {
        set end $stop
    }
    set table [measure::read_table [file join $directory $name.dat]]
    set times [dict get $table time]
    if {[lindex $times end] < 0.999 * $end} {
        puts stderr "vco: run $name stops at [lindex $times end] s"
        exit 1
    }
    set difference [lmap p [dict get $table v(outp)] n [dict get $table v(outn)] {expr {$p - $n}}]
    set edges [measure::crossings $times $difference 0 rise]
    if {[llength $edges] < 4} {
        puts stderr "vco: run $name gives [llength $edges] edges, the oscillator is not running"
        exit 1
    }
    return [list $table $difference $edges]
}

# ---------------------------------------------------------------- band runs
set runs {}
for {set code 0} {$code < $codes} {incr code} {
    lappend runs [list run_${code}_low $code $tune_low] [list run_${code}_high $code $tune_high]
}
foreach stale [glob -nocomplain [file join $directory run_*.dat] [file join $directory local_*.dat] \
        [file join $directory push_*.dat]] {
    file delete $stale
}
write_runs [file join $directory vco_bands.sp] "every band at both ends of the tuning window" $runs
simulate [file join $directory vco_bands.sp]

# ---------------------------------------------------------------- figures
# Swings are zero-to-peak and the smallest over every run. The tuning gain
# is given over the bands that reach into the target range, which are the
# ones the loop can use, and over every band.
set bands {}
set swings_diff {}
set swings_single {}
set levels {}
set powers {}
set report [open [file join $directory bands.txt] w]
puts $report [format "%4s  %10s  %10s  %8s  %8s  %8s" code f_low_ghz f_high_ghz kvco dswing_v dc_v]
for {set code 0} {$code < $codes} {incr code} {
    set band {}
    set band_swings {}
    set band_levels {}
    foreach end {low high} {
        lassign [run_edges run_${code}_$end] table difference edges
        set times [dict get $table time]
        set positive [dict get $table v(outp)]
        lappend band [vco::group_frequency $edges $pull_group]

        lassign [vco::cycle_extremes $times $difference $edges] low high
        set swing [expr {($high - $low) / 2.0}]
        lappend swings_diff $swing
        lappend band_swings $swing
        lassign [vco::cycle_extremes $times $positive $edges] low high
        lappend swings_single [expr {($high - $low) / 2.0}]
        set level [vco::cycle_mean $times $positive $edges]
        lappend levels $level
        lappend band_levels $level
        lappend powers [expr {-1e3 * $supply * [vco::cycle_mean $times [dict get $table i(vcore)] $edges]}]
    }
    lappend bands $band
    puts $report [format "%4d  %10.4f  %10.4f  %8.1f  %8.3f  %8.3f" $code \
        [expr {[lindex $band 0] / 1e9}] [expr {[lindex $band 1] / 1e9}] \
        [expr {([lindex $band 1] - [lindex $band 0]) / ($tune_high - $tune_low) / 1e6}] \
        [tcl::mathfunc::min {*}$band_swings] [tcl::mathfunc::max {*}$band_levels]]
}
close $report

lassign [vco::coverage $bands] fmin fmax
set overlaps [vco::overlap_pct $bands]
set gains [lmap gain [vco::gains $bands $tune_low $tune_high] {expr {$gain / 1e6}}]
set in_use [vco::bands_touching $bands $target_low $target_high]
if {![llength $in_use]} {
    puts stderr "vco: no band reaches into [expr {$target_low / 1e9}] to [expr {$target_high / 1e9}] GHz"
    exit 1
}
set gains_in_use [lmap code $in_use {lindex $gains $code}]

# ---------------------------------------------------------------- local gain
# Two runs a point, half a step either side, in every band in use. Their
# frequencies come from the same edges as the band ends.
set runs {}
foreach code $in_use {
    foreach centre $local_tune {
        foreach side {below above} sign {-1 1} {
            set voltage [format %.4f [expr {$centre + $sign * $local_half}]]
            lappend runs [list local_${code}_${voltage}_$side $code $voltage]
        }
    }
}
write_runs [file join $directory vco_local.sp] "local tuning gain of the bands in use" $runs
simulate [file join $directory vco_local.sp]

set local_all {}
set local_bands {}
set report [open [file join $directory local_gain.txt] w]
puts $report [format "%4s%s  %10s   (MHz/V at vtune, GHz)" code \
    [join [lmap centre $local_tune {format "  %8s" [format "%.2f_v" $centre]}] ""] f_0.60_v]
foreach code $in_use {
    set points {}
    foreach run $runs {
        lassign $run name run_code voltage
        if {$run_code == $code} {
            lappend points [list $voltage [vco::group_frequency [lindex [run_edges $name] 2] $pull_group]]
        }
    }
    set local [lmap gain [vco::local_gains $points $local_tune $local_half] {expr {$gain / 1e6}}]
    lappend local_bands $local
    lappend local_all {*}$local
    set middle [lmap point $points {
        if {abs([lindex $point 0] - 0.6) > $local_half + 1e-6} continue
        lindex $point 1
    }]
    puts $report [format "%4d%s  %10.4f" $code [join [lmap gain $local {format "  %8.1f" $gain}] ""] \
        [expr {[tcl::mathfunc::max {*}$middle] / 2e9 + [tcl::mathfunc::min {*}$middle] / 2e9}]]
}
close $report
lassign [vco::gain_ratio $local_bands] local_ratio worst_index

# ---------------------------------------------------------------- supply pushing
# The oscillator's own supply pin steps by push_shift up in one run and down
# in its twin, 0.6 ns before the window, and the pushing is their difference.
# The pin feeds the gate-bias ladder too. Its taps are filtered near 10 kHz,
# so they hold over the window, as they do for ripple of 0.5 to 20 MHz.
# The lowest, middle and highest bands in use are run.
set push_bands [lsort -unique -integer [list [lindex $in_use 0] \
    [lindex $in_use [expr {[llength $in_use] / 2}]] [lindex $in_use end]]]
set runs {}
foreach code $push_bands {
    foreach centre $local_tune {
        foreach side {down up} sign {-1 1} {
            lappend runs [list push_${code}_[format %.2f $centre]_$side $code $centre [expr {$sign * $push_shift}]]
        }
    }
}
write_runs [file join $directory vco_push.sp] "supply pushing across the tuning window" $runs
simulate [file join $directory vco_push.sp]

set pushes {}
set report [open [file join $directory pushing.txt] w]
puts $report [format "%4s%s   (MHz/V of vdd at vtune)" code [join [lmap centre $local_tune {format "  %8s" [format "%.2f_v" $centre]}] ""]]
foreach code $push_bands {
    set row {}
    foreach centre $local_tune {
        set points {}
        foreach run $runs {
            lassign $run name run_code voltage shift
            if {$run_code == $code && $voltage == $centre} {
                lappend points [list $shift [vco::group_frequency [lindex [run_edges $name $push_stop] 2] $pull_group]]
            }
        }
        lappend row [expr {[vco::pushing $points $push_shift] / 1e6}]
    }
    lappend pushes {*}$row
    puts $report [format "%4d%s" $code [join [lmap push $row {format "  %8.2f" $push}] ""]]
}
close $report

puts [format "fmin_ghz = %.4f" [expr {$fmin / 1e9}]]
puts [format "fmax_ghz = %.4f" [expr {$fmax / 1e9}]]
puts [format "overlap_min_pct = %.1f" [tcl::mathfunc::min {*}$overlaps]]
puts [format "band_reversals = %d" [vco::reversed_steps $bands]]
puts [format "kvco_min_mhz_v = %.1f" [tcl::mathfunc::min {*}$gains_in_use]]
puts [format "kvco_max_mhz_v = %.1f" [tcl::mathfunc::max {*}$gains_in_use]]
puts [format "kvco_all_min_mhz_v = %.1f" [tcl::mathfunc::min {*}$gains]]
puts [format "kvco_all_max_mhz_v = %.1f" [tcl::mathfunc::max {*}$gains]]
puts [format "kvco_local_min_mhz_v = %.1f" [tcl::mathfunc::min {*}$local_all]]
puts [format "kvco_local_max_mhz_v = %.1f" [tcl::mathfunc::max {*}$local_all]]
puts [format "kvco_local_ratio = %.3f" $local_ratio]
puts [format "kvco_local_ratio_band = %d" [lindex $in_use $worst_index]]
puts [format "pushing_max_mhz_v = %.2f" [vco::worst_magnitude $pushes]]
puts [format "swing_diff_v = %.3f" [tcl::mathfunc::min {*}$swings_diff]]
puts [format "swing_diff_max_v = %.3f" [tcl::mathfunc::max {*}$swings_diff]]
puts [format "swing_single_v = %.3f" [tcl::mathfunc::min {*}$swings_single]]
puts [format "dc_min_v = %.3f" [tcl::mathfunc::min {*}$levels]]
puts [format "dc_max_v = %.3f" [tcl::mathfunc::max {*}$levels]]
puts [format "power_mw = %.2f" [tcl::mathfunc::max {*}$powers]]
puts [format "cpu_s = %.1f" $cpu]
