# ----------------------------------------------------------------------------
# Makefile   build, tests and sign-off of the clock synthesiser
# ----------------------------------------------------------------------------

SHELL := /bin/bash
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check lock clean

all: rtl models

# ---------------------------------------------------------------- tests
test: rtl models
	tclsh tests/all.tcl
	$(MAKE) rtl-test

# The whole sign-off of every configuration, after the project's own tests.
# The pending list and each bench's CPU time are printed after each run.
check: test
	@[ -n "$(CONFIGS)" ] || { echo "check: no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config; status=$$?; \
	    echo "---- pending list"; cat signoff/pending; \
	    echo "---- CPU time of each bench ($$name)"; \
	    tclsh tools/cpu_times.tcl build/signoff/$$name || echo "(CPU times incomplete)"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ---------------------------------------------------------------- main job
# The whole transistor loop settling at the typical corner, with its plot.
# The plot's tools are checked before the 30-minute run starts. A missed
# row still gets its plot, and the target then fails with the run.
lock: plot-tools rtl models
	@signoff sim signoff/synth.toml lock --corner typ; status=$$?; \
	tclsh tools/lock_plot.tcl build/signoff/synth.sim.lock/spec/lock/typ doc/lock_transient.png || exit 1; \
	exit $$status

clean:
	rm -rf build

include $(wildcard mk/*.mk)
