# ----------------------------------------------------------------------------
# model.tcl   fitted phase-domain loop and its figures
# ----------------------------------------------------------------------------

namespace eval model {
    namespace export open_loop worst_bandwidth tuning_terms read_trajectory \
        corrections step_error_pct settle ngspice table_edges loop_defaults \
        loop_deck loop_cycles run_loop vco_frequencies pump filter \
        characterise_lock lock_comparison
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root lib measure.tcl]
source [file join $model::root lib loop.tcl]
source [file join $model::root lib pump.tcl]
source [file join $model::root lib ilfd_map.tcl]

# ---------------------------------------------------------------- checks

proc model::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc model::check_positive {names values} {
    foreach name $names value $values {
        if {![model::is_number $value] || $value <= 0} {
            error "model: $name must be a positive number, not '$value'"
        }
    }
}

# ---------------------------------------------------------------- open loop

# Unity-gain frequency and phase margin of
#   G(s) = Icp Z(s) Kvco / (N s) exp(-s T / 2)
# with Z the series R1-C1 beside C2, Kvco in Hz/V and T the reference
# period. Icp / 2pi A/rad and 2pi Kvco rad/s/V give this form.
proc model::open_loop {icp r1 c1 c2 kvco ratio f_ref} {
    model::check_positive {Icp R1 C1 C2 Kvco N f_ref} [list $icp $r1 $c1 $c2 $kvco $ratio $f_ref]
    set gain [expr {$icp * $kvco / ($ratio * ($c1 + $c2))}]
    set zero [expr {$r1 * $c1}]
    set pole [expr {$r1 * $c1 * $c2 / ($c1 + $c2)}]

    # |G| falls steadily with frequency, so bisect on a log scale.
    set low 1e2
    set high 1e11
    for {set k 0} {$k < 200} {incr k} {
        set omega [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / $omega ** 2 * hypot(1, $omega * $zero) / hypot(1, $omega * $pole)}]
        if {$magnitude > 1} {
            set low $omega
        } else {
            set high $omega
        }
    }
    set omega [expr {sqrt($low * $high)}]
    set margin [expr {atan($omega * $zero) - atan($omega * $pole) - 0.5 * $omega / $f_ref}]
    set pi [expr {acos(-1)}]
    return [dict create bw_hz [expr {$omega / (2 * $pi)}] pm_deg [expr {$margin * 180 / $pi}]]
}

# Value with the least margin to either limit of a range. A value outside
# the range has a negative margin.
proc model::worst_bandwidth {values low high} {
    if {![llength $values]} {
        error "model: no bandwidths to take the worst of"
    }
    if {$high <= $low} {
        error "model: range $low to $high is empty"
    }
    set worst ""
    foreach value $values {
        if {![model::is_number $value]} {
            error "model: bandwidth '$value' is not a number"
        }
        set margin [expr {min($value - $low, $high - $value)}]
        if {$worst eq "" || $margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

# ---------------------------------------------------------------- tuning curve

# Terms k2 and k3 of f = f_mid + k1 x + k2 x^2 + k3 x^3 (x = v - v_mid)
# through the window ends at x = -h and x = +h, with the local gain k1 at
# mid-rail kept as measured.
proc model::tuning_terms {f_low f_mid f_high k1 h} {
    model::check_positive {f_low f_mid f_high h} [list $f_low $f_mid $f_high $h]
    set upper [expr {$f_high - $f_mid - $k1 * $h}]
    set lower [expr {$f_low - $f_mid + $k1 * $h}]
    set k2 [expr {($upper + $lower) / (2.0 * $h ** 2)}]
    set k3 [expr {($upper - $lower) / (2.0 * $h ** 3)}]
    return [list $k2 $k3]
}

# ---------------------------------------------------------------- trajectories

# A trajectory file holds one reference cycle a line: time after the
# release in ns and the PFD error in ps (refd less fb).
proc model::read_trajectory {path} {
    if {![file exists $path]} {
        error "model: no trajectory at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set row 0
    set previous ""
    foreach line [split [string trim $text] "\n"] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![model::is_number [lindex $fields 0]]
                || ![model::is_number [lindex $fields 1]]} {
            error "model: $path line $row is '$line', not a time and an error"
        }
        lassign $fields time value
        if {$previous ne "" && $time <= $previous} {
            error "model: $path line $row goes back in time"
        }
        set previous $time
        lappend result [list $time $value]
    }
    if {[llength $result] < 2} {
        error "model: $path holds [llength $result] cycles, too few for a trajectory"
    }
    return $result
}

# Correction after n cycles, c(n) = e(0) - e(n), from {time error} pairs.
proc model::corrections {cycles} {
    if {![llength $cycles]} {
        error "model: no cycles to correct"
    }
    foreach cycle $cycles {
        if {[llength $cycle] != 2 || ![model::is_number [lindex $cycle 1]]} {
            error "model: cycle '$cycle' is not a time and an error"
        }
    }
    set start [lindex $cycles 0 1]
    set result {}
    foreach cycle $cycles {
        lappend result [expr {$start - [lindex $cycle 1]}]
    }
    return $result
}

# 100 x max |c_tr(n) - c_model(n)| / max |c_model(n)| over every cycle of
# the transistor trajectory. The model must cover that many cycles.
proc model::step_error_pct {transistor model} {
    set count [llength $transistor]
    if {$count < 2} {
        error "model: the transistor trajectory holds $count cycles"
    }
    if {[llength $model] < $count} {
        error "model: the model holds [llength $model] cycles, fewer than the transistors' $count"
    }
    set measured [model::corrections $transistor]
    set fitted [lrange [model::corrections $model] 0 [expr {$count - 1}]]
    set difference 0.0
    set scale 0.0
    foreach a $measured b $fitted {
        set difference [expr {max($difference, abs($a - $b))}]
        set scale [expr {max($scale, abs($b))}]
    }
    if {$scale == 0} {
        error "model: the model makes no correction"
    }
    return [expr {100.0 * $difference / $scale}]
}

# ---------------------------------------------------------------- settling

# The run has settled from the first cycle after which the mean of every
# window of cycles stays within tolerance of the final mean (that of the
# last count cycles). The final count cycles must not drift by more than
# half the tolerance (mean of their last quarter less their first), and
# count cycles must follow the settled one. Returns the settled cycle's
# index and time, the final mean and the worst error, with its sign, over
# the count cycles from the settled one.
proc model::settle {cycles {window 8} {tolerance 2e-12} {count 32}} {
    set total [llength $cycles]
    if {$total < $count + $window} {
        error "model: $total cycles are too few to judge settling"
    }
    set values {}
    foreach cycle $cycles {
        if {[llength $cycle] != 2 || ![model::is_number [lindex $cycle 1]]} {
            error "model: cycle '$cycle' is not a time and an error"
        }
        lappend values [lindex $cycle 1]
    }

    set last [lrange $values end-[expr {$count - 1}] end]
    set final [expr {[tcl::mathop::+ {*}$last] / double($count)}]
    set quarter [expr {$count / 4}]
    set head [expr {[tcl::mathop::+ {*}[lrange $last 0 $quarter-1]] / double($quarter)}]
    set tail [expr {[tcl::mathop::+ {*}[lrange $last end-[expr {$quarter - 1}] end]] / double($quarter)}]
    if {abs($tail - $head) > 0.5 * $tolerance} {
        error [format "model: the error still drifts by %.2f ps at the end of the run" \
            [expr {($tail - $head) * 1e12}]]
    }

    set settled ""
    for {set k 0} {$k + $window <= $total} {incr k} {
        set mean [expr {[tcl::mathop::+ {*}[lrange $values $k [expr {$k + $window - 1}]]] / double($window)}]
        if {abs($mean - $final) > $tolerance} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $k
        }
    }
    if {$settled eq "" || $settled + $count > $total} {
        error "model: the run never settles within [expr {$tolerance * 1e12}] ps of its final mean"
    }
    set worst [lindex $values $settled]
    foreach value [lrange $values $settled [expr {$settled + $count - 1}]] {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [dict create index $settled time [lindex $cycles $settled 0] mean $final worst $worst]
}

# ---------------------------------------------------------------- ngspice

# Runs a deck in its own folder and returns its CPU seconds. Any sign of a
# failed run is an error.
proc model::ngspice {deck log} {
    global env
    set env(PDK) ihp-sg13g2
    set folder [file dirname $deck]
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set timing $log.time
    file delete -force $timing
    set here [pwd]
    cd $folder
    set status [catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {[catch {
        set channel [open $timing r]
        set fields [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]]
        close $channel
    }] || [llength $fields] != 2 || ![model::is_number [lindex $fields 0]]} {
        error "model: no CPU time was recorded for $deck"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation aborted|simulation interrupted|timestep too small|d_cosim failed|unable to open input file} $line]} {
            error "model: ngspice: $line (see $log)"
        }
    }
    if {$status} {
        error "model: ngspice: $message (see $log)"
    }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

# Rising crossings of level by each column of a wrdata table, as a list of
# edge lists in column order. The reader scans lines directly, because the
# settling run writes hundreds of thousands of them.
proc model::table_edges {path names level} {
    if {![file exists $path]} {
        error "model: no table at $path"
    }
    set channel [open $path r]
    set header [regexp -all -inline {\S+} [gets $channel]]
    if {$header ne [concat time $names]} {
        close $channel
        error "model: $path has columns '$header', not time $names"
    }
    set width [llength $header]
    set edges [lrepeat [llength $names] {}]
    set previous {}
    set rows 0
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            close $channel
            error "model: $path row [expr {$rows + 2}] has [llength $values] values for $width names"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "model: $path row [expr {$rows + 2}] has '$value', not a number"
            }
        }
        if {[llength $previous]} {
            set t0 [lindex $previous 0]
            set t1 [lindex $values 0]
            for {set k 1} {$k < $width} {incr k} {
                set v0 [lindex $previous $k]
                set v1 [lindex $values $k]
                if {$v0 < $level && $v1 >= $level} {
                    lset edges [expr {$k - 1}] end+1 [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
                }
            }
        }
        set previous $values
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "model: $path holds $rows rows"
    }
    return $edges
}

# ---------------------------------------------------------------- phase-domain loop

# Default settings of the loop. Frequencies in Hz, times in s, currents in A.
proc model::loop_defaults {} {
    return [dict create \
        f_ref 125e6  vdd 1.2  vddt 1.0  vbg 0.6 \
        f_mid 3.5e9  v_mid 0.6  kvco 60e6  k2 0  k3 0 \
        icp 200e-6  offset 0  r1 26e3  c1 108e-12  c2 0.9e-12 \
        t_coarse 150e-12  t_fine 2.5e-12 \
        word ""  gain ""  ratio "" \
        start 100e-12  preset 10  cycles 60  step 10e-12 \
        logic fixed  registers {}  trace 1 \
        band_ref 0  band_step 0  t_offset 0  trim_step 3e-12 \
        clock {}  saves {v(refd) v(fb)}  table {}  codes 0  reset_at_release 0]
}

# Writes the loop deck. The reference is delayed by delay, the logic
# leaves reset half a period later, and the preset holds vtune, the C1 node
# and the phase detector until release. With logic full the whole control
# logic runs instead, from the register writes (and waits) in registers,
# and drives the preset, the bands and the sampler trim itself. The clock
# model then moves band_step a band code from band_ref, and the sampler
# decides t_offset + (trim - 16) x trim_step after refd. clock holds more
# parameters of the clock model, and saves the vectors written to loop.dat.
# A table (as model::dtc_lookup reads it) gives the DTC the measured delays
# of every code in place of the line of t_coarse and t_fine, and codes
# writes the reference and the code lines to codes.dat. With
# reset_at_release the fixed logic leaves reset at the release, as in the
# whole transistor loop, so that both accumulators start together.
proc model::loop_deck {path settings delay stop} {
    variable root
    dict with settings {}
    set period [expr {1.0 / $f_ref}]
    set release [expr {$delay + ($preset + 0.5) * $period}]
    set reset [expr {$reset_at_release && $logic eq "fixed" ? $release : $delay + 0.5 * $period}]
    set high [expr {0.5 * $period - 50e-12}]
    set osdi [file join $root build osdi]
    set image [file join $root build rtl synth_ctrl.vvp]
    set full_image [file join $root build rtl synth_ctrl_full.vvp]
    if {$logic ni {fixed full}} {
        error "model: the logic is fixed or full, not '$logic'"
    }

    # The pump's balance offset is a leak on vtune, which the loop meets
    # with a constant phase error. A positive offset (fb after refd) needs
    # net up charge, so the leak draws from vtune.
    set leak [expr {$icp * $offset * $f_ref}]

    set deck [open $path w]
    puts $deck "model loop"
    puts $deck ".control"
    foreach library {phase_clock dtc_delay edge_gate charge_pump preset_switch pfd_steer early_sampler} {
        puts $deck "pre_osdi [file join $osdi $library.osdi]"
    }
    puts $deck ".endc"
    foreach name {beh_dmd beh_dtc beh_pfd beh_cp beh_lpf synth_ctrl_logic synth_ctrl_full_logic} {
        puts $deck ".include [file join $root models $name.sp]"
    }
    if {$logic eq "fixed"} {
        puts $deck ".model synth_ctrl_vvp d_cosim simulation=\"ivlng\" delay=300p"
        puts $deck "+ sim_args=\[\"[measure::cosim_image [file dirname $path] $image]\" \"+word=$word\" \"+gain=$gain\" \"+ratio=$ratio\"\]"
    } else {
        set channel [open [file join [file dirname $path] registers.txt] w]
        foreach line $registers {
            puts $channel $line
        }
        close $channel
        puts $deck ".model synth_ctrl_full_vvp d_cosim simulation=\"ivlng\" delay=300p"
        puts $deck "+ sim_args=\[\"[measure::cosim_image [file dirname $path] $full_image]\" \"+registers=1\" \"+trace=$trace\"\]"
    }
    puts $deck ".model clock_core phase_clock f_mid=$f_mid v_mid=$v_mid kvco=$kvco k2=$k2 k3=$k3"
    puts $deck "+ band_ref=$band_ref band_step=$band_step $clock"

    puts $deck "\n* ---------------------------------------------------------------- supplies"
    puts $deck "Vvdd   vdd  0 $vdd"
    puts $deck "Vvddt  vddt 0 $vddt"
    puts $deck "Vvbg   vbg  0 $vbg"

    puts $deck "\n* ---------------------------------------------------------------- reference and controls"
    puts $deck "Vref   ref_source 0 PULSE(0 $vddt $delay 50p 50p $high $period)"
    puts $deck "Rref   ref_source ref 50"
    puts $deck "Vrst   rst_source 0 PWL(0 0 $reset 0 [expr {$reset + 50e-12}] $vddt)"
    puts $deck "Rrst   rst_source rst_n 50"
    if {$logic eq "fixed"} {
        puts $deck "Vpre   pre_source 0 PWL(0 $vdd $release $vdd [expr {$release + 50e-12}] 0)"
        puts $deck "Rpre   pre_source pre 50"
    }

    puts $deck "\n* ---------------------------------------------------------------- loop"
    if {$logic eq "fixed"} {
        puts $deck "Xlogic 0 ref rst_n mc cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 synth_ctrl_logic v_high=$vddt"
        set bands "0 0 0 0 0"
        set trims "0 0 0 0 vddt"
    } else {
        puts $deck "Xlogic 0 ref rst_n fb early mc cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5"
        puts $deck "+      vb0 vb1 vb2 vb3 vb4 ib0 ib1 ib2 ib3 pre trim0 trim1 trim2 trim3 trim4"
        puts $deck "+      synth_ctrl_full_logic v_high=$vddt v_band=$vdd"
        set bands "vb0 vb1 vb2 vb3 vb4"
        set trims "trim0 trim1 trim2 trim3 trim4"
    }
    puts $deck "Xdtc   vddt 0 ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd beh_dtc t_coarse=$t_coarse t_fine=$t_fine"
    if {[llength $table]} {
        lassign [model::table_departures $table $t_coarse $t_fine] coarse_departures fine_departures
        set entries {}
        foreach prefix {c f} values [list $coarse_departures $fine_departures] {
            set code 0
            foreach value $values {
                lappend entries [format "%s%d=%.6e" $prefix $code $value]
                incr code
            }
        }
        for {set first 0} {$first < [llength $entries]} {incr first 8} {
            puts $deck "+      [join [lrange $entries $first $first+7]]"
        }
    }
    puts $deck "Xpfd   vddt 0 refd fb up upb dn dnb early pre $trims beh_pfd"
    puts $deck "+      t_offset=$t_offset trim_step=$trim_step"
    puts $deck "Xcp    vdd 0 vbg up upb dn dnb vtune beh_cp r_set=[expr {$vbg / $icp}]"
    puts $deck "Ileak  vtune 0 dc $leak"
    puts $deck "Xlpf   vdd 0 vtune pre beh_lpf r1=$r1 c1=$c1 c2=$c2"
    puts $deck "Nclock 0 vtune $bands ip in clock_core"
    puts $deck "Xdmd   vddt 0 ip in 0 0 mc fb beh_dmd"

    puts $deck "\n* ---------------------------------------------------------------- wire loads"
    foreach {node value} {ip 20f in 20f refd 5f fb 10f up 10f upb 10f dn 10f dnb 10f
            early 5f ref 5f rst_n 5f pre 5f mc 5f cc0 5f cc1 5f cc2 5f cc3 5f
            cf0 5f cf1 5f cf2 5f cf3 5f cf4 5f cf5 5f} {
        puts $deck "Cwire_$node $node 0 $value"
    }
    if {$logic eq "full"} {
        foreach node {vb0 vb1 vb2 vb3 vb4 ib0 ib1 ib2 ib3 trim0 trim1 trim2 trim3 trim4} {
            puts $deck "Cwire_$node $node 0 5f"
        }
    }

    puts $deck "\n.options method=trap"
    puts $deck ".control"
    puts $deck "set num_threads=1"
    set code_vectors {v(ref) v(cc0) v(cc1) v(cc2) v(cc3) v(cf0) v(cf1) v(cf2) v(cf3) v(cf4) v(cf5)}
    puts $deck "save [concat $saves [expr {$codes ? $code_vectors : {}}]]"
    puts $deck "tran 10p $stop 0 $step"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata [file join [file dirname $path] loop.dat] $saves"
    if {$codes} {
        puts $deck "wrdata [file join [file dirname $path] codes.dat] $code_vectors"
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $release
}

# PFD error of each reference cycle after the release, as {time error}
# pairs, the time after the release and the error refd less fb.
proc model::loop_cycles {path release stop period} {
    lassign [model::table_edges $path {v(refd) v(fb)} 0.5] refd fb

    # A refd edge needs half a period of run after it for its fb partner.
    set closed {}
    foreach edge $refd {
        if {$edge > $release && $edge + 0.5 * $period < $stop} {
            lappend closed $edge
        }
    }
    set result {}
    foreach cycle [loop::phase_errors $closed $fb $period] {
        lassign $cycle time error
        lappend result [list [expr {$time - $release}] [expr {-$error}]]
    }
    return $result
}

# Runs the loop from a start error and returns a dict of its cycles, the
# measured start error and the CPU seconds, and with codes set, the code
# {cc cf} applied to each cycle. Short preset runs first place the
# reference so that the first refd edge after the release meets its fb
# edge with the wanted error, then the run goes on for the given count of
# reference cycles.
proc model::run_loop {directory settings} {
    set settings [dict merge [model::loop_defaults] $settings]
    foreach name {word gain ratio} {
        if {![string is integer -strict [dict get $settings $name]]} {
            error "model: the loop needs an integer $name, not '[dict get $settings $name]'"
        }
    }
    file mkdir $directory
    set period [expr {1.0 / [dict get $settings f_ref]}]
    set preset [dict get $settings preset]
    set target [dict get $settings start]
    set cpu 0.0

    set delay 5e-9
    set placed 0
    for {set run 1} {$run <= 3} {incr run} {
        set deck [file join $directory preset_$run.sp]
        set stop [expr {$delay + ($preset + 2) * $period}]
        set release [model::loop_deck $deck $settings $delay $stop]
        set cpu [expr {$cpu + [model::ngspice $deck [file join $directory preset_$run.log]]}]
        model::check_logic [file join $directory preset_$run.log] $settings
        set start [lindex [model::loop_cycles [file join $directory loop.dat] $release $stop $period] 0 1]
        if {abs($start - $target) < 0.2e-12} {
            set placed 1
            break
        }
        set delay [expr {$delay + $target - $start}]
        set delay [expr {$delay - $period * floor(($delay - 1e-9) / $period)}]
    }
    if {!$placed} {
        error [format "model: the start error is %.2f ps after three preset runs, not %.2f ps" \
            [expr {$start * 1e12}] [expr {$target * 1e12}]]
    }

    set deck [file join $directory settle.sp]
    set stop [expr {$delay + ($preset + 1.5 + [dict get $settings cycles]) * $period}]
    set release [model::loop_deck $deck $settings $delay $stop]
    set cpu [expr {$cpu + [model::ngspice $deck [file join $directory settle.log]]}]
    model::check_logic [file join $directory settle.log] $settings
    set cycles [model::loop_cycles [file join $directory loop.dat] $release $stop $period]
    file rename -force [file join $directory loop.dat] [file join $directory settle.dat]
    if {[llength $cycles] < [dict get $settings cycles]} {
        error "model: the run gave [llength $cycles] cycles, not [dict get $settings cycles]"
    }
    set cycles [lrange $cycles 0 [dict get $settings cycles]-1]
    set result [dict create cycles $cycles start [lindex $cycles 0 1] cpu $cpu]
    if {[dict get $settings codes]} {
        set table [measure::read_table [file join $directory codes.dat]]
        set times [dict get $table time]
        set level [expr {0.5 * [dict get $settings vddt]}]
        set bits [lmap name {cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5} {dict get $table v($name)}]
        set refd [lmap cycle $cycles {expr {[lindex $cycle 0] + $release}}]
        dict set result codes [model::applied_codes $times $bits \
            [measure::crossings $times [dict get $table v(ref)] $level rise] $refd $level]
    }
    return $result
}

# The logic must have taken its settings, or the loop ran without it.
proc model::check_logic {log settings} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    dict with settings {}
    if {![regexp "synth_ctrl_cosim: word $word gain $gain ratio $ratio" $text]} {
        error "model: the logic did not take word $word gain $gain ratio $ratio (see $log)"
    }
}

# ---------------------------------------------------------------- characterisation

# Bit levels of a code, least significant first.
proc model::bits {value count high} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {(($value >> $bit) & 1) ? $high : 0}]
    }
    return $result
}

# VCO frequency at each {band vtune} point, counted over the run after
# settle. The VCO drives the ILFD on its mapped band, both with their
# coils, and the bias block feeds both, so the oscillator sees its loads of
# the loop. vtune comes through 1 kOhm onto the filter's C2, as in the VCO
# bench. A local gain needs the long form: over 3 ns after 2.2 ns the gain
# at 0.9 V read 9 % low against 20 ns after 20 ns, and 6 ns after 8 ns
# came within 3 %.
proc model::vco_frequencies {directory name header netlist vdd points {settle 8e-9} {stop 14e-9}} {
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel "model, VCO points"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".options method=trap"
    puts $channel "
* ---------------------------------------------------------------- supply and bias
Vsupply  vdd      0    $vdd
Venable  enable_source 0 $vdd
Renable  enable_source enable 50
Cenable  enable   0    5f
Xbias    vdd 0 enable ib_vco ib_ilfd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Cib      ib_vco   0    20f
Cib_ilfd ib_ilfd  0    20f

* ---------------------------------------------------------------- tuning
Vtuning  tune_source 0 dc 0.6
Rtune    tune_source vtune 1k
XCtune   vtune    0    cap_cmim w=21.6u l=21.6u
Cvtune   vtune    0    20f

* ---------------------------------------------------------------- oscillator and divider
Xvco     vdd 0 vtune band0 band1 band2 band3 band4 outp outn ctap ib_vco vco
Xcoilp   outp     ctap 0 coil_pi l=1n q=10 f=3.5g cp=40f
Xcoiln   ctap     outn 0 coil_pi l=1n q=10 f=3.5g cp=40f
Coutp    outp     0    15f
Coutn    outn     0    15f
Xilfd     vdd 0 outp outn divider_p divider_n vdd divider_a divider_b iband0 iband1 iband2 iband3 ib_ilfd ilfd
Xtankp    divider_p vdd       0 coil_pi l=6n  q=10 f=1.18g cp=100f
Xtankn    vdd       divider_n 0 coil_pi l=6n  q=10 f=1.18g cp=100f
XL3       divider_a divider_b 0 coil_pi l=23n q=10 f=2.36g cp=60f
Cdividerp divider_p 0    10f
Cdividern divider_n 0    10f"
    for {set bit 0} {$bit < 5} {incr bit} {
        puts $channel "Vband$bit   band${bit}_source 0 dc 0"
        puts $channel "Rband$bit   band${bit}_source band$bit 50"
        puts $channel "Cband$bit   band$bit 0 5f"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        puts $channel "Viband$bit  iband${bit}_source 0 dc 0"
        puts $channel "Riband$bit  iband${bit}_source iband$bit 50"
        puts $channel "Ciband$bit  iband$bit 0 5f"
    }
    puts $channel ".ic v(outp)=0.62 v(outn)=0.58 v(divider_p)=1.25 v(divider_n)=1.15"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    set index 0
    foreach point $points {
        lassign $point band tune
        foreach bit {0 1 2 3 4} level [model::bits $band 5 $vdd] {
            puts $channel "alter vband$bit dc=$level"
        }
        foreach bit {0 1 2 3} level [model::bits [ilfd_map::code $band] 4 $vdd] {
            puts $channel "alter viband$bit dc=$level"
        }
        puts $channel "alter vtuning dc=$tune"
        puts $channel "tran 5p $stop $settle 5p"
        puts $channel "wrdata [file join $directory ${name}_$index.dat] v(outp) v(outn)"
        puts $channel "destroy all"
        incr index
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    foreach stale [glob -nocomplain [file join $directory ${name}_*.dat]] {
        file delete $stale
    }
    set cpu [model::ngspice $deck [file join $directory $name.log]]

    set frequencies {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        set table [measure::read_table [file join $directory ${name}_$k.dat]]
        set difference [lmap p [dict get $table v(outp)] n [dict get $table v(outn)] {expr {$p - $n}}]
        set edges [measure::crossings [dict get $table time] $difference 0 rise]
        if {[llength $edges] < 8} {
            error "model: the VCO gave [llength $edges] edges at band [lindex $points $k 0], vtune [lindex $points $k 1]"
        }
        lappend frequencies [measure::frequency $edges]
    }
    return [list $frequencies $cpu]
}

# Pump current and balance. The reference and feedback edges come from
# 50 ohm sources with 50 ps edges, the phase detector drives the pump into
# the filter with the VCO quiet on vtune, and after two cycles at zero each
# cycle takes one offset (fb less refd). The slopes of charge against
# offset above and below zero are the up and down currents, and the zero of
# charge is the balance offset.
proc model::pump {directory header netlist vdd {vddt 1.0} {f_ref 125e6}} {
    set offsets {0 0 -30e-12 -15e-12 0 15e-12 30e-12}
    set warm 2
    set period [expr {1.0 / $f_ref}]
    set first 5e-9
    set pulse 1.5e-9
    set edge 50e-12
    set release 2.5e-9

    set references {}
    set feedbacks {}
    set k 0
    foreach offset $offsets {
        lappend references [expr {$first + $k * $period}]
        lappend feedbacks [expr {$first + $k * $period + $offset + 10e-15}]
        incr k
    }
    set clocks {}
    foreach times [list $references $feedbacks] width [list $pulse [expr {0.5 * $period}]] {
        set points [list 0 0]
        foreach time $times {
            lappend points [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] $vddt \
                [expr {$time + $width - $edge / 2}] $vddt [expr {$time + $width + $edge / 2}] 0
        }
        lappend clocks "pwl([join [lmap value $points {format %.10g $value}]])"
    }
    set stop [expr {$first + ([llength $offsets] - 1) * $period + 5.2e-9}]

    set deck [file join $directory pump.sp]
    set channel [open $deck w]
    puts $channel "model, pump balance
.include $header
.include $netlist
.options method=trap

* ---------------------------------------------------------------- supplies and bandgap
Vsupply  vdd      0    $vdd
Vtiming  vddt     0    $vddt
Venable  en_source 0   $vdd
Renable  en_source en  50
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg      0    20f

* ---------------------------------------------------------------- edges
Vref     ref_source 0  [lindex $clocks 0]
Rref     ref_source refd 50
Crefd    refd     0    5f
Vfb      fb_source 0   [lindex $clocks 1]
Rfb      fb_source fb  50
Cfb      fb       0    10f

* ---------------------------------------------------------------- detector, pump and filter
Xpfd     vddt 0 refd fb up upb dn dnb early pre_t 0 0 0 0 0 pfd
Vpret    pret_source 0 pwl(0 $vddt $release $vddt [expr {$release + 50e-12}] 0)
Rpret    pret_source pre_t 50
Cpret    pre_t    0    5f
Cup      up       0    10f
Cupb     upb      0    10f
Cdn      dn       0    10f
Cdnb     dnb      0    10f
Cearly   early    0    5f
Xcp      vdd 0 vbg up upb dn dnb pump_out cp
Vsense   pump_out vtune 0
Cvtune   vtune    0    20f
Vpreset  preset_source 0 pwl(0 $vdd $release $vdd [expr {$release + 50e-12}] 0)
Rpreset  preset_source pre 50
Cpre     pre      0    5f
Xlpf     vdd 0 vtune pre lpf

* ---------------------------------------------------------------- quiet VCO on vtune
Xvco     vdd 0 vtune band0 band0 band0 band0 band0 outp outn ctap 0 vco
Rband    band0    0    50
Xcoilp   outp     ctap 0 coil_pi l=1n q=10 f=3.5g cp=40f
Xcoiln   ctap     outn 0 coil_pi l=1n q=10 f=3.5g cp=40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $stop 0 20p
wrdata [file join $directory pump.dat] i(vsense)
.endc
.end"
    close $channel
    file delete -force [file join $directory pump.dat]
    set cpu [model::ngspice $deck [file join $directory pump.log]]

    set table [measure::read_table [file join $directory pump.dat]]
    set boundaries {}
    for {set k 0} {$k <= [llength $offsets]} {incr k} {
        lappend boundaries [expr {$first - 3e-9 + $k * $period}]
    }
    set charges [lrange [pump::charges [dict get $table time] [dict get $table i(vsense)] $boundaries] $warm end]
    set measured [lrange $offsets $warm end]
    lassign [pump::line_fit [lrange $measured 0 2] [lrange $charges 0 2]] down
    lassign [pump::line_fit [lrange $measured 2 4] [lrange $charges 2 4]] up
    lassign [pump::line_fit $measured $charges] icp
    if {$up <= 0 || $down <= 0} {
        error "model: the pump charge does not rise with the offset (up [expr {$up * 1e6}] uA, down [expr {$down * 1e6}] uA)"
    }
    set balance [pump::zero_crossing $measured $charges]
    return [dict create icp $icp up $up down $down offset $balance cpu $cpu]
}

# R1, C1 and C2 of the filter as the loop sees them. R1, C1 and the
# filter's own C2 come from the filter's impedance at two frequencies. The
# VCO's tuning port and the idle pump's output add capacitance behind
# resistors of their own (10 kOhm and 100 kOhm), which a three-element fit
# takes for a shift of R1, so their admittance is taken apart at 1.65 MHz,
# near the loop's bandwidth, and its capacitance is added to C2. The
# small-signal run sees the VCO's varactors at their bias.
proc model::filter {directory header netlist vdd {vddt 1.0}} {
    set deck [file join $directory filter.sp]
    set channel [open $deck w]
    puts $channel "model, filter
.include $header
.include $netlist
Vsupply  vdd      0    $vdd
Venable  en_source 0   $vdd
Renable  en_source en  50

* ---------------------------------------------------------------- filter alone
Vpreset  pre      0    0
Xlpf     vdd 0 vtune pre lpf
Itest    0        vtune dc 0 ac 1

* ---------------------------------------------------------------- loads on vtune
Xbandgap vdd 0 en vbg bandgap
Vlow     low      0    0
Vhigh    high     0    $vddt
Rup      low      up   50
Rupb     high     upb  50
Rdn      low      dn   50
Rdnb     high     dnb  50
Xcp      vdd 0 vbg up upb dn dnb load cp
Xbias    vdd 0 en ib_vco vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Xvco     vdd 0 load band0 band0 band0 band0 band0 outp outn ctap ib_vco vco
Rband    band0    0    50
Xcoilp   outp     ctap 0 coil_pi l=1n q=10 f=3.5g cp=40f
Xcoiln   ctap     outn 0 coil_pi l=1n q=10 f=3.5g cp=40f
Vload    load     0    dc [expr {0.5 * $vdd}] ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 300k 3meg
let zreal = real(v(vtune))
let zimag = imag(v(vtune))
let yimag = -imag(i(vload))
wrdata [file join $directory filter.dat] zreal zimag yimag
.endc
.end"
    close $channel
    file delete -force [file join $directory filter.dat]
    set cpu [model::ngspice $deck [file join $directory filter.log]]
    set table [measure::read_table [file join $directory filter.dat]]
    foreach name {frequency zreal zimag yimag} {
        if {![dict exists $table $name] || [llength [dict get $table $name]] != 3} {
            error "model: the filter run gave no three values of $name"
        }
    }
    lassign [pump::series_rc {*}[lmap name {frequency zreal zimag} {lindex [dict get $table $name] 0}] \
        {*}[lmap name {frequency zreal zimag} {lindex [dict get $table $name] end}]] r1 c1 c2
    set load [expr {[lindex [dict get $table yimag] 1] / (2 * acos(-1) * [lindex [dict get $table frequency] 1])}]
    model::check_positive {R1 C1 C2 {load capacitance}} [list $r1 $c1 $c2 $load]
    return [dict create r1 $r1 c1 $c1 c2 [expr {$c2 + $load}] c_filter $c2 c_load $load cpu $cpu]
}

# ---------------------------------------------------------------- comparison with the lock run

# Short characterisation for the lock run's model: the VCO gain at its band
# around tune, the pump and the filter. Returns a dict of kvco, icp,
# offset, r1, c1, c2 and cpu.
proc model::characterise_lock {directory header netlist vdd band tune {delta 0.04}} {
    lassign [model::vco_frequencies $directory vco $header $netlist $vdd \
        [list [list $band [expr {$tune - $delta}]] [list $band [expr {$tune + $delta}]]]] frequencies cpu
    set kvco [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / (2 * $delta)}]
    model::check_positive {Kvco} [list $kvco]
    set pump [model::pump $directory $header $netlist $vdd]
    set filter [model::filter $directory $header $netlist $vdd]
    return [dict create kvco $kvco icp [dict get $pump icp] offset [dict get $pump offset] \
        r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2] \
        cpu [expr {$cpu + [dict get $pump cpu] + [dict get $filter cpu]}]]
}

# Runs the model of the lock run from its start error for as many cycles as
# the transistors gave, and returns a dict of the step error in percent,
# the model's cycles, its start error, the codes it applied (with codes
# set) and the CPU seconds. The loop settings hold the lock run's word,
# gain, ratio, DTC steps and table, transistor its {time error} pairs with
# the error refd less fb.
proc model::lock_comparison {directory header netlist vdd band settings transistor} {
    file mkdir $directory
    set tune [expr {0.5 * $vdd}]
    set fitted [model::characterise_lock $directory $header $netlist $vdd $band $tune]
    set word [dict get $settings word]
    set f_ref [dict get [dict merge [model::loop_defaults] $settings] f_ref]
    set settings [dict merge $settings [dict create \
        vdd $vdd v_mid $tune f_mid [expr {6.0 * (4.0 + $word / 16777216.0) * $f_ref}] \
        kvco [dict get $fitted kvco] icp [dict get $fitted icp] offset [dict get $fitted offset] \
        r1 [dict get $fitted r1] c1 [dict get $fitted c1] c2 [dict get $fitted c2] \
        start [lindex $transistor 0 1] cycles [llength $transistor] reset_at_release 1]]
    set run [model::run_loop [file join $directory loop] $settings]
    return [dict create \
        step_error_pct [model::step_error_pct $transistor [dict get $run cycles]] \
        cycles [dict get $run cycles] start [dict get $run start] fitted $fitted \
        codes [expr {[dict exists $run codes] ? [dict get $run codes] : {}}] \
        cpu [expr {[dict get $fitted cpu] + [dict get $run cpu]}]]
}

# ---------------------------------------------------------------- sampler

# Decision points of the phase detector's sampler at each trim code, on
# transistors. refd and fb come from 50 ohm sources with 50 ps edges, and
# the outputs carry their wires and the pump's gates. Every code is
# bisected in each run, one cycle a code, after a cycle with fb far first
# and before one with fb far last, which check the sampler's polarity. The
# pump bench measures under 1 ps of hysteresis, so the trials follow each
# other without conditioning cycles. The step is held to 10 ps, because at
# 20 ps the decision followed the step's history, so the cycles are 5 ns
# long to keep the run short. Returns a dict of centres (code to offset,
# fb less refd) and the CPU seconds.
proc model::sampler {directory header netlist vddt codes {rounds 9} {bracket 128e-12} {period 5e-9}} {
    set first 4e-9
    set pulse 1.5e-9
    set edge 50e-12
    set release 2.5e-9
    set jobs {}
    foreach code $codes {
        lappend jobs [list $code [expr {-$bracket}] $bracket]
    }
    set cpu 0.0
    for {set round 0} {$round < $rounds} {incr round} {
        set cycles [list [list [lindex $codes 0] [expr {-$bracket}]]]
        foreach job $jobs {
            lassign $job code low high
            lappend cycles [list $code [expr {0.5 * ($low + $high)}]]
        }
        lappend cycles [list [lindex $codes end] $bracket]

        # edges and trim lines, each code set 3 ns before its cycle
        set references {}
        set feedbacks {}
        set k 0
        foreach cycle $cycles {
            lappend references [expr {$first + $k * $period}]
            lappend feedbacks [expr {$first + $k * $period + [lindex $cycle 1] + 10e-15}]
            incr k
        }
        set sources {}
        foreach times [list $references $feedbacks] width [list $pulse [expr {0.5 * $period}]] {
            set points [list 0 0]
            foreach time $times {
                lappend points [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] $vddt \
                    [expr {$time + $width - $edge / 2}] $vddt [expr {$time + $width + $edge / 2}] 0
            }
            lappend sources "pwl([join [lmap value $points {format %.10g $value}]])"
        }
        set trims ""
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {(([lindex $cycles 0 0] >> $bit) & 1) * $vddt}]
            set points [list 0 $level]
            set k 0
            foreach cycle $cycles {
                set next [expr {(([lindex $cycle 0] >> $bit) & 1) * $vddt}]
                if {$next != $level} {
                    set time [expr {$first + $k * $period - 3e-9}]
                    lappend points [format %.10g $time] $level [format %.10g [expr {$time + $edge}]] $next
                    set level $next
                }
                incr k
            }
            if {[llength $points] == 2} {
                lappend points 1e-9 $level
            }
            append trims "Vtrim$bit   trim${bit}_source 0 pwl([join $points])\n"
            append trims "Rtrim$bit   trim${bit}_source trim$bit 50\nCtrim$bit   trim$bit 0 5f\n"
        }
        set stop [expr {[lindex $references end] + 3.5e-9}]

        set name sampler_$round
        set deck [file join $directory $name.sp]
        set channel [open $deck w]
        puts $channel "model, sampler round $round
.include $header
.include $netlist
.options method=trap

Vtiming  vddt     0    $vddt
Vpreset  pre_source 0  pwl(0 $vddt $release $vddt [expr {$release + 50e-12}] 0)
Rpreset  pre_source pre 50
Cpre     pre      0    5f
Vref     ref_source 0  [lindex $sources 0]
Rref     ref_source refd 50
Crefd    refd     0    5f
Vfb      fb_source 0   [lindex $sources 1]
Rfb      fb_source fb  50
Cfb      fb       0    10f
$trims
Xpfd     vddt 0 refd fb up upb dn dnb early pre trim0 trim1 trim2 trim3 trim4 pfd
Cup      up       0    15f
Cupb     upb      0    15f
Cdn      dn       0    15f
Cdnb     dnb      0    15f
Cearly   early    0    5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $stop 0 10p
wrdata [file join $directory $name.dat] v(early)
.endc
.end"
        close $channel
        file delete -force [file join $directory $name.dat]
        set cpu [expr {$cpu + [model::ngspice $deck [file join $directory $name.log]]}]

        # decision 3 ns after each reference edge
        set table [measure::read_table [file join $directory $name.dat]]
        set bits {}
        set k 0
        foreach cycle $cycles {
            set level [pump::value_at [dict get $table time] [dict get $table v(early)] \
                [expr {$first + $k * $period + 3e-9}]]
            lappend bits [expr {$level > 0.5 * $vddt ? 1 : 0}]
            incr k
        }
        if {[lindex $bits 0] != 1 || [lindex $bits end] != 0} {
            error "model: early was [lindex $bits 0] with fb [expr {$bracket * 1e12}] ps first and\
                [lindex $bits end] with fb as far last, not 1 and 0"
        }
        set next {}
        foreach job $jobs tried [lrange $bits 1 end-1] {
            lassign $job code low high
            lappend next [list $code {*}[pump::halve $low $high $tried]]
        }
        set jobs $next
    }
    set centres [dict create]
    foreach job $jobs {
        lassign $job code low high
        dict set centres $code [expr {0.5 * ($low + $high)}]
    }
    return [dict create centres $centres cpu $cpu]
}

# Decision offset at trim 16 and the mean trim step from the centres of a
# trim_figures dict, which must hold codes 0, 16 and 31.
proc model::sampler_terms {centres} {
    foreach code {0 16 31} {
        if {![dict exists $centres $code]} {
            error "model: the sampler was not measured at trim $code"
        }
        if {![model::is_number [dict get $centres $code]]} {
            error "model: the sampler centre at trim $code is '[dict get $centres $code]'"
        }
    }
    set step [expr {([dict get $centres 31] - [dict get $centres 0]) / 31.0}]
    if {$step <= 0} {
        error [format "model: the sampler moves %.3f ps a trim code, not later with the code" [expr {$step * 1e12}]]
    }
    return [list [dict get $centres 16] $step]
}

# ---------------------------------------------------------------- word set

proc model::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Words of the spur and jitter set as {label word} pairs. Beside every
# j/k in range with k up to 5 the words sit on each side that stays in
# range, offset so that the k-th harmonic of the DTC error falls at 0.3
# and 1.2 MHz (offset tone / (k f_ref)). Words beside j/10, j/11 and j/16
# of a larger reduced denominator put it at 0.3 MHz on each side. The
# named words and a random set drawn with a fixed seed follow. Words are
# 24-bit.
proc model::word_set {f_ref {seed 20261} {count 8} {low 0.600} {high 0.824}} {
    model::check_positive {f_ref} [list $f_ref]
    if {![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 0} {
        error "model: seed '$seed' and count '$count' must be integers"
    }
    set scale 16777216
    set result {}
    set seen {}
    set add {apply {{label alpha} {
        upvar result result seen seen low low high high scale scale
        if {$alpha < $low || $alpha > $high} {
            return
        }
        set word [expr {round($alpha * $scale)}]
        if {$word in $seen} {
            return
        }
        lappend seen $word
        lappend result [list $label $word]
    }}}
    for {set k 2} {$k <= 5} {incr k} {
        for {set j 1} {$j < $k} {incr j} {
            if {[model::gcd $j $k] != 1} {
                continue
            }
            foreach tone {0.3e6 1.2e6} {
                foreach sign {-1 1} {
                    set alpha [expr {double($j) / $k + $sign * $tone / ($k * $f_ref)}]
                    {*}$add [format "%d/%d%s%.1fMHz" $j $k [expr {$sign < 0 ? "-" : "+"}] [expr {$tone / 1e6}]] $alpha
                }
            }
        }
    }
    foreach k {10 11 16} {
        for {set j 1} {$j < $k} {incr j} {
            set common [model::gcd $j $k]
            set denominator [expr {$k / $common}]
            if {$denominator <= 5} {
                continue
            }
            set numerator [expr {$j / $common}]
            foreach sign {-1 1} {
                set alpha [expr {double($numerator) / $denominator + $sign * 0.3e6 / ($denominator * $f_ref)}]
                {*}$add [format "%d/%d%s0.3MHz" $numerator $denominator [expr {$sign < 0 ? "-" : "+"}]] $alpha
            }
        }
    }
    foreach alpha {0.8003 0.7340 0.6003} {
        {*}$add $alpha $alpha
    }

    # Park-Miller generator, so the set does not follow Tcl's own rand
    set state [expr {$seed % 2147483647}]
    if {$state <= 0} {
        set state [expr {$state + 2147483646}]
    }
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {($state * 16807) % 2147483647}]
        set alpha [expr {$low + ($high - $low) * $state / 2147483647.0}]
        {*}$add [format "random%d" [expr {$n + 1}]] $alpha
    }
    return $result
}

# ---------------------------------------------------------------- DTC code

# Coarse and fine code of one residue as the logic forms them: a delay of
# (1 - r) x gain coarse steps, the fine part times the ratio rounded half
# up, and the whole code at full scale from 16 coarse steps or 64 fine
# codes. gain and ratio carry 8 fractional bits. Returns cc, cf and 1
# where the code saturated.
proc model::dtc_code {residue gain ratio} {
    set remaining [expr {(16777216 - $residue) >> 8}]
    set delay [expr {$remaining * $gain}]
    set whole [expr {$delay >> 24}]
    set fraction [expr {($delay >> 8) & 0xFFFF}]
    set fine [expr {($fraction * $ratio + 0x800000) >> 24}]
    if {$whole > 15} {
        return {15 63 1}
    }
    if {$fine > 63} {
        return [list $whole 63 1]
    }
    return [list $whole $fine 0]
}

# Code of one residue with the correction table, as the logic forms it:
# the plain code of model::dtc_code in sixteenths of a fine code, the sum
# of the entries chosen by its mux A tap, mux B tap and fine segment added
# there and rounded half up, and a fine code pushed past 63 (by a positive
# sum) or below 0 carried into or borrowed from the coarse code at the
# ratio. The segment is read from the fine part before rounding. entries holds 12 integers in sixteenths of a fine code (A by
# cc[1:0], B by cc[3:2], segments by cf[5:4]); an empty list is a table
# of zeros. Returns cc, cf, 1 where the code saturated, the three entry
# indices and the fine half used by the ratio's update.
proc model::dtc_corrected {residue gain ratio {entries {}}} {
    set remaining [expr {(16777216 - $residue) >> 8}]
    set delay [expr {$remaining * $gain}]
    set whole [expr {$delay >> 24}]
    set fraction [expr {($delay >> 8) & 0xFFFF}]
    set sixteenths [expr {($fraction * $ratio) >> 20}]
    set rounded [expr {($sixteenths + 8) >> 4}]
    set over [expr {$whole > 15}]
    set coarse [expr {$over ? 15 : $whole}]
    set fine [expr {($over || $rounded > 63) ? 63 : $rounded}]
    set a [expr {$coarse & 3}]
    set b [expr {4 + ($coarse >> 2)}]
    set s [expr {8 + (($over || $sixteenths >= 1024) ? 3 : ($sixteenths >> 8) & 3)}]
    set fine_high [expr {$fine * 512 >= $ratio}]
    set correction 0
    if {[llength $entries]} {
        set correction [expr {[lindex $entries $a] + [lindex $entries $b] + [lindex $entries $s]}]
    }
    set moved [expr {($sixteenths + $correction + 8) >> 4}]
    set saturated [expr {$over || ($coarse == 15 && $moved > 62) || ($coarse == 0 && $moved < 0)}]
    if {$over} {
        lassign {15 63} cc cf
    } elseif {$correction > 0 && $moved > 63} {
        if {$coarse == 15} {
            lassign {15 63} cc cf
        } else {
            set cc [expr {$coarse + 1}]
            set cf [expr {min(max(($sixteenths + $correction - ($ratio >> 4) + 8) >> 4, 0), 63)}]
        }
    } elseif {$moved < 0} {
        if {$coarse == 0} {
            lassign {0 0} cc cf
        } else {
            set cc [expr {$coarse - 1}]
            set cf [expr {min(max(($sixteenths + $correction + ($ratio >> 4) + 8) >> 4, 0), 63)}]
        }
    } else {
        set cc $coarse
        set cf [expr {min($moved, 63)}]
    }
    return [list $cc $cf $saturated $a $b $s $fine_high]
}

# Delay of every code from a table dict: coarse, the delays at fine code 0
# of coarse codes 0 to 15, and fine, {code delay} pairs of the fine bank at
# one coarse code, which must begin at code 0 and end at 63. Fine codes
# between measured ones are interpolated. Returns a list of the 16 coarse
# delays and a list of the 64 fine additions.
proc model::dtc_lookup {table} {
    foreach key {coarse fine} {
        if {![dict exists $table $key]} {
            error "model: the DTC table has no $key delays"
        }
    }
    set coarse [dict get $table coarse]
    if {[llength $coarse] != 16} {
        error "model: the DTC table holds [llength $coarse] coarse delays, not 16"
    }
    foreach value $coarse {
        if {![model::is_number $value]} {
            error "model: coarse delay '$value' is not a number"
        }
    }
    set points [lsort -integer -index 0 [dict get $table fine]]
    if {[lindex $points 0 0] != 0 || [lindex $points end 0] != 63} {
        error "model: the fine codes of the DTC table must run from 0 to 63"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![model::is_number [lindex $point 1]]} {
            error "model: fine point '$point' is not a code and a delay"
        }
    }
    set base [lindex $points 0 1]
    set fine {}
    set index 0
    for {set code 0} {$code < 64} {incr code} {
        while {[lindex $points $index+1 0] < $code} {
            incr index
        }
        lassign [lindex $points $index] c0 d0
        if {$c0 == $code} {
            lappend fine [expr {$d0 - $base}]
            continue
        }
        lassign [lindex $points $index+1] c1 d1
        lappend fine [expr {$d0 - $base + ($d1 - $d0) * ($code - $c0) / double($c1 - $c0)}]
    }
    return [list $coarse $fine]
}

# A linear table of steps t_coarse and t_fine, as the behavioural DTC.
proc model::linear_table {t_coarse t_fine} {
    model::check_positive {t_coarse t_fine} [list $t_coarse $t_fine]
    dict create coarse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$code * $t_coarse}}] \
        fine [list [list 0 0.0] [list 63 [expr {63 * $t_fine}]]]
}

# DTC error of each reference cycle from the accumulator's first edge: the
# table's delay less (1 - r) t_out, with the mean over the cycles taken
# off. The accumulator starts at start and adds the word on every edge.
# entries is a correction table as model::dtc_corrected takes it.
proc model::dtc_errors {word gain ratio table t_out count {start 0} {entries {}}} {
    lassign [model::dtc_lookup $table] coarse fine
    model::check_entries $entries
    set base [lindex $coarse 0]
    set residue $start
    set errors {}
    set sum 0.0
    for {set n 0} {$n < $count} {incr n} {
        set residue [expr {($residue + $word) & 0xFFFFFF}]
        lassign [model::dtc_corrected $residue $gain $ratio $entries] cc cf
        set error [expr {[lindex $coarse $cc] + [lindex $fine $cf] - $base - (1.0 - $residue / 16777216.0) * $t_out}]
        lappend errors $error
        set sum [expr {$sum + $error}]
    }
    set mean [expr {$sum / $count}]
    return [lmap error $errors {expr {$error - $mean}}]
}

# A correction table is empty or holds 12 integers inside the logic's
# limits of -1024 and 1023 sixteenths.
proc model::check_entries {entries} {
    if {![llength $entries]} {
        return
    }
    if {[llength $entries] != 12} {
        error "model: the correction table holds [llength $entries] entries, not 12"
    }
    foreach entry $entries {
        if {![string is integer -strict $entry] || $entry < -1024 || $entry > 1023} {
            error "model: correction entry '$entry' is not an integer from -1024 to 1023"
        }
    }
}

# Sign-LMS of gain, ratio and correction table on a DTC table, with the
# logic's update rules and limits. Gain and ratio carry sixteenths of an
# LSB (steps of 16 are one LSB an update), the entries are in sixteenths
# of a fine code and move by table_step on the updates that use them (the
# segments' on one update in eight), entries 0, 4, 6, 8 and 10 are held at
# zero, and a coefficient within 16 LSB of a limit holds the table, all as
# in the logic. As there, the updates taken with the decision high may
# outnumber the others by at most 15 either way, counted apart for the
# coefficients and the table, and the segments step on updates 0 and 9 of
# every 16. A table_step of 0 leaves the entries where they start. The sampler
# decides on the DTC error less its own low-pass at corner (per cycle),
# which stands for the loop tracking the slow part, with the trim settled
# at the error's median. Saturated codes make no update.
# Returns the mean gain and ratio over the second half of the updates,
# the entries' means over it, and the updates after which every entry
# stayed within one fine code of its mean, read every 64 updates.
proc model::lms_emulate {word gain ratio table t_out count {gain_step 16} {ratio_step 16} {corner 0.037}
        {table_step 2} {entries {}}} {
    lassign [model::dtc_lookup $table] coarse fine
    foreach name {word gain ratio count table_step} {
        if {![string is integer -strict [set $name]]} {
            error "model: the LMS needs an integer $name, not '[set $name]'"
        }
    }
    if {![llength $entries]} {
        set entries [lrepeat 12 0]
    }
    model::check_entries $entries
    set base [lindex $coarse 0]
    set gain_sixteenths [expr {$gain * 16}]
    set ratio_sixteenths [expr {$ratio * 16}]
    set residue 0
    set low ""
    set gain_sum 0.0
    set ratio_sum 0.0
    set entry_sums [lrepeat 12 0.0]
    set averaged 0
    set updates 0
    set excess 0
    set table_excess 0
    set snapshots {}
    for {set n 0} {$n < $count} {incr n} {
        set residue [expr {($residue + $word) & 0xFFFFFF}]
        set g [expr {$gain_sixteenths >> 4}]
        set q [expr {$ratio_sixteenths >> 4}]
        lassign [model::dtc_corrected $residue $g $q $entries] cc cf saturated a b s fine_high
        set error [expr {[lindex $coarse $cc] + [lindex $fine $cf] - $base - (1.0 - $residue / 16777216.0) * $t_out}]
        if {$low eq ""} {
            set low $error
        }
        set early [expr {$error > $low}]
        set low [expr {$low + $corner * ($error - $low)}]
        if {!$saturated && ($early ? $excess < 15 : $excess > -15)} {
            incr excess [expr {$early ? 1 : -1}]
            set residue_high [expr {$residue >= 8388608}]
            set gain_sixteenths [expr {$gain_sixteenths + ($early == $residue_high ? $gain_step : -$gain_step)}]
            set ratio_sixteenths [expr {$ratio_sixteenths + ($early != $fine_high ? $ratio_step : -$ratio_step)}]
            set gain_sixteenths [expr {min(max($gain_sixteenths, 2048 * 16), 4096 * 16)}]
            set ratio_sixteenths [expr {min(max($ratio_sixteenths, 8192 * 16), 16384 * 16)}]
        }
        if {!$saturated && $g > 2064 && $g < 4080 && $q > 8208 && $q < 16368} {
            if {$early ? $table_excess < 15 : $table_excess > -15} {
                incr table_excess [expr {$early ? 1 : -1}]
                set step [expr {$early ? -$table_step : $table_step}]
                set used [expr {$updates % 16 == 0 || $updates % 16 == 9 ? [list $a $b $s] : [list $a $b]}]
                foreach index $used {
                    lset entries $index [expr {min(max([lindex $entries $index] + $step, -1024), 1023)}]
                }
                foreach index {0 4 6 8 10} {
                    lset entries $index 0
                }
                incr updates
            }
        }
        if {$n % 64 == 63} {
            lappend snapshots $entries
        }
        if {2 * $n >= $count} {
            set gain_sum [expr {$gain_sum + $gain_sixteenths / 16.0}]
            set ratio_sum [expr {$ratio_sum + $ratio_sixteenths / 16.0}]
            set entry_sums [lmap sum $entry_sums entry $entries {expr {$sum + $entry}}]
            incr averaged
        }
    }
    set means [lmap sum $entry_sums {expr {$sum / $averaged}}]
    set settled [model::settled_updates $snapshots $means 64]
    return [list [expr {$gain_sum / $averaged}] [expr {$ratio_sum / $averaged}] $means $settled]
}

# Updates after which every entry of the snapshots, taken every so many
# updates, stays within tolerance sixteenths of its final mean: the end of
# the last snapshot that leaves the band, or 0 when none does.
proc model::settled_updates {snapshots means every {tolerance 16}} {
    set index [llength $snapshots]
    foreach snapshot [lreverse $snapshots] {
        if {[llength $snapshot] != [llength $means]} {
            error "model: a table snapshot holds [llength $snapshot] entries, not [llength $means]"
        }
        foreach entry $snapshot mean $means {
            if {abs($entry - $mean) > $tolerance} {
                return [expr {$index * $every}]
            }
        }
        incr index -1
    }
    return 0
}

# Largest magnitude in a list of numbers.
proc model::peak_magnitude {values} {
    if {![llength $values]} {
        error "model: no values to take a peak of"
    }
    set peak 0.0
    foreach value $values {
        if {![model::is_number $value]} {
            error "model: '$value' is not a number"
        }
        set peak [expr {max($peak, abs(double($value)))}]
    }
    return $peak
}

# ---------------------------------------------------------------- spectrum

# In-place radix-2 FFT of re and im, whose length is a power of two.
proc model::fft {re im} {
    set n [llength $re]
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && $j >= $m} {
            set j [expr {$j - $m}]
            set m [expr {$m >> 1}]
        }
        set j [expr {$j + $m}]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(-2 * $pi * $k / $size)}]
            set wi [expr {sin(-2 * $pi * $k / $size)}]
            for {set p $k} {$p < $n} {incr p $size} {
                set q [expr {$p + $half}]
                set xr [lindex $re $q]
                set xi [lindex $im $q]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $p]
                set ui [lindex $im $p]
                lset re $p [expr {$ur + $tr}]
                lset im $p [expr {$ui + $ti}]
                lset re $q [expr {$ur - $tr}]
                lset im $q [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# One-sided spectrum of a sequence, one value a cycle, through a flat-top
# window, whose peak reads a tone's amplitude within 0.01 dB wherever it
# falls between bins. Returns, for bins 0 to N/2 - 1, the amplitude of a
# tone and the power in the bin, both in the sequence's units, so that a
# sum of powers gives a mean square. The mean is taken off first.
proc model::spectrum {values} {
    set n [llength $values]
    if {$n < 64 || ($n & ($n - 1))} {
        error "model: a spectrum needs a power of two of at least 64 values, not $n"
    }
    set sum 0.0
    foreach value $values {
        if {![model::is_number $value]} {
            error "model: '$value' in the sequence is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set pi [expr {acos(-1)}]
    set re {}
    set window_sum 0.0
    set square_sum 0.0
    set index 0
    foreach value $values {
        set x [expr {2 * $pi * $index / $n}]
        set w [expr {0.21557895 - 0.41663158 * cos($x) + 0.277263158 * cos(2 * $x)
            - 0.083578947 * cos(3 * $x) + 0.006947368 * cos(4 * $x)}]
        lappend re [expr {$w * ($value - $mean)}]
        set window_sum [expr {$window_sum + $w}]
        set square_sum [expr {$square_sum + $w * $w}]
        incr index
    }
    lassign [model::fft $re [lrepeat $n 0.0]] re im
    set amplitudes {}
    set powers {}
    for {set k 0} {$k < $n / 2} {incr k} {
        set magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]
        lappend amplitudes [expr {($k ? 2.0 : 1.0) * $magnitude / $window_sum}]
        lappend powers [expr {($k ? 2.0 : 1.0) * $magnitude ** 2 / ($n * $square_sum)}]
    }
    return [dict create amplitude $amplitudes power $powers]
}

# Magnitude of the closed loop H = G / (1 + G) at frequency, with G of
# model::open_loop. H carries a time error at the reference to the same
# time error at the output.
proc model::closed_loop {icp r1 c1 c2 kvco ratio f_ref frequency} {
    set gain [expr {$icp * $kvco / ($ratio * ($c1 + $c2))}]
    set zero [expr {$r1 * $c1}]
    set pole [expr {$r1 * $c1 * $c2 / ($c1 + $c2)}]
    set omega [expr {2 * acos(-1) * $frequency}]
    if {$omega <= 0} {
        return 1.0
    }
    set denominator [expr {1 + ($omega * $pole) ** 2}]
    set a [expr {(1 + $omega ** 2 * $zero * $pole) / $denominator}]
    set b [expr {$omega * ($zero - $pole) / $denominator}]
    set phi [expr {0.5 * $omega / $f_ref}]
    set scale [expr {-$gain / $omega ** 2}]
    set g_re [expr {$scale * ($a * cos($phi) + $b * sin($phi))}]
    set g_im [expr {$scale * ($b * cos($phi) - $a * sin($phi))}]
    return [expr {hypot($g_re, $g_im) / hypot(1 + $g_re, $g_im)}]
}

# Spur and deterministic jitter at the lane clock from a time error
# sequence at the reference, one value a cycle. transfer is a command
# prefix that gives the loop's magnitude at a frequency, or {} for none
# (a sequence already at the output). The spur is the largest tone from
# low to f_ref / 2, 20 log10(beta / 2) with beta = 2 pi f_lane A, and the
# jitter the rms from low to min(high, f_ref / 2). Returns a dict of
# spur_dbc, spur_hz and jitter_s.
proc model::lane_figures {errors f_ref f_lane transfer {low 10e3} {high 100e6}} {
    model::check_positive {f_ref f_lane} [list $f_ref $f_lane]
    set figures [model::spectrum $errors]
    set n [llength $errors]
    set top [expr {min($high, 0.5 * $f_ref)}]
    set pi [expr {acos(-1)}]
    set worst -1.0
    set worst_hz 0
    set square 0.0
    set k 0
    foreach amplitude [dict get $figures amplitude] power [dict get $figures power] {
        set frequency [expr {$k * $f_ref / $n}]
        incr k
        if {$frequency < $low} {
            continue
        }
        set magnitude [expr {[llength $transfer] ? [{*}$transfer $frequency] : 1.0}]
        if {$frequency <= $top} {
            set square [expr {$square + $power * $magnitude ** 2}]
        }
        if {$amplitude * $magnitude > $worst} {
            set worst [expr {$amplitude * $magnitude}]
            set worst_hz $frequency
        }
    }
    if {$worst < 1e-18} {
        error "model: the sequence holds no tone"
    }
    return [dict create spur_dbc [expr {20 * log10($pi * $f_lane * $worst)}] spur_hz $worst_hz \
        jitter_s [expr {sqrt($square)}]]
}

# Lane timing of a transient run: the DTC error less the PFD error (refd
# less fb) of each cycle. The accumulator's cycle of the first PFD cycle
# is the shift, from 0 to most, that leaves the smoothest result (least
# sum of squared differences between cycles), because only the loop's
# low-pass remains there. Returns the shift and the deviations.
proc model::lane_deviation {dtc_errors pfd_errors most} {
    set count [llength $pfd_errors]
    if {$count < 16} {
        error "model: $count PFD cycles are too few"
    }
    if {[llength $dtc_errors] < $count + $most} {
        error "model: [llength $dtc_errors] DTC cycles do not cover $count cycles and $most of shift"
    }
    foreach value $pfd_errors {
        if {![model::is_number $value]} {
            error "model: PFD error '$value' is not a number"
        }
    }
    set best ""
    for {set shift 0} {$shift <= $most} {incr shift} {
        set deviations [lmap a [lrange $dtc_errors $shift [expr {$shift + $count - 1}]] b $pfd_errors {expr {$a - $b}}]
        set roughness 0.0
        foreach x [lrange $deviations 0 end-1] y [lrange $deviations 1 end] {
            set roughness [expr {$roughness + ($y - $x) ** 2}]
        }
        if {$best eq "" || $roughness < $least} {
            set best $shift
            set least $roughness
            set kept $deviations
        }
    }
    return [list $best $kept]
}

# ---------------------------------------------------------------- calibration trace

# Trace lines of the whole logic's d_cosim image as {time state locked
# status gain ratio trim vco ilfd}, time in s. A trace line that does not
# parse fails, and so does a log without one.
proc model::read_trace {log} {
    if {![file exists $log]} {
        error "model: no log at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set rows {}
    set pattern {^synth_ctrl_full_cosim: (\d+) ps state (\d+) locked ([01]) status ([0-9a-fA-F]+) gain (\d+) ratio (\d+) trim (\d+) vco (\d+) ilfd (\d+)$}
    # ngspice's progress report ends in a carriage return, so a trace line
    # can follow it on the same line.
    foreach line [split $text "\r\n"] {
        set start [string first "synth_ctrl_full_cosim: " $line]
        if {$start < 0} {
            continue
        }
        set line [string trim [string range $line $start end]]
        if {![string match "synth_ctrl_full_cosim: * ps state *" $line]} {
            continue
        }
        if {![regexp $pattern $line -> time state locked status gain ratio trim vco ilfd]} {
            error "model: trace line '$line' does not parse (see $log)"
        }
        lappend rows [list [expr {$time * 1e-12}] $state $locked [expr {"0x$status"}] $gain $ratio $trim $vco $ilfd]
    }
    if {![llength $rows]} {
        error "model: $log holds no trace of the logic"
    }
    return $rows
}

# Converged calibration from trace rows after from (s) of a run that ends
# at stop (s): the final gain and ratio are the means over the last quarter
# of the rows, and the run has converged from the first row after which
# every row lies within gain_tolerance and ratio_tolerance LSB of them with
# the trim within one code of its final one, because the trim loop takes a
# step that reverses the one before as settled and so may dither between
# two codes. The loop must stay locked (state 4) throughout, and the
# run must go on for hold (s) after convergence, one trim window of 1024
# cycles by default, so that the trim has been judged once more. Returns a
# dict of gain, ratio, trim, status, time (s) and rows.
proc model::convergence {rows from stop {hold 8.192e-6} {gain_tolerance 12} {ratio_tolerance 64}} {
    set kept {}
    foreach row $rows {
        if {[llength $row] != 9} {
            error "model: trace row '$row' is not a trace row"
        }
        if {[lindex $row 0] >= $from} {
            lappend kept $row
        }
    }
    set count [llength $kept]
    if {$count < 8} {
        error "model: $count trace rows after lock are too few to judge convergence"
    }
    foreach row $kept {
        if {[lindex $row 1] != 4 || [lindex $row 2] != 1} {
            error [format "model: the loop left lock at %.3f us (state %d)" [expr {[lindex $row 0] * 1e6}] [lindex $row 1]]
        }
    }
    set tail [lrange $kept [expr {$count - $count / 4}] end]
    set gain [expr {[tcl::mathop::+ {*}[lmap row $tail {lindex $row 4}]] / double([llength $tail])}]
    set ratio [expr {[tcl::mathop::+ {*}[lmap row $tail {lindex $row 5}]] / double([llength $tail])}]
    set trim [lindex $kept end 6]
    set converged ""
    set index 0
    foreach row $kept {
        if {abs([lindex $row 4] - $gain) > $gain_tolerance || abs([lindex $row 5] - $ratio) > $ratio_tolerance
                || abs([lindex $row 6] - $trim) > 1} {
            set converged ""
        } elseif {$converged eq ""} {
            set converged $index
        }
        incr index
    }
    if {$converged eq "" || [lindex $kept $converged 0] > $stop - $hold} {
        error [format "model: gain, ratio and trim have not converged %.3f us before the end of the run" \
            [expr {$hold * 1e6}]]
    }
    return [dict create gain $gain ratio $ratio trim $trim status [lindex $kept end 3] \
        time [lindex $kept $converged 0] rows $count]
}

# ---------------------------------------------------------------- whole logic

# Register lines that bring the whole logic up on a manual band with the
# given word, gain, ratio and trim, calibration enabled, and force lock
# wait cycles after the start.
proc model::calibration_registers {word band gain ratio trim wait} {
    foreach name {word band gain ratio trim wait} {
        if {![string is integer -strict [set $name]] || [set $name] < 0} {
            error "model: the registers need a nonnegative integer $name, not '[set $name]'"
        }
    }
    return [list \
        [format "0 %04X" [expr {$word & 0xFFFF}]] \
        [format "1 %04X" [expr {$word >> 16}]] \
        [format "4 %04X" $band] \
        [format "7 %04X" $gain] \
        [format "8 %04X" $ratio] \
        [format "9 %04X" $trim] \
        "2 000F" \
        "wait $wait" \
        lock]
}

# Runs the loop with the whole logic for a count of reference cycles and
# returns a dict of the trace rows, the PFD cycles ({time error}, time from
# the run's start) and the CPU seconds. The log must show the register
# writes taken.
proc model::full_run {directory settings cycles} {
    set settings [dict merge [model::loop_defaults] $settings [dict create logic full trace 1]]
    file mkdir $directory
    set period [expr {1.0 / [dict get $settings f_ref]}]
    set delay 5e-9
    set stop [expr {$delay + ($cycles + 1) * $period}]
    set deck [file join $directory full.sp]
    set log [file join $directory full.log]
    model::loop_deck $deck $settings $delay $stop
    set cpu [model::ngspice $deck $log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set writes [llength [lsearch -all -not -regexp [dict get $settings registers] {^wait }]]
    if {![regexp "synth_ctrl_full_cosim: $writes register writes" $text]} {
        error "model: the logic did not take its $writes register writes (see $log)"
    }
    set rows [model::read_trace $log]
    set cycles [model::loop_cycles [file join $directory loop.dat] 0 $stop $period]
    return [dict create rows $rows cycles $cycles cpu $cpu]
}

# Table dict for model::dtc_lookup from the delay dicts of DTC runs, each
# keyed by {coarse fine} code. A code measured in more than one run takes
# the mean. Coarse codes at fine code 0 that no run measured are
# interpolated between their measured neighbours, and codes 0 and 15 must
# be there. The fine points are those measured at coarse code at.
proc model::measured_table {runs at} {
    set sums [dict create]
    foreach run $runs {
        dict for {code delay} $run {
            if {[llength $code] != 2 || ![model::is_number $delay]} {
                error "model: DTC delay '$code $delay' is not a code and a delay"
            }
            dict lappend sums $code $delay
        }
    }
    set measured [dict create]
    dict for {code delays} $sums {
        dict set measured $code [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
    }
    set known {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        if {[dict exists $measured [list $coarse 0]]} {
            lappend known $coarse
        }
    }
    if {[lindex $known 0] != 0 || [lindex $known end] != 15} {
        error "model: the DTC runs must hold coarse codes 0 and 15 at fine code 0"
    }
    set coarse_delays {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        if {[dict exists $measured [list $coarse 0]]} {
            lappend coarse_delays [dict get $measured [list $coarse 0]]
            continue
        }
        foreach c0 [lrange $known 0 end-1] c1 [lrange $known 1 end] {
            if {$c0 < $coarse && $coarse < $c1} {
                set d0 [dict get $measured [list $c0 0]]
                set d1 [dict get $measured [list $c1 0]]
                lappend coarse_delays [expr {$d0 + ($d1 - $d0) * ($coarse - $c0) / double($c1 - $c0)}]
            }
        }
    }
    set fine {}
    dict for {code delay} $measured {
        if {[lindex $code 0] == $at} {
            lappend fine [list [lindex $code 1] $delay]
        }
    }
    set fine [lsort -integer -index 0 $fine]
    if {[lindex $fine 0 0] != 0 || [lindex $fine end 0] != 63} {
        error "model: the DTC runs must hold fine codes 0 and 63 at coarse code $at"
    }
    return [dict create coarse $coarse_delays fine $fine]
}

# Largest departure of the coarse delays from the line through codes 0
# and 15, sign kept, and the largest step error at a fine boundary (the
# step into codes 16, 32 and 48 less the mean fine step), sign kept.
proc model::table_figures {table} {
    lassign [model::dtc_lookup $table] coarse fine
    set slope [expr {([lindex $coarse 15] - [lindex $coarse 0]) / 15.0}]
    set inl [measure::line_departure $coarse]
    set step [expr {[lindex $fine 63] / 63.0}]
    set carry 0.0
    foreach boundary {16 32 48} {
        set error [expr {[lindex $fine $boundary] - [lindex $fine $boundary-1] - $step}]
        if {abs($error) > abs($carry)} {
            set carry $error
        }
    }
    return [list $inl $carry [expr {[lindex $fine 63] / $slope}]]
}

# Departures of a table's delays from the line of t_coarse and t_fine, both
# counted from code 0: a list of the 16 coarse and a list of the 64 fine
# departures.
proc model::table_departures {table t_coarse t_fine} {
    model::check_positive {t_coarse t_fine} [list $t_coarse $t_fine]
    lassign [model::dtc_lookup $table] coarse fine
    set base [lindex $coarse 0]
    set coarse_departures {}
    set code 0
    foreach delay $coarse {
        lappend coarse_departures [expr {$delay - $base - $code * $t_coarse}]
        incr code
    }
    set fine_departures {}
    set code 0
    foreach delay $fine {
        lappend fine_departures [expr {$delay - $code * $t_fine}]
        incr code
    }
    return [list $coarse_departures $fine_departures]
}

# A table whose delays from code 0 are scaled by scale, as the DTC's steps
# follow its rail.
proc model::scale_table {table scale} {
    model::check_positive {scale} [list $scale]
    lassign [model::dtc_lookup $table] coarse
    set base [lindex $coarse 0]
    set points [lsort -integer -index 0 [dict get $table fine]]
    set fine_base [lindex $points 0 1]
    dict create \
        coarse [lmap delay $coarse {expr {$base + ($delay - $base) * $scale}}] \
        fine [lmap point $points {list [lindex $point 0] [expr {$fine_base + ([lindex $point 1] - $fine_base) * $scale}]}]
}

# Code {cc cf} that the DTC applied at each refd edge: the levels of the
# code lines (bits, cc0 to cc3 then cf0 to cf5, sampled at times) guard
# before the last reference edge ahead of that refd edge, because the code
# latched after one edge serves the next.
proc model::applied_codes {times bits ref_edges refd_edges level {guard 0.2e-9}} {
    if {[llength $bits] != 10} {
        error "model: [llength $bits] code lines, not 10"
    }
    foreach values $bits {
        if {[llength $values] != [llength $times]} {
            error "model: a code line holds [llength $values] samples for [llength $times] times"
        }
    }
    set result {}
    foreach edge $refd_edges {
        set reference ""
        foreach candidate $ref_edges {
            if {$candidate >= $edge} {
                break
            }
            set reference $candidate
        }
        if {$reference eq ""} {
            error "model: no reference edge before the refd edge at $edge"
        }
        set index [model::last_sample $times [expr {$reference - $guard}]]
        set coarse 0
        set fine 0
        foreach values $bits weight {1 2 4 8 1 2 4 8 16 32} part {c c c c f f f f f f} {
            set value [lindex $values $index]
            if {![string is double -strict $value]} {
                error "model: code level '$value' is not a number"
            }
            if {$value > $level} {
                incr [expr {$part eq "c" ? "coarse" : "fine"}] $weight
            }
        }
        lappend result [list $coarse $fine]
    }
    return $result
}

# Index of the last of the ascending times at or before time.
proc model::last_sample {times time} {
    if {![llength $times] || [lindex $times 0] > $time} {
        error "model: no sample at or before $time"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}
