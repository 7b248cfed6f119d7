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
foreach {name value} $argv {
    if {$name eq "-model"} {
        dict lappend options -models $value
    } elseif {[dict exists $options $name]} {
        dict set options $name $value
    } else {
        puts stderr "lock: unknown option $name"
        exit 2
    }
}
foreach name {-dir -header -netlist} {
    if {[dict get $options $name] eq ""} {
        puts stderr "lock: $name is not given and signoff has not set it"
        exit 2
    }
}
set directory [file normalize [dict get $options -dir]]
foreach name {-header -netlist} {
    dict set options $name [file normalize [dict get $options $name]]
}
file mkdir $directory
set vdd       [dict get $options -vdd]
set step      [expr {[dict get $options -step_ps] * 1e-12}]
set settle    [expr {[dict get $options -settle_ns] * 1e-9}]
set error     [expr {[dict get $options -error_ps] * 1e-12}]

# ---------------------------------------------------------------- run plan
set f_ref      125e6
set t_ref      [expr {1.0 / $f_ref}]
set vddt       1.0
set stop       44.2e-9
set end        [expr {$stop + 16e-9 + $settle}]
set tolerance  10e-12
set vco_band   [dict get $options -vco_band]
source [file join $root lib ilfd_map.tcl]
set ilfd_band  [ilfd_map::code $vco_band]

# ---------------------------------------------------------------- helpers
proc bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Runs a deck in its own folder beside the kit's .spiceinit.
proc run_ngspice {deck log} {
    global cpu env
    set env(PDK) ihp-sg13g2
    set folder [file dirname $deck]
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set timing $log.time
    set here [pwd]
    cd $folder
    set status [catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {[catch {
        set channel [open $timing r]
        lassign [regexp -all -inline {[0-9.]+} [read $channel]] user system
        close $channel
        set cpu [expr {$cpu + $user + $system}]
    }]} {
        error "ngspice: no CPU time was recorded for $deck"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error|simulation aborted|Simulation interrupted} $line]} {
            error "ngspice: $line (see $log)"
        }
    }
    if {$status} {
        error "ngspice: $message (see $log)"
    }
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
# The preset gain and ratio come from a short run of the DTC alone on its
# regulator, at codes along both segments.
source [file join $root benches lock_dtc.tcl]
if {[catch {lock_dtc::measure $directory} steps]} {
    puts stderr "lock: DTC steps: $steps"
    exit 1
}
dict with steps {}

# ---------------------------------------------------------------- main deck
set image [file join $root build rtl synth_ctrl.vvp]
set deck [file join $directory lock.sp]
set channel [open $deck w]
puts $channel "lock bench, whole loop"
puts $channel [osdi_lines]
puts $channel ".include [dict get $options -header]"
puts $channel ".include [dict get $options -netlist]"
puts $channel ".include [file join $directory kit_cells.sp]"
puts $channel ".include [file join $directory synth.sp]"
foreach model [dict get $options -models] {
    lassign [split $model =] block cell
    puts $channel ".include [file join $root models $cell.sp]"
}
puts $channel ".include [file join $root models synth_ctrl_logic.sp]"
puts $channel ".model synth_ctrl_vvp d_cosim simulation=\"ivlng\" delay=300p"
puts $channel "+ sim_args=\[\"$image\" \"+word=10066330\" \"+gain=3840\" \"+ratio=14592\" \"+settings=1\"\]"

puts $channel "\n* ---------------------------------------------------------------- supply"
puts $channel "Vsupply supply 0 $vdd"
puts $channel "Rsupply supply vdd 0.1"

# The reference is a 125 MHz square of 50 ps edges that switches from its old
# phase to a new one at a time set at the stop, where both are low.
set phase_old 0.7e-9
puts $channel "\n* ---------------------------------------------------------------- reference"
puts $channel "Vshift  shift  0 dc $phase_old"
puts $channel "Vswitch switch 0 dc 1"
puts $channel "Bref    ref_source 0 V = $vddt / (1 + exp(-112 * sin(6.283185307e0 * $f_ref *\
    (time - (time < v(switch) ? $phase_old : v(shift))))))"
puts $channel "Rref    ref_source ref 50"

puts $channel "\n* ---------------------------------------------------------------- controls"
puts $channel "Vrelease release 0 dc 1"
puts $channel "Bpre    pre_source 0 V = $vdd / (1 + exp((time - v(release)) / 10p))"
puts $channel "Rpre    pre_source pre 50"
puts $channel "Brst    rst_n 0 V = $vddt / (1 + exp(-(time - v(release)) / 10p))"
puts $channel "Ven     en_source 0 $vdd"
puts $channel "Ren     en_source en 50"
set controls {}
foreach bit {0 1 2 3 4} value [bits $vco_band 5] {
    puts $channel "Vvband$bit vband${bit}_source 0 [expr {$value * $vdd}]"
    puts $channel "Rvband$bit vband${bit}_source vband$bit 50"
}
foreach bit {0 1 2 3} value [bits $ilfd_band 4] {
    puts $channel "Viband$bit iband${bit}_source 0 [expr {$value * $vdd}]"
    puts $channel "Riband$bit iband${bit}_source iband$bit 50"
}

# The sampler's trim sits at the code that the pump bench finds nearest
# the pump's balance at typical, until the logic steps it.
set trim_code 8
foreach bit {0 1 2 3} value [bits $trim_code 4] {
    puts $channel "Vtrim$bit trim${bit}_source 0 [expr {$value * $vddt}]"
    puts $channel "Rtrim$bit trim${bit}_source trim$bit 50"
}

puts $channel "\n* ---------------------------------------------------------------- loop"
set lanes {}
for {set lane 0} {$lane < 4} {incr lane} {
    foreach phase {p0 p90 p180 p270} { lappend lanes lane${lane}_$phase }
}
puts $channel "Xsynth vdd 0 ref en pre vband0 vband1 vband2 vband3 vband4 iband0 iband1 iband2 iband3"
puts $channel "+ cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 mc fb early trim0 trim1 trim2 trim3 [join $lanes] synth"
puts $channel "Xlogic 0 ref rst_n mc cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 synth_ctrl_logic v_high=$vddt"
foreach net $lanes {
    puts $channel "XCload_$net $net 0 cap_cmim w=10u l=10u"
}

# An unbalanced start lets the oscillators grow from the first step.
puts $channel "\n* ---------------------------------------------------------------- start"
puts $channel ".ic v(xsynth.vco_p)=0.56 v(xsynth.vco_n)=0.52 v(xsynth.ilfd_p)=1.25 v(xsynth.ilfd_n)=1.15"
puts $channel ".ic v(xsynth.qp)=1.03 v(xsynth.qn)=0.97"

# The phase detector's flip-flops start clear, as the preset leaves them
# after its first edges. Left to the operating point, a set flip-flop pulls
# vtune far off the preset for a filter time constant.
puts $channel ".ic v(xsynth.up)=0 v(xsynth.dn)=0"
# A whole-loop point costs about 8 ms of Newton iteration, so the run is
# held to the 5 ps step by a looser reltol and the KLU solver. make
# lock-half-step repeats the run at 2.5 ps to check the figures.
puts $channel ".options method=trap klu reltol=1e-2"

puts $channel "\n* ---------------------------------------------------------------- run"
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "set wr_singlescale"
puts $channel "set wr_vecnames"
puts $channel "stop when time = $stop"
puts $channel "tran $step $end 0 $step"
puts $channel "set lockplot = \$curplot"
puts $channel "wrdata [file join $directory open.dat] v(ref) v(xsynth.refd) v(fb) v(xsynth.ip) v(xsynth.in) v(xsynth.vddt) v(xsynth.vtune)"
puts $channel "shell tclsh [file join $root benches lock_place.tcl] $directory"
puts $channel "load [file join $directory place.raw]"
puts $channel "alter vshift dc = \$&phase"
puts $channel "alter vswitch dc = \$&switch"
puts $channel "alter vrelease dc = \$&release"
puts $channel "setplot \$lockplot"
puts $channel "resume"
puts $channel "wrdata [file join $directory closed.dat] v(ref) v(xsynth.refd) v(fb) v(xsynth.vtune) i(vsupply) v(xsynth.vddt) v(xsynth.xlpf.zero)"
puts $channel ".endc"
puts $channel ".end"
close $channel

set channel [open [file join $directory place.in] w]
puts $channel [list stop $stop f_ref $f_ref vddt $vddt phase $phase_old error $error \
    t_coarse $t_coarse t_fine $t_fine]
close $channel
foreach name {open.dat closed.dat place.raw place.log settings.txt} {
    file delete -force [file join $directory $name]
}

if {[catch {run_ngspice $deck [file join $directory lock.log]} message]} {
    puts stderr "lock: $message"
    exit 1
}

# ---------------------------------------------------------------- figures
if {[catch {
    set channel [open [file join $directory place.log] r]
    set placement [read $channel]
    close $channel
    if {![file exists [file join $directory place.raw]]} {
        error "the placement failed: $placement"
    }
    set release [lindex [regexp -inline -line {^release (\S+)} $placement] 1]

    # The logic must have run with the placed settings. ngspice lowers the
    # case of the image path in sim_args, so a run folder under a path with
    # capitals runs without logic and must not give a figure.
    set settings {}
    foreach name {word gain ratio} {
        if {![regexp -line "^$name (\\S+)" $placement -> value]} {
            error "the placement gave no $name"
        }
        lappend settings $value
    }
    set channel [open [file join $directory lock.log] r]
    set text [read $channel]
    close $channel
    lassign $settings word gain ratio
    if {![regexp "synth_ctrl_cosim: word $word gain $gain ratio $ratio from settings.txt" $text]} {
        error "the logic did not take the settings word $word gain $gain ratio $ratio (see lock.log)"
    }

    set table [measure::read_table [file join $directory closed.dat]]
    set times [dict get $table time]
    set level [expr {0.5 * $vddt}]
    set refd [measure::crossings $times [dict get $table v(xsynth.refd)] $level rise]
    set fb [measure::crossings $times [dict get $table v(fb)] $level rise]
    set closed_refd {}
    foreach edge $refd {
        if {$edge > $release} { lappend closed_refd $edge }
    }
    set errors [loop::phase_errors $closed_refd $fb $t_ref]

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
# gain, ratio and DTC steps, and with the VCO gain, pump and filter
# characterised here at the corner.
set transistor {}
foreach cycle $errors {
    lappend transistor [list [expr {[lindex $cycle 0] - $release}] [expr {-[lindex $cycle 1]}]]
}
if {[catch {
    set settings [dict create vdd $vdd vddt $vddt f_ref $f_ref word $word gain $gain ratio $ratio \
        t_coarse $t_coarse t_fine $t_fine]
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
puts [format "model_start_error_ps = %.3f" [expr {[dict get $comparison start] * 1e12}]]
puts [format "model_kvco_mhz_v = %.2f" [expr {[dict get $fitted kvco] / 1e6}]]
puts [format "model_icp_ua = %.2f" [expr {[dict get $fitted icp] * 1e6}]]
puts [format "model_balance_ps = %.2f" [expr {[dict get $fitted offset] * 1e12}]]
puts [format "cpu_s = %.0f" $cpu]

if {[catch {lock::check_start $start $error $tolerance} message]} {
    puts stderr "lock: $message"
    exit 1
}
