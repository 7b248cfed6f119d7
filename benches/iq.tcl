# ----------------------------------------------------------------------------
# iq.tcl   I/Q phase error of the four lane clocks
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib iq.tcl]

# ---------------------------------------------------------------- settings
set directory     $env(SIGNOFF_DIR)
set supply        $env(SIGNOFF_VDD)
set clock         1.2e9
set amplitude     0.4
set source_ohm    200
set points        [expr {$argc > 0 ? [lindex $argv 0] : 200}]
set settle        7.5e-9
set output_cycles 4
set lanes         {1 2 3 4}

# The time points per clock cycle can be given as an argument, so that the
# figure can be checked at half the step. The lane regulator still rings
# after 7.5 ns from the step in its load at start-up, which leaves about
# 0.05 degrees in the nominal figure.

set step [expr {1.0 / $clock / $points}]
set stop [expr {$settle + ($output_cycles + 0.5) * 2 / $clock}]

# ---------------------------------------------------------------- cells
# The buffer on mc is not used by any listed block, so its subcircuit is
# taken from the kit when the netlist lacks it.
proc cell_text {path cell} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            append text $line "\n"
            if {[regexp -nocase {^\.ends} $line]} {
                return $text
            }
        }
    }
    error "iq: no subcircuit $cell in $path"
}

set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
set buffer_text {}
if {![regexp -nocase -line {^\.subckt\s+sg13g2_buf_1\s} $netlist]} {
    set buffer_text [cell_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell \
        spice sg13g2_stdcell.spice] sg13g2_buf_1]
}

# ---------------------------------------------------------------- deck
set deck [file join $directory iq.sp]
set table [file join $directory iq.dat]
set channel [open $deck w]
puts $channel "iq lanes
* ----------------------------------------------------------------------------
* iq.sp   divider, four lane buffers and the DMD input
* ----------------------------------------------------------------------------

.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$buffer_text
.options method=trap

* ---------------------------------------------------------------- supplies
Vdiv2    vdd_div2   0 {vdd}
Vlanes   vdd_lanes  0 {vdd}
Vrest    vdd        0 {vdd}
Vbg      bg_source  0 0.6
Rbg      bg_source  vbg 2k
Cbg      vbg        0 20f

* ---------------------------------------------------------------- regulators
* vddl feeds the four lanes' CMOS stages, vddt the DMD. Vsense measures
* the lanes' share of vddl.
Xenbuf   en         vdd vdd 0 sg13g2_buf_1
Cen      en         0 5f
Ilanes   vdd        ib_ldo_lanes 20u
Cldol    ib_ldo_lanes 0 20f
Xldol    vdd        0 en vbg ib_ldo_lanes vddl_out ldo
Vsense   vddl_out   vddl 0
Itiming  vdd        ib_ldo_timing 20u
Cldot    ib_ldo_timing 0 20f
Xldot    vdd        0 en vbg ib_ldo_timing vddt ldo

* ---------------------------------------------------------------- clock
* ILFD tank as a 200 Ohm source at vdd. The two phases meet at t = 0, so
* the operating point leaves the divider balanced and the lanes' coupling
* capacitors charged to their mean, and a 100 ps pull on ip decides the
* start.
Vclockp  clock_p    0 sin({vdd} $amplitude $clock 0 0 0)
Vclockn  clock_n    0 sin({vdd} $amplitude $clock 0 0 180)
Rclockp  clock_p    ckp $source_ohm
Rclockn  clock_n    ckn $source_ohm
Cckp     ckp        0 10f
Cckn     ckn        0 10f
Ikick    ip         0 pulse(0 600u 10p 20p 20p 100p 1)

* ---------------------------------------------------------------- divider
Idiv2    vdd_div2   ib_div2 20u
Cib      ib_div2    0 20f
Xdiv2    vdd_div2   0 ckp ckn ip in qp qn ib_div2 div2

* ---------------------------------------------------------------- DMD
Xmcbuf   mc         0 vddt 0 sg13g2_buf_1
Cmc      mc         0 5f
Xdmd     vddt       0 ip in qp qn mc fb dmd
Cfb      fb         0 10f"
foreach net {ip in qp qn} {
    puts $channel "Cdmd$net   $net 0 15f"
}
puts $channel "\n* ---------------------------------------------------------------- lanes"
foreach lane $lanes {
    puts $channel "Ilane$lane   vdd_lanes  ib_lane$lane 20u"
    puts $channel "Cib$lane     ib_lane$lane 0 20f"
    puts $channel "Xlane$lane   vdd_lanes vddl 0 ip in qp qn lane${lane}_p0 lane${lane}_p90 lane${lane}_p180 lane${lane}_p270 ib_lane$lane lanebuf"
    foreach net {ip in qp qn} {
        puts $channel "Cwire$lane$net $net 0 40f"
    }
    foreach phase {p0 p90 p180 p270} {
        puts $channel "XCload${lane}_$phase lane${lane}_$phase 0 cap_cmim w=10u l=10u"
    }
}
set vectors {v(ip) v(in) v(qp) v(qn) v(vddl) i(vdiv2) i(vlanes) i(vsense)}
foreach lane $lanes {
    foreach phase {p0 p90 p180 p270} {
        lappend vectors v(lane${lane}_$phase)
    }
}
puts $channel "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata $table $vectors
.endc
.end"
close $channel

# ---------------------------------------------------------------- run
file delete -force $table
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2
cd $directory
set timing [file join $directory cpu.txt]
if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck >& [file join $directory iq.log]} message]} {
    puts stderr "iq: ngspice failed: $message"
    exit 1
}
set channel [open $timing r]
lassign [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]] user system
close $channel
set cpu [expr {$user + $system}]

# ---------------------------------------------------------------- figures
set waves [measure::read_table $table]
set times [dict get $waves time]
if {[lindex $times end] < 0.99 * $stop} {
    puts stderr "iq: the run stopped at [lindex $times end] s of $stop s"
    exit 1
}
set rail [iq::window_mean $times [dict get $waves v(vddl)] $settle [lindex $times end]]
set level [expr {$rail / 2}]

set errors {}
set quadrants {}
set duties {}
foreach lane $lanes {
    set phases {}
    foreach phase {p0 p90 p180 p270} {
        lappend phases [dict get $waves v(lane${lane}_$phase)]
    }
    lappend errors [iq::lane_error_deg $times {*}[lrange $phases 0 1] $level $settle]
    foreach first {0 1 2 3} {
        set second [expr {($first + 1) % 4}]
        lappend quadrants [iq::lane_error_deg $times [lindex $phases $first] [lindex $phases $second] $level $settle]
    }
    foreach wave $phases {
        lappend duties [expr {100 * ([iq::duty $times $wave $level $settle] - 0.5)}]
    }
}

# Currents are averaged over whole output cycles of lane 1. The lanes'
# vddl current is charged at vdd, because the regulator passes it.
set edges [iq::rising_after $times [dict get $waves v(lane1_p0)] $level $settle]
set start [lindex $edges 0]
set end [lindex $edges end]
set current_div2 [expr {-[iq::window_mean $times [dict get $waves i(vdiv2)] $start $end]}]
set current_lanes [expr {-[iq::window_mean $times [dict get $waves i(vlanes)] $start $end]}]
set current_vddl [iq::window_mean $times [dict get $waves i(vsense)] $start $end]

set swings {}
foreach net {ip in qp qn} {
    set window {}
    foreach time $times value [dict get $waves v($net)] {
        if {$time >= $start && $time <= $end} {
            lappend window $value
        }
    }
    lappend swings [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
}

# Smallest single-ended swing of the divider, and the 20 % to 80 % rise of
# ip - in, whose full span is twice that swing.
set swing [tcl::mathfunc::min {*}$swings]
set difference [lmap p [dict get $waves v(ip)] n [dict get $waves v(in)] {expr {$p - $n}}]
set rise [iq::rise_time $times $difference [expr {-0.6 * $swing}] [expr {0.6 * $swing}] $settle]

foreach lane $lanes error $errors {
    puts [format "error_lane%d_deg = %.3f" $lane $error]
}
puts [format "error_deg = %.3f" [iq::worst_abs $errors]]
puts [format "quadrant_error_max_deg = %.3f" [iq::worst_abs $quadrants]]
puts [format "duty_error_max_pct = %.2f" [iq::worst_abs $duties]]
puts [format "swing_div2_v = %.3f" $swing]
puts [format "rise_div2_ps = %.1f" [expr {$rise * 1e12}]]
puts [format "vddl_v = %.4f" $rail]
puts [format "power_div2_mw = %.3f" [expr {1e3 * $supply * $current_div2}]]
puts [format "power_lanes_mw = %.3f" [expr {1e3 * $supply * ($current_lanes + $current_vddl)}]]
puts [format "cpu_s = %.1f" $cpu]
