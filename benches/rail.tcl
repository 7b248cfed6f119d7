# ----------------------------------------------------------------------------
# rail.tcl   timing rail ripple under its real loads
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib rail.tcl]

# ---------------------------------------------------------------- settings
# Pairs on the command line override these, e.g. corners "slow" or steps 400.
# steps counts time steps per period of the divider clock, and settle_ns is
# the start-up left out before the cycles are measured. The loads draw more
# while switching than at the operating point, and the regulator takes about
# 80 ns to settle from that step, so the first cycles are not measured.
set settings [dict create \
    corners   {typ slow fast} \
    codes     {{0 0} {8 32}} \
    pattern   {0 1 1 0 1} \
    steps     200 \
    settle_ns 100 \
    cycles    7 \
    directory [file join $root build rail]]
foreach {key value} $argv {
    if {![dict exists $settings $key]} {
        puts stderr "rail: unknown setting '$key'"
        exit 2
    }
    dict set settings $key $value
}
dict with settings {}
set directory [file normalize $directory]

#            process  passives  vdd    temp
set corner_table {
    typ      {tt      typ       1.20   27}
    slow     {ss      wcs       1.14   125}
    fast     {ff      bcs       1.26   -40}
    slowcold {ss      wcs       1.14   -40}
    fasthot  {ff      bcs       1.14   125}
}

set reference_period 8e-9
set reference_delay  4e-9
set reference_high   1.0
set mc_lag           1e-9
set clock_frequency  585e6
set clock_swing      0.3
set clock_ohm        450
set settle           [expr {$settle_ns * 1e-9}]

set model_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set cell_path  [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set spiceinit  [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set env(PDK)   ihp-sg13g2

# ---------------------------------------------------------------- stimulus

# The preset is held low here, and the sampler's trim at code 0.
proc pfd_ports {} {
    set channel [open [file join $::root blocks pfd.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+pfd\s+(.*)$} $text -> ports]} {
        error "rail: blocks/pfd.sp has no .subckt pfd line"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set known {vddt vss refd fb up upb dn dnb early pre trim0 trim1 trim2 trim3 trim4}
    if {$ports ne $known} {
        error "rail: pfd ports are '$ports', not '$known'"
    }
    return "vddt 0 refd fb up upb dn dnb early 0 0 0 0 0 0"
}

# mc as the logic drives it, each level of the repeated pattern set mc_lag
# after its reference edge, with 50 ps edges.
proc mc_source {pattern stop} {
    global reference_period reference_delay reference_high mc_lag
    set points [list 0 0]
    set previous 0
    set k 0
    while {1} {
        set time [expr {$reference_delay + $k * $reference_period + $mc_lag}]
        if {$time > $stop} {
            break
        }
        set level [lindex $pattern [expr {$k % [llength $pattern]}]]
        lappend points [format %.4e $time] [expr {$previous * $reference_high}] \
            [format %.4e [expr {$time + 50e-12}]] [expr {$level * $reference_high}]
        set previous $level
        incr k
    }
    set text "pwl("
    foreach {time value} $points {
        append text "\n+ $time $value"
    }
    return "$text)"
}

# One side of the divider's clock: trapezoid edges a quarter period long,
# Q a quarter period behind I.
proc clock_source {net common} {
    global clock_frequency clock_swing
    set period [expr {1.0 / $clock_frequency}]
    set quarter [expr {$period / 4}]
    set low [expr {$common - $clock_swing / 2}]
    set high [expr {$common + $clock_swing / 2}]
    set delay [expr {[string index $net 0] eq "q" ? $quarter : 0}]
    lassign [expr {[string index $net end] eq "p" ? [list $low $high] : [list $high $low]}] first second
    return [format "pulse(%.4f %.4f %.4e %.4e %.4e %.4e %.4e)" \
        $first $second $delay $quarter $quarter $quarter $period]
}

# ---------------------------------------------------------------- deck

proc write_deck {path corner code stop step} {
    global corner_table model_path cell_path root pattern reference_period \
        reference_delay reference_high clock_ohm
    lassign [dict get $corner_table $corner] process passives supply temperature
    lassign $code coarse fine
    set common [expr {$supply - 0.2}]

    set channel [open $path w]
    puts $channel "rail bench, corner $corner, code $coarse $fine
.lib $model_path/cornerMOSlv.lib mos_$process
.lib $model_path/cornerRES.lib res_$passives
.lib $model_path/cornerCAP.lib cap_$passives
.lib $model_path/cornerHBT.lib hbt_$passives
.include $cell_path
.include $root/blocks/bandgap.sp
.include $root/blocks/bias.sp
.include $root/blocks/ldo.sp
.include $root/blocks/dtc.sp
.include $root/blocks/dmd.sp
.include $root/blocks/pfd.sp
.include $root/blocks/cp.sp
.include $root/blocks/lpf.sp
.temp $temperature
.options method=trap

* ---------------------------------------------------------------- supply and references
* Bias outputs other than the regulator's go straight to vss, where they
* source their 20 uA as a user would.
Vsupply  vdd        0    dc $supply
Venable  en_source  0    dc $supply
Renable  en_source  en   50
Cenable  en         0    5f
Xbandgap vdd 0 en vbg bandgap
Cvbg     vbg        0    40f
Xbias    vdd 0 en ib0 0 0 0 0 0 0 0 0 0 0 0 bias
Cib0     ib0        0    20f

* ---------------------------------------------------------------- timing regulator
* Vrail carries the rail current to the loads.
Xldo     vdd 0 en vbg ib0 vddt_out ldo
Vrail    vddt_out   vddt 0

* ---------------------------------------------------------------- dtc
Vref     ref_source 0    pulse(0 $reference_high [format %.4e $reference_delay] 50p 50p [format %.4e [expr {$reference_period / 2 - 50e-12}]] [format %.4e $reference_period])
Rref     ref_source ref  50
Cref     ref        0    5f"
    foreach prefix {cc cf} value [list $coarse $fine] width {4 6} {
        for {set bit 0} {$bit < $width} {incr bit} {
            set level [expr {($value >> $bit) & 1 ? "vddt" : "0"}]
            puts $channel "X$prefix$bit  $prefix$bit $level vddt 0 sg13g2_buf_1\nC$prefix$bit  $prefix$bit 0 5f"
        }
    }
    puts $channel "Xdtc     vddt 0 ref cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 refd dtc
Crefd    refd       0    5f

* ---------------------------------------------------------------- dmd
* I and Q through the divider's load resistance and the 15 fF wire."
    foreach net {ip in qp qn} {
        puts $channel "V$net  ${net}_source 0 [clock_source $net $common]
R$net  ${net}_source $net $clock_ohm
C$net  $net 0 15f"
    }
    puts $channel "Vmc      mc_logic   0    [mc_source $pattern $stop]
Rmc      mc_logic   mc_in 50
Xmcbuf   mc mc_in vddt 0 sg13g2_buf_1
Cmc      mc         0    5f
Xdmd     vddt 0 ip in qp qn mc fb dmd
Cfb      fb         0    10f

* ---------------------------------------------------------------- pfd, pump and filter
Xpfd     [pfd_ports] pfd
Cup      up         0    10f
Cupb     upb        0    10f
Cdn      dn         0    10f
Cdnb     dnb        0    10f
Cearly   early      0    5f
Xcp      vdd 0 vbg up upb dn dnb vtune cp
Xlpf     vdd 0 vtune 0 lpf
Cvtune   vtune      0    20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran [format %.4e $step] [format %.4e $stop] 0 [format %.4e $step]
wrdata run.dat v(ref) v(refd) v(vddt) i(vrail) v(fb) v(mc)
.endc
.end"
    close $channel
}

# ---------------------------------------------------------------- run

# Runs one deck in its folder and returns its table and CPU seconds. A
# failed run, an error in the log or a run that stopped short is an error.
proc simulate {folder stop} {
    set log [file join $folder run.log]
    set timing [file join $folder run.cpu]
    set table [file join $folder run.dat]
    file delete -force $table $timing
    set here [pwd]
    cd $folder
    set failed [catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b run.sp >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{timestep too small} {singular matrix} {Error} {no convergence}} {
        if {[string first $pattern $text] >= 0} {
            error "'$pattern' in $log"
        }
    }
    set channel [open $timing r]
    lassign [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] "\n"] end]] user system
    close $channel
    set waves [measure::read_table $table]
    if {[lindex [dict get $waves time] end] < 0.999 * $stop} {
        error "the run in $folder stopped at [lindex [dict get $waves time] end] s of $stop s"
    }
    return [list $waves [expr {$user + $system}]]
}

file mkdir $directory
set cpu 0.0
set failures 0
set step [expr {1.0 / ($clock_frequency * $steps)}]
set stop [expr {$reference_delay + (ceil(($settle - $reference_delay) / $reference_period) + $cycles) * $reference_period + 0.5e-9}]

foreach corner $corners {
    if {![dict exists $corner_table $corner]} {
        puts stderr "rail: unknown corner '$corner' (known: [dict keys $corner_table])"
        exit 2
    }
    lassign [dict get $corner_table $corner] process passives supply temperature
    puts [format "\ncorner %s (%s, %.2f V, %d C, passives %s), step %.2f ps" \
        $corner $process $supply $temperature $passives [expr {$step * 1e12}]]

    foreach code $codes {
        lassign $code coarse fine
        set name "cc${coarse}_cf${fine}"
        set folder [file join $directory $corner $name]
        file delete -force $folder
        file mkdir $folder
        file copy -force $spiceinit [file join $folder .spiceinit]
        write_deck [file join $folder run.sp] $corner $code $stop $step

        if {[catch {
            lassign [simulate $folder $stop] waves seconds
            set cpu [expr {$cpu + $seconds}]
            set starts [rail::starts $waves $settle $cycles [expr {$reference_high / 2}]]
            set ripple [rail::ripple $waves $starts]
            set load [rail::average [dict get $waves time] [rail::column $waves i(vrail)] \
                [lindex $starts 0] [lindex $starts end]]
            puts [format "  vddt_mean_v_%s = %.4f" $name [dict get $ripple mean]]
            puts [format "  vddt_pp_mv_%s = %.2f" $name [expr {1e3 * [dict get $ripple pp]}]]
            puts [format "  vddt_peak_mv_%s = %.2f" $name [expr {1e3 * [dict get $ripple peak]}]]
            puts [format "  vddt_load_ma_%s = %.3f" $name [expr {1e3 * $load}]]
            puts [format "  cpu_s_%s = %.1f" $name $seconds]
            foreach cycle [dict get $ripple cycles] start [lrange $starts 0 end-1] {
                lassign $cycle mean low high
                puts [format "    cycle at %6.2f ns  mean %.4f V  %+6.2f to %+6.2f mV" \
                    [expr {$start * 1e9}] $mean [expr {1e3 * ($low - $mean)}] [expr {1e3 * ($high - $mean)}]]
            }

            set timing [rail::timing $waves $starts [dict get $ripple mean]]
            puts [format "  dtc_delay_ps_%s = %.2f" $name [expr {1e12 * [dict get $timing mean]}]]
            puts [format "  dtc_spread_ps_%s = %.2f" $name [expr {1e12 * [dict get $timing spread]}]]
            puts [format "  dtc_deviation_ps_%s = %.2f" $name [expr {1e12 * [dict get $timing deviation]}]]
            puts "    delays ps  [join [lmap delay [dict get $timing delays] {format %.2f [expr {$delay * 1e12}]}] {  }]"
        } message]} {
            puts "  $corner $name: $message"
            incr failures
        }
    }
}

puts [format "\ncpu_s = %.1f" $cpu]
puts "failures = $failures"
exit [expr {$failures ? 1 : 0}]
