# ----------------------------------------------------------------------------
# ilfd.tcl   divider lock detection, chirp edges and band tracking
# ----------------------------------------------------------------------------

namespace eval ilfd {
    namespace export phase_track read_track locked slip chirp_slip lock_edge rate_corrected locking_range \
        bands_in_use track_margin map_code map_margin fit_map fractional_code line_fit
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

# Where a chirp makes the divider slip. The chirp starts at start_time
# from start_frequency and moves at rate (Hz/s, negative for a downward
# chirp). The divider must be locked over the settle time before the start
# (error code ILFD NOLOCK otherwise). A slip moves the phase by 1/ratio of
# an output cycle, and it is taken as certain once the phase lies three
# quarters of that from its value at the start. The locked phase of one
# branch moves about half a slip over the whole range, and just past an
# edge the divider dwells one slip from the phase it had at the edge,
# which can lie a little short of a whole slip from the start. A chirp
# that ends before this gives error code ILFD NOSLIP.
#
# From that point the record is read back to the onset, the last output
# edge whose preceding settle time holds the phase within tolerance. The
# slip itself is where the phase has run half a slip beyond its value at the
# onset, found between output edges. Returns the input frequencies at the
# onset and at the slip.
proc ilfd::slip {track start_time start_frequency rate {settle 5e-9} {tolerance 0.05} {ratio 3}} {
    foreach value [list $start_time $start_frequency $rate $settle $tolerance $ratio] {
        if {![string is double -strict $value]} {
            error "ilfd: chirp setting '$value' is not a number"
        }
    }
    if {$rate == 0} {
        error "ilfd: a chirp needs a rate"
    }
    if {[llength $track] % 2} {
        error "ilfd: a phase track holds time and phase pairs"
    }
    foreach value $track {
        if {![string is double -strict $value]} {
            error "ilfd: track value '$value' is not a number"
        }
    }
    if {![ilfd::locked $track [expr {$start_time - $settle}] $start_time $tolerance]} {
        return -code error -errorcode {ILFD NOLOCK} \
            "ilfd: not locked at the start of the chirp"
    }

    set times {}
    set phases {}
    set first ""
    set found ""
    foreach {time phase} $track {
        if {$time < $start_time - $settle} {
            continue
        }
        lappend times $time
        lappend phases $phase
        if {$time < $start_time} {
            continue
        }
        if {$first eq ""} {
            set first [expr {[llength $times] - 1}]
            set reference $phase
        }
        if {$found eq "" && abs($phase - $reference) >= 0.75 / $ratio} {
            set found [expr {[llength $times] - 1}]
        }
    }
    if {$found eq ""} {
        return -code error -errorcode {ILFD NOSLIP} \
            "ilfd: the chirp ended without a slip"
    }
    set sign [expr {[lindex $phases $found] > $reference ? 1 : -1}]

    # onset
    set onset $first
    for {set index $found} {$index >= $first} {incr index -1} {
        set now [lindex $times $index]
        set window {}
        for {set back $index} {$back >= 0 && [lindex $times $back] >= $now - $settle} {incr back -1} {
            lappend window [lindex $phases $back]
        }
        if {[measure::spread $window] < $tolerance} {
            set onset $index
            break
        }
    }

    # half a slip beyond the onset
    set target [expr {[lindex $phases $onset] + $sign * 0.5 / $ratio}]
    set crossing ""
    for {set index [expr {$onset + 1}]} {$index < [llength $times]} {incr index} {
        set before [lindex $phases $index-1]
        set after [lindex $phases $index]
        if {$sign * ($after - $target) >= 0} {
            set time_before [lindex $times $index-1]
            set time_after [lindex $times $index]
            set crossing [expr {$time_before + ($target - $before) * ($time_after - $time_before) / ($after - $before)}]
            break
        }
    }
    if {$crossing eq ""} {
        error "ilfd: the phase never ran half a slip beyond its onset"
    }
    set onset_time [expr {max($start_time, [lindex $times $onset])}]
    lmap time [list $onset_time $crossing] {
        expr {$start_frequency + $rate * ($time - $start_time)}
    }
}

# Lock edge from the slips of two chirps in one direction (up or down)
# whose rates differ by ratio. Past the edge the divider lingers near its
# lost lock point, and for a divider that obeys Adler's law that delay
# moves the slip beyond the edge by a frequency that goes as the rate to
# the power 2/3. The edge is the slip extrapolated to a rate of zero on
# that law. Where the shift grows faster than that with the rate, as it
# does for the transistor divider at 3e15 Hz/s, the edge reads a little
# inside the true one. A faster chirp whose slip lies inside the slower
# one's follows no such law: within tolerance (share of the frequency) the
# slower slip is taken, and beyond it the pair is an error.
proc ilfd::rate_corrected {direction fast slow ratio {tolerance 1e-3}} {
    if {$direction ni {up down}} {
        error "ilfd: chirp direction '$direction' is not up or down"
    }
    foreach value [list $fast $slow $ratio $tolerance] {
        if {![string is double -strict $value]} {
            error "ilfd: slip or rate ratio '$value' is not a number"
        }
    }
    if {$ratio <= 1} {
        error "ilfd: rate ratio $ratio is not above 1"
    }
    set lead [expr {($direction eq "up" ? 1 : -1) * ($fast - $slow)}]
    if {$lead < -$tolerance * $slow} {
        error "ilfd: the faster chirp slips [format %.4g [expr {-$lead / 1e6}]] MHz before the slower one"
    }
    if {$lead <= 0} {
        return $slow
    }
    set gain [expr {pow($ratio, 2.0 / 3.0)}]
    return [expr {($gain * $slow - $fast) / ($gain - 1)}]
}

# Slip of one chirp, lengthened while the divider does not slip. runner is
# a command prefix that takes a start frequency, a signed rate and a stop
# frequency, simulates the chirp and returns {track start_time}. A chirp
# that ends without a slip is run again from the same start with its span
# longer by extension (share of the frequency), at most extensions times.
# A further chirp from the stop would start in the slow drift past the
# edge, which can pass the lock test and then read the stop as the edge.
# The result is a dict of onset, slip and start, with bound set to 1 and
# the last stop as slip when no chirp slipped. A chirp that does not lock
# at its start gives error code ILFD NOLOCK.
proc ilfd::chirp_slip {runner start rate span {extensions 2} {extension 0.04}} {
    set sign [expr {$rate > 0 ? 1 : -1}]
    for {set round 0} {$round <= $extensions} {incr round} {
        set stop [expr {$start * (1 + $sign * ($span + $round * $extension))}]
        lassign [{*}$runner $start $rate $stop] track start_time
        try {
            lassign [ilfd::slip $track $start_time $start $rate] onset slip
            return [dict create onset $onset slip $slip start $start bound 0]
        } trap {ILFD NOSLIP} {} {
        }
    }
    return [dict create onset $stop slip $stop start $start bound 1]
}

# Lock edge of one direction (up or down) from start, in Hz, or "" for a
# divider that does not lock at start. The chirp at rate gives the slip,
# and a second chirp at half the rate gives the slip that corrects it. The
# second chirp starts halfway between the start and the onset where they
# lie at least 3 % apart, and at the start otherwise or when it does not
# lock there, because a start just past the edge can hold its phase for a
# while and pass the lock test. Returns a dict of edge, fast and slow slips, and
# bound, which is 1 when the edge is only a bound because no chirp slipped.
proc ilfd::lock_edge {runner start direction rate span {extensions 2} {extension 0.04}} {
    if {$direction ni {up down}} {
        error "ilfd: chirp direction '$direction' is not up or down"
    }
    foreach value [list $start $rate $span] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ilfd: chirp setting '$value' is not a positive number"
        }
    }
    set signed [expr {$direction eq "up" ? $rate : -$rate}]
    try {
        set fast [ilfd::chirp_slip $runner $start $signed $span $extensions $extension]
    } trap {ILFD NOLOCK} {} {
        return ""
    }
    if {[dict get $fast bound]} {
        return [dict create edge [dict get $fast slip] fast [dict get $fast slip] slow "" bound 1]
    }

    set from [dict get $fast start]
    set onset [dict get $fast onset]
    set slip [dict get $fast slip]
    set halfway [expr {0.5 * ($from + $onset)}]
    if {abs($onset - $from) < 0.03 * $from} {
        set halfway $from
    }
    try {
        set slow [ilfd::chirp_slip $runner $halfway [expr {0.5 * $signed}] \
            [expr {abs($slip - $halfway) / $halfway + 0.01}] $extensions $extension]
    } trap {ILFD NOLOCK} {} {
        set slow [ilfd::chirp_slip $runner $from [expr {0.5 * $signed}] \
            [expr {abs($slip - $from) / $from + 0.01}] $extensions $extension]
    }
    if {[dict get $slow bound]} {
        error "ilfd: the half-rate chirp did not slip by [format %.4f [expr {[dict get $slow slip] / 1e9}]] GHz"
    }

    # A half-rate chirp started inside a region of phase wander can slip far
    # from the full-rate one, which no rate lag explains. It is run again
    # from the full-rate chirp's own start, and a pair that still disagrees
    # gives the slip nearer the start, uncorrected.
    if {[ilfd::chirps_disagree $slip [dict get $slow slip]] && $halfway != $from} {
        set slow [ilfd::chirp_slip $runner $from [expr {0.5 * $signed}] \
            [expr {abs($slip - $from) / $from + 0.01}] $extensions $extension]
        if {[dict get $slow bound]} {
            error "ilfd: the half-rate chirp did not slip by [format %.4f [expr {[dict get $slow slip] / 1e9}]] GHz"
        }
    }
    if {[ilfd::chirps_disagree $slip [dict get $slow slip]]} {
        set edge [ilfd::nearer_slip $direction $slip [dict get $slow slip]]
        return [dict create edge $edge fast $slip slow [dict get $slow slip] bound 0 disagree 1]
    }
    set edge [ilfd::rate_corrected $direction $slip [dict get $slow slip] 2]
    return [dict create edge $edge fast $slip slow [dict get $slow slip] bound 0 disagree 0]
}

# Two slips of one edge further apart than the chirp rate can explain (the
# rate lag at the bench's rates is a few tenths of a percent).
proc ilfd::chirps_disagree {fast slow {limit 0.01}} {
    foreach value [list $fast $slow] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ilfd: slip '$value' is not a positive number"
        }
    }
    return [expr {abs($fast - $slow) > $limit * $slow}]
}

# The slip nearer the chirps' start: the lower of two upward slips and the
# higher of two downward ones.
proc ilfd::nearer_slip {direction first second} {
    if {$direction ni {up down}} {
        error "ilfd: chirp direction '$direction' is not up or down"
    }
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "ilfd: slip '$value' is not a number"
        }
    }
    if {$direction eq "up"} {
        return [expr {min($first, $second)}]
    }
    return [expr {max($first, $second)}]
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
# and gives -1. With fmin and fmax, each band holds only the points that
# the band search can choose it for, those inside fmin to fmax, and a band
# wholly outside them is an error.
proc ilfd::track_margin {cases {fmin ""} {fmax ""}} {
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
        if {$fmin ne ""} {
            if {$band_high < $fmin || $band_low > $fmax} {
                error "ilfd: band $band_low to $band_high lies outside $fmin to $fmax"
            }
            set band_low [expr {max($band_low, $fmin)}]
            set band_high [expr {min($band_high, $fmax)}]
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

# Divider code of a VCO band under a map, as the logic computes it.
proc ilfd::map_code {slope offset band top} {
    expr {min($top, max(0, int(round($slope * $band + $offset))))}
}

# Worst tracking margin of one map over several corners. Each corner is a
# dict of spans (band to {low high}) and edges (code to {low high}, empty
# for a code that never locks). A band whose code was not measured at a
# corner is an error, because its margin is unknown.
proc ilfd::map_margin {slope offset corners fmin fmax top} {
    set cases {}
    foreach corner $corners {
        set spans [dict get $corner spans]
        set edges [dict get $corner edges]
        foreach band [ilfd::bands_in_use $spans $fmin $fmax] {
            set code [ilfd::map_code $slope $offset $band $top]
            if {![dict exists $edges $code]} {
                error "ilfd: code $code of band $band was not measured"
            }
            set lock [dict get $edges $code]
            if {![llength $lock]} {
                set lock {{} {}}
            }
            lappend cases [list {*}[dict get $spans $band] {*}$lock]
        }
    }
    ilfd::track_margin $cases $fmin $fmax
}

# Map with the largest worst margin over every corner, searched over a grid
# of slopes and offsets. Maps that need an unmeasured code are skipped,
# and the first of equal maps is kept. Returns {slope offset margin}.
proc ilfd::fit_map {corners fmin fmax top {slopes {0.20 0.50 0.002}} {offsets {-2.0 6.0 0.01}}} {
    lassign $slopes slope_low slope_high slope_step
    lassign $offsets offset_low offset_high offset_step

    # margin of every band point under every code, once
    set points {}
    foreach corner $corners {
        set spans [dict get $corner spans]
        set edges [dict get $corner edges]
        foreach band [ilfd::bands_in_use $spans $fmin $fmax] {
            lassign [dict get $spans $band] low high
            set by_code {}
            for {set code 0} {$code <= $top} {incr code} {
                if {![dict exists $edges $code]} {
                    continue
                }
                set lock [dict get $edges $code]
                if {![llength $lock]} {
                    set lock {{} {}}
                }
                dict set by_code $code [ilfd::track_margin [list [list $low $high {*}$lock]] $fmin $fmax]
            }
            lappend points $band $by_code
        }
    }

    set best ""
    for {set i 0} {$slope_low + $i * $slope_step <= $slope_high + 1e-12} {incr i} {
        set slope [expr {$slope_low + $i * $slope_step}]
        for {set j 0} {$offset_low + $j * $offset_step <= $offset_high + 1e-12} {incr j} {
            set offset [expr {$offset_low + $j * $offset_step}]
            set worst ""
            foreach {band by_code} $points {
                set code [expr {min($top, max(0, int(round($slope * $band + $offset))))}]
                if {![dict exists $by_code $code]} {
                    set worst ""
                    break
                }
                set margin [dict get $by_code $code]
                if {$worst eq "" || $margin < $worst} {
                    set worst $margin
                }
            }
            if {$worst ne "" && ($best eq "" || $worst > [lindex $best 2])} {
                set best [list $slope $offset $worst]
            }
        }
    }
    if {$best eq ""} {
        error "ilfd: no map uses measured codes alone"
    }
    return $best
}
