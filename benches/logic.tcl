# ----------------------------------------------------------------------------
# logic.tcl   control logic, reset test and loops around the model
# ----------------------------------------------------------------------------

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $logic::root lib logic_bench.tcl]

# Unknown output bits from the reset testbench's log. The summary must stand
# once, with one named line for each unknown bit and a nonzero number of
# watched bits and samples.
proc logic::reset_unknowns {text} {
    set summary {^synth_ctrl_reset_tb: (\d+) unknown output bits after reset, (\d+) watched over (\d+) samples$}
    set found {}
    set named 0
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {[regexp {^(FATAL|ERROR|FAIL)} $line]} {
            error "logic: the reset test reported '$line'"
        }
        if {[regexp $summary $line -> count watched samples]} {
            lappend found [list $count $watched $samples]
        } elseif {[regexp {^unknown output bit \S+$} $line]} {
            incr named
        }
    }
    if {[llength $found] != 1} {
        error "logic: [llength $found] summary lines in the reset test's log, wanted 1"
    }
    lassign [lindex $found 0] count watched samples
    if {$watched == 0 || $samples == 0} {
        error "logic: the reset test watched $watched bits over $samples samples"
    }
    if {$named != $count} {
        error "logic: the reset test names $named unknown bits but counts $count"
    }
    return $count
}

# ---------------------------------------------------------------- reset test

proc logic::reset_test {directory} {
    variable root
    set image [file join $directory reset_tb.vvp]
    set log [file join $directory reset.log]
    file delete -force $image $log
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root tb synth_ctrl_reset_tb.sv]
    if {[catch {exec iverilog -g2012 -Wall -s synth_ctrl_reset_tb -o $image {*}$sources 2>@1} message]} {
        error "logic: the reset test did not build: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "logic: the reset test did not run to its end: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {logic::reset_unknowns $text} count]} {
        error "$count (see $log)"
    }
    return $count
}

# ---------------------------------------------------------------- case settings

set logic::f_ref      125e6
set logic::word_min   10066330
set logic::word_max   13824426
set logic::word_reset 11794383

proc logic::figures {corner} {
    variable root
    return [logic_bench::figures [file join $root tests cases logic_figures_$corner.txt]]
}

proc logic::frequency {word} {
    return [expr {6.0 * (4.0 + $word / 16777216.0) * $logic::f_ref}]
}

# Loop settings of a corner at a word, with the ideal gain and ratio of its
# DTC, and the band whose mid-rail frequency lies nearest the target.
proc logic::loop {corner word} {
    set target [logic::frequency $word]
    set settings [logic_bench::corner_settings [logic::figures $corner] $target]
    dict with settings {}
    dict set settings target $target
    dict set settings gain [expr {round([logic_bench::ideal_gain $word $t_coarse])}]
    dict set settings ratio [expr {round([logic_bench::ideal_ratio $t_coarse $t_fine])}]
    dict set settings band [expr {max(0, min(31, $band_ref + round(($f_mid - $target) / $band_step)))}]
    return $settings
}

proc logic::coefficient_writes {gain ratio} {
    return [list [format "7 %04x" $gain] [format "8 %04x" $ratio]]
}

# Start phase of the I clock for a run, from a fixed seed a name.
proc logic::phase {name} {
    set seed 0
    foreach character [split $name ""] {
        set seed [expr {($seed * 131 + [scan $character %c]) % 2147483647}]
    }
    expr {srand($seed)}
    return [expr {360.0 * rand()}]
}

proc logic::cycles_s {cycles} {
    return [expr {$cycles / $logic::f_ref}]
}

# ---------------------------------------------------------------- cases
# Each case returns a dict of pass (0 or 1), a line of figures and the CPU
# seconds. A case that cannot run raises an error, which counts as failed.

# Cold start at a word: preset, band search and lock qualification with
# calibration running. Passes when the search lands, lock is declared and
# never dropped, vtune stays inside the window from lock to the end and the
# calibration-failed bit stays clear.
proc logic::cold {directory corner word {cycles 36000}} {
    set settings [logic::loop $corner $word]
    set registers [concat [logic_bench::word_writes $word] \
        [logic::coefficient_writes [dict get $settings gain] [dict get $settings ratio]] {"2 0003"}]
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles $cycles phase [logic::phase "$corner [file tail $directory]"]]]]
    set trace [dict get $run trace]
    lassign [logic_bench::bit_times $trace 3] landed
    lassign [logic_bench::bit_times $trace 0] locked cleared
    lassign [logic_bench::bit_times $trace 1] failed
    set vdd [dict get $settings vdd]
    set pass [expr {$landed ne "" && $locked ne "" && $cleared < $locked && $failed eq ""}]
    set text "landed [expr {$landed eq "" ? "never" : [format "%.1f us" [expr {$landed * 1e6}]]}]"
    append text ", lock [expr {$locked eq "" ? "never" : [format "%.1f us" [expr {$locked * 1e6}]]}]"
    if {$locked ne "" && $cleared > $locked} {
        append text [format ", dropped at %.1f us" [expr {$cleared * 1e6}]]
    }
    append text ", band [dict get [lindex $trace end] vco]"
    if {$locked ne ""} {
        set window [logic_bench::window [dict get $run samples] $locked [dict get $run stop] 0.3 [expr {$vdd - 0.3}]]
        set pass [expr {$pass && [dict get $window inside]}]
        append text [format ", vtune %.3f to %.3f V" [dict get $window low] [dict get $window high]]
    }
    if {$failed ne ""} {
        append text [format ", calibration failed at %.1f us" [expr {$failed * 1e6}]]
    }
    return [dict create pass $pass text $text cpu [dict get $run cpu]]
}

# Gain loaded at scale times its ideal value with the sampler t_offset from
# the pump's balance, lock forced once the loop has settled, and the trim
# written to trim first unless it is empty. Passes when the gain over the
# last 2048 cycles lies within 2 % of its ideal value, with the
# calibration-failed bit clear and lock held. The result also gives the
# trim codes read over the last 4096 cycles.
proc logic::gain {directory scale t_offset {cycles 12000} {trim ""}} {
    set settings [logic::loop typ $logic::word_reset]
    set ideal [logic_bench::ideal_gain $logic::word_reset [dict get $settings t_coarse]]
    set registers [logic::coefficient_writes [expr {round($scale * $ideal)}] [dict get $settings ratio]]
    if {$trim ne ""} {
        lappend registers [format "9 %04x" $trim]
    }
    lappend registers [format "4 %04x" [dict get $settings band]] "2 0007" "wait 1200" lock
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles $cycles t_offset $t_offset phase [logic::phase "typ [file tail $directory]"]]]]
    set trace [dict get $run trace]
    set worst [logic_bench::settle $trace [expr {[dict get $run stop] - [logic::cycles_s 2048]}] $ideal]
    set trims [logic_bench::trims $trace [expr {[dict get $run stop] - [logic::cycles_s 4096]}]]
    lassign [logic_bench::bit_times $trace 1] failed
    set last [lindex $trace end]
    set pass [expr {abs($worst) <= 2.0 && $failed eq "" && ([dict get $last status] & 1)}]
    set text [format "gain %.2f %% from ideal over the last 2048 cycles (ideal %.1f, end %d), trim %d" \
        $worst $ideal [dict get $last gain] [dict get $last trim]]
    append text ", calibration failed [expr {$failed eq "" ? "never" : [format "at %.1f us" [expr {$failed * 1e6}]]}]"
    append text ", lock [expr {[dict get $last status] & 1 ? "held" : "lost"}]"
    return [dict create pass $pass text $text worst $worst trims $trims cpu [dict get $run cpu]]
}

# CR-10: the sampler's balance set halfway between trim codes 30 and 31 at
# typical, the trim written to 28 so that it reaches them early. Passes
# when the gain case passes and the trim reads only codes 30 and 31 over
# the last 4096 cycles.
proc logic::trim_dither {directory {cycles 12000}} {
    set figures [logic::figures typ]
    set step [expr {[dict get $figures trim_step_ps] * 1e-12}]
    set t_offset [expr {[dict get $figures balance_ps] * 1e-12 - 14.5 * $step}]
    set result [logic::gain $directory 1.0 $t_offset $cycles 28]
    set trims [dict get $result trims]
    dict set result pass [expr {[dict get $result pass] && [llength $trims]
        && [llength [lsearch -all -inline -not -regexp $trims {^3[01]$}]] == 0}]
    dict set result text [format "offset %.2f ps, trim codes %s over the last 4096 cycles, %s" \
        [expr {$t_offset * 1e12}] [join $trims ", "] [dict get $result text]]
    dict unset result worst
    return $result
}

# A DTC whose full range is 16/18 of the output period, so the gain would
# need 18.0 against its limit of 16.0. Passes when the sticky
# calibration-failed bit rises and lock, forced at the start, holds to the
# end.
proc logic::short_range {directory {cycles 12000}} {
    set settings [logic::loop typ $logic::word_reset]
    set t_out [expr {1.0 / ((4.0 + $logic::word_reset / 16777216.0) * $logic::f_ref)}]
    set t_coarse [expr {$t_out / 18.0}]
    set t_fine [expr {$t_coarse / 57.0}]
    set registers [concat [logic::coefficient_writes 0x0f00 [expr {round([logic_bench::ideal_ratio $t_coarse $t_fine])}]] \
        [list [format "4 %04x" [dict get $settings band]] "2 0007" "wait 1200" lock]]
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles $cycles t_coarse $t_coarse t_fine $t_fine phase [logic::phase "typ [file tail $directory]"]]]]
    set trace [dict get $run trace]
    lassign [logic_bench::bit_times $trace 1] failed
    lassign [logic_bench::bit_times $trace 0] locked cleared
    set last [lindex $trace end]
    set pass [expr {$failed ne "" && ([dict get $last status] & 2) && $locked ne "" && $cleared < $locked}]
    set text "calibration failed [expr {$failed eq "" ? "never" : [format "at %.1f us" [expr {$failed * 1e6}]]}]"
    append text ", gain [dict get $last gain] at the end, lock [expr {$locked ne "" && $cleared < $locked ? "held" : "not held"}]"
    return [dict create pass $pass text $text cpu [dict get $run cpu]]
}

# The VCO held a fraction off the word's frequency, whatever vtune, with a
# manual band. Passes when lock is never declared over at least 64 windows
# of acquisition.
proc logic::off_frequency {directory fraction windows} {
    set settings [logic::loop typ $logic::word_reset]
    set cycles [expr {300 + 256 * $windows}]
    set registers [concat [logic::coefficient_writes [dict get $settings gain] [dict get $settings ratio]] \
        [list [format "4 %04x" [dict get $settings band]] "2 0005"]]
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles $cycles f_hold [expr {[dict get $settings target] * (1.0 + $fraction)}] \
        phase [logic::phase "typ [file tail $directory]"] events {ref fb clock}]]]
    set trace [dict get $run trace]

    # The I clock against the reference over the last 64 windows shows that
    # the VCO ran where it was held, and the feedback rate is what the lock
    # detector saw. While the loop slips, the DMD takes some mc values twice.
    set refs [dict get $run edges ref]
    if {[llength $refs] < 64 * 256 + 1} {
        error "logic: [llength $refs] reference edges, too few for 64 windows"
    }
    set start [lindex $refs end-[expr {64 * 256}]]
    set stop [lindex $refs end]
    set clocks [logic_bench::count_edges [dict get $run edges clock] $start $stop]
    set held [expr {$clocks / (64 * 256 * (4.0 + $logic::word_reset / 16777216.0)) - 1.0}]
    set measured [expr {[logic_bench::count_edges [dict get $run edges fb] $start $stop] / (64 * 256.0) - 1.0}]
    set acquiring ""
    set declared 0
    foreach line $trace {
        if {[dict get $line state] == 3 && $acquiring eq ""} {
            set acquiring [dict get $line time]
        }
        if {[dict get $line locked] || ([dict get $line status] & 1)} {
            incr declared
        }
    }
    if {$acquiring eq ""} {
        error "logic: the loop never reached acquisition"
    }
    set watched [expr {([dict get $run stop] - $acquiring) * $logic::f_ref / 256.0}]
    if {$watched < 64} {
        error [format "logic: only %.1f windows of acquisition were watched" $watched]
    }
    set pass [expr {$declared == 0 && abs($held - $fraction) < 1.5 / $clocks && $measured > -0.1}]
    set text [format "lock declared in %d trace lines over %.0f windows of acquisition, VCO %+.4f %% and fb %+.4f %% off over the last 64" \
        $declared $watched [expr {100 * $held}] [expr {100 * $measured}]]
    return [dict create pass $pass text $text cpu [dict get $run cpu]]
}

# SR-2 at slow: a band step of 27 MHz puts the landing band 13 MHz below
# the target and its neighbour 14 MHz above, then the word steps by +11,
# +11, -11 and -11 MHz. Passes when the search lands 13 MHz low, each step
# takes the band that rule 8 gives, and vtune lies inside the window over
# the last 1000 cycles of every step.
proc logic::word_steps {directory {first 16000} {interval 2500}} {
    set word $logic::word_reset
    set settings [logic::loop slow $word]
    set target [dict get $settings target]
    set landing [dict get $settings band_ref]
    dict set settings band_step 27e6
    dict set settings f_mid [expr {$target - 13e6}]
    set registers [concat [logic_bench::word_writes $word] \
        [logic::coefficient_writes [dict get $settings gain] [dict get $settings ratio]] {"2 0001"}]
    set steps {11e6 22e6 11e6 0}
    set expected [list [expr {$landing - 1}] [expr {$landing - 1}] [expr {$landing - 1}] $landing]
    set pending [expr {$first - 4}]
    foreach offset $steps {
        lappend registers "wait $pending" {*}[logic_bench::word_writes [logic_bench::word [expr {$target + $offset}]]]
        set pending [expr {$interval - 2}]
    }
    set cycles [expr {$first + 4 * $interval + 10}]
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles $cycles phase [logic::phase "slow [file tail $directory]"]]]]
    set trace [dict get $run trace]
    set vdd [dict get $settings vdd]

    set before ""
    foreach line $trace {
        if {[dict get $line time] < [logic::cycles_s $first]} {
            set before $line
        }
    }
    if {$before eq "" || [dict get $before state] != 3} {
        error "logic: the search had not landed before the first word step"
    }
    set pass [expr {[dict get $before vco] == $landing}]
    set text "landed on band [dict get $before vco] (13 MHz low is band $landing)"
    for {set k 0} {$k < 4} {incr k} {
        set stop [logic::cycles_s [expr {$first + ($k + 1) * $interval}]]
        set window [logic_bench::window [dict get $run samples] [expr {$stop - [logic::cycles_s 1000]}] $stop \
            0.3 [expr {$vdd - 0.3}]]
        set band ""
        foreach line $trace {
            if {[dict get $line time] <= $stop} {
                set band [dict get $line vco]
            }
        }
        set pass [expr {$pass && [dict get $window inside] && $band == [lindex $expected $k]}]
        append text [format ", step %+.0f MHz: band %s (rule 8 %d), vtune %.3f to %.3f V" \
            [expr {[lindex $steps $k] * 1e-6}] $band [lindex $expected $k] [dict get $window low] [dict get $window high]]
    }
    return [dict create pass $pass text $text cpu [dict get $run cpu]]
}

# Refused writes of every kind, between register dumps, with the loop
# running on a manual band. Passes when the refused writes leave every
# register as it was but the refused bit, which a write of one clears, and
# a good write then changes its register alone.
proc logic::bad_writes {directory} {
    set settings [logic::loop typ $logic::word_reset]
    set refused {"1 0100" "0 0000" "1 0099" "1 00d3" "2 0080" "3 0001" "3 0008" "4 1000" "4 0020"
        "7 07ff" "7 1001" "8 1fff" "8 4001" "9 0020" "b 0200" "c 1234" "d 0000" "e ffff" "f 0001"}
    set registers [concat [logic::coefficient_writes [dict get $settings gain] [dict get $settings ratio]] \
        [list [format "4 %04x" [dict get $settings band]] "2 0005" "wait 1500" dump] \
        $refused [list dump "3 0004" dump "a 2020" dump]]
    set run [logic_bench::run $directory [dict merge $settings [dict create \
        registers $registers cycles 2000 phase [logic::phase "typ [file tail $directory]"]]]]
    set dumps [dict get $run dumps]
    if {[llength $dumps] != 4} {
        error "logic: the log holds [llength $dumps] register dumps, not 4"
    }
    lassign [lmap dump $dumps {dict get $dump values}] before after cleared written
    set changes {}
    foreach name {after cleared written} want [list {3 0x0004} {} {10 0x2020}] {
        set reference [expr {$name eq "after" ? $before : ($name eq "cleared" ? $after : $cleared)}]
        set found {}
        for {set address 0} {$address < 15} {incr address} {
            set old [lindex $reference $address]
            set new [lindex [set $name] $address]
            if {$old != $new} {
                lappend found $address [format 0x%04x [expr {$name eq "written" ? $new : $old ^ $new}]]
            }
        }
        lappend changes $found
    }
    lassign $changes after_changes cleared_changes written_changes
    set pass [expr {$after_changes eq {3 0x0004} && $cleared_changes eq {3 0x0004} && $written_changes eq {10 0x2020}}]
    set text "[llength $refused] refused writes changed [expr {$after_changes eq "" ? "nothing" : $after_changes}]"
    append text ", clearing changed [expr {$cleared_changes eq "" ? "nothing" : $cleared_changes}]"
    append text ", the good write changed [expr {$written_changes eq "" ? "nothing" : $written_changes}]"
    return [dict create pass $pass text $text cpu [dict get $run cpu]]
}

# ---------------------------------------------------------------- case list

proc logic::case_list {} {
    return {
        cold_alpha_0600     {cold typ 10066330}
        cold_alpha_0824     {cold typ 13824426}
        cold_alpha_2_3      {cold typ 11184811}
        gain_0p8_plus_30ps  {gain 0.8 30e-12 20000}
        gain_1p2_minus_30ps {gain 1.2 -30e-12 20000}
        gain_0p8_plus_5ps   {gain 0.8 5e-12}
        gain_1p2_minus_5ps  {gain 1.2 -5e-12}
        trim_dither_30_31   {trim_dither}
        short_dtc_range     {short_range}
        off_0p01_pct        {off_frequency 1e-4 110}
        off_0p05_pct        {off_frequency -5e-4 80}
        off_0p3_pct         {off_frequency 3e-3 80}
        off_0p38_pct        {off_frequency -3.8e-3 80}
        word_steps_slow     {word_steps}
        bad_writes          {bad_writes}
    }
}

# Runs one case in a child process and writes its result as a dict.
proc logic::child {name directory} {
    set cases [logic::case_list]
    if {![dict exists $cases $name]} {
        error "logic: no case $name"
    }
    set command [dict get $cases $name]
    set folder [file join [file normalize $directory] $name]
    file mkdir $folder
    set result [logic::[lindex $command 0] $folder {*}[lrange $command 1 end]]
    set channel [open [file join $folder result.txt] w]
    puts $channel $result
    close $channel
}

# Runs the named children, at most jobs at once, each as
#   tclsh benches/logic.tcl MODE NAME DIRECTORY ...
# and returns a dict of each one's result, or of its error.
proc logic::run_children {mode names directory jobs {extra {}}} {
    variable root
    variable running
    variable finished
    set script [file join $root benches logic.tcl]
    set queue $names
    set running 0
    array unset finished
    set results [dict create]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file mkdir [file join $directory $name]
            file delete -force [file join $directory $name result.txt]
            set channel [open "|tclsh $script $mode $name $directory $extra 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list logic::child_output $channel $name [file join $directory $name child.log]]
            incr running
        }
        vwait logic::running
    }
    foreach name $names {
        set path [file join $directory $name result.txt]
        if {$finished($name) ne "" || ![file exists $path]} {
            dict set results $name [dict create pass 0 cpu 0 \
                text "did not run: [expr {$finished($name) ne "" ? $finished($name) : "no result"}] (see [file join $directory $name child.log])"]
        } else {
            set channel [open $path r]
            dict set results $name [string trim [read $channel]]
            close $channel
        }
    }
    return $results
}

proc logic::child_output {channel name log} {
    variable running
    variable finished
    set text [read $channel]
    set out [open $log a]
    puts -nonewline $out $text
    close $out
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            set finished($name) [lindex [split [string trim $message] "\n"] end]
        } else {
            set finished($name) ""
        }
        incr running -1
    }
}

# ---------------------------------------------------------------- DR-8 sweep

# Cold start of one sweep word at a corner, named by its alpha in
# thousandths, into the sweep's own result file. The steps of 0.005 end at
# 0.820, so the top of the range is added. A search that walks further
# than two counts of 4096 cycles still leaves some windows after lock.
proc logic::sweep_child {name directory corner} {
    regexp {^alpha_(\d+)$} $name -> thousandths
    set word [expr {min($logic::word_max, max($logic::word_min, round($thousandths / 1000.0 * 16777216)))}]
    set folder [file join [file normalize $directory] $name]
    set result [logic::cold $folder $corner $word 42000]
    set channel [open [file join $folder result.txt] w]
    puts $channel $result
    close $channel
}

proc logic::sweep {corner directory jobs} {
    set names {}
    for {set thousandths 600} {$thousandths <= 824} {incr thousandths 5} {
        lappend names alpha_$thousandths
    }
    lappend names alpha_824
    set start [clock seconds]
    set results [logic::run_children sweep $names $directory $jobs $corner]
    set channel [open [file join $directory results.txt] w]
    puts $channel "# DR-8 sweep at $corner: cold start, band search and lock qualification at each word"
    set failures 0
    set cpu 0.0
    foreach name $names {
        set result [dict get $results $name]
        set verdict [expr {[dict get $result pass] ? "pass" : "FAIL"}]
        if {![dict get $result pass]} {
            incr failures
        }
        set cpu [expr {$cpu + [dict get $result cpu]}]
        puts $channel [format "%-10s %-4s %s" $name $verdict [dict get $result text]]
    }
    puts $channel "failures = $failures of [llength $names]"
    puts $channel [format "cpu_s = %.0f" $cpu]
    puts $channel "wall_s = [expr {[clock seconds] - $start}]"
    close $channel
    puts "sweep at $corner: $failures of [llength $names] words failed (see [file join $directory results.txt])"
    return $failures
}

# ---------------------------------------------------------------- relock at a corner

# The relock runs of the model bench, with the corner's figures file in
# place of the model bench's own fit.
proc logic::relock_child {name directory corner} {
    set folder [file join [file normalize $directory] $name]
    set step [lsearch -inline -index 0 [logic_bench::relock_steps] $name]
    if {$step eq ""} {
        error "logic: no relock step $name"
    }
    lassign $step -> word_from word_to
    set result [logic_bench::relock $folder [logic::figures $corner] $word_from $word_to \
        $logic_bench::relock_write $logic_bench::relock_cycles 20e-12 [dict create phase [logic::phase "$corner $name"]]]
    set channel [open [file join $folder result.txt] w]
    puts $channel $result
    close $channel
}

# Prints the relock figures of a corner as the model bench names them.
proc logic::relock_corner {corner directory jobs} {
    set names [lmap step [logic_bench::relock_steps] {lindex $step 0}]
    set results [logic::run_children relock $names $directory $jobs $corner]
    set runs {}
    set cpu 0.0
    foreach name $names {
        set result [dict get $results $name]
        if {![dict exists $result relock]} {
            puts stderr "logic: relock $name at $corner: [dict get $result text]"
            return 1
        }
        lappend runs $result
        set cpu [expr {$cpu + [dict get $result cpu]}]
        puts [logic::relock_line $name $result]
    }
    set worst [logic_bench::relock_worst $runs]
    puts "# corner $corner, figures from [file join tests cases logic_figures_$corner.txt]"
    foreach {name figure} {cold_start cold_start_us relock relock_flag_us settle relock_us} {
        if {[dict get $worst $name] ne ""} {
            puts [format "%s = %.2f" $figure [expr {[dict get $worst $name] * 1e6}]]
        }
    }
    puts [format "relock_cpu_s = %.0f" $cpu]
    return 0
}

proc logic::relock_line {name result} {
    set text "# $name:"
    foreach {key label} {cold_start "cold start" relock "lock flag" settle "phase within 20 ps"} {
        set value [dict get $result $key]
        append text " $label [expr {$value eq "" ? "not reached" : [format "%.2f us" [expr {$value * 1e6}]]}],"
    }
    append text " band [dict get $result band_before] to [dict get $result band_after]"
    append text ", lock [expr {[dict get $result locked_at_end] ? "held" : "not held"}] at the end"
    return $text
}

# ---------------------------------------------------------------- bench

proc logic::main {} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)]} {
        set directory [file normalize $env(SIGNOFF_DIR)]
    } else {
        set directory [file join $root build logic]
    }
    set jobs [expr {[info exists env(SIGNOFF_JOBS)] ? $env(SIGNOFF_JOBS) : 4}]
    file mkdir $directory

    if {[catch {logic::reset_test $directory} count]} {
        puts stderr $count
        exit 1
    }

    set names [dict keys [logic::case_list]]
    set results [logic::run_children case $names $directory $jobs]
    set failures 0
    set cpu 0.0
    foreach name $names {
        set result [dict get $results $name]
        if {![dict get $result pass]} {
            incr failures
        }
        set cpu [expr {$cpu + [dict get $result cpu]}]
        puts "# $name: [expr {[dict get $result pass] ? "pass" : "FAIL"}], [dict get $result text]"
        if {[dict exists $result worst]} {
            puts [format "%s_gain_error_pct = %.2f" $name [dict get $result worst]]
        }
    }
    puts "reset_unknown_outputs = $count"
    puts "failures = $failures"
    puts [format "cpu_s = %.0f" $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        case {
            logic::child [lindex $argv 1] [lindex $argv 2]
        }
        sweep {
            logic::sweep_child {*}[lrange $argv 1 3]
        }
        sweep_all {
            exit [expr {[logic::sweep [lindex $argv 1] [file normalize [lindex $argv 2]] [lindex $argv 3]] != 0}]
        }
        relock {
            logic::relock_child {*}[lrange $argv 1 3]
        }
        relock_all {
            exit [logic::relock_corner [lindex $argv 1] [file normalize [lindex $argv 2]] [lindex $argv 3]]
        }
        default {
            logic::main
        }
    }
}
