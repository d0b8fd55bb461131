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
#                      benches are its own runs (benches share no results). model/sweep.py's
#                      --standby-us takes fewer standbys for a run by hand (one of 5 us: 96 cases,
#                      some 8 CPU-s each, against some 33 CPU-s for a case with 70 us of standby).
# A model bench that exits non-zero (a row of its own missed) still leaves its parameter set; the
# sweep uses it when it reads whole, and fails that corner's every case when it does not.

MODEL_SWEEP_DIR     := build/sweep-model
MODEL_SWEEP_CORNERS := tt ss_hot ff_cold
MODEL_SWEEP_JOBS    ?= 3

.PHONY: sweep-model sweep-model-dtc

sweep-model: cells ## the model's sweep of cold start, relock and invariants at every corner -> docs/sweeps/model.md
	@command -v iverilog >/dev/null || { echo "sweep-model: iverilog is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "sweep-model: signoff is not on PATH"; exit 1; }
	rm -rf $(foreach c,$(MODEL_SWEEP_CORNERS),$(MODEL_SWEEP_DIR)/bench-$(c) $(MODEL_SWEEP_DIR)/bench-$(c).rc) $(MODEL_SWEEP_DIR)/sim
	@mkdir -p $(MODEL_SWEEP_DIR)
	for c in $(MODEL_SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 -j 1 --out $(MODEL_SWEEP_DIR)/bench-$$c \
	    > $(MODEL_SWEEP_DIR)/bench-$$c.log 2>&1; echo $$? > $(MODEL_SWEEP_DIR)/bench-$$c.rc; \
	done
	@for c in $(MODEL_SWEEP_CORNERS); do echo "sweep-model: the model bench at $$c exited $$(cat $(MODEL_SWEEP_DIR)/bench-$$c.rc)"; done
	$(PYTHON) model/sweep.py --jobs $(MODEL_SWEEP_JOBS) --folder $(MODEL_SWEEP_DIR)/sim \
	  $(foreach c,$(MODEL_SWEEP_CORNERS),--set $(c)=$(MODEL_SWEEP_DIR)/bench-$(c)/spec/model/$(c) \
	    --source "$(c)=the block benches of \`signoff sim $(CONFIG) model --corner $(c) --samples 0 -j 1\` in this run" \
	    --bench-exit $(c)=$$(cat $(MODEL_SWEEP_DIR)/bench-$(c).rc))

MODEL_DTC_SWEEP_DIR := build/sweep-model-dtc

sweep-model-dtc: cells ## the model's sweep with the DTC in its reference path at every corner -> docs/sweeps/model-dtc.md
	@command -v iverilog >/dev/null || { echo "sweep-model-dtc: iverilog is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "sweep-model-dtc: signoff is not on PATH"; exit 1; }
	rm -rf $(foreach c,$(MODEL_SWEEP_CORNERS),$(MODEL_DTC_SWEEP_DIR)/bench-$(c) $(MODEL_DTC_SWEEP_DIR)/bench-$(c).rc) $(MODEL_DTC_SWEEP_DIR)/sim
	@mkdir -p $(MODEL_DTC_SWEEP_DIR)
	for c in $(MODEL_SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 -j 1 --out $(MODEL_DTC_SWEEP_DIR)/bench-$$c \
	    > $(MODEL_DTC_SWEEP_DIR)/bench-$$c.log 2>&1; echo $$? > $(MODEL_DTC_SWEEP_DIR)/bench-$$c.rc; \
	done
	@for c in $(MODEL_SWEEP_CORNERS); do echo "sweep-model-dtc: the model bench at $$c exited $$(cat $(MODEL_DTC_SWEEP_DIR)/bench-$$c.rc)"; done
	$(PYTHON) model/sweep.py --dtc --jobs $(MODEL_SWEEP_JOBS) --folder $(MODEL_DTC_SWEEP_DIR)/sim \
	  $(foreach c,$(MODEL_SWEEP_CORNERS),--set $(c)=$(MODEL_DTC_SWEEP_DIR)/bench-$(c)/spec/model/$(c) \
	    --source "$(c)=the block benches of \`signoff sim $(CONFIG) model --corner $(c) --samples 0 -j 1\` in this run" \
	    --bench-exit $(c)=$$(cat $(MODEL_DTC_SWEEP_DIR)/bench-$(c).rc))
