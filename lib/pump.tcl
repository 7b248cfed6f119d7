# ----------------------------------------------------------------------------
# pump.tcl   charge, balance, sampler and spur figures of the pump
# ----------------------------------------------------------------------------

namespace eval pump {
    namespace export charges line_fit zero_crossing flip_offset tone \
        spur_dbc series_rc read_cpu halve nearest_code trim_figures \
        mean_current current_mismatch tune_levels switched_currents
}

# ---------------------------------------------------------------- checks

# True for a finite number as ngspice writes it. Tcl's own test would
# accept nan and inf.
proc pump::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc pump::check_pairs {first second what} {
    if {[llength $first] != [llength $second]} {
        error "pump: [llength $first] $what for [llength $second] values"
    }
    foreach value [concat $first $second] {
        if {![pump::is_number $value]} {
            error "pump: '$value' is not a number"
        }
    }
}

proc pump::check_rising {values what} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {
            error "pump: $what are not strictly rising at $next"
        }
    }
}

# Value at time, linearly interpolated between the samples around it.
proc pump::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "pump: time $time lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set span [expr {[lindex $times $high] - $start}]
    if {$span <= 0} {
        return [lindex $values $high]
    }
    set share [expr {($time - $start) / $span}]
    return [expr {[lindex $values $low] + $share * ([lindex $values $high] - [lindex $values $low])}]
}

# ---------------------------------------------------------------- charge

# Integral of current between successive boundaries, one value per interval.
# Samples may be unevenly spaced. The trapezoid rule is exact for the
# piecewise-linear waveform that the simulator returns.
proc pump::charges {times currents boundaries} {
    pump::check_pairs $times $currents times
    if {[llength $times] < 2} {
        error "pump: [llength $times] samples hold no interval"
    }
    pump::check_rising $times times
    if {[llength $boundaries] < 2} {
        error "pump: [llength $boundaries] boundaries hold no interval"
    }
    pump::check_rising $boundaries boundaries

    set result {}
    foreach start [lrange $boundaries 0 end-1] stop [lrange $boundaries 1 end] {
        set previous_time $start
        set previous [pump::value_at $times $currents $start]
        set area 0.0
        foreach time $times current $currents {
            if {$time <= $start} {
                continue
            }
            if {$time >= $stop} {
                break
            }
            set area [expr {$area + 0.5 * ($previous + $current) * ($time - $previous_time)}]
            set previous_time $time
            set previous $current
        }
        set last [pump::value_at $times $currents $stop]
        lappend result [expr {$area + 0.5 * ($previous + $last) * ($stop - $previous_time)}]
    }
    return $result
}

# ---------------------------------------------------------------- balance

# Least-squares line through the points. Returns slope and intercept.
proc pump::line_fit {xs ys} {
    pump::check_pairs $xs $ys points
    set count [llength $xs]
    if {$count < 2} {
        error "pump: $count points give no line"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    if {$variance == 0} {
        error "pump: points share one abscissa and give no line"
    }
    set slope [expr {$covariance / $variance}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Offset at which the values cross zero, interpolated between the two
# samples around the only sign change.
proc pump::zero_crossing {offsets values} {
    pump::check_pairs $offsets $values offsets
    pump::check_rising $offsets offsets
    set found {}
    set count 0
    foreach x0 [lrange $offsets 0 end-1] x1 [lrange $offsets 1 end] \
        y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$y0 == 0} {
            set crossing $x0
        } elseif {($y0 < 0 && $y1 > 0) || ($y0 > 0 && $y1 < 0)} {
            set crossing [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        } else {
            continue
        }
        incr count
        set found $crossing
    }
    if {[lindex $values end] == 0 && [llength $values] > 0} {
        incr count
        set found [lindex $offsets end]
    }
    if {$count == 0} {
        error "pump: the values do not cross zero within the offsets"
    }
    if {$count > 1} {
        error "pump: the values cross zero $count times"
    }
    return $found
}

# ---------------------------------------------------------------- sampler

# Offset midway between the two samples where a 0/1 decision changes.
# Returns the offset and the decision below it.
proc pump::flip_offset {offsets bits} {
    pump::check_pairs $offsets $bits offsets
    pump::check_rising $offsets offsets
    foreach bit $bits {
        if {$bit != 0 && $bit != 1} {
            error "pump: decision '$bit' is not 0 or 1"
        }
    }
    set flips {}
    foreach x0 [lrange $offsets 0 end-1] x1 [lrange $offsets 1 end] \
        b0 [lrange $bits 0 end-1] b1 [lrange $bits 1 end] {
        if {$b0 != $b1} {
            lappend flips [expr {0.5 * ($x0 + $x1)}] $b0
        }
    }
    if {![llength $flips]} {
        error "pump: the decision does not change within the offsets"
    }
    if {[llength $flips] > 2} {
        error "pump: the decision changes [expr {[llength $flips] / 2}] times"
    }
    return $flips
}

# Halves a bracket of the sampler's decision point. low is an offset where
# early was high (fb first) and high one where it was low. The offset
# midway gave decision, and the half that still holds the flip is kept.
proc pump::halve {low high decision} {
    foreach value [list $low $high] {
        if {![pump::is_number $value]} {
            error "pump: '$value' is not a number"
        }
    }
    if {$low >= $high} {
        error "pump: bracket from $low to $high is empty"
    }
    if {$decision ne "0" && $decision ne "1"} {
        error "pump: decision '$decision' is not 0 or 1"
    }
    set middle [expr {0.5 * ($low + $high)}]
    if {$decision} {
        return [list $middle $high]
    }
    return [list $low $middle]
}

# Trim code whose decision point lies nearest target, interpolated over the
# measured codes. points maps code to decision point and must rise with
# the code.
proc pump::nearest_code {points target {top 31}} {
    if {[dict size $points] < 2} {
        error "pump: [dict size $points] trim codes give no line"
    }
    set codes [lsort -integer [dict keys $points]]
    set values [lmap code $codes {dict get $points $code}]
    pump::check_pairs $codes $values codes
    pump::check_rising $values "decision points over the trim codes"
    if {$target <= [lindex $values 0]} {
        return [lindex $codes 0]
    }
    if {$target >= [lindex $values end]} {
        return [lindex $codes end]
    }
    foreach c0 [lrange $codes 0 end-1] c1 [lrange $codes 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$target >= $v0 && $target <= $v1} {
            set code [expr {round($c0 + ($c1 - $c0) * ($target - $v0) / ($v1 - $v0))}]
            return [expr {min(max($code, 0), $top)}]
        }
    }
}

# Figures of the trim from the decision points approached from each side,
# both dicts of code to offset. from_early follows a decision with fb first.
# Returns a dict: the centre of each code, the worst hysteresis (signed,
# positive where the sampler holds its last decision), the code nearest
# target with its distance, the span from the lowest to the highest code,
# the reach below and above target (low and high, negative where target
# lies beyond that end) and the largest step between adjacent measured
# codes.
proc pump::trim_figures {from_early from_late target} {
    if {![pump::is_number $target]} {
        error "pump: target '$target' is not a number"
    }
    if {[lsort [dict keys $from_early]] ne [lsort [dict keys $from_late]]} {
        error "pump: codes approached from each side differ"
    }
    set centres [dict create]
    set hysteresis 0.0
    foreach code [lsort -integer [dict keys $from_early]] {
        set early [dict get $from_early $code]
        set late [dict get $from_late $code]
        pump::check_pairs [list $early] [list $late] "decision points"
        dict set centres $code [expr {0.5 * ($early + $late)}]
        set width [expr {$early - $late}]
        if {abs($width) > abs($hysteresis)} {
            set hysteresis $width
        }
    }
    set codes [lsort -integer [dict keys $centres]]
    if {[llength $codes] < 2} {
        error "pump: [llength $codes] trim codes give no span"
    }
    set values [lmap code $codes {dict get $centres $code}]
    pump::check_rising $values "decision points over the trim codes"
    set step 0.0
    foreach c0 [lrange $codes 0 end-1] c1 [lrange $codes 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$c1 == $c0 + 1} {
            set step [expr {max($step, $v1 - $v0)}]
        }
    }
    set nearest [lindex $codes 0]
    foreach code $codes {
        if {abs([dict get $centres $code] - $target) < abs([dict get $centres $nearest] - $target)} {
            set nearest $code
        }
    }
    return [dict create centres $centres hysteresis $hysteresis nearest $nearest \
        distance [expr {[dict get $centres $nearest] - $target}] \
        span [expr {[lindex $values end] - [lindex $values 0]}] step $step \
        low [expr {$target - [lindex $values 0]}] high [expr {[lindex $values end] - $target}]]
}

# ---------------------------------------------------------------- currents

# Mean current between start and stop.
proc pump::mean_current {times currents start stop} {
    if {$stop <= $start} {
        error "pump: window from $start to $stop is empty"
    }
    return [expr {[lindex [pump::charges $times $currents [list $start $stop]] 0] / ($stop - $start)}]
}

# Tuning levels where the currents are taken, as pairs of tag and volts:
# the window's bottom, its middle and 0.3 V below the supply.
proc pump::tune_levels {supply} {
    if {![pump::is_number $supply]} {
        error "pump: supply '$supply' is not a number"
    }
    set top [expr {$supply - 0.3}]
    if {$top <= 0.6} {
        error "pump: a supply of $supply V leaves no window above 0.6 V"
    }
    return [list 0v3 0.3 0v6 0.6 top $top]
}

# Up and down currents into vtune from a run with vtune held. Both switches
# turn on at both and dn alone at down, each for 2 ns. Each level is the
# mean over 1 ns from 0.8 ns into its pulse, less the idle current over the
# 1 ns that ends 0.5 ns before the pulse. Up is down plus the net current
# with both on.
proc pump::switched_currents {times flows both down} {
    pump::check_pairs $times $flows times
    pump::check_rising $times times
    if {$down < $both + 3e-9} {
        error "pump: dn alone at $down overlaps both at $both"
    }
    foreach start [list $both $down] {
        if {$start - 1.5e-9 < [lindex $times 0] || $start + 1.8e-9 > [lindex $times end]} {
            error "pump: the pulse at $start lies outside the waveform"
        }
    }
    set idle_both [pump::mean_current $times $flows [expr {$both - 1.5e-9}] [expr {$both - 0.5e-9}]]
    set net [expr {[pump::mean_current $times $flows [expr {$both + 0.8e-9}] [expr {$both + 1.8e-9}]] - $idle_both}]
    set idle_down [pump::mean_current $times $flows [expr {$down - 1.5e-9}] [expr {$down - 0.5e-9}]]
    set sink [expr {$idle_down - [pump::mean_current $times $flows [expr {$down + 0.8e-9}] [expr {$down + 1.8e-9}]]}]
    set source [expr {$sink + $net}]
    if {$source <= 0 || $sink <= 0} {
        error "pump: up gives [expr {$source * 1e6}] uA and dn [expr {$sink * 1e6}] uA into vtune"
    }
    return [list $source $sink]
}

# Largest mismatch in percent of the mean of up and down, over pairs of up
# and down currents, keeping the sign of up less down.
proc pump::current_mismatch {pairs} {
    if {![llength $pairs]} {
        error "pump: no currents to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "pump: '$pair' is not an up and a down current"
        }
        lassign $pair up down
        pump::check_pairs [list $up] [list $down] currents
        if {$up <= 0 || $down <= 0} {
            error "pump: up $up and down $down must both be positive"
        }
        set mismatch [expr {200.0 * ($up - $down) / ($up + $down)}]
        if {abs($mismatch) > abs($worst)} {
            set worst $mismatch
        }
    }
    return $worst
}

# ---------------------------------------------------------------- spur

# Amplitude of the tone at frequency over whole cycles from start. A line
# through the mean of each cycle is taken off first, which removes a drift
# exactly and leaves every harmonic of the tone untouched.
proc pump::tone {times values frequency start cycles {points 256}} {
    pump::check_pairs $times $values times
    pump::check_rising $times times
    if {$frequency <= 0} {
        error "pump: frequency $frequency is not positive"
    }
    if {$cycles < 2 || $cycles != int($cycles)} {
        error "pump: $cycles cycles, a drift needs two whole cycles at least"
    }
    set period [expr {1.0 / $frequency}]
    set stop [expr {$start + $cycles * $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "pump: cycles from $start to $stop lie outside the waveform"
    }
    set inside 0
    foreach time $times {
        if {$time >= $start && $time <= $stop} {
            incr inside
        }
    }
    if {$inside < 8 * $cycles} {
        error "pump: $inside samples are too few for $cycles cycles"
    }

    set step [expr {$period / $points}]
    set samples {}
    for {set n 0} {$n < $cycles * $points} {incr n} {
        lappend samples [pump::value_at $times $values [expr {$start + ($n + 0.5) * $step}]]
    }

    set centres {}
    set means {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set sum 0.0
        foreach value [lrange $samples [expr {$cycle * $points}] [expr {($cycle + 1) * $points - 1}]] {
            set sum [expr {$sum + $value}]
        }
        lappend centres [expr {($cycle + 0.5) * $period}]
        lappend means [expr {$sum / $points}]
    }
    lassign [pump::line_fit $centres $means] slope intercept

    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $samples {
        set time [expr {($n + 0.5) * $step}]
        set residue [expr {$value - $intercept - $slope * $time}]
        set angle [expr {2 * $pi * $frequency * $time}]
        set real [expr {$real + $residue * cos($angle)}]
        set imaginary [expr {$imaginary + $residue * sin($angle)}]
        incr n
    }
    return [expr {2.0 * hypot($real, $imaginary) / [llength $samples]}]
}

# Reference spur in dBc from the tuning gain in Hz/V and the ripple
# amplitude in V at the reference frequency (narrowband FM).
proc pump::spur_dbc {gain amplitude reference} {
    foreach value [list $gain $amplitude $reference] {
        if {![pump::is_number $value] || $value <= 0} {
            error "pump: '$value' must be a positive number"
        }
    }
    return [expr {20 * log10($gain * $amplitude / (2.0 * $reference))}]
}

# ---------------------------------------------------------------- filter

# R1, C1 and C2 of a series R1-C1 with C2 across it, from the impedance in
# ohms at two frequencies. The real part of the admittance holds R1 and C1
# alone, and C2 follows from the imaginary part.
proc pump::series_rc {frequency1 real1 imaginary1 frequency2 real2 imaginary2} {
    foreach value [list $frequency1 $real1 $imaginary1 $frequency2 $real2 $imaginary2] {
        if {![pump::is_number $value]} {
            error "pump: '$value' is not a number"
        }
    }
    if {$frequency1 <= 0 || $frequency2 <= 0 || $frequency1 == $frequency2} {
        error "pump: frequencies $frequency1 and $frequency2 must be positive and differ"
    }
    set pi [expr {acos(-1)}]
    set omega1 [expr {2 * $pi * $frequency1}]
    set omega2 [expr {2 * $pi * $frequency2}]
    set magnitude1 [expr {$real1 ** 2 + $imaginary1 ** 2}]
    set magnitude2 [expr {$real2 ** 2 + $imaginary2 ** 2}]
    if {$magnitude1 == 0 || $magnitude2 == 0} {
        error "pump: an impedance of zero holds no filter"
    }
    set conductance1 [expr {$real1 / $magnitude1}]
    set conductance2 [expr {$real2 / $magnitude2}]
    set susceptance1 [expr {-$imaginary1 / $magnitude1}]
    if {$conductance1 <= 0 || $conductance2 <= 0} {
        error "pump: the impedances show no resistive part"
    }

    # G = R1 (w C1)^2 / (1 + (w R1 C1)^2), solved for the time constant.
    set ratio [expr {$conductance1 / $conductance2 * $omega2 ** 2 / $omega1 ** 2}]
    set denominator [expr {$omega2 ** 2 - $ratio * $omega1 ** 2}]
    if {$denominator == 0} {
        error "pump: the impedances give no time constant"
    }
    set square [expr {($ratio - 1) / $denominator}]
    if {$square <= 0} {
        error "pump: the impedances do not fit a series R1-C1"
    }
    set resistance [expr {$omega1 ** 2 * $square / ($conductance1 * (1 + $omega1 ** 2 * $square))}]
    set series [expr {sqrt($square) / $resistance}]
    set reactance [expr {1.0 / ($omega1 * $series)}]
    set shunt [expr {($susceptance1 - $reactance / ($resistance ** 2 + $reactance ** 2)) / $omega1}]
    return [list $resistance $series $shunt]
}

# ---------------------------------------------------------------- CPU time

# User plus system seconds from a file that /usr/bin/time -f "%U %S" wrote.
proc pump::read_cpu {path} {
    if {![file exists $path]} {
        error "pump: no timing at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $fields] != 2
        || ![pump::is_number [lindex $fields 0]]
        || ![pump::is_number [lindex $fields 1]]} {
        error "pump: $path ends in '[lindex $lines end]', not user and system seconds"
    }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}
