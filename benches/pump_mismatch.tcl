# ----------------------------------------------------------------------------
# pump_mismatch.tcl   pump up/down mismatch across the tuning window
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib pump.tcl]

# ---------------------------------------------------------------- settings
#            process  passives  vdd    temp
set corner_table {
    typ      {tt      typ       1.20   27}
    slow     {ss      wcs       1.14   125}
    fast     {ff      bcs       1.26   -40}
}
set corners     [expr {[llength $argv] ? $argv : {typ slow fast}}]
set levels      7
set dwell       150e-9
set pulses      {110e-9 118e-9 126e-9 134e-9}
set width       1e-9
set alone       142e-9
set timing_rail 1.0
set edge        50e-12

set model_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set directory  [file join $root build pump_mismatch]
file mkdir $directory
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2
cd $directory

# ---------------------------------------------------------------- deck
# The pump alone, vtune held by a source that steps across the window.
# Each level gets four pulses with up and dn on together, as in lock, and
# one pulse of dn alone for the current. The bandgap supplies vbg.
proc deck {corner tunes} {
    global corner_table model_path root dwell pulses width alone timing_rail edge directory
    lassign [dict get $corner_table $corner] process passives supply temperature

    set tune_points [list 0 [lindex $tunes 0]]
    set both [list 0 0]
    set down [list 0 0]
    set k 0
    foreach tune $tunes {
        set start [expr {$k * $dwell}]
        if {$k > 0} {
            lappend tune_points $start [lindex $tunes $k-1] [expr {$start + 1e-9}] $tune
        }
        foreach time [concat [lmap pulse $pulses {expr {$start + $pulse}}] [list [expr {$start + $alone}]]] {
            set pulse_points [list $time 0 [expr {$time + $edge}] $timing_rail \
                [expr {$time + $edge + $width}] $timing_rail [expr {$time + 2 * $edge + $width}] 0]
            lappend down {*}$pulse_points
            if {$time != $start + $alone} {
                lappend both {*}$pulse_points
            }
        }
        incr k
    }
    set complement [lmap {time value} $both {list $time [expr {$timing_rail - $value}]}]
    set down_complement [lmap {time value} $down {list $time [expr {$timing_rail - $value}]}]
    set format_points {points {join [lmap value $points {format %.6g $value}]}}

    return "pump mismatch, corner $corner
.lib $model_path/cornerMOSlv.lib mos_$process
.lib $model_path/cornerRES.lib res_$passives
.lib $model_path/cornerCAP.lib cap_$passives
.lib $model_path/cornerHBT.lib hbt_$passives
.include [file join $root blocks bandgap.sp]
.include [file join $root blocks cp.sp]
.temp $temperature
.options method=trap

* ---------------------------------------------------------------- supplies
Vsupply  vdd      0    $supply
Venable  en       0    $supply
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg      0    20f

* ---------------------------------------------------------------- drive
Vup      up_source  0  pwl([apply $format_points $both])
Vupb     upb_source 0  pwl([apply $format_points [concat {*}$complement]])
Vdn      dn_source  0  pwl([apply $format_points $down])
Vdnb     dnb_source 0  pwl([apply $format_points [concat {*}$down_complement]])
Rup      up_source  up  50
Rupb     upb_source upb 50
Rdn      dn_source  dn  50
Rdnb     dnb_source dnb 50
Cup      up       0    10f
Cupb     upb      0    10f
Cdn      dn       0    10f
Cdnb     dnb      0    10f

* ---------------------------------------------------------------- pump
Xcp      vdd 0 vbg up upb dn dnb vtune cp
Vtune    vtune    0    pwl([apply $format_points $tune_points])

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p [expr {[llength $tunes] * $dwell}] 0 10p
wrdata [file join $directory mismatch_$corner.dat] i(vtune)
.endc
.end"
}

# ---------------------------------------------------------------- runs
puts [format "%-6s %8s %10s %10s %8s %10s" corner vtune_v icp_ua net_ua net_pct charge_fc]
set failed 0
foreach corner $corners {
    lassign [dict get $corner_table $corner] process passives supply temperature
    set tunes {}
    for {set k 0} {$k < $levels} {incr k} {
        lappend tunes [expr {0.3 + $k * ($supply - 0.6) / ($levels - 1)}]
    }
    set path [file join $directory mismatch_$corner.sp]
    set channel [open $path w]
    puts $channel [deck $corner $tunes]
    close $channel
    if {[catch {exec ngspice -b $path >& [file join $directory mismatch_$corner.log]} message]} {
        puts stderr "pump_mismatch: ngspice failed at $corner: $message"
        exit 1
    }
    set table [measure::read_table [file join $directory mismatch_$corner.dat]]
    set times [dict get $table time]
    set currents [dict get $table i(vtune)]

    set k 0
    foreach tune $tunes {
        set start [expr {$k * $dwell}]
        set last [expr {$start + [lindex $pulses end]}]
        set net [expr {[lindex [pump::charges $times $currents \
            [list [expr {$last + 0.5e-9}] [expr {$last + 0.9e-9}]]] 0] / 0.4e-9}]
        set charge [lindex [pump::charges $times $currents \
            [list [expr {$last - 1e-9}] [expr {$last + 3e-9}]]] 0]
        set down [expr {-[lindex [pump::charges $times $currents \
            [list [expr {$start + $alone + 0.5e-9}] [expr {$start + $alone + 0.9e-9}]]] 0] / 0.4e-9}]
        if {$down <= 0} {
            puts stderr "pump_mismatch: the pump does not sink at $corner, vtune $tune"
            set failed 1
            incr k
            continue
        }
        puts [format "%-6s %8.3f %10.1f %10.2f %8.2f %10.2f" $corner $tune \
            [expr {$down * 1e6}] [expr {$net * 1e6}] [expr {100 * $net / $down}] [expr {$charge * 1e15}]]
        incr k
    }
}
exit $failed
