# ----------------------------------------------------------------------------
# ilfd.mk   divider band map fit at the typical corner
# ----------------------------------------------------------------------------

.PHONY: ilfd-map

ilfd-map:
	@mkdir -p build/ilfd_map
	tclsh benches/ilfd.tcl map | tee build/ilfd_map/report.txt; exit $${PIPESTATUS[0]}
