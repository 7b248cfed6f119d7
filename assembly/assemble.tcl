# ----------------------------------------------------------------------------
# assemble.tcl   top-level netlist of the synthesiser
# ----------------------------------------------------------------------------
#
# tclsh assembly/assemble.tcl -out FILE ?-bias MAP? ?-model BLOCK=SUBCKT ...?
#
# Writes subcircuit synth from the leaf blocks, the coils and the estimated
# wire loads. Control lines that switch during a run (pre, cc, cf, mc) reach
# their blocks through kit buffers on the block's rail. Static lines (en,
# vband, iband, trim) run straight to their blocks. -model puts a behavioural
# subcircuit of models/SUBCKT.sp in place of a block.

namespace eval assembly {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable instances {}
    variable lines {}
    variable cells {}
}

# ---------------------------------------------------------------- coils

# Inductance of each half of a tank coil, tank frequency and end capacitance
#
# L3 with its end capacitance at node b, C1 and the M3 gate sets the ILFD's
# feedback resonance near 2.4 GHz. Retune L3 with any change to either coil
# value (Clock Synthesiser Failures, 3.11).
array set assembly::coil {
    vco_l    1n      vco_f    3.5g    vco_cp   40f
    ilfd_l   6n      ilfd_f   1.18g   ilfd_cp  100f
    l3_l     23n     l3_f     2.36g   l3_cp    60f
}

# ---------------------------------------------------------------- wire loads

# The I/Q bus carries 40 fF to each of four lanes and 15 fF to the dmd.
array set assembly::wire {
    vco_out    15f
    ilfd_out   10f
    iq_bus    175f
    refd        5f
    fb         10f
    pump       10f
    vtune      20f
    bias       20f
    vbg        20f
    control     5f
}

# ---------------------------------------------------------------- port lists

# Ports of subcircuit name in file, in order.
proc assembly::ports {path name} {
    if {![file exists $path]} {
        error "assembly: no file $path for $name"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set result {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend result $word
            }
            return $result
        }
    }
    error "assembly: no subcircuit $name in $path"
}

# ---------------------------------------------------------------- instances

# Adds an instance, connecting ports by name. Every port of the cell must be
# named exactly once.
proc assembly::place {name cell path connections {parameters {}}} {
    variable instances
    set ports [assembly::ports $path $cell]
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "assembly: $name leaves port $port of $cell unconnected"
        }
        lappend nets [dict get $connections $port]
    }
    foreach port [dict keys $connections] {
        if {$port ni $ports} {
            error "assembly: $cell has no port $port (at $name)"
        }
    }
    dict set instances $name [dict create cell $cell ports $ports nets $nets parameters $parameters]
}

proc assembly::block {name block connections} {
    variable root
    variable models
    if {[info exists models($block)]} {
        set cell $models($block)
        set path [file join $root models $cell.sp]
    } else {
        set cell $block
        set path [file join $root blocks $block.sp]
    }
    assembly::place $name $cell $path $connections
}

proc assembly::kit_buffer {name input output rail} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    assembly::place $name sg13g2_buf_1 $path [dict create A $input X $output VDD $rail VSS vss]
}

proc assembly::coil {name a b kind} {
    variable root
    variable coil
    assembly::place $name coil_pi [file join $root models coil_pi.sp] [dict create a $a b $b sub vss] \
        [list l=$coil(${kind}_l) q=10 f=$coil(${kind}_f) cp=$coil(${kind}_cp)]
}

# Instance line of a coil for a bench that places it outside the
# assembly, with the table's values and its substrate on ground.
proc assembly::coil_line {name a b kind} {
    variable coil
    return [format "X%-8s %-8s %-8s 0 coil_pi l=%s q=10 f=%s cp=%s" $name $a $b \
        $coil(${kind}_l) $coil(${kind}_f) $coil(${kind}_cp)]
}

proc assembly::load {net kind} {
    variable lines
    variable wire
    lappend lines [format "Cwire_%-12s %-12s vss  %s" $net $net $wire($kind)]
}

# ---------------------------------------------------------------- bias check

# Checks that every bias output has exactly one user and every block that
# takes a bias current has exactly one output. Returns output -> user.
proc assembly::check_bias {map outputs users} {
    if {[llength $map] % 2} {
        error "assembly: bias map has an odd number of words"
    }
    set count [dict create]
    set taken [dict create]
    foreach {output user} $map {
        if {$output ni $outputs} {
            error "assembly: bias map names $output, which the bias block does not have"
        }
        dict incr count $output
        if {$user ne "spare"} {
            if {$user ni $users} {
                error "assembly: bias map gives $output to $user, which takes no bias"
            }
            dict incr taken $user
        }
    }
    set faults {}
    foreach output $outputs {
        if {![dict exists $count $output]} {
            lappend faults "$output is unconnected"
        } elseif {[dict get $count $output] > 1} {
            lappend faults "$output is connected [dict get $count $output] times"
        }
    }
    foreach user $users {
        if {![dict exists $taken $user]} {
            lappend faults "$user has no bias output"
        } elseif {[dict get $taken $user] > 1} {
            lappend faults "$user takes [dict get $taken $user] bias outputs"
        }
    }
    if {[llength $faults]} {
        error "assembly: bias check failed: [join $faults {; }]"
    }
    set result [dict create]
    foreach {output user} $map {
        dict set result $output $user
    }
    return $result
}

# ---------------------------------------------------------------- top level

proc assembly::build {bias_map} {
    variable instances {}
    variable lines {}

    set bias_outputs {}
    for {set k 0} {$k < 12} {incr k} {
        lappend bias_outputs ib$k
    }
    set bias_users {xldo_t xldo_l xvco xilfd xdiv2 xlane0 xlane1 xlane2 xlane3}
    set feed [assembly::check_bias $bias_map $bias_outputs $bias_users]
    dict for {output user} $feed {
        if {$user eq "spare"} {
            set bias_net($output) vss
        } else {
            set bias_net($output) bias_$output
            set user_net($user) bias_$output
        }
    }

    # references and bias
    assembly::block xbandgap bandgap {vdd vdd vss vss en en vbg vbg}
    set connections {vdd vdd vss vss en en}
    foreach output $bias_outputs {
        dict set connections $output $bias_net($output)
    }
    assembly::block xbias bias $connections
    assembly::block xldo_t ldo [list vdd vdd vss vss en en vbg vbg ib $user_net(xldo_t) vout vddt]
    assembly::block xldo_l ldo [list vdd vdd vss vss en en vbg vbg ib $user_net(xldo_l) vout vddl]

    # oscillator and dividers
    set connections [list vdd vdd vss vss vtune vtune outp vco_p outn vco_n ctap vco_ct ib $user_net(xvco)]
    for {set k 0} {$k < 5} {incr k} {
        dict set connections band$k vband$k
    }
    assembly::block xvco vco $connections
    assembly::coil xcoil_vco_a vco_p vco_ct vco
    assembly::coil xcoil_vco_b vco_ct vco_n vco

    # The ILFD tank's centre tap sits at vdd.
    set connections [list vdd vdd vss vss injp vco_p injn vco_n outp ilfd_p outn ilfd_n \
        ctap vdd a ilfd_a b ilfd_b ib $user_net(xilfd)]
    for {set k 0} {$k < 4} {incr k} {
        dict set connections band$k iband$k
    }
    assembly::block xilfd ilfd $connections
    assembly::coil xcoil_ilfd_a ilfd_p vdd ilfd
    assembly::coil xcoil_ilfd_b vdd ilfd_n ilfd
    assembly::coil xcoil_l3 ilfd_a ilfd_b l3

    assembly::block xdiv2 div2 [list vdd vdd vss vss ckp ilfd_p ckn ilfd_n \
        ip ip in in qp qp qn qn ib $user_net(xdiv2)]

    # lanes
    for {set lane 0} {$lane < 4} {incr lane} {
        assembly::block xlane$lane lanebuf [list vdd vdd vddl vddl vss vss ip ip in in qp qp qn qn \
            p0 lane${lane}_p0 p90 lane${lane}_p90 p180 lane${lane}_p180 p270 lane${lane}_p270 \
            ib $user_net(xlane$lane)]
    }

    # feedback path
    assembly::block xdmd dmd {vddt vddt vss vss ip ip in in qp qp qn qn mc mc_b fb fb}
    set connections {vddt vddt vss vss ref ref refd refd}
    for {set k 0} {$k < 4} {incr k} {
        dict set connections cc$k cc_b$k
    }
    for {set k 0} {$k < 6} {incr k} {
        dict set connections cf$k cf_b$k
    }
    assembly::block xdtc dtc $connections
    set connections {vddt vddt vss vss refd refd fb fb up up upb upb dn dn dnb dnb early early pre pre_t}
    for {set k 0} {$k < 5} {incr k} {
        dict set connections trim$k trim$k
    }
    assembly::block xpfd pfd $connections
    assembly::block xcp cp {vdd vdd vss vss vbg vbg up up upb upb dn dn dnb dnb vtune vtune}
    assembly::block xlpf lpf {vdd vdd vss vss vtune vtune pre pre_b}

    # control buffers
    assembly::kit_buffer xbuffer_pre pre pre_b vdd
    assembly::kit_buffer xbuffer_pre_t pre pre_t vddt
    for {set k 0} {$k < 4} {incr k} {
        assembly::kit_buffer xbuffer_cc$k cc$k cc_b$k vddt
    }
    for {set k 0} {$k < 6} {incr k} {
        assembly::kit_buffer xbuffer_cf$k cf$k cf_b$k vddt
    }
    assembly::kit_buffer xbuffer_mc mc mc_b vddt

    # wire loads
    foreach net {vco_p vco_n} { assembly::load $net vco_out }
    foreach net {ilfd_p ilfd_n} { assembly::load $net ilfd_out }
    foreach net {ip in qp qn} { assembly::load $net iq_bus }
    assembly::load refd refd
    assembly::load fb fb
    foreach net {up upb dn dnb} { assembly::load $net pump }
    assembly::load vtune vtune
    assembly::load vbg vbg
    foreach output $bias_outputs {
        if {$bias_net($output) ne "vss"} {
            assembly::load $bias_net($output) bias
        }
    }
    foreach net {en pre_b pre_t mc_b} { assembly::load $net control }
    for {set k 0} {$k < 5} {incr k} {
        assembly::load vband$k control
        assembly::load trim$k control
    }
    for {set k 0} {$k < 4} {incr k} {
        assembly::load iband$k control
        assembly::load cc_b$k control
    }
    for {set k 0} {$k < 6} {incr k} { assembly::load cf_b$k control }
}

# Ports of the top level, in order.
proc assembly::top_ports {} {
    set ports {vdd vss ref en pre}
    for {set k 0} {$k < 5} {incr k} { lappend ports vband$k }
    for {set k 0} {$k < 4} {incr k} { lappend ports iband$k }
    for {set k 0} {$k < 4} {incr k} { lappend ports cc$k }
    for {set k 0} {$k < 6} {incr k} { lappend ports cf$k }
    lappend ports mc fb early
    for {set k 0} {$k < 5} {incr k} { lappend ports trim$k }
    for {set lane 0} {$lane < 4} {incr lane} {
        foreach phase {p0 p90 p180 p270} { lappend ports lane${lane}_$phase }
    }
    return $ports
}

proc assembly::write {path} {
    variable instances
    variable lines
    set channel [open $path w]
    puts $channel "* synth top level, written by assembly/assemble.tcl"
    puts $channel ".subckt synth [assembly::top_ports]"
    dict for {name instance} $instances {
        dict with instance {
            puts $channel [string trimright "$name [join $nets] $cell [join $parameters]"]
        }
    }
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends synth"
    close $channel
}

# ---------------------------------------------------------------- kit cells

# Writes to path the kit cells that the top level places itself and that the
# cells file of a run does not hold already.
proc assembly::kit_cells {path cells_file} {
    set channel [open $cells_file r]
    set held [split [read $channel] "\n"]
    close $channel
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $kit r]
    set library [split [read $channel] "\n"]
    close $channel

    set output [open $path w]
    puts $output "* kit cells of the synth top level, written by assembly/assemble.tcl"
    foreach cell {sg13g2_buf_1} {
        if {[lsearch -regexp $held "^\\.subckt\\s+$cell\\s"] >= 0
                || [lsearch -glob $held "*sg13g2_stdcell.spice*"] >= 0} {
            continue
        }
        set first [lsearch -regexp $library "^\\.subckt\\s+$cell\\s"]
        if {$first < 0} {
            close $output
            error "assembly: the kit has no $cell"
        }
        set last [lsearch -start $first -regexp $library {^\.ends}]
        puts $output [join [lrange $library $first $last] "\n"]
    }
    close $output
}

# ---------------------------------------------------------------- command line

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out {}
    set map_file [file join $assembly::root assembly bias_map.tcl]
    foreach {option value} $argv {
        switch -- $option {
            -out   { set out $value }
            -bias  { set map_file $value }
            -model {
                lassign [split $value =] block cell
                set assembly::models($block) $cell
            }
            default { puts stderr "assemble: unknown option $option"; exit 2 }
        }
    }
    if {$out eq ""} {
        puts stderr "assemble: -out FILE is required"
        exit 2
    }
    if {[catch {
        source $map_file
        assembly::build $bias_map
        assembly::write $out
    } message]} {
        puts stderr $message
        exit 1
    }
}
