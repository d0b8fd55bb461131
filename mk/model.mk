# The real-number model (model/, Icarus Verilog 13) and the logic bench.
#   make model         model/run.py: the scenarios around rtl/pll_ctrl at a parameter set (default the
#                      committed tt set; MODEL_PARAMS=FOLDER holding params.txt and tuning.csv for
#                      another) and the specification's figures of the model; with the DTC's table
#                      MODEL_DTC (default the provisional stand-in tests/cases/model_dtc_tt/dtc.csv;
#                      MODEL_DTC= for none) the spread-spectrum scenarios and figures too
#   make model-step    the model's reference phase step (STEP_PS=30) at N = 16 from preset codes
#   make logic         benches/logic.py: the self-checking logic bench around the model, its seeded
#                      scenario sweep (benches/logic/sweep_tb.sv), then the reset test; prints
#                      failures, sweep_failures and reset_unknowns
#   make noise-model   model/noise.py: the coldstart scenario (cold start and relock at N = 10 to 16) at
#                      MODEL_PARAMS with white noise on the held voltage at ph_cmp's decisions, at
#                      NOISE_SIGMAS_MV (mV rms) over NOISE_SEEDS; the worst times and the misses of the
#                      5 us and 1.5 us bounds a sigma (a study: no row reads it; docs/sweeps/noise-model.md)
#   make coldstart-plot  docs/plots/coldstart_tt.png (band code, vctrl and lock against time at tt);
#                      needs RUN="command, commit, date" naming the run, as `make plots` does
#   make ssc-plot      docs/plots/ssc_spectrum.png (the 800 MHz fundamental in a 120 kHz RBW with and
#                      without SSC) from a model run's SSC record at N = 16: SSC_PHASE=FILE (its
#                      ssc_n16_excess_phase.txt) and RUN="command, commit, date"

MODEL_PARAMS ?= tests/cases/model_params_tt
STEP_PS      ?= 30
MODEL_DTC    ?= tests/cases/model_dtc_tt/dtc.csv
NOISE_SIGMAS_MV ?= 0,5,10,20,50
NOISE_SEEDS  ?= 1,2,3,4,5,6,7,8
NOISE_JOBS   ?= 4

.PHONY: model model-step logic sweep-logic noise-model coldstart-plot ssc-plot

model: ## the model's scenarios around the logic at MODEL_PARAMS (default the committed tt set)
	@command -v iverilog >/dev/null || { echo "model: iverilog is not on PATH"; exit 1; }
	$(PYTHON) model/run.py --params $(MODEL_PARAMS)/params.txt --tuning $(MODEL_PARAMS)/tuning.csv --folder build/model \
	  $(if $(MODEL_DTC),--dtc $(MODEL_DTC))

model-step: ## the model's reference phase step at N = 16 (STEP_PS=30)
	$(PYTHON) model/run.py step --params $(MODEL_PARAMS)/params.txt --tuning $(MODEL_PARAMS)/tuning.csv \
	  --folder build/model --step-ps $(STEP_PS)

logic: ## the self-checking logic bench around the model, its seeded sweep, and the reset test
	$(PYTHON) benches/logic.py

sweep-logic: ## the logic bench with its seeded sweep over seeds 1 to 144 (the bench itself runs 1 to 48)
	LOGIC_SWEEP_CASES=144 $(PYTHON) benches/logic.py

noise-model: ## the model's cold start and relock with noise on the sampled phase (a study; MODEL_PARAMS, NOISE_SIGMAS_MV, NOISE_SEEDS)
	@command -v iverilog >/dev/null || { echo "noise-model: iverilog is not on PATH"; exit 1; }
	$(PYTHON) model/noise.py --params $(MODEL_PARAMS)/params.txt --tuning $(MODEL_PARAMS)/tuning.csv \
	  --folder build/noise-model --sigmas-mv $(NOISE_SIGMAS_MV) --noise-seeds $(NOISE_SEEDS) --jobs $(NOISE_JOBS)

coldstart-plot: deps ## docs/plots/coldstart_tt.png from the model's cold start at N = 16 (needs RUN=...)
	@[ -n "$(RUN)" ] || { echo "coldstart-plot: say which run makes it: make coldstart-plot RUN=\"command, commit, date\""; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) model/coldstart_plot.py --params $(MODEL_PARAMS)/params.txt --tuning $(MODEL_PARAMS)/tuning.csv \
	  --folder build/model/plot --out docs/plots/coldstart_tt.png --run "$(RUN)"

ssc-plot: deps ## docs/plots/ssc_spectrum.png from a model run's SSC record (needs SSC_PHASE=FILE and RUN=...)
	@[ -n "$(RUN)" ] && [ -n "$(SSC_PHASE)" ] || { echo "ssc-plot: make ssc-plot SSC_PHASE=FOLDER/ssc_n16_excess_phase.txt RUN=\"command, commit, date\""; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) docs/plots/ssc_spectrum_plot.py $(SSC_PHASE) "$(RUN)" docs/plots/ssc_spectrum.png
