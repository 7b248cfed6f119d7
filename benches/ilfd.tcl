# ----------------------------------------------------------------------------
# ilfd.tcl   divider locking range and VCO band tracking
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib vco.tcl]
source [file join $root lib ilfd.tcl]
source [file join $root lib ilfd_map.tcl]
source [file join $root assembly assemble.tcl]

# With the argument map and a corner (typ, slow or fast) the bench measures
# every divider code near the target range at that corner and writes them
# under build/ilfd_map. The argument fit then fits one band map to the
# three corners, from build/ilfd_map or from the three run folders given.
# Every run also leaves spans.txt and codes.txt for the fit. Two further
# arguments set the chirp rate and the time step, for the check at half of
# each.
set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "corner"}]
set options [lrange $argv 1 end]
if {$mode eq "map"} {
    set map_corner [lindex $options 0]
    set options [lrange $options 1 end]
    if {$map_corner ni {typ slow fast}} {
        puts stderr "ilfd: map needs a corner, typ, slow or fast, not '$map_corner'"
        exit 1
    }
}
set rate [expr {[llength $options] > 0 && $mode ne "fit" ? [lindex $options 0] : 3e15}]
set step [expr {[llength $options] > 1 && $mode ne "fit" ? [lindex $options 1] : "5p"}]
if {$mode ni {corner map fit}} {
    puts stderr "ilfd: unknown mode '$mode', expected corner, map or fit"
    exit 1
}
if {![string is double -strict $rate] || $rate <= 0} {
    puts stderr "ilfd: chirp rate '$rate' is not a positive number"
    exit 1
}

# ---------------------------------------------------------------- map fit
set target_low   3.45e9
set target_high  3.62e9
set ilfd_codes   16

proc read_rows {path} {
    if {![file exists $path]} {
        puts stderr "ilfd: no map run at $path"
        exit 1
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    return $rows
}

if {$mode eq "fit"} {
    set folders [lrange $argv 1 end]
    if {![llength $folders]} {
        set folders [lmap corner {typ slow fast} {file join $root build ilfd_map $corner}]
    }
    if {[llength $folders] != 3} {
        puts stderr "ilfd: fit needs the run folders of typ, slow and fast"
        exit 1
    }
    set corners {}
    foreach folder $folders {
        set spans {}
        foreach row [read_rows [file join $folder spans.txt]] {
            lassign $row band low high
            dict set spans $band [list $low $high]
        }
        set edges {}
        foreach row [read_rows [file join $folder codes.txt]] {
            lassign $row code free low high
            dict set edges $code [expr {$low eq "-" ? {} : [list $low $high]}]
        }
        lappend corners [dict create spans $spans edges $edges]
    }
    lassign [ilfd::fit_map $corners $target_low $target_high [expr {$ilfd_codes - 1}]] slope offset margin
    puts [format "slope = %.3f" $slope]
    puts [format "offset = %.2f" $offset]
    puts [format "track_margin_pct = %.2f" [expr {100 * $margin}]]
    foreach corner {typ slow fast} data $corners {
        puts [format "track_margin_%s_pct = %.2f" $corner \
            [expr {100 * [ilfd::map_margin $slope $offset [list $data] $target_low $target_high [expr {$ilfd_codes - 1}]]}]]
    }
    exit 0
}

# A map run writes its own header and netlist for its corner, with the
# sections that signoff uses there.
if {$mode eq "map"} {
    set env(SIGNOFF_DIR) [file join $root build ilfd_map $map_corner]
    file mkdir $env(SIGNOFF_DIR)
    set sections [dict create \
        typ  {tt typ typ typ tt 27 1.20} \
        slow {ss wcs wcs wcs ss 125 1.14} \
        fast {ff bcs bcs bcs ff -40 1.26}]
    lassign [dict get $sections $map_corner] mos res cap hbt dio temperature supply_level
    set env(SIGNOFF_VDD) $supply_level
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set env(SIGNOFF_HEADER) [file join $env(SIGNOFF_DIR) header.spice]
    set channel [open $env(SIGNOFF_HEADER) w]
    puts $channel "* $map_corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$res
.lib $models/cornerCAP.lib cap_$cap
.lib $models/cornerHBT.lib hbt_$hbt
.lib $models/cornerDIO.lib dio_$dio
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp $temperature
.param vdd=$supply_level
.include [file join $root models coil_pi.sp]"
    close $channel
    set env(SIGNOFF_NETLIST) [file join $env(SIGNOFF_DIR) cells.spice]
    set channel [open $env(SIGNOFF_NETLIST) w]
    puts $channel ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    foreach cell {bias vco ilfd div2} {
        puts $channel ".include [file join $root blocks $cell.sp]"
    }
    close $channel
}

# ---------------------------------------------------------------- settings
set directory    $env(SIGNOFF_DIR)
set supply       $env(SIGNOFF_VDD)
set tune_low     0.3
set tune_high    [expr {$supply - 0.3}]
set vco_bands    32
set vco_stop     3.6n
set vco_settle   2.2n
set free_stop    30n
set free_settle  20e-9
set dwell        30e-9
set span         0.09
set extension    0.04
set extensions   2
set cpu          0.0
set chirps       0

# Each chirp runs span of its start frequency beyond the start, at rate
# (Hz/s), after dwell at the start frequency, and a chirp that does not
# slip is run again with its span longer by extension. The default step of
# 5 ps gives 50 points a cycle at 4 GHz.
#
# A lock edge is the injection frequency at which the divider slips, its
# phase running away by a whole slip (one injection cycle, a third of an
# output cycle), taken where the phase has run half a slip past its last
# quiet value, and extrapolated to a rate of zero from chirps at rate and
# at half of it.

# ---------------------------------------------------------------- ngspice
proc simulate {deck} {
    global directory cpu
    set timing [file rootname $deck].cpu
    set log [file rootname $deck].log
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck >& $log} message]} {
        puts stderr "ilfd: ngspice failed on [file tail $deck]: $message"
        exit 1
    }
    set channel [open $timing r]
    set words [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]]
    close $channel
    if {[llength $words] != 2} {
        puts stderr "ilfd: no CPU time in $timing"
        exit 1
    }
    set cpu [expr {$cpu + [lindex $words 0] + [lindex $words 1]}]
    return $log
}

proc write_deck {name title body} {
    global directory
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel "$title
* ----------------------------------------------------------------------------
* $name.sp   [string range $title 5 end]
* ----------------------------------------------------------------------------
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.options method=trap
$body
.end"
    close $channel
    return $deck
}

# Static control bits come from 50 ohm sources with 5 fF wire loads.
proc bit_sources {prefix count value} {
    set text ""
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : 0}]
        append text "V$prefix$bit  ${prefix}${bit}_source 0 dc $level\n"
        append text "R$prefix$bit  ${prefix}${bit}_source $prefix$bit 50\n"
        append text "C$prefix$bit  $prefix$bit 0 5f\n"
    }
    return $text
}

proc bit_alters {prefix count value} {
    set text ""
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? $::supply : 0}]
        append text "alter v$prefix$bit dc=$level\n"
    }
    return $text
}

# The bias block's output current at the corner is copied into each ib pin
# by a mirror of the bias block's own output devices.
proc bias_copies {pins} {
    set text "Ibias    bias_ref 0 $::bias_current
XMbias   bias_ref bias_ref vdd vdd sg13_lv_pmos w=14u l=1u ng=2\n"
    foreach pin $pins {
        append text "XM$pin  $pin bias_ref vdd vdd sg13_lv_pmos w=14u l=1u ng=2
C$pin   $pin 0 20f\n"
    }
    return $text
}

# Divider under test with its coils, from the assembly's table so that
# they load the divider as the top level does. Variant nofb leaves out L3,
# and common_node is the capacitance added at node a.
proc divider {code variant common_node} {
    set text "* ---------------------------------------------------------------- divider
Vcore    vdd_ilfd 0 {vdd}
[bit_sources iband 4 $code]
Xilfd    vdd_ilfd 0 injp injn outp outn vdd_ilfd a b iband0 iband1 iband2 iband3 ib_ilfd ilfd
[assembly::coil_line tankp outp vdd_ilfd ilfd]
[assembly::coil_line tankn vdd_ilfd outn ilfd]
Coutp    outp     0    10f
Coutn    outn     0    10f\n"
    # Without L3 node b hangs on C1 alone, and at slow and -40 C the
    # operating point then needed gmin stepping and 110 s a run. 1 GOhm
    # gives it a DC path.
    if {$variant ne "nofb"} {
        append text "[assembly::coil_line L3 a b l3]\n"
    } else {
        append text "Rfloat   b        0    1g\n"
    }
    if {$common_node > 0} {
        append text "Ccommon  a        0    $common_node\n"
    }
    return $text
}

# The divide-by-2 is the divider's load, with its own outputs loaded by the
# wires to four lane buffers and the dual-modulus divider.
proc load {} {
    return "* ---------------------------------------------------------------- load
Xdiv2    vdd 0 outp outn ip in qp qn ib_div2 div2
Cip      ip 0 175f
Cin      in 0 175f
Cqp      qp 0 175f
Cqn      qn 0 175f\n"
}

file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
set env(PDK) ihp-sg13g2
cd $directory

# ---------------------------------------------------------------- bias current
set deck [write_deck ilfd_bias "ilfd bias block output into the divider" "
Vsupply  vdd 0 {vdd}
Venable  enable_source 0 {vdd}
Renable  enable_source enable 50
Cenable  enable 0 5f
Xbias    vdd 0 enable bias_out vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias
Vprobe   bias_out ib_ilfd 0
Vinjp    injp 0 0.5
Vinjn    injn 0 0.5
[divider 0 fb 0]
.control
set num_threads=1
op
let bias_current = i(vprobe)
print bias_current
.endc"]
set log [simulate $deck]
set channel [open $log r]
set text [read $channel]
close $channel
if {![regexp {bias_current\s*=\s*(\S+)} $text -> bias_current]
        || ![string is double -strict $bias_current]
        || $bias_current < 5e-6 || $bias_current > 60e-6} {
    puts stderr "ilfd: no valid bias current in [file tail $log]"
    exit 1
}

# ---------------------------------------------------------------- VCO bands
# The VCO runs load it with the divider alone, because the divide-by-2
# does not reach the VCO. Each band sets its own divider code.
proc vco_runs {name runs} {
    global tune_low tune_high step vco_stop vco_settle directory
    set body "
Vsupply  vdd 0 {vdd}
Vtuning  tune_source 0 dc $tune_low
Rtune    tune_source vtune 1k
XCtune   vtune 0 cap_cmim w=24.5u l=24.5u
Cvtune   vtune 0 20f
[bit_sources vband 5 0]
Xvco     vdd 0 vtune vband0 vband1 vband2 vband3 vband4 injp injn ctap ib_vco vco
[assembly::coil_line coilp injp ctap vco]
[assembly::coil_line coiln ctap injn vco]
Cinjp    injp 0 15f
Cinjn    injn 0 15f
[bias_copies {ib_vco ib_ilfd}]
[divider 0 fb 0]
.ic v(injp)=0.62 v(injn)=0.58 v(outp)=1.25 v(outn)=1.15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"
    foreach run $runs {
        lassign $run band end
        set path [file join $directory vco_${band}_$end.dat]
        file delete -force $path
        append body [bit_alters vband 5 $band]
        append body [bit_alters iband 4 [ilfd_map::code $band]]
        append body "alter vtuning dc=[expr {$end eq "low" ? $tune_low : $tune_high}]
tran $step $vco_stop $vco_settle $step
wrdata $path v(injp) v(injn)
destroy all\n"
    }
    append body ".endc"
    simulate [write_deck $name "ilfd VCO bands loaded by the divider" $body]
}

# Frequency, single-ended swing and mean level of one run
proc vco_figures {band end} {
    global directory
    set table [measure::read_table [file join $directory vco_${band}_$end.dat]]
    set times [dict get $table time]
    set positive [dict get $table v(injp)]
    set difference [lmap p $positive n [dict get $table v(injn)] {expr {$p - $n}}]
    set edges [measure::crossings $times $difference 0 rise]
    if {[llength $edges] < 4} {
        puts stderr "ilfd: VCO band $band at the $end end gives [llength $edges] edges"
        exit 1
    }
    lassign [vco::cycle_extremes $times $positive $edges] low high
    return [list [measure::frequency $edges] [expr {($high - $low) / 2.0}] \
        [vco::cycle_mean $times $positive $edges]]
}

# The top of every band comes first. A corner run then takes the bottom
# only of bands whose top lies in the window or less than widest above it,
# and checks afterwards that no measured band is that wide.
set widest 0.03
set runs {}
for {set band 0} {$band < $vco_bands} {incr band} {
    lappend runs [list $band high]
}
vco_runs ilfd_vco_high $runs

set tops {}
set runs {}
for {set band 0} {$band < $vco_bands} {incr band} {
    lassign [vco_figures $band high] frequency swing level
    dict set tops $band $frequency
    dict set swings $band,high $swing
    dict set levels $band,high $level
    if {$mode eq "map" || ($frequency >= $target_low && $frequency <= (1 + $widest) * $target_high)} {
        lappend runs [list $band low]
    }
}
vco_runs ilfd_vco_low $runs

set spans {}
foreach run $runs {
    set band [lindex $run 0]
    lassign [vco_figures $band low] frequency swing level
    set top [dict get $tops $band]
    if {$top - $frequency > $widest * $top || $top <= $frequency} {
        puts stderr "ilfd: VCO band $band spans [expr {$frequency / 1e9}] to [expr {$top / 1e9}] GHz"
        exit 1
    }
    dict set spans $band [list $frequency $top]
    dict set swings $band,low $swing
    dict set levels $band,low $level
}

# ---------------------------------------------------------------- runs
# Free-running divider, injection pair held at the VCO's level.
proc free_run {name code variant common_node level} {
    global step free_stop free_settle directory
    set deck [write_deck ilfd_free_$name "ilfd free-running divider, $name" "
Vsupply  vdd 0 {vdd}
Vinjp    inject_p 0 $level
Vinjn    inject_n 0 $level
Rinjp    inject_p injp 100
Rinjn    inject_n injn 100
Cinjp    injp 0 15f
Cinjn    injn 0 15f
[bias_copies {ib_ilfd ib_div2}]
[divider $code $variant $common_node]
[load]
.ic v(outp)=1.25 v(outn)=1.15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $free_stop 0 $step
wrdata [file join $directory free_$name.dat] v(outp,outn)
.endc"]
    file delete -force [file join $directory free_$name.dat]
    simulate $deck
    set table [measure::read_table [file join $directory free_$name.dat]]
    set edges {}
    foreach edge [measure::crossings [dict get $table time] [dict get $table v(outp,outn)] 0 rise] {
        if {$edge > $free_settle} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 4} {
        puts stderr "ilfd: the divider does not oscillate in run $name"
        exit 1
    }
    return [measure::frequency $edges]
}

# One chirp of the injection from start to stop at a signed rate. The
# source is a sine of the VCO's swing behind 100 ohm per side, which loses
# under 1 % into the divider's input. Every chirp gets its own run, and the
# first of each setting keeps the supply current for the power figure.
# Returns the phase track and the chirp's start time.
proc chirp {name code variant common_node swing level start rate stop} {
    global step dwell directory chirps
    incr chirps
    set run ${name}_[expr {$rate > 0 ? "up" : "down"}]_$chirps
    set duration [expr {$dwell + abs($stop - $start) / abs($rate)}]
    set phase "6.283185307*($start*time + 0.5*($rate)*(time > $dwell ? (time - $dwell)*(time - $dwell) : 0))"
    set deck [write_deck ilfd_chirp_$run "ilfd injection chirp, $run" "
Vsupply  vdd 0 {vdd}
Binjp    inject_p 0 V = $level + $swing*sin($phase)
Binjn    inject_n 0 V = $level - $swing*sin($phase)
Rinjp    inject_p injp 100
Rinjn    inject_n injn 100
Cinjp    injp 0 15f
Cinjn    injn 0 15f
[bias_copies {ib_ilfd ib_div2}]
[divider $code $variant $common_node]
[load]
.ic v(outp)=1.25 v(outn)=1.15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step [format %.4g $duration] 0 $step
wrdata [file join $directory chirp_$run.dat] v(injp,injn) v(outp,outn) i(vcore)
.endc"]
    set path [file join $directory chirp_$run.dat]
    file delete -force $path
    simulate $deck
    if {![dict exists $::power_runs $name]} {
        dict set ::power_runs $name $path
    }
    list [ilfd::read_track $path v(injp,injn) v(outp,outn)] $dwell
}
set power_runs {}

# Both lock edges of one setting, as {low high}, or {} when it never locks.
# The slips of each chirp go to the report.
proc lock_edges {name code variant common_node start swing level} {
    global rate span extensions extension edge_notes
    set edges {}
    foreach direction {down up} {
        set result [ilfd::lock_edge [list chirp $name $code $variant $common_node $swing $level] \
            $start $direction $rate $span $extensions $extension]
        if {$result eq ""} {
            return {}
        }
        lappend edges [dict get $result edge]
        dict set edge_notes $name $direction $result
        if {[dict get $result bound]} {
            puts stderr "ilfd: $name did not slip $direction of [format %.4f [expr {$start / 1e9}]] GHz, edge taken at the last stop"
        }
        if {[dict exists $result disagree] && [dict get $result disagree]} {
            puts stderr "ilfd: $name slipped $direction at [format %.4f [expr {[dict get $result fast] / 1e9}]] and [format %.4f [expr {[dict get $result slow] / 1e9}]] GHz at full and half rate, edge taken at the nearer slip, uncorrected"
        }
    }
    return $edges
}
set edge_notes {}

proc range_pct {edges} {
    if {![llength $edges]} {
        return 0.0
    }
    return [ilfd::locking_range {*}$edges]
}

# Mean supply power of the divider over the last half of the dwell of the
# first chirp of a setting.
proc power_mw {name} {
    global dwell supply power_runs
    set table [measure::read_table [dict get $power_runs $name]]
    set sum 0.0
    set weight 0.0
    set previous ""
    foreach time [dict get $table time] current [dict get $table i(vcore)] {
        if {$time >= 0.5 * $dwell && $time <= $dwell && $previous ne ""} {
            set sum [expr {$sum + $current * ($time - $previous)}]
            set weight [expr {$weight + $time - $previous}]
        }
        set previous $time
    }
    if {$weight <= 0} {
        error "ilfd: no samples in the dwell of run $name"
    }
    return [expr {-1e3 * $supply * $sum / $weight}]
}

# Slips of both directions of a setting, in GHz, for the report.
proc slip_text {name} {
    global edge_notes
    set text ""
    foreach direction {down up} {
        if {![dict exists $edge_notes $name $direction]} {
            append text [format "  %8s  %8s" - -]
            continue
        }
        set note [dict get $edge_notes $name $direction]
        foreach key {fast slow} {
            set value [dict get $note $key]
            if {$value eq ""} {
                append text [format "  %8s" -]
            } else {
                append text [format "  %8.4f" [expr {$value / 1e9}]]
            }
        }
    }
    return $text
}

# Smallest swing and mean level of the VCO over the bands in use
proc drive {bands} {
    global swings levels
    set swing ""
    set sum 0.0
    foreach band $bands {
        foreach end {low high} {
            set here [dict get $swings $band,$end]
            if {$swing eq "" || $here < $swing} {
                set swing $here
            }
            set sum [expr {$sum + [dict get $levels $band,$end]}]
        }
    }
    list $swing [expr {$sum / (2 * [llength $bands])}]
}

proc write_spans {} {
    global directory spans
    set channel [open [file join $directory spans.txt] w]
    puts $channel "# band  low_hz  high_hz"
    dict for {band span_here} $spans {
        puts $channel "$band  [lindex $span_here 0]  [lindex $span_here 1]"
    }
    close $channel
}

# ---------------------------------------------------------------- map run
# Codes whose free-running centre lies within 4 % of the target range are
# measured, because a code further out cannot be the best for any band.
if {$mode eq "map"} {
    lassign [drive [ilfd::bands_in_use $spans $target_low $target_high]] swing level
    write_spans
    set channel [open [file join $directory codes.txt] w]
    puts $channel "# code  free_hz  low_hz  high_hz"
    for {set code 0} {$code < $ilfd_codes} {incr code} {
        set free [free_run code$code $code fb 0 $level]
        if {3 * $free < $target_low / 1.04 || 3 * $free > 1.04 * $target_high} {
            continue
        }
        set edges [lock_edges code$code $code fb 0 [expr {3 * $free}] $swing $level]
        if {[llength $edges]} {
            puts $channel "$code  $free  [lindex $edges 0]  [lindex $edges 1]"
        } else {
            puts $channel "$code  $free  -  -"
        }
        flush $channel
        puts [format "code %2d  free %.4f  edges %s  slips%s" $code [expr {3 * $free / 1e9}] \
            [lmap edge $edges {format %.4f [expr {$edge / 1e9}]}] [slip_text code$code]]
        flush stdout
    }
    close $channel
    puts [format "cpu_s = %.1f" $cpu]
    exit 0
}

# ---------------------------------------------------------------- bands in use
set in_use [ilfd::bands_in_use $spans $target_low $target_high]
lassign [drive $in_use] swing level

# Codes in use and the VCO bands each one serves
set served {}
foreach band $in_use {
    dict lappend served [ilfd_map::code $band] $band
}

set middle_target [expr {0.5 * ($target_low + $target_high)}]
set centre_band ""
foreach band $in_use {
    set distance [expr {abs([tcl::mathop::+ {*}[dict get $spans $band]] / 2 - $middle_target)}]
    if {$centre_band eq "" || $distance < $best} {
        set centre_band $band
        set best $distance
    }
}
set centre_code [ilfd_map::code $centre_band]

# ---------------------------------------------------------------- codes in use
# Each setting's chirps start at three times its own free-running
# frequency.
set ranges {}
set cases {}
write_spans
set codes [open [file join $directory codes.txt] w]
puts $codes "# code  free_hz  low_hz  high_hz"
set report [open [file join $directory edges.txt] w]
puts $report [format "%4s  %-18s  %9s  %9s  %9s  %7s  %-38s" code bands start_ghz low_ghz high_ghz range \
    "slips down fast, slow, up fast, slow"]
proc report_row {code label start edges name} {
    global report
    set shown [expr {[llength $edges] ? [lmap edge $edges {format %.4f [expr {$edge / 1e9}]}] : {- -}}]
    puts $report [format "%4d  %-18s  %9.4f  %9s  %9s  %7.2f %s" $code $label \
        [expr {$start / 1e9}] {*}$shown [range_pct $edges] [slip_text $name]]
}
foreach code [lsort -integer [dict keys $served]] {
    set bands [dict get $served $code]
    set start [expr {3 * [free_run code$code $code fb 0 $level]}]
    set edges [lock_edges code$code $code fb 0 $start $swing $level]
    dict set ranges $code [range_pct $edges]
    foreach band $bands {
        lassign [dict get $spans $band] low high
        if {[llength $edges]} {
            lappend cases [list $low $high {*}$edges]
        } else {
            lappend cases [list $low $high {} {}]
        }
    }
    report_row $code [join $bands ,] $start $edges code$code
    puts $codes "$code  [expr {$start / 3}]  [expr {[llength $edges] ? [join $edges "  "] : "-  -"}]"
}
close $codes

# ---------------------------------------------------------------- feedback cases
# The centre code again with 20 fF at node a, and with L3 removed
set settings {cs20 {fb 20e-15} nofb_cs0 {nofb 0} nofb_cs20 {nofb 20e-15}}
dict for {name setting} $settings {
    lassign $setting variant common_node
    set start [expr {3 * [free_run centre_$name $centre_code $variant $common_node $level]}]
    set $name [lock_edges centre_$name $centre_code $variant $common_node $start $swing $level]
    report_row $centre_code $name $start [set $name] centre_$name
}
close $report

# ---------------------------------------------------------------- figures
puts [format "range_min_pct = %.2f" [tcl::mathfunc::min {*}[dict values $ranges]]]
puts [format "track_margin_pct = %.2f" [expr {100 * [ilfd::track_margin $cases $target_low $target_high]}]]
puts [format "range_cs0_pct = %.2f" [dict get $ranges $centre_code]]
puts [format "range_cs20_pct = %.2f" [range_pct $cs20]]
puts [format "range_nofb_cs0_pct = %.2f" [range_pct $nofb_cs0]]
puts [format "range_nofb_cs20_pct = %.2f" [range_pct $nofb_cs20]]
puts [format "codes_in_use = %d" [dict size $served]]
puts [format "bands_in_use = %d" [llength $in_use]]
puts [format "swing_single_v = %.3f" $swing]
puts [format "power_mw = %.2f" [power_mw code$centre_code]]
puts [format "cpu_s = %.1f" $cpu]
