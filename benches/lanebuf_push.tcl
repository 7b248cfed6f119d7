# ----------------------------------------------------------------------------
# lanebuf_push.tcl   lane buffer delay against vddl and vdd
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib iq.tcl]

# ---------------------------------------------------------------- settings
set step      [expr {$argc > 0 ? [lindex $argv 0] : 2e-12}]
set clock     1.2e9
set amplitude 0.4
set rail      1.00
set push      0.010
set settle    7e-9
set stop      [expr {$settle + 4.5 * 2 / $clock}]
set models    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set output    [file join $root build lanebuf_push]

# Corner sections of the kit, supply and temperature.
set corners {
    typ  {mos_tt res_typ cap_typ hbt_typ 1.20 27}
    slow {mos_ss res_wcs cap_wcs hbt_wcs 1.14 125}
}

# Run name and the offsets of vdd, of the lane's own vdd pin alone and of
# vddl in each transient. The divider's output level follows vdd, so the
# second pair of vdd runs tells the lane's own share of the vdd figure.
set runs [list \
    nominal        0                0                0 \
    vddl_high      0                0                $push \
    vddl_low       0                0                [expr {-$push}] \
    vdd_high       $push            0                0 \
    vdd_low        [expr {-$push}]  0                0 \
    lane_vdd_high  0                $push            0 \
    lane_vdd_low   0                [expr {-$push}]  0]

# ---------------------------------------------------------------- deck
proc write_deck {path corner} {
    global models root clock amplitude rail runs step stop
    lassign $corner mos res cap hbt supply temperature
    set channel [open $path w]
    puts $channel "lanebuf push
* ----------------------------------------------------------------------------
* lanebuf_push.sp   one lane buffer fed by the divider
* ----------------------------------------------------------------------------

.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.lib $models/cornerHBT.lib $hbt
.temp $temperature
.param vdd=$supply
.include $root/blocks/div2.sp
.include $root/blocks/lanebuf.sp
.options method=trap

* ---------------------------------------------------------------- supplies
Vsupply  vdd        0 $supply
Vlanevdd vdd_lane   0 $supply
Vlane    vddl       0 $rail

* ---------------------------------------------------------------- clock
* ILFD tank as a 200 Ohm source at vdd, with a 100 ps pull on ip to start
* the divider from its balanced operating point.
Vclockp  clock_p    0 sin($supply $amplitude $clock 0 0 0)
Vclockn  clock_n    0 sin($supply $amplitude $clock 0 0 180)
Rclockp  clock_p    ckp 200
Rclockn  clock_n    ckn 200
Cckp     ckp        0 10f
Cckn     ckn        0 10f
Ikick    ip         0 pulse(0 600u 10p 20p 20p 100p 1)

* ---------------------------------------------------------------- divider
Idiv2    vdd        ib_div2 20u
Xdiv2    vdd        0 ckp ckn ip in qp qn ib_div2 div2

* ---------------------------------------------------------------- lane
* Wire loads of all four lanes and of the DMD stay on the divider outputs.
Ilane    vdd_lane   ib_lane 20u
Cib      ib_lane    0 20f
Xlane    vdd_lane   vddl 0 ip in qp qn p0 p90 p180 p270 ib_lane lanebuf"
    foreach net {ip in qp qn} {
        puts $channel "Cwire$net   $net 0 175f"
    }
    foreach phase {p0 p90 p180 p270} {
        puts $channel "XCload$phase $phase 0 cap_cmim w=10u l=10u"
    }
    puts $channel "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"
    foreach {name supply_offset lane_offset rail_offset} $runs {
        puts $channel "alter vsupply dc=[expr {$supply + $supply_offset}]"
        puts $channel "alter vlanevdd dc=[expr {$supply + $supply_offset + $lane_offset}]"
        puts $channel "alter vlane dc=[expr {$rail + $rail_offset}]"
        puts $channel "tran $step $stop 0 $step"
        puts $channel "wrdata [file join [file dirname $path] $name.dat] v(ip) v(in) v(p0) v(vddl)"
        puts $channel "destroy all"
    }
    puts $channel ".endc
.end"
    close $channel
}

# ---------------------------------------------------------------- runs
set env(PDK) ihp-sg13g2
set results {}
foreach {name corner} $corners {
    set directory [file join $output $name]
    file mkdir $directory
    foreach stale [glob -nocomplain [file join $directory *.dat]] {
        file delete $stale
    }
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
    set deck [file join $directory lanebuf_push.sp]
    write_deck $deck $corner
    set timing [file join $directory cpu.txt]
    cd $directory
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck >& [file join $directory lanebuf_push.log]} message]} {
        puts stderr "lanebuf_push: ngspice failed at $name: $message"
        exit 1
    }
    set channel [open $timing r]
    lassign [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]] user system
    close $channel

    # Delay from the rising zero crossing of ip - in to p0 at half of vddl.
    set delays {}
    foreach {run supply_offset lane_offset rail_offset} $runs {
        set waves [measure::read_table [file join $directory $run.dat]]
        set times [dict get $waves time]
        if {[lindex $times end] < 0.99 * $stop} {
            puts stderr "lanebuf_push: run $run at $name stopped at [lindex $times end] s"
            exit 1
        }
        set input [lmap p [dict get $waves v(ip)] n [dict get $waves v(in)] {expr {$p - $n}}]
        set level [expr {($rail + $rail_offset) / 2}]
        dict set delays $run [iq::mean_delay $times $input 0 [dict get $waves v(p0)] $level $settle]
    }
    set per_mv [expr {1e12 / (2e3 * $push)}]
    lappend results $name [list \
        [expr {1e12 * [dict get $delays nominal]}] \
        [expr {$per_mv * ([dict get $delays vddl_high] - [dict get $delays vddl_low])}] \
        [expr {$per_mv * ([dict get $delays vdd_high] - [dict get $delays vdd_low])}] \
        [expr {$per_mv * ([dict get $delays lane_vdd_high] - [dict get $delays lane_vdd_low])}] \
        [expr {$user + $system}]]
}

# ---------------------------------------------------------------- figures
set report [open [file join $output results.txt] w]
foreach {name figures} $results {
    lassign $figures delay vddl vdd lane cpu
    foreach line [list \
        [format "delay_p0_%s_ps = %.2f" $name $delay] \
        [format "push_vddl_%s_ps_mv = %.4f" $name $vddl] \
        [format "push_vdd_%s_ps_mv = %.4f" $name $vdd] \
        [format "push_vdd_lane_only_%s_ps_mv = %.4f" $name $lane] \
        [format "cpu_%s_s = %.1f" $name $cpu]] {
        puts $line
        puts $report $line
    }
}
close $report
