# ----------------------------------------------------------------------------
# assembly.test   bias check and port reading of the assembly
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set assemble [file join $here .. assembly assemble.tcl]
source $assemble
source [file join $here .. assembly bias_map.tcl]

set outputs {}
for {set k 0} {$k < 12} {incr k} { lappend outputs ib$k }
set users {xldo_t xldo_l xvco xilfd xdiv2 xlane0 xlane1 xlane2 xlane3}

# ---------------------------------------------------------------- bias map

test bias-project {the project's map gives every output one user} -body {
    dict size [assembly::check_bias $bias_map $outputs $users]
} -result 12

test bias-double {an output given to two blocks fails} -body {
    source [file join $cases bias_double.tcl]
    assembly::check_bias $bias_map $outputs $users
} -returnCodes error -match glob -result {*ib2 is connected 2 times*}

test bias-open {an output left unconnected fails} -body {
    source [file join $cases bias_open.tcl]
    assembly::check_bias $bias_map $outputs $users
} -returnCodes error -match glob -result {*ib11 is unconnected*}

test bias-user-twice {a block fed by two outputs fails} -body {
    assembly::check_bias {ib0 xvco ib1 xvco} {ib0 ib1} {xvco}
} -returnCodes error -match glob -result {*xvco takes 2 bias outputs*}

test bias-user-missing {a block with no output fails} -body {
    assembly::check_bias {ib0 xvco ib1 spare} {ib0 ib1} {xvco xilfd}
} -returnCodes error -match glob -result {*xilfd has no bias output*}

test bias-unknown-output {a map naming an output the block lacks fails} -body {
    assembly::check_bias {ib0 xvco ib12 spare} {ib0} {xvco}
} -returnCodes error -match glob -result {*names ib12*}

test bias-command {the assembly command exits non-zero on a doubled output} -body {
    set code [catch {exec tclsh $assemble -out [file join [temporaryDirectory] x.sp] \
        -bias [file join $cases bias_double.tcl]} message]
    list $code [string match {*ib2 is connected 2 times*} $message]
} -result {1 1}

# ---------------------------------------------------------------- ports

test ports-continuation {ports run over a continuation line and stop at parameters} -body {
    assembly::ports [file join $cases ports.sp] sample
} -result {vdd vss in out ctl}

test ports-missing-cell {an absent subcircuit fails} -body {
    assembly::ports [file join $cases ports.sp] nothing
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test ports-missing-file {an absent file fails} -body {
    assembly::ports [file join $cases no_such.sp] sample
} -returnCodes error -match glob -result {*no file*}

test place-unconnected {a port left out of the connections fails} -body {
    assembly::place x1 sample [file join $cases ports.sp] {vdd a vss b in c out d}
} -returnCodes error -match glob -result {*leaves port ctl*}

test place-unknown {a connection to a port the cell lacks fails} -body {
    assembly::place x1 other [file join $cases ports.sp] {a n1 b n2 c n3}
} -returnCodes error -match glob -result {*has no port c*}

cleanupTests
