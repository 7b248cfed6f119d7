# ----------------------------------------------------------------------------
# cycles.test   known-answer tests of the ten-cycle figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib lock.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- signals

# Rising edges every period from first.
proc edges {first period count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $period}]
    }
    return $result
}

# fb edges that divide a clock by the given moduli, from clock edge start.
proc divided {clock moduli {start 0}} {
    set index $start
    set result [list [lindex $clock $index]]
    foreach modulus $moduli {
        incr index $modulus
        lappend result [lindex $clock $index]
    }
    return $result
}

# An mc waveform that holds each level from 1 ns after a reference edge,
# given as {edge level} pairs, with 50 ps edges.
proc mc_wave {changes stop} {
    set times {0}
    set values {0}
    set level 0
    foreach change $changes {
        lassign $change edge next
        set time [expr {$edge + 1e-9}]
        lappend times $time [expr {$time + 50e-12}]
        lappend values $level $next
        set level $next
    }
    lappend times $stop
    lappend values $level
    return [list $times $values]
}

# Current pulses {start width amplitude} on a grid, as times and values.
proc pulses {list stop} {
    set times {0}
    set values {0}
    foreach pulse $list {
        lassign $pulse start width amplitude
        lappend times $start [expr {$start + 1e-12}] [expr {$start + $width - 1e-12}] [expr {$start + $width}]
        lappend values 0 $amplitude $amplitude 0
    }
    lappend times $stop
    lappend values 0
    return [list $times $values]
}

# ---------------------------------------------------------------- ILFD lock state

set vco_period 285.7e-12
set vco [edges 1e-9 $vco_period 300]

foreach state {0 1 2} {
    test ilfd-phase-$state "an ILFD locked after VCO edge $state of three gives its phase" -body {
        set ilfd [edges [expr {1e-9 + ($state + 0.25) * $vco_period}] [expr {3 * $vco_period}] 90]
        set result [lock::ilfd_phase $vco $ilfd 20e-9]
        list [near [dict get $result phase] [expr {$state + 0.25}] 1e-6] \
            [near [dict get $result spread] 0 1e-6]
    } -result {1 1}
}

test ilfd-phase-from {only edges at or after from count} -body {
    set ilfd [edges [expr {1e-9 + 1.5 * $vco_period}] [expr {3 * $vco_period}] 90]
    dict get [lock::ilfd_phase $vco $ilfd 60e-9] edges
} -result 21

test ilfd-phase-wrap {phases either side of zero average to zero, not to 1.5} -body {
    set ilfd {}
    foreach k {10 11 12 13} share {2.95 0.05 2.95 0.05} {
        lappend ilfd [expr {1e-9 + (3 * $k + $share) * $vco_period}]
    }
    set result [lock::ilfd_phase $vco $ilfd 0]
    list [near [lock::phase_distance [dict get $result phase] 0] 0 1e-6] \
        [near [dict get $result spread] 0.05 1e-6]
} -result {1 1}

test ilfd-phase-spread {an ILFD that slips shows a spread} -body {
    set ilfd [list [expr {1e-9 + 30.2 * $vco_period}] [expr {1e-9 + 33.2 * $vco_period}] \
        [expr {1e-9 + 37.2 * $vco_period}]]
    expr {[dict get [lock::ilfd_phase $vco $ilfd 0] spread] > 0.5}
} -result 1

test ilfd-phase-outside {an ILFD edge past the last VCO edge fails} -body {
    lock::ilfd_phase {1e-9 1.3e-9 1.6e-9} {1.1e-9 1.4e-9 1.7e-9} 0
} -returnCodes error -match glob -result {*outside the VCO's edges*}

test ilfd-phase-few {a single ILFD edge gives no state} -body {
    lock::ilfd_phase $vco [list 2e-9] 0
} -returnCodes error -match glob -result {*1 ILFD edges*}

test ilfd-phase-order {ILFD edges out of order fail} -body {
    lock::ilfd_phase $vco {3e-9 2e-9} 0
} -returnCodes error -match glob -result {*not in time order*}

test ilfd-phase-garbled {a VCO edge that is not a number fails} -body {
    lock::ilfd_phase {1e-9 x 2e-9} {1.1e-9 1.2e-9} 0
} -returnCodes error -match glob -result {*'x' is not a number*}

test phase-distance {distance on the circle of three, in both orders} -body {
    list [format %.2f [lock::phase_distance 0.1 2.9]] [format %.2f [lock::phase_distance 2.9 0.1]] \
        [format %.2f [lock::phase_distance 0.5 2.0]] [format %.2f [lock::phase_distance 2.0 0.5]]
} -result {0.20 0.20 1.50 1.50}

# ---------------------------------------------------------------- counts

set t_out 1.72e-9
set clock [edges 0.5e-9 $t_out 80]
set moduli {4 5 4 4 5 4 5 4 4 5}

# mc for each cycle, set 1 ns after a reference edge 0.4 ns before its fb edge
proc mc_for {fb moduli} {
    set changes {}
    foreach edge [lrange $fb 0 end-1] modulus $moduli {
        lappend changes [list [expr {$edge - 0.4e-9}] [expr {$modulus - 4}]]
    }
    return $changes
}

test counts-right {a divider that follows mc has no count error} -body {
    set fb [divided $clock $moduli 2]
    lassign [mc_wave [mc_for $fb $moduli] 200e-9] times mc
    set result [lock::count_errors $clock $fb $times $mc 0.3 0.7]
    list [dict get $result counts] [dict get $result moduli] [dict get $result errors]
} -result [list $moduli $moduli {}]

test counts-wrong {a cycle counted 4 where mc asks 5 is an error} -body {
    set fb [divided $clock {4 4 4 4 5 4 5 4 4 5} 2]
    lassign [mc_wave [mc_for $fb $moduli] 200e-9] times mc
    dict get [lock::count_errors $clock $fb $times $mc 0.3 0.7] errors
} -result {1}

test counts-swapped {mc read in the wrong sense makes every cycle wrong} -body {
    set fb [divided $clock $moduli 2]
    set inverted [lmap modulus $moduli {expr {9 - $modulus}}]
    lassign [mc_wave [mc_for $fb $inverted] 200e-9] times mc
    llength [dict get [lock::count_errors $clock $fb $times $mc 0.3 0.7] errors]
} -result 10

test counts-double {a clock at twice the rate doubles every count} -body {
    set fast [edges 0.5e-9 [expr {$t_out / 2}] 160]
    set fb [divided $clock $moduli 2]
    lassign [mc_wave [mc_for $fb $moduli] 200e-9] times mc
    dict get [lock::count_errors $fast $fb $times $mc 0.3 0.7] counts
} -result [lmap modulus $moduli {expr {2 * $modulus}}]

test counts-mc-middle {mc halfway between its levels at a sample fails} -body {
    set fb [divided $clock {4 4} 2]
    set times [list 0 200e-9]
    set mc [list 0.5 0.5]
    lock::count_errors $clock $fb $times $mc 0.3 0.7
} -returnCodes error -match glob -result {*neither low nor high*}

test counts-no-mc {a missing mc waveform fails} -body {
    set fb [divided $clock {4 4} 2]
    lock::count_errors $clock $fb {} {} 0.3 0.7
} -returnCodes error -match glob -result {*0 times for 0 values*}

test counts-one-fb {a single fb edge holds no cycle} -body {
    lock::count_errors $clock {5e-9} {0 1e-6} {0 0} 0.3 0.7
} -returnCodes error -match glob -result {*1 fb edges hold no division cycle*}

# ---------------------------------------------------------------- charges and signs

test charges-known {charges of known pulses in their own cycles} -body {
    set errors {{10e-9 -100e-12} {18e-9 50e-12}}
    lassign [pulses {{9.9e-9 100e-12 -200e-6} {18e-9 50e-12 200e-6}} 30e-9] times currents
    lmap charge [lock::cycle_charges $times $currents $errors 8e-9] {format %.3f [expr {$charge * 1e15}]}
} -result {-19.800 9.800}

test charges-window {pulses just inside either half period stay in their own cycles} -body {
    set errors {{10e-9 0} {18e-9 0}}
    lassign [pulses {{13.8e-9 100e-12 100e-6} {14.1e-9 50e-12 -100e-6}} 30e-9] times currents
    lmap charge [lock::cycle_charges $times $currents $errors 8e-9] {format %.3f [expr {$charge * 1e15}]}
} -result {9.900 -4.900}

test charges-last {the last cycle ends half a period after its refd edge} -body {
    set errors {{10e-9 0}}
    lassign [pulses {{10e-9 100e-12 100e-6} {14.2e-9 100e-12 -100e-6}} 30e-9] times currents
    lmap charge [lock::cycle_charges $times $currents $errors 8e-9] {format %.3f [expr {$charge * 1e15}]}
} -result {9.900}

test charges-short {a current that ends before the last cycle fails} -body {
    lock::cycle_charges {0 15e-9} {0 0} {{10e-9 0} {18e-9 0}} 8e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test charges-none {no cycles fail} -body {
    lock::cycle_charges {0 1e-9} {0 0} {} 8e-9
} -returnCodes error -match glob -result {*no cycles to integrate*}

test signs-right {fb leading discharges and fb lagging charges} -body {
    set result [lock::judge_signs {{0 -100e-12} {8e-9 40e-12}} {-20e-15 8e-15} 0 2e-12]
    list [dict get $result signs] [dict get $result wrong]
} -result {{-1 1} {}}

test signs-wrong {a charge of the wrong sign counts, in either cycle} -body {
    list [dict get [lock::judge_signs {{0 -100e-12} {8e-9 40e-12}} {20e-15 8e-15} 0 2e-12] wrong] \
        [dict get [lock::judge_signs {{0 -100e-12} {8e-9 40e-12}} {-20e-15 -8e-15} 0 2e-12] wrong]
} -result {0 1}

test signs-balance {the error is judged against the pump's balance} -body {
    list [dict get [lock::judge_signs {{0 3e-12}} {-1e-15} 5e-12 1e-12] wrong] \
        [dict get [lock::judge_signs {{0 3e-12}} {1e-15} 5e-12 1e-12] wrong]
} -result {{} 0}

test signs-band {an error within the band of the balance is never right} -body {
    list [dict get [lock::judge_signs {{0 1.5e-12}} {1e-15} 0 2e-12] wrong] \
        [dict get [lock::judge_signs {{0 -1.5e-12}} {-1e-15} 0 2e-12] wrong]
} -result {0 0}

test signs-zero {a charge of zero is never right} -body {
    dict get [lock::judge_signs {{0 -100e-12}} {0} 0 2e-12] wrong
} -result 0

test signs-garbled {a charge that is not a number fails} -body {
    lock::judge_signs {{0 -100e-12}} {nan} 0 2e-12
} -returnCodes error -match glob -result {*'nan' is not a number*}

test signs-count {a charge missing for a cycle fails} -body {
    lock::judge_signs {{0 -100e-12} {8e-9 -90e-12}} {-1e-15} 0 2e-12
} -returnCodes error -match glob -result {*1 charges for 2 cycles*}

test same-signs {cycles whose signs differ, in both orders} -body {
    list [lock::same_signs {-1 -1 1 0} {-1 1 1 0}] [lock::same_signs {-1 1 1 0} {-1 -1 1 0}] \
        [lock::same_signs {1 1} {1 1}]
} -result {1 1 {}}

test same-signs-length {runs of unequal length fail} -body {
    lock::same_signs {1 1} {1}
} -returnCodes error -match glob -result {*2 signs against 1*}

test same-signs-garbled {a sign that is not -1, 0 or 1 fails} -body {
    lock::same_signs {1 2} {1 1}
} -returnCodes error -match glob -result {*not -1, 0 or 1*}

# ---------------------------------------------------------------- power

test power-known {a steady 20 mA at 1.2 V gives 24 mW} -body {
    format %.3f [expr {1e3 * [lock::mean_power {0 100e-9} {1.2 1.2} {-0.02 -0.02} 10e-9 90e-9]}]
} -result 24.000

test power-window {only the window counts: 10 mA then 30 mA} -body {
    set times {0 50e-9 50.001e-9 100e-9}
    set currents {-0.01 -0.01 -0.03 -0.03}
    list [format %.2f [expr {1e3 * [lock::mean_power $times {1 1 1 1} $currents 0 50e-9]}]] \
        [format %.2f [expr {1e3 * [lock::mean_power $times {1 1 1 1} $currents 50.001e-9 100e-9]}]] \
        [format %.2f [expr {1e3 * [lock::mean_power $times {1 1 1 1} $currents 25e-9 75e-9]}]]
} -result {10.00 30.00 20.00}

test power-voltage {the voltage at vdd scales the power} -body {
    format %.3f [expr {1e3 * [lock::mean_power {0 1e-6} {1.1 1.1} {-0.02 -0.02} 0 1e-6]}]
} -result 22.000

test power-garbled {a current that is not a number fails} -body {
    lock::mean_power {0 1e-6} {1.2 1.2} {-0.02 x} 0 1e-6
} -returnCodes error -match glob -result {*'x' is not a number*}

test power-missing {a voltage column shorter than the current fails} -body {
    lock::mean_power {0 1e-6} {1.2} {-0.02 -0.02} 0 1e-6
} -returnCodes error -match glob -result {*1 voltages for 2 values*}

test power-empty {an empty window fails} -body {
    lock::mean_power {0 1e-6} {1.2 1.2} {-0.02 -0.02} 5e-7 5e-7
} -returnCodes error -match glob -result {*is empty*}

# ---------------------------------------------------------------- run tables

proc errors_ps {errors} {
    lmap cycle $errors {format %.3f [expr {[lindex $cycle 1] * 1e12}]}
}

test closed-cycles {cycles after the release, fb leading by 100, 80 and 60 ps} -body {
    set table [measure::read_table [file join $cases cycles_closed.dat]]
    errors_ps [lock::closed_cycles $table 1.0 5e-9 8e-9]
} -result {-100.000 -80.000 -60.000}

test closed-cycles-count {a count keeps the first cycles} -body {
    set table [measure::read_table [file join $cases cycles_closed.dat]]
    set errors [lock::closed_cycles $table 1.0 5e-9 8e-9 2]
    list [errors_ps $errors] [near [lindex $errors 0 0] 10.01e-9 1e-15]
} -result {{-100.000 -80.000} 1}

test closed-cycles-short {a run with fewer cycles than asked fails} -body {
    set table [measure::read_table [file join $cases cycles_closed.dat]]
    lock::closed_cycles $table 1.0 5e-9 8e-9 4
} -returnCodes error -match glob -result {*3 refd edges after the release, fewer than 4*}

test closed-cycles-no-fb {a table without fb fails} -body {
    lock::closed_cycles [measure::read_table [file join $cases cycles_closed_no_fb.dat]] 1.0 5e-9 8e-9
} -returnCodes error -match glob -result {*no column v(fb)*}

test closed-cycles-garbled {a garbled table fails} -body {
    measure::read_table [file join $cases cycles_closed_garbled.dat]
} -returnCodes error -match glob -result {*'high', not a number*}

# A finished run's folder: the committed log and table, and the marker
# file that the placement leaves for ngspice to load, written here.
proc placed_run {} {
    set folder [makeDirectory cycles_placed]
    foreach name {closed.dat place.log} {
        file copy -force [file join $::cases cycles_run $name] $folder
    }
    set channel [open [file join $folder place.raw] w]
    puts $channel "Title: lock placement"
    close $channel
    return $folder
}

test read-run {a finished run gives its placement and table} -body {
    set run [lock::read_run [placed_run] [file join $cases cycles_run cycles.log]]
    list [dict get $run release] [dict get $run word] [dict get $run edge] \
        [llength [dict get $run table time]]
} -result {5e-9 10066330 10e-9 34} -cleanup {removeDirectory cycles_placed}

test read-run-no-logic {a run whose logic did not take the settings fails} -body {
    lock::read_run [placed_run] [file join $cases cycles_run cycles_no_logic.log]
} -returnCodes error -match glob -result {*the logic did not take the settings word 10066330*} \
    -cleanup {removeDirectory cycles_placed}

test read-run-no-placement {a run without a placement fails} -body {
    set folder [makeDirectory cycles_unplaced]
    set channel [open [file join $folder place.log] w]
    puts $channel "lock_place: the output period still moves by 0.300 ps"
    close $channel
    lock::read_run $folder [file join $cases cycles_run cycles.log]
} -returnCodes error -match glob -result {*the placement failed: lock_place: the output period*} \
    -cleanup {removeDirectory cycles_unplaced}

# ---------------------------------------------------------------- deck

test write-run-finish {a run with a finish stops that long after the release} -body {
    set folder [makeDirectory cycles_deck]
    set run [dict create title "cycles test" deck [file join $folder cycles.sp] directory $folder \
        root /project osdi "" header h.sp netlist n.sp kit_cells k.sp synth s.sp includes {} \
        image i.vvp vdd 1.2 vddt 1.0 f_ref 125e6 phase_old 0.7e-9 vco_band 14 ilfd_band 7 \
        trim_code 16 ilfd_ic {1.15 1.25} step 5e-12 stop 44.2e-9 end 300e-9 error 100e-12 \
        t_coarse 150e-12 t_fine 2.5e-12 coarse_per_volt 0.5e-9 open_vectors {v(ref) v(fb)} closed_vectors {v(fb)} \
        finish 89e-9]
    lock::write_run $run
    set channel [open [file join $folder cycles.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {v\(xsynth.ilfd_p\)=1.15 v\(xsynth.ilfd_n\)=1.25} $text] \
        [regexp {let finish = release \+ 89e-9\n.*setplot \$lockplot\nstop when time = \$finish\nresume} $text] \
        [regexp {Vvband1 vband1_source 0 1.2} $text] [regexp {Vvband0 vband0_source 0 0} $text] \
        [file exists [file join $folder place.in]] \
        [dict get [tcltest::viewFile place.in $folder] coarse_per_volt]
} -result {1 1 1 1 1 0.5e-9} -cleanup {removeDirectory cycles_deck}

test write-run-start-bands {bands that differ at the operating point switch 0.1 ns in} -body {
    set folder [makeDirectory cycles_deck]
    set run [dict create title "cycles test" deck [file join $folder cycles.sp] directory $folder \
        root /project header h.sp netlist n.sp kit_cells k.sp synth s.sp vdd 1.14 vddt 1.0 \
        f_ref 125e6 vco_band 7 ilfd_band 4 start_bands {14 6} step 5e-12 stop 60e-9 end 300e-9 \
        error 100e-12 t_coarse 150e-12 t_fine 2.5e-12 coarse_per_volt 0.5e-9 open_vectors {v(ref)} closed_vectors {v(fb)} \
        finish 89e-9]
    lock::write_run $run
    set channel [open [file join $folder cycles.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {Vvband0 vband0_source 0 PWL\(0 0.0 100p 0.0 150p 1.14\)} $text] \
        [regexp {Vvband1 vband1_source 0 1.14\n} $text] \
        [regexp {Vvband3 vband3_source 0 PWL\(0 1.14 100p 1.14 150p 0.0\)} $text] \
        [regexp {Viband1 iband1_source 0 PWL\(0 1.14 100p 1.14 150p 0.0\)} $text] \
        [regexp {Viband2 iband2_source 0 1.14\n} $text] [regexp {Viband0 iband0_source 0 0.0\n} $text]
} -result {1 1 1 1 1 1} -cleanup {removeDirectory cycles_deck}

proc trim_levels {code} {
    set folder [makeDirectory cycles_trim]
    set run [dict create title "trim test" deck [file join $folder trim.sp] directory $folder \
        root /project header h.sp netlist n.sp kit_cells k.sp synth s.sp vdd 1.2 vddt 0.9 \
        f_ref 125e6 vco_band 14 ilfd_band 7 step 5e-12 stop 44.2e-9 end 300e-9 error 100e-12 \
        t_coarse 150e-12 t_fine 2.5e-12 coarse_per_volt 0.5e-9 open_vectors {v(ref)} closed_vectors {v(fb)} finish ""]
    if {$code ne ""} {
        dict set run trim_code $code
    }
    lock::write_run $run
    set channel [open [file join $folder trim.sp] r]
    set text [read $channel]
    close $channel
    removeDirectory cycles_trim
    set levels {}
    foreach bit {0 1 2 3 4} {
        if {![regexp "\nVtrim$bit trim${bit}_source 0 (\\S+)\n" $text -> level]} {
            return "no trim$bit"
        }
        lappend levels $level
    }
    list $levels [regexp {early trim0 trim1 trim2 trim3 trim4 lane0_p0} $text]
}

test write-run-trim-default {the trim starts at the middle code 16, trim4 the MSB at vddt} -body {
    trim_levels ""
} -result {{0.0 0.0 0.0 0.0 0.9} 1}

test write-run-trim-code {code 19 sets trim0, trim1 and trim4} -body {
    trim_levels 19
} -result {{0.9 0.9 0.0 0.0 0.9} 1}

test write-run-to-end {a run without a finish sets no second stop} -body {
    set folder [makeDirectory cycles_deck]
    set run [dict create title "lock test" deck [file join $folder lock.sp] directory $folder \
        root /project osdi "" header h.sp netlist n.sp kit_cells k.sp synth s.sp includes {} \
        image i.vvp vdd 1.2 vddt 1.0 f_ref 125e6 phase_old 0.7e-9 vco_band 14 ilfd_band 7 \
        trim_code 16 ilfd_ic {1.25 1.15} step 5e-12 stop 44.2e-9 end 300e-9 error 100e-12 \
        t_coarse 150e-12 t_fine 2.5e-12 coarse_per_volt 0.5e-9 open_vectors {v(ref) v(fb)} closed_vectors {v(fb)} \
        finish ""]
    lock::write_run $run
    set channel [open [file join $folder lock.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {finish} $text] [regexp -all {stop when} $text]
} -result {0 1} -cleanup {removeDirectory cycles_deck}

test bits {bit levels, least significant first} -body {
    list [lock::bits 14 5] [lock::bits 1 4]
} -result {{0 1 1 1 0} {1 0 0 0}}

# ---------------------------------------------------------------- band

test band-nearest {the band nearest the target on the fitted line, falling with the band} -body {
    list [lock::nearest_band {8 24} {3.72e9 3.40e9} 3.535e9] [lock::nearest_band {24 8} {3.40e9 3.72e9} 3.535e9] \
        [lock::nearest_band {8 24} {3.72e9 3.40e9} 3.525e9]
} -result {17 17 18}

test band-rising {a frequency that rises with the band gives the band on its own line} -body {
    lock::nearest_band {8 24} {3.40e9 3.72e9} 3.535e9
} -result 15

test band-limits {a target beyond the bank is held to its last band} -body {
    list [lock::nearest_band {8 24} {3.72e9 3.40e9} 2.5e9] [lock::nearest_band {8 24} {3.72e9 3.40e9} 4.5e9]
} -result {31 0}

test band-flat {a frequency that does not move with the band fails} -body {
    lock::nearest_band {8 24} {3.5e9 3.5e9} 3.535e9
} -returnCodes error -match glob -result {*does not move with the band*}

test band-garbled {a frequency that is not a number fails} -body {
    lock::nearest_band {8 24} {3.40e9 fast} 3.535e9
} -returnCodes error -match glob -result {*'fast' is not a number*}

cleanupTests
