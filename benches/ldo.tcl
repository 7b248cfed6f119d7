# ----------------------------------------------------------------------------
# ldo.tcl   regulators, bandgap and bias over corners
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib ldo.tcl]

# ---------------------------------------------------------------- settings
#            process  passives  vdd    temp
set corner_table {
    typ      {tt      typ       1.20   27}
    slow     {ss      wcs       1.14   125}
    fast     {ff      bcs       1.26   -40}
    slowcold {ss      wcs       1.14   -40}
    fasthot  {ff      bcs       1.14   125}
    slowbcs  {ss      bcs       1.20   27}
    fastwcs  {ff      wcs       1.20   27}
}
set corners     [expr {[llength $argv] ? $argv : {typ slow fast}}]
set nominal     1.00
set tolerance   3.0
set frequencies {0.5e6 1e6 2e6 3e6 10e6 20e6}
set margin_min  45.0

# Rails with their load: name, resistor, length of the w=10u rppd that
# gives it, switched extra load and its rppd length.
#         rail   load   length  step     length
set rails {
    vddt  {278   10.5u  1.8e-3  21u}
    vddl  {125   4.7u   4e-3    9.5u}
}

# Loads for the loop gain besides the rail's own: current at 1.00 V and the
# width of the rppd that draws it.
#              current  width
set loop_loads {
    1ma        {1e-3    10u}
    10ma       {10e-3   40u}
}

# Rejection each rail must reach over the ripple sweep, which starts at
# 0.5 MHz: up to a frequency, at least this many dB.
set sweep_low 0.5e6
set targets {
    vddt {2e6 43 10e6 20}
    vddl {20e6 23}
}

set model_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set spiceinit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2

# ---------------------------------------------------------------- decks

proc header {corner} {
    global corner_table model_path root
    lassign [dict get $corner_table $corner] process passives supply temperature
    return "* corner $corner
.lib $model_path/cornerMOSlv.lib mos_$process
.lib $model_path/cornerRES.lib res_$passives
.lib $model_path/cornerCAP.lib cap_$passives
.lib $model_path/cornerHBT.lib hbt_$passives
.include $root/blocks/bandgap.sp
.include $root/blocks/bias.sp
.temp $temperature
.param supply=$supply
.options method=trap"
}

# Bandgap and bias with every bias line loaded; lines 0 and 1 feed the two
# regulators, the rest end in diode-connected stand-ins.
proc references {} {
    set text "
* ---------------------------------------------------------------- references
Vbandgap vdd_bandgap 0    dc {supply} ac 1
Vbias    vdd_bias    0    dc {supply} ac 1
Venable  en_source   0    dc {supply}
Renable  en_source   en   50
Cenable  en          0    5f
Xbandgap vdd_bandgap 0 en vbg bandgap
Cvbg     vbg         0    40f
Xbias    vdd_bias 0 en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bias
"
    for {set k 0} {$k < 12} {incr k} {
        append text "Vsense$k ib$k ib${k}_user 0\nCib$k ib$k 0 20f\n"
        if {$k >= 2} {
            append text "XMuser$k ib${k}_user ib${k}_user 0 0 sg13_lv_nmos w=2u l=1u\n"
        }
    }
    return $text
}

# Resistive load and a kit NMOS that switches extra load in at 0.5 us and
# out at 1.5 us. The supplied blocks hold no decoupling of their own, and
# their few pF of gate and wire capacitance are left out beside the
# regulator's own decoupling.
proc load {rail resistor_length step_length} {
    return "
* ---------------------------------------------------------------- $rail load
Vload_$rail   $rail       ${rail}_load 0
XRload_$rail  ${rail}_load 0 0 rppd w=10u l=$resistor_length
Vstep_$rail   ${rail}_step_source 0 dc 0 pulse(0 {supply} 0.5u 50p 50p 1u 10u)
Rstep_$rail   ${rail}_step_source ${rail}_step_gate 50
XMstep_$rail  ${rail}_switch ${rail}_step_gate 0 0 sg13_lv_nmos w=40u l=0.13u
XRstep_$rail  $rail ${rail}_switch 0 rppd w=10u l=$step_length
"
}

proc write_main {path corner} {
    global rails
    set channel [open $path w]
    puts $channel "ldo bench, corner $corner"
    puts $channel [header $corner]
    puts $channel ".include [file join $::root blocks ldo.sp]"
    puts $channel [references]
    puts $channel "
* ---------------------------------------------------------------- regulators
Vtiming  vdd_timing  0    dc {supply} ac 1
Vlane    vdd_lane    0    dc {supply} ac 1
Xtiming  vdd_timing 0 en vbg ib0_user vddt ldo
Xlane    vdd_lane   0 en vbg ib1_user vddl ldo
Iprobe_vddt 0    vddt 0 ac 0
Iprobe_vddl 0    vddl 0 ac 0"
    dict for {rail setting} $rails {
        lassign $setting resistance resistor_length step step_length
        puts $channel [load $rail $resistor_length $step_length]
    }
    set currents [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {format "i(vsense%d)" $k}]
    puts $channel "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vbg) v(vddt) v(vddl)
print i(vbandgap) i(vbias) i(vtiming) i(vlane) i(vload_vddt) i(vload_vddl)
print $currents
ac dec 40 1e5 1e8
let mag_vddt = mag(v(vddt))
let mag_vddl = mag(v(vddl))
let mag_vbg  = mag(v(vbg))
wrdata rejection.dat mag_vddt mag_vddl mag_vbg
alter vbandgap acmag=0
alter vbias acmag=0
alter vtiming acmag=0
alter vlane acmag=0
alter iprobe_vddt acmag=1
ac dec 40 1e5 3e9
let impedance_vddt = mag(v(vddt))
wrdata impedance_vddt.dat impedance_vddt
alter iprobe_vddt acmag=0
alter iprobe_vddl acmag=1
ac dec 40 1e5 3e9
let impedance_vddl = mag(v(vddl))
wrdata impedance_vddl.dat impedance_vddl
tran 0.1n 2u 0 0.2n
wrdata step.dat v(vddt) v(vddl)
.endc
.end"
    close $channel
}

# The regulator with its feedback input cut: the one transistor whose gate
# is fb gets its gate from loop_in instead, and both become ports.
proc open_loop_subckt {} {
    set channel [open [file join $::root blocks ldo.sp] r]
    set text [read $channel]
    close $channel

    set header {.subckt ldo vdd vss en vbg ib vout}
    if {[string first $header $text] < 0} {
        error "ldo: blocks/ldo.sp has no line '$header'"
    }
    set result {}
    set cut 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {$line eq $header} {
            set line "$header fb loop_in"
            set line [string map {".subckt ldo " ".subckt ldo_open "} $line]
        } elseif {[regexp {^\.ends} $line]} {
            set line ".ends ldo_open"
        } elseif {[regexp -nocase {^x} $line] && [llength $fields] >= 6 && [lindex $fields 2] eq "fb"
                  && [regexp {sg13_lv_[np]mos} [lindex $fields 5]]} {
            set line [join [lreplace $fields 2 2 loop_in] " "]
            incr cut
        }
        lappend result $line
    }
    if {$cut != 1} {
        error "ldo: $cut transistors take their gate from fb, the loop cannot be cut"
    }
    return [join $result "\n"]
}

# Fixed load for the loop gain, sized from the corner's sheet resistance.
# The kit's rppd adds 35e-6/w ohm at each head, which is taken off.
proc fixed_load {rail current width} {
    set width_m [expr {[string map {u e-6} $width]}]
    set resistance [expr {1.0 / $current - 2 * 35e-6 / $width_m}]
    return "
* ---------------------------------------------------------------- $rail load
Vload_$rail   $rail       ${rail}_load 0
XRload_$rail  ${rail}_load 0 0 rppd w=$width l={$width_m*$resistance/rsh_rppd}
"
}

# Loop gain through a 1 GH inductor that holds the operating point and a 1 F
# capacitor that carries the stimulus, at the error amplifier's gate. With no
# fixed load given, each rail carries its own load and the idle step switch.
proc write_loop {path corner {fixed {}}} {
    global rails
    set channel [open $path w]
    puts $channel "ldo loop gain, corner $corner"
    puts $channel [header $corner]
    puts $channel [open_loop_subckt]
    puts $channel [references]
    puts $channel "
* ---------------------------------------------------------------- regulators, loop cut
Vtiming  vdd_timing  0    dc {supply}
Vlane    vdd_lane    0    dc {supply}
Vinject  inject      0    dc 0 ac 1
Xtiming  vdd_timing 0 en vbg ib0_user vddt fb_vddt in_vddt ldo_open
Xlane    vdd_lane   0 en vbg ib1_user vddl fb_vddl in_vddl ldo_open"
    dict for {rail setting} $rails {
        lassign $setting resistance resistor_length step step_length
        puts $channel "Lbreak_$rail fb_$rail in_$rail 1e9
Cinject_$rail in_$rail inject 1"
        if {[llength $fixed]} {
            puts $channel [fixed_load $rail {*}$fixed]
        } else {
            puts $channel [load $rail $resistor_length $step_length]
        }
    }
    puts $channel "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(vload_vddt) i(vload_vddl)
ac dec 40 1e4 1e10
let loop_vddt = -v(fb_vddt)/v(in_vddt)
let loop_vddl = -v(fb_vddl)/v(in_vddl)
let gain_vddt  = db(loop_vddt)
let gain_vddl  = db(loop_vddl)
let phase_vddt = 180/pi*cph(loop_vddt)
let phase_vddl = 180/pi*cph(loop_vddl)
wrdata [file rootname [file tail $path]].dat gain_vddt phase_vddt gain_vddl phase_vddl
.endc
.end"
    close $channel
}

# ---------------------------------------------------------------- run

# Value printed by ngspice as 'name = value', or an error.
proc printed {text name} {
    set pattern "\n[string map {( \\( ) \\) . \\.} $name] = (\[-+0-9.eE\]+)"
    if {![regexp $pattern $text -> value]} {
        error "ldo: the log has no value for $name"
    }
    return $value
}

# Mean of a waveform over a window, and its largest distance from a level.
proc window {times values from to} {
    set selected {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend selected $value
        }
    }
    if {![llength $selected]} {
        error "ldo: no samples between $from and $to s"
    }
    return $selected
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# ---------------------------------------------------------------- corners
set failures {}
set margin_failures {}
set rejection_failures {}
set cpu_total 0.0
set currents_all {}

foreach corner $corners {
    if {![dict exists $corner_table $corner]} {
        puts stderr "ldo: unknown corner '$corner' (known: [dict keys $corner_table])"
        exit 2
    }
    lassign [dict get $corner_table $corner] process passives supply temperature
    set directory [file join $root build ldo $corner]
    file delete -force $directory
    file mkdir $directory
    file copy -force $spiceinit [file join $directory .spiceinit]

    write_main [file join $directory main.sp] $corner
    write_loop [file join $directory loop.sp] $corner
    dict for {name setting} $loop_loads {
        write_loop [file join $directory loop_$name.sp] $corner $setting
    }
    lassign [measure::run_deck $directory main ldo::log_fault] text cpu_main
    set loop_logs {}
    set cpu_loop 0.0
    foreach name [concat loop [lmap name [dict keys $loop_loads] {string cat loop_ $name}]] {
        lassign [measure::run_deck $directory $name ldo::log_fault] loop_text cpu
        dict set loop_logs $name $loop_text
        set cpu_loop [expr {$cpu_loop + $cpu}]
    }
    set cpu_total [expr {$cpu_total + $cpu_main + $cpu_loop}]

    puts [format "\ncorner %s (%s, %.2f V, %d C, passives %s)" $corner $process $supply $temperature $passives]

    # output levels
    set vbg [printed $text v(vbg)]
    puts [format "  vbg_v              = %.4f" $vbg]
    foreach rail {vddt vddl} {
        set level [printed $text v($rail)]
        set verdict [expr {[ldo::within $level $nominal $tolerance] ? "pass" : "FAIL"}]
        puts [format "  %s_v             = %.4f   %s (%.2f V +-%.0f %%)" $rail $level $verdict $nominal $tolerance]
        if {$verdict eq "FAIL"} {
            lappend failures "$corner $rail at $level V"
        }
    }

    # bias outputs
    set currents {}
    for {set k 0} {$k < 12} {incr k} {
        lappend currents [expr {1e6 * [printed $text i(vsense$k)]}]
    }
    lappend currents_all {*}$currents
    puts [format "  bias_ua            = %s" [join [lmap current $currents {format %.2f $current}] " "]]
    puts [format "  bias_spread_ua     = %.2f" [measure::spread $currents]]

    # power
    set bandgap_uw [expr {-1e6 * $supply * [printed $text i(vbandgap)]}]
    set bias_uw    [expr {-1e6 * $supply * [printed $text i(vbias)]}]
    puts [format "  bandgap_uw         = %.1f" $bandgap_uw]
    puts [format "  bias_uw            = %.1f" $bias_uw]
    foreach rail {vddt vddl} source {vtiming vlane} {
        set drawn [expr {-[printed $text i($source)]}]
        set delivered [printed $text i(vload_$rail)]
        puts [format "  %s_quiescent_uw = %.1f   (load %.2f mA)" $rail \
            [expr {1e6 * $supply * ($drawn - $delivered)}] [expr {1e3 * $delivered}]]
    }

    # rejection from the AC run, vdd sources carrying the stimulus
    set table [measure::read_table [file join $directory rejection.dat]]
    set axis [ldo::column $table frequency]
    puts [format "  rejection_db (AC)  %s" [join [lmap f $frequencies {format "%7.1f" [expr {$f / 1e6}]}] ""]]
    foreach name {vddt vddl vbg} {
        set magnitudes [ldo::column $table mag_$name]
        set row [lmap f $frequencies {format "%7.1f" [ldo::rejection_db $axis $magnitudes $f]}]
        puts [format "  %-18s %s" $name [join $row ""]]
    }

    # worst rejection over each band of the sweep
    foreach rail {vddt vddl} {
        set magnitudes [ldo::column $table mag_$rail]
        set bands [ldo::band_rejection $axis $magnitudes $sweep_low [dict get $targets $rail]]
        foreach band $bands {
            lassign $band low high worst required
            set name [format "%s_worst_%gmhz_db" $rail [expr {$high / 1e6}]]
            set verdict ""
            if {$worst < $required} {
                set verdict "   MISS"
                lappend rejection_failures [format "%s %s %.1f dB against %g" $corner $name $worst $required]
            }
            puts [format "  %-20s = %.1f   (%g to %g MHz, at least %g dB)%s" $name $worst \
                [expr {$low / 1e6}] [expr {$high / 1e6}] $required $verdict]
        }
    }

    # rail impedance, a 1 A probe into each rail in turn
    foreach rail {vddt vddl} {
        set table [measure::read_table [file join $directory impedance_$rail.dat]]
        set axis [ldo::column $table frequency]
        set impedance [ldo::column $table impedance_$rail]
        lassign [ldo::peak $axis $impedance] peak_frequency peak
        puts [format "  %s_impedance       %.2f Ohm at 125 MHz, %.2f Ohm at 585 MHz, peak %.1f Ohm at %.1f MHz" $rail \
            [ldo::at_frequency $axis $impedance 125e6] [ldo::at_frequency $axis $impedance 585e6] \
            $peak [expr {$peak_frequency / 1e6}]]
    }

    # loop gain at each load
    set corner_margins {}
    foreach rail {vddt vddl} {
        dict for {name loop_text} $loop_logs {
            set load_ma [expr {1e3 * [printed $loop_text i(vload_$rail)]}]
            set table [measure::read_table [file join $directory $name.dat]]
            set axis [ldo::column $table frequency]
            set gain [ldo::column $table gain_$rail]
            lassign [ldo::loop_margin $axis $gain [ldo::column $table phase_$rail]] unity margin
            dict set corner_margins [format "%s at %.2f mA" $rail $load_ma] $margin
            puts [format "  %s_loop           load %5.2f mA: dc %.1f dB, unity %.1f MHz, margin %.1f deg%s" \
                $rail $load_ma [lindex $gain 0] [expr {$unity / 1e6}] $margin \
                [expr {$margin < $margin_min ? "   MISS (below $margin_min deg)" : ""}]]
        }
    }
    lassign [ldo::worst_margin $corner_margins] worst_case worst_margin
    puts [format "  margin_min_deg     = %.1f   (%s)%s" $worst_margin $worst_case \
        [expr {$worst_margin < $margin_min ? "   MISS" : ""}]]
    dict for {case margin} $corner_margins {
        if {$margin < $margin_min} {
            lappend margin_failures [format "%s %s margin %.1f deg" $corner $case $margin]
        }
    }

    # load step
    set table [measure::read_table [file join $directory step.dat]]
    set times [ldo::column $table time]
    foreach rail {vddt vddl} {
        set values [ldo::column $table v($rail)]
        set before [mean [window $times $values 0.4e-6 0.5e-6]]
        set loaded [window $times $values 0.5e-6 1.5e-6]
        set released [window $times $values 1.5e-6 2.0e-6]
        set settled [mean [window $times $values 1.4e-6 1.5e-6]]
        set droop [expr {1e3 * ($before - [tcl::mathfunc::min {*}$loaded])}]
        set overshoot [expr {1e3 * ([tcl::mathfunc::max {*}$released] - $before)}]
        set step [lindex [dict get $rails $rail] 2]
        puts [format "  %s_step           +%.1f mA: droop %.1f mV, overshoot on release %.1f mV, shift %.2f mV" \
            $rail [expr {1e3 * $step}] $droop $overshoot [expr {1e3 * ($before - $settled)}]]
    }
    puts [format "  cpu_s              = %.1f" [expr {$cpu_main + $cpu_loop}]]
}

puts [format "\nbias outputs over the corners run: %.2f to %.2f uA" \
    [tcl::mathfunc::min {*}$currents_all] [tcl::mathfunc::max {*}$currents_all]]
puts [format "cpu_s = %.1f" $cpu_total]

set status 0
if {[llength $failures]} {
    puts stderr "ldo: output outside $nominal V +-$tolerance %: [join $failures {, }]"
    set status 1
}
if {[llength $rejection_failures]} {
    puts stderr "ldo: rejection below its limit: [join $rejection_failures {, }]"
    set status 1
}
if {[llength $margin_failures]} {
    puts stderr "ldo: phase margin below $margin_min deg: [join $margin_failures {, }]"
    set status 1
}
exit $status
