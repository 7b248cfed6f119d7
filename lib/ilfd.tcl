# ----------------------------------------------------------------------------
# ilfd.tcl   divider lock detection, chirp edges and band tracking
# ----------------------------------------------------------------------------

namespace eval ilfd {
    namespace export phase_track read_track locked chirp_edge locking_range \
        bands_in_use track_margin fractional_code line_fit
}

# ---------------------------------------------------------------- phase

# Phase of the output against the input phase over ratio, in output cycles,
# at every rising output edge that falls between two input edges. Returns a
# flat list of time and phase. A locked divider holds the phase bounded, and
# each slip moves it by 1/ratio of a cycle.
proc ilfd::phase_track {input_edges output_edges {ratio 3}} {
    if {[llength $input_edges] < 2} {
        error "ilfd: [llength $input_edges] input edges give no phase"
    }
    foreach list [list $input_edges $output_edges] {
        foreach first [lrange $list 0 end-1] second [lrange $list 1 end] {
            if {![string is double -strict $first] || ![string is double -strict $second]} {
                error "ilfd: edge time '$first' or '$second' is not a number"
            }
            if {$second <= $first} {
                error "ilfd: edges are not in time order"
            }
        }
    }

    set result {}
    set index 0
    set last [expr {[llength $input_edges] - 1}]
    set count 0
    foreach edge $output_edges {
        incr count
        while {$index < $last && [lindex $input_edges $index+1] <= $edge} {
            incr index
        }
        if {$index >= $last || [lindex $input_edges $index] > $edge} {
            continue
        }
        set start [lindex $input_edges $index]
        set period [expr {[lindex $input_edges $index+1] - $start}]
        set cycles [expr {$index + ($edge - $start) / $period}]
        lappend result $edge [expr {$count - $cycles / double($ratio)}]
    }
    if {[llength $result] < 4} {
        error "ilfd: fewer than two output edges fall among the input edges"
    }
    return $result
}

# Phase track from an ngspice wrdata table holding time and the two
# differential columns named.
proc ilfd::read_track {path input_column output_column {ratio 3}} {
    set table [measure::read_table $path]
    foreach column [list time $input_column $output_column] {
        if {![dict exists $table $column]} {
            error "ilfd: $path has no column $column"
        }
    }
    set times [dict get $table time]
    set input [measure::crossings $times [dict get $table $input_column] 0 rise]
    set output [measure::crossings $times [dict get $table $output_column] 0 rise]
    return [ilfd::phase_track $input $output $ratio]
}

# ---------------------------------------------------------------- lock

# True when the phase track moves less than tolerance output cycles between
# two times. Fewer than four edges in the window is an error, because a
# silent output must never read as locked.
proc ilfd::locked {track from to {tolerance 0.05}} {
    set phases {}
    foreach {time phase} $track {
        if {$time >= $from && $time <= $to} {
            lappend phases $phase
        }
    }
    if {[llength $phases] < 4} {
        error "ilfd: [llength $phases] output edges between $from and $to"
    }
    return [expr {[measure::spread $phases] < $tolerance}]
}

# Input frequency at which a chirp loses lock. The chirp starts at
# start_time from start_frequency and moves at rate (Hz/s, negative for a
# downward chirp). The divider must be locked over the settle time before
# the start (error code ILFD NOLOCK otherwise). Lock is lost at the first
# output edge where either the phase lies more than threshold output cycles
# from its value at the start, or the phase has moved more than tolerance
# over the last settle time. The second test also ends the range where the
# divider wanders around its lock point without slipping, which a loop
# would see as jitter. A threshold of 1/6 is half the distance to the next
# of the three lock states. A chirp that ends still locked gives error code
# ILFD NOSLIP.
#
# The edge is taken back at the last output edge of that window whose
# phase still lies within half the tolerance of the window's first. A
# divider needs a few ns to slip once the chirp has passed its edge, and
# at 3e15 Hz/s that delay alone read the range 0.5 % wide at the typical
# corner.
proc ilfd::chirp_edge {track start_time start_frequency rate {settle 5e-9} {tolerance 0.05} {threshold 0.1666667}} {
    foreach value [list $start_time $start_frequency $rate $settle $tolerance $threshold] {
        if {![string is double -strict $value]} {
            error "ilfd: chirp setting '$value' is not a number"
        }
    }
    if {![ilfd::locked $track [expr {$start_time - $settle}] $start_time $tolerance]} {
        return -code error -errorcode {ILFD NOLOCK} \
            "ilfd: not locked at the start of the chirp"
    }

    set reference ""
    set window_times {}
    set window_phases {}
    foreach {time phase} $track {
        if {$time < $start_time - $settle} {
            continue
        }
        lappend window_times $time
        lappend window_phases $phase
        while {[lindex $window_times 0] < $time - $settle} {
            set window_times [lrange $window_times 1 end]
            set window_phases [lrange $window_phases 1 end]
        }
        if {$time < $start_time} {
            continue
        }
        if {$reference eq ""} {
            set reference $phase
        }
        if {abs($phase - $reference) > $threshold || [measure::spread $window_phases] > $tolerance} {
            set first [lindex $window_phases 0]
            set onset [lindex $window_times 0]
            foreach earlier $window_times value $window_phases {
                if {abs($value - $first) > 0.5 * $tolerance} {
                    break
                }
                set onset $earlier
            }
            set onset [expr {max($start_time, $onset)}]
            return [expr {$start_frequency + $rate * ($onset - $start_time)}]
        }
    }
    return -code error -errorcode {ILFD NOSLIP} \
        "ilfd: the chirp ended without a slip"
}

# Locking range in percent of its centre.
proc ilfd::locking_range {low high} {
    foreach value [list $low $high] {
        if {![string is double -strict $value]} {
            error "ilfd: lock edge '$value' is not a number"
        }
    }
    if {$high <= $low} {
        error "ilfd: upper lock edge $high is not above the lower $low"
    }
    return [expr {200.0 * ($high - $low) / ($high + $low)}]
}

# ---------------------------------------------------------------- tracking

# Bands whose span reaches into fmin to fmax. spans is a dict of band to
# {lowest highest}.
proc ilfd::bands_in_use {spans fmin fmax} {
    set result {}
    dict for {band span} $spans {
        if {[llength $span] != 2} {
            error "ilfd: band $band has span '$span', not two frequencies"
        }
        lassign $span low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $high < $low} {
            error "ilfd: band $band has span '$span'"
        }
        if {$low <= $fmax && $high >= $fmin} {
            lappend result $band
        }
    }
    if {![llength $result]} {
        error "ilfd: no band reaches $fmin to $fmax"
    }
    return $result
}

# Smallest signed margin, as a share of the input frequency, over every
# point of every band. Each case is {band_low band_high lock_low lock_high}.
# At a point f the margin is min(f - lock_low, lock_high - f) / f, which is
# negative outside the lock range, and its smallest value over a band lies
# at one of the band's ends. A code that never locks has empty lock edges
# and gives -1.
proc ilfd::track_margin {cases} {
    if {![llength $cases]} {
        error "ilfd: no band to take a margin over"
    }
    set result ""
    foreach case $cases {
        if {[llength $case] != 4} {
            error "ilfd: case '$case' is not {band_low band_high lock_low lock_high}"
        }
        lassign $case band_low band_high lock_low lock_high
        foreach value [list $band_low $band_high] {
            if {![string is double -strict $value] || $value <= 0} {
                error "ilfd: band frequency '$value' is not a positive number"
            }
        }
        if {$band_high < $band_low} {
            error "ilfd: band top $band_high lies below its bottom $band_low"
        }
        if {$lock_low eq "" && $lock_high eq ""} {
            set margin -1.0
        } else {
            foreach value [list $lock_low $lock_high] {
                if {![string is double -strict $value]} {
                    error "ilfd: lock edge '$value' is not a number"
                }
            }
            set margin ""
            foreach f [list $band_low $band_high] {
                set here [expr {min($f - $lock_low, $lock_high - $f) / $f}]
                if {$margin eq "" || $here < $margin} {
                    set margin $here
                }
            }
        }
        if {$result eq "" || $margin < $result} {
            set result $margin
        }
    }
    return $result
}

# ---------------------------------------------------------------- band map

# Fractional code whose centre frequency equals target, interpolated
# between adjacent codes of centres (a dict of code to frequency, which
# falls as the code rises). A target outside the codes' span gives "".
proc ilfd::fractional_code {centres target} {
    set codes [lsort -integer [dict keys $centres]]
    if {[llength $codes] < 2} {
        error "ilfd: [llength $codes] code centres give no interpolation"
    }
    foreach lower [lrange $codes 0 end-1] upper [lrange $codes 1 end] {
        set f_lower [dict get $centres $lower]
        set f_upper [dict get $centres $upper]
        if {$f_upper >= $f_lower} {
            error "ilfd: centre of code $upper is not below that of code $lower"
        }
        if {$target <= $f_lower && $target >= $f_upper} {
            return [expr {$lower + ($upper - $lower) * ($f_lower - $target) / ($f_lower - $f_upper)}]
        }
    }
    return ""
}

# Least-squares line through points {x y ...}. Returns {slope offset}.
proc ilfd::line_fit {points} {
    set n [expr {[llength $points] / 2}]
    if {$n < 2 || [llength $points] % 2} {
        error "ilfd: a line needs at least two points given as x y pairs"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "ilfd: every point has the same x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}
