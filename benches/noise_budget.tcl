# ----------------------------------------------------------------------------
# noise_budget.tcl   random jitter estimate at the corner
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib model.tcl]
source [file join $root lib noise.tcl]

# ---------------------------------------------------------------- settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "noise_budget: $name is not set, the bench runs under signoff"
        exit 2
    }
}
set directory [file normalize $env(SIGNOFF_DIR)]
set header    [file normalize $env(SIGNOFF_HEADER)]
set netlist   [file normalize $env(SIGNOFF_NETLIST)]
set vdd       $env(SIGNOFF_VDD)
set f_ref     125e6
set target    [expr {6.0 * (4.0 + 0.703) * $f_ref}]
set tune      [expr {0.5 * $vdd}]
set delta     0.04
set cpu       0.0
set runs      0

proc frequencies {points {settle 8e-9} {stop 14e-9}} {
    global directory header netlist vdd cpu runs
    incr runs
    lassign [model::vco_frequencies $directory vco_$runs $header $netlist $vdd $points $settle $stop] values seconds
    set cpu [expr {$cpu + $seconds}]
    return $values
}

# ---------------------------------------------------------------- fitted loop
# The band nearest the loop's word at mid-rail, found from the end bands
# and refined to its neighbour, then the local gain there.
file mkdir $directory
cd $directory
if {[catch {
    lassign [frequencies [list [list 0 $tune] [list 31 $tune]] 2.2e-9 5.2e-9] f_top f_bottom
    set band [expr {max(0, min(31, int(round(31.0 * ($f_top - $target) / ($f_top - $f_bottom)))))}]
    set f_band [frequencies [list [list $band $tune]] 2.2e-9 5.2e-9]
    set neighbour [expr {$f_band > $target ? min(31, $band + 1) : max(0, $band - 1)}]
    set f_next [frequencies [list [list $neighbour $tune]] 2.2e-9 5.2e-9]
    if {abs($f_next - $target) < abs($f_band - $target)} {
        set band $neighbour
    }
    lassign [frequencies [list [list $band [expr {$tune - $delta}]] [list $band [expr {$tune + $delta}]]]] f_low f_high
    set kvco [expr {($f_high - $f_low) / (2 * $delta)}]
    model::check_positive {Kvco} [list $kvco]
    set ratio [expr {0.5 * ($f_low + $f_high) / $f_ref}]

    set pump [model::pump $directory $header $netlist $vdd 1.0 $f_ref]
    set filter [model::filter $directory $header $netlist $vdd 1.0]
    set cpu [expr {$cpu + [dict get $pump cpu] + [dict get $filter cpu]}]
} message]} {
    puts stderr "noise_budget: loop: $message"
    exit 1
}
set loop [dict create icp [dict get $pump icp] r1 [dict get $filter r1] c1 [dict get $filter c1] \
    c2 [dict get $filter c2] kvco $kvco ratio $ratio f_ref $f_ref band $band]

# ---------------------------------------------------------------- budget
if {[catch {
    set result [noise::budget [file join $directory noise] $header $netlist $vdd $loop]
} message]} {
    puts stderr "noise_budget: $message"
    exit 1
}

puts [format "jitter_random_ps = %.4f" [dict get $result jitter_random_ps]]
dict for {name value} [dict get $result jitter] {
    puts [format "jitter_%s_ps = %.4f" $name $value]
}
dict for {name value} [dict get $result share] {
    puts [format "share_%s_pct = %.2f" $name $value]
}
puts [format "vco_1mhz_dbc = %.2f" [dict get $result vco_1mhz_dbc]]
puts [format "dtc_edge_fs = %.1f" [dict get $result dtc_edge_fs]]
puts [format "pfd_edge_fs = %.1f" [dict get $result pfd_edge_fs]]
puts [format "div2_edge_fs = %.1f" [dict get $result div2_edge_fs]]
puts [format "pump_duty_pct = %.2f" [expr {100 * [dict get $result duty]}]]
puts [format "band_loop = %d" $band]
puts [format "f_loop_ghz = %.5f" [expr {$ratio * $f_ref / 1e9}]]
puts [format "kvco_loop_mhz_v = %.2f" [expr {$kvco / 1e6}]]
puts [format "icp_ua = %.2f" [expr {[dict get $loop icp] * 1e6}]]
puts [format "noise_cpu_s = %.0f" [dict get $result cpu]]
puts [format "cpu_s = %.0f" [expr {$cpu + [dict get $result cpu]}]]
