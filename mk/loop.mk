# ----------------------------------------------------------------------------
# loop.mk   behavioural loop runs and the DR-1 check
# ----------------------------------------------------------------------------

.PHONY: beh-loop dr1-check

beh-loop: rtl models
	tclsh benches/beh_loop.tcl -alpha 0.703

dr1-check: rtl models
	tclsh tests/dr1_check.tcl
