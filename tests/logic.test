# ----------------------------------------------------------------------------
# logic.test   reading the reset test's log
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc log_of {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- known answers

test reset-clean {a log with every output known gives 0} -body {
    logic::reset_unknowns [log_of logic_reset_clean.log]
} -result 0

test reset-unknown {three named unknown bits give 3} -body {
    logic::reset_unknowns [log_of logic_reset_unknown.log]
} -result 3

test reset-count-mismatch {a count that differs from the named bits fails} -body {
    regsub -line {^unknown output bit trim\[1\]\n} [log_of logic_reset_unknown.log] {} text
    logic::reset_unknowns $text
} -returnCodes error -match glob -result {*names 2 unknown bits but counts 3*}

# ---------------------------------------------------------------- bad logs

test reset-garbled {a summary without a number fails} -body {
    logic::reset_unknowns [log_of logic_reset_garbled.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test reset-empty {an empty log fails} -body {
    logic::reset_unknowns ""
} -returnCodes error -match glob -result {*0 summary lines*}

test reset-fatal {a fatal line fails even beside a summary} -body {
    logic::reset_unknowns [log_of logic_reset_fatal.log]
} -returnCodes error -match glob -result {*FATAL*}

test reset-twice {two summaries fail} -body {
    set text [log_of logic_reset_clean.log]
    logic::reset_unknowns $text$text
} -returnCodes error -match glob -result {*2 summary lines*}

test reset-nothing-watched {a run that sampled nothing fails} -body {
    logic::reset_unknowns "synth_ctrl_reset_tb: 0 unknown output bits after reset, 41 watched over 0 samples\n"
} -returnCodes error -match glob -result {*over 0 samples*}

cleanupTests
