# The model's longer sweep, outside CI (the specification: longer sweeps are make targets whose
# results are recorded, failures too).
#   make sweep-model   the model bench at tt, ss_hot and ff_cold (`signoff sim ... model`; one after the
#                      other, as each runs two Icarus runs of its own: their block benches write each
#                      corner's params.txt and tuning.csv, on the netlists that the sign-off
#                      simulates), then
#                      model/sweep.py: the model's cold start, relock after standby and invariants at
#                      tt, ss_hot and ff_cold, N = 10, 12, 14, 16,
#                      8 reference start phases and the standbys of model/sweep.py's STANDBY_US (0.5,
#                      5, 35 and 70 us: 384 Icarus runs, 3 at once, MODEL_SWEEP_JOBS; with standbys of
#                      0.5, 5 and 20 us, 288 runs took 27 minutes, after 15 for the two model benches,
#                      in the run of 2026-12-19 on commit ab13c13), judged against the specification's
#                      limits; it writes docs/sweeps/model.md (generated: commit it with
#                      model/sweep.py) and exits non-zero when any case failed. Runs in
#                      build/sweep-model.
#   make sweep-model-dtc  the same cases with the DTC in the model's reference path at its
#                      integer-mode code, as the core has it (model/sweep.py --dtc: each corner's
#                      dtc.csv from its model bench), in build/sweep-model-dtc; it writes
#                      docs/sweeps/model-dtc.md (generated: commit it with model/sweep.py). Its model
#                      benches are its own runs (benches share no results). A case with 70 us of
#                      standby took some 33 CPU-s with the DTC, one of 5 us some 8 (by hand).
# A model bench that exits non-zero (a row of its own missed) still leaves its parameter set; the
# sweep uses it when it reads whole, and fails that corner's every case when it does not.

MODEL_SWEEP_DIR     := build/sweep-model
MODEL_DTC_SWEEP_DIR := build/sweep-model-dtc
MODEL_SWEEP_CORNERS := tt ss_hot ff_cold
MODEL_SWEEP_JOBS    ?= 3

.PHONY: sweep-model sweep-model-dtc

# the recipe of both sweeps: $(1) the target's name, $(2) its folder, $(3) model/sweep.py's own options
define model_sweep
	@command -v iverilog >/dev/null || { echo "$(1): iverilog is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "$(1): signoff is not on PATH"; exit 1; }
	rm -rf $(foreach c,$(MODEL_SWEEP_CORNERS),$(2)/bench-$(c) $(2)/bench-$(c).rc) $(2)/sim
	@mkdir -p $(2)
	for c in $(MODEL_SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 -j 1 --out $(2)/bench-$$c \
	    > $(2)/bench-$$c.log 2>&1; echo $$? > $(2)/bench-$$c.rc; \
	done
	@for c in $(MODEL_SWEEP_CORNERS); do echo "$(1): the model bench at $$c exited $$(cat $(2)/bench-$$c.rc)"; done
	$(PYTHON) model/sweep.py $(3) --jobs $(MODEL_SWEEP_JOBS) --folder $(2)/sim \
	  $(foreach c,$(MODEL_SWEEP_CORNERS),--set $(c)=$(2)/bench-$(c)/spec/model/$(c) \
	    --source "$(c)=the block benches of \`signoff sim $(CONFIG) model --corner $(c) --samples 0 -j 1\` in this run" \
	    --bench-exit $(c)=$$(cat $(2)/bench-$(c).rc))
endef

sweep-model: cells ## the model's sweep of cold start, relock and invariants at every corner -> docs/sweeps/model.md
	$(call model_sweep,sweep-model,$(MODEL_SWEEP_DIR),)

sweep-model-dtc: cells ## the model's sweep with the DTC in its reference path at every corner -> docs/sweeps/model-dtc.md
	$(call model_sweep,sweep-model-dtc,$(MODEL_DTC_SWEEP_DIR),--dtc)
