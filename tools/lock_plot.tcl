# ----------------------------------------------------------------------------
# lock_plot.tcl   PFD error of the lock run against time
# ----------------------------------------------------------------------------
#
# tclsh tools/lock_plot.tcl RUN_FOLDER OUTPUT.png
#
# Plots RUN_FOLDER/cycles.txt (time in ns, PFD error in ps, one reference
# cycle a line) with gnuplot.

lassign $argv folder output
set cycles [file join $folder cycles.txt]
if {![file exists $cycles]} {
    puts stderr "lock_plot: no $cycles; run the lock bench first"
    exit 1
}
set script [open [file join $folder plot.gp] w]
puts $script "set terminal pngcairo size 800,450 font 'sans,10'"
puts $script "set output '[file normalize $output]'"
puts $script "set xlabel 'time after release (ns)'"
puts $script "set ylabel 'PFD error, refd after fb (ps)'"
puts $script "set grid"
puts $script "set key off"
puts $script "set title 'Whole transistor loop at typical, settling from a 100 ps preset error'"
puts $script "set yrange \[-30:110\]"
puts $script "plot '[file normalize $cycles]' using 1:2 with linespoints pt 7 ps 0.5, 20 lt 0, -20 lt 0"
close $script
exec gnuplot [file join $folder plot.gp]
