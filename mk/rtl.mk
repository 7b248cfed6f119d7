# ----------------------------------------------------------------------------
# rtl.mk   control logic images for d_cosim and their testbenches
# ----------------------------------------------------------------------------

RTL_SOURCES := rtl/accumulator.sv rtl/dtc_code.sv rtl/dtc_table.sv rtl/fb_counter.sv rtl/band_search.sv \
               rtl/band_step.sv rtl/band_map.sv rtl/lock_detect.sv rtl/calibration.sv \
               rtl/registers.sv rtl/sequencer.sv rtl/synth_ctrl.sv
IVERILOG    := iverilog -g2012 -Wall
COSIM_CHECK := build/rtl/cosim_check

.PHONY: rtl rtl-test logic-reset

rtl: build/rtl/synth_ctrl.vvp build/rtl/synth_ctrl_full.vvp

# ---------------------------------------------------------------- images
build/rtl/synth_ctrl.vvp: $(RTL_SOURCES) tb/synth_ctrl_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_cosim -o $@ $^

build/rtl/synth_ctrl_full.vvp: $(RTL_SOURCES) tb/synth_ctrl_full_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_full_cosim -o $@ $^

# ---------------------------------------------------------------- testbenches
build/rtl/synth_ctrl_tb.vvp: $(RTL_SOURCES) tb/synth_ctrl_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_tb -o $@ $^

build/rtl/synth_ctrl_cosim_tb.vvp: $(RTL_SOURCES) tb/dtc_code_reference.sv tb/synth_ctrl_cosim.sv \
		tb/synth_ctrl_cosim_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_cosim_tb -o $@ $^

build/rtl/synth_ctrl_full_cosim_tb.vvp: $(RTL_SOURCES) tb/synth_ctrl_full_cosim.sv \
		tb/synth_ctrl_full_cosim_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_full_cosim_tb -o $@ $^

build/rtl/band_timing_tb.vvp: rtl/fb_counter.sv rtl/band_search.sv rtl/band_step.sv \
		tb/band_timing_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s band_timing_tb -o $@ $^

build/rtl/dtc_table_tb.vvp: $(RTL_SOURCES) tb/dtc_code_reference.sv tb/dtc_table_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s dtc_table_tb -o $@ $^

# The image testbenches write settings.txt and registers.txt, so they run in
# a folder of their own. The lock bench reads the image's settings lines from
# its log, so their wording is checked here too.
rtl-test: build/rtl/synth_ctrl_tb.vvp build/rtl/synth_ctrl_cosim_tb.vvp \
		build/rtl/synth_ctrl_full_cosim_tb.vvp build/rtl/band_timing_tb.vvp build/rtl/dtc_table_tb.vvp
	vvp -n build/rtl/synth_ctrl_tb.vvp
	vvp -n build/rtl/band_timing_tb.vvp
	rm -rf $(COSIM_CHECK)
	mkdir -p $(COSIM_CHECK)
	set -o pipefail; cd $(COSIM_CHECK) && vvp -n ../synth_ctrl_cosim_tb.vvp \
		+word=10066330 +gain=3840 +ratio=14592 | tee plusargs.log
	grep -qx "synth_ctrl_cosim: word 10066330 gain 3840 ratio 14592" $(COSIM_CHECK)/plusargs.log
	set -o pipefail; cd $(COSIM_CHECK) && vvp -n ../synth_ctrl_cosim_tb.vvp \
		+word=11794383 +gain=3840 +ratio=14592 +settings=1 | tee settings.log
	grep -qx "synth_ctrl_cosim: word 13824426 gain 3584 ratio 15104 from settings.txt" \
		$(COSIM_CHECK)/settings.log
	cd $(COSIM_CHECK) && vvp -n ../synth_ctrl_full_cosim_tb.vvp +registers=1
	vvp -n build/rtl/dtc_table_tb.vvp

# ---------------------------------------------------------------- reset test
logic-reset:
	tclsh benches/logic.tcl
