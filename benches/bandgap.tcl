# ----------------------------------------------------------------------------
# bandgap.tcl   bandgap start-up from zero supply over corners
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bandgap.tcl]

# ---------------------------------------------------------------- settings
#            process  passives  vdd    temp
set corner_table {
    typ      {tt      typ       1.20   27}
    slow     {ss      wcs       1.14   125}
    fast     {ff      bcs       1.26   -40}
    slowcold {ss      wcs       1.14   -40}
    fasthot  {ff      bcs       1.14   125}
}
set corners       [expr {[llength $argv] ? $argv : [dict keys $corner_table]}]
set nominal       0.600
set tolerance     2.0
set settle_band   1.0
set settle_hold   20e-6
set ramp_start    1e-6
set run_after     140e-6
set injector_max  50e-9
set rail_minimum  0.3

# Supply ramps, each with its largest time step. The slow ramp lingers
# where the supply is too low for the core to hold itself, where a start-up
# that injects harder than the core can hold would release and re-engage.
#          ramp   step
set ramps {
    10us   {10e-6 50e-9}
    1ms    {1e-3  500e-9}
}

set model_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set spiceinit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2

# ---------------------------------------------------------------- deck

proc write_deck {path corner ramp_time step_max} {
    global corner_table model_path root ramp_start run_after
    lassign [dict get $corner_table $corner] process passives supply temperature
    set stop [expr {$ramp_start + $ramp_time + $run_after}]
    set channel [open $path w]
    puts $channel "bandgap start-up, corner $corner, ramp $ramp_time s
.lib $model_path/cornerMOSlv.lib mos_$process
.lib $model_path/cornerRES.lib res_$passives
.lib $model_path/cornerCAP.lib cap_$passives
.lib $model_path/cornerHBT.lib hbt_$passives
.temp $temperature
.param supply=$supply ramp_start=$ramp_start ramp_time=$ramp_time
.include $root/blocks/bandgap.sp
.include $root/benches/bandgap.sp
.options method=trap

* The run starts from all nodes at zero (uic), the exact state at zero
* supply. No operating point is asked for there, because the kit's npn13G2
* needs gmin stepping at exactly zero bias, even as one diode at 125 C.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbg) v(vdd) v(xbandgap.kick) i(vblock) @n.xbandgap.xmkick.nsg13_lv_nmos\[ids\]
tran 10n $stop 0 $step_max uic
let kick     = v(xbandgap.kick)
let injector = @n.xbandgap.xmkick.nsg13_lv_nmos\[ids\]
let supply_current = i(vblock)
wrdata start.dat v(vbg) v(vdd) kick injector supply_current
.endc
.end"
    close $channel
}

# ---------------------------------------------------------------- corners
set failures {}
set levels {}
set cpu_total 0.0

foreach corner $corners {
    if {![dict exists $corner_table $corner]} {
        puts stderr "bandgap: unknown corner '$corner' (known: [dict keys $corner_table])"
        exit 2
    }
}

foreach corner $corners {
    dict for {ramp setting} $ramps {
        lassign $setting ramp_time step_max
        lassign [dict get $corner_table $corner] process passives supply temperature
        set case "$corner $ramp"
        set directory [file join $root build bandgap ${corner}_$ramp]
        file delete -force $directory
        file mkdir $directory
        file copy -force $spiceinit [file join $directory .spiceinit]
        write_deck [file join $directory start.sp] $corner $ramp_time $step_max

        puts [format "\ncorner %s (%s, %.2f V, %d C, passives %s), ramp %s" \
            $corner $process $supply $temperature $passives $ramp]
        if {[catch {measure::run_deck $directory start bandgap::log_fault} result]} {
            puts "  run failed: $result"
            lappend failures "$case: $result"
            continue
        }
        lassign $result text cpu
        set cpu_total [expr {$cpu_total + $cpu}]

        set table [measure::read_table [file join $directory start.dat]]
        set times    [bandgap::column $table time]
        set vbg      [bandgap::column $table v(vbg)]
        set rail     [bandgap::column $table v(vdd)]
        set kick     [bandgap::column $table kick]
        set injector [bandgap::column $table injector]
        set drawn    [bandgap::column $table supply_current]

        # level and settling
        set level [lindex $vbg end]
        dict set levels $case $level
        set verdict [expr {abs($level - $nominal) <= $nominal * $tolerance / 100.0 ? "pass" : "FAIL"}]
        puts [format "  vbg_v              = %.4f   %s (%.3f V +-%.0f %%)" $level $verdict $nominal $tolerance]
        if {$verdict eq "FAIL"} {
            lappend failures [format "%s: vbg %.4f V" $case $level]
        }
        if {[catch {bandgap::settle_time $times $vbg $settle_band $ramp_start $settle_hold} settle]} {
            puts "  settle_us          = none   FAIL ($settle)"
            lappend failures "$case: $settle"
            continue
        }
        puts [format "  settle_us          = %.2f   (within %.0f %%, from the ramp's start)" \
            [expr {1e6 * $settle}] $settle_band]

        # start-up activity
        set released [bandgap::releases $times $kick $rail $rail_minimum]
        if {[llength $released]} {
            puts [format "  releases           = %d   (last at %.2f us)" [llength $released] [expr {1e6 * [lindex $released end]}]]
        } else {
            puts "  releases           = 0"
        }
        set leak [bandgap::largest_after $times $injector [expr {$ramp_start + $settle}]]
        set verdict [expr {abs($leak) <= $injector_max ? "pass" : "FAIL"}]
        puts [format "  injector_na        = %.3f   %s (after settling, at most %.0f nA)" \
            [expr {1e9 * $leak}] $verdict [expr {1e9 * $injector_max}]]
        if {$verdict eq "FAIL"} {
            lappend failures [format "%s: injector %.3g A after release" $case $leak]
        }
        puts [format "  bandgap_uw         = %.1f" [expr {1e6 * $supply * [lindex $drawn end]}]]
        puts [format "  cpu_s              = %.1f" $cpu]
    }
}

if {[dict size $levels]} {
    lassign [bandgap::worst_deviation $levels $nominal] worst_corner worst
    puts [format "\nvbg worst deviation = %+.2f %% (%s)" $worst $worst_corner]
}
puts [format "cpu_s = %.1f" $cpu_total]

if {[llength $failures]} {
    puts stderr "bandgap: [join $failures {; }]"
    exit 1
}
exit 0
