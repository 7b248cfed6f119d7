# ----------------------------------------------------------------------------
# dmd.mk   division and fb delay check of the dmd
# ----------------------------------------------------------------------------

DMD_CORNERS ?= typ slow fast
DMD_STEPS   ?= 200

.PHONY: dmd-check

dmd-check:
	tclsh tests/all.tcl -file dmd.test
	mkdir -p build/dmd_check
	tclsh benches/dmd_check.tcl corners "$(DMD_CORNERS)" steps $(DMD_STEPS) \
		| tee build/dmd_check/report.txt; exit $${PIPESTATUS[0]}
