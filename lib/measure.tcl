# ----------------------------------------------------------------------------
# measure.tcl   waveform measurements shared by the benches
# ----------------------------------------------------------------------------

namespace eval measure {
    namespace export read_table crossings frequency periods nearest_after \
        phase_deg worst spread line_departure run_deck
}

# ---------------------------------------------------------------- tables

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of numbers.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    foreach name $names {
        if {[dict exists $table $name]} {
            error "measure: $path names $name twice"
        }
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path row $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "measure: $path row $row has '$value', not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# ---------------------------------------------------------------- edges

# Times at which v crosses level, linearly interpolated.
# direction is rise, fall or both.
proc measure::crossings {times values level {direction rise}} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times for [llength $values] values"
    }
    if {$direction ni {rise fall both}} {
        error "measure: direction '$direction' is not rise, fall or both"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set present [expr {$value - $level}]
        set rising [expr {$previous < 0 && $present >= 0}]
        set falling [expr {$previous > 0 && $present <= 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set share [expr {$previous / ($previous - $present)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $present
    }
    return $result
}

# Differences between successive edge times.
proc measure::periods {edges} {
    if {[llength $edges] < 2} {
        error "measure: [llength $edges] edges give no period"
    }
    set result {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lappend result [expr {$second - $first}]
    }
    return $result
}

# Mean frequency over whole periods between the first and last edge.
proc measure::frequency {edges} {
    if {[llength $edges] < 2} {
        error "measure: [llength $edges] edges give no frequency"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "measure: edges are not in time order"
    }
    return [expr {([llength $edges] - 1) / $span}]
}

# First edge at or after time, or an error if there is none.
proc measure::nearest_after {edges time} {
    foreach edge $edges {
        if {$edge >= $time} {
            return $edge
        }
    }
    error "measure: no edge after $time"
}

# Phase of each edge of b after the preceding edge of a, in degrees of the
# period of a. Edges of b before the first edge of a are skipped.
proc measure::phase_deg {edges_a edges_b} {
    set periods [measure::periods $edges_a]
    set result {}
    set index 0
    foreach edge $edges_b {
        while {$index + 1 < [llength $edges_a] && [lindex $edges_a $index+1] <= $edge} {
            incr index
        }
        if {$index + 1 >= [llength $edges_a] || [lindex $edges_a $index] > $edge} {
            continue
        }
        set period [lindex $periods $index]
        lappend result [expr {360.0 * ($edge - [lindex $edges_a $index]) / $period}]
    }
    if {![llength $result]} {
        error "measure: no edge of b falls within a period of a"
    }
    return $result
}

# ---------------------------------------------------------------- statistics

# Value of largest magnitude, with its sign.
proc measure::worst {values} {
    if {![llength $values]} {
        error "measure: no values to take the worst of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Largest departure, sign kept, of evenly spaced values from the straight
# line through the first and the last.
proc measure::line_departure {values} {
    if {[llength $values] < 2} {
        error "measure: fewer than two values for a line"
    }
    set first [lindex $values 0]
    set slope [expr {([lindex $values end] - $first) / double([llength $values] - 1)}]
    set departures {}
    set index 0
    foreach value $values {
        lappend departures [expr {$value - $first - $slope * $index}]
        incr index
    }
    return [measure::worst $departures]
}

# Largest minus smallest.
proc measure::spread {values} {
    if {![llength $values]} {
        error "measure: no values to take the spread of"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# ---------------------------------------------------------------- runs

# Runs name.sp in its folder and returns the log text and CPU seconds. The
# log is handed to fault_check, a command that returns an empty string for a
# clean run and a reason otherwise, and any reason stops the run's caller.
proc measure::run_deck {directory name fault_check} {
    set log [file join $directory $name.log]
    set timing [file join $directory $name.cpu]
    set here [pwd]
    cd $directory
    set status [catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $name.sp >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set fault [{*}$fault_check $text]
    if {$fault ne ""} {
        error "$name: $fault in $log"
    }
    set channel [open $timing r]
    lassign [read $channel] user system
    close $channel
    return [list $text [expr {$user + $system}]]
}

# ngspice lowercases a netlist outside its control section, and with it the
# path of a d_cosim image, so an image under a folder named in capitals would
# not open. The image is linked into the deck's folder, where the deck runs,
# and the deck names it there without a path. Returns that name. A missing
# image leaves a link to nothing, and the run's log then says that the image
# did not open, which the benches take as a failure.
proc measure::cosim_image {folder image} {
    set name [file tail $image]
    if {$name ne [string tolower $name]} {
        error "measure: the co-simulation image $name must be named in lower case"
    }
    set link [file join $folder $name]
    file delete -force $link
    exec ln -s [file normalize $image] $link
    return $name
}
