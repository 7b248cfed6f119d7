# ----------------------------------------------------------------------------
# timing.tcl   OpenSTA and Yosys report figures of the logic
# ----------------------------------------------------------------------------

namespace eval timing {
    namespace export read_text paths worst violations registers setup_warnings cells
}

proc timing::read_text {path} {
    if {![file exists $path]} {
        error "timing: no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- paths

proc timing::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value
}

# Every path of a report_checks report, each as a dict of start, end, group,
# type (max or min) and slack. A long name puts its description on the next
# line, which is skipped.
proc timing::paths {text} {
    set paths {}
    set path {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Startpoint:\s*(\S*)} $line -> name]} {
            if {[dict size $path]} {
                error "timing: path from '[dict get $path start]' has no slack"
            }
            if {$name eq ""} {
                error "timing: startpoint without a name"
            }
            set path [dict create start $name]
        } elseif {[regexp {^(Endpoint|Path Group|Path Type):\s*(\S*)} $line -> key value]} {
            if {![dict size $path]} {
                error "timing: '$line' outside a path"
            }
            if {$value eq ""} {
                error "timing: '$key' without a value"
            }
            dict set path [dict get {Endpoint end {Path Group} group {Path Type} type} $key] $value
        } elseif {[string match "*slack*" $line] && ![string match "*data*time*" $line]} {
            if {![regexp {^(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> slack verdict]
                    || ![timing::is_number $slack]} {
                error "timing: slack line '$line' not understood"
            }
            if {![dict size $path]} {
                error "timing: slack $slack outside a path"
            }
            if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
                error "timing: slack $slack marked $verdict"
            }
            foreach key {end group type} {
                if {![dict exists $path $key]} {
                    error "timing: path from '[dict get $path start]' has no $key"
                }
            }
            if {[dict get $path type] ni {max min}} {
                error "timing: path type '[dict get $path type]' is neither max nor min"
            }
            dict set path slack [expr {double($slack)}]
            lappend paths $path
            set path {}
        }
    }
    if {[dict size $path]} {
        error "timing: path from '[dict get $path start]' has no slack"
    }
    if {![llength $paths]} {
        error "timing: no path in the report"
    }
    return $paths
}

# The path of least slack. The first one is kept on a tie.
proc timing::worst {paths} {
    if {![llength $paths]} {
        error "timing: no path to choose from"
    }
    set result [lindex $paths 0]
    foreach path [lrange $paths 1 end] {
        if {[dict get $path slack] < [dict get $result slack]} {
            set result $path
        }
    }
    return $result
}

# ---------------------------------------------------------------- violations

# Endpoints of a report_checks -format end report, each as a dict of
# endpoint (pin or port), check (setup, hold, recovery or removal) and slack.
proc timing::violations {text} {
    set result {}
    set check ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || $line eq "No paths found."
                || [regexp {^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$} $line]} {
            continue
        }
        if {[regexp {^(max|min)_delay/(\S+) group \S+$} $line -> type name]} {
            set check $name
        } elseif {[regexp {^(\S+) \([^)]*\)\s+\S+\s+\S+\s+(\S+) \((MET|VIOLATED)\)$} $line \
                -> endpoint slack verdict]} {
            if {$check eq ""} {
                error "timing: endpoint '$endpoint' before any group"
            }
            if {![timing::is_number $slack]} {
                error "timing: slack '$slack' of '$endpoint' is not a number"
            }
            lappend result [dict create endpoint $endpoint check $check slack [expr {double($slack)}]]
        } else {
            error "timing: endpoint line '$line' not understood"
        }
    }
    return $result
}

# Violations gathered by register (or port), least slack first, each as a
# list of name, count and worst slack. Bit index, _reg and pin are dropped.
proc timing::registers {violations} {
    set count [dict create]
    set worst [dict create]
    foreach violation $violations {
        set name [dict get $violation endpoint]
        regsub {/[^/\]]*$} $name "" name
        regsub {_reg$} $name "" name
        regsub {\[[0-9]+\]$} $name "" name
        set slack [dict get $violation slack]
        dict incr count $name
        if {![dict exists $worst $name] || $slack < [dict get $worst $name]} {
            dict set worst $name $slack
        }
    }
    set result {}
    dict for {name slack} $worst {
        lappend result [list $name [dict get $count $name] $slack]
    }
    return [lsort -real -index 2 $result]
}

# ---------------------------------------------------------------- setup checks

# Warning lines of check_setup. An empty report means every input, output
# and register is constrained.
proc timing::setup_warnings {text} {
    set warnings {}
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error): (.*)$} $line -> kind message]} {
            lappend warnings $message
        } elseif {[string trim $line] ne "" && ![string match "  *" $line]} {
            error "timing: check_setup line '$line' not understood"
        }
    }
    return $warnings
}

# ---------------------------------------------------------------- cells

# Cell count, flip-flop count and area from Yosys's stat -liberty.
proc timing::cells {text} {
    set cells ""
    set area ""
    set flops 0
    foreach line [split $text \n] {
        if {[regexp {^\s*([0-9]+)\s+\S+\s+cells$} $line -> count]} {
            if {$cells ne ""} {
                error "timing: two cell counts in the statistics"
            }
            set cells $count
        } elseif {[regexp {^\s*([0-9]+)\s+\S+\s+sg13g2_s?df\S*$} $line -> count]} {
            incr flops $count
        } elseif {[regexp {Chip area for module '\\?synth_ctrl': (\S+)$} $line -> value]} {
            if {![timing::is_number $value]} {
                error "timing: area '$value' is not a number"
            }
            set area [expr {double($value)}]
        }
    }
    if {$cells eq ""} {
        error "timing: no cell count in the statistics"
    }
    if {$area eq ""} {
        error "timing: no area in the statistics"
    }
    if {!$flops} {
        error "timing: no flip-flop in the statistics"
    }
    return [dict create cells $cells flops $flops area $area]
}
