# ----------------------------------------------------------------------------
# lock_plot.tcl   PFD error of the lock run against time
# ----------------------------------------------------------------------------
#
# tclsh tools/lock_plot.tcl RUN_FOLDER OUTPUT.png
#
# Plots RUN_FOLDER/cycles.txt (time in ns, PFD error in ps, one reference
# cycle a line) with gnuplot, and the fitted model's model_cycles.txt beside
# it where the run wrote one.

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
set model [file join $folder model_cycles.txt]
if {[file exists $model]} {
    puts $script "set key top right"
} else {
    puts $script "set key off"
}
puts $script "set title 'Whole transistor loop at typical, settling from a 100 ps preset error'"
puts $script "set yrange \[*<-30:110\]"
set series "'[file normalize $cycles]' using 1:2 with linespoints pt 7 ps 0.5 title 'transistors'"
if {[file exists $model]} {
    append series ", '[file normalize $model]' using 1:2 with lines lw 2 title 'fitted model'"
}
puts $script "plot $series, 20 lt 0 notitle, -20 lt 0 notitle"
close $script
exec gnuplot [file join $folder plot.gp]
