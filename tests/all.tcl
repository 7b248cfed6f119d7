# ----------------------------------------------------------------------------
# all.tcl   runs every test file of the project
# ----------------------------------------------------------------------------

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# The summary clears the counts, so the total is kept on its way out.
rename tcltest::cleanupTests tcltest::cleanupTestsSummary
proc tcltest::cleanupTests {args} {
    set ::total $tcltest::numTests(Total)
    uplevel 1 [list tcltest::cleanupTestsSummary {*}$args]
}
# runAllTests returns 1 when a file had a failing test or did not finish.
# A run that found no test at all also fails, so that CI never lands on an
# empty test set.
set total 0
set status [tcltest::runAllTests]
if {$total == 0} {
    puts stderr "all.tcl: no test was run"
    exit 1
}
exit $status
