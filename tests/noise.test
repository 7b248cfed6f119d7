# ----------------------------------------------------------------------------
# noise.test   known-answer tests of the jitter budget
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib noise.tcl]
set cases [file join [file dirname [info script]] cases]
set tool [file join [file dirname [info script]] .. tools noise_budget.py]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Total and per-source figures printed by the budget tool.
proc budget {name} {
    global cases tool python
    set output [exec $python $tool [file join $cases $name]]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^source (\S+) (\S+) ps (\S+) %} $line -> source jitter share]} {
            dict set result $source [list $jitter $share]
        } elseif {[regexp {^total (\S+) ps} $line -> total]} {
            dict set result total $total
        }
    }
    return $result
}

# ---------------------------------------------------------------- budget tool

test budget-flat {a flat density integrates to its known rms} -body {
    # 1.4213652e-13 rad^2/Hz from 10 kHz to 100 MHz is 1 ps at 600 MHz
    near [dict get [budget noise_flat.json] total] 1.0 0.0002
} -result 1

test budget-vco-above {a VCO source far above the bandwidth passes with unit gain} -body {
    # 1e-10 rad^2/Hz over 50 to 100 MHz, divided by 6
    relative [dict get [budget noise_vco_high.json] total] 3.12610 0.005
} -result 1

test budget-vco-below {a VCO source far below the bandwidth is suppressed by 1/(1+G)} -body {
    # |1 + G| near N (C1 + C2) w^2 / (Icp Kvco) over 10 to 12 kHz
    relative [dict get [budget noise_vco_low.json] total] 0.96583 0.005
} -result 1

test budget-reference-below {an in-band source is multiplied by the ratio over 6} -body {
    relative [dict get [budget noise_ref_low.json] total] 0.98625 0.005
} -result 1

test budget-shares {shares follow the variances whatever the order} -body {
    set first [budget noise_two.json]
    set second [budget noise_two_swapped.json]
    list [lindex [dict get $first large] 1] [lindex [dict get $first small] 1] \
        [lindex [dict get $second large] 1] [lindex [dict get $second small] 1] \
        [near [dict get $first total] 2.2361 0.0002] [near [dict get $second total] 2.2361 0.0002]
} -result {80.00 20.00 80.00 20.00 1 1}

test budget-missing {a missing input fails} -body {
    exec $python $tool [file join $cases noise_absent.json]
} -returnCodes error -match glob -result {*cannot read*}

test budget-garbled {a garbled input fails} -body {
    exec $python $tool [file join $cases noise_garbled.json]
} -returnCodes error -match glob -result {*is not JSON*}

test budget-loop-term {a loop without C2 fails} -body {
    exec $python $tool [file join $cases noise_no_c2.json]
} -returnCodes error -match glob -result {*no 'c2'*}

test budget-short {a source that misses part of the band fails} -body {
    exec $python $tool [file join $cases noise_short.json]
} -returnCodes error -match glob -result {*not the band*}

test budget-negative {a negative density fails} -body {
    exec $python $tool [file join $cases noise_negative.json]
} -returnCodes error -match glob -result {*negative density*}

test budget-from-tcl {the library writes the sources and reads the tool's figures} -setup {
    set directory [makeDirectory noise_budget]
} -body {
    set loop [dict create icp 200e-6 r1 22e3 c1 18e-12 c2 0.9e-12 kvco 60e6 ratio 28.8 f_ref 125e6 divide 6]
    set floor 1.4213652e-13
    set sources [list [dict create name floor kind lane frequency {1e4 1e8} psd [list $floor $floor]] \
        [dict create name twice kind lane frequency {1e4 1e8} psd [list [expr {3 * $floor}] [expr {3 * $floor}]]]]
    set result [noise::run_budget $directory $loop $sources 1e4 1e8]
    list [near [dict get $result total] 2.0 0.0005] [dict get $result share floor] [dict get $result share twice]
} -cleanup {
    removeDirectory noise_budget
} -result {1 25.00 75.00}

# ---------------------------------------------------------------- fits

test least-squares-line {a line through exact points} -body {
    lassign [noise::least_squares {{1 0} {1 1} {1 2} {1 3}} {2 5 8 11}] a b
    list [near $a 2 1e-12] [near $b 3 1e-12]
} -result {1 1}

test least-squares-singular {a singular fit fails} -body {
    noise::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test fourier-fit {a known series is recovered from twelve phases} -body {
    set samples {}
    for {set k 0} {$k < 12} {incr k} {
        set phase [expr {2 * acos(-1) * $k / 12.0 + 0.1}]
        lappend samples [list $phase [expr {0.2 + 0.5 * cos($phase) - 0.3 * sin(2 * $phase)}]]
    }
    lmap value [noise::fourier_fit $samples 2] expected {0.2 0.5 0 0 -0.3} {near $value $expected 1e-9}
} -result {1 1 1 1 1}

# Rising crossings with a period, a three-period pattern and a step of
# shift seconds after the kick.
proc crossings {period count kick shift} {
    set result {}
    set pattern [list 0 0.3e-12 -0.2e-12]
    for {set m 0} {$m < $count} {incr m} {
        set time [expr {1e-9 + $m * $period + [lindex $pattern [expr {$m % 3}]]}]
        if {$time > $kick} {
            set time [expr {$time + $shift}]
        }
        lappend result $time
    }
    return $result
}

test kick-advance {an earlier crossing after a kick is a phase advance at its phase} -body {
    set period 286e-12
    set kick [expr {1e-9 + 10.3 * $period}]
    lassign [lindex [noise::kick_steps [crossings $period 30 $kick -0.5e-12] [list $kick] 5 5] 0] phase step
    list [near $phase [expr {2 * acos(-1) * 0.3}] 2e-3] [near $step [expr {2 * acos(-1) * 0.5e-12 / $period}] 1e-6]
} -result {1 1}

test kick-retard {a later crossing is a phase retard, and a second kick sees the shifted grid} -body {
    set period 286e-12
    set first [expr {1e-9 + 8.7 * $period}]
    set second [expr {1e-9 + 20.1 * $period}]
    set times [crossings $period 34 $first 0.4e-12]
    set times [lmap time $times {expr {$time > $second ? $time + 0.4e-12 : $time}}]
    set steps [noise::kick_steps $times [list $first $second] 5 5]
    list [near [lindex $steps 0 0] [expr {2 * acos(-1) * 0.7}] 2e-3] \
        [near [lindex $steps 1 0] [expr {2 * acos(-1) * (0.1 - 0.4e-12 / $period)}] 2e-3] \
        [near [lindex $steps 0 1] [expr {-2 * acos(-1) * 0.4e-12 / $period}] 1e-6] \
        [near [lindex $steps 1 1] [expr {-2 * acos(-1) * 0.4e-12 / $period}] 1e-6]
} -result {1 1 1 1}

test kick-too-close {a kick without crossings on one side fails} -body {
    set period 286e-12
    noise::kick_steps [crossings $period 30 0 0] [list [expr {1e-9 + 2.5 * $period}]] 5 5
} -returnCodes error -match glob -result {*lacks crossings*}

test coverage-clustered {kick phases in two clusters fail} -body {
    noise::check_coverage {0.1 0.12 0.15 3.1 3.2 3.25 0.11 3.15}
} -returnCodes error -match glob -result {*gap*}

test coverage-spread {kick phases over the cycle pass} -body {
    noise::check_coverage [lmap k {0 1 2 3 4 5 6 7 8 9} {expr {0.62 * $k}}]
} -result {}

# ---------------------------------------------------------------- ngspice output

test noise-log {runs are read after their markers, repeated parts add as powers} -body {
    set runs [noise::read_noise_log [file join $cases noise_log.txt]]
    list [dict keys $runs] [dict get $runs white_p_0 onoise_spectrum] \
        [near [dict get $runs flicker_p_0 onoise_n.xvco.xm1.nsg13_lv_nmos_flicker] 5e-12 1e-20] \
        [dict exists $runs flicker_p_0 {onoise_n.xvco.xrvp.nr1_body thermal noise}]
} -result {{white_p_0 flicker_p_0} 1.500000e-11 1 1}

test noise-log-devices {device totals and flicker parts} -body {
    set devices [noise::device_groups [dict get [noise::read_noise_log [file join $cases noise_log.txt]] flicker_p_0]]
    list [lsort [dict keys $devices]] [lindex [dict get $devices onoise_n.xvco.xm1.nsg13_lv_nmos] 0] \
        [near [lindex [dict get $devices onoise_n.xvco.xm1.nsg13_lv_nmos] 1] 5e-12 1e-20] \
        [lindex [dict get $devices onoise_r.xcoilp.rseries] 1]
} -result {{onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xrvp.nr1 onoise_r.xcoilp.rseries} 5.000000e-12 1 0.0}

test noise-log-garbled {a value that is no number fails} -body {
    noise::read_noise_log [file join $cases noise_log_garbled.txt]
} -returnCodes error -match glob -result {*gives '4.0e-1x'*}

test noise-log-no-output {a run without its output spectrum fails} -body {
    noise::read_noise_log [file join $cases noise_log_no_output.txt]
} -returnCodes error -match glob -result {*flicker_p_0*no output spectrum*}

test noise-log-missing {a missing log fails} -body {
    noise::read_noise_log [file join $cases noise_log_absent.txt]
} -returnCodes error -match glob -result {*no log*}

test spectrum {a written spectrum is read in order} -body {
    noise::read_spectrum [file join $cases noise_spectrum.dat]
} -result {{1.00000000e+04 1.00000000e+05 1.00000000e+06} {4.00000000e-09 2.00000000e-09 1.00000000e-09}}

test spectrum-negative {a negative density fails} -body {
    noise::read_spectrum [file join $cases noise_spectrum_negative.dat]
} -returnCodes error -match glob -result {*negative density*}

test interpolate-power-law {log-log interpolation follows a power law between points} -body {
    near [noise::log_interpolate {1e4 1e6} {1.0 1e-4} 1e5] 1e-2 1e-12
} -result 1

# ---------------------------------------------------------------- switching stages

test edge-rise {a rising ramp's crossing, slope and swing time} -body {
    set edge [noise::edge_shape {0 1e-9 1.1e-9 2e-9} {0 0 1 1} 0 0 1]
    list [near [dict get $edge time] 1.05e-9 1e-15] [near [dict get $edge slope] 1e10 1] \
        [near [dict get $edge transition] 100e-12 1e-15]
} -result {1 1 1}

test edge-fall {a falling ramp after a rising one is found after its time} -body {
    set edge [noise::edge_shape {0 1e-9 1.1e-9 2e-9 2.2e-9 3e-9} {0 0 1 1 0 0} 1.5e-9 0 1]
    list [near [dict get $edge time] 2.1e-9 1e-15] [near [dict get $edge slope] -5e9 1]
} -result {1 1}

test edge-none {a node that never crosses fails} -body {
    noise::edge_shape {0 1e-9 2e-9} {0 0.2 0.3} 0 0 1
} -returnCodes error -match glob -result {*no edge*}

test stage-jitter {charge over the half-swing window moves the crossing} -body {
    # 10 fF at 1e10 V/s draws 100 uA; 1e-22 A^2/Hz over 50 ps gives 2.5e-25 s^2
    lassign [noise::stage_jitter 1e-22 1e-20 10e-15 -1e10 100e-12] white flicker
    list [near $white 2.5e-25 1e-31] [near $flicker 2.5e-33 1e-39]
} -result {1 1}

test stage-jitter-capacitance {a stage without capacitance fails} -body {
    noise::stage_jitter 1e-22 0 0 1e10 100e-12
} -returnCodes error -match glob -result {*capacitance must be positive*}

test gated-pump {the wideband floor scales with duty, the slow rest with its square} -body {
    lmap value [noise::gated {2.0 1.0} 0.1] expected {0.13 0.1} {near $value $expected 1e-12}
} -result {1 1}

test gated-duty {a duty outside 0 to 1 fails} -body {
    noise::gated {1.0} 0
} -returnCodes error -match glob -result {*duty*}

test dtc-path {each coarse code takes its taps} -body {
    set longest [noise::dtc_path 15]
    set shortest [noise::dtc_path 0]
    list [lsearch -exact $longest {xdtc.ra9 xdtc.da10}] [lsearch -exact $longest {xdtc.rb24 xdtc.db25}] \
        [lsearch -exact $shortest {xdtc.ra3 xdtc.da4}] [lsearch -exact $shortest {xdtc.rb0 xdtc.db1}] \
        [expr {[llength $longest] - [llength $shortest]}]
} -result {10 36 4 6 30}

cleanupTests
