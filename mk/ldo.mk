# ----------------------------------------------------------------------------
# ldo.mk   regulators with bandgap and bias at each corner
# ----------------------------------------------------------------------------

LDO_CORNERS ?= typ slow fast

.PHONY: ldo

ldo:
	mkdir -p build/ldo
	tclsh benches/ldo.tcl $(LDO_CORNERS) | tee build/ldo/report.txt; exit $${PIPESTATUS[0]}
