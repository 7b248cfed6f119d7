# ----------------------------------------------------------------------------
# pump.tcl   pump balance, currents, sampler trim and reference spur
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib pump.tcl]

# ---------------------------------------------------------------- settings
set directory   $env(SIGNOFF_DIR)
set supply      $env(SIGNOFF_VDD)
set header      $env(SIGNOFF_HEADER)
set netlist     $env(SIGNOFF_NETLIST)
set timing_rail 1.0
set reference   125e6
set period      [expr {1.0 / $reference}]
set release     2.5e-9
set first_edge  5e-9
set pulse       1.5e-9
set edge        50e-12
set step        20p
set vco_step    5p
set warm        2
set coarse      {-60e-12 -20e-12 0 20e-12 60e-12}
set spur_warm   1
set spur_cycles 2
set search_code 16
set trim_codes  {0 15 16 31}
set bracket     128e-12
set bisections  11
set fine        10p
set tune_swing  0.05
set cells_file  [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set cpu         0.0

file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2
cd $directory

# ---------------------------------------------------------------- helpers

# Copies one kit cell into the deck, because the netlist from signoff holds
# only the cells that the listed blocks use.
proc kit_cell {name} {
    global cells_file netlist
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {[string first ".subckt $name " $text] >= 0} {
        return ""
    }
    set channel [open $cells_file r]
    set text [read $channel]
    close $channel
    set start [string first ".subckt $name " $text]
    if {$start < 0} {
        error "pump: no cell $name in $cells_file"
    }
    set stop [string first "\n.ends" $text $start]
    if {$stop < 0} {
        error "pump: cell $name in $cells_file has no end"
    }
    return "[string range $text $start $stop].ends"
}

# Runs one deck under /usr/bin/time and adds its CPU seconds.
proc simulate {name text} {
    global directory cpu
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set times [file join $directory $name.time]
    set log [file join $directory $name.log]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times ngspice -b $deck >& $log} message]} {
        puts stderr "pump: ngspice failed on $name: $message (see $log)"
        exit 1
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^(Error.*|.*Timestep too small.*|.*aborted.*)$} $output line]} {
        puts stderr "pump: $name: $line"
        exit 1
    }
    set cpu [expr {$cpu + [pump::read_cpu $times]}]
}

# Piecewise-linear clock of real edges, high for width after each edge.
proc clock {edges width} {
    global edge timing_rail
    set points [list 0 0]
    foreach time $edges {
        lappend points [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] $timing_rail \
            [expr {$time + $width - $edge / 2}] $timing_rail [expr {$time + $width + $edge / 2}] 0
    }
    return "pwl([join [lmap value $points {format %.10g $value}]])"
}

# Reference edges and the feedback edges at the given offsets, one a cycle.
# Every feedback edge sits 0.01 ps later than asked, because a trap run
# stopped without a message where the breakpoints of both sources fell on
# one instant.
proc edges {offsets} {
    global first_edge period
    set references {}
    set feedbacks {}
    set k 0
    foreach offset $offsets {
        set time [expr {$first_edge + $k * $period}]
        lappend references $time
        lappend feedbacks [expr {$time + $offset + 10e-15}]
        incr k
    }
    return [list $references $feedbacks]
}

# ---------------------------------------------------------------- deck

# VCO on its highest band, where the tuning gain is largest, with its coil
# halves, wire loads, band bits from 50 ohm sources and a bench mirror for
# its 20 uA bias.
proc vco_lines {bias} {
    set text "
* ---------------------------------------------------------------- VCO
Xvco     vdd 0 vtune band0 band1 band2 band3 band4 outp outn ctap ib vco
Xcoilp   outp     ctap 0 coil_pi l=1n q=10 f=3.6g cp=40f
Xcoiln   ctap     outn 0 coil_pi l=1n q=10 f=3.6g cp=40f
Coutp    outp     0    15f
Coutn    outn     0    15f
Iref     bias_ref 0    $bias
XMbias   bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u
XMout    ib       bias_ref vdd vdd sg13_lv_pmos w=4u l=1u
Cib      ib       0    20f
"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "Vband$bit   band${bit}_source 0 0\nRband$bit   band${bit}_source band$bit 50\nCband$bit   band$bit 0 5f\n"
    }
    return $text
}

# Pump runs hold the bandgap, phase detector, pump, filter and the VCO on
# vtune. The VCO runs only where the spur is taken (running). In the
# search its tail is off (quiet), which leaves only the junction part of
# its varactors on vtune. The preset holds vtune until the VCO has
# started, because the start moves charge through the varactors, and holds
# the detector clear. The regulated vddt is an ideal 1.0 V source here.
proc pump_deck {title offsets vco stop maximum probes} {
    global header netlist supply timing_rail pulse period directory release search_code
    lassign [edges $offsets] references feedbacks
    set text "$title
.include $header
.include $netlist
[kit_cell sg13g2_buf_1]
.options method=trap

* ---------------------------------------------------------------- supplies
Vsupply  vdd      0    {vdd}
Vtiming  vddt     0    $timing_rail

* ---------------------------------------------------------------- bandgap
Venable  en_source 0   {vdd}
Renable  en_source en  50
Cenable  en       0    5f
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg      0    20f

* ---------------------------------------------------------------- edges
Vref     ref_source 0  [clock $references $pulse]
Rref     ref_source refd 50
Crefd    refd     0    5f
Vfb      fb_source 0   [clock $feedbacks [expr {$period / 2}]]
Rfb      fb_source fb  50
Cfb      fb       0    10f

* ---------------------------------------------------------------- phase detector
Xpfd     vddt 0 refd fb up upb dn dnb early pre_t trim0 trim1 trim2 trim3 trim4 pfd
Xbuffert pre_t preset_source vddt 0 sg13g2_buf_1
Cpret    pre_t    0    5f
[trim_lines [list [list $search_code 0]]]
Cup      up       0    10f
Cupb     upb      0    10f
Cdn      dn       0    10f
Cdnb     dnb      0    10f
Cearly   early    0    5f

* ---------------------------------------------------------------- pump and filter
Xcp      vdd 0 vbg up upb dn dnb pump_out cp
Vsense   pump_out vtune 0
Cvtune   vtune    0    20f
Vpreset  preset_source 0 pwl(0 $supply $release $supply [expr {$release + 50e-12}] 0)
Xbuffer  pre preset_source vdd 0 sg13g2_buf_1
Cpre     pre      0    5f
Xlpf     vdd 0 vtune pre lpf
"
    if {$vco eq "running"} {
        append text [vco_lines 20u] ".ic v(outp)=0.62 v(outn)=0.58\n"
    } elseif {$vco eq "quiet"} {
        append text [vco_lines 0]
    }
    append text "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $stop 0 $maximum
wrdata [file join $directory $title.dat] $probes
.endc
.end"
    return $text
}

# The VCO alone at one tuning voltage, for its frequency.
proc vco_deck {title tune} {
    global header netlist directory
    return "$title
.include $header
.include $netlist
.options method=trap
Vsupply  vdd      0    {vdd}
Vtuning  tune_source 0 $tune
Rtune    tune_source vtune 1k
Cvtune   vtune    0    20f
[vco_lines 20u]
.ic v(outp)=0.62 v(outn)=0.58
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 6n 2.4n 5p
wrdata [file join $directory $title.dat] v(outp) v(outn)
.endc
.end"
}

# Trim lines from 50 ohm sources at vddt levels. Each entry is a code and
# the cycle from which it holds, set 3 ns before that reference edge.
proc trim_lines {codes} {
    global first_edge period timing_rail edge
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(([lindex $codes 0 0] >> $bit) & 1) * $timing_rail}]
        set points [list 0 $level]
        foreach entry [lrange $codes 1 end] {
            lassign $entry code cycle
            set next [expr {(($code >> $bit) & 1) * $timing_rail}]
            if {$next != $level} {
                set time [expr {$first_edge + $cycle * $period - 3e-9}]
                lappend points $time $level [expr {$time + $edge}] $next
                set level $next
            }
        }
        if {[llength $points] == 2} {
            lappend points 1e-9 $level
        }
        append text "Vtrim$bit   trim${bit}_source 0 pwl([join [lmap value $points {format %.10g $value}]])\n"
        append text "Rtrim$bit   trim${bit}_source trim$bit 50\nCtrim$bit   trim$bit 0 5f\n"
    }
    return $text
}

# The detector alone for the sampler. Its outputs carry their wires and the
# pump's level-shifter gates (15 fF each), and early the logic's input.
# Each cycle is a trim code and an offset. The step is held to 10 ps,
# because at 20 ps the decision moved with the step's history by up to
# 2.3 ps and showed as hysteresis.
proc sampler_deck {title cycles} {
    global header netlist timing_rail pulse period directory release fine
    set offsets [lmap cycle $cycles {lindex $cycle 1}]
    set codes {}
    set k 0
    foreach cycle $cycles {
        lappend codes [list [lindex $cycle 0] $k]
        incr k
    }
    lassign [edges $offsets] references feedbacks
    set stop [expr {[lindex $references end] + 5.2e-9}]
    return "$title
.include $header
.include $netlist
.options method=trap

Vtiming  vddt     0    $timing_rail
Vpreset  pre_source 0  pwl(0 $timing_rail $release $timing_rail [expr {$release + 50e-12}] 0)
Rpreset  pre_source pre 50
Cpre     pre      0    5f
Vref     ref_source 0  [clock $references $pulse]
Rref     ref_source refd 50
Crefd    refd     0    5f
Vfb      fb_source 0   [clock $feedbacks [expr {$period / 2}]]
Rfb      fb_source fb  50
Cfb      fb       0    10f
[trim_lines $codes]
Xpfd     vddt 0 refd fb up upb dn dnb early pre trim0 trim1 trim2 trim3 trim4 pfd
Cup      up       0    15f
Cupb     upb      0    15f
Cdn      dn       0    15f
Cdnb     dnb      0    15f
Cearly   early    0    5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $stop 0 $fine
wrdata [file join $directory $title.dat] v(early)
.endc
.end"
}

# The pump alone with vtune held, for its currents. After the idle
# operating point, both switches turn on for 2 ns and then dn alone. The
# mismatch rests on the run with both on, where the replica node holds
# still. With one switch on, the replica node slews at Icp over its 2 pF
# and the amplifier moves the current within the pulse: dn alone reads
# up to 10 % high below mid-rail, where the PMOS pair steers the down
# side, and up alone would do the same above mid-rail.
proc current_deck {title tune} {
    global header netlist timing_rail edge directory
    set lines ""
    foreach name {up dn} pulses [list {5e-9} {5e-9 15e-9}] {
        set on [list 0 0]
        set off [list 0 $timing_rail]
        foreach start $pulses {
            set stop [expr {$start + 2e-9}]
            lappend on $start 0 [expr {$start + $edge}] $timing_rail $stop $timing_rail [expr {$stop + $edge}] 0
            lappend off $start $timing_rail [expr {$start + $edge}] 0 $stop 0 [expr {$stop + $edge}] $timing_rail
        }
        append lines "V$name      ${name}_source 0 pwl([join $on])\nR$name      ${name}_source $name 50\nC$name      $name 0 10f\n"
        append lines "V${name}b     ${name}b_source 0 pwl([join $off])\nR${name}b     ${name}b_source ${name}b 50\nC${name}b     ${name}b 0 10f\n"
    }
    return "$title
.include $header
.include $netlist
.options method=trap

Vsupply  vdd      0    {vdd}
Venable  en_source 0   {vdd}
Renable  en_source en  50
Cenable  en       0    5f
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg      0    20f
$lines
Xcp      vdd 0 vbg up upb dn dnb vtune cp
Vhold    vtune    0    $tune

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 20n 0 20p
wrdata [file join $directory $title.dat] i(vhold)
.endc
.end"
}

# Reads a run's table and returns its columns in the order asked.
proc columns {title names} {
    global directory
    set table [measure::read_table [file join $directory $title.dat]]
    lmap name $names {dict get $table $name}
}

# Cycle boundaries 3 ns before each reference edge, where the pump idles.
proc boundaries {count} {
    global first_edge period
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$first_edge - 3e-9 + $k * $period}]
    }
    return $result
}

# Decision of the sampler 3 ns after each reference edge.
proc decisions {times values count} {
    global first_edge period timing_rail
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set level [pump::value_at $times $values [expr {$first_edge + $k * $period + 3e-9}]]
        lappend result [expr {$level > $timing_rail / 2 ? 1 : 0}]
    }
    return $result
}

# ---------------------------------------------------------------- filter
set text "filter
.include $header
.include $netlist
Vsupply  vdd      0    {vdd}
Vpreset  pre      0    0
Itest    0        vtune dc 0 ac 1
Xlpf     vdd 0 vtune pre lpf
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 200k 5meg
let zreal = real(v(vtune))
let zimag = imag(v(vtune))
wrdata [file join $directory filter.dat] zreal zimag
.endc
.end"
simulate filter $text
lassign [columns filter {frequency zreal zimag}] frequencies reals imaginaries
lassign [pump::series_rc [lindex $frequencies 0] [lindex $reals 0] [lindex $imaginaries 0] \
    [lindex $frequencies end] [lindex $reals end] [lindex $imaginaries end]] r1 c1 c2

# ---------------------------------------------------------------- coarse search
# Offsets are the fb edge less the refd edge. Two cycles settle the pump at
# zero offset, then each cycle takes one offset. The slope of charge
# against offset is the pump current that the loop sees.
set offsets [concat [lrepeat $warm 0] $coarse]
set count [llength $offsets]
set stop [expr {$first_edge + ($count - 1) * $period + 5.2e-9}]
simulate search [pump_deck search $offsets quiet $stop $step "i(vsense) v(early) v(up) v(dn) v(vbg)"]
lassign [columns search {time i(vsense) v(early) v(up) v(dn) v(vbg)}] times currents earlies ups downs bandgaps

set charges [pump::charges $times $currents [boundaries $count]]
set measured [lrange $charges $warm [expr {$warm + [llength $coarse] - 1}]]
set static [pump::zero_crossing $coarse $measured]
lassign [pump::line_fit [lrange $coarse 1 end-1] [lrange $measured 1 end-1]] slope
set zero [lsearch -exact $coarse 0]
lassign [pump::line_fit [lrange $coarse $zero-1 $zero] [lrange $measured $zero-1 $zero]] slope_low
lassign [pump::line_fit [lrange $coarse $zero $zero+1] [lrange $measured $zero $zero+1]] slope_high
if {$slope <= 0} {
    puts stderr "pump: the charge falls as refd leads further, up and dn are swapped"
    exit 1
}

# Widths of up and dn at the two widest offsets, for their polarity.
set up_rises   [measure::crossings $times $ups   [expr {$timing_rail / 2}] rise]
set up_falls   [measure::crossings $times $ups   [expr {$timing_rail / 2}] fall]
set down_rises [measure::crossings $times $downs [expr {$timing_rail / 2}] rise]
set down_falls [measure::crossings $times $downs [expr {$timing_rail / 2}] fall]
foreach cycle [list $warm [expr {$warm + [llength $coarse] - 1}]] {
    set offset [lindex $offsets $cycle]
    set from [expr {$first_edge + $cycle * $period - 1e-9}]
    set up_rise [measure::nearest_after $up_rises $from]
    set down_rise [measure::nearest_after $down_rises $from]
    set excess [expr {([measure::nearest_after $up_falls $up_rise] - $up_rise)
        - ([measure::nearest_after $down_falls $down_rise] - $down_rise)}]
    if {$excess * $offset <= 0} {
        puts stderr "pump: at offset [expr {$offset * 1e12}] ps up outlasts dn by [expr {$excess * 1e12}] ps"
        exit 1
    }
}

# Polarity of early at the middle trim code.
set bits [lrange [decisions $times $earlies $count] $warm [expr {$warm + [llength $coarse] - 1}]]
lassign [pump::flip_offset $coarse $bits] coarse_flip below
if {$below != 1} {
    puts stderr "pump: early is low for fb first and high for fb last, the sampler is reversed"
    exit 1
}
set bandgap [pump::value_at $times $bandgaps [expr {$first_edge + $period}]]

# ---------------------------------------------------------------- balance and spur
# The VCO runs here, so the step is held to 50 points of its cycle.
set offsets [lrepeat [expr {$spur_warm + $spur_cycles}] $static]
set count [llength $offsets]
set stop [expr {$first_edge + ($count - 1) * $period + 5.2e-9}]
simulate spur [pump_deck spur $offsets running $stop $vco_step "v(vtune) i(vsense) v(outp) v(outn) v(up)"]
lassign [columns spur {time v(vtune) i(vsense) v(outp) v(outn) v(up)}] times tunes currents positives negatives ups

set start [expr {$first_edge - 3e-9 + $spur_warm * $period}]
set difference [lmap p $positives n $negatives {expr {$p - $n}}]
set running 0
foreach time [measure::crossings $times $difference 0 rise] {
    if {$time >= $start} {
        incr running
    }
}
if {$running < 20 * $spur_cycles} {
    puts stderr "pump: the VCO gave $running cycles in $spur_cycles reference cycles, it is not running"
    exit 1
}
set charges [lrange [pump::charges $times $currents [boundaries $count]] $spur_warm end]
set residue 0.0
foreach charge $charges {
    set residue [expr {$residue + $charge / [llength $charges]}]
}
set balance [expr {$static - $residue / $slope}]

set ripple [pump::tone $times $tunes $reference $start $spur_cycles]
set tune_level [expr {[lindex [pump::charges $times $tunes [list $start [expr {$start + $spur_cycles * $period}]]] 0] / ($spur_cycles * $period)}]

set rises [measure::crossings $times $ups [expr {$timing_rail / 2}] rise]
set falls [measure::crossings $times $ups [expr {$timing_rail / 2}] fall]
set widths {}
foreach rise $rises {
    if {$rise < $start} {
        continue
    }
    lappend widths [expr {[measure::nearest_after $falls $rise] - $rise}]
}
if {![llength $widths]} {
    puts stderr "pump: no up pulse in the spur run"
    exit 1
}
set width [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]

# ---------------------------------------------------------------- sampler
# Each decision point is bisected from both sides at once. A conditioning
# cycle far to one side sets the sampler's last decision, and the next
# cycle tries the middle of that side's bracket. Several codes share each
# run, and the count of runs is fixed.
proc bisect {codes tag} {
    global bracket bisections
    set jobs {}
    foreach code $codes {
        foreach side {early late} {
            lappend jobs [list $code $side [expr {-$bracket}] $bracket]
        }
    }
    for {set round 0} {$round < $bisections} {incr round} {
        set cycles {}
        foreach job $jobs {
            lassign $job code side low high
            lappend cycles [list $code [expr {$side eq "early" ? -$bracket : $bracket}]] \
                [list $code [expr {0.5 * ($low + $high)}]]
        }
        set title sampler_${tag}_$round
        simulate $title [sampler_deck $title $cycles]
        lassign [columns $title {time v(early)}] times earlies
        set bits [decisions $times $earlies [llength $cycles]]
        set next {}
        foreach job $jobs {conditioned tried} $bits {
            lassign $job code side low high
            if {$conditioned != ($side eq "early" ? 1 : 0)} {
                puts stderr "pump: at code $code early was $conditioned for fb\
                    [expr {$bracket * 1e12}] ps [expr {$side eq "early" ? "first" : "last"}]"
                exit 1
            }
            lappend next [list $code $side {*}[pump::halve $low $high $tried]]
        }
        set jobs $next
    }
    set result [dict create early {} late {}]
    foreach job $jobs {
        lassign $job code side low high
        dict set result $side $code [expr {0.5 * ($low + $high)}]
    }
    return $result
}

set first_pass [bisect $trim_codes first]
if {[catch {pump::nearest_code [dict get [pump::trim_figures [dict get $first_pass early] \
        [dict get $first_pass late] $balance] centres] $balance 31} estimate]} {
    puts stderr "pump: sampler trim: $estimate"
    exit 1
}
set extra {}
foreach code [list [expr {$estimate - 1}] $estimate [expr {$estimate + 1}]] {
    if {$code >= 0 && $code <= 31 && $code ni $trim_codes} {
        lappend extra $code
    }
}
set from_early [dict get $first_pass early]
set from_late [dict get $first_pass late]
if {[llength $extra]} {
    set second_pass [bisect $extra second]
    set from_early [dict merge $from_early [dict get $second_pass early]]
    set from_late [dict merge $from_late [dict get $second_pass late]]
}
if {[catch {pump::trim_figures $from_early $from_late $balance} trim]} {
    puts stderr "pump: sampler trim: $trim"
    exit 1
}
set centres [dict get $trim centres]
set channel [open [file join $directory trim.txt] w]
puts $channel "code from_early_ps from_late_ps"
foreach code [lsort -integer [dict keys $from_early]] {
    puts $channel [format "%4d %10.3f %10.3f" $code [expr {[dict get $from_early $code] * 1e12}] \
        [expr {[dict get $from_late $code] * 1e12}]]
}
close $channel

# ---------------------------------------------------------------- currents
# Up and down currents with vtune held at the window's bottom, middle and
# top (0.3 V below the supply).
if {[catch {pump::tune_levels $supply} tune_levels]} {
    puts stderr "pump: $tune_levels"
    exit 1
}
set currents {}
foreach {tag tune} $tune_levels {
    set title current_$tag
    simulate $title [current_deck $title $tune]
    lassign [columns $title {time i(vhold)}] times flows
    if {[catch {pump::switched_currents $times $flows 5e-9 15e-9} pair]} {
        puts stderr "pump: at vtune $tune V: $pair"
        exit 1
    }
    lappend currents $pair
}

# ---------------------------------------------------------------- tuning gain
set frequencies {}
foreach name {tune_low tune_high} tune [list [expr {$tune_level - $tune_swing}] [expr {$tune_level + $tune_swing}]] {
    simulate $name [vco_deck $name $tune]
    lassign [columns $name {time v(outp) v(outn)}] times positives negatives
    set difference [lmap p $positives n $negatives {expr {$p - $n}}]
    set edges [measure::crossings $times $difference 0 rise]
    if {[llength $edges] < 8} {
        puts stderr "pump: the VCO gave [llength $edges] edges at vtune $tune"
        exit 1
    }
    lappend frequencies [measure::frequency $edges]
}
set gain [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / (2 * $tune_swing)}]
if {$gain <= 0} {
    puts stderr "pump: the VCO frequency falls with vtune"
    exit 1
}

# ---------------------------------------------------------------- figures
puts [format "ref_spur_dbc = %.2f" [pump::spur_dbc $gain $ripple $reference]]
puts [format "ripple_mv = %.4f" [expr {$ripple * 1e3}]]
puts [format "kvco_mhz_per_v = %.2f" [expr {$gain / 1e6}]]
puts [format "vtune_v = %.4f" $tune_level]
puts [format "icp_ua = %.2f" [expr {$slope * 1e6}]]
puts [format "r1_kohm = %.3f" [expr {$r1 / 1e3}]]
puts [format "c1_pf = %.3f" [expr {$c1 * 1e12}]]
puts [format "c2_pf = %.3f" [expr {$c2 * 1e12}]]
puts [format "icp_r1_v = %.4f" [expr {$slope * $r1}]]
puts [format "static_offset_ps = %.2f" [expr {$balance * 1e12}]]
foreach {tag tune} $tune_levels pair $currents {
    puts [format "up_ua_%s = %.2f" $tag [expr {[lindex $pair 0] * 1e6}]]
    puts [format "dn_ua_%s = %.2f" $tag [expr {[lindex $pair 1] * 1e6}]]
}
puts [format "current_mismatch_pct = %.2f" [pump::current_mismatch $currents]]
puts [format "early_hysteresis_ps = %.3f" [expr {[dict get $trim hysteresis] * 1e12}]]
puts [format "early_code0_ps = %.2f" [expr {[dict get $centres 0] * 1e12}]]
puts [format "early_code31_ps = %.2f" [expr {[dict get $centres 31] * 1e12}]]
puts [format "trim_span_ps = %.2f" [expr {[dict get $trim span] * 1e12}]]
puts [format "trim_step_ps = %.2f" [expr {[dict get $trim step] * 1e12}]]
puts [format "trim_code = %d" [dict get $trim nearest]]
puts [format "early_distance_ps = %.3f" [expr {[dict get $trim distance] * 1e12}]]
puts [format "slope_ratio = %.3f" [expr {$slope_high / $slope_low}]]
puts [format "pulse_ps = %.1f" [expr {$width * 1e12}]]
puts [format "vbg_v = %.4f" $bandgap]
puts [format "cpu_s = %.1f" $cpu]
