# ----------------------------------------------------------------------------
# ilfd.mk   divider band map fit over the three corners
# ----------------------------------------------------------------------------

.PHONY: ilfd-map

ilfd-map:
	@mkdir -p build/ilfd_map
	for corner in typ slow fast; do \
	    tclsh benches/ilfd.tcl map $$corner > build/ilfd_map/$$corner.txt || exit 1; \
	done
	tclsh benches/ilfd.tcl fit | tee build/ilfd_map/report.txt; exit $${PIPESTATUS[0]}
