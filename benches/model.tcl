# ----------------------------------------------------------------------------
# model.tcl   blocks characterised at the corner, fitted loop figures
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib model.tcl]
source [file join $root lib noise.tcl]
source [file join $root lib logic_bench.tcl]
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
set trim_codes    {0 16 31}
set lms_offset    1.03
set lms_wait      560
set lms_cycles    5200
set lms_step      50e-12
set word_cycles   8192
set relock_bound  20e-12
set table_cycles  65536
set table_step    2
set check_label   2/3+1.2MHz
set check_offset  1.02
set check_warm    256
set check_cycles  1024
set check_step    20e-12
set check_limit   2.0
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

    set sampler [model::sampler $directory $header $netlist $vddt $trim_codes]
    set cpu [expr {$cpu + [dict get $sampler cpu]}]
    lassign [model::sampler_terms [dict get $sampler centres]] t_offset trim_step
    set trim_start [pump::nearest_code [dict get $sampler centres] [dict get $pump offset] 31]

    # The DTC's code table comes from the steps deck of the whole-loop runs.
    source [file join $root benches lock_dtc.tcl]
    file mkdir [file join $directory dtc_steps]
    assembly::kit_cells [file join $directory dtc_steps kit_cells.sp] $netlist
    set dtc [lock_dtc::measure [file join $directory dtc_steps]]
    set table [model::measured_table [list [dict get $dtc delays]] 7]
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
        t_coarse $t_coarse t_fine $t_fine table $table word $word \
        gain [expr {round($t_out / $t_coarse * 256)}] ratio [expr {round($t_coarse / $t_fine * 256)}] \
        start 100e-12 cycles $settle_cycles step $loop_step]
    set run [model::run_loop [file join $directory loop] $settings]
    set cpu [expr {$cpu + [dict get $run cpu]}]

    set channel [open [file join $directory settle.txt] w]
    foreach cycle [dict get $run cycles] {
        puts $channel [format "%.3f %.3f" [expr {[lindex $cycle 0] * 1e9}] [expr {[lindex $cycle 1] * 1e12}]]
    }
    close $channel

    # The DTC's fine steps leave a fractional pattern of about 2 ps either
    # way, whose 8-cycle means wander by up to 1 ps, so drift is judged on
    # 16-cycle means 48 cycles apart and the worst error over 64 cycles.
    set settled [model::settle [dict get $run cycles] 8 2e-12 64]
} message]} {
    puts stderr "model: settling run: $message"
    exit 1
}

# ---------------------------------------------------------------- LMS run
# The whole logic runs on the loop band at the settling run's word, with
# the sampler's measured offset and trim step, and is forced into lock
# after the preset and a short pull-in. The gain starts off its fitted
# value and the trim at the code nearest the pump's balance, and both
# calibration loops run from there.
if {[catch {
    set gain_fit [expr {$t_out / $t_coarse * 256}]
    set ratio_fit [expr {$t_coarse / $t_fine * 256}]
    set registers [model::calibration_registers $word $band_loop [expr {round($gain_fit * $lms_offset)}] \
        [expr {round($ratio_fit)}] $trim_start $lms_wait]
    set lms [model::full_run [file join $directory lms] [dict merge $settings [dict create \
        registers $registers band_ref $band_loop t_offset $t_offset trim_step $trim_step step $lms_step]] $lms_cycles]
    set cpu [expr {$cpu + [dict get $lms cpu]}]
    set lock_time ""
    foreach row [dict get $lms rows] {
        if {[lindex $row 1] == 4} {
            set lock_time [lindex $row 0]
            break
        }
    }
    if {$lock_time eq ""} {
        error "the logic never reached lock"
    }
    set converged [model::convergence [dict get $lms rows] $lock_time [expr {5e-9 + $lms_cycles / $f_ref}]]
    set status [dict get $converged status]
    if {$status & 2} {
        error "calibration failed (status [format %04x $status])"
    }
    if {!($status & 16)} {
        error "the trim has not settled (status [format %04x $status])"
    }
    set lms_gain [dict get $converged gain]
    set lms_ratio [dict get $converged ratio]
    set lms_errors [lmap cycle [lrange [dict get $lms cycles] end-511 end] {lindex $cycle 1}]
    set lms_mean [expr {[tcl::mathop::+ {*}$lms_errors] / double([llength $lms_errors])}]
} message]} {
    puts stderr "model: LMS run: $message"
    exit 1
}

# ---------------------------------------------------------------- spur and jitter over the word set
# Each word runs the logic's sign-LMS with its correction table in discrete
# time on the measured DTC table, from the LMS run's gain, scaled to the
# word's output period, its ratio and the trained table, held. The DTC error of
# each cycle at the mean coefficients and entries then passes the fitted
# closed loop to the lane clock. The loop is taken with
# the loop band's mid-rail gain, where its bandwidth is widest.
# The images of the error above half the reference frequency pass the loop
# more than 40 dB down and are left out. The evaluation's CPU time is its
# wall time, counted with the runs'.
set evaluation [clock microseconds]
if {[catch {
    set loop_figures [model::open_loop $icp $r1 $c1 $c2 $kvco [expr {$f_mid / $f_ref}] $f_ref]
    set corner [expr {2 * acos(-1) * [dict get $loop_figures bw_hz] / $f_ref}]
    # the discrete-time LMS against the logic's own, on the table of the run
    lassign [model::lms_emulate $word [expr {round($gain_fit * $lms_offset)}] [expr {round($ratio_fit)}] \
        $table $t_out $word_cycles 16 16 $corner] emulated_gain emulated_ratio

    # The table is trained once from empty at the loop's word, whose codes
    # sweep the whole range quickly, and then held through its hold bit for
    # every word, while gain and ratio go on. Near a fraction of a small
    # denominator the codes in use move slowly, the loop follows their
    # error, and a table that went on learning there drifted (12.44 ps of
    # jitter beside 2/3 at typical).
    lassign [model::lms_emulate $word [expr {round($lms_gain)}] [expr {round($lms_ratio)}] $table $t_out \
        $table_cycles 16 16 $corner $table_step] gain_trained ratio_trained trained table_updates
    set trained [lmap value $trained {expr {round($value)}}]

    set words [model::word_set $f_ref]
    set spur_worst ""
    set jitter_worst ""
    set channel [open [file join $directory words.txt] w]
    puts $channel "label word alpha gain ratio spur_dbc spur_mhz jitter_ps entries"
    puts $channel [format "%-14s %8d %.6f %5s %5s %8s %7s %7s %s" trained $word [expr {$word / 16777216.0}] \
        - - - - - [join $trained ,]]
    foreach entry $words {
        lassign $entry label word_entry
        set f_word [expr {6.0 * (4.0 + $word_entry / 16777216.0) * $f_ref}]
        set t_word [expr {6.0 / $f_word}]
        set gain_start [expr {round($lms_gain * $t_word / $t_out)}]
        lassign [model::lms_emulate $word_entry $gain_start [expr {round($lms_ratio)}] $table $t_word \
            $table_cycles 16 16 $corner 0 $trained] gain_word ratio_word entries
        set gain_word [expr {round($gain_word)}]
        set ratio_word [expr {round($ratio_word)}]
        set entries [lmap value $entries {expr {round($value)}}]
        set errors [model::dtc_errors $word_entry $gain_word $ratio_word $table $t_word $word_cycles 0 $entries]
        set figures [model::lane_figures $errors $f_ref [expr {$f_word / 6.0}] \
            [list model::closed_loop $icp $r1 $c1 $c2 $kvco [expr {$f_word / $f_ref}] $f_ref]]
        set figures [dict merge $figures [dict create label $label word $word_entry t_word $t_word \
            gain_start $gain_start entries $entries line_after [model::peak_magnitude $errors]]]
        puts $channel [format "%-14s %8d %.6f %5d %5d %8.2f %7.3f %7.3f %s" $label $word_entry \
            [expr {$word_entry / 16777216.0}] $gain_word $ratio_word [dict get $figures spur_dbc] \
            [expr {[dict get $figures spur_hz] / 1e6}] [expr {[dict get $figures jitter_s] * 1e12}] \
            [join $entries ,]]
        if {$spur_worst eq "" || [dict get $figures spur_dbc] > [dict get $spur_worst spur_dbc]} {
            set spur_worst $figures
        }
        if {$jitter_worst eq "" || [dict get $figures jitter_s] > [dict get $jitter_worst jitter_s]} {
            set jitter_worst $figures
        }
    }
    close $channel

    # The worst word once more without the table, for the DTC's departure
    # from the line that the coefficients alone leave. Both departures are
    # peaks of the DTC error over the worst word's cycles, so over the codes
    # in use there, each against the line of its own trained gain and ratio
    # with the mean taken off.
    lassign [model::lms_emulate [dict get $jitter_worst word] [dict get $jitter_worst gain_start] \
        [expr {round($lms_ratio)}] $table [dict get $jitter_worst t_word] $table_cycles 16 16 $corner 0] \
        gain_plain ratio_plain
    set errors_plain [model::dtc_errors [dict get $jitter_worst word] [expr {round($gain_plain)}] \
        [expr {round($ratio_plain)}] $table [dict get $jitter_worst t_word] $word_cycles]
    set line_before [model::peak_magnitude $errors_plain]
} message]} {
    puts stderr "model: word set: $message"
    exit 1
}
set evaluation [expr {([clock microseconds] - $evaluation) * 1e-6}]
set cpu [expr {$cpu + $evaluation}]

# ---------------------------------------------------------------- transient check
# One transient run of the model checks the evaluation at one word beside
# 2/3, with the fixed logic and the gain 2 % above its fitted value so that
# the tone stands well clear of the run's numerical floor. The lane timing
# of each cycle is the DTC error less the PFD error, with the accumulator's
# cycle found from the smoothness of the result, and the evaluation takes
# the same cycles through the model's DTC table.
if {[catch {
    set check_word [dict get [dict create {*}[concat {*}$words]] $check_label]
    set f_check [expr {6.0 * (4.0 + $check_word / 16777216.0) * $f_ref}]
    set t_check [expr {6.0 / $f_check}]
    set check_gain [expr {round($t_check / $t_coarse * 256 * $check_offset)}]
    set check_ratio [expr {round($ratio_fit)}]
    set check_settings [dict merge $settings [dict create word $check_word gain $check_gain ratio $check_ratio \
        f_mid $f_check start 0 cycles [expr {$check_warm + $check_cycles}] step $check_step]]
    set check_run [model::run_loop [file join $directory check] $check_settings]
    set cpu [expr {$cpu + [dict get $check_run cpu]}]
    set pfd [lmap cycle [lrange [dict get $check_run cycles] $check_warm end] {lindex $cycle 1}]
    set evaluated [model::dtc_errors $check_word $check_gain $check_ratio $table \
        $t_check [expr {2 * $check_warm + $check_cycles + 64}]]
    lassign [model::lane_deviation [lrange $evaluated $check_warm end] $pfd 64] shift deviations
    set measured [model::lane_figures $deviations $f_ref [expr {$f_check / 6.0}] {}]
    set predicted [model::lane_figures [lrange $evaluated [expr {$check_warm + $shift}] \
        [expr {$check_warm + $shift + $check_cycles - 1}]] $f_ref [expr {$f_check / 6.0}] \
        [list model::closed_loop $icp $r1 $c1 $c2 $kvco [expr {$f_check / $f_ref}] $f_ref]]
} message]} {
    puts stderr "model: transient check: $message"
    exit 1
}
set check_difference [expr {[dict get $predicted spur_dbc] - [dict get $measured spur_dbc]}]
if {abs($check_difference) > $check_limit} {
    puts stderr [format "model: transient check: the evaluation gives %.2f dBc and the transient run %.2f dBc" \
        [dict get $predicted spur_dbc] [dict get $measured spur_dbc]]
    exit 1
}

# ---------------------------------------------------------------- random jitter
# The noise budget at the loop band gives the random part, an estimate,
# which adds in power to the worst deterministic jitter, of the word set
# or of the runs with calibration running.
if {[catch {
    set noise [noise::budget [file join $directory noise] $header $netlist $vdd [dict create \
        icp $icp r1 $r1 c1 $c1 c2 $c2 kvco $kvco ratio [expr {$f_mid / $f_ref}] f_ref $f_ref band $band_loop]]
    set cpu [expr {$cpu + [dict get $noise cpu]}]
} message]} {
    puts stderr "model: noise budget: $message"
    exit 1
}
set jitter_random [expr {[dict get $noise jitter_random_ps] * 1e-12}]

# ---------------------------------------------------------------- relock and cold start
# These run in the logic bench's event-driven loop on this run's own fit,
# because the transient model is far too slow for 64 windows of lock
# qualification. Each run cold-starts at one end of the range and steps
# the word 1 % inwards after 30,000 cycles.
if {[catch {
    set relock_figures [dict create vdd $vdd \
        band_fmin_low $band_low band_fmax_low $band_high \
        icp_ua [expr {$icp * 1e6}] balance_ps [expr {[dict get $pump offset] * 1e12}] \
        r1_kohm [expr {$r1 / 1e3}] c1_pf [expr {$c1 * 1e12}] c2_pf [expr {$c2 * 1e12}] \
        dtc_coarse_ps [expr {$t_coarse * 1e12}] dtc_fine_ps [expr {$t_fine * 1e12}] \
        trim_step_ps [expr {$trim_step * 1e12}]]
    foreach {name band} [list fmin $band_low fmax $band_high] {
        foreach end {low high} {
            dict set relock_figures f_${name}_${end}_ghz [expr {[dict get $vco $band $end frequency] / 1e9}]
            dict set relock_figures kvco_${name}_${end}_mhz_v [expr {[dict get $vco $band $end gain] / 1e6}]
        }
    }
    set relock_runs {}
    foreach step [logic_bench::relock_steps $f_ref] {
        lassign $step name word_from word_to
        set result [logic_bench::relock [file join $directory relock $name] $relock_figures $word_from $word_to \
            $logic_bench::relock_write $logic_bench::relock_cycles $relock_bound [dict create phase 90]]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        dict set result name $name
        lappend relock_runs $result
    }
    set relock_worst [logic_bench::relock_worst $relock_runs]
} message]} {
    puts stderr "model: relock: $message"
    exit 1
}

# ---------------------------------------------------------------- calibration running
# Cold starts at three words with calibration running and every other
# register at its reset value, in the same event-driven loop, with the
# DTC's code table and the sampler's offset and trim step of this corner.
# The lane clock is taken over 131 us from 400 us after the release.
if {[catch {
    set running_runs {}
    foreach {name word_running} [logic_bench::calibration_words] {
        set result [logic_bench::calibrating [file join $directory running $name] $relock_figures $word_running \
            $logic_bench::calibration_start $logic_bench::calibration_count \
            [dict create table $table t_offset $t_offset phase [expr {45.0 * [llength $running_runs]}]]]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        dict set result name $name
        lappend running_runs $result
    }
    set running_worst [logic_bench::calibration_worst $running_runs]
} message]} {
    puts stderr "model: calibration running: $message"
    exit 1
}
set jitter_running [dict get $running_worst jitter_s]

# The spur and jitter rows take the worse of the word set and the runs.
set spur_figure [expr {max([dict get $spur_worst spur_dbc], [dict get $running_worst spur_dbc])}]
set jitter_rms [expr {hypot(max([dict get $jitter_worst jitter_s], $jitter_running), $jitter_random)}]

# Reference cycles of the transient model runs over their CPU time.
set loop_cycles [expr {$settle_cycles + $lms_cycles + $check_warm + $check_cycles}]
set loop_cpu [expr {[dict get $run cpu] + [dict get $lms cpu] + [dict get $check_run cpu]}]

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
puts [format "early_code0_ps = %.3f" [expr {[dict get $sampler centres 0] * 1e12}]]
puts [format "early_code16_ps = %.3f" [expr {[dict get $sampler centres 16] * 1e12}]]
puts [format "early_code31_ps = %.3f" [expr {[dict get $sampler centres 31] * 1e12}]]
puts [format "trim_step_ps = %.3f" [expr {$trim_step * 1e12}]]
puts [format "trim_nearest = %d" $trim_start]
puts [format "early_distance_ps = %.3f" [expr {($t_offset + ($trim_start - 16) * $trim_step - [dict get $pump offset]) * 1e12}]]
lassign [model::table_figures $table] coarse_inl carry_error fine_span
puts [format "dtc_coarse_inl_ps = %.3f" [expr {$coarse_inl * 1e12}]]
puts [format "dtc_carry_error_ps = %.3f" [expr {$carry_error * 1e12}]]
puts [format "dtc_repeat_spread_ps = %.3f" [expr {[dict get $dtc spread] * 1e12}]]
puts [format "dtc_coarse_ps_per_mv = %.4f" [expr {[dict get $dtc coarse_per_volt] * 1e9}]]
puts [format "dtc_fine_span = %.3f" $fine_span]
puts [format "lms_gain = %.1f" $lms_gain]
puts [format "lms_gain_fit = %.1f" $gain_fit]
puts [format "lms_gain_error_pct = %.3f" [expr {100.0 * ($lms_gain / $gain_fit - 1)}]]
puts [format "lms_ratio = %.1f" $lms_ratio]
puts [format "lms_ratio_fit = %.1f" $ratio_fit]
puts [format "lms_ratio_error_pct = %.3f" [expr {100.0 * ($lms_ratio / $ratio_fit - 1)}]]
puts [format "lms_trim = %d" [dict get $converged trim]]
puts [format "lms_failed = %d" [expr {($status >> 1) & 1}]]
puts [format "lms_converge_cycles = %.0f" [expr {([dict get $converged time] - $lock_time) * $f_ref}]]
puts [format "lms_pfd_mean_ps = %.3f" [expr {$lms_mean * 1e12}]]
puts [format "lms_emulated_gain = %.1f" $emulated_gain]
puts [format "lms_emulated_ratio = %.1f" $emulated_ratio]
puts [format "frac_spur_dbc = %.2f" $spur_figure]
puts [format "frac_spur_words_dbc = %.2f" [dict get $spur_worst spur_dbc]]
puts [format "frac_spur_alpha = %.6f" [expr {[dict get $spur_worst word] / 16777216.0}]]
puts [format "frac_spur_mhz = %.3f" [expr {[dict get $spur_worst spur_hz] / 1e6}]]
puts [format "jitter_det_ps = %.3f" [expr {[dict get $jitter_worst jitter_s] * 1e12}]]
puts [format "jitter_det_alpha = %.6f" [expr {[dict get $jitter_worst word] / 16777216.0}]]
puts [format "dtc_line_before_ps = %.3f" [expr {$line_before * 1e12}]]
puts [format "dtc_line_after_ps = %.3f" [expr {[dict get $jitter_worst line_after] * 1e12}]]
puts [format "table_converge_us = %.2f" [expr {$table_updates / $f_ref * 1e6}]]
puts [format "word_count = %d" [llength $words]]
puts [format "spur_check_alpha = %.6f" [expr {$check_word / 16777216.0}]]
puts [format "spur_check_transient_dbc = %.2f" [dict get $measured spur_dbc]]
puts [format "spur_check_model_dbc = %.2f" [dict get $predicted spur_dbc]]
puts [format "spur_check_db = %.2f" $check_difference]
puts [format "spur_check_mhz = %.3f" [expr {[dict get $measured spur_hz] / 1e6}]]
puts [format "spur_check_shift = %d" $shift]
puts [format "jitter_rms_ps = %.3f" [expr {$jitter_rms * 1e12}]]
puts [format "jitter_running_ps = %.3f" [expr {$jitter_running * 1e12}]]
puts [format "jitter_random_ps = %.3f" [expr {$jitter_random * 1e12}]]
dict for {name value} [dict get $noise jitter] {
    puts [format "jitter_%s_ps = %.4f" $name $value]
}
puts [format "vco_1mhz_dbc = %.2f" [dict get $noise vco_1mhz_dbc]]
puts [format "noise_cpu_s = %.0f" [dict get $noise cpu]]
foreach run $relock_runs {
    set name [dict get $run name]
    foreach {key figure} {cold_start cold_start relock relock_flag settle relock} {
        if {[dict get $run $key] ne ""} {
            puts [format "%s_%s_us = %.2f" $figure $name [expr {[dict get $run $key] * 1e6}]]
        }
    }
    puts [format "relock_band_%s = %d" $name [dict get $run band_after]]
    puts [format "relock_cpu_%s_s = %.0f" $name [dict get $run cpu]]
}
# A figure that a run did not reach is left out, so its row fails.
foreach {key figure} {cold_start cold_start_us relock relock_flag_us settle relock_us} {
    if {[dict get $relock_worst $key] eq ""} {
        puts "# $figure not reached within the run"
    } else {
        puts [format "%s = %.2f" $figure [expr {[dict get $relock_worst $key] * 1e6}]]
    }
}
foreach run $running_runs {
    set name [dict get $run name]
    puts [format "cal_spur_%s_dbc = %.2f" $name [dict get $run spur_dbc]]
    puts [format "cal_spur_%s_khz = %.1f" $name [expr {[dict get $run spur_hz] / 1e3}]]
    puts [format "cal_jitter_%s_ps = %.3f" $name [expr {[dict get $run jitter_s] * 1e12}]]
    puts [format "cal_status_%s = %d" $name [dict get $run status]]
    puts [format "cal_failed_%s = %d" $name [expr {[dict get $run failed] ne ""}]]
    puts [format "cal_held_%s = %d" $name [dict get $run held]]
    foreach key {gain ratio trim} {
        puts [format "cal_%s_%s = %d" $key $name [dict get $run $key]]
    }
    puts [format "cal_trim_codes_%s = %d" $name [llength [dict get $run trims]]]
    puts [format "cal_cpu_%s_s = %.0f" $name [dict get $run cpu]]
}
puts [format "cal_spur_dbc = %.2f" [dict get $running_worst spur_dbc]]
puts [format "cal_spur_khz = %.1f" [expr {[dict get $running_worst spur_hz] / 1e3}]]
puts [format "cal_failures = %d" [dict get $running_worst failures]]
puts [format "cycles_per_cpu_s = %.2f" [expr {$loop_cycles / $loop_cpu}]]
puts [format "evaluation_cpu_s = %.1f" $evaluation]
puts [format "cpu_s = %.0f" $cpu]
