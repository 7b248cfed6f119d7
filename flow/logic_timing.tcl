# ----------------------------------------------------------------------------
# logic_timing.tcl   Yosys mapping of synth_ctrl to the kit's cells
# ----------------------------------------------------------------------------

yosys -import

set sources   $::env(TIMING_SOURCES)
set liberty   $::env(TIMING_LIBERTY)
set out_dir   $::env(TIMING_OUT)
set period_ps $::env(TIMING_PERIOD_PS)

# Cells the kit's own flow keeps out of synthesis
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# ---------------------------------------------------------------- read
read_liberty -lib $liberty
read_slang --top synth_ctrl {*}$sources
hierarchy -check -top synth_ctrl

# ---------------------------------------------------------------- generic synthesis
synth -top synth_ctrl -flatten
opt -purge

# ---------------------------------------------------------------- cell mapping
# Flip-flops take the name of a net they drive, so that paths read as RTL.
# This is done before mapping, because a register that resets to one comes
# out of dfflibmap behind an inverter and no longer drives its own name.
# A register read straight by another module may take that module's name
# for it (fb_counter's gray_sync[15] appears as band_search.fb_count[15]).
# Source lines name whatever drives no public net.
splitnets
yosys rename -wire -suffix _reg t:\$_*DFF*
yosys rename -src t:\$_*DFF*

dfflibmap -liberty $liberty {*}$dont_use_args
opt

# ABC sizes and buffers against the driver and load the kit's flow uses.
set constraints [file join $out_dir abc.constr]
set channel [open $constraints w]
puts $channel "set_driving_cell sg13g2_buf_4"
puts $channel "set_load 6.0"
close $channel
abc -liberty $liberty -constr $constraints -D $period_ps {*}$dont_use_args

# ---------------------------------------------------------------- clean-up
setundef -zero
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# ---------------------------------------------------------------- results
tee -o [file join $out_dir cells.txt] stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [file join $out_dir synth_ctrl.v]
