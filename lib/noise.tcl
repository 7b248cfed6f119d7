# ----------------------------------------------------------------------------
# noise.tcl   random jitter budget characterised at the corner
# ----------------------------------------------------------------------------

namespace eval noise {
    namespace export budget least_squares kick_steps fourier_fit cycle_mean \
        read_noise_log read_spectrum edge_shape device_groups stage_jitter
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}
source [file join $noise::root lib measure.tcl]
source [file join $noise::root lib ilfd_map.tcl]

# ---------------------------------------------------------------- settings
# Kicks, phases and noise frequencies of the characterisation. The ILFD's
# locking range and noise factor and the reference floor are inputs of the
# estimate, not measured here.
proc noise::defaults {} {
    return [dict create \
        kicks 16  kick_charge 20e-15  kick_width 4e-12  kick_spacing 12.618 \
        fit_crossings 5  settle_periods 5  phases 16  step 2.5e-12 \
        flicker_frequency 1e5  white_frequency 1e7 \
        dtc_coarse 7  dtc_fine 32  vddt 1.0 \
        ilfd_range 0.05  ilfd_factor 2.0  ilfd_l 6e-9  ilfd_q 10  ilfd_coil_f 1.18e9 \
        reference_dbc -150  f_low 1e4  f_high 1e8  band 16]
}

# ---------------------------------------------------------------- numerics

# Least-squares solution of rows x = values by the normal equations.
proc noise::least_squares {rows values} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $values]} {
        error "noise: [llength $values] values for $count rows"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "noise: $count rows for $width unknowns"
    }
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j <= $width} {incr j} {
            lappend line 0.0
        }
        lappend matrix $line
    }
    foreach row $rows value $values {
        if {[llength $row] != $width} {
            error "noise: a row of [llength $row] terms among rows of $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $a * [lindex $row $j]}]
            }
            lset matrix $i $width [expr {[lindex $matrix $i $width] + $a * $value}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} {
            error "noise: the fit is singular"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set result [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $width]
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Fourier series of order harmonics through {phase value} samples on the
# circle, as {a0 a1 b1 a2 b2 ...}.
proc noise::fourier_fit {samples harmonics} {
    set rows {}
    set values {}
    foreach sample $samples {
        lassign $sample phase value
        set row [list 1.0]
        for {set n 1} {$n <= $harmonics} {incr n} {
            lappend row [expr {cos($n * $phase)}] [expr {sin($n * $phase)}]
        }
        lappend rows $row
        lappend values $value
    }
    return [noise::least_squares $rows $values]
}

proc noise::fourier_value {terms phase} {
    set value [lindex $terms 0]
    set n 1
    foreach {a b} [lrange $terms 1 end] {
        set value [expr {$value + $a * cos($n * $phase) + $b * sin($n * $phase)}]
        incr n
    }
    return $value
}

# The kicks' phases must leave no gap wider than a quarter cycle.
proc noise::check_coverage {phases} {
    set pi $noise::pi
    if {[llength $phases] < 8} {
        error "noise: [llength $phases] kick phases are too few"
    }
    set sorted [lsort -real $phases]
    set gap [expr {[lindex $sorted 0] + 2 * $pi - [lindex $sorted end]}]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        set gap [expr {max($gap, $b - $a)}]
    }
    if {$gap > 0.5 * $pi} {
        error [format "noise: the kick phases leave a gap of %.2f rad" $gap]
    }
}

# Mean over the cycle of values at equally spaced phases.
proc noise::cycle_mean {values} {
    if {![llength $values]} {
        error "noise: no values to average over the cycle"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ---------------------------------------------------------------- impulse sensitivity

# Phase step of each kick from the rising crossings of the tank. Crossing
# times around each kick are fitted with one period, a step after the kick
# and a pattern that repeats every three periods, because the divide-by-3
# pulls the tank's periods short, long, long. Returns {phase step} pairs,
# phase in rad after the rising crossing and step in rad (positive is an
# advance).
proc noise::kick_steps {crossings kicks count settle} {
    set pi $noise::pi
    if {[llength $crossings] < 2 * $count + 2} {
        error "noise: [llength $crossings] crossings are too few for the kicks"
    }
    set result {}
    foreach kick $kicks {
        set index 0
        while {$index < [llength $crossings] && [lindex $crossings $index] < $kick} {
            incr index
        }
        set first [expr {$index - $count}]
        set after [expr {$index + $settle}]
        set last [expr {$after + $count - 1}]
        if {$first < 0 || $last >= [llength $crossings]} {
            error "noise: the kick at [format %.4g $kick] s lacks crossings on one side"
        }
        set rows {}
        set values {}
        foreach span [list [list $first [expr {$index - 1}] 0] [list $after $last 1]] {
            lassign $span from to step
            for {set m $from} {$m <= $to} {incr m} {
                lappend rows [list 1.0 [expr {double($m - $index)}] \
                    [expr {$m % 3 == 1 ? 1.0 : 0.0}] [expr {$m % 3 == 2 ? 1.0 : 0.0}] [expr {double($step)}]]
                lappend values [expr {[lindex $crossings $m] - $kick}]
            }
        }
        lassign [noise::least_squares $rows $values] offset period p1 p2 shift
        if {$period <= 0} {
            error "noise: the crossings around the kick at [format %.4g $kick] s do not advance"
        }
        # phase after the mean crossing, the pattern averaged out
        set mean [expr {$offset + ($p1 + $p2) / 3.0}]
        set phase [expr {2 * $pi * (1.0 - $mean / $period - floor(1.0 - $mean / $period))}]
        lappend result [list $phase [expr {-2 * $pi * $shift / $period}]]
    }
    return $result
}

# ---------------------------------------------------------------- ngspice output

# Noise figures printed in a log after marker lines. Each marker is a line
# "noise-run NAME", and the run's "name = value" lines follow it. Returns a
# dict of run name to a dict of vector name to value, with values of a name
# printed twice added as powers.
proc noise::read_noise_log {path} {
    if {![file exists $path]} {
        error "noise: no log at $path"
    }
    set channel [open $path r]
    set runs [dict create]
    set run ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^noise-run\s+(\S+)\s*$} $line -> name]} {
            set run $name
            dict set runs $run [dict create]
            continue
        }
        if {$run eq ""} {
            continue
        }
        if {[regexp {^((?:onoise|inoise)[^=]*[^=\s])\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                close $channel
                error "noise: $path run $run gives '$value' for $name"
            }
            set entries [dict get $runs $run]
            if {[dict exists $entries $name]} {
                set value [expr {hypot([dict get $entries $name], $value)}]
            }
            dict set runs $run $name $value
        }
    }
    close $channel
    if {![dict size $runs]} {
        error "noise: $path holds no noise run"
    }
    dict for {name entries} $runs {
        if {![dict exists $entries onoise_spectrum]} {
            error "noise: run $name in $path gave no output spectrum"
        }
    }
    return $runs
}

# Spectrum written by wrdata of onoise_spectrum: {frequencies densities}.
proc noise::read_spectrum {path} {
    set table [measure::read_table $path]
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $table $name]} {
            error "noise: $path has no column $name"
        }
    }
    set frequencies [dict get $table frequency]
    set densities [dict get $table onoise_spectrum]
    foreach value $densities {
        if {$value < 0} {
            error "noise: $path holds a negative density"
        }
    }
    return [list $frequencies $densities]
}

# Device totals and flicker parts of one run's contributions, as a dict of
# device name to {total flicker} in V/sqrt(Hz). A name that extends another
# by an underscore is one of its parts.
proc noise::device_groups {entries} {
    set devices [dict create]
    dict for {name value} $entries {
        if {![string match onoise_?.* $name]} {
            continue
        }
        set owner ""
        set cut [string last _ $name]
        while {$cut > 0} {
            set prefix [string range $name 0 [expr {$cut - 1}]]
            if {[dict exists $entries $prefix]} {
                set owner $prefix
                break
            }
            set cut [string last _ $name [expr {$cut - 1}]]
        }
        if {$owner eq ""} {
            dict set devices $name [list $value 0.0]
        }
    }
    dict for {name value} $entries {
        if {![regexp {^(.*)_(flicker|1overf)$} $name -> owner]} {
            continue
        }
        if {[dict exists $devices $owner]} {
            lassign [dict get $devices $owner] total flicker
            dict set devices $owner [list $total [expr {hypot($flicker, $value)}]]
        }
    }
    return $devices
}

# Crossing of the mid level by the first edge of v after time, with its
# slope and the full swing's time at that slope.
proc noise::edge_shape {times values after low high} {
    set level [expr {0.5 * ($low + $high)}]
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $after && $value != $previous
                && ($previous - $level) * ($value - $level) <= 0 && $previous != $level} {
            set crossing [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            return [dict create time $crossing slope $slope transition [expr {abs(($high - $low) / $slope)}]]
        }
        set previous_time $time
        set previous $value
    }
    error "noise: no edge crosses [format %.3g $level] V after [format %.4g $after] s"
}

# Timing noise of one switching node. The node's short-circuit noise
# current at its switching state (white density and flicker density at
# flicker_frequency, A^2/Hz) is integrated from the start of the edge to
# its crossing, half the swing's time at the crossing's slope, and the
# charge moves the crossing by the charge over C dV/dt. Returns the white
# variance of the edge (s^2) and its flicker density at flicker_frequency
# (s^2/Hz).
proc noise::stage_jitter {white flicker capacitance slope transition} {
    foreach name {capacitance transition} value [list $capacitance $transition] {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: the stage's $name must be positive, not '$value'"
        }
    }
    if {$white < 0 || $flicker < 0 || $slope == 0} {
        error "noise: the stage's noise or slope is out of range"
    }
    set current [expr {$capacitance * abs($slope)}]
    set window [expr {0.5 * $transition}]
    return [list [expr {$white * $window / (2 * $current ** 2)}] \
        [expr {$flicker * $window ** 2 / $current ** 2}]]
}

# ---------------------------------------------------------------- runner

proc noise::ngspice {deck log} {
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
    }] || [llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]} {
        error "noise: no CPU time was recorded for $deck"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation aborted|simulation interrupted|timestep too small|singular matrix|no convergence} $line]} {
            error "noise: ngspice: $line (see $log)"
        }
    }
    if {$status} {
        error "noise: ngspice: $message (see $log)"
    }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

proc noise::bits {value count high} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {(($value >> $bit) & 1) ? $high : 0}]
    }
    return $result
}

proc noise::interpolate {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "noise: time [format %.4g $time] s lies outside the run"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ---------------------------------------------------------------- oscillator chain decks

# VCO with its coils on the loop band at mid-rail, driving the ILFD on its
# mapped band, whose outputs drive the divide-by-2 with the wires to its
# loads. The bias block feeds all three.
proc noise::chain_text {vdd band} {
    set text "
* ---------------------------------------------------------------- supply and bias
Vsupply  vdd      0    $vdd
Venable  enable_source 0 $vdd
Renable  enable_source enable 50
Cenable  enable   0    5f
Xbias    vdd 0 enable ib_vco ib_ilfd ib_div2 vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Cib      ib_vco   0    20f
Cib_ilfd ib_ilfd  0    20f
Cib_div2 ib_div2  0    20f

* ---------------------------------------------------------------- tuning
Vtuning  tune_source 0 dc [expr {0.5 * $vdd}]
Rtune    tune_source vtune 1k
XCtune   vtune    0    cap_cmim w=21.6u l=21.6u
Cvtune   vtune    0    20f

* ---------------------------------------------------------------- oscillator, dividers and loads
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
Cdividern divider_n 0    10f
Xdiv2     vdd 0 divider_p divider_n ip in qp qn ib_div2 div2
Cip       ip 0 175f
Cin       in 0 175f
Cqp       qp 0 175f
Cqn       qn 0 175f
"
    foreach bit {0 1 2 3 4} level [noise::bits $band 5 $vdd] {
        append text "Vband$bit   band${bit}_source 0 dc $level\nRband$bit   band${bit}_source band$bit 50\n"
    }
    foreach bit {0 1 2 3} level [noise::bits [ilfd_map::code $band] 4 $vdd] {
        append text "Viband$bit  iband${bit}_source 0 dc $level\nRiband$bit  iband${bit}_source iband$bit 50\n"
    }
    return $text
}

# Transient with charge kicks into outp. The kicks fall a non-integer
# number of periods apart, so their phases spread over the cycle whatever
# the band's exact frequency.
proc noise::isf_run {directory header netlist vdd band f_vco settings} {
    dict with settings {}
    set period [expr {1.0 / $f_vco}]
    set start 10e-9
    set points [list 0 0]
    set times {}
    for {set k 0} {$k < $kicks} {incr k} {
        set time [expr {$start + $k * $kick_spacing * $period}]
        lappend times [expr {$time + 0.5 * $kick_width}]
        set peak [expr {2.0 * $kick_charge / $kick_width}]
        lappend points [format %.6e $time] 0 [format %.6e [expr {$time + 0.5 * $kick_width}]] $peak \
            [format %.6e [expr {$time + $kick_width}]] 0
    }
    set stop [expr {$start + ($kicks + 0.2) * $kick_spacing * $period}]
    set deck [file join $directory isf.sp]
    set channel [open $deck w]
    puts $channel "noise, impulse sensitivity of the VCO"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".options method=trap"
    puts $channel [noise::chain_text $vdd $band]
    puts $channel "* ---------------------------------------------------------------- kicks"
    puts $channel "Ikick    0 outp pwl([join $points])"
    puts $channel ".ic v(outp)=0.62 v(outn)=0.58 v(divider_p)=1.25 v(divider_n)=1.15 v(ip)=1.1 v(in)=0.9"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "tran $step $stop 4e-9 $step"
    puts $channel "wrdata [file join $directory isf.dat] v(outp) v(outn) v(divider_p) v(divider_n) v(ip) v(in) v(qp) v(qn) v(xdiv2.clock_p) v(xdiv2.clock_n)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    file delete -force [file join $directory isf.dat]
    set cpu [noise::ngspice $deck [file join $directory isf.log]]
    set result [noise::isf_read [file join $directory isf.dat] $times $start $period $settings]
    dict set result cpu $cpu
    return $result
}

# Kick steps, pinned states, ILFD amplitude and the divide-by-2's I edge
# from the kicked run's table.
proc noise::isf_read {path times start period settings} {
    dict with settings {}
    set table [measure::read_table $path]
    set time [dict get $table time]
    set outp [dict get $table v(outp)]
    set outn [dict get $table v(outn)]
    set difference [lmap p $outp n $outn {expr {$p - $n}}]
    set crossings [measure::crossings $time $difference 0 rise]
    set steps [noise::kick_steps $crossings $times $fit_crossings $settle_periods]

    # one cycle before the first kick for the pinned states
    set before [lsearch -sorted -real -bisect $crossings [expr {$start - 3 * $period}]]
    if {$before < 3} {
        error "noise: too few cycles before the first kick"
    }
    set c0 [lindex $crossings $before]
    set c1 [lindex $crossings $before+1]
    set states {}
    for {set j 0} {$j < $phases} {incr j} {
        set at [expr {$c0 + $j * ($c1 - $c0) / double($phases)}]
        lappend states [list [noise::interpolate $time $outp $at] [noise::interpolate $time $outn $at]]
    }
    set f_run [measure::frequency [lrange $crossings [expr {$before - 3}] $before]]
    set swing [measure::spread [lrange $difference \
        [lsearch -sorted -real -bisect $time [expr {$c0 - 3 * $period}]] \
        [lsearch -sorted -real -bisect $time $c0]]]

    # ILFD amplitude and the divide-by-2's I edge over the same window
    set window_start [lsearch -sorted -real -bisect $time [expr {$c0 - 9 * $period}]]
    set window_end [lsearch -sorted -real -bisect $time $c1]
    set ilfd [lmap p [lrange [dict get $table v(divider_p)] $window_start $window_end] \
        n [lrange [dict get $table v(divider_n)] $window_start $window_end] {expr {$p - $n}}]
    set ilfd_amplitude [expr {0.5 * [measure::spread $ilfd]}]
    set ip [dict get $table v(ip)]
    set in [dict get $table v(in)]
    set i_diff [lmap p $ip n $in {expr {$p - $n}}]
    set swing_i [measure::spread [lrange $i_diff $window_start $window_end]]
    set edge [noise::edge_shape $time $i_diff [expr {$c0 - 6 * $period}] \
        [expr {-0.5 * $swing_i}] [expr {0.5 * $swing_i}]]
    set at [dict get $edge time]
    set div2_state [dict create]
    foreach name {ip in qp qn xdiv2.clock_p xdiv2.clock_n divider_p divider_n} {
        dict set div2_state $name [noise::interpolate $time [dict get $table v($name)] $at]
    }
    return [dict create steps $steps states $states f_vco $f_run swing $swing \
        ilfd_amplitude $ilfd_amplitude div2_edge $edge div2_state $div2_state]
}

# Short-circuit noise current into outp and outn, and into their
# difference, with the tank pinned at each state of the cycle. At f_vco the
# coils' series loss gives the tank's parallel loss noise. Flicker parts
# come from the devices' own terms at flicker_frequency. The same deck then
# gives the low-frequency noise of the varactors' control voltage, channel
# less mean gate, with vtune on its bench source.
proc noise::vco_pinned {directory header netlist vdd band f_vco states settings} {
    dict with settings {}
    set deck [file join $directory vco_noise.sp]
    set channel [open $deck w]
    puts $channel "noise, VCO pinned over the cycle"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [noise::chain_text $vdd $band]
    puts $channel "* ---------------------------------------------------------------- pins and sense"
    puts $channel "Vpinp    pinp 0 dc 0.6 ac 1"
    puts $channel "Vpinn    pinn 0 dc 0.6"
    puts $channel "Vsp      pinp outp 0"
    puts $channel "Vsn      pinn outn 0"
    puts $channel "Hsp      sp 0 Vsp 1"
    puts $channel "Hsn      sn 0 Vsn 1"
    puts $channel "Bcontrol control 0 V = v(xvco.vvar_tune) - 0.5 * v(xvco.gvarp) - 0.5 * v(xvco.gvarn)"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    set j 0
    foreach state $states {
        lassign $state vp vn
        puts $channel "alter vpinp dc = $vp"
        puts $channel "alter vpinn dc = $vn"
        foreach {name output} {p v(sp) n v(sn) d v(sp,sn)} {
            puts $channel "noise $output vpinp lin 1 $f_vco $f_vco"
            puts $channel "echo noise-run white_${name}_$j"
            puts $channel "print onoise_spectrum"
            puts $channel "destroy all"
            puts $channel "noise $output vpinp lin 1 $flicker_frequency $flicker_frequency 1"
            puts $channel "echo noise-run flicker_${name}_$j"
            puts $channel "print all"
            puts $channel "destroy all"
        }
        incr j
    }
    puts $channel "alter vpinp dc = [lindex $states 0 0]"
    puts $channel "alter vpinn dc = [lindex $states 0 1]"
    puts $channel "noise v(control) vpinp dec 5 $f_low $f_high"
    puts $channel "setplot previous"
    puts $channel "wrdata [file join $directory control_noise.dat] onoise_spectrum"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    file delete -force [file join $directory control_noise.dat]
    set log [file join $directory vco_noise.log]
    set cpu [noise::ngspice $deck $log]
    return [dict create runs [noise::read_noise_log $log] \
        control [noise::read_spectrum [file join $directory control_noise.dat]] cpu $cpu]
}

# VCO phase noise at its own carrier, S_phi(f) = W / (2 pi f)^2 +
# F(f) / (2 pi f)^2 + Kvco^2 S_control(f) / f^2. W is the cycle's mean of
# the white noise through the sensitivities of both outputs with their
# correlation, and F holds each device's flicker through the mean of the
# sensitivity weighted by its own modulation. outn's sensitivity is outp's
# half a cycle on.
proc noise::vco_spectrum {steps runs control kvco settings frequencies} {
    dict with settings {}
    set pi $noise::pi
    set samples [lmap step $steps {list [lindex $step 0] [expr {[lindex $step 1] / $kick_charge}]}]
    noise::check_coverage [lmap sample $samples {lindex $sample 0}]
    set terms [noise::fourier_fit $samples 3]
    set white {}
    set device_sums [dict create]
    for {set j 0} {$j < $phases} {incr j} {
        set phase [expr {2 * $pi * $j / double($phases)}]
        set hp [noise::fourier_value $terms $phase]
        set hn [noise::fourier_value $terms [expr {$phase + $pi}]]
        set sp [expr {[dict get $runs white_p_$j onoise_spectrum] ** 2}]
        set sn [expr {[dict get $runs white_n_$j onoise_spectrum] ** 2}]
        set sd [expr {[dict get $runs white_d_$j onoise_spectrum] ** 2}]
        set cross [expr {0.5 * ($sp + $sn - $sd)}]
        lappend white [expr {$hp ** 2 * $sp + $hn ** 2 * $sn + 2 * $hp * $hn * $cross}]

        set groups_p [noise::device_groups [dict get $runs flicker_p_$j]]
        set groups_n [noise::device_groups [dict get $runs flicker_n_$j]]
        set groups_d [noise::device_groups [dict get $runs flicker_d_$j]]
        dict for {device entry} $groups_p {
            set ap [lindex $entry 1]
            set an [expr {[dict exists $groups_n $device] ? [lindex [dict get $groups_n $device] 1] : 0.0}]
            set ad [expr {[dict exists $groups_d $device] ? [lindex [dict get $groups_d $device] 1] : 0.0}]
            if {$ap == 0 && $an == 0} {
                continue
            }
            # one source seen at both outputs, so its two parts carry the sign
            # of their correlation
            set sign [expr {$ap ** 2 + $an ** 2 - $ad ** 2 >= 0 ? 1.0 : -1.0}]
            dict lappend device_sums $device [expr {$hp * $ap + $sign * $hn * $an}]
        }
    }
    set w [noise::cycle_mean $white]
    set flicker 0.0
    set shares [dict create]
    dict for {device values} $device_sums {
        while {[llength $values] < $phases} {
            lappend values 0.0
        }
        set term [expr {[noise::cycle_mean $values] ** 2}]
        set flicker [expr {$flicker + $term}]
        dict set shares $device $term
    }

    lassign $control control_frequencies control_densities
    set result {}
    foreach f $frequencies {
        set omega2 [expr {(2 * $pi * $f) ** 2}]
        set density [noise::log_interpolate $control_frequencies $control_densities $f]
        lappend result [expr {$w / $omega2 + $flicker * $flicker_frequency / $f / $omega2 + ($kvco * $density / $f) ** 2}]
    }
    set values [lmap sample $samples {lindex $sample 1}]
    set rms [expr {sqrt([noise::cycle_mean [lmap v $values {expr {$v ** 2}}]])}]
    return [dict create psd $result white $w flicker $flicker terms $terms \
        isf_rms $rms isf_dc [lindex $terms 0] devices $shares]
}

# Log-log interpolation of a density, held flat beyond the measured ends.
proc noise::log_interpolate {frequencies densities f} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "noise: a spectrum needs two or more points"
    }
    if {$f <= [lindex $frequencies 0]} {
        return [lindex $densities 0]
    }
    if {$f >= [lindex $frequencies end]} {
        return [lindex $densities end]
    }
    set index [lsearch -sorted -real -bisect $frequencies $f]
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set d0 [expr {max([lindex $densities $index], 1e-300)}]
    set d1 [expr {max([lindex $densities $index+1], 1e-300)}]
    return [expr {exp(log($d0) + (log($d1) - log($d0)) * log($f / $f0) / log($f1 / $f0))}]
}

# ---------------------------------------------------------------- switching stages

# Pinned noise and capacitance of switching nodes. Each node has a noiseless
# pin, open at 1 TOhm. A stage pins its input at the level that the run
# showed at the output's crossing and its output at mid-swing, senses the
# output pin's current, and takes the node's capacitance from the pin's
# admittance at 100 MHz. Alternate stages are pinned together, so that
# every node of the chain is held and the operating point converges at
# once.
proc noise::pinned_stages {directory name body nodes stages settings} {
    dict with settings {}
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel "noise, $name switching stages"
    puts $channel $body
    # Newton and gmin stepping fail on the DTC's latches even with the chain
    # held, and source stepping alone finds the point in a third of the time.
    puts $channel ".options noopiter gminsteps=0"
    puts $channel "* ---------------------------------------------------------------- pins"
    set index 0
    foreach node $nodes {
        puts $channel "Vpin$index pin_source$index 0 dc 0 ac 0"
        puts $channel "Vsense$index pin_source$index pin_sense$index 0"
        puts $channel "Rpin$index pin_sense$index $node 1e12 noisy=0"
        puts $channel "Hsense$index sensed$index 0 Vsense$index 1"
        dict set number $node $index
        incr index
    }
    puts $channel ".control"
    puts $channel "set num_threads=1"
    set order {}
    foreach parity {0 1} {
        set members {}
        set used [dict create]
        for {set k $parity} {$k < [llength $stages]} {incr k 2} {
            lassign [lindex $stages $k] input level_in output level_out
            foreach node [list $input $output] level [list $level_in $level_out] {
                if {[dict exists $used $node] && [dict get $used $node] != $level} {
                    error "noise: node $node is pinned twice in one group"
                }
                dict set used $node $level
            }
            lappend members $k
        }
        dict for {node level} $used {
            set i [dict get $number $node]
            puts $channel "alter vpin$i dc = $level"
            puts $channel "alter rpin$i = 1e-3"
        }
        foreach k $members {
            set o [dict get $number [lindex $stages $k 2]]
            puts $channel "alter @vpin$o\[acmag\] = 1"
            foreach {label f} [list low $flicker_frequency high $white_frequency] {
                puts $channel "noise v(sensed$o) vpin$o lin 1 $f $f"
                puts $channel "echo noise-run ${label}_$k"
                puts $channel "print onoise_spectrum"
                puts $channel "destroy all"
            }
            puts $channel "ac lin 1 1e8 1e8"
            puts $channel "echo admittance $k"
            puts $channel "print imag(i(vsense$o))"
            puts $channel "destroy all"
            puts $channel "alter @vpin$o\[acmag\] = 0"
        }
        dict for {node level} $used {
            puts $channel "alter rpin[dict get $number $node] = 1e12"
        }
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [file join $directory $name.log]
    set cpu [noise::ngspice $deck $log]

    # The admittance line is printed by name, so it is read apart.
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set admittances [regexp -all -inline -line {^admittance (\d+)\s*\n\s*imag\(i\(vsense\d+\)\)\s*=\s*(\S+)} $text]
    set found [dict create]
    foreach {line k value} $admittances {
        dict set found $k [expr {$value / (2 * $noise::pi * 1e8)}]
    }
    set capacitances {}
    for {set k 0} {$k < [llength $stages]} {incr k} {
        if {![dict exists $found $k]} {
            error "noise: $log gives no admittance for stage $k"
        }
        lappend capacitances [dict get $found $k]
    }
    set runs [noise::read_noise_log $log]
    set result {}
    set k 0
    foreach stage $stages capacitance $capacitances {
        set low [expr {[dict get $runs low_$k onoise_spectrum] ** 2}]
        set high [expr {[dict get $runs high_$k onoise_spectrum] ** 2}]
        set ratio [expr {$flicker_frequency / $white_frequency}]
        set flicker [expr {max(0.0, ($low - $high) / (1 - $ratio))}]
        set white [expr {max(0.0, $high - $flicker * $ratio)}]
        lappend result [dict create white $white flicker $flicker capacitance $capacitance]
        incr k
    }
    return [list $result $cpu]
}

# DTC path of a coarse code: each stage as {input output} nodes. The coarse
# bits pick tap da(4 + 2 a) of section A and db(1 + 8 b) of section B.
proc noise::dtc_path {coarse} {
    set tap_a [expr {4 + 2 * ($coarse & 3)}]
    set tap_b [expr {1 + 8 * (($coarse >> 2) & 3)}]
    set stages [list {ref xdtc.pulse_n} {xdtc.pulse_n xdtc.fine} {xdtc.fine xdtc.fine_out} \
        {xdtc.fine_out xdtc.ra3}]
    for {set k 4} {$k < $tap_a} {incr k} {
        lappend stages [list xdtc.ra[expr {$k - 1}] xdtc.ra$k]
    }
    lappend stages [list xdtc.ra[expr {$tap_a - 1}] xdtc.da$tap_a] [list xdtc.ma xdtc.rb0]
    for {set k 1} {$k < $tap_b} {incr k} {
        lappend stages [list xdtc.rb[expr {$k - 1}] xdtc.rb$k]
    }
    lappend stages [list xdtc.rb[expr {$tap_b - 1}] xdtc.db$tap_b] {xdtc.mb xdtc.out_a} \
        {xdtc.out_a xdtc.out_b} {xdtc.out_b refd} {refd xpfd.refd_a} {xpfd.refd_a xpfd.refd_clk}
    return $stages
}

# DTC at one code with its phase detector load, on its timing rail. The
# reference comes through 50 Ohm from a smooth square of 40 ps edges.
proc noise::dtc_text {header netlist vddt f_ref coarse fine phase} {
    set text ".include $header\n.include $netlist\n"
    append text "
* ---------------------------------------------------------------- supplies and reference
Vtiming  vddt     0    $vddt
Bref     ref_source 0  V = $vddt / (1 + exp(-112 * sin(6.283185307 * $f_ref * (time - $phase))))
Rref     ref_source ref 50
"
    set names {cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5}
    set levels [concat [noise::bits $coarse 4 $vddt] [noise::bits $fine 6 $vddt]]
    foreach name $names level $levels {
        append text "V$name ${name}_source 0 dc $level\nR$name ${name}_source $name 50\n"
    }
    append text "
* ---------------------------------------------------------------- DTC and phase detector
Xdtc     vddt 0 ref [join $names] refd dtc
Xpfd     vddt 0 refd 0 up upb dn dnb early vddt 0 0 0 0 0 pfd
Cwire    refd     0    5f
"
    return $text
}

proc noise::dtc_jitter {directory header netlist settings f_ref} {
    dict with settings {}
    set phase 0.7e-9
    set period [expr {1.0 / $f_ref}]
    set stop [expr {$phase + $period + 6e-9}]
    set stages [noise::dtc_path $dtc_coarse]
    set nodes {}
    foreach stage $stages {
        foreach node $stage {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set body [noise::dtc_text $header $netlist $vddt $f_ref $dtc_coarse $dtc_fine $phase]
    set deck [file join $directory dtc_edge.sp]
    set channel [open $deck w]
    puts $channel "noise, DTC edge"
    puts $channel $body
    puts $channel ".options method=trap"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "tran 5p $stop 0 5p"
    puts $channel "wrdata [file join $directory dtc_edge.dat] [join [lmap node $nodes {format v(%s) $node}]]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    file delete -force [file join $directory dtc_edge.dat]
    set cpu [noise::ngspice $deck [file join $directory dtc_edge.log]]

    set table [measure::read_table [file join $directory dtc_edge.dat]]
    set time [dict get $table time]
    set edge_time [expr {$phase + $period - 0.1e-9}]
    set pinned {}
    set shapes {}
    foreach stage $stages {
        lassign $stage input output
        set shape [noise::edge_shape $time [dict get $table v($output)] $edge_time 0 $vddt]
        set level [noise::interpolate $time [dict get $table v($input)] [dict get $shape time]]
        lappend pinned [list $input $level $output [expr {0.5 * $vddt}]]
        lappend shapes $shape
    }
    lassign [noise::pinned_stages $directory dtc_pins $body $nodes $pinned $settings] noises seconds
    set cpu [expr {$cpu + $seconds}]

    set dtc [list 0.0 0.0]
    set pfd [list 0.0 0.0]
    set details {}
    foreach stage $stages shape $shapes entry $noises {
        lassign [noise::stage_jitter [dict get $entry white] [dict get $entry flicker] \
            [dict get $entry capacitance] [dict get $shape slope] [dict get $shape transition]] white flicker
        set group [expr {[string match xpfd.* [lindex $stage 1]] ? "pfd" : "dtc"}]
        lassign [set $group] w f
        set $group [list [expr {$w + $white}] [expr {$f + $flicker}]]
        lappend details [list [lindex $stage 1] [expr {sqrt($white) * 1e15}]]
    }
    return [dict create dtc $dtc pfd $pfd stages $details cpu $cpu]
}

# ---------------------------------------------------------------- divide-by-2

# The I latch's output with the clock, the Q latch and the I outputs pinned
# at the run's state at its I crossing. The differential crossing halves
# the single-ended variance.
proc noise::div2_jitter {directory header netlist vdd state edge settings} {
    set body ".include $header\n.include $netlist\n
Vsupply  vdd      0    $vdd
Venable  enable_source 0 $vdd
Renable  enable_source enable 50
Xbias    vdd 0 enable ib_div2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Cib_div2 ib_div2  0    20f
Xdiv2    vdd 0 ckp ckn ip in qp qn ib_div2 div2
Cip       ip 0 175f
Cin       in 0 175f
Cqp       qp 0 175f
Cqn       qn 0 175f
Vckp     ckp 0 dc [dict get $state divider_p]
Vckn     ckn 0 dc [dict get $state divider_n]
"
    set level [expr {0.5 * ([dict get $state ip] + [dict get $state in])}]
    set nodes {in xdiv2.clock_p xdiv2.clock_n qp qn ip}
    set noise_body $body
    # The clock gates, Q and in stay closed through the run.
    foreach node {xdiv2.clock_p xdiv2.clock_n qp qn} {
        append noise_body "Vhold_[string map {. _} $node] hold_[string map {. _} $node] 0 dc [dict get $state $node]\n"
        append noise_body "Rhold_[string map {. _} $node] hold_[string map {. _} $node] $node 1e-3 noisy=0\n"
    }
    lassign [noise::pinned_stages $directory div2_pins $noise_body {in ip} \
        [list [list in $level ip $level]] $settings] noises cpu
    set entry [lindex $noises 0]
    set slope [expr {0.5 * [dict get $edge slope]}]
    lassign [noise::stage_jitter [dict get $entry white] [dict get $entry flicker] \
        [dict get $entry capacitance] $slope [dict get $edge transition]] white flicker
    return [dict create white [expr {0.5 * $white}] flicker [expr {0.5 * $flicker}] cpu $cpu]
}

# ---------------------------------------------------------------- pump and filter

# Pump held with both switches on at mid-rail: the short-circuit noise
# current into vtune. In lock each side conducts only during its pulse, so
# the density is weighted by the pulse's share of the reference period.
proc noise::pump_noise {directory header netlist vdd settings} {
    dict with settings {}
    set deck [file join $directory pump_noise.sp]
    set channel [open $deck w]
    puts $channel "noise, pump current in lock
.include $header
.include $netlist
Vsupply  vdd      0    $vdd
Venable  en_source 0   $vdd
Renable  en_source en  50
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg      0    20f
Vhigh    high     0    $vddt
Vlow     low      0    0
Rup      high     up   50
Rupb     low      upb  50
Rdn      high     dn   50
Rdnb     low      dnb  50
Xcp      vdd 0 vbg up upb dn dnb pump_out cp
Vsense   pump_out held 0
Vhold    held     0    dc [expr {0.5 * $vdd}] ac 1
Hsense   sensed   0    Vsense 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sensed) vhold dec 5 $f_low $f_high
setplot previous
wrdata [file join $directory pump_noise.dat] onoise_spectrum
.endc
.end"
    close $channel
    file delete -force [file join $directory pump_noise.dat]
    set cpu [noise::ngspice $deck [file join $directory pump_noise.log]]
    return [list [noise::read_spectrum [file join $directory pump_noise.dat]] $cpu]
}

# Density of a current that flows for a share duty of each reference
# period. The floor at the top of the sweep is wideband and folds into the
# band in proportion to duty, while the slow rest above it is averaged over
# each period and scales with duty squared.
proc noise::gated {densities duty} {
    if {$duty <= 0 || $duty > 1} {
        error "noise: the pump's duty [format %.4g $duty] lies outside 0 to 1"
    }
    set floor [expr {[lindex $densities end] ** 2}]
    return [lmap d $densities {expr {$duty * $floor + $duty ** 2 * max(0.0, $d ** 2 - $floor)}}]
}

# Up and down pulse widths in lock: edges aligned, the detector driving the
# pump into the filter.
proc noise::pump_pulses {directory header netlist vdd settings f_ref} {
    dict with settings {}
    set period [expr {1.0 / $f_ref}]
    set first 5e-9
    set edge 50e-12
    set cycles 4
    set clocks {}
    foreach width [list 1.5e-9 [expr {0.5 * $period}]] {
        set points [list 0 0]
        for {set k 0} {$k < $cycles} {incr k} {
            set time [expr {$first + $k * $period}]
            lappend points [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] $vddt \
                [expr {$time + $width - $edge / 2}] $vddt [expr {$time + $width + $edge / 2}] 0
        }
        lappend clocks "pwl([join [lmap value $points {format %.10g $value}]])"
    }
    set stop [expr {$first + ($cycles - 1) * $period + 3e-9}]
    set deck [file join $directory pulses.sp]
    set channel [open $deck w]
    puts $channel "noise, pump pulses in lock
.include $header
.include $netlist
.options method=trap
Vsupply  vdd      0    $vdd
Vtiming  vddt     0    $vddt
Venable  en_source 0   $vdd
Renable  en_source en  50
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg      0    20f
Vref     ref_source 0  [lindex $clocks 0]
Rref     ref_source refd 50
Crefd    refd     0    5f
Vfb      fb_source 0   [lindex $clocks 1]
Rfb      fb_source fb  50
Cfb      fb       0    10f
Xpfd     vddt 0 refd fb up upb dn dnb early pre_t 0 0 0 0 0 pfd
Vpret    pret_source 0 pwl(0 $vddt 2.5e-9 $vddt 2.55e-9 0)
Rpret    pret_source pre_t 50
Cpret    pre_t    0    5f
Cup      up       0    10f
Cupb     upb      0    10f
Cdn      dn       0    10f
Cdnb     dnb      0    10f
Cearly   early    0    5f
Xcp      vdd 0 vbg up upb dn dnb vtune cp
Cvtune   vtune    0    20f
Vpreset  preset_source 0 pwl(0 $vdd 2.5e-9 $vdd 2.55e-9 0)
Rpreset  preset_source pre 50
Cpre     pre      0    5f
Xlpf     vdd 0 vtune pre lpf
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $stop 0 10p
wrdata [file join $directory pulses.dat] v(up) v(dn)
.endc
.end"
    close $channel
    file delete -force [file join $directory pulses.dat]
    set cpu [noise::ngspice $deck [file join $directory pulses.log]]
    set table [measure::read_table [file join $directory pulses.dat]]
    set time [dict get $table time]
    set level [expr {0.5 * $vddt}]
    set widths {}
    foreach name {v(up) v(dn)} {
        set rises [measure::crossings $time [dict get $table $name] $level rise]
        set falls [measure::crossings $time [dict get $table $name] $level fall]
        set from [expr {$first + ($cycles - 2) * $period - 1e-9}]
        set rise [measure::nearest_after $rises $from]
        set fall [measure::nearest_after $falls $rise]
        lappend widths [expr {$fall - $rise}]
    }
    return [list $widths $cpu]
}

# Open-loop noise voltage on vtune from the filter and the idle pump, with
# the VCO's tuning port as load. A 1 GOhm resistor gives vtune its DC level.
# Contributions are summed by block, so the VCO's own tuning network stays
# with the VCO.
proc noise::filter_noise {directory header netlist vdd settings} {
    dict with settings {}
    set frequencies {}
    for {set k 0} {$k <= 8} {incr k} {
        lappend frequencies [expr {$f_low * pow($f_high / $f_low, $k / 8.0)}]
    }
    set deck [file join $directory filter_noise.sp]
    set channel [open $deck w]
    puts $channel "noise, filter and idle pump on vtune
.include $header
.include $netlist
Vsupply  vdd      0    $vdd
Venable  en_source 0   $vdd
Renable  en_source en  50
Vpreset  pre      0    0
Xlpf     vdd 0 vtune pre lpf
Itest    0        vtune dc 0 ac 1
Vmid     mid      0    [expr {0.5 * $vdd}]
Rlevel   mid      vtune 1e9 noisy=0
Xbandgap vdd 0 en vbg bandgap
Vlow     low      0    0
Vhigh    high     0    $vddt
Rup      low      up   50
Rupb     high     upb  50
Rdn      low      dn   50
Rdnb     high     dnb  50
Xcp      vdd 0 vbg up upb dn dnb vtune cp
Xbias    vdd 0 en ib_vco vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Xvco     vdd 0 vtune band0 band0 band0 band0 band0 outp outn ctap ib_vco vco
Rband    band0    0    50
Xcoilp   outp     ctap 0 coil_pi l=1n q=10 f=3.5g cp=40f
Xcoiln   ctap     outn 0 coil_pi l=1n q=10 f=3.5g cp=40f
.control
set num_threads=1"
    set k 0
    foreach f $frequencies {
        puts $channel "noise v(vtune) itest lin 1 $f $f 1"
        puts $channel "echo noise-run filter_$k"
        puts $channel "print all"
        puts $channel "destroy all"
        incr k
    }
    puts $channel ".endc\n.end"
    close $channel
    set log [file join $directory filter_noise.log]
    set cpu [noise::ngspice $deck $log]
    set runs [noise::read_noise_log $log]
    set filter {}
    set pump {}
    for {set k 0} {$k < [llength $frequencies]} {incr k} {
        set sums [dict create filter 0.0 pump 0.0]
        dict for {device entry} [noise::device_groups [dict get $runs filter_$k]] {
            set group [expr {[string match onoise_?.xlpf.* $device] ? "filter"
                : [string match onoise_?.xcp.* $device] || [string match onoise_?.xbandgap.* $device] ? "pump" : ""}]
            if {$group ne ""} {
                dict set sums $group [expr {[dict get $sums $group] + [lindex $entry 0] ** 2}]
            }
        }
        lappend filter [dict get $sums filter]
        lappend pump [dict get $sums pump]
    }
    return [dict create frequencies $frequencies filter $filter pump $pump cpu $cpu]
}

# ---------------------------------------------------------------- budget

proc noise::grid {f_low f_high {per_decade 10}} {
    set count [expr {int(round(log10($f_high / $f_low) * $per_decade))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$f_low * pow(10.0, $k / double($per_decade))}]
    }
    return $result
}

proc noise::json_list {values} {
    return "\[[join [lmap value $values {format %.6e $value}] ", "]\]"
}

# Writes the sources for the budget tool and runs it. Returns a dict of
# the total, each source's jitter and share, and the table's path.
proc noise::run_budget {directory loop sources f_low f_high} {
    variable root
    set path [file join $directory noise_sources.json]
    set channel [open $path w]
    puts $channel "\{"
    puts $channel "  \"loop\": \{"
    set fields {}
    foreach key {icp r1 c1 c2 kvco ratio f_ref divide} {
        lappend fields "    \"$key\": [format %.6e [dict get $loop $key]]"
    }
    puts $channel [join $fields ",\n"]
    puts $channel "  \},"
    puts $channel "  \"band\": [noise::json_list [list $f_low $f_high]],"
    puts $channel "  \"sources\": \["
    set entries {}
    foreach source $sources {
        lappend entries "    \{\"name\": \"[dict get $source name]\", \"kind\": \"[dict get $source kind]\",\n     \"frequency\": [noise::json_list [dict get $source frequency]],\n     \"psd\": [noise::json_list [dict get $source psd]]\}"
    }
    puts $channel [join $entries ",\n"]
    puts $channel "  \]"
    puts $channel "\}"
    close $channel

    global env
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    set table [file join $directory phase_noise.dat]
    set output [exec $python [file join $root tools noise_budget.py] $path --table $table 2>@1]
    set result [dict create table $table jitter {} share {}]
    set seen 0
    foreach line [split $output "\n"] {
        if {[regexp {^source\s+(\S+)\s+(\S+)\s+ps\s+(\S+)\s+%} $line -> name jitter share]} {
            dict set result jitter $name $jitter
            dict set result share $name $share
        } elseif {[regexp {^total\s+(\S+)\s+ps} $line -> total]} {
            dict set result total $total
            set seen 1
        }
    }
    if {!$seen || [dict size [dict get $result jitter]] != [llength $sources]} {
        error "noise: the budget tool gave no total for every source:\n$output"
    }
    return $result
}

# Random jitter estimate at the lane clock. loop holds icp (A), r1 (Ohm),
# c1 and c2 (F), kvco (Hz/V at the VCO), ratio (f_vco / f_ref), f_ref (Hz)
# and t_coarse (s), and may hold band and any key of noise::defaults.
proc noise::budget {directory header netlist vdd loop} {
    set settings [noise::defaults]
    dict for {key value} $loop {
        if {[dict exists $settings $key]} {
            dict set settings $key $value
        }
    }
    foreach key {icp r1 c1 c2 kvco ratio f_ref} {
        if {![dict exists $loop $key] || ![string is double -strict [dict get $loop $key]]
                || [dict get $loop $key] <= 0} {
            error "noise: the loop needs a positive $key"
        }
    }
    dict with settings {}
    set f_ref [dict get $loop f_ref]
    set ratio [dict get $loop ratio]
    set kvco [dict get $loop kvco]
    set f_vco [expr {$ratio * $f_ref}]
    set directory [file normalize $directory]
    file mkdir $directory
    set cpu 0.0
    set frequencies [noise::grid $f_low $f_high]
    set sources {}

    # oscillator chain
    set isf [noise::isf_run $directory $header $netlist $vdd $band $f_vco $settings]
    set cpu [expr {$cpu + [dict get $isf cpu]}]
    set f_run [dict get $isf f_vco]
    set pinned [noise::vco_pinned $directory $header $netlist $vdd $band $f_run [dict get $isf states] $settings]
    set cpu [expr {$cpu + [dict get $pinned cpu]}]
    set vco [noise::vco_spectrum [dict get $isf steps] [dict get $pinned runs] [dict get $pinned control] \
        $kvco $settings $frequencies]
    lappend sources [dict create name vco kind vco frequency $frequencies psd [dict get $vco psd]]

    # pump and filter
    lassign [noise::pump_pulses $directory $header $netlist $vdd $settings $f_ref] widths seconds
    set cpu [expr {$cpu + $seconds}]
    set duty [expr {0.5 * ([lindex $widths 0] + [lindex $widths 1]) * $f_ref}]
    lassign [noise::pump_noise $directory $header $netlist $vdd $settings] spectrum seconds
    set cpu [expr {$cpu + $seconds}]
    lassign $spectrum pump_frequencies pump_densities
    lappend sources [dict create name pump kind vtune_i frequency $pump_frequencies \
        psd [noise::gated $pump_densities $duty]]
    set filter [noise::filter_noise $directory $header $netlist $vdd $settings]
    set cpu [expr {$cpu + [dict get $filter cpu]}]
    lappend sources [dict create name filter kind vtune_v frequency [dict get $filter frequencies] \
        psd [dict get $filter filter]]

    # DTC and phase detector edges, white per reference edge and flicker
    set dtc [noise::dtc_jitter $directory $header $netlist $settings $f_ref]
    set cpu [expr {$cpu + [dict get $dtc cpu]}]
    set scale [expr {(2 * $noise::pi * $f_ref) ** 2}]
    foreach name {dtc pfd} factor {1.0 2.0} {
        lassign [dict get $dtc $name] white flicker
        lappend sources [dict create name $name kind ref frequency $frequencies \
            psd [lmap f $frequencies {expr {$factor * $scale * (2 * $white / $f_ref + $flicker * $flicker_frequency / $f)}}]]
    }

    # ILFD and divide-by-2, inside the loop at the lane clock
    set div2 [noise::div2_jitter $directory $header $netlist $vdd [dict get $isf div2_state] \
        [dict get $isf div2_edge] $settings]
    set cpu [expr {$cpu + [dict get $div2 cpu]}]
    set f_lane [expr {$f_vco / 6.0}]
    set f_ilfd [expr {$f_run / 3.0}]
    set resistance [expr {2 * (2 * $noise::pi * $f_ilfd * $ilfd_l) ** 2 / (2 * $noise::pi * $ilfd_coil_f * $ilfd_l / $ilfd_q)}]
    set quality [expr {$ilfd_q * $f_ilfd / $ilfd_coil_f}]
    set power [expr {[dict get $isf ilfd_amplitude] ** 2 / (2 * $resistance)}]
    set temperature [expr {[info exists ::env(SIGNOFF_TEMP)] && $::env(SIGNOFF_TEMP) ne "" ? $::env(SIGNOFF_TEMP) + 273.15 : 300.15}]
    set floor [expr {2 * $ilfd_factor * $noise::boltzmann * $temperature / $power}]
    set lock [expr {0.5 * $ilfd_range * $f_ilfd}]
    set lane_scale [expr {(2 * $noise::pi * $f_lane) ** 2}]
    lappend sources [dict create name ilfd_div2 kind lane_hp frequency $frequencies \
        psd [lmap f $frequencies {expr {
            0.25 * 2 * $floor * ($f_ilfd / (2 * $quality * $f)) ** 2 * $f ** 2 / ($f ** 2 + $lock ** 2)
            + $lane_scale * (2 * [dict get $div2 white] / $f_lane + [dict get $div2 flicker] * $flicker_frequency / $f)}}]]

    # reference floor
    lappend sources [dict create name reference kind ref frequency $frequencies \
        psd [lmap f $frequencies {expr {2 * pow(10.0, $reference_dbc / 10.0)}}]]

    set budget_loop [dict merge [dict filter $loop key icp r1 c1 c2 kvco ratio f_ref] [dict create divide 6]]
    set result [noise::run_budget $directory $budget_loop $sources $f_low $f_high]
    set at_1mhz [lindex [dict get $vco psd] [lsearch -real -sorted -bisect $frequencies 1e6]]
    dict set result vco_1mhz_dbc [expr {10 * log10(0.5 * $at_1mhz)}]
    dict set result isf_rms [dict get $vco isf_rms]
    dict set result isf_dc [dict get $vco isf_dc]
    dict set result duty $duty
    dict set result dtc_edge_fs [expr {sqrt([lindex [dict get $dtc dtc] 0]) * 1e15}]
    dict set result pfd_edge_fs [expr {sqrt([lindex [dict get $dtc pfd] 0]) * 1e15}]
    dict set result div2_edge_fs [expr {sqrt([dict get $div2 white]) * 1e15}]
    dict set result f_vco $f_run
    dict set result ilfd_amplitude [dict get $isf ilfd_amplitude]
    dict set result jitter_random_ps [dict get $result total]
    dict set result cpu $cpu
    return $result
}
