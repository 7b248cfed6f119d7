# ----------------------------------------------------------------------------
# loop.mk   behavioural loop runs and the DR-1 check
# ----------------------------------------------------------------------------

.PHONY: beh-loop dr1-check

beh-loop: rtl models
	tclsh benches/beh_loop.tcl -alpha 0.703

dr1-check: rtl models
	tclsh tests/dr1_check.tcl

# ---------------------------------------------------------------- long lock runs
# The whole transistor loop at typical run on to 1.25 us after the close, where
# it has settled, and the standard run again at half the time step. Each takes
# one to two CPU hours, so they run before a release and their results are
# recorded in the README.
.PHONY: lock-full lock-half-step

lock-full: rtl models
	@mkdir -p build/lock_runs
	signoff sim signoff/synth.toml lock --corner typ --at settle_ns=1250 \
		| tee build/lock_runs/full.txt; exit $${PIPESTATUS[0]}

lock-half-step: rtl models
	@mkdir -p build/lock_runs
	signoff sim signoff/synth.toml lock --corner typ --at step_ps=2.5 \
		| tee build/lock_runs/half_step.txt; exit $${PIPESTATUS[0]}
