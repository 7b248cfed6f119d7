# ----------------------------------------------------------------------------
# models.mk   Verilog-A behavioural models compiled to OSDI
# ----------------------------------------------------------------------------

VERILOG_A := $(wildcard models/*.va)
OSDI      := $(patsubst models/%.va,build/osdi/%.osdi,$(VERILOG_A))

.PHONY: models

models: $(OSDI)

# A generic target CPU keeps the libraries free of host-specific code.
build/osdi/%.osdi: models/%.va
	mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<
