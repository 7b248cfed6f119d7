# ----------------------------------------------------------------------------
# logic_bench.tcl   event-driven loop around the control logic
# ----------------------------------------------------------------------------

namespace eval logic_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $logic_bench::root lib model.tcl]
source [file join $logic_bench::root lib measure.tcl]

# ---------------------------------------------------------------- settings

# Loop settings of the event-driven model. Frequencies in Hz, times in s,
# currents in A. f_hold above zero holds the VCO there whatever vtune and
# the band, and phase is the start phase of the I clock in degrees. A DTC
# table (as model::dtc_lookup reads it) replaces the steps t_coarse and
# t_fine in the DTC's delays, and an empty one leaves them linear.
proc logic_bench::defaults {} {
    return [dict create \
        f_ref 125e6  vdd 1.2 \
        f_mid 3.5e9  v_mid 0.6  window 0.3  kvco 60e6  k2 0  k3 0 \
        band_ref 16  band_step 16e6  f_hold 0  phase 0 \
        icp 200e-6  offset 0  r1 26e3  c1 108e-12  c2 1.4e-12 \
        t_zero 0.3e-9  t_coarse 150e-12  t_fine 3e-12  table {} \
        t_offset 0  trim_step 3e-12 \
        registers {}  cycles 1000  step 1e-9  sample 100e-9  events {}]
}

# ---------------------------------------------------------------- deck

# Writes the deck and registers.txt into the deck's folder. Only the filter
# is analog. The VCO and its dividers are a digital oscillator whose
# frequency follows vtune and the band, the DMD, the phase detector, the
# sampler and the DTC are XSPICE logic, and the control logic is the
# whole-logic d_cosim image, so that a time point falls only on an event.
proc logic_bench::deck {path settings} {
    variable root
    set settings [dict merge [logic_bench::defaults] $settings]
    dict with settings {}
    set period [expr {1.0 / $f_ref}]
    set stop [expr {($cycles + 1.5) * $period}]
    set image [file join $root build rtl synth_ctrl_full.vvp]
    foreach name {t_coarse t_fine trim_step} {
        model::check_positive $name [set $name]
    }
    set wait 200e-12
    if {$wait + $t_offset - 16 * $trim_step <= 0 || $wait + $t_offset + 15 * $trim_step <= 0} {
        error "logic_bench: a sampler offset of $t_offset s leaves no delay to the decision"
    }

    set channel [open [file join [file dirname $path] registers.txt] w]
    foreach line $registers {
        puts $channel $line
    }
    close $channel

    # The pump's balance offset is a leak on vtune (as in the model's loop).
    set leak [expr {$icp * $offset * $f_ref}]

    # VCO frequency over 6 gives the I clock, in GHz as a control voltage.
    if {$f_hold > 0} {
        set frequency [format %.12g [expr {$f_hold / 6e9}]]
    } else {
        # The cubic holds inside the window and goes on with its end gain
        # outside, so the gain never turns negative towards a rail.
        set x "(v(vtune) - $v_mid)"
        set inside "min(max($x, -$window), $window)"
        set curve "$f_mid + $kvco * $inside + $k2 * $inside * $inside + $k3 * $inside * $inside * $inside"
        set slope "$kvco + 2 * $k2 * $inside + 3 * $k3 * $inside * $inside"
        set band "(v(vb0) + 2 * v(vb1) + 4 * v(vb2) + 8 * v(vb3) + 16 * v(vb4))"
        set frequency "($curve + ($slope) * ($x - $inside) - $band_step * ($band - $band_ref)) / 6e9"
    }

    set deck [open $path w]
    puts $deck "logic bench loop"
    puts $deck ".control"
    puts $deck "pre_osdi [file join $root build osdi preset_switch.osdi]"
    puts $deck ".endc"
    puts $deck ".model synth_ctrl_full_vvp d_cosim simulation=\"ivlng\" delay=300p"
    puts $deck "+ sim_args=\[\"[measure::cosim_image [file dirname $path] $image]\" \"+registers=1\" \"+trace=1\"\]"

    puts $deck "\n* ---------------------------------------------------------------- supplies and reset"
    puts $deck "Vvdd   vdd  0 $vdd"
    # Reset is driven high, then low, then high, because the image takes
    # no edge from a level that it finds at its start. Both oscillators
    # start half a cycle before their first rising edge, because an
    # XSPICE oscillator started elsewhere in its cycle could stay stuck at
    # its first level, and the reset ends in the reference's low half.
    set reset [logic_bench::reset_time $f_ref]
    puts $deck "Vrst   rst_level 0 PWL(0 1 1e-9 1 1.05e-9 0 $reset 0 [expr {$reset + 50e-12}] 1)"
    puts $deck "Arst   \[rst_level\] \[rst_n\] logic_in"
    puts $deck "Vfixed ref_control 0 [format %.12g [expr {$f_ref / 1e9}]]"
    puts $deck "Aref   ref_control ref ref_clock"
    puts $deck ".model ref_clock d_osc cntl_array=\[0 10\] freq_array=\[0 10e9\] duty_cycle=0.5"
    puts $deck "+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12"

    puts $deck "\n* ---------------------------------------------------------------- logic"
    puts $deck "Alogic \[ref rst_n fb early\]"
    puts $deck "+      \[mc cc3 cc2 cc1 cc0 cf5 cf4 cf3 cf2 cf1 cf0 vb4_d vb3_d vb2_d vb1_d vb0_d"
    puts $deck "+       ib3 ib2 ib1 ib0 pre_d trim4 trim3 trim2 trim1 trim0\] synth_ctrl_full_vvp"
    puts $deck "Areset rst_n in_reset invert"
    puts $deck "Apreor \[pre_d in_reset\] pre_any any"
    puts $deck "Aband  \[vb0_d vb1_d vb2_d vb3_d vb4_d pre_any\] \[vb0 vb1 vb2 vb3 vb4 pre_unit\] level_out"
    puts $deck "Bpre   pre 0 v = $vdd * v(pre_unit)"
    foreach node {vb0 vb1 vb2 vb3 vb4 pre_unit} {
        puts $deck "R$node $node 0 1meg"
    }

    puts $deck "\n* ---------------------------------------------------------------- VCO and dividers"
    # The start phase is a burst of extra frequency before the reset ends.
    puts $deck "Vphase advance 0 PWL(0 0 1e-9 0 1.01e-9 [format %.6g [expr {$phase / 360.0}]] 2e-9 [format %.6g [expr {$phase / 360.0}]] 2.01e-9 0)"
    puts $deck "Bfreq  control 0 v = $frequency + v(advance)"
    puts $deck "Aclock control clock vco_clock"
    puts $deck ".model vco_clock d_osc cntl_array=\[0 10\] freq_array=\[0 10e9\] duty_cycle=0.5"
    puts $deck "+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12"
    logic_bench::dmd $deck

    puts $deck "\n* ---------------------------------------------------------------- DTC"
    logic_bench::dtc $deck $t_zero $t_coarse $t_fine $table

    puts $deck "\n* ---------------------------------------------------------------- phase detector and sampler"
    logic_bench::pfd $deck $wait $t_offset $trim_step

    puts $deck "\n* ---------------------------------------------------------------- pump and filter"
    # Each current fades over 50 mV about 0.15 V from its rail, because the
    # sharper fade of the model's pump made the solver reject steps at a
    # rail, and d_cosim cannot go back in time. A held VCO opens the loop,
    # so its pump is left off vtune, which would run into a rail.
    puts $deck "Apump  \[up dn\] \[up_level dn_level\] pump_out"
    puts $deck "Rup    up_level 0 1meg"
    puts $deck "Rdn    dn_level 0 1meg"
    if {$f_hold <= 0} {
        puts $deck "Bpump  0 vtune i = [format %.6g $icp] * (v(up_level) / (1 + exp(($vdd - v(vtune) - 0.15) / -0.05))"
        puts $deck "+      - v(dn_level) / (1 + exp((v(vtune) - 0.15) / -0.05)))"
        puts $deck "Ileak  vtune 0 dc $leak"
    }

    puts $deck "R1     vtune  middle $r1"
    puts $deck "C1     middle 0 $c1"
    puts $deck "C2     vtune  0 $c2"
    puts $deck "Npre   vdd 0 pre vtune middle switch_core"
    puts $deck ".model switch_core preset_switch r_on=100"

    puts $deck "\n* ---------------------------------------------------------------- models"
    puts $deck ".model logic_in  adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12"
    puts $deck ".model level_out dac_bridge out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12"
    puts $deck ".model pump_out  dac_bridge out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12"
    puts $deck ".model gate      d_and      rise_delay=1e-12 fall_delay=1e-12"
    puts $deck ".model any       d_or       rise_delay=1e-12 fall_delay=1e-12"
    puts $deck ".model none      d_nor      rise_delay=1e-12 fall_delay=1e-12"
    puts $deck ".model differ    d_xor      rise_delay=1e-12 fall_delay=1e-12"
    puts $deck ".model invert    d_inverter rise_delay=1e-12 fall_delay=1e-12"
    puts $deck ".model flop      d_dff      clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12"
    puts $deck "+                           rise_delay=1e-12 fall_delay=1e-12 ic=0"

    # The operating point of the event-driven parts took 8 s, so the run
    # starts from initial conditions with the filter at its preset.
    puts $deck ".ic v(vtune)=[expr {0.5 * $vdd}] v(middle)=[expr {0.5 * $vdd}] v(pre)=$vdd v(pre_unit)=1"
    puts $deck "\n.options method=trap"
    puts $deck ".control"
    # XSPICE lowers trtol to 1, and the steps that the solver then rejected
    # at the rail fade are fatal to d_cosim, which cannot go back in time.
    # The events and the 1 ns largest step set the step instead.
    puts $deck "set num_threads=1"
    puts $deck "set xtrtol=50"
    puts $deck "save v(vtune)"
    puts $deck "tran [format %.6g $sample] [format %.9g $stop] 0 [format %.6g $step] uic"
    puts $deck "rusage time tranpoints traniter"
    if {[llength $events]} {
        puts $deck "eprvcd $events > [file join [file dirname $path] events.vcd]"
    }
    puts $deck "linearize v(vtune)"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata [file join [file dirname $path] vtune.dat] v(vtune)"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $stop
}

# 4/5 divider on the I clock, the state machine of the model's DMD. mc is
# taken on the edge that leaves state 1, and fb rises on the edge that
# enters state 0 and stays high over states 0 and 1.
proc logic_bench::dmd {deck} {
    puts $deck "Abit0  next0     clock NULL NULL bit0 bit0_n flop"
    puts $deck "Abit1  next1     clock NULL NULL bit1 bit1_n flop"
    puts $deck "Abit2  next2     clock NULL NULL bit2 bit2_n flop"
    puts $deck "Amode  mode_next clock NULL NULL mode mode_n flop"
    puts $deck "Afb    fb_next   clock NULL NULL fb   fb_n   flop"
    puts $deck "Anext0 \[bit2 bit0\]          next0     none"
    puts $deck "Aodd   \[bit1 bit0\]          odd       differ"
    puts $deck "Anext1 \[bit2_n odd\]         next1     gate"
    puts $deck "Anext2 \[bit1 bit0 mode\]     next2     gate"
    puts $deck "Aone   \[bit2_n bit1_n bit0\] one       gate"
    puts $deck "Aonen  one                  one_n     invert"
    puts $deck "Akeep  \[one_n mode\]         keep      gate"
    puts $deck "Atake  \[one mc\]             take      gate"
    puts $deck "Amux   \[keep take\]          mode_next any"
    puts $deck "Afbn   \[next2 next1\]        fb_next   none"
}

# DTC: a 1.5 ns pulse from the reference passes one of 16 coarse delays and
# one of 64 fine delays, chosen by the code latched on the falling output
# edge. Only the chosen branch switches. The delays are the steps' lines,
# or a measured table's delays counted from code 0.
proc logic_bench::dtc {deck t_zero t_coarse t_fine {table {}}} {
    if {[llength $table]} {
        lassign [model::dtc_lookup $table] coarse_delays fine_delays
    } else {
        lassign [model::dtc_lookup [model::linear_table $t_coarse $t_fine]] coarse_delays fine_delays
    }
    set base [lindex $coarse_delays 0]
    puts $deck "Ashape ref ref_late shaper"
    puts $deck ".model shaper d_buffer rise_delay=1.5e-9 fall_delay=1.5e-9"
    puts $deck "Ashapen ref_late ref_late_n invert"
    puts $deck "Apulse \[ref ref_late_n\] pulse gate"
    puts $deck "Arefdn refd refd_n invert"
    for {set bit 0} {$bit < 4} {incr bit} {
        puts $deck "Alcc$bit cc$bit refd_n NULL NULL ccl$bit ccl${bit}_n flop"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        puts $deck "Alcf$bit cf$bit refd_n NULL NULL cfl$bit cfl${bit}_n flop"
    }
    set coarse {}
    for {set code 0} {$code < 16} {incr code} {
        set inputs {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend inputs [expr {($code >> $bit) & 1 ? "ccl$bit" : "ccl${bit}_n"}]
        }
        puts $deck "Acsel$code \[$inputs\] csel$code gate"
        puts $deck "Acand$code \[pulse csel$code\] cgate$code gate"
        puts $deck "Acdel$code cgate$code cdel$code coarse$code"
        set delay [format %.6g [expr {1e-12 + [lindex $coarse_delays $code] - $base}]]
        puts $deck ".model coarse$code d_buffer rise_delay=$delay fall_delay=$delay"
        lappend coarse cdel$code
    }
    puts $deck "Acor   \[$coarse\] coarse_out any"
    set fine {}
    for {set code 0} {$code < 64} {incr code} {
        set inputs {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend inputs [expr {($code >> $bit) & 1 ? "cfl$bit" : "cfl${bit}_n"}]
        }
        puts $deck "Afsel$code \[$inputs\] fsel$code gate"
        puts $deck "Afand$code \[coarse_out fsel$code\] fgate$code gate"
        puts $deck "Afdel$code fgate$code fdel$code fine$code"
        set delay [format %.6g [expr {$t_zero + [lindex $fine_delays $code]}]]
        puts $deck ".model fine$code d_buffer rise_delay=$delay fall_delay=$delay"
        lappend fine fdel$code
    }
    puts $deck "Afor   \[$fine\] refd any"
}

# Tristate phase detector with a 100 ps reset, cleared by pre. The sampler
# takes fb, delayed by wait, on refd delayed by wait + t_offset +
# (trim - 16) x trim_step, so early is high when fb rose before refd plus
# the offset. Both paths pass the same gates.
proc logic_bench::pfd {deck wait t_offset trim_step} {
    puts $deck "Ahigh  high tie"
    puts $deck ".model tie d_pullup"
    puts $deck "Aup    high refd NULL clear up NULL flop"
    puts $deck "Adn    high fb   NULL clear dn NULL flop"
    puts $deck "Aboth  \[up dn\] both reset_delay"
    puts $deck ".model reset_delay d_and rise_delay=100e-12 fall_delay=20e-12"
    puts $deck "Aclear \[both pre_any\] clear any"
    set taps {}
    for {set code 0} {$code < 32} {incr code} {
        set inputs {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend inputs [expr {($code >> $bit) & 1 ? "trim$bit" : "trim${bit}_n"}]
        }
        puts $deck "Atsel$code \[$inputs\] tsel$code gate"
        puts $deck "Atand$code \[refd tsel$code\] tgate$code gate"
        puts $deck "Atdel$code tgate$code tdel$code tap$code"
        set delay [format %.6g [expr {$wait + $t_offset + ($code - 16) * $trim_step}]]
        puts $deck ".model tap$code d_buffer rise_delay=$delay fall_delay=$delay"
        lappend taps tdel$code
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        puts $deck "Atrimn$bit trim$bit trim${bit}_n invert"
    }
    puts $deck "Ator   \[$taps\] sample_clock any"
    puts $deck "Afbgate \[fb high\] fb_gated gate"
    puts $deck "Afbdel fb_gated fb_late wait"
    puts $deck ".model wait d_buffer rise_delay=[format %.6g $wait] fall_delay=[format %.6g $wait]"
    puts $deck "Alow   low untie"
    puts $deck ".model untie d_pulldown"
    puts $deck "Afbor  \[fb_late low\] fb_sample any"
    puts $deck "Aearly fb_sample sample_clock NULL NULL early NULL flop"
}

# ---------------------------------------------------------------- fitted figures

# Names and units of the figures carried from the model and pump benches.
proc logic_bench::figure_names {} {
    return {vdd band_fmin_low f_fmin_low_ghz f_fmin_high_ghz kvco_fmin_low_mhz_v kvco_fmin_high_mhz_v
        band_fmax_low f_fmax_low_ghz f_fmax_high_ghz kvco_fmax_low_mhz_v kvco_fmax_high_mhz_v
        icp_ua balance_ps r1_kohm c1_pf c2_pf dtc_coarse_ps dtc_fine_ps trim_step_ps}
}

# "name = value" lines of a bench's log as a dict. A repeated name or a
# value that is not a number fails.
proc logic_bench::log_figures {path} {
    if {![file exists $path]} {
        error "logic_bench: no bench log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![model::is_number $value]} {
                error "logic_bench: $path gives $name = '$value', not a number"
            }
            if {[dict exists $result $name]} {
                error "logic_bench: $path gives $name twice"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Writes the figures file of a corner from the model and pump benches' logs.
proc logic_bench::write_figures {out corner vdd model_log pump_log} {
    set figures [dict merge [logic_bench::log_figures $pump_log] [logic_bench::log_figures $model_log]]
    dict set figures vdd $vdd
    set channel [open $out w]
    puts $channel "# written by make logic-figures (tclsh lib/logic_bench.tcl figures) at $corner"
    puts $channel "# from $model_log and $pump_log"
    foreach name [logic_bench::figure_names] {
        if {![dict exists $figures $name]} {
            close $channel
            file delete $out
            error "logic_bench: the bench logs give no $name"
        }
        puts $channel [format "%-22s %s" $name [dict get $figures $name]]
    }
    close $channel
}

# Reads a figures file. Every figure must stand once, as a number.
proc logic_bench::figures {path} {
    if {![file exists $path]} {
        error "logic_bench: no figures file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![model::is_number [lindex $fields 1]]} {
            error "logic_bench: $path line $row is '$line', not a name and a number"
        }
        if {[dict exists $result [lindex $fields 0]]} {
            error "logic_bench: $path gives [lindex $fields 0] twice"
        }
        dict set result {*}$fields
    }
    foreach name [logic_bench::figure_names] {
        if {![dict exists $result $name]} {
            error "logic_bench: $path gives no $name"
        }
    }
    return $result
}

# Cubic tuning curve f = f0 + k1 x + k2 x^2 + k3 x^3 (x = vtune - vdd/2)
# through both window ends (x = -h and +h) with the local gains measured
# there.
proc logic_bench::hermite {f_low f_high k_low k_high h} {
    model::check_positive {f_low f_high h} [list $f_low $f_high $h]
    set k2 [expr {($k_high - $k_low) / (4.0 * $h)}]
    set mean [expr {($f_high - $f_low) / (2.0 * $h)}]
    set k3 [expr {(0.5 * ($k_high + $k_low) - $mean) / (2.0 * $h ** 2)}]
    set k1 [expr {$mean - $k3 * $h ** 2}]
    set f0 [expr {0.5 * ($f_high + $f_low) - $k2 * $h ** 2}]
    return [list $f0 $k1 $k2 $k3]
}

# Loop settings of a corner for a target VCO frequency: the tuning curve of
# the measured band end nearer the target, moved by the band step a code,
# and the pump, filter, DTC and trim steps.
proc logic_bench::corner_settings {figures target} {
    dict with figures {}
    set h [expr {0.5 * $vdd - 0.3}]
    set steps [expr {$band_fmin_low - $band_fmax_low}]
    if {$steps <= 0} {
        error "logic_bench: band $band_fmin_low for fmin lies above band $band_fmax_low for fmax"
    }
    set band_step [expr {1e9 * (($f_fmax_low_ghz - $f_fmin_low_ghz) + ($f_fmax_high_ghz - $f_fmin_high_ghz)) / (2.0 * $steps)}]
    set middle [expr {0.25e9 * ($f_fmin_low_ghz + $f_fmin_high_ghz + $f_fmax_low_ghz + $f_fmax_high_ghz)}]
    set end [expr {$target < $middle ? "fmin" : "fmax"}]
    lassign [logic_bench::hermite [expr {1e9 * [set f_${end}_low_ghz]}] [expr {1e9 * [set f_${end}_high_ghz]}] \
        [expr {1e6 * [set kvco_${end}_low_mhz_v]}] [expr {1e6 * [set kvco_${end}_high_mhz_v]}] $h] f0 k1 k2 k3
    return [dict create vdd $vdd v_mid [expr {0.5 * $vdd}] window $h \
        f_mid $f0 kvco $k1 k2 $k2 k3 $k3 band_ref [set band_${end}_low] band_step $band_step \
        icp [expr {$icp_ua * 1e-6}] offset [expr {$balance_ps * 1e-12}] \
        r1 [expr {$r1_kohm * 1e3}] c1 [expr {$c1_pf * 1e-12}] c2 [expr {$c2_pf * 1e-12}] \
        t_coarse [expr {$dtc_coarse_ps * 1e-12}] t_fine [expr {$dtc_fine_ps * 1e-12}] \
        trim_step [expr {$trim_step_ps * 1e-12}]]
}

# Word of a VCO frequency, and the gain and ratio that the model's DTC
# needs there (8 fractional bits).
proc logic_bench::word {frequency {f_ref 125e6}} {
    return [expr {round(($frequency / (6.0 * $f_ref) - 4.0) * 16777216)}]
}

proc logic_bench::ideal_gain {word t_coarse {f_ref 125e6}} {
    set t_out [expr {1.0 / ((4.0 + $word / 16777216.0) * $f_ref)}]
    return [expr {$t_out / $t_coarse * 256}]
}

proc logic_bench::ideal_ratio {t_coarse t_fine} {
    return [expr {$t_coarse / $t_fine * 256}]
}

# Register writes of a word, low half first.
proc logic_bench::word_writes {word} {
    return [list [format "0 %04x" [expr {$word & 0xffff}]] [format "1 %04x" [expr {$word >> 16}]]]
}

# ---------------------------------------------------------------- readers

# Trace lines of the logic's log as a list of dicts (time in s, state,
# locked, status, gain, ratio, trim, vco and ilfd). ngspice's progress
# report can stand ahead of a line. A trace line that does not parse, an
# unknown bit among them, fails.
proc logic_bench::trace {text} {
    set pattern {synth_ctrl_full_cosim: (\d+) ps state (\d+) locked ([01]) status ([0-9a-f]{4}) gain (\d+) ratio (\d+) trim (\d+) vco (\d+) ilfd (\d+)$}
    set result {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r "]
        if {![regexp {synth_ctrl_full_cosim: \d+ ps state } $line]} {
            continue
        }
        if {![regexp $pattern $line -> time state locked status gain ratio trim vco ilfd]} {
            error "logic_bench: trace line '[string range $line [string first synth_ctrl_full_cosim: $line] end]' does not parse"
        }
        lappend result [dict create time [expr {$time * 1e-12}] state $state locked $locked \
            status [expr {"0x$status"}] gain $gain ratio $ratio trim $trim vco $vco ilfd $ilfd]
    }
    if {![llength $result]} {
        error "logic_bench: the log holds no trace of the logic"
    }
    return $result
}

# Register dumps of the logic's log, each a dict of time and a list of the
# 15 register values.
proc logic_bench::dumps {text} {
    set result {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r "]
        if {![regexp {synth_ctrl_full_cosim: (\d+) ps registers(.*)$} $line -> time fields]} {
            continue
        }
        set values {}
        set address 0
        foreach field [regexp -all -inline {\S+} $fields] {
            if {![regexp {^(\d+):([0-9a-f]{4})$} $field -> number value] || $number != $address} {
                error "logic_bench: register dump field '$field' does not parse"
            }
            lappend values [expr {"0x$value"}]
            incr address
        }
        if {$address != 15} {
            error "logic_bench: a register dump holds $address registers, not 15"
        }
        lappend result [dict create time [expr {$time * 1e-12}] values $values]
    }
    return $result
}

# vtune samples from the run's table as {time value} pairs.
proc logic_bench::samples {path} {
    set table [measure::read_table $path]
    if {![dict exists $table v(vtune)]} {
        error "logic_bench: $path holds no v(vtune)"
    }
    set result {}
    foreach time [dict get $table time] value [dict get $table v(vtune)] {
        lappend result [list $time $value]
    }
    if {[llength $result] < 2} {
        error "logic_bench: $path holds [llength $result] samples"
    }
    return $result
}

# Rising edges of each named digital node in an eprvcd file, in seconds, as
# a dict. A node that the file does not declare fails.
proc logic_bench::vcd_edges {path names} {
    if {![file exists $path]} {
        error "logic_bench: no event file at $path"
    }
    set channel [open $path r]
    set codes [dict create]
    set scale ""
    set time ""
    set edges [dict create]
    foreach name $names {
        dict set edges $name {}
    }
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {[regexp {^\$timescale\s+1\s*(ps|fs|ns)\s+\$end$} $line -> unit]} {
            set scale [dict get {fs 1e-15 ps 1e-12 ns 1e-9} $unit]
        } elseif {[regexp {^\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> code name]} {
            dict set codes $code $name
        } elseif {[regexp {^#(\d+)$} $line -> time]} {
        } elseif {[regexp {^1(\S+)$} $line -> code] && $time ne "" && $scale ne "" && [dict exists $codes $code]} {
            set name [dict get $codes $code]
            if {[dict exists $edges $name]} {
                dict lappend edges $name [expr {$time * $scale}]
            }
        }
    }
    close $channel
    if {$scale eq ""} {
        error "logic_bench: $path gives no timescale"
    }
    set declared [dict values $codes]
    foreach name $names {
        if {$name ni $declared} {
            error "logic_bench: $path holds no node $name"
        }
    }
    return $edges
}

# Edges of a list that fall from start to stop.
proc logic_bench::count_edges {edges start stop} {
    set count 0
    foreach edge $edges {
        if {$edge >= $start && $edge < $stop} {
            incr count
        }
    }
    return $count
}

# ---------------------------------------------------------------- checks

# Lowest and highest vtune from start to stop, and whether both lie inside
# low to high. An interval that holds no sample fails.
proc logic_bench::window {samples start stop low high} {
    if {$stop <= $start} {
        error "logic_bench: the interval $start to $stop is empty"
    }
    set least ""
    set most ""
    foreach sample $samples {
        lassign $sample time value
        if {![model::is_number $value]} {
            error "logic_bench: vtune sample '$sample' is not a number"
        }
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$most eq "" || $value > $most} {
            set most $value
        }
    }
    if {$least eq ""} {
        error "logic_bench: no vtune sample from $start to $stop s"
    }
    return [dict create low $least high $most inside [expr {$least >= $low && $most <= $high}]]
}

# Worst distance of the gain from its ideal value in percent, over the
# trace lines from start on, with its sign. Fewer than count lines fail.
proc logic_bench::settle {trace start ideal {count 4}} {
    model::check_positive {{ideal gain}} [list $ideal]
    set worst ""
    set taken 0
    foreach line $trace {
        if {[dict get $line time] < $start} {
            continue
        }
        set error [expr {100.0 * ([dict get $line gain] - $ideal) / $ideal}]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
        }
        incr taken
    }
    if {$taken < $count} {
        error "logic_bench: $taken trace lines after [format %.3g $start] s, too few to judge the gain"
    }
    return $worst
}

# Trim codes read from start on, in rising order: the code standing at start
# (from the last line before it) and every code of a later line. A trace
# without a line at or before start fails.
proc logic_bench::trims {trace start} {
    set standing ""
    set codes {}
    foreach line $trace {
        if {[dict get $line time] <= $start} {
            set standing [dict get $line trim]
        } else {
            lappend codes [dict get $line trim]
        }
    }
    if {$standing eq ""} {
        error "logic_bench: no trace line at or before [format %.3g $start] s gives the trim"
    }
    return [lsort -integer -unique [concat $standing $codes]]
}

# Status bit from the trace: the times at which it was first seen set and
# last seen clear (empty when never).
proc logic_bench::bit_times {trace bit} {
    set first ""
    set clear ""
    foreach line $trace {
        if {([dict get $line status] >> $bit) & 1} {
            if {$first eq ""} {
                set first [dict get $line time]
            }
        } else {
            set clear [dict get $line time]
        }
    }
    return [list $first $clear]
}

# ---------------------------------------------------------------- run

# Runs one loop in its own folder and returns a dict of the trace, the
# dumps, the vtune samples, the stop time and the CPU seconds.
proc logic_bench::run {directory settings} {
    file mkdir $directory
    set deck [file join $directory loop.sp]
    set log [file join $directory loop.log]
    file delete -force [file join $directory vtune.dat] [file join $directory events.vcd]
    set stop [logic_bench::deck $deck $settings]
    set cpu [model::ngspice $deck $log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp {time reversal[^\n]*} $text message]} {
        error "logic_bench: d_cosim met a rejected time step: $message (see $log)"
    }
    if {![regexp {synth_ctrl_full_cosim: (\d+) register writes from registers.txt} $text -> count]
            || $count != [llength [lsearch -all -inline -not -regexp [dict get $settings registers] {^wait }]]} {
        error "logic_bench: the logic did not take the register list (see $log)"
    }
    set result [dict create trace [logic_bench::trace $text] dumps [logic_bench::dumps $text] \
        samples [logic_bench::samples [file join $directory vtune.dat]] stop $stop cpu $cpu]
    if {[dict exists $settings events] && [llength [dict get $settings events]]} {
        dict set result edges [logic_bench::vcd_edges [file join $directory events.vcd] [dict get $settings events]]
    }
    return $result
}

# ---------------------------------------------------------------- relock and cold start

# Reset rises this long after the start of a run, 1.25 reference periods
# in, and the logic sees it released halfway up its 50 ps edge.
proc logic_bench::reset_time {f_ref} {
    return [expr {1.25 / $f_ref}]
}

proc logic_bench::release_time {f_ref} {
    return [expr {[logic_bench::reset_time $f_ref] + 25e-12}]
}

# Bus writes of the logic's trace as a list of {time address data}, time in
# s. A write line that does not parse fails.
proc logic_bench::writes {text} {
    set result {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r "]
        if {![regexp {synth_ctrl_full_cosim: \d+ ps write } $line]} {
            continue
        }
        if {![regexp {synth_ctrl_full_cosim: (\d+) ps write ([0-9a-f]) ([0-9a-f]{4})$} $line -> time address data]} {
            error "logic_bench: write line '[string range $line [string first synth_ctrl_full_cosim: $line] end]' does not parse"
        }
        lappend result [list [expr {$time * 1e-12}] [expr {"0x$address"}] [expr {"0x$data"}]]
    }
    return $result
}

# Time of the write that completes a word (the upper half) at or after
# start. None fails.
proc logic_bench::word_time {writes start} {
    foreach write $writes {
        lassign $write time address
        if {$address == 1 && $time >= $start} {
            return $time
        }
    }
    error "logic_bench: no word write after [format %.4g $start] s"
}

# Lock as the status bit shows it from start on: the first trace time with
# the bit clear, and the first time after that with it set (empty when
# never). A trace that holds nothing from start on fails.
proc logic_bench::lock_from {trace start} {
    set dropped ""
    set declared ""
    set seen 0
    foreach line $trace {
        set time [dict get $line time]
        if {$time < $start} {
            continue
        }
        incr seen
        set locked [expr {[dict get $line status] & 1}]
        if {$dropped eq ""} {
            if {!$locked} {
                set dropped $time
            }
        } elseif {$locked} {
            set declared $time
            break
        }
    }
    if {!$seen} {
        error "logic_bench: no trace line after [format %.4g $start] s"
    }
    return [list $dropped $declared]
}

# Phase error of each refd edge as {time error}: the nearest fb edge less
# the refd edge, in s. Either list empty fails.
proc logic_bench::phase_errors {refd fb} {
    if {![llength $refd] || ![llength $fb]} {
        error "logic_bench: [llength $refd] refd edges and [llength $fb] fb edges, none to pair"
    }
    set result {}
    set index 0
    set last [expr {[llength $fb] - 1}]
    foreach edge $refd {
        while {$index < $last && abs([lindex $fb [expr {$index + 1}]] - $edge) <= abs([lindex $fb $index] - $edge)} {
            incr index
        }
        lappend result [list $edge [expr {[lindex $fb $index] - $edge}]]
    }
    return $result
}

# Time from start until the phase error stays within bound to the end of
# the errors. The run must go on at least tail edges inside the bound, or
# it never settled. No edge after start fails.
proc logic_bench::settle_time {errors start bound {tail 256}} {
    model::check_positive {bound} [list $bound]
    set first ""
    set inside 0
    set seen 0
    foreach pair $errors {
        lassign $pair time error
        if {$time < $start} {
            continue
        }
        if {![model::is_number $error]} {
            error "logic_bench: phase error '$error' at $time s is not a number"
        }
        incr seen
        if {abs($error) > $bound} {
            set first ""
            set inside 0
        } else {
            if {$first eq ""} {
                set first $time
            }
            incr inside
        }
    }
    if {!$seen} {
        error "logic_bench: no phase error after [format %.4g $start] s"
    }
    if {$inside < $tail} {
        error [format "logic_bench: the phase error was not within %.3g ps for the last %d edges (only %d)" \
            [expr {$bound * 1e12}] $tail $inside]
    }
    return [expr {$first - $start}]
}

# Cold start at word_from and, after write_cycles, a word step to word_to
# in one run, with calibration on from the start. The loop takes the
# corner's figures at word_from, and extra settings (the sampler offset,
# the start phase) go on top. Returns the cold start from reset release to
# lock, the relock from the word write to lock at the new word, the time
# until the phase error stays within bound after the write, the bands and
# the CPU seconds. A figure that the run did not reach is empty.
proc logic_bench::relock {directory figures word_from word_to write_cycles relock_cycles {bound 20e-12} {extra {}}} {
    set f_ref 125e6
    set target [expr {6.0 * (4.0 + $word_from / 16777216.0) * $f_ref}]
    set settings [logic_bench::corner_settings $figures $target]
    set t_coarse [dict get $settings t_coarse]
    set gain [expr {round([logic_bench::ideal_gain $word_from $t_coarse])}]
    set ratio [expr {round([logic_bench::ideal_ratio $t_coarse [dict get $settings t_fine]])}]
    set registers [concat [logic_bench::word_writes $word_from] \
        [list [format "7 %04x" $gain] [format "8 %04x" $ratio] "2 0003" "wait $write_cycles"] \
        [logic_bench::word_writes $word_to]]
    set run [logic_bench::run $directory [dict merge $settings $extra [dict create \
        registers $registers cycles [expr {$write_cycles + $relock_cycles}] events {refd fb}]]]

    set trace [dict get $run trace]
    set channel [open [file join $directory loop.log] r]
    set text [read $channel]
    close $channel
    set release [logic_bench::release_time $f_ref]
    set written [logic_bench::word_time [logic_bench::writes $text] [expr {$release + 8 / $f_ref}]]

    # cold start
    lassign [logic_bench::lock_from $trace $release] -> cold
    if {$cold ne "" && $cold > $written} {
        set cold ""
    }
    set before ""
    foreach line $trace {
        if {[dict get $line time] < $written} {
            set before $line
        }
    }

    if {$before eq "" || !([dict get $before status] & 1)} {
        error "logic_bench: the loop was not in lock at the word write, [format %.1f [expr {$written * 1e6}]] us in"
    }

    # relock
    lassign [logic_bench::lock_from $trace $written] dropped relock
    if {$dropped eq ""} {
        error "logic_bench: lock was never dropped after the word change at [format %.1f [expr {$written * 1e6}]] us"
    }
    set errors [logic_bench::phase_errors [dict get $run edges refd] [dict get $run edges fb]]
    if {[catch {logic_bench::settle_time $errors $written $bound} settle]} {
        set settle ""
    }
    set after [lindex $trace end]
    return [dict create \
        cold_start [expr {$cold eq "" ? "" : $cold - $release}] \
        relock [expr {$relock eq "" ? "" : $relock - $written}] \
        settle $settle write $written \
        band_before [expr {$before eq "" ? "" : [dict get $before vco]}] band_after [dict get $after vco] \
        locked_at_end [expr {[dict get $after status] & 1}] cpu [dict get $run cpu]]
}

# ---------------------------------------------------------------- lane clock with calibration running

# Time deviation of the lane clock at count feedback edges from start on:
# each edge less the first, less its whole number of output periods
# t_out, with the least-squares line taken off (a frequency error and a
# slow drift are no spectral line). Successive edges must lie 4 or 5
# output periods apart, as the DMD divides, or the edges or t_out are
# wrong. Fewer edges than count fail.
proc logic_bench::lane_deviations {edges t_out start count} {
    model::check_positive {t_out count} [list $t_out $count]
    set taken {}
    foreach edge $edges {
        if {![model::is_number $edge]} {
            error "logic_bench: feedback edge '$edge' is not a number"
        }
        if {$edge >= $start} {
            lappend taken $edge
            if {[llength $taken] == $count} {
                break
            }
        }
    }
    if {[llength $taken] < $count} {
        error "logic_bench: [llength $taken] feedback edges after [format %.4g $start] s, not $count"
    }
    set first [lindex $taken 0]
    set periods {}
    set deviations {}
    set previous 0
    foreach edge $taken {
        set whole [expr {round(($edge - $first) / $t_out)}]
        if {[llength $periods] && ($whole - $previous < 4 || $whole - $previous > 5)} {
            error [format "logic_bench: feedback edges %.6g and %.6g s lie %d output periods apart" \
                $previous_edge $edge [expr {$whole - $previous}]]
        }
        lappend periods $whole
        lappend deviations [expr {$edge - $first - $whole * $t_out}]
        set previous $whole
        set previous_edge $edge
    }

    # least-squares line over the output periods
    set n [llength $deviations]
    set mean_period [expr {[tcl::mathop::+ {*}$periods] / double($n)}]
    set mean [expr {[tcl::mathop::+ {*}$deviations] / double($n)}]
    set covariance 0.0
    set variance 0.0
    foreach whole $periods value $deviations {
        set covariance [expr {$covariance + ($whole - $mean_period) * ($value - $mean)}]
        set variance [expr {$variance + ($whole - $mean_period) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    set result {}
    foreach whole $periods value $deviations {
        lappend result [expr {$value - $mean - $slope * ($whole - $mean_period)}]
    }
    return $result
}

# Cold start at a word with calibration running and every other register
# at its reset value, as bring-up leaves it: the word, then CONTROL 0x0003.
# The lane clock's worst spectral line and its deterministic jitter are
# taken over count reference cycles from start after the release, with
# the DTC's table and the sampler's offset of the corner in extra. Returns
# the lane figures, the lock and failure times (empty when never), the
# status, gain, ratio and trim at the end, the trim codes read from start
# on and the CPU seconds.
proc logic_bench::calibrating {directory figures word start count {extra {}}} {
    set f_ref 125e6
    set target [expr {6.0 * (4.0 + $word / 16777216.0) * $f_ref}]
    set settings [dict merge [logic_bench::corner_settings $figures $target] $extra]
    set registers [concat [logic_bench::word_writes $word] {"2 0003"}]
    set release [logic_bench::release_time $f_ref]
    set cycles [expr {int(ceil(($release + $start) * $f_ref)) + $count + 16}]
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles $cycles events {fb}]]]

    set trace [dict get $run trace]
    lassign [logic_bench::bit_times $trace 0] locked cleared
    lassign [logic_bench::bit_times $trace 1] failed
    set t_out [expr {1.0 / ((4.0 + $word / 16777216.0) * $f_ref)}]
    set deviations [logic_bench::lane_deviations [dict get $run edges fb] $t_out [expr {$release + $start}] $count]
    set lane [model::lane_figures $deviations $f_ref [expr {1.0 / $t_out}] {}]
    set last [lindex $trace end]
    return [dict merge $lane [dict create \
        lock [expr {$locked eq "" ? "" : $locked - $release}] \
        held [expr {$locked ne "" && $cleared < $locked}] \
        failed [expr {$failed eq "" ? "" : $failed - $release}] \
        status [dict get $last status] gain [dict get $last gain] ratio [dict get $last ratio] \
        trim [dict get $last trim] trims [logic_bench::trims $trace [expr {$release + $start}]] \
        cpu [dict get $run cpu]]]
}

# Worst of the calibration runs' results: the run with the strongest
# line (its name, spur_dbc and spur_hz), the largest deterministic jitter
# and the count of runs whose calibration failed or whose lock was not
# held. No result, or one without these figures, fails.
proc logic_bench::calibration_worst {results} {
    if {![llength $results]} {
        error "logic_bench: no calibration run to judge"
    }
    set worst ""
    set jitter 0.0
    set failures 0
    foreach result $results {
        foreach key {name spur_dbc spur_hz jitter_s failed held} {
            if {![dict exists $result $key]} {
                error "logic_bench: a calibration run gives no $key"
            }
        }
        foreach key {spur_dbc spur_hz jitter_s} {
            if {![model::is_number [dict get $result $key]]} {
                error "logic_bench: a calibration run gives $key = '[dict get $result $key]'"
            }
        }
        if {$worst eq "" || [dict get $result spur_dbc] > [dict get $worst spur_dbc]} {
            set worst $result
        }
        set jitter [expr {max($jitter, [dict get $result jitter_s])}]
        if {[dict get $result failed] ne "" || ![dict get $result held]} {
            incr failures
        }
    }
    return [dict create name [dict get $worst name] spur_dbc [dict get $worst spur_dbc] \
        spur_hz [dict get $worst spur_hz] jitter_s $jitter failures $failures]
}

# The three words of the calibration runs (alpha 0.6003, 0.7030 and
# 0.8003), as {name word}, and the runs' window: 131 us of lane clock from
# 400 us after the release, well after lock at about 211 us.
proc logic_bench::calibration_words {} {
    return {0600 10071362 0703 11794383 0800 13426805}
}
set logic_bench::calibration_start 400e-6
set logic_bench::calibration_count 16384

# The cold start lands and locks by 30,000 cycles at every corner, where
# the word is stepped, and 20,000 cycles more hold the 64 windows of a
# relock with 28 us to spare.
set logic_bench::relock_write  30000
set logic_bench::relock_cycles 20000

# The two steps of 1 % (DR-11): up from alpha 0.600 and down from 0.824,
# as {name word_from word_to}.
proc logic_bench::relock_steps {{f_ref 125e6}} {
    set result {}
    foreach {name word_from scale} {up_from_0600 10066330 1.01 down_from_0824 13824426 0.99} {
        set target [expr {6.0 * (4.0 + $word_from / 16777216.0) * $f_ref * $scale}]
        lappend result [list $name $word_from [logic_bench::word $target $f_ref]]
    }
    return $result
}

# Longest cold start, relock and settling time over the runs' results. A
# figure that any run did not reach is empty, and so is its worst. No
# result fails.
proc logic_bench::relock_worst {results} {
    if {![llength $results]} {
        error "logic_bench: no relock result to judge"
    }
    set worst [dict create]
    foreach name {cold_start relock settle} {
        set value 0.0
        foreach result $results {
            if {![dict exists $result $name]} {
                error "logic_bench: a relock result gives no $name"
            }
            set figure [dict get $result $name]
            if {$figure eq ""} {
                set value ""
                break
            }
            if {![model::is_number $figure]} {
                error "logic_bench: a relock result gives $name = '$figure'"
            }
            set value [expr {max($value, $figure)}]
        }
        dict set worst $name $value
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "figures" && [llength $argv] == 6} {
        logic_bench::write_figures {*}[lrange $argv 1 end]
    } else {
        puts stderr "usage: tclsh lib/logic_bench.tcl figures OUT CORNER VDD MODEL_LOG PUMP_LOG"
        exit 2
    }
}
