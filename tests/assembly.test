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

# ---------------------------------------------------------------- control lines

# Instance name -> {cell connections} of the project's top level.
proc top_level {} {
    global here
    source [file join $here .. assembly bias_map.tcl]
    assembly::build $bias_map
    set result [dict create]
    dict for {name instance} $assembly::instances {
        dict with instance {
            dict set result $name [list $cell [lmap port $ports net $nets {list $port $net}]]
        }
    }
    return $result
}

# Nets that reach a kit cell's input, with the cell that takes each.
proc buffered_inputs {top} {
    set result [dict create]
    dict for {name entry} $top {
        lassign $entry cell pairs
        if {[string match sg13g2_* $cell]} {
            foreach pair $pairs {
                lassign $pair port net
                if {$port eq "A"} {
                    dict set result $net $name
                }
            }
        }
    }
    return $result
}

proc net_of {top name port} {
    foreach pair [lindex [dict get $top $name] 1] {
        if {[lindex $pair 0] eq $port} {
            return [lindex $pair 1]
        }
    }
    error "no port $port at $name"
}

test static-unbuffered {no kit buffer sits on en, a band line or a trim line} -body {
    set inputs [buffered_inputs [top_level]]
    set found {}
    foreach net [dict keys $inputs] {
        if {[regexp {^(en|vband[0-9]|iband[0-9]|trim[0-9])$} $net]} {
            lappend found $net
        }
    }
    set found
} -result {}

test switching-buffered {pre, cc, cf and mc each reach their blocks through a kit buffer} -body {
    set inputs [buffered_inputs [top_level]]
    set missing {}
    foreach net {pre cc0 cc1 cc2 cc3 cf0 cf1 cf2 cf3 cf4 cf5 mc} {
        if {![dict exists $inputs $net]} {
            lappend missing $net
        }
    }
    list [llength [dict keys $inputs]] $missing
} -result {12 {}}

test static-direct {static lines run from the top-level ports straight to their blocks} -body {
    set top [top_level]
    list [net_of $top xvco band3] [net_of $top xilfd band2] [net_of $top xpfd trim1] \
        [net_of $top xbandgap en] [net_of $top xldo_t en] [net_of $top xpfd pre]
} -result {vband3 iband2 trim1 en en pre_t}

test top-trim-ports {the top level carries the five trim lines after early} -body {
    set ports [assembly::top_ports]
    set at [lsearch -exact $ports early]
    lrange $ports [expr {$at + 1}] [expr {$at + 6}]
} -result {trim0 trim1 trim2 trim3 trim4 lane0_p0}

test static-loaded {every static line keeps its wire load} -body {
    top_level
    set missing {}
    foreach net {en vband0 vband4 iband0 iband3 trim0 trim4} {
        if {[lsearch -glob $assembly::lines "Cwire_$net *"] < 0} {
            lappend missing $net
        }
    }
    set missing
} -result {}

# ---------------------------------------------------------------- coils of the benches

test coil-line-table {a bench's coil line carries the table's inductance, frequency and end capacitance} -body {
    assembly::coil_line L3 a b l3
} -result {XL3       a        b        0 coil_pi l=23n q=10 f=2.36g cp=60f}

test coil-line-follows {a changed table entry changes the line} -body {
    set kept $assembly::coil(ilfd_cp)
    set assembly::coil(ilfd_cp) 70f
    set line [assembly::coil_line tankp outp vdd ilfd]
    set assembly::coil(ilfd_cp) $kept
    regexp {cp=70f$} $line
} -result 1

test coil-line-unknown {a coil kind the table lacks fails} -body {
    assembly::coil_line x a b nokind
} -returnCodes error -match glob -result {*nokind_l*}

# The ILFD bench loads the divider with the top level's coils. A coil typed
# into the bench with its own values would let the two drift apart.
test ilfd-bench-coils {every coil of the ILFD bench comes from the assembly's table} -body {
    set channel [open [file join $here .. benches ilfd.tcl] r]
    set text [read $channel]
    close $channel
    list [regexp -all {coil_pi\s+l=} $text] [regexp -all {assembly::coil_line \S+ \S+ \S+ (ilfd|l3|vco)\]} $text]
} -result {0 5}

cleanupTests
