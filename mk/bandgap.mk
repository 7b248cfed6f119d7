# ----------------------------------------------------------------------------
# bandgap.mk   bandgap start-up from zero supply at each corner
# ----------------------------------------------------------------------------

BANDGAP_CORNERS ?= typ slow fast slowcold fasthot

.PHONY: bandgap

# The bench exits non-zero when a corner does not start, settles outside
# 0.600 V +-2 % or keeps its injector on.
bandgap:
	mkdir -p build/bandgap
	tclsh benches/bandgap.tcl $(BANDGAP_CORNERS) | tee build/bandgap/report.txt; exit $${PIPESTATUS[0]}
