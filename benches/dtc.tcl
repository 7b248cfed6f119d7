# ----------------------------------------------------------------------------
# dtc.tcl   DTC code table on its pfd load
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib dtc.tcl]

proc fail {message} {
    puts stderr "dtc: $message"
    exit 1
}

# ---------------------------------------------------------------- corner
# vddt is the regulated timing rail, held at the ends of its 3 % band.
set rails {typ 1.00 slow 0.97 fast 1.03}
foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set corner $env(SIGNOFF_CORNER)
if {![dict exists $rails $corner]} {
    fail "no vddt for corner '$corner'"
}
set vddt      [dict get $rails $corner]
set directory $env(SIGNOFF_DIR)
file mkdir $directory

# ---------------------------------------------------------------- schedule
# One code for each reference edge, registered by the DTC after the edge
# before. Each code changes 0.2 ns after a reference edge, earlier than the
# logic's, so a register still open at that edge would take it one edge
# early. The reference period is the 125 MHz of the loop.
#
# The fine bank sits ahead of every tap, so its steps are the same at
# every coarse code, and every fine code is taken at coarse code 0 only. The
# loop uses fine codes up to its ratio, below 64, and the step from a full
# fine code to the next coarse code is set by that ratio, which the loop
# calibrates. The coarse taps are taken at fine code 0, and code 15 63 gives
# the full scale. The first edge comes 5 ns after the rail has risen, and
# three edges at code 0 let the register and the chain settle from it.
set period    8e-9
set phase     5.3e-9
set code_lag  0.2e-9
set edge      50e-12
set supply_mv 10.0
set ramp      0.3e-9

# At a 40 ps step single fine steps read up to 4 ps off those of a 10 ps run.
set step      20e-12

set codes {{0 0} {0 0} {0 0}}
set table_first [llength $codes]
for {set fine 0} {$fine < 64} {incr fine} {
    lappend codes [list 0 $fine]
}
for {set coarse 1} {$coarse < 16} {incr coarse} {
    lappend codes [list $coarse 0]
}
lappend codes {15 63}
set table_last [expr {[llength $codes] - 1}]

# Jumps across the range, each read against the table.
set follow_first [llength $codes]
lappend codes {0 0} {15 0} {0 63} {1 0}
set follow_last [expr {[llength $codes] - 1}]
set supply_first [llength $codes]
lappend codes {8 32} {8 32} {8 32} {8 32}

set edges [llength $codes]
set stop  [expr {$phase + $edges * $period}]
set supply_step [expr {$phase + ($supply_first + 2) * $period - 2e-9}]

# ---------------------------------------------------------------- cells
# The control buffers are kit cells that the netlist of the bench holds only
# if a block uses them, so the bench copies the cell from the kit.
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set cells [read_text $env(SIGNOFF_NETLIST)]
if {![regexp -line {^\.subckt\s+pfd\s+(.*)$} $cells -> pfd_ports]} {
    fail "the netlist holds no pfd"
}
if {![regexp -line {^\.subckt\s+dtc\s} $cells]} {
    fail "the netlist holds no dtc"
}
set buffer ""
if {![regexp -line {^\.subckt\s+sg13g2_buf_1\s} $cells]} {
    set library [read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    if {![regexp {\n(\.subckt sg13g2_buf_1 .*?\n\.ends)} $library -> buffer]} {
        fail "the kit holds no sg13g2_buf_1"
    }
}

# ---------------------------------------------------------------- deck
set deck  [file join $directory dtc.sp]
set table [file join $directory dtc.dat]
set bits  {cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5}

set lines {}
lappend lines "dtc bench, code table" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" $buffer

lappend lines "\n* ---------------------------------------------------------------- timing rail"
# The rail is the regulator's output, 2 Ohm behind its 8 pF output capacitor.
# It rises from zero before the first edge, because at slow and -40 degrees C
# the operating point at the full rail ran to NaN through gmin and source
# stepping. The warm-up edges absorb the start.
set low  [format %.4f $vddt]
set high [format %.4f [expr {$vddt + $supply_mv * 1e-3}]]
lappend lines \
    "Vrail    rail_source 0 PWL(0 0 [format %.4e $ramp] $low [format %.4e $supply_step] $low [format %.4e [expr {$supply_step + 1e-9}]] $high)" \
    "Rrail    rail_source vddt 2" \
    "XCrail   vddt 0 cap_cmim w=75u l=75u" \
    "Vdtc     vddt vddt_dtc 0"

lappend lines "\n* ---------------------------------------------------------------- reference and feedback"
set high_time [format %.4e [expr {$period / 2 - $edge}]]
set fb_phase  [format %.4e [expr {$phase + 2.5e-9}]]
lappend lines \
    "Vref     ref_source 0 PULSE(0 $low $phase $edge $edge $high_time $period)" \
    "Rref     ref_source ref 50" \
    "Vfb      fb_source 0 PULSE(0 $low $fb_phase $edge $edge $high_time $period)" \
    "Rfb      fb_source fb 50" \
    "Cfb      fb 0 10f"

lappend lines "\n* ---------------------------------------------------------------- codes"
foreach bit $bits {
    set index [string index $bit 2]
    set points {}
    set previous ""
    set number 0
    foreach code $codes {
        lassign $code coarse fine
        set value [expr {[string index $bit 1] eq "c" ? ($coarse >> $index) & 1 : ($fine >> $index) & 1}]
        set level [expr {$value ? $low : 0}]
        if {$number == 0} {
            lappend points 0 $level
        } elseif {$level ne $previous} {
            set time [expr {$phase + ($number - 1) * $period + $code_lag}]
            lappend points [format %.6e $time] $previous [format %.6e [expr {$time + $edge}]] $level
        }
        set previous $level
        incr number
    }
    lappend lines \
        "V$bit    ${bit}_source 0 PWL([join $points])" \
        "R$bit    ${bit}_source ${bit}_in 50" \
        "Xbuffer_$bit $bit ${bit}_in vddt 0 sg13g2_buf_1" \
        "C$bit    $bit 0 5f"
}

# The phase detector is only refd's load here, so its preset holds it clear.
# With its flip-flops free the operating point was not always found.
lappend lines "\n* ---------------------------------------------------------------- DTC and its load"
lappend lines "Xdtc     vddt_dtc 0 ref [join $bits] refd dtc" "Crefd    refd 0 5f"
set nets {}
foreach port [regexp -all -inline {\S+} $pfd_ports] {
    switch -- $port {
        vddt    { lappend nets vddt }
        vss     { lappend nets 0 }
        refd    { lappend nets refd }
        fb      { lappend nets fb }
        pre     { lappend nets vddt }
        trim0 - trim1 - trim2 - trim3 - trim4 { lappend nets 0 }
        up - upb - dn - dnb - early {
            lappend nets $port
            lappend lines "C$port    $port 0 10f"
        }
        default { fail "pfd port '$port' has no net in this bench" }
    }
}
lappend lines "Xpfd     [join $nets] pfd"

lappend lines "\n* ---------------------------------------------------------------- run" \
    ".options method=trap" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "option numdgt=12" \
    "tran $step [format %.4e $stop] 0 $step" \
    "wrdata $table v(ref) v(refd) v(xdtc.db25) i(vdtc)" \
    ".endc" \
    ".end"

set channel [open $deck w]
puts $channel [join $lines "\n"]
close $channel

# ---------------------------------------------------------------- run
file delete -force $table
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2
cd $directory
set timing [file join $directory cpu.txt]
if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck >& [file join $directory dtc.log]} message]} {
    fail "ngspice failed: $message"
}
if {[catch {dtc::cpu_seconds [read_text $timing]} cpu]} {
    fail $cpu
}

# ---------------------------------------------------------------- figures
if {[catch {
    set waves [measure::read_table $table]
    set times [dict get $waves time]
    if {[lindex $times end] < 0.999 * $stop} {
        error "the run stopped at [lindex $times end] s of $stop s"
    }
    set level [expr {0.5 * $vddt}]
    set ref_edges [measure::crossings $times [dict get $waves v(ref)] $level rise]
    if {[llength $ref_edges] != $edges} {
        error "[llength $ref_edges] reference edges for $edges codes"
    }
    set refd_edges [measure::crossings $times [dict get $waves v(refd)] $level rise]
    set delays [dtc::delays $ref_edges $refd_edges $period]

    set table_codes  [lrange $codes $table_first $table_last]
    set table_delays [lrange $delays $table_first $table_last]
    set code_table [dtc::table $table_codes $table_delays]

    set follow_error [dtc::follow_error $code_table [lrange $codes $follow_first $follow_last] \
        [lrange $delays $follow_first $follow_last]]
    set coarse_bow [dtc::coarse_bow $code_table]

    set coarse_steps [lsort -real [dtc::coarse_steps $code_table]]
    set coarse_mean [expr {([dtc::delay_of $code_table 15 0] - [dtc::delay_of $code_table 0 0]) / 15.0}]
    set fine_span [dtc::fine_span $code_table 0]
    set fine_mean [expr {$fine_span / 63.0}]

    # the register's strobe starts as the pulse leaves the last tap of section B
    set pulse_ends [measure::crossings $times [dict get $waves v(xdtc.db25)] $level rise]
    set latches {}
    foreach reference [lrange $ref_edges $table_first $table_last] {
        lappend latches [expr {[measure::nearest_after $pulse_ends $reference] - $reference}]
    }
    set latches [lsort -real $latches]

    set supply_delays [lrange $delays $supply_first end]
    set slope [dtc::supply_slope [lrange $supply_delays 0 1] [lrange $supply_delays 2 3] [expr {$supply_mv * 1e-3}]]

    set start [lindex $ref_edges $table_first]
    set end   [lindex $ref_edges $supply_first]
    set current [dtc::mean_value $times [dict get $waves i(vdtc)] $start $end]
    if {$current <= 0} {
        error "the DTC draws $current A from vddt"
    }
} message]} {
    fail $message
}

puts [format "range_ns = %.4f"             [expr {[dtc::span $code_table] * 1e9}]]
puts [format "fine_step_max_ps = %.3f"     [expr {[dtc::fine_step_max $code_table {0}] * 1e12}]]
puts [format "coarse_step_min_ps = %.2f"   [expr {[lindex $coarse_steps 0] * 1e12}]]
puts [format "coarse_step_max_ps = %.2f"   [expr {[lindex $coarse_steps end] * 1e12}]]
puts [format "coarse_step_mean_ps = %.2f"  [expr {$coarse_mean * 1e12}]]
puts [format "coarse_bow_ps = %.2f"        [expr {$coarse_bow * 1e12}]]
puts [format "fine_step_mean_ps = %.3f"    [expr {$fine_mean * 1e12}]]
puts [format "fine_codes_per_coarse = %.2f" [expr {$coarse_mean / $fine_mean}]]
puts [format "fine_span_coarse = %.3f"     [expr {$fine_span / $coarse_mean}]]
puts [format "fine_span_coarse_max = %.3f" [expr {$fine_span / [lindex $coarse_steps end]}]]
puts [format "t0_ns = %.4f"                [expr {[dtc::delay_of $code_table 0 0] * 1e9}]]
puts [format "latch_min_ns = %.3f"         [expr {[lindex $latches 0] * 1e9}]]
puts [format "latch_max_ns = %.3f"         [expr {[lindex $latches end] * 1e9}]]
puts [format "code_follow_ps = %.2f"       [expr {$follow_error * 1e12}]]
puts [format "supply_ps_per_mv = %.3f"     [expr {$slope * 1e9}]]
puts [format "power_mw = %.4f"             [expr {$current * $vddt * 1e3}]]
puts [format "cpu_s = %.1f"                $cpu]
