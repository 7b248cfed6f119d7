# ----------------------------------------------------------------------------
# timing.mk   control logic mapped to the kit's cells and timed
# ----------------------------------------------------------------------------

TIMING_DIR       := build/logic_timing
TIMING_LIBRARY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
TIMING_CORNERS   := slow:slow_1p08V_125C typ:typ_1p20V_25C fast:fast_1p32V_m40C
TIMING_MAPPED_AT := slow_1p08V_125C

# ABC aims at the 8 ns period less the 5 % derate.
TIMING_PERIOD_PS := 7600

.PHONY: logic-timing

# One netlist, mapped at the slow library where setup is hardest, is timed at
# every library, as the chip will hold one netlist at every corner.
logic-timing:
	@[ -n "$(RTL_SOURCES)" ] || { echo "logic-timing: no RTL sources" >&2; exit 1; }
	rm -rf $(TIMING_DIR)
	mkdir -p $(TIMING_DIR)
	TIMING_SOURCES="$(RTL_SOURCES)" TIMING_LIBERTY=$(TIMING_LIBRARY)_$(TIMING_MAPPED_AT).lib \
	    TIMING_OUT=$(TIMING_DIR) TIMING_PERIOD_PS=$(TIMING_PERIOD_PS) \
	    yosys -q -l $(TIMING_DIR)/yosys.log -c flow/logic_timing.tcl
	@for pair in $(TIMING_CORNERS); do \
	    corner=$${pair%%:*}; library=$${pair##*:}; \
	    echo "sta $$corner ($$library)"; \
	    TIMING_NETLIST=$(TIMING_DIR)/synth_ctrl.v TIMING_LIBERTY=$(TIMING_LIBRARY)_$$library.lib \
	        TIMING_SDC=flow/synth_ctrl.sdc TIMING_REPORTS=$(TIMING_DIR)/$$corner \
	        sta -no_init -no_splash -exit flow/sta.tcl > $(TIMING_DIR)/$$corner.log 2>&1 \
	        || { cat $(TIMING_DIR)/$$corner.log >&2; exit 1; }; \
	done
	tclsh flow/timing_report.tcl $(TIMING_DIR) $(foreach pair,$(TIMING_CORNERS),$(firstword $(subst :, ,$(pair))))

# The project's tests map and time the logic too. Negative slack does not
# fail them, because the flow rows judge it, but a tool or report that fails does.
test: logic-timing
