# ----------------------------------------------------------------------------
# rail.mk   timing rail ripple and DTC delay per cycle
# ----------------------------------------------------------------------------

RAIL_CORNERS ?= typ slow fast
RAIL_STEPS   ?= 200

.PHONY: rail

rail:
	tclsh tests/all.tcl -file rail.test
	mkdir -p build/rail
	tclsh benches/rail.tcl corners "$(RAIL_CORNERS)" steps $(RAIL_STEPS) \
		directory build/rail/steps$(RAIL_STEPS) \
		| tee build/rail/report$(RAIL_STEPS).txt; exit $${PIPESTATUS[0]}
