# ----------------------------------------------------------------------------
# Makefile   build, tests and sign-off of the clock synthesiser
# ----------------------------------------------------------------------------

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all test check clean

all:

test:
	tclsh tests/all.tcl

clean:
	rm -rf build

include $(wildcard mk/*.mk)
