# The noise budget and its plot (model/budget.py, docs/plots/phase_noise_plot.py).
# The budget needs a corner's parameter folder (params.txt, tuning.csv: BUDGET_DIR) and the corner's
# models and leaf netlists, which signoff gives a bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); the
# model bench runs it so. `make phase-noise` runs it at tt on the folder BUDGET_DIR, with the header
# and netlist of a vco bench run at tt (made first if missing), and plots the result.

BUDGET_DIR ?= tests/cases/loop_provisional/tt
PN_RUN     := build/phase-noise
PN_VCO     := build/phase-noise-vco

.PHONY: phase-noise loop-eq

loop-eq: deps ## the loop's equations on BUDGET_DIR: bandwidth and margin over N
	$(PYTHON) model/loop.py $(BUDGET_DIR)

phase-noise: cells extracted deps ## the budget at tt on BUDGET_DIR and its plot docs/plots/phase_noise_tt.png; needs RUN=...
	@[ -n "$(RUN)" ] || { echo "phase-noise: say which run this is: make phase-noise RUN=\"command, commit, date\""; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@[ -f $(PN_VCO)/spec/vco/tt_temp_27.0/header.spice ] || \
	  signoff sim $(CONFIG) vco --corner tt -j 1 --samples 0 --at temp=27 --out $(PN_VCO)
	rm -rf $(PN_RUN) && mkdir -p $(PN_RUN) && cp $(BUDGET_DIR)/params.txt $(BUDGET_DIR)/tuning.csv $(PN_RUN)/
	SIGNOFF_HEADER=$(CURDIR)/$(PN_VCO)/spec/vco/tt_temp_27.0/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(PN_VCO)/spec/vco/tt_temp_27.0/cells.spice \
	  $(PYTHON) model/budget.py $(PN_RUN) > $(PN_RUN)/budget.out || { cat $(PN_RUN)/budget.out; exit 1; }
	cat $(PN_RUN)/budget.out
	$(PYTHON) docs/plots/phase_noise_plot.py $(PN_RUN) "$(RUN)"
