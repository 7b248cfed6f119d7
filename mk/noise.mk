# ----------------------------------------------------------------------------
# noise.mk   random jitter estimate and its phase noise plot
# ----------------------------------------------------------------------------

.PHONY: noise-plot

NOISE_RUN := build/signoff/synth.sim.model/spec/model/typ/noise
PYTHON    ?= $(or $(PYTHON_EXE),python3)

# Lane clock phase noise by source at the typical corner, from the model
# bench's noise budget and fitted loop.
noise-plot: plot-tools rtl models
	signoff sim signoff/synth.toml model --corner typ
	$(PYTHON) tools/noise_budget.py $(NOISE_RUN)/noise_sources.json \
		--table $(NOISE_RUN)/phase_noise.dat --plot doc/phase_noise.png \
		--title "Lane clock phase noise by source, typical, model bench on the schematic (estimate)"
