# ----------------------------------------------------------------------------
# loop.test   known-answer tests of the PFD phase error
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib loop.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc errors_ps {errors} {
    set result {}
    foreach cycle $errors {
        lappend result [format %.3f [expr {[lindex $cycle 1] * 1e12}]]
    }
    return $result
}

# ---------------------------------------------------------------- phase error

test errors-signs {fb after refd is positive, fb before refd negative} -body {
    errors_ps [loop::phase_errors {1e-9 9e-9 17e-9} {1.1e-9 8.95e-9 17e-9} 8e-9]
} -result {100.000 -50.000 0.000}

test errors-times {each error is tagged with its refd edge} -body {
    lindex [loop::phase_errors {1e-9 9e-9} {1.2e-9 9.3e-9} 8e-9] 1 0
} -result 9e-9

test errors-half-period {a partner is taken up to half a period away} -body {
    errors_ps [loop::phase_errors {1e-9 9e-9} {4.9e-9 5.2e-9} 8e-9]
} -result {3900.000 -3800.000}

test errors-table {errors from a wrdata table of linear edges} -body {
    set edges [loop::read_edges [file join $cases loop_edges.dat] 0.5]
    errors_ps [loop::phase_errors [dict get $edges refd] [dict get $edges fb] 8e-9]
} -result {100.000 -50.000 0.000}

test errors-missing-fb {a refd edge without its fb edge fails} -body {
    set edges [loop::read_edges [file join $cases loop_missing_fb.dat] 0.5]
    loop::phase_errors [dict get $edges refd] [dict get $edges fb] 8e-9
} -returnCodes error -match glob -result {*0 fb edges within half a period of the refd edge at 9*}

test errors-extra-fb {two fb edges near one refd edge fail} -body {
    loop::phase_errors {1e-9 9e-9} {1.1e-9 8.9e-9 9.2e-9} 8e-9
} -returnCodes error -match glob -result {*2 fb edges within half a period*}

test errors-missing-refd {an fb edge without its refd edge fails} -body {
    loop::phase_errors {1e-9 17e-9} {1.1e-9 9.1e-9 17.1e-9} 8e-9
} -returnCodes error -match glob -result {*3 fb edges against 2 refd edges*}

test errors-none {no refd edges fail} -body {
    loop::phase_errors {} {1e-9} 8e-9
} -returnCodes error -match glob -result {*no refd edges*}

# ---------------------------------------------------------------- tables

test table-garbled {a garbled table fails} -body {
    loop::read_edges [file join $cases loop_garbled.dat] 0.5
} -returnCodes error -match glob -result {*not a number*}

test table-missing {a missing table fails} -body {
    loop::read_edges [file join $cases loop_absent.dat] 0.5
} -returnCodes error -match glob -result {*no table*}

test table-column {a table without v(fb) fails} -body {
    loop::read_edges [file join $cases loop_no_fb.dat] 0.5
} -returnCodes error -match glob -result {*no column v(fb)*}

# ---------------------------------------------------------------- worst and settling

test worst-order {the worst keeps its sign in either order} -body {
    list [loop::worst_last {{0 3e-12} {1 -7e-12}} 2] [loop::worst_last {{0 -7e-12} {1 3e-12}} 2] \
        [loop::worst_last {{0 7e-12} {1 -3e-12}} 2] [loop::worst_last {{0 -3e-12} {1 7e-12}} 2]
} -result {-7e-12 -7e-12 7e-12 7e-12}

test worst-last-only {only the last cycles count} -body {
    loop::worst_last {{0 50e-12} {1 2e-12} {2 -3e-12}} 2
} -result -3e-12

test worst-short {fewer cycles than asked fail} -body {
    loop::worst_last {{0 1e-12}} 2
} -returnCodes error -match glob -result {*fewer than 2*}

test mean-last {mean of the last cycles only} -body {
    format %.3e [loop::mean_last {{0 50e-12} {1 2e-12} {2 -3e-12} {3 4e-12}} 3]
} -result 1.000e-12

test mean-short {fewer cycles than asked fail} -body {
    loop::mean_last {{0 1e-12}} 2
} -returnCodes error -match glob -result {*fewer than 2*}

test start-known {last refd edge before the release against its nearest fb} -body {
    format %.1f [expr {1e12 * [loop::start_error {1e-9 9e-9 17e-9} {1.1e-9 8.95e-9 17e-9} 12e-9]}]
} -result -50.0

test start-none {no refd edge before the release fails} -body {
    loop::start_error {9e-9 17e-9} {9.1e-9} 5e-9
} -returnCodes error -match glob -result {*no refd edge before*}

test settle-known {settled from the first cycle after the last miss} -body {
    loop::settle_time {{1 50e-12} {2 1e-12} {3 3e-12} {4 -1e-12} {5 2e-12} {6 -2e-12}} 2e-12
} -result 4

test settle-never {a last cycle outside the limit fails} -body {
    loop::settle_time {{1 1e-12} {2 5e-12}} 2e-12
} -returnCodes error -match glob -result {*outside*}

test nearest-sides {the nearest edge on either side} -body {
    list [loop::nearest {1 5 9} 6.5] [loop::nearest {1 5 9} 7.5]
} -result {5 9}

test nearest-none {no edges fail} -body {
    loop::nearest {} 1
} -returnCodes error -match glob -result {*no edge*}

cleanupTests
