# ----------------------------------------------------------------------------
# rtl.mk   control logic image for d_cosim and its testbench
# ----------------------------------------------------------------------------

RTL_SOURCES := rtl/accumulator.sv rtl/dtc_code.sv rtl/synth_ctrl.sv
IVERILOG    := iverilog -g2012 -Wall

.PHONY: rtl rtl-test

rtl: build/rtl/synth_ctrl.vvp

rtl-test: build/rtl/synth_ctrl_tb.vvp
	vvp -n $<

build/rtl/synth_ctrl.vvp: $(RTL_SOURCES) tb/synth_ctrl_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_cosim -o $@ $^

build/rtl/synth_ctrl_tb.vvp: $(RTL_SOURCES) tb/synth_ctrl_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s synth_ctrl_tb -o $@ $^
