# The whole transistor core with the real logic acting during the run (the loop_logic bench,
# benches/loop_logic.py, in its own configuration benches/loop_logic.toml; no row reads it): pll_ctrl
# (rtl/*.sv, read at the run) co-simulated in ngspice through d_cosim with Icarus, on the corner's models and the netlists that the sign-off
# simulates (the drawn blocks extracted), through `signoff sim`.
#   make loop-logic                 at ss_hot (CORNER=tt or ff_cold for another corner): the block
#                                   decks and the model's band search give the band, the logic's top
#                                   writes it as its band override in S_BIAS, and the logic runs the
#                                   helper, the hand-over, the fight rule and lock on the transistors,
#                                   until lock has been high 16 reference periods and 20 more, or
#                                   PERIODS (250) reference periods after pgood
#   make loop-logic BAND=17 DLSB=0  the same from that band, with no block decks or model run
#   make loop-logic FROM=cold       the logic's whole start with its band search (PERIODS 400 unless
#                                   given; some 8 us of the whole core, several hours)
#   make loop-logic PERIODS=7       a short run (7 reference periods after pgood: the smoke test)
# Expected time at ss_hot from the band: block decks some 10 minutes, then the co-simulation at some
# 24 ms of one core a time point (25 ps steps): an hour or two. The run's folder is
# build/loop-logic/CORNER (its deck, logs and waveforms in spec/loop_logic/CORNER), signoff's output
# build/loop-logic/CORNER.txt; the target follows the bench's progress lines and the logic's own lines
# while it runs, then prints the bench's output.

# the bench's own configuration (it includes signoff/coreclk.toml; outside signoff/, so CI does not run it)
LOOP_LOGIC_CONFIG = benches/loop_logic.toml
LOOP_LOGIC_OUT = build/loop-logic/$(LOOP_LOGIC_CORNER)
LOOP_LOGIC_RUN = $(LOOP_LOGIC_OUT)/spec/loop_logic/$(LOOP_LOGIC_CORNER)
# this target's corner: ss_hot unless CORNER is given on the command line or in the environment
LOOP_LOGIC_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss_hot)
FROM ?= band
PERIODS ?=
BAND ?=
DLSB ?=

.PHONY: loop-logic

loop-logic: cells extracted ## the whole transistor core with the real logic in the run (d_cosim, Icarus), CORNER=ss_hot; FROM=cold, BAND=, PERIODS=
	@command -v iverilog >/dev/null || { echo "loop-logic: iverilog is not on PATH"; exit 1; }
	@rm -rf $(LOOP_LOGIC_OUT) $(LOOP_LOGIC_OUT).txt && mkdir -p $(dir $(LOOP_LOGIC_OUT))
	@echo "make loop-logic: the loop_logic bench at $(LOOP_LOGIC_CORNER), from $(FROM)$(if $(BAND), band $(BAND) dlsb $(or $(DLSB),0))$(if $(PERIODS), bound $(PERIODS) periods); its progress as it runs:"
	@LOOP_LOGIC_FROM=$(FROM) LOOP_LOGIC_PERIODS=$(PERIODS) LOOP_LOGIC_BAND=$(BAND) LOOP_LOGIC_DLSB=$(DLSB) \
	  signoff sim $(LOOP_LOGIC_CONFIG) loop_logic --corner $(LOOP_LOGIC_CORNER) --samples 0 -j 1 --out $(LOOP_LOGIC_OUT) \
	  > $(LOOP_LOGIC_OUT).txt 2>&1 & pid=$$!; \
	  seen=0; lines=0; while kill -0 $$pid 2>/dev/null; do \
	    if [ -f $(LOOP_LOGIC_RUN)/progress.txt ]; then \
	      n=$$(wc -l < $(LOOP_LOGIC_RUN)/progress.txt); \
	      if [ $$n -gt $$seen ]; then sed -n "$$((seen + 1)),$${n}p" $(LOOP_LOGIC_RUN)/progress.txt; seen=$$n; fi; \
	    fi; \
	    if [ -f $(LOOP_LOGIC_RUN)/loop_logic.log ]; then \
	      n=$$(grep -c '^loop_logic_top:' $(LOOP_LOGIC_RUN)/loop_logic.log); \
	      if [ $$n -gt $$lines ]; then grep '^loop_logic_top:' $(LOOP_LOGIC_RUN)/loop_logic.log | sed -n "$$((lines + 1)),$${n}p"; lines=$$n; fi; \
	    fi; sleep 10; done; \
	  wait $$pid; status=$$?; \
	  [ -f $(LOOP_LOGIC_RUN)/progress.txt ] && sed -n "$$((seen + 1)),\$$p" $(LOOP_LOGIC_RUN)/progress.txt; \
	  cat $(LOOP_LOGIC_OUT).txt; exit $$status
