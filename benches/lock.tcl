# ----------------------------------------------------------------------------
# lock.tcl   whole transistor loop settling from a preset
# ----------------------------------------------------------------------------
#
# Under signoff: a command bench with every block as its cell. By hand:
#   tclsh benches/lock.tcl -dir DIR -header FILE -netlist FILE ?option value ...?
# where -model BLOCK=SUBCKT puts a behavioural block in place (repeatable).
# Under signoff sim, --at settle_ns=N and --at step_ps=N set the run length
# after the close and the time step.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib loop.tcl]
source [file join $root lib lock.tcl]
source [file join $root lib model.tcl]
source [file join $root assembly assemble.tcl]

# ---------------------------------------------------------------- settings
set options [dict create \
    -dir       [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}] \
    -header    [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}] \
    -netlist   [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}] \
    -vdd       [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}] \
    -settle_ns [expr {[info exists env(SIGNOFF_SETTLE_NS)] ? $env(SIGNOFF_SETTLE_NS) : 450}] \
    -step_ps   [expr {[info exists env(SIGNOFF_STEP_PS)] ? $env(SIGNOFF_STEP_PS) : 5}] \
    -error_ps  100 \
    -vco_band  14 \
    -models    {}]
if {[catch {lock::parse_options lock $options $argv} options]} {
    puts stderr $options
    exit 2
}
set directory [dict get $options -dir]
file mkdir $directory
set vdd       [dict get $options -vdd]
set step      [expr {[dict get $options -step_ps] * 1e-12}]
set settle    [expr {[dict get $options -settle_ns] * 1e-9}]
set error     [expr {[dict get $options -error_ps] * 1e-12}]

# ---------------------------------------------------------------- run plan
set f_ref      125e6
set t_ref      [expr {1.0 / $f_ref}]
set vddt       1.0
set stop       100.2e-9
set end        [expr {$stop + 16e-9 + $settle}]
set tolerance  10e-12
set vco_band   [dict get $options -vco_band]
source [file join $root lib ilfd_map.tcl]
set ilfd_band  [ilfd_map::code $vco_band]

# ---------------------------------------------------------------- helpers
proc run_ngspice {deck log} {
    global cpu
    set cpu [expr {$cpu + [lock::ngspice $deck $log]}]
}

proc osdi_lines {} {
    global root options
    if {![llength [dict get $options -models]]} {
        return ""
    }
    set lines ".control\n"
    foreach path [glob -nocomplain [file join $root build osdi *.osdi]] {
        append lines "pre_osdi $path\n"
    }
    append lines ".endc\n"
    return $lines
}

set cpu 0.0

# ---------------------------------------------------------------- top level
foreach model [dict get $options -models] {
    lassign [split $model =] block cell
    set assembly::models($block) $cell
}
if {[catch {
    source [file join $root assembly bias_map.tcl]
    assembly::build $bias_map
    assembly::write [file join $directory synth.sp]
    assembly::kit_cells [file join $directory kit_cells.sp] [dict get $options -netlist]
} message]} {
    puts stderr "lock: assembly failed: $message"
    exit 1
}

# ---------------------------------------------------------------- DTC steps
# The preset gain and ratio and the model's table come from a run of the
# DTC alone on a stiff rail.
source [file join $root benches lock_dtc.tcl]
if {[catch {lock_dtc::measure $directory} steps]} {
    puts stderr "lock: DTC steps: $steps"
    exit 1
}
dict with steps {}

# ---------------------------------------------------------------- main deck
# make lock-half-step repeats the run at 2.5 ps to check the figures.
set deck [file join $directory lock.sp]
set includes {}
foreach model [dict get $options -models] {
    lassign [split $model =] block cell
    lappend includes [file join $root models $cell.sp]
}
lock::write_run [dict create \
    title         "lock bench, whole loop" \
    deck          $deck \
    directory     $directory \
    root          $root \
    osdi          [osdi_lines] \
    header        [dict get $options -header] \
    netlist       [dict get $options -netlist] \
    kit_cells     [file join $directory kit_cells.sp] \
    synth         [file join $directory synth.sp] \
    includes      $includes \
    vdd           $vdd \
    vddt          $vddt \
    f_ref         $f_ref \
    vco_band      $vco_band \
    ilfd_band     $ilfd_band \
    step          $step \
    stop          $stop \
    end           $end \
    error         $error \
    t_coarse      $t_coarse \
    t_fine        $t_fine \
    coarse_per_volt $coarse_per_volt \
    open_vectors  {v(ref) v(xsynth.refd) v(fb) v(xsynth.ip) v(xsynth.in) v(xsynth.vddt) v(xsynth.vtune)} \
    closed_vectors {v(ref) v(xsynth.refd) v(fb) v(xsynth.vtune) i(vsupply) v(xsynth.vddt) v(xsynth.xlpf.zero)}]

if {[catch {run_ngspice $deck [file join $directory lock.log]} message]} {
    puts stderr "lock: $message"
    exit 1
}

# ---------------------------------------------------------------- figures
if {[catch {
    set run [lock::read_run $directory [file join $directory lock.log]]
    foreach name {release word gain ratio table} {
        set $name [dict get $run $name]
    }
    set times [dict get $table time]
    set errors [lock::closed_cycles $table $vddt $release $t_ref]

    # intended start: refd behind fb by the preset error
    set start [expr {-[lindex $errors 0 1]}]
    set worst [loop::worst_last $errors 32]
    set drift [lock::drift $errors 32]

    set energy 0.0
    set span 0.0
    set current [dict get $table i(vsupply)]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] \
            i1 [lrange $current 1 end] {
        if {$t0 >= $release} {
            set energy [expr {$energy - 0.5 * ($i0 + $i1) * ($t1 - $t0) * $vdd}]
            set span [expr {$span + $t1 - $t0}]
        }
    }
    set power [expr {$energy / $span}]
} message]} {
    puts stderr "lock: $message"
    exit 1
}

puts [format "start_error_ps = %.3f" [expr {$start * 1e12}]]
puts [format "lock_err_ps = %.3f" [expr {abs($worst) * 1e12}]]
puts [format "drift_ps = %.3f" [expr {$drift * 1e12}]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "cycles = %d" [llength $errors]]
set channel [open [file join $directory cycles.txt] w]
foreach cycle $errors {
    puts $channel [format "%.3f %.3f" [expr {([lindex $cycle 0] - $release) * 1e9}] \
        [expr {-[lindex $cycle 1] * 1e12}]]
}
close $channel

# ---------------------------------------------------------------- model comparison
# The fitted model runs from the measured start error with the run's word,
# gain and ratio, the DTC table scaled to the loop's rail as the placement
# scaled the gain, and the VCO gain, pump and filter characterised here at
# the corner.
set transistor {}
foreach cycle $errors {
    lappend transistor [list [expr {[lindex $cycle 0] - $release}] [expr {-[lindex $cycle 1]}]]
}
if {[catch {
    set scale [dict get $run scale]
    set dtc_table [model::scale_table [model::measured_table [list $delays] 7] $scale]
    set settings [dict create vdd $vdd vddt $vddt f_ref $f_ref word $word gain $gain ratio $ratio \
        t_coarse [expr {$t_coarse * $scale}] t_fine [expr {$t_fine * $scale}] table $dtc_table]
    set comparison [model::lock_comparison [file join $directory model] [dict get $options -header] \
        [dict get $options -netlist] $vdd $vco_band $settings $transistor]
    set cpu [expr {$cpu + [dict get $comparison cpu]}]
    set channel [open [file join $directory model_cycles.txt] w]
    foreach cycle [dict get $comparison cycles] {
        puts $channel [format "%.3f %.3f" [expr {[lindex $cycle 0] * 1e9}] [expr {[lindex $cycle 1] * 1e12}]]
    }
    close $channel
} message]} {
    puts [format "cpu_s = %.0f" $cpu]
    puts stderr "lock: model comparison: $message"
    exit 1
}
set fitted [dict get $comparison fitted]
puts [format "step_error_pct = %.2f" [dict get $comparison step_error_pct]]
puts [format "dtc_coarse_ps = %.3f" [expr {$t_coarse * 1e12}]]
puts [format "dtc_rail_scale = %.5f" $scale]
puts [format "gain = %d" $gain]
puts [format "ratio = %d" $ratio]
puts [format "model_start_error_ps = %.3f" [expr {[dict get $comparison start] * 1e12}]]
puts [format "model_kvco_mhz_v = %.2f" [expr {[dict get $fitted kvco] / 1e6}]]
puts [format "model_icp_ua = %.2f" [expr {[dict get $fitted icp] * 1e6}]]
puts [format "model_balance_ps = %.2f" [expr {[dict get $fitted offset] * 1e12}]]
puts [format "cpu_s = %.0f" $cpu]

if {[catch {lock::check_start $start $error $tolerance} message]} {
    puts stderr "lock: $message"
    exit 1
}
