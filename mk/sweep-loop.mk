# The longer sweeps of the loop, which CI leaves out (the specification: CI aims at 30 minutes;
# longer sweeps are make targets whose results are recorded, failures too). Each target runs its
# benches through `signoff sim`, then benches/sweep_tables.py writes its table from the runs' own
# logs (every case a row: its figures against the specification's limits, or its error, or "not
# run" and why). Each run goes through sim/runner.py, as every bench does: one ngspice thread a
# run, at most three runs of one bench at once; nothing is kept between runs.
#   make sweep-n          the whole transistor loop (the loop bench) locked at the typical corner at
#                         N = 10, 12, 14 and 16 (the ring at 500, 600, 700 and 800 MHz), each from the
#                         band that the logic's search picks in the model at that N, with the reference
#                         phase step and the model's step at every N; the four runs side by side, one
#                         `signoff sim` each with CORECLK_LOOP_N set (the sign-off never sets it: 16)
#                         -> build/sweep-n/nN, docs/sweeps/n.md
#   make sweep-mismatch   SWEEP_SAMPLES (30) fixed-seed mismatch samples at the typical corner (seeds 1
#                         to 30, signoff's draw with --seed 0): the vco bench's band overlap, f_min and
#                         f_max, then the loop bench locked at each sample (freq_err_ppm, phase_pp_ps,
#                         spur_dbc, each from its own runs: the block benches, the band search, the
#                         detector run on the core's deck and the closed loop at the sample; no step;
#                         spur_dbc only where the lock window meets the lock rows' bars, 50 ppm and
#                         10 ps, else a note why) -> build/sweep-mismatch/vco,
#                         build/sweep-mismatch/loop,
#                         docs/sweeps/mismatch.md
#   make sweep-mismatch-vco  the vco part of sweep-mismatch alone (SWEEP_SAMPLES samples, each sample's
#                         worst adjacent pair) -> build/sweep-mismatch/vco, docs/sweeps/mismatch-vco.md
#   make sweep-tables     both tables again from the runs already in build/ (no simulation)
# A target fails when any case failed, was not measured or did not run; its table is written first.

SWEEP_N_DIR := build/sweep-n
SWEEP_MISMATCH_DIR := build/sweep-mismatch
SWEEP_SAMPLES ?= 30
SWEEP_JOBS ?= 8
# the commit the runs are made on, taken when a target's recipe starts (its tables name it)
SWEEP_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no), with uncommitted changes in the working tree)

.PHONY: sweep-n sweep-mismatch sweep-mismatch-vco sweep-tables

sweep-n: cells extracted ## the loop locked at tt at N = 10, 12, 14, 16 (four runs at once) -> docs/sweeps/n.md
	@rm -rf $(SWEEP_N_DIR) && mkdir -p $(SWEEP_N_DIR)
	@for n in 10 12 14 16; do \
	  echo "CORECLK_LOOP_N=$$n signoff sim $(CONFIG) loop --corner tt --samples 0 -j 1 --out $(SWEEP_N_DIR)/n$$n"; \
	  CORECLK_LOOP_N=$$n signoff sim $(CONFIG) loop --corner tt --samples 0 -j 1 --out $(SWEEP_N_DIR)/n$$n \
	    > $(SWEEP_N_DIR)/n$$n.signoff.log 2>&1 & \
	done; wait
	$(PYTHON) benches/sweep_tables.py n $(SWEEP_N_DIR) docs/sweeps/n.md --commit "$(SWEEP_COMMIT)"

sweep-mismatch: cells extracted ## SWEEP_SAMPLES (30) mismatch samples at tt: vco overlap, then the locked loop -> docs/sweeps/mismatch.md
	@rm -rf $(SWEEP_MISMATCH_DIR) && mkdir -p $(SWEEP_MISMATCH_DIR)
	-signoff sim $(CONFIG) vco --corner tt --samples $(SWEEP_SAMPLES) -j $(SWEEP_JOBS) --out $(SWEEP_MISMATCH_DIR)/vco \
	  > $(SWEEP_MISMATCH_DIR)/vco.signoff.log 2>&1
	-signoff sim $(CONFIG) loop --corner tt --samples $(SWEEP_SAMPLES) -j $(SWEEP_JOBS) --out $(SWEEP_MISMATCH_DIR)/loop \
	  > $(SWEEP_MISMATCH_DIR)/loop.signoff.log 2>&1
	$(PYTHON) benches/sweep_tables.py mismatch $(SWEEP_MISMATCH_DIR) docs/sweeps/mismatch.md --samples $(SWEEP_SAMPLES) --jobs $(SWEEP_JOBS) \
	  --commit "$(SWEEP_COMMIT)"

sweep-mismatch-vco: cells extracted ## SWEEP_SAMPLES (30) mismatch samples at tt, the vco bench alone -> docs/sweeps/mismatch-vco.md
	@rm -rf $(SWEEP_MISMATCH_DIR)/vco && mkdir -p $(SWEEP_MISMATCH_DIR)
	-signoff sim $(CONFIG) vco --corner tt --samples $(SWEEP_SAMPLES) -j $(SWEEP_JOBS) --out $(SWEEP_MISMATCH_DIR)/vco \
	  > $(SWEEP_MISMATCH_DIR)/vco.signoff.log 2>&1
	$(PYTHON) benches/sweep_tables.py mismatch-vco $(SWEEP_MISMATCH_DIR) docs/sweeps/mismatch-vco.md --samples $(SWEEP_SAMPLES) \
	  --jobs $(SWEEP_JOBS) --commit "$(SWEEP_COMMIT)"

sweep-tables: ## docs/sweeps/n.md and mismatch.md again from the runs in build/sweep-n and build/sweep-mismatch
	-$(PYTHON) benches/sweep_tables.py n $(SWEEP_N_DIR) docs/sweeps/n.md
	$(PYTHON) benches/sweep_tables.py mismatch $(SWEEP_MISMATCH_DIR) docs/sweeps/mismatch.md --samples $(SWEEP_SAMPLES) --jobs $(SWEEP_JOBS)
