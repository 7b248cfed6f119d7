# ----------------------------------------------------------------------------
# model.tcl   blocks characterised at the corner, fitted loop figures
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib model.tcl]
source [file join $root assembly assemble.tcl]

# ---------------------------------------------------------------- settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set, the bench runs under signoff"
        exit 2
    }
}
set directory [file normalize $env(SIGNOFF_DIR)]
set header    [file normalize $env(SIGNOFF_HEADER)]
set netlist   [file normalize $env(SIGNOFF_NETLIST)]
set vdd       $env(SIGNOFF_VDD)
set vddt      1.0
set f_ref     125e6

# The DTC steps reuse the lock bench's run, which reads these two.
set step      5e-12
set options   [dict create -models {} -header $header -netlist $netlist]

set target_low    3.45e9
set target_high   3.62e9
set alpha_loop    0.703
set tune_low      0.3
set tune_high     [expr {$vdd - 0.3}]
set tune_mid      [expr {0.5 * $vdd}]
set delta         0.04
set settle_cycles 750
set loop_step     [expr {[info exists env(SIGNOFF_LOOP_STEP_PS)] ? $env(SIGNOFF_LOOP_STEP_PS) * 1e-12 : 10e-12}]
set cpu           0.0

# ---------------------------------------------------------------- helpers

# ngspice runner and OSDI lines for the DTC steps of the lock bench
proc run_ngspice {deck log} {
    global cpu
    set cpu [expr {$cpu + [model::ngspice $deck $log]}]
}

proc osdi_lines {} {
    return ""
}

# Measured VCO frequency at each point, in a deck of its own. The band
# search takes the short form.
set runs 0
proc frequencies {points {settle 8e-9} {stop 14e-9}} {
    global directory header netlist vdd cpu runs
    incr runs
    lassign [model::vco_frequencies $directory vco_$runs $header $netlist $vdd $points $settle $stop] values seconds
    set cpu [expr {$cpu + $seconds}]
    return $values
}

# Band whose mid-rail frequency lies nearest to each target. Bands fall in
# frequency as their code rises. Codes between the nearest measured bands
# on either side are interpolated until those bands are adjacent, and a
# target beyond the end bands takes the end band.
proc nearest_bands {targets} {
    global tune_mid
    set measured [dict create]
    set needed {0 31}
    for {set round 0} {$round < 6 && [llength $needed]} {incr round} {
        foreach band $needed frequency [frequencies [lmap band $needed {list $band $tune_mid}] 2.2e-9 5.2e-9] {
            dict set measured $band $frequency
        }
        set needed {}
        set chosen {}
        foreach target $targets {
            set above ""
            set below ""
            dict for {band frequency} $measured {
                if {$frequency >= $target && ($above eq "" || $band > $above)} {
                    set above $band
                }
                if {$frequency < $target && ($below eq "" || $band < $below)} {
                    set below $band
                }
            }
            if {$above eq ""} {
                lappend chosen $below
            } elseif {$below eq ""} {
                lappend chosen $above
            } elseif {$below - $above == 1} {
                set f_above [dict get $measured $above]
                set f_below [dict get $measured $below]
                lappend chosen [expr {$f_above - $target <= $target - $f_below ? $above : $below}]
            } else {
                set f_above [dict get $measured $above]
                set f_below [dict get $measured $below]
                set guess [expr {round($above + ($f_above - $target) / ($f_above - $f_below) * ($below - $above))}]
                set guess [expr {max($above + 1, min($below - 1, $guess))}]
                if {[lsearch $needed $guess] < 0} {
                    lappend needed $guess
                }
            }
        }
    }
    if {[llength $needed]} {
        error "model: no band was settled for the targets after six rounds"
    }
    return $chosen
}

# ---------------------------------------------------------------- VCO
file mkdir $directory
cd $directory
if {[catch {
    set f_loop [expr {6.0 * (4.0 + $alpha_loop) * $f_ref}]
    lassign [nearest_bands [list $target_low $target_high $f_loop]] band_low band_high band_loop

    set bands [lsort -unique -integer [list $band_low $band_high $band_loop]]
    set points {}
    foreach band $bands {
        foreach tune [list $tune_low $tune_mid $tune_high] {
            lappend points [list $band [expr {$tune - $delta}]] [list $band [expr {$tune + $delta}]]
        }
    }
    set values [frequencies $points]
    foreach band $bands {
        foreach end {low mid high} {
            set first [lindex $values 0]
            set second [lindex $values 1]
            set values [lrange $values 2 end]
            dict set vco $band $end frequency [expr {0.5 * ($first + $second)}]
            dict set vco $band $end gain [expr {($second - $first) / (2 * $delta)}]
            if {[dict get $vco $band $end gain] <= 0} {
                error "model: the VCO frequency falls with vtune on band $band at the $end end"
            }
        }
    }
} message]} {
    puts stderr "model: VCO: $message"
    exit 1
}

# ---------------------------------------------------------------- pump, filter and DTC
if {[catch {
    set pump [model::pump $directory $header $netlist $vdd $vddt $f_ref]
    set cpu [expr {$cpu + [dict get $pump cpu]}]
    set filter [model::filter $directory $header $netlist $vdd $vddt]
    set cpu [expr {$cpu + [dict get $filter cpu]}]

    assembly::kit_cells [file join $directory kit_cells.sp] $netlist
    source [file join $root benches lock_dtc.tcl]
    set dtc [lock_dtc::measure $directory]
} message]} {
    puts stderr "model: characterisation: $message"
    exit 1
}
foreach name {r1 c1 c2 c_filter c_load} {
    set $name [dict get $filter $name]
}
set icp [dict get $pump icp]
set t_coarse [dict get $dtc t_coarse]
set t_fine [dict get $dtc t_fine]

# ---------------------------------------------------------------- open loop
# Each band end runs at its own ratio, taken from its frequency at the
# window end.
set cases {}
foreach {name band} [list fmin $band_low fmax $band_high] {
    foreach end {low high} {
        set frequency [dict get $vco $band $end frequency]
        set gain [dict get $vco $band $end gain]
        set ratio [expr {$frequency / $f_ref}]
        set figures [model::open_loop $icp $r1 $c1 $c2 $gain $ratio $f_ref]
        lappend cases [dict create name ${name}_$end band $band frequency $frequency kvco $gain ratio $ratio \
            pm [dict get $figures pm_deg] bw [expr {[dict get $figures bw_hz] / 1e6}]]
    }
}
set pm_worst [tcl::mathfunc::min {*}[lmap case $cases {dict get $case pm}]]
set bandwidths [lmap case $cases {dict get $case bw}]
set bw_worst [model::worst_bandwidth $bandwidths 1.125 1.875]

# ---------------------------------------------------------------- settling run
# The word puts the target on the loop band's mid-rail frequency, so the run
# starts from a phase error alone, and the VCO model runs exactly at the
# word's frequency there.
if {[catch {
    set f_band [dict get $vco $band_loop mid frequency]
    set alpha [expr {$f_band / (6.0 * $f_ref) - 4.0}]
    if {$alpha < 0.600 || $alpha > 0.824} {
        error "band $band_loop runs at [format %.4f [expr {$f_band / 1e9}]] GHz at mid-rail, alpha $alpha"
    }
    set word [expr {round($alpha * 16777216)}]
    set f_mid [expr {6.0 * (4.0 + $word / 16777216.0) * $f_ref}]
    set t_out [expr {6.0 / $f_mid}]
    set h [expr {$tune_mid - $tune_low}]
    set kvco [dict get $vco $band_loop mid gain]
    lassign [model::tuning_terms [dict get $vco $band_loop low frequency] $f_band \
        [dict get $vco $band_loop high frequency] $kvco $h] k2 k3
    set settings [dict create \
        f_ref $f_ref vdd $vdd vddt $vddt f_mid $f_mid v_mid $tune_mid kvco $kvco k2 $k2 k3 $k3 \
        icp $icp offset [dict get $pump offset] r1 $r1 c1 $c1 c2 $c2 \
        t_coarse $t_coarse t_fine $t_fine word $word \
        gain [expr {round($t_out / $t_coarse * 256)}] ratio [expr {round($t_coarse / $t_fine * 256)}] \
        start 100e-12 cycles $settle_cycles step $loop_step]
    set run [model::run_loop [file join $directory loop] $settings]
    set cpu [expr {$cpu + [dict get $run cpu]}]

    set channel [open [file join $directory settle.txt] w]
    foreach cycle [dict get $run cycles] {
        puts $channel [format "%.3f %.3f" [expr {[lindex $cycle 0] * 1e9}] [expr {[lindex $cycle 1] * 1e12}]]
    }
    close $channel
    set settled [model::settle [dict get $run cycles]]
} message]} {
    puts stderr "model: settling run: $message"
    exit 1
}

# ---------------------------------------------------------------- figures
puts [format "pm_deg = %.2f" $pm_worst]
puts [format "bw_mhz = %.4f" $bw_worst]
foreach case $cases {
    set name [dict get $case name]
    puts [format "pm_%s_deg = %.2f" $name [dict get $case pm]]
    puts [format "bw_%s_mhz = %.4f" $name [dict get $case bw]]
    puts [format "kvco_%s_mhz_v = %.2f" $name [expr {[dict get $case kvco] / 1e6}]]
    puts [format "f_%s_ghz = %.5f" $name [expr {[dict get $case frequency] / 1e9}]]
    puts [format "n_%s = %.4f" $name [dict get $case ratio]]
    puts [format "band_%s = %d" $name [dict get $case band]]
}
puts [format "band_loop = %d" $band_loop]
puts [format "kvco_loop_mhz_v = %.2f" [expr {$kvco / 1e6}]]
puts [format "f_loop_ghz = %.5f" [expr {$f_mid / 1e9}]]
puts [format "n_loop = %.4f" [expr {$f_mid / $f_ref}]]
puts [format "alpha_loop = %.6f" [expr {$word / 16777216.0}]]
puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]
puts [format "icp_up_ua = %.2f" [expr {[dict get $pump up] * 1e6}]]
puts [format "icp_down_ua = %.2f" [expr {[dict get $pump down] * 1e6}]]
puts [format "balance_ps = %.2f" [expr {[dict get $pump offset] * 1e12}]]
puts [format "r1_kohm = %.3f" [expr {$r1 / 1e3}]]
puts [format "c1_pf = %.3f" [expr {$c1 * 1e12}]]
puts [format "c2_pf = %.3f" [expr {$c2 * 1e12}]]
puts [format "c2_filter_pf = %.3f" [expr {$c_filter * 1e12}]]
puts [format "c2_load_pf = %.3f" [expr {$c_load * 1e12}]]
puts [format "dtc_coarse_ps = %.3f" [expr {$t_coarse * 1e12}]]
puts [format "dtc_fine_ps = %.4f" [expr {$t_fine * 1e12}]]
puts [format "start_error_ps = %.3f" [expr {[dict get $run start] * 1e12}]]
puts [format "lock_err_ps = %.3f" [expr {abs([dict get $settled worst]) * 1e12}]]
puts [format "lock_mean_ps = %.3f" [expr {[dict get $settled mean] * 1e12}]]
puts [format "settle_us = %.3f" [expr {[dict get $settled time] * 1e6}]]
puts [format "cpu_s = %.0f" $cpu]
