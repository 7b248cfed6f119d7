# ----------------------------------------------------------------------------
# beh_loop.tcl   behavioural loop settling from a preset phase error
# ----------------------------------------------------------------------------

# Needs the images of make rtl and make models.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib loop.tcl]

# ---------------------------------------------------------------- settings
set options {
    -alpha       0.703
    -gain        15.0
    -ratio       57.0
    -error_ps    100
    -settle_us   2.0
    -step_scale  1.0
    -dir         ""
}
if {[llength $argv] % 2} {
    puts stderr "beh_loop: options come in pairs: $argv"
    exit 2
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "beh_loop: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
dict with options {}
set alpha ${-alpha}
if {${-dir} eq ""} {
    set -dir [file join $root build beh_loop alpha_$alpha]
}
set directory [file normalize ${-dir}]

# ---------------------------------------------------------------- loop numbers
set f_ref           125e6
set period          [expr {1.0 / $f_ref}]
set vdd             1.2
set vddt            1.0
set level           [expr {$vddt / 2}]
set preset_cycles   10
set last_cycles     32
set alignment_runs  3
set start_tolerance 10e-12

# VCO and ILFD band grids, as the behavioural defaults
set vco_top         3.66e9
set vco_step        7e6
set ilfd_top        1.22e9
set ilfd_step       5e6

set word            [expr {round($alpha * 16777216)}]
set f_vco           [expr {6.0 * (4.0 + $word / 16777216.0) * $f_ref}]
set t_out           [expr {6.0 / $f_vco}]
set gain_word       [expr {round(${-gain} * 256)}]
set ratio_word      [expr {round(${-ratio} * 256)}]

# The DTC is given exactly the preset gain (g = 1).
set t_coarse        [expr {$t_out * 256.0 / $gain_word}]
set t_fine          [expr {$t_coarse * 256.0 / $ratio_word}]

set vco_band        [expr {max(0, min(31, round(($vco_top - $f_vco) / $vco_step)))}]
set ilfd_band       [expr {max(0, min(15, round(($ilfd_top - $f_vco / 3) / $ilfd_step)))}]

# 200 steps per VCO cycle
set step_max        [expr {floor(1e16 / (200 * $f_vco)) * 1e-16 * ${-step_scale}}]
set grid            10e-12
set target          [expr {${-error_ps} * 1e-12}]

# ---------------------------------------------------------------- deck
proc bits {value count high} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {(($value >> $bit) & 1) ? $high : 0}]
    }
    return $result
}

proc write_deck {path delay stop} {
    global root alpha word gain_word ratio_word t_coarse t_fine vco_band ilfd_band
    global period vdd vddt step_max grid preset_cycles

    set reset   [expr {$delay + 0.5 * $period}]
    set release [expr {$delay + ($preset_cycles + 0.5) * $period}]
    set high    [expr {0.5 * $period - 50e-12}]
    set osdi    [file join $root build osdi]
    set models  [file join $root models]
    set image   [file join $root build rtl synth_ctrl.vvp]

    set deck [open $path w]
    puts $deck "beh_loop alpha $alpha"
    puts $deck ""
    puts $deck ".control"
    foreach library {vco_phase locked_divider dtc_delay edge_gate charge_pump preset_switch pfd_steer early_sampler} {
        puts $deck "pre_osdi $osdi/$library.osdi"
    }
    puts $deck ".endc"
    puts $deck ""
    foreach model {beh_vco beh_ilfd beh_div2 beh_dmd beh_dtc beh_pfd beh_cp beh_lpf synth_ctrl_logic} {
        puts $deck ".include $models/$model.sp"
    }
    puts $deck ""
    puts $deck ".model synth_ctrl_vvp d_cosim simulation=\"ivlng\" delay=300p"
    puts $deck "+ sim_args=\[\"[measure::cosim_image [file dirname $path] $image]\" \"+word=$word\" \"+gain=$gain_word\" \"+ratio=$ratio_word\"\]"

    puts $deck "\n* ---------------------------------------------------------------- supplies"
    puts $deck "Vvdd   vdd  0 $vdd"
    puts $deck "Vvddt  vddt 0 $vddt"
    puts $deck "Vvbg   vbg  0 0.6"

    puts $deck "\n* ---------------------------------------------------------------- reference and controls"
    puts $deck "Vref   ref_source 0 PULSE(0 $vddt $delay 50p 50p $high $period)"
    puts $deck "Rref   ref_source ref 50"
    puts $deck "Vrst   rst_source 0 PWL(0 0 $reset 0 [expr {$reset + 50e-12}] $vddt)"
    puts $deck "Rrst   rst_source rst_n 50"
    puts $deck "Vpre   pre_source 0 PWL(0 $vdd $release $vdd [expr {$release + 50e-12}] 0)"
    puts $deck "Rpre   pre_source pre 50"
    foreach bit {0 1 2 3 4} value [bits $vco_band 5 $vdd] {
        puts $deck "Vband$bit band${bit}_source 0 $value"
        puts $deck "Rband$bit band${bit}_source band$bit 50"
    }
    foreach bit {0 1 2 3} value [bits $ilfd_band 4 $vdd] {
        puts $deck "Vilfd$bit ilfd${bit}_source 0 $value"
        puts $deck "Rilfd$bit ilfd${bit}_source ilfd$bit 50"
    }

    puts $deck "\n* ---------------------------------------------------------------- blocks"
    puts $deck "Xlogic 0 ref rst_n mc cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 synth_ctrl_logic v_high=$vddt"
    puts $deck "Xdtc   vddt 0 ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd beh_dtc t_coarse=$t_coarse t_fine=$t_fine"
    puts $deck "Xpfd   vddt 0 refd fb up upb dn dnb early 0 0 0 0 0 vddt beh_pfd"
    puts $deck "Xcp    vdd 0 vbg up upb dn dnb vtune beh_cp"
    puts $deck "Xlpf   vdd 0 vtune pre beh_lpf"
    puts $deck "Xvco   vdd 0 vtune band0 band1 band2 band3 band4 vco_p vco_n vco_tap vco_ib beh_vco"
    puts $deck "Xilfd  vdd 0 vco_p vco_n ilfd_p ilfd_n ilfd_tap ilfd_a ilfd_b ilfd0 ilfd1 ilfd2 ilfd3 ilfd_ib beh_ilfd"
    puts $deck "Xdiv2  vdd 0 ilfd_p ilfd_n i_p i_n q_p q_n div2_ib beh_div2"
    puts $deck "Xdmd   vddt 0 i_p i_n q_p q_n mc fb beh_dmd"

    # Four lanes hang on I and Q: 40 fF of wire and an estimated 20 fF of
    # lane buffer input each.
    puts $deck "\n* ---------------------------------------------------------------- wire loads"
    set loads {
        vco_p 15f  vco_n 15f  ilfd_p 10f  ilfd_n 10f
        i_p 255f   i_n 255f   q_p 255f    q_n 255f
        refd 5f    fb 10f     up 10f      upb 10f    dn 10f  dnb 10f
        vtune 20f  vbg 20f    vco_ib 20f  ilfd_ib 20f div2_ib 20f
        ref 5f     rst_n 5f   pre 5f      mc 5f
        cc0 5f cc1 5f cc2 5f cc3 5f cf0 5f cf1 5f cf2 5f cf3 5f cf4 5f cf5 5f
        band0 5f band1 5f band2 5f band3 5f band4 5f
        ilfd0 5f ilfd1 5f ilfd2 5f ilfd3 5f
    }
    foreach {node value} $loads {
        puts $deck "Cwire_$node $node 0 $value"
    }

    puts $deck "\n.options method=trap interp"
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save v(refd) v(fb) v(vtune)"
    puts $deck "tran $grid $stop 0 $step_max"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata loop.dat v(refd) v(fb) v(vtune)"
    puts $deck "rusage trantime traniter tranpoints"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $release
}

# ---------------------------------------------------------------- run
set cpu 0.0

# CPU seconds of the children of a shell, from the second line of times.
proc child_seconds {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 2
            || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> \
                     user_minutes user_seconds system_minutes system_seconds]} {
        error "no CPU times in $path"
    }
    return [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
}

# Runs a deck and returns the refd and fb edges. Any sign of a failed run
# stops the bench.
proc simulate {name delay stop} {
    global directory cpu level word gain_word ratio_word
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set times [file join $directory $name.times]
    set release [write_deck $deck $delay $stop]
    file delete -force [file join $directory loop.dat] $times

    set here [pwd]
    cd $directory
    set status [catch {
        exec bash -c {ngspice -b "$1" > "$2" 2>&1; status=$?; times > "$3"; exit $status} \
            ngspice $deck $log $times
    } message]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    set cpu [expr {$cpu + [child_seconds $times]}]

    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {Transient analysis time} $text]} {
        error "$name gave no transient, see $log"
    }
    if {![regexp "synth_ctrl_cosim: word $word gain $gain_word ratio $ratio_word" $text]} {
        error "$name: the logic did not take its settings, see $log"
    }
    foreach pattern {{timestep too small} {singular matrix} {d_cosim failed} {Error: } {Unable to open input file}} {
        if {[string first $pattern $text] >= 0} {
            error "$name: '$pattern' in $log"
        }
    }
    set edges [loop::read_edges [file join $directory loop.dat] $level]
    file rename -force [file join $directory loop.dat] [file join $directory $name.dat]
    dict set edges release $release
    return $edges
}

file mkdir $directory
if {[catch {
    # Short preset runs place the reference so that the last refd edge before
    # the release leads its fb edge by the wanted error.
    set delay 5e-9
    for {set run 1} {$run <= $alignment_runs} {incr run} {
        set stop [expr {$delay + ($preset_cycles + 1.5) * $period}]
        set edges [simulate preset_$run $delay $stop]
        set error [loop::start_error [dict get $edges refd] [dict get $edges fb] \
                       [dict get $edges release]]
        puts [format "preset run %d: reference delay %.4f ns, start error %.2f ps" \
                  $run [expr {$delay * 1e9}] [expr {$error * 1e12}]]
        if {abs($error - $target) < 1e-12} {
            break
        }
        set delay [expr {$delay + $error - $target}]
    }

    set stop [expr {$delay + ($preset_cycles + 0.5) * $period + ${-settle_us} * 1e-6}]
    set edges [simulate settle $delay $stop]
    set release [dict get $edges release]
    set start [loop::start_error [dict get $edges refd] [dict get $edges fb] $release]

    # cycles from three before the release to the last whole one
    set refd {}
    foreach edge [dict get $edges refd] {
        if {$edge > $release - 3 * $period && $edge < $stop - $period} {
            lappend refd $edge
        }
    }
    set errors [loop::phase_errors $refd [dict get $edges fb] $period]
    set worst [loop::worst_last $errors $last_cycles]
    set mean [loop::mean_last $errors $last_cycles]

    set channel [open [file join $directory errors.dat] w]
    puts $channel "time_us error_ps"
    foreach cycle $errors {
        puts $channel [format "%.6f %.3f" [expr {([lindex $cycle 0] - $release) * 1e6}] \
                           [expr {[lindex $cycle 1] * 1e12}]]
    }
    close $channel

    set after {}
    foreach cycle $errors {
        if {[lindex $cycle 0] > $release} {
            lappend after $cycle
        }
    }
    set settled [catch {loop::settle_time $after $t_fine} settle]
} message]} {
    puts stderr "beh_loop: $message"
    exit 1
}

# ---------------------------------------------------------------- figures
puts [format "alpha = %.6f" [expr {$word / 16777216.0}]]
puts [format "vco_band = %d" $vco_band]
puts [format "ilfd_band = %d" $ilfd_band]
puts [format "step_max_ps = %.3f" [expr {$step_max * 1e12}]]
puts [format "fine_step_ps = %.3f" [expr {$t_fine * 1e12}]]
puts [format "start_err_ps = %.2f" [expr {$start * 1e12}]]
puts [format "lock_err_ps = %.3f" [expr {abs($worst) * 1e12}]]
puts [format "lock_mean_ps = %.3f" [expr {$mean * 1e12}]]
if {$settled == 0} {
    puts [format "settle_us = %.3f" [expr {($settle - $release) * 1e6}]]
} else {
    puts "the error never stays within one fine step"
}
puts [format "cpu_s = %.1f" $cpu]

if {abs($start - $target) > $start_tolerance} {
    puts stderr [format "beh_loop: start error %.2f ps is more than %.0f ps from %.0f ps" \
                     [expr {$start * 1e12}] [expr {$start_tolerance * 1e12}] [expr {$target * 1e12}]]
    exit 1
}
