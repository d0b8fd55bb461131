# coreclk: build, benches and tests.  `make help` lists the targets.
# Override any ?= variable on the command line, e.g. `make loop CORNER=ss_hot`.

PYTHON   ?= python3
CORNER   ?= tt
CONFIG   ?= signoff/coreclk.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: set it to the folder that holds the kit's sky130A)
endif
ifeq ($(wildcard $(XSCHEMRC)),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A xschemrc: set PDK_ROOT to the kit's folder)
endif
ifeq ($(shell command -v xschem),)
$(error xschem is not on PATH)
endif
ifeq ($(shell command -v ngspice),)
$(error ngspice is not on PATH)
endif

LEAVES  := $(patsubst cells/%/,%,$(wildcard cells/*/))
NETLISTS := $(patsubst %,build/cells/%.spice,$(LEAVES))

.PHONY: help all deps cells test loop vco behavioural swaps signoff plots clean

help: ## list the targets
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

all: cells test ## netlist every leaf and run the tests

# The Python packages the project imports: NumPy (measurements), matplotlib (plots only).
deps: ## install NumPy if this Python lacks it
	@$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy

cells: $(NETLISTS) ## netlist every xschem leaf to build/cells/NAME.spice

# xschem wants a HOME with a .xschem folder; this build gives it one of its own.
.SECONDEXPANSION:
build/cells/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym | deps
	@mkdir -p build/cells build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	$(PYTHON) -m measure.netcheck $@ $*

test: deps ## the project's own tests (measurements and netlist checks)
	$(PYTHON) -m unittest discover -s tests -t . -v

behavioural: ## the loop on behavioural blocks at N = 16 (benches/behavioural/loop.sp)
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/behavioural/loop.sp > loop.log 2>&1 || (tail -20 loop.log; exit 1)
	$(PYTHON) -m measure.report_behavioural build/behavioural

swaps: cells ## the loop deck with its behavioural blocks swapped for transistors, a step at a time (record: docs/swaps.md)
	$(PYTHON) benches/behavioural/swap.py
	cp build/swap/results.md docs/swaps.md

vco: cells extracted ## the vco bench at one corner (CORNER=tt), on the drawn blocks' extracted netlists
	signoff sim $(CONFIG) vco --corner $(CORNER)

# The loop bench at one corner with no mismatch samples (--samples 0: the sign-off's ref_spur_mismatch
# row runs three more loops, which this target leaves to `make signoff` and make sweep-mismatch): the
# block decks, the band search and the model's phase step, the presets, then the phase step's pair of
# closed loops (held and stepped, side by side), and the agreement rows at that corner. signoff gives
# a bench's output only at its end, so this target follows the bench's own progress lines
# (progress.txt in its run folder, benches/loop.py stage) while it runs, then prints the whole.
# Expected time: the README gives it, from a measured run.
LOOPDIR = $(SIMDIR)/coreclk.sim.loop/spec/loop/$(CORNER)
loop: cells extracted ## the main job: the whole transistor loop locked at N = 16 with its phase step, one corner (CORNER=tt), no mismatch samples
	@mkdir -p $(SIMDIR); rm -f $(LOOPDIR)/progress.txt
	@echo "make loop: the loop bench at $(CORNER), N = 16, no mismatch samples; its progress as it runs:"
	@signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0 > $(SIMDIR)/loop-$(CORNER).txt 2>&1 & pid=$$!; \
	  seen=0; while kill -0 $$pid 2>/dev/null; do \
	    if [ -f $(LOOPDIR)/progress.txt ]; then \
	      n=$$(wc -l < $(LOOPDIR)/progress.txt); \
	      if [ $$n -gt $$seen ]; then sed -n "$$((seen + 1)),$${n}p" $(LOOPDIR)/progress.txt; seen=$$n; fi; \
	    fi; sleep 5; done; \
	  wait $$pid; status=$$?; \
	  [ -f $(LOOPDIR)/progress.txt ] && sed -n "$$((seen + 1)),\$$p" $(LOOPDIR)/progress.txt; \
	  cat $(SIMDIR)/loop-$(CORNER).txt; exit $$status

signoff: cells extracted ## every check of the sign-off, on every configuration in signoff/
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

SIMDIR := build/signoff
# RUN names the run in the plots' titles: the command, the commit and the date of that run. It has
# no default: the data folder records neither its commit nor its date. For example
#   make plots RUN="signoff sim signoff/coreclk.toml loop --corner tt, commit abc1234, 2026-12-19"
plots: deps ## the lock plot docs/plots/lock_tt.png from the last `make loop` at tt; needs RUN=... (the tuning curves: make vco-curves, vco-plot)
	@[ -n "$(RUN)" ] || { echo "plots: say which run made the data: make plots RUN=\"command, commit, date\""; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) docs/plots/make_plots.py $(SIMDIR)/coreclk.sim.loop/spec/loop/tt "$(RUN)"

clean: ## remove build/
	rm -rf build

# Targets of the logic, the model, the budget and the longer sweeps live in mk/*.mk, one file a part.
-include mk/*.mk
