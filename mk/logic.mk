# ----------------------------------------------------------------------------
# logic.mk   logic bench, its corner figures and the DR-8 sweep
# ----------------------------------------------------------------------------

LOGIC_JOBS    ?= 3
FIGURES_FROM  ?=
LOGIC_CORNERS := typ:1.20 slow:1.14 fast:1.26

.PHONY: logic logic-figures logic-sweep logic-relock

logic: rtl models
	signoff sim signoff/synth.toml logic --at jobs=$(LOGIC_JOBS)

# The bench has no corners, so it carries the fitted figures of each corner
# in tests/cases. They are taken from the model and pump benches, run here
# unless FIGURES_FROM names a finished run's spec folder.
logic-figures: rtl models
	@for pair in $(LOGIC_CORNERS); do \
	    corner=$${pair%%:*}; vdd=$${pair##*:}; \
	    if [ -n "$(FIGURES_FROM)" ]; then \
	        model=$(FIGURES_FROM)/model/$$corner/command.log; \
	        pump=$(FIGURES_FROM)/pump/$$corner/command.log; \
	    else \
	        signoff sim signoff/synth.toml model --corner $$corner || exit 1; \
	        signoff sim signoff/synth.toml pump --corner $$corner || exit 1; \
	        model=build/signoff/synth.sim.model/spec/model/$$corner/command.log; \
	        pump=build/signoff/synth.sim.pump/spec/pump/$$corner/command.log; \
	    fi; \
	    tclsh lib/logic_bench.tcl figures tests/cases/logic_figures_$$corner.txt $$corner $$vdd \
	        $$model $$pump || exit 1; \
	done

# Cold start of every word from alpha 0.600 to 0.824 in steps of 0.005 at
# slow and fast, each from its own start phase. Each corner's results go to
# build/logic_sweep/CORNER/results.txt, failures included.
logic-sweep: rtl models
	@mkdir -p build/logic_sweep
	@status=0; for corner in slow fast; do \
	    tclsh benches/logic.tcl sweep_all $$corner build/logic_sweep/$$corner $(LOGIC_JOBS) || status=1; \
	done; exit $$status

# The model bench's cold start and 1 % word steps at each corner, on the
# corner's figures file, printed and kept in build/logic_relock/CORNER.txt.
logic-relock: rtl models
	@mkdir -p build/logic_relock
	@status=0; for pair in $(LOGIC_CORNERS); do \
	    corner=$${pair%%:*}; \
	    tclsh benches/logic.tcl relock_all $$corner build/logic_relock/$$corner $(LOGIC_JOBS) \
	        > build/logic_relock/$$corner.txt || status=1; \
	    cat build/logic_relock/$$corner.txt; \
	done; exit $$status
