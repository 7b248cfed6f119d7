# ----------------------------------------------------------------------------
# ldo.mk   regulators with bandgap and bias at each corner
# ----------------------------------------------------------------------------

LDO_CORNERS ?= typ slow fast

ldo_empty :=
ldo_space := $(ldo_empty) $(ldo_empty)
LDO_REPORT = build/ldo/report_$(subst $(ldo_space),_,$(strip $(LDO_CORNERS))).txt

.PHONY: ldo

# The bench exits non-zero on an output outside its tolerance, a rejection
# below its limit in any band or a phase margin below 45 deg at any load.
ldo:
	mkdir -p build/ldo
	tclsh benches/ldo.tcl $(LDO_CORNERS) | tee $(LDO_REPORT); exit $${PIPESTATUS[0]}
