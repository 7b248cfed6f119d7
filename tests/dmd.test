# ----------------------------------------------------------------------------
# dmd.test   known-answer tests of the divider measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib dmd.tcl]
set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- signals

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Value of a piecewise-linear waveform, given as {time value ...}, at time.
proc pwl_at {points time} {
    set previous_time [lindex $points 0]
    set previous [lindex $points 1]
    if {$time <= $previous_time} {
        return $previous
    }
    foreach {t v} [lrange $points 2 end] {
        if {$time <= $t} {
            return [expr {$previous + ($v - $previous) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    return $previous
}

# Waveforms of a divider on a 625 MHz clock whose cycles have the given
# moduli, with fb rising 150 ps after its clock edge and mc set 1 ns after
# a reference edge 0.9 ns before each fb edge. Returns the table and the
# reference edges.
proc divider_waves {moduli mc_levels} {
    set period 1.6e-9
    set edge 0.02e-9
    set clocks [expr {8 + [tcl::mathop::+ {*}$moduli]}]

    set clock {}
    for {set n 0} {$n < $clocks} {incr n} {
        set rise [expr {($n + 1) * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend clock [expr {$rise - $edge}] -0.3 [expr {$rise + $edge}] 0.3 \
            [expr {$fall - $edge}] 0.3 [expr {$fall + $edge}] -0.3
    }

    set fb [list 0 0]
    set mc [list 0 0]
    set references {}
    set index 2
    foreach modulus [concat 0 $moduli] level [concat $mc_levels 0] {
        incr index $modulus
        set rise [expr {($index + 1) * $period + 0.15e-9}]
        lappend fb $rise 0 [expr {$rise + $edge}] 1.0 \
            [expr {$rise + $period / 2}] 1.0 [expr {$rise + $period / 2 + $edge}] 0
        set reference [expr {$rise - 0.9e-9}]
        lappend references $reference
        set change [expr {$reference + 1e-9}]
        lappend mc $change [pwl_at $mc $change] [expr {$change + $edge}] $level
    }
    set references [lrange $references 0 end-1]

    set times {}
    foreach wave [list $clock $fb $mc] {
        foreach {t v} $wave {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set table [dict create time $times v(ip) {} v(in) {} v(fb) {} v(mc) {}]
    foreach time $times {
        set difference [pwl_at $clock $time]
        dict lappend table v(ip) [expr {1.0 + $difference / 2}]
        dict lappend table v(in) [expr {1.0 - $difference / 2}]
        dict lappend table v(fb) [pwl_at $fb $time]
        dict lappend table v(mc) [pwl_at $mc $time]
    }
    return [list $table $references]
}

# mc is read midway between its changes, as the bench does.
proc mc_instants {references} {
    lmap reference $references {expr {$reference + 3e-9}}
}

set pattern_mc     {0 1 0 1 1 0 0 1}
set pattern_moduli {4 5 4 5 5 4 4 5}

# ---------------------------------------------------------------- stimulus

test random-known {seed 7 gives the generator's known first values} -body {
    lmap value [dmd::random 7 3] {format %.6f $value}
} -result {0.597056 0.299265 0.331675}

test random-range {a long pattern stays in [0, 1) and averages near one half} -body {
    set values [dmd::random 20261 4000]
    set sorted [lsort -real $values]
    list [expr {[lindex $sorted 0] >= 0}] [expr {[lindex $sorted end] < 1}] \
        [near [expr {[tcl::mathop::+ {*}$values] / 4000.0}] 0.5 0.02]
} -result {1 1 1}

test random-seed {a seed that is not a number is refused} -body {
    dmd::random seven 3
} -returnCodes error -match glob -result {*not a non-negative integer*}

test references-known {fb edges step by the moduli and references lead them} -body {
    lassign [dmd::lock_references 10e-9 1.6e-9 {1 0} {0.25 1.0} 0.4e-9] fb references
    list [lmap edge $fb {format %.2f [expr {$edge * 1e9}]}] \
        [lmap edge $references {format %.2f [expr {$edge * 1e9}]}]
} -result {{10.00 18.00 24.40} {9.20 16.00}}

test references-lead {a lead outside [0, 1] is refused} -body {
    dmd::lock_references 10e-9 1.6e-9 {1} {1.5} 0.4e-9
} -returnCodes error -match glob -result {*outside*}

test references-length {unequal levels and leads are refused} -body {
    dmd::lock_references 10e-9 1.6e-9 {1 0} {0.5} 0.4e-9
} -returnCodes error -match glob -result {*2 mc levels for 1 leads*}

# ---------------------------------------------------------------- cycles

test counts-pattern {a pattern of 4 and 5 cycles is counted exactly} -body {
    set clock {}
    for {set n 0} {$n < 60} {incr n} {
        lappend clock [expr {$n * 1.6e-9}]
    }
    set fb {}
    set index 2
    foreach modulus [concat 0 $pattern_moduli] {
        incr index $modulus
        lappend fb [expr {[lindex $clock $index] + 0.15e-9}]
    }
    dmd::cycle_counts $clock $fb
} -result $pattern_moduli

test counts-order {fb edges out of order are refused} -body {
    dmd::cycle_counts {0 1 2 3 4 5 6 7 8 9} {8.5 4.5 0.5}
} -returnCodes error -match glob -result {*not in time order*}

test counts-stopped {a clock that stops early gives a short count} -body {
    dmd::cycle_counts {0 1 2 3 4 5} {0.5 4.5 8.5}
} -result {4 1}

test counts-few {a single fb edge holds no cycle} -body {
    dmd::cycle_counts {0 1 2 3} {0.5}
} -returnCodes error -match glob -result {*hold no division cycle*}

test counts-garbled {an edge that is not a number is refused} -body {
    dmd::cycle_counts {0 1 2 x 4 5} {0.5 4.5}
} -returnCodes error -match glob -result {*not a number*}

test moduli-levels {each cycle takes mc from the last reference edge before it} -body {
    dmd::expected_moduli {0 8 16 24} {1 0 0 1} {0.5 8.5 16.5 24.5 32.5}
} -result {5 4 4 5}

test moduli-early-edge {an fb edge just before a reference edge takes the older mc} -body {
    dmd::expected_moduli {0 8 16} {0 1 0} {7.9 15.9 23.9}
} -result {4 5}

test moduli-before {a cycle before the first reference edge is refused} -body {
    dmd::expected_moduli {8 16} {0 1} {0.5 8.5 16.5}
} -returnCodes error -match glob -result {*before the first reference edge*}

test moduli-level {an mc level other than 0 or 1 is refused} -body {
    dmd::expected_moduli {0 8} {0 2} {0.5 8.5 16.5}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test samples-known {each cycle samples on the second clock edge after its fb edge} -body {
    dmd::sample_edges {0 1 2 3 4 5 6 7 8 9 10} {0.2 4.2 9.2}
} -result {2 6}

test samples-short {a cycle without a second clock edge is refused} -body {
    dmd::sample_edges {0 1 2 3 4 5} {0.2 4.2 9.2}
} -returnCodes error -match glob -result {*no second clock edge*}

test errors-none {matching counts give no error} -body {
    dmd::count_errors {4 5 4 5} {4 5 4 5}
} -result {}

test errors-one {one wrong cycle is reported by its index} -body {
    dmd::count_errors {4 5 4 4 5} {4 5 4 5 5}
} -result 3

test errors-length {counts and moduli of unequal length are refused} -body {
    dmd::count_errors {4 5 4} {4 5}
} -returnCodes error -match glob -result {*3 counts for 2*}

# ---------------------------------------------------------------- timing

test delays-known {fb delays after the preceding clock edge} -body {
    set delays [dmd::edge_delays {0 1.6e-9 3.2e-9 4.8e-9} {1.75e-9 3.45e-9}]
    list [near [lindex $delays 0] 0.15e-9 1e-15] [near [lindex $delays 1] 0.25e-9 1e-15]
} -result {1 1}

test delays-none-before {an fb edge before every clock edge is refused} -body {
    dmd::edge_delays {1e-9 2e-9} {0.5e-9}
} -returnCodes error -match glob -result {*no clock edge before*}

test delays-order {clock edges out of order are refused} -body {
    dmd::edge_delays {0 2e-9 1e-9} {2.5e-9}
} -returnCodes error -match glob -result {*not in time order*}

test levels-known {levels are read either side of a rising step} -body {
    dmd::levels_at {0 1 1.1 3} {0 0 1 1} {0.5 2.0} 0.3 0.7
} -result {0 1}

test levels-middle {a level inside the transition is refused} -body {
    dmd::levels_at {0 1 1.1 3} {0 0 1 1} {1.05} 0.3 0.7
} -returnCodes error -match glob -result {*neither low nor high*}

test levels-outside {an instant after the waveform is refused} -body {
    dmd::levels_at {0 1 2} {0 0 1} {2.5} 0.3 0.7
} -returnCodes error -match glob -result {*outside the waveform*}

test nearest-both {the smallest distance is found whichever list holds the nearer edge} -body {
    list [near [dmd::nearest {1.0 5.0} {2.5 4.7}] 0.3 1e-12] \
        [near [dmd::nearest {2.5 4.7} {1.0 5.0}] 0.3 1e-12]
} -result {1 1}

test nearest-empty {an empty list is refused} -body {
    dmd::nearest {} {1.0}
} -returnCodes error -match glob -result {*no edges*}

test mean-ramp {mean of a ramp on uneven steps} -body {
    set times {0 0.1 0.4 1.0}
    set values {0 0.1 0.4 1.0}
    list [near [dmd::window_mean $times $values 0 1] 0.5 1e-12] \
        [near [dmd::window_mean $times $values 0.5 1] 0.75 1e-12]
} -result {1 1}

test mean-window {a window beyond the waveform is refused} -body {
    dmd::window_mean {0 1} {0 1} 0.5 1.5
} -returnCodes error -match glob -result {*outside the waveform*}

# ---------------------------------------------------------------- runs

test analyse-pattern {a divider that obeys mc gives no error} -body {
    lassign [divider_waves $pattern_moduli $pattern_mc] table references
    set result [dmd::analyse $table 1.0 $references [mc_instants $references] 0]
    set delays_ok 1
    foreach delay [dict get $result delays] {
        if {![near $delay 0.16e-9 1e-12]} {
            set delays_ok 0
        }
    }
    list [dict get $result counts] [dict get $result errors] $delays_ok
} -result [list $pattern_moduli {} 1]

test analyse-wrong-cycle {one cycle of 4 where mc asked for 5 is caught} -body {
    set moduli [lreplace $pattern_moduli 4 4 4]
    lassign [divider_waves $moduli $pattern_mc] table references
    dict get [dmd::analyse $table 1.0 $references [mc_instants $references] 0] errors
} -result 4

test analyse-swapped {a divider with the mc sense swapped fails every cycle} -body {
    set moduli [lmap level $pattern_mc {expr {5 - $level}}]
    lassign [divider_waves $moduli $pattern_mc] table references
    llength [dict get [dmd::analyse $table 1.0 $references [mc_instants $references] 0] errors]
} -result [llength $pattern_mc]

test analyse-sampled {a divider that obeys mc on its sample edge gives no sample error} -body {
    lassign [divider_waves $pattern_moduli $pattern_mc] table references
    set result [dmd::analyse $table 1.0 $references [mc_instants $references] 0]
    list [dict get $result sampled] [dict get $result sample_errors]
} -result [list $pattern_moduli {}]

test analyse-late-sample {a divider that reads mc one cycle late fails on the sample edge} -body {
    set moduli [concat 4 [lmap level [lrange $pattern_mc 0 end-1] {expr {4 + $level}}]]
    lassign [divider_waves $moduli $pattern_mc] table references
    dict get [dmd::analyse $table 1.0 $references [mc_instants $references] 0] sample_errors
} -result {1 2 3 5 7}

test analyse-last {cycles after last are not held to the reference edges} -body {
    set moduli [lreplace $pattern_moduli 6 6 5]
    lassign [divider_waves $moduli $pattern_mc] table references
    set fb [dict get [dmd::analyse $table 1.0 $references [mc_instants $references] 0] fb_edges]
    set result [dmd::analyse $table 1.0 $references [mc_instants $references] 0 [lindex $fb 5]]
    list [llength [dict get $result expected]] [dict get $result errors] [dict get $result sample_errors]
} -result {6 {} 6}

test analyse-missing {a table without fb is refused} -body {
    dmd::analyse [measure::read_table [file join $cases dmd_no_fb.dat]] 1.0 {0} {1e-12} 0
} -returnCodes error -match glob -result {*no column v(fb)*}

test analyse-garbled {a garbled table is refused} -body {
    dmd::analyse [measure::read_table [file join $cases dmd_garbled.dat]] 1.0 {0} {1e-12} 0
} -returnCodes error -match glob -result {*not a number*}

test analyse-no-run {a run without fb edges is refused} -body {
    lassign [divider_waves $pattern_moduli $pattern_mc] table references
    dict set table v(fb) [lmap value [dict get $table v(fb)] {expr {0.0}}]
    dmd::analyse $table 1.0 $references [mc_instants $references] 0
} -returnCodes error -match glob -result {*hold no division cycle*}

cleanupTests
