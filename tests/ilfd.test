# ----------------------------------------------------------------------------
# ilfd.test   known-answer tests of the divider lock measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib ilfd.tcl]
source [file join [file dirname [info script]] .. lib ilfd_map.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

# Input phase in cycles of a chirp that holds start_frequency until
# start_time and then moves at rate.
proc input_cycles {time start_frequency start_time rate} {
    set late [expr {max(0.0, $time - $start_time)}]
    expr {$start_frequency * $time + 0.5 * $rate * $late * $late}
}

# Time at which the input phase reaches cycles, by bisection on time.
proc input_time {cycles start_frequency start_time rate} {
    set low 0.0
    set high [expr {2.0 * $cycles / $start_frequency + 1e-9}]
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[input_cycles $middle $start_frequency $start_time $rate] < $cycles} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Rising input edges up to duration.
proc input_edges {start_frequency start_time rate duration} {
    set edges {}
    for {set n 0} {$n < 100000} {incr n} {
        set time [input_time $n $start_frequency $start_time $rate]
        if {$time > $duration} {
            break
        }
        lappend edges $time
    }
    return $edges
}

# Output edges locked at a third of the input, a quarter cycle late, until
# unlock_time, then free-running at free_frequency.
proc output_edges {start_frequency start_time rate duration unlock_time free_frequency} {
    set edges {}
    for {set m 0} {$m < 100000} {incr m} {
        set time [input_time [expr {3 * ($m + 0.25)}] $start_frequency $start_time $rate]
        if {$time > $unlock_time || $time > $duration} {
            break
        }
        lappend edges $time
    }
    set time [lindex $edges end]
    while {$time + 1.0 / $free_frequency <= $duration} {
        set time [expr {$time + 1.0 / $free_frequency}]
        lappend edges $time
    }
    return $edges
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc phases {track} {
    set result {}
    foreach {time phase} $track {
        lappend result $phase
    }
    return $result
}

# Divider obeying Adler's law, dphi/dt = 2 pi (f_inj/3 - free) -
# 2 pi half sin(3 phi), with phi the output phase lag in radians, so that
# it locks for f_inj within 3 (free +- half) in three states a third of an
# output cycle apart. The injection holds start until dwell and then moves
# at rate. Returns the phase track, integrated by fourth-order Runge-Kutta.
proc adler_track {free half start rate dwell duration {step 5e-12}} {
    set pi [expr {acos(-1)}]
    set offset [expr {($start / 3.0 - $free) / $half}]
    set phi [expr {abs($offset) < 1 ? asin($offset) / 3.0 : 0.0}]
    set inputs {}
    set outputs {}
    set time 0.0
    set last_in 0.0
    set last_out [expr {-$phi / (2 * $pi)}]
    while {$time < $duration} {
        set slope ""
        set total 0.0
        foreach fraction {0 0.5 0.5 1} weight {1 2 2 1} {
            set trial [expr {$slope eq "" ? $phi : $phi + $fraction * $step * $slope}]
            set t [expr {$time + $fraction * $step}]
            set input [expr {$start + ($t > $dwell ? $rate * ($t - $dwell) : 0.0)}]
            set slope [expr {2 * $pi * ($input / 3.0 - $free) - 2 * $pi * $half * sin(3 * $trial)}]
            set total [expr {$total + $weight * $slope}]
        }
        set phi [expr {$phi + $step * $total / 6.0}]
        set next [expr {$time + $step}]
        set late [expr {max(0.0, $next - $dwell)}]
        set cycles_in [expr {$start * $next + 0.5 * $rate * $late * $late}]
        set cycles_out [expr {$cycles_in / 3.0 - $phi / (2 * $pi)}]
        if {floor($cycles_in) > floor($last_in)} {
            lappend inputs [expr {$time + $step * (floor($cycles_in) - $last_in) / ($cycles_in - $last_in)}]
        }
        if {floor($cycles_out) > floor($last_out)} {
            lappend outputs [expr {$time + $step * (floor($cycles_out) - $last_out) / ($cycles_out - $last_out)}]
        }
        set last_in $cycles_in
        set last_out $cycles_out
        set time $next
    }
    ilfd::phase_track $inputs $outputs
}

# Runner for ilfd::lock_edge: a 30 ns dwell, then the chirp to stop.
proc adler_runner {free half start rate stop} {
    set duration [expr {30e-9 + abs($stop - $start) / abs($rate)}]
    list [adler_track $free $half $start $rate 30e-9 $duration] 30e-9
}

# ---------------------------------------------------------------- phase

test track-locked {a locked third of the input holds three quarters of a cycle} -body {
    set input [input_edges 3.6e9 0 0 20e-9]
    set output [output_edges 3.6e9 0 0 20e-9 1 1]
    set values [phases [ilfd::phase_track $input $output]]
    list [near [lindex $values 0] 0.75 1e-6] [near [lindex $values end] 0.75 1e-6] \
        [expr {[measure::spread $values] < 1e-6}]
} -result {1 1 1}

test track-slipping {an output 1 % fast gains a hundredth of a cycle each cycle} -body {
    set input [input_edges 3.6e9 0 0 20e-9]
    set output {}
    for {set m 0} {$m < 20} {incr m} {
        lappend output [expr {($m + 0.25) / 1.212e9}]
    }
    set values [phases [ilfd::phase_track $input $output]]
    near [expr {[lindex $values 11] - [lindex $values 10]}] [expr {1 - 1.2 / 1.212}] 1e-6
} -result 1

test track-ratio {a halved input is not locked at a ratio of 3} -body {
    set input [input_edges 3.6e9 0 0 20e-9]
    set output {}
    for {set m 0} {$m < 30} {incr m} {
        lappend output [expr {($m + 0.25) / 1.8e9}]
    }
    set track [ilfd::phase_track $input $output]
    list [ilfd::locked $track 2e-9 15e-9] [ilfd::locked [ilfd::phase_track $input $output 2] 2e-9 15e-9]
} -result {0 1}

test track-order {edges out of time order are refused} -body {
    ilfd::phase_track {1e-9 3e-9 2e-9} {1.5e-9 2.5e-9}
} -returnCodes error -match glob -result {*not in time order*}

test track-garbled {a non-numeric edge is refused} -body {
    ilfd::phase_track {1e-9 2e-9 3e-9} {1.5e-9 x}
} -returnCodes error -match glob -result {*not a number*}

test track-empty {a silent output gives no track} -body {
    ilfd::phase_track [input_edges 3.6e9 0 0 5e-9] {}
} -returnCodes error -match glob -result {*fewer than two output edges*}

test track-file {a locked pair of sines read from a table} -body {
    set track [ilfd::read_track [file join $cases ilfd_locked.dat] v(injp,injn) v(outp,outn)]
    list [ilfd::locked $track 0 5e-9 1e-3] [near [lindex $track 1] 0.7659 1e-3]
} -result {1 1}

test track-file-column {a table without the named column fails} -body {
    ilfd::read_track [file join $cases ilfd_locked.dat] v(injp,injn) v(out)
} -returnCodes error -match glob -result {*no column v(out)*}

test track-file-missing {a missing table fails} -body {
    ilfd::read_track [file join $cases no_such_table.dat] v(injp,injn) v(outp,outn)
} -returnCodes error -match glob -result {*no table at*}

test track-file-garbled {a garbled table fails} -body {
    ilfd::read_track [file join $cases table_garbled.dat] v(outp) v(outn)
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- lock

test locked-window {too few edges in the window is an error, not a lock} -body {
    set input [input_edges 3.6e9 0 0 20e-9]
    set output [output_edges 3.6e9 0 0 20e-9 1 1]
    ilfd::locked [ilfd::phase_track $input $output] 30e-9 40e-9
} -returnCodes error -match glob -result {*0 output edges*}

test slip-up {an upward chirp that unlocks at 3.7 GHz} -body {
    set input [input_edges 3.6e9 10e-9 2e15 90e-9]
    set output [output_edges 3.6e9 10e-9 2e15 90e-9 60e-9 1.15e9]
    lassign [ilfd::slip [ilfd::phase_track $input $output] 10e-9 3.6e9 2e15] onset slip
    list [near $onset 3.7e9 4e6] [expr {$slip > $onset && $slip < 3.72e9}]
} -result {1 1}

test slip-down {a downward chirp that unlocks at 3.5 GHz} -body {
    set input [input_edges 3.6e9 10e-9 -2e15 90e-9]
    set output [output_edges 3.6e9 10e-9 -2e15 90e-9 60e-9 1.25e9]
    lassign [ilfd::slip [ilfd::phase_track $input $output] 10e-9 3.6e9 -2e15] onset slip
    list [near $onset 3.5e9 4e6] [expr {$slip < $onset && $slip > 3.48e9}]
} -result {1 1}

test slip-wander {a phase wander of 0.06 cycles is no slip} -body {
    set input [input_edges 3.6e9 10e-9 2e15 90e-9]
    set output {}
    set pi [expr {acos(-1)}]
    foreach edge [output_edges 3.6e9 10e-9 2e15 90e-9 1 1] {
        if {$edge > 60e-9} {
            set wander [expr {0.06 * sin(2 * $pi * ($edge - 60e-9) / 10e-9)}]
            set edge [expr {$edge + $wander * 3 / (3.6e9 + 2e15 * ($edge - 10e-9))}]
        }
        lappend output $edge
    }
    ilfd::slip [ilfd::phase_track $input $output] 10e-9 3.6e9 2e15
} -returnCodes error -errorCode {ILFD NOSLIP} -match glob -result {*without a slip*}

test slip-nolock {an output slipping at the start of the chirp} -body {
    set input [input_edges 3.6e9 10e-9 2e15 90e-9]
    set output [output_edges 3.6e9 10e-9 2e15 90e-9 1e-9 1.15e9]
    ilfd::slip [ilfd::phase_track $input $output] 10e-9 3.6e9 2e15
} -returnCodes error -errorCode {ILFD NOLOCK} -match glob -result {*not locked*}

test slip-noslip {a chirp that ends still locked} -body {
    set input [input_edges 3.6e9 10e-9 2e15 90e-9]
    set output [output_edges 3.6e9 10e-9 2e15 90e-9 1 1]
    ilfd::slip [ilfd::phase_track $input $output] 10e-9 3.6e9 2e15
} -returnCodes error -errorCode {ILFD NOSLIP} -match glob -result {*without a slip*}

test slip-garbled {a non-numeric chirp rate is refused} -body {
    ilfd::slip {1e-9 0.1 2e-9 0.1} 1e-9 3.6e9 fast
} -returnCodes error -match glob -result {*not a number*}

test slip-garbled-track {a track with a phase that is text is refused} -body {
    ilfd::slip {1e-9 0.1 2e-9 0.1 3e-9 x 4e-9 0.1 5e-9 0.1} 4e-9 3.6e9 2e15 3e-9
} -returnCodes error -match glob -result {*'x' is not a number*}

test corrected-up {slips of 3.70 and 3.68 GHz at rates 2:1 give 3.6460 GHz} -body {
    near [ilfd::rate_corrected up 3.70e9 3.68e9 2] 3.645952e9 1e5
} -result 1

test corrected-down {the mirror image below} -body {
    near [ilfd::rate_corrected down 3.30e9 3.32e9 2] 3.354048e9 1e5
} -result 1

test corrected-level {equal slips need no correction} -body {
    near [ilfd::rate_corrected up 3.68e9 3.68e9 2] 3.68e9 1
} -result 1

test corrected-inverted {a faster chirp slipping well inside the slower one} -body {
    ilfd::rate_corrected up 3.66e9 3.68e9 2
} -returnCodes error -match glob -result {*before the slower one*}

test disagree-near {slips 20 MHz apart at 3.68 GHz agree} -body {
    ilfd::chirps_disagree 3.70e9 3.68e9
} -result 0

test disagree-far {slips 140 MHz apart disagree, in both orders} -body {
    list [ilfd::chirps_disagree 3.9218e9 3.7811e9] [ilfd::chirps_disagree 3.7811e9 3.9218e9]
} -result {1 1}

test disagree-garbled {a slip that is text is refused} -body {
    ilfd::chirps_disagree 3.9e9 x
} -returnCodes error -match glob -result {*not a positive number*}

test nearer-up {the lower of two upward slips, in both orders} -body {
    list [ilfd::nearer_slip up 3.9218e9 3.7811e9] [ilfd::nearer_slip up 3.7811e9 3.9218e9]
} -result {3781100000.0 3781100000.0}

test nearer-down {the higher of two downward slips, in both orders} -body {
    list [ilfd::nearer_slip down 3.40e9 3.30e9] [ilfd::nearer_slip down 3.30e9 3.40e9]
} -result {3400000000.0 3400000000.0}

test nearer-direction {a garbled direction is refused} -body {
    ilfd::nearer_slip left 3.40e9 3.30e9
} -returnCodes error -match glob -result {*not up or down*}

test corrected-direction {a garbled direction is refused} -body {
    ilfd::rate_corrected sideways 3.70e9 3.68e9 2
} -returnCodes error -match glob -result {*not up or down*}

# ---------------------------------------------------------------- Adler divider

# Lock range 3.39 to 3.63 GHz. Each chirp starts 0.8 of the way up to the
# upper edge, where a 60 degree rule read the lower edge 0.5 % from the
# start. The raw slips lie 0.7 to 1 % beyond the edges at 3e15 Hz/s.
test adler-off-centre {edges of an Adler divider from an off-centre start} -body {
    set start [expr {3 * (1.17e9 + 0.8 * 40e6)}]
    set up [ilfd::lock_edge {adler_runner 1.17e9 40e6} $start up 3e15 0.09]
    set down [ilfd::lock_edge {adler_runner 1.17e9 40e6} $start down 3e15 0.09]
    list [near [dict get $up edge] 3.63e9 3.6e6] [near [dict get $down edge] 3.39e9 3.4e6] \
        [expr {[dict get $up fast] > 3.65e9 && [dict get $down fast] < 3.37e9}] \
        [dict get $up bound] [dict get $down bound]
} -result {1 1 1 0 0}

test adler-weak {a narrow Adler divider started below its centre} -body {
    set start [expr {3 * (1.17e9 - 0.6 * 20e6)}]
    set up [ilfd::lock_edge {adler_runner 1.17e9 20e6} $start up 3e15 0.09]
    set down [ilfd::lock_edge {adler_runner 1.17e9 20e6} $start down 3e15 0.09]
    list [near [dict get $up edge] 3.57e9 3.6e6] [near [dict get $down edge] 3.45e9 3.5e6]
} -result {1 1}

test adler-extend {a span that ends near the edge is lengthened} -body {
    set up [ilfd::lock_edge {adler_runner 1.17e9 40e6} 3.51e9 up 3e15 0.04 2 0.02]
    list [near [dict get $up edge] 3.63e9 3.6e6] [dict get $up bound]
} -result {1 0}

test adler-bound {a chirp too short after its extension gives a bound} -body {
    set up [ilfd::lock_edge {adler_runner 1.17e9 40e6} 3.51e9 up 3e15 0.02 1 0.01]
    list [near [dict get $up edge] [expr {3.51e9 * 1.03}] 1] [dict get $up bound]
} -result {1 1}

test adler-nolock {a start outside the lock range never locks} -body {
    ilfd::lock_edge {adler_runner 1.17e9 40e6} 3.70e9 up 3e15 0.02
} -result {}

test adler-garbled {a garbled direction is refused} -body {
    ilfd::lock_edge {adler_runner 1.17e9 40e6} 3.51e9 left 3e15 0.09
} -returnCodes error -match glob -result {*not up or down*}

test range-known {3.7 to 3.9 GHz is 5.263 % of 3.8 GHz} -body {
    near [ilfd::locking_range 3.7e9 3.9e9] 5.263158 1e-5
} -result 1

test range-swapped {edges in the wrong order are refused} -body {
    ilfd::locking_range 3.9e9 3.7e9
} -returnCodes error -match glob -result {*not above*}

# ---------------------------------------------------------------- tracking

test margin-inside {a band inside the lock range} -body {
    near [ilfd::track_margin {{3.70e9 3.74e9 3.6e9 3.9e9}}] [expr {0.10 / 3.70}] 1e-9
} -result 1

test margin-outside {a band wholly above the lock range is negative} -body {
    near [ilfd::track_margin {{3.95e9 3.99e9 3.6e9 3.9e9}}] [expr {-0.09 / 3.99}] 1e-9
} -result 1

test margin-below {a band wholly below the lock range is negative} -body {
    near [ilfd::track_margin {{3.50e9 3.55e9 3.6e9 3.9e9}}] [expr {-0.10 / 3.50}] 1e-9
} -result 1

test margin-straddle {a band across the upper edge is negative} -body {
    near [ilfd::track_margin {{3.88e9 3.92e9 3.6e9 3.9e9}}] [expr {-0.02 / 3.92}] 1e-9
} -result 1

test margin-order {the worst band wins in either order} -body {
    set good {3.70e9 3.74e9 3.6e9 3.9e9}
    set poor {3.62e9 3.66e9 3.6e9 3.9e9}
    list [near [ilfd::track_margin [list $good $poor]] [expr {0.02 / 3.62}] 1e-9] \
        [near [ilfd::track_margin [list $poor $good]] [expr {0.02 / 3.62}] 1e-9]
} -result {1 1}

test margin-nolock {a code that never locks gives -1} -body {
    ilfd::track_margin {{3.70e9 3.74e9 3.6e9 3.9e9} {3.70e9 3.74e9 {} {}}}
} -result -1.0

test margin-garbled {a garbled case is refused} -body {
    ilfd::track_margin {{3.70e9 3.74e9 3.6e9}}
} -returnCodes error -match glob -result {*is not*}

test margin-text {a lock edge that is text is refused} -body {
    ilfd::track_margin {{3.70e9 3.74e9 low 3.9e9}}
} -returnCodes error -match glob -result {*not a number*}

test margin-empty {no band is an error} -body {
    ilfd::track_margin {}
} -returnCodes error -match glob -result {*no band*}

test margin-clipped {only points from 3.45 to 3.62 GHz count} -body {
    set case {3.60e9 3.64e9 3.40e9 3.63e9}
    list [near [ilfd::track_margin [list $case]] [expr {-0.01 / 3.64}] 1e-9] \
        [near [ilfd::track_margin [list $case] 3.45e9 3.62e9] [expr {0.01 / 3.62}] 1e-9]
} -result {1 1}

test margin-clipped-low {the bottom end is clipped as well} -body {
    near [ilfd::track_margin {{3.40e9 3.47e9 3.44e9 3.70e9}} 3.45e9 3.62e9] [expr {0.01 / 3.45}] 1e-9
} -result 1

test margin-clipped-outside {a band wholly outside the targets is an error} -body {
    ilfd::track_margin {{3.64e9 3.70e9 3.40e9 3.80e9}} 3.45e9 3.62e9
} -returnCodes error -match glob -result {*lies outside*}

test bands-known {bands that reach into 3.45 to 3.62 GHz} -body {
    ilfd::bands_in_use {0 {3.70e9 3.74e9} 1 {3.66e9 3.70e9} 2 {3.60e9 3.66e9} 3 {3.40e9 3.46e9} 4 {3.30e9 3.44e9}} 3.45e9 3.62e9
} -result {2 3}

test bands-none {no band in the window is an error} -body {
    ilfd::bands_in_use {0 {3.70e9 3.74e9}} 3.45e9 3.62e9
} -returnCodes error -match glob -result {*no band*}

test bands-garbled {a span with one frequency is refused} -body {
    ilfd::bands_in_use {0 {3.70e9}} 3.45e9 3.62e9
} -returnCodes error -match glob -result {*not two*}

# ---------------------------------------------------------------- band map

test fraction-known {halfway between two code centres} -body {
    ilfd::fractional_code {0 3.9e9 1 3.8e9 2 3.7e9} 3.75e9
} -result 1.5

test fraction-outside {a target above every code has no code} -body {
    ilfd::fractional_code {0 3.9e9 1 3.8e9 2 3.7e9} 4.0e9
} -result {}

test fraction-order {centres that rise with the code are refused} -body {
    ilfd::fractional_code {0 3.7e9 1 3.8e9} 3.75e9
} -returnCodes error -match glob -result {*not below*}

test fit-line {a line through exact points} -body {
    lassign [ilfd::line_fit {0 2 4 4 10 7}] slope offset
    list [near $slope 0.5 1e-12] [near $offset 2 1e-12]
} -result {1 1}

test fit-few {one point gives no line} -body {
    ilfd::line_fit {1 2}
} -returnCodes error -match glob -result {*at least two points*}

# Bands 0 to 3 of 60 MHz falling 40 MHz a band, and codes whose ranges of
# 260 MHz fall 80 MHz a code. With slope 0.5 band 0 takes code 0, bands 1
# and 2 code 1, band 3 code 2, and the worst point is band 0 at 3.58 GHz,
# 10 MHz inside code 0. Shifting the bands 80 MHz and the codes 60 MHz up
# leaves 30 MHz there.
proc map_corner {band_shift code_shift} {
    set spans {}
    for {set band 0} {$band < 4} {incr band} {
        set high [expr {3.64e9 + $band_shift - 40e6 * $band}]
        dict set spans $band [list [expr {$high - 60e6}] $high]
    }
    set edges {}
    for {set code 0} {$code < 6} {incr code} {
        set centre [expr {3.70e9 + $code_shift - 80e6 * $code}]
        dict set edges $code [list [expr {$centre - 130e6}] [expr {$centre + 130e6}]]
    }
    dict create spans $spans edges $edges
}

test map-margin-known {a code per two bands} -body {
    list [ilfd::map_code 0.5 0 3 15] [ilfd::map_code 0.5 0 1 15] \
        [near [ilfd::map_margin 0.5 0.0 [list [map_corner 0 0]] 3.45e9 3.62e9 15] [expr {10e6 / 3.58e9}] 1e-9] \
        [near [ilfd::map_margin 0.5 0.0 [list [map_corner 80e6 60e6]] 3.45e9 3.62e9 15] [expr {30e6 / 3.58e9}] 1e-9]
} -result {2 1 1 1}

test map-margin-order {the worse corner wins in either order} -body {
    set good [map_corner 80e6 60e6]
    set poor [map_corner 0 0]
    list [near [ilfd::map_margin 0.5 0.0 [list $good $poor] 3.45e9 3.62e9 15] [expr {10e6 / 3.58e9}] 1e-9] \
        [near [ilfd::map_margin 0.5 0.0 [list $poor $good] 3.45e9 3.62e9 15] [expr {10e6 / 3.58e9}] 1e-9]
} -result {1 1}

test map-margin-unmeasured {a code that was not measured is an error} -body {
    ilfd::map_margin 0.5 4.0 [list [map_corner 0 0]] 3.45e9 3.62e9 15
} -returnCodes error -match glob -result {*not measured*}

test map-fit {the fit finds at least the margin of a known map} -body {
    set corners [list [map_corner 0 0] [map_corner 80e6 60e6]]
    lassign [ilfd::fit_map $corners 3.45e9 3.62e9 15 {0.3 0.7 0.05} {-0.5 1.5 0.1}] slope offset margin
    list [expr {$margin >= 10e6 / 3.58e9 - 1e-12}] \
        [near $margin [ilfd::map_margin $slope $offset $corners 3.45e9 3.62e9 15] 1e-12]
} -result {1 1}

test map-fit-garbled {a corner without spans is refused} -body {
    ilfd::fit_map [list [dict create edges {}]] 3.45e9 3.62e9 15
} -returnCodes error -match glob -result {*spans*}

test map-clamp {the map rounds and stays within 0 to 15} -body {
    set codes {}
    foreach band {-100 100} {
        lappend codes [ilfd_map::code $band]
    }
    lsort -integer $codes
} -result {0 15}

test map-integer {a band that is not an integer is refused} -body {
    ilfd_map::code 2.5
} -returnCodes error -match glob -result {*not a band*}

cleanupTests
