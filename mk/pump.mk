# ----------------------------------------------------------------------------
# pump.mk   pump mismatch sweep across the tuning window
# ----------------------------------------------------------------------------

PUMP_CORNERS ?= typ slow fast

.PHONY: pump-mismatch

pump-mismatch:
	mkdir -p build/pump_mismatch
	tclsh benches/pump_mismatch.tcl $(PUMP_CORNERS) \
		| tee build/pump_mismatch/report.txt; exit $${PIPESTATUS[0]}
