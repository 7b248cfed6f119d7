# ----------------------------------------------------------------------------
# model.mk   fitted loop model at every corner
# ----------------------------------------------------------------------------

.PHONY: model-corners model-half-step

model-corners: rtl models
	@mkdir -p build/model_runs
	@for corner in typ slow fast; do \
	    signoff sim signoff/synth.toml model --corner $$corner | tee build/model_runs/$$corner.txt; \
	    status=$${PIPESTATUS[0]}; [ $$status -eq 0 ] || exit $$status; \
	    cp build/signoff/synth.sim.model/spec/model/$$corner/words.txt build/model_runs/$${corner}_words.txt || exit 1; \
	done

# The settling run again at half the loop's time step, to check its figures.
model-half-step: rtl models
	@mkdir -p build/model_runs
	signoff sim signoff/synth.toml model --corner typ --at loop_step_ps=5 \
		| tee build/model_runs/half_step.txt; exit $${PIPESTATUS[0]}
