# ----------------------------------------------------------------------------
# cycles.tcl   ten reference cycles of the whole transistor loop
# ----------------------------------------------------------------------------
#
# Under signoff: a command bench with every block as its cell. By hand:
#   tclsh benches/cycles.tcl -dir DIR -header FILE -netlist FILE ?option value ...?
# At typical the loop runs twice, with the ILFD started in two lock states.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib loop.tcl]
source [file join $root lib lock.tcl]
source [file join $root lib model.tcl]
source [file join $root assembly assemble.tcl]

# The second run at typical goes through this script in a process of its
# own, so that both transients run at once.
if {[lindex $argv 0] eq "-transient"} {
    lassign $argv - deck log
    if {[catch {lock::ngspice $deck $log} cpu]} {
        puts stderr $cpu
        exit 1
    }
    puts $cpu
    exit 0
}

# ---------------------------------------------------------------- settings
set options [dict create \
    -dir      [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}] \
    -header   [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}] \
    -netlist  [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}] \
    -vdd      [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}] \
    -corner   [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "typ"}] \
    -step_ps  [expr {[info exists env(SIGNOFF_STEP_PS)] ? $env(SIGNOFF_STEP_PS) : 5}] \
    -error_ps 100 \
    -vco_band "" \
    -cycles   10]
if {[catch {lock::parse_options cycles $options $argv} options]} {
    puts stderr $options
    exit 2
}
dict set options -models {}
set directory [dict get $options -dir]
file mkdir $directory
set vdd    [dict get $options -vdd]
set step   [expr {[dict get $options -step_ps] * 1e-12}]
set error  [expr {[dict get $options -error_ps] * 1e-12}]
set cycles [dict get $options -cycles]

# ---------------------------------------------------------------- run plan
# Run b starts the ILFD with its outputs swapped, half an ILFD period away,
# which leaves it in another of its three lock states. The open loop runs
# to 100.2 ns at every corner, because the timing regulator takes about
# 60 ns to settle once the DTC, DMD and phase detector start switching, and
# the DTC's code-0 delay moves with it (4.5 ps per mV of vddt at typical).
set f_ref      125e6
set t_ref      [expr {1.0 / $f_ref}]
set vddt       1.0
set stop       100.2e-9
set finish     [expr {($cycles + 1) * $t_ref + 1e-9}]
set end        [expr {$stop + 120e-9 + $finish}]
set tolerance  10e-12

# A cycle whose error lies within this of the pump's balance counts as a
# sign error, because its sign cannot be judged.
set sign_band  2e-12
set target     [expr {6 * (4 + 0.712) * $f_ref}]
set starts     [dict create a {1.25 1.15} b {1.15 1.25}]
set runs       [expr {[dict get $options -corner] eq "typ" ? {a b} : {a}}]

# At slow the whole loop's operating point fails (gmin and source stepping
# both fail, and the phase detector's latches run away) on band 7 and, with
# the ILFD's outputs set, on band 14. It converges on band 14 with a 1 TOhm
# shunt on every node, so the operating point is found there and the run's
# bands are switched in 0.1 ns into the open loop.
set solver     ".options method=trap klu reltol=1e-2 rshunt=1e12"
set start_band 14

# ---------------------------------------------------------------- helpers
# benches/lock_dtc.tcl calls these two.
proc run_ngspice {deck log} {
    global cpu
    set cpu [expr {$cpu + [lock::ngspice $deck $log]}]
}

proc osdi_lines {} {
    return ""
}

proc fail {message} {
    global cpu
    puts [format "cpu_s = %.0f" $cpu]
    puts stderr "cycles: $message"
    exit 1
}

set cpu 0.0

# ---------------------------------------------------------------- top level
# The pump's output reaches vtune through a zero-volt source, whose current
# is the pump's charge into the filter.
if {[catch {
    source [file join $root assembly bias_map.tcl]
    assembly::build $bias_map
    assembly::block xcp cp {vdd vdd vss vss vbg vbg up up upb upb dn dn dnb dnb vtune pump_out}
    lappend assembly::lines "Vpump             pump_out     vtune  0"
    assembly::write [file join $directory synth.sp]
    assembly::kit_cells [file join $directory kit_cells.sp] [dict get $options -netlist]
} message]} {
    fail "assembly failed: $message"
}

# ---------------------------------------------------------------- band
# The band search would land on the band whose mid-rail frequency lies
# nearest the middle of the range, which the line through two bands gives.
source [file join $root lib ilfd_map.tcl]
set vco_band [dict get $options -vco_band]
if {$vco_band eq ""} {
    set probes {8 24}
    set points [lmap band $probes {list $band [expr {0.5 * $vdd}]}]
    file mkdir [file join $directory band]
    if {[catch {
        lassign [model::vco_frequencies [file join $directory band] vco [dict get $options -header] \
            [dict get $options -netlist] $vdd $points] frequencies band_cpu
        set vco_band [lock::nearest_band $probes $frequencies $target]
    } message]} {
        fail "band: $message"
    }
    set cpu [expr {$cpu + $band_cpu}]
    foreach band $probes frequency $frequencies {
        puts [format "band_%d_ghz = %.4f" $band [expr {$frequency / 1e9}]]
    }
}
set ilfd_band [ilfd_map::code $vco_band]
puts "vco_band = $vco_band"
puts "ilfd_band = $ilfd_band"

# ---------------------------------------------------------------- DTC steps
source [file join $root benches lock_dtc.tcl]
if {[catch {lock_dtc::measure $directory} steps]} {
    fail "DTC steps: $steps"
}
set t_coarse [dict get $steps t_coarse]
set t_fine [dict get $steps t_fine]
set dtc_table [model::measured_table [list [dict get $steps delays]] 7]

# ---------------------------------------------------------------- decks
set open_vectors {v(ref) v(xsynth.refd) v(fb) v(xsynth.ip) v(xsynth.in) v(xsynth.vddt) v(xsynth.vtune)
    v(xsynth.vco_p) v(xsynth.vco_n) v(xsynth.ilfd_p) v(xsynth.ilfd_n)}
set code_lines {cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5}
set closed_vectors [concat {v(ref) v(xsynth.refd) v(fb) v(xsynth.ip) v(xsynth.in) v(mc) i(v.xsynth.vpump)
    i(vsupply) v(vdd) v(xsynth.vtune) v(xsynth.vddt)} [lmap line $code_lines {string cat v( $line )}]]
foreach name $runs {
    set folder [file join $directory run_$name]
    file mkdir $folder
    lock::write_run [dict create \
        title          "cycles bench, whole loop, run $name" \
        deck           [file join $folder cycles.sp] \
        directory      $folder \
        root           $root \
        header         [dict get $options -header] \
        netlist        [dict get $options -netlist] \
        kit_cells      [file join $directory kit_cells.sp] \
        synth          [file join $directory synth.sp] \
        vdd            $vdd \
        vddt           $vddt \
        f_ref          $f_ref \
        vco_band       $vco_band \
        ilfd_band      $ilfd_band \
        ilfd_ic        [dict get $starts $name] \
        step           $step \
        stop           $stop \
        end            $end \
        error          $error \
        t_coarse       $t_coarse \
        t_fine         $t_fine \
        coarse_per_volt [dict get $steps coarse_per_volt] \
        open_vectors   $open_vectors \
        closed_vectors $closed_vectors \
        solver         $solver \
        start_bands    [list $start_band [ilfd_map::code $start_band]] \
        finish         $finish]
}

# ---------------------------------------------------------------- transients
set children {}
foreach name [lrange $runs 1 end] {
    set folder [file join $directory run_$name]
    lappend children $name [open |[list tclsh [info script] -transient [file join $folder cycles.sp] \
        [file join $folder cycles.log] 2>@1] r]
}
set folder [file join $directory run_[lindex $runs 0]]
set status [catch {run_ngspice [file join $folder cycles.sp] [file join $folder cycles.log]} message]
foreach {name channel} $children {
    set output [read $channel]
    if {[catch {close $channel} reason]} {
        set status 1
        set message "run $name: [string trim $output] $reason"
    } else {
        set cpu [expr {$cpu + [string trim $output]}]
    }
}
if {$status} {
    fail $message
}

# ---------------------------------------------------------------- figures
set results [dict create]
foreach name $runs {
    set folder [file join $directory run_$name]
    if {[catch {
        set run [lock::read_run $folder [file join $folder cycles.log]]
        set release [dict get $run release]
        set table [dict get $run table]
        set times [dict get $table time]

        # lock state of the ILFD over the open loop's last 16 ns
        set open [measure::read_table [file join $folder open.dat]]
        set edges {}
        foreach pair {{vco_p vco_n} {ilfd_p ilfd_n}} {
            lassign $pair p n
            set difference [lmap a [dict get $open v(xsynth.$p)] b [dict get $open v(xsynth.$n)] {expr {$a - $b}}]
            lappend edges [measure::crossings [dict get $open time] $difference 0 rise]
        }
        set state [lock::ilfd_phase {*}$edges [expr {$stop - 16e-9}]]
        set vco_edges [lindex $edges 0]

        # errors of the cycles and the refd edge after the last one
        set errors [lock::closed_cycles $table $vddt $release $t_ref [expr {$cycles + 1}]]
        set judged [lrange $errors 0 end-1]
        set fb_edges [lmap cycle $errors {expr {[lindex $cycle 0] + [lindex $cycle 1]}}]
        set clock [lmap a [dict get $table v(xsynth.ip)] b [dict get $table v(xsynth.in)] {expr {$a - $b}}]
        set counted [lock::count_errors [measure::crossings $times $clock 0 rise] $fb_edges $times \
            [dict get $table v(mc)] [expr {0.3 * $vddt}] [expr {0.7 * $vddt}]]
        set charges [lock::cycle_charges $times [dict get $table i(v.xsynth.vpump)] $judged $t_ref]
        set power [lock::mean_power $times [dict get $table v(vdd)] [dict get $table i(vsupply)] \
            [lindex $errors 0 0] [lindex $errors end 0]]

        # codes that the logic applied to each cycle
        set applied [model::applied_codes $times [lmap line $code_lines {dict get $table v($line)}] \
            [measure::crossings $times [dict get $table v(ref)] [expr {0.5 * $vddt}] rise] \
            [lmap cycle $judged {lindex $cycle 0}] [expr {0.5 * $vddt}]]

        # The model runs from this run's own start error and settings, with
        # the DTC table scaled to the loop's rail as the placement scaled
        # the gain.
        set scale [dict get $run scale]
        set transistor [lmap cycle $errors {list [expr {[lindex $cycle 0] - $release}] [expr {-[lindex $cycle 1]}]}]
        set settings [dict create vdd $vdd vddt $vddt f_ref $f_ref word [dict get $run word] \
            gain [dict get $run gain] ratio [dict get $run ratio] \
            t_coarse [expr {$t_coarse * $scale}] t_fine [expr {$t_fine * $scale}] \
            table [model::scale_table $dtc_table $scale] codes 1]
        set comparison [model::lock_comparison [file join $folder model] [dict get $options -header] \
            [dict get $options -netlist] $vdd $vco_band $settings $transistor]
        set model_codes [lrange [dict get $comparison codes] 0 [llength $judged]-1]
        set differences [llength [lsearch -all -exact -not [lmap a $applied b $model_codes {expr {$a eq $b}}] 1]]
        set cpu [expr {$cpu + [dict get $comparison cpu]}]
        set balance [dict get $comparison fitted offset]
        set signs [lock::judge_signs $judged $charges $balance $sign_band]
    } message]} {
        fail "run $name: $message"
    }
    dict set results $name [dict create \
        start      [expr {-[lindex $errors 0 1]}] \
        state      $state \
        vco_edges  $vco_edges \
        counted    $counted \
        signs      $signs \
        power      $power \
        scale      $scale \
        codes      $applied \
        model_codes $model_codes \
        differences $differences \
        comparison $comparison]

    set channel [open [file join $folder cycles.txt] w]
    puts $channel "# cycle  time_ns  error_ps  count  modulus  charge_fc  sign  cc  cf  model_error_ps  model_cc  model_cf"
    set index 0
    foreach cycle $judged count [dict get $counted counts] modulus [dict get $counted moduli] \
            charge $charges sign [dict get $signs signs] code $applied model_code $model_codes \
            model [lrange [dict get $comparison cycles] 0 [llength $judged]-1] {
        puts $channel [format "%7d  %7.3f  %8.3f  %5d  %7d  %9.3f  %4d  %2d  %2d  %14.3f  %8d  %8d" $index \
            [expr {([lindex $cycle 0] - $release) * 1e9}] [expr {-[lindex $cycle 1] * 1e12}] \
            $count $modulus [expr {$charge * 1e15}] $sign {*}$code [expr {[lindex $model 1] * 1e12}] \
            {*}$model_code]
        incr index
    }
    close $channel
}

# ---------------------------------------------------------------- both runs
foreach name $runs {
    set result [dict get $results $name]
    puts [format "start_error_%s_ps = %.3f" $name [expr {[dict get $result start] * 1e12}]]
    puts [format "ilfd_phase_%s = %.3f" $name [dict get $result state phase]]
    puts [format "count_errors_%s = %d" $name [llength [dict get $result counted errors]]]
    puts [format "sign_errors_%s = %d" $name [llength [dict get $result signs wrong]]]
    puts [format "step_error_%s_pct = %.2f" $name [dict get $result comparison step_error_pct]]
    puts [format "code_differences_%s = %d" $name [dict get $result differences]]
    puts [format "dtc_rail_scale_%s = %.5f" $name [dict get $result scale]]
    puts [format "power_%s_mw = %.3f" $name [expr {[dict get $result power] * 1e3}]]
}

# Both runs count the VCO's edges from one start, so their last VCO edges
# before the stop must coincide for the ILFD phases to compare.
if {[llength $runs] == 2} {
    lassign [dict values $results] first second
    set last [lindex [dict get $first vco_edges] end]
    set offset [expr {[loop::nearest [dict get $second vco_edges] $last] - $last}]
    puts [format "vco_offset_ps = %.3f" [expr {$offset * 1e12}]]
}

# The worse of the runs gives each figure.
set worst [dict create count_errors 0 sign_errors 0 step_error_pct 0.0 power_mw 0.0 code_differences 0]
dict for {name result} $results {
    foreach {figure value} [list \
            count_errors [llength [dict get $result counted errors]] \
            sign_errors [llength [dict get $result signs wrong]] \
            step_error_pct [dict get $result comparison step_error_pct] \
            power_mw [expr {[dict get $result power] * 1e3}] \
            code_differences [dict get $result differences]] {
        dict set worst $figure [expr {max([dict get $worst $figure], $value)}]
    }
}
set fitted [dict get $results [lindex $runs 0] comparison fitted]
puts [format "count_errors = %d" [dict get $worst count_errors]]
puts [format "sign_errors = %d" [dict get $worst sign_errors]]
puts [format "step_error_pct = %.2f" [dict get $worst step_error_pct]]
puts [format "power_mw = %.3f" [dict get $worst power_mw]]
puts [format "code_differences = %d" [dict get $worst code_differences]]
puts [format "dtc_coarse_ps = %.3f" [expr {$t_coarse * 1e12}]]
puts [format "dtc_coarse_inl_ps = %.3f" [expr {[lindex [model::table_figures $dtc_table] 0] * 1e12}]]
puts [format "model_kvco_mhz_v = %.2f" [expr {[dict get $fitted kvco] / 1e6}]]
puts [format "model_icp_ua = %.2f" [expr {[dict get $fitted icp] * 1e6}]]
puts [format "model_balance_ps = %.2f" [expr {[dict get $fitted offset] * 1e12}]]
puts [format "cpu_s = %.0f" $cpu]

# ---------------------------------------------------------------- start checks
# Every run must start from the intended error. At typical both runs must
# start within the tolerance of each other, correct with the same sign on
# every cycle, and hold the ILFD in two lock states.
set faults {}
dict for {name result} $results {
    if {[catch {lock::check_start [dict get $result start] $error $tolerance} message]} {
        lappend faults "run $name: $message"
    }
}
if {[llength $runs] == 2} {
    lassign [dict values $results] first second
    set apart [expr {abs([dict get $first start] - [dict get $second start])}]
    if {$apart > $tolerance} {
        lappend faults [format "the runs start %.1f ps apart" [expr {$apart * 1e12}]]
    }
    set differ [lock::same_signs [dict get $first signs signs] [dict get $second signs signs]]
    if {[llength $differ]} {
        lappend faults "the runs correct with other signs at cycles [join $differ {, }]"
    }
    set distance [lock::phase_distance [dict get $first state phase] [dict get $second state phase]]
    set vco_period [expr {1.0 / [measure::frequency [lrange [dict get $first vco_edges] end-30 end]]}]
    if {abs($offset) > 0.25 * $vco_period} {
        lappend faults [format "the runs' VCOs run %.1f ps apart, so their ILFD phases do not compare" \
            [expr {$offset * 1e12}]]
    }
    if {$distance < 0.5} {
        lappend faults [format "both runs hold the ILFD in one lock state (%.2f VCO periods apart)" $distance]
    }
}
if {[llength $faults]} {
    foreach fault $faults {
        puts stderr "cycles: $fault"
    }
    exit 1
}
