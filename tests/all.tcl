# ----------------------------------------------------------------------------
# all.tcl   runs every test file of the project
# ----------------------------------------------------------------------------

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests returns 1 when a file had a failing test or did not finish
exit [tcltest::runAllTests]
