# ----------------------------------------------------------------------------
# lock.tcl   whole-loop runs from a placed start and their figures
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]
source [file join [file dirname [file normalize [info script]]] dmd.tcl]
source [file join [file dirname [file normalize [info script]]] pump.tcl]

namespace eval lock {
    namespace export place drift check_start parse_options ngspice bits write_run read_run \
        closed_cycles ilfd_phase phase_distance count_errors cycle_charges judge_signs \
        same_signs mean_power nearest_band
}

# ---------------------------------------------------------------- start placement

# Plans the end of the open-loop state. The divider runs by four from the
# feedback edge last_fb with output period t_out, the old reference has rising
# edges at old_phase + k t_ref with high time t_high, and the DTC adds t0 at
# code 0. Returns a dict with the first closed-loop reference edge (edge),
# the feedback edge it meets (feedback), the time the reference source
# switches from the old to the new phase (switch), the time the preset and
# the logic reset are released (release) and the new phase (phase).
#
# The switch falls where both references are low, so that no edge is made or
# lost, and lead edges of the new phase come before the closed-loop one. The
# DTC's delay depends on the time since its last edge (46 ps faster after a
# gap of 9.7 ns than after 8 ns at typical), so those edges give it the
# steady history on which t0 was measured. The first new edge also leaves
# the DTC its rest after the last old one. The release falls after the last
# refd edge before the closed-loop one and the feedback edge before the one
# that is met, so that the phase detector starts from its reset state on
# that pair, and before the new edge, which is the logic's first clock.
proc lock::place {now last_fb t_out old_phase t_ref t_high t0 error {lead 2} {rest 5.5e-9} {margin 0.3e-9}} {
    foreach {name value} [list t_out $t_out t_ref $t_ref t_high $t_high] {
        if {$value <= 0} {
            error "lock: $name must be positive, not $value"
        }
    }
    if {$lead < 1} {
        error "lock: at least one new-phase edge must lead, not $lead"
    }
    if {$last_fb > $now} {
        error "lock: last feedback edge $last_fb lies after the stop at $now"
    }

    # last old edge at or before now
    set first_old [expr {$old_phase + floor(($now - $old_phase) / $t_ref) * $t_ref}]

    for {set n 1} {$n <= 16} {incr n} {
        set feedback [expr {$last_fb + 4 * $n * $t_out}]
        set edge [expr {$feedback + $error - $t0}]
        set previous_fb [expr {$feedback - 4 * $t_out}]
        set first_new [expr {$edge - $lead * $t_ref}]

        # keep old edges up to old_last, then switch in its low time
        for {set kept 0} {$kept < 4} {incr kept} {
            set old_last [expr {$first_old + $kept * $t_ref}]
            if {$first_new < $old_last + $rest} {
                break
            }
            set low_from [expr {max($now, $old_last + $t_high, $first_new - ($t_ref - $t_high)) + $margin}]
            set low_to [expr {min($old_last + $t_ref, $first_new) - $margin}]
            if {$low_from > $low_to} {
                continue
            }
            set release_from [expr {max($now, $edge - $t_ref + $t0, $previous_fb) + $margin}]
            set release_to [expr {min($feedback, $edge) - $margin}]
            if {$release_from > $release_to} {
                continue
            }
            return [dict create \
                edge     $edge \
                feedback $feedback \
                switch   [expr {0.5 * ($low_from + $low_to)}] \
                release  [expr {0.5 * ($release_from + $release_to)}] \
                phase    [expr {$edge - $t_ref * ceil(($edge - $old_phase) / $t_ref)}]]
        }
    }
    error "lock: no reference edge can be placed within sixteen division cycles"
}

# ---------------------------------------------------------------- drift

# Mean of the last quarter of the last count cycles less the mean of the
# first quarter, from loop::phase_errors pairs. A loop that has settled shows
# no drift, while one caught in its overshoot does.
proc lock::drift {errors {count 32}} {
    set window [loop::last_values $errors $count]
    set quarter [expr {$count / 4}]
    set head 0.0
    set tail 0.0
    foreach value [lrange $window 0 $quarter-1] { set head [expr {$head + $value}] }
    foreach value [lrange $window end-[expr {$quarter - 1}] end] { set tail [expr {$tail + $value}] }
    return [expr {($tail - $head) / $quarter}]
}

# ---------------------------------------------------------------- gain and ratio

# Fixed gain and ratio of a run (8 fractional bits each) for an output
# period t_out, from DTC steps t_coarse and t_fine measured on a rail at
# vddt, with the coarse step moved to the loop's rail by coarse_per_volt.
# The fine step is taken to scale with the coarse one, so the ratio stays.
# Returns the gain, the ratio and the coarse step's scale.
proc lock::run_gain {t_out t_coarse t_fine coarse_per_volt rail vddt} {
    foreach name {t_out t_coarse t_fine coarse_per_volt rail vddt} {
        if {![string is double -strict [set $name]]} {
            error "lock: $name '[set $name]' is not a number"
        }
    }
    set t_loop [expr {$t_coarse + $coarse_per_volt * ($rail - $vddt)}]
    if {$t_loop <= 0 || $t_fine <= 0 || $t_out <= 0} {
        error "lock: steps of [expr {$t_loop * 1e12}] and [expr {$t_fine * 1e12}] ps give no gain"
    }
    return [list [expr {round($t_out / $t_loop * 256)}] [expr {round($t_coarse / $t_fine * 256)}] \
        [expr {$t_loop / $t_coarse}]]
}

# ---------------------------------------------------------------- start check

# Fails unless the measured start error lies within tolerance of the
# intended one, because a run from another start state says nothing of the
# intended step.
proc lock::check_start {measured intended tolerance} {
    if {abs($measured - $intended) > $tolerance} {
        error [format "the measured start error %.1f ps is more than %.0f ps from the intended %.0f ps" \
            [expr {$measured * 1e12}] [expr {$tolerance * 1e12}] [expr {$intended * 1e12}]]
    }
    return [expr {$measured - $intended}]
}

# ---------------------------------------------------------------- options

# Options of a whole-loop bench as name and value pairs over the defaults.
# -model adds to -models where the bench takes behavioural blocks. -dir,
# -header and -netlist must be given, and come back as normalised paths.
proc lock::parse_options {bench defaults arguments} {
    set options $defaults
    foreach {name value} $arguments {
        if {$name eq "-model" && [dict exists $options -models]} {
            dict lappend options -models $value
        } elseif {[dict exists $options $name]} {
            dict set options $name $value
        } else {
            error "$bench: unknown option $name"
        }
    }
    foreach name {-dir -header -netlist} {
        if {[dict get $options $name] eq ""} {
            error "$bench: $name is not given and signoff has not set it"
        }
        dict set options $name [file normalize [dict get $options $name]]
    }
    return $options
}

# ---------------------------------------------------------------- ngspice

# Runs a deck in its own folder beside the kit's .spiceinit and returns its
# CPU seconds. The run's own stops print "simulation interrupted", which is
# not a failure, while an interrupt from outside prints it capitalised.
proc lock::ngspice {deck log} {
    global env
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
        set cpu [expr {$user + $system}]
    }]} {
        error "ngspice: no CPU time was recorded for $deck"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error|simulation aborted|Simulation interrupted|Unable to open input file} $line]} {
            error "ngspice: $line (see $log)"
        }
    }
    if {$status} {
        error "ngspice: $message (see $log)"
    }
    return $cpu
}

# ---------------------------------------------------------------- whole-loop deck

# Bit levels of a value, least significant first.
proc lock::bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Writes the deck of one whole-loop run and the placement's inputs into
# the run's folder. The loop runs open at the preset up to stop, where
# benches/lock_place.tcl places the reference and the logic's settings,
# and then closes. The run dict holds the paths (deck, directory, root,
# header, netlist, kit_cells, synth and the logic's image), the models'
# files, osdi lines, the supplies and reference, the bands and trim, the
# ILFD's starting levels, the step, stop and end, the error, the DTC steps
# on the rail vddt and the change of the coarse step with the rail,
# the vectors of open.dat and closed.dat, the solver's options line, the
# VCO and ILFD bands of the operating point (start_bands, switched to the
# run's bands 0.1 ns into the run, empty to start on them), and finish, a
# time after the release at which the run ends early (empty to run to the
# end).
proc lock::write_run {run} {
    # The sampler's trim sits at its middle code. The run holds the
    # calibration fixed, so no decision of the sampler is used. A whole-loop
    # point costs about 8 ms of Newton iteration, so the run is held to the
    # 5 ps step by a looser reltol and the KLU solver.
    set defaults [dict create osdi "" includes {} phase_old 0.7e-9 trim_code 16 ilfd_ic {1.25 1.15} \
        finish "" image [file join [dict get $run root] build rtl synth_ctrl.vvp] \
        solver ".options method=trap klu reltol=1e-2" start_bands {"" ""}]
    set run [dict merge $defaults $run]
    dict with run {}
    set channel [open $deck w]
    puts $channel $title
    puts $channel $osdi
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $kit_cells"
    puts $channel ".include $synth"
    foreach path $includes {
        puts $channel ".include $path"
    }
    puts $channel ".include [file join $root models synth_ctrl_logic.sp]"
    puts $channel ".model synth_ctrl_vvp d_cosim simulation=\"ivlng\" delay=300p"
    puts $channel "+ sim_args=\[\"[measure::cosim_image [file dirname $deck] $image]\" \"+word=10066330\" \"+gain=3840\" \"+ratio=14592\" \"+settings=1\"\]"

    puts $channel "\n* ---------------------------------------------------------------- supply"
    puts $channel "Vsupply supply 0 $vdd"
    puts $channel "Rsupply supply vdd 0.1"

    # The reference is a 125 MHz square of 50 ps edges that switches from
    # its old phase to a new one at a time set at the stop, where both are
    # low.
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
    foreach name {vband iband} width {5 4} band [list $vco_band $ilfd_band] start $start_bands {
        foreach bit [lrange {0 1 2 3 4} 0 $width-1] value [lock::bits $band $width] \
                first [lock::bits [expr {$start eq "" ? $band : $start}] $width] {
            if {$first == $value} {
                set level [expr {$value * $vdd}]
            } else {
                set level "PWL(0 [expr {$first * $vdd}] 100p [expr {$first * $vdd}] 150p [expr {$value * $vdd}])"
            }
            puts $channel "V$name$bit $name${bit}_source 0 $level"
            puts $channel "R$name$bit $name${bit}_source $name$bit 50"
        }
    }
    foreach bit {0 1 2 3 4} value [lock::bits $trim_code 5] {
        puts $channel "Vtrim$bit trim${bit}_source 0 [expr {$value * $vddt}]"
        puts $channel "Rtrim$bit trim${bit}_source trim$bit 50"
    }

    puts $channel "\n* ---------------------------------------------------------------- loop"
    set lanes {}
    for {set lane 0} {$lane < 4} {incr lane} {
        foreach phase {p0 p90 p180 p270} { lappend lanes lane${lane}_$phase }
    }
    puts $channel "Xsynth vdd 0 ref en pre vband0 vband1 vband2 vband3 vband4 iband0 iband1 iband2 iband3"
    puts $channel "+ cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 mc fb early trim0 trim1 trim2 trim3 trim4 [join $lanes] synth"
    puts $channel "Xlogic 0 ref rst_n mc cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 synth_ctrl_logic v_high=$vddt"
    foreach net $lanes {
        puts $channel "XCload_$net $net 0 cap_cmim w=10u l=10u"
    }

    # An unbalanced start lets the oscillators grow from the first step.
    # The phase detector's flip-flops start clear, as the preset leaves
    # them after its first edges. Left to the operating point, a set
    # flip-flop pulls vtune far off the preset for a filter time constant.
    lassign $ilfd_ic ilfd_p ilfd_n
    puts $channel "\n* ---------------------------------------------------------------- start"
    puts $channel ".ic v(xsynth.vco_p)=0.56 v(xsynth.vco_n)=0.52 v(xsynth.ilfd_p)=$ilfd_p v(xsynth.ilfd_n)=$ilfd_n"
    puts $channel ".ic v(xsynth.qp)=1.03 v(xsynth.qn)=0.97"
    puts $channel ".ic v(xsynth.up)=0 v(xsynth.dn)=0"

    # The detector's reset loop starts as the preset holds it. Left to
    # gmin and source stepping, the whole loop found no operating point
    # at slow with the five-bit detector.
    puts $channel ".ic v(xsynth.xpfd.reset)=$vddt v(xsynth.xpfd.clear)=$vddt v(xsynth.xpfd.delay)=0 v(xsynth.xpfd.armed)=0"
    puts $channel $solver

    puts $channel "\n* ---------------------------------------------------------------- run"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "stop when time = $stop"
    puts $channel "tran $step $end 0 $step"
    puts $channel "set lockplot = \$curplot"
    puts $channel "wrdata [file join $directory open.dat] [join $open_vectors]"
    puts $channel "shell tclsh [file join $root benches lock_place.tcl] $directory"
    puts $channel "load [file join $directory place.raw]"
    puts $channel "alter vshift dc = \$&phase"
    puts $channel "alter vswitch dc = \$&switch"
    puts $channel "alter vrelease dc = \$&release"
    if {$finish ne ""} {
        puts $channel "let finish = release + $finish"
        puts $channel "set finish = \"\$&finish\""
    }
    puts $channel "setplot \$lockplot"
    if {$finish ne ""} {
        puts $channel "stop when time = \$finish"
    }
    puts $channel "resume"
    puts $channel "wrdata [file join $directory closed.dat] [join $closed_vectors]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set channel [open [file join $directory place.in] w]
    puts $channel [list stop $stop f_ref $f_ref vddt $vddt phase $phase_old error $error \
        t_coarse $t_coarse t_fine $t_fine coarse_per_volt $coarse_per_volt]
    close $channel
    foreach name {open.dat closed.dat place.raw place.log settings.txt} {
        file delete -force [file join $directory $name]
    }
}

# Reads the placement of a finished run, checks that the logic ran with
# the placed settings, and returns a dict of the placement's log lines
# (release, edge, word, gain, ratio and the rest) and the closed.dat table.
proc lock::read_run {directory log} {
    set channel [open [file join $directory place.log] r]
    set placement [read $channel]
    close $channel
    if {![file exists [file join $directory place.raw]]} {
        error "the placement failed: $placement"
    }
    set result [dict create]
    foreach line [split [string trim $placement] "\n"] {
        if {[llength $line] == 2} {
            dict set result {*}$line
        }
    }
    foreach name {release word gain ratio} {
        if {![dict exists $result $name]} {
            error "the placement gave no $name"
        }
    }

    # The logic must have run with the placed settings: a run whose image
    # did not open goes on without logic and must not give a figure.
    set channel [open $log r]
    set text [read $channel]
    close $channel
    dict with result {}
    if {![regexp "synth_ctrl_cosim: word $word gain $gain ratio $ratio from settings.txt" $text]} {
        error "the logic did not take the settings word $word gain $gain ratio $ratio (see $log)"
    }
    dict set result table [measure::read_table [file join $directory closed.dat]]
    return $result
}

# PFD error of each reference cycle after the release, as loop::phase_errors
# pairs {refd_time fb_minus_refd}, from the refd and fb columns of a run's
# table. With count, only the first count cycles are kept.
proc lock::closed_cycles {table vddt release period {count ""}} {
    foreach name {time v(xsynth.refd) v(fb)} {
        if {![dict exists $table $name]} {
            error "lock: the run's table has no column $name"
        }
    }
    set times [dict get $table time]
    set level [expr {0.5 * $vddt}]
    set refd [measure::crossings $times [dict get $table v(xsynth.refd)] $level rise]
    set fb [measure::crossings $times [dict get $table v(fb)] $level rise]
    set closed {}
    foreach edge $refd {
        if {$edge > $release} { lappend closed $edge }
    }
    if {$count ne ""} {
        if {[llength $closed] < $count} {
            error "lock: [llength $closed] refd edges after the release, fewer than $count"
        }
        set closed [lrange $closed 0 $count-1]
    }
    return [loop::phase_errors $closed $fb $period]
}

# ---------------------------------------------------------------- ILFD lock state

# Phase of the ILFD's rising edges in VCO periods, from 0 to 3, against the
# VCO's rising edges counted from the first one of the run. An ILFD edge at
# or after from gives (n mod 3) + f, with n the index of the last VCO edge
# at or before it and f its share of that VCO period. The three lock states
# of the divide-by-3 lie one VCO period apart on this scale. Returns a dict
# of the circular mean (phase), the largest distance of an edge from it
# (spread) and the count of edges.
proc lock::ilfd_phase {vco_edges ilfd_edges from} {
    dmd::ascending $vco_edges VCO
    dmd::ascending $ilfd_edges ILFD
    set pi [expr {acos(-1)}]
    set phases {}
    set index 0
    foreach edge $ilfd_edges {
        if {$edge < $from} {
            continue
        }
        while {$index + 1 < [llength $vco_edges] && [lindex $vco_edges $index+1] <= $edge} {
            incr index
        }
        if {$index + 1 >= [llength $vco_edges] || [lindex $vco_edges $index] > $edge} {
            error "lock: the ILFD edge at $edge lies outside the VCO's edges"
        }
        set start [lindex $vco_edges $index]
        set share [expr {($edge - $start) / ([lindex $vco_edges $index+1] - $start)}]
        lappend phases [expr {$index % 3 + $share}]
    }
    if {[llength $phases] < 2} {
        error "lock: [llength $phases] ILFD edges after $from give no lock state"
    }

    set cosines 0.0
    set sines 0.0
    foreach phase $phases {
        set cosines [expr {$cosines + cos(2 * $pi * $phase / 3)}]
        set sines [expr {$sines + sin(2 * $pi * $phase / 3)}]
    }
    if {hypot($cosines, $sines) < 1e-6 * [llength $phases]} {
        error "lock: the ILFD edges hold no common phase"
    }
    set mean [expr {fmod(atan2($sines, $cosines) * 3 / (2 * $pi) + 3, 3)}]
    set spread 0.0
    foreach phase $phases {
        set spread [expr {max($spread, [lock::phase_distance $phase $mean])}]
    }
    return [dict create phase $mean spread $spread edges [llength $phases]]
}

# Distance between two phases on the circle of three VCO periods.
proc lock::phase_distance {first second} {
    set distance [expr {fmod(abs($first - $second), 3)}]
    return [expr {min($distance, 3 - $distance)}]
}

# ---------------------------------------------------------------- cycle figures

# Feedback count of each division cycle, in rising edges of the I clock in
# (fb_k, fb_k+1], against the modulus 4 + mc that the DMD reads on the
# second I edge of the cycle, with mc taken from its waveform between the
# low and high levels. Returns a dict of the counts, the moduli and the
# indices of the cycles whose count differs.
proc lock::count_errors {clock_edges fb_edges times mc low high} {
    set counts [dmd::cycle_counts $clock_edges $fb_edges]
    set samples [dmd::sample_edges $clock_edges $fb_edges]
    set moduli {}
    foreach level [dmd::levels_at $times $mc $samples $low $high] {
        lappend moduli [expr {4 + $level}]
    }
    return [dict create counts $counts moduli $moduli errors [dmd::count_errors $counts $moduli]]
}

# Net charge of each reference cycle, the integral of current over the
# reference period centred on the cycle's refd edge, so that the whole
# pulse of the phase detector falls inside. errors are loop::phase_errors
# pairs.
proc lock::cycle_charges {times currents errors period} {
    if {![llength $errors]} {
        error "lock: no cycles to integrate"
    }
    set boundaries {}
    foreach cycle $errors {
        lappend boundaries [expr {[lindex $cycle 0] - 0.5 * $period}]
    }
    lappend boundaries [expr {[lindex $errors end 0] + 0.5 * $period}]
    return [pump::charges $times $currents $boundaries]
}

# Sign of each cycle's net pump charge against its PFD error. A cycle whose
# fb lags refd by more than the pump's balance must charge vtune and one
# that leads must discharge it. A cycle whose error lies within band of
# the balance cannot be judged, and it counts as wrong, as does a charge
# of exactly zero. errors are {time fb_minus_refd} pairs, charges one a
# cycle. Returns a dict of the signs (1, -1 or 0) and the indices of the
# wrong cycles.
proc lock::judge_signs {errors charges balance band} {
    if {![llength $errors]} {
        error "lock: no cycles to judge"
    }
    if {[llength $errors] != [llength $charges]} {
        error "lock: [llength $charges] charges for [llength $errors] cycles"
    }
    foreach value [concat $charges [list $balance $band]] {
        if {![pump::is_number $value]} {
            error "lock: '$value' is not a number"
        }
    }
    set signs {}
    set wrong {}
    set index 0
    foreach cycle $errors charge $charges {
        if {[llength $cycle] != 2 || ![pump::is_number [lindex $cycle 1]]} {
            error "lock: cycle '$cycle' is not a time and an error"
        }
        set offset [expr {[lindex $cycle 1] - $balance}]
        set sign [expr {$charge > 0 ? 1 : ($charge < 0 ? -1 : 0)}]
        lappend signs $sign
        if {abs($offset) <= $band || $sign != ($offset > 0 ? 1 : -1)} {
            lappend wrong $index
        }
        incr index
    }
    return [dict create signs $signs wrong $wrong]
}

# Indices of the cycles at which two runs' signs differ.
proc lock::same_signs {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} {
        error "lock: [llength $first] signs against [llength $second]"
    }
    set result {}
    set index 0
    foreach a $first b $second {
        if {$a ni {-1 0 1} || $b ni {-1 0 1}} {
            error "lock: signs '$a' and '$b' are not -1, 0 or 1"
        }
        if {$a != $b} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Mean power drawn from the supply between start and stop, from the IP's
# vdd voltage and the supply source's current, which is negative while the
# source delivers.
proc lock::mean_power {times voltages currents start stop} {
    pump::check_pairs $voltages $currents voltages
    set power {}
    foreach voltage $voltages current $currents {
        lappend power [expr {-$voltage * $current}]
    }
    return [pump::mean_current $times $power $start $stop]
}

# ---------------------------------------------------------------- band

# Band whose frequency lies nearest the target, on the line through the
# frequencies measured on a few bands, held to the bands that exist. The
# frequency falls as the band adds capacitance.
proc lock::nearest_band {bands frequencies target {count 32}} {
    lassign [pump::line_fit $bands $frequencies] slope intercept
    if {$slope == 0} {
        error "lock: the VCO's frequency does not move with the band"
    }
    if {![pump::is_number $target]} {
        error "lock: target '$target' is not a number"
    }
    set band [expr {round(($target - $intercept) / $slope)}]
    return [expr {max(0, min($count - 1, $band))}]
}
