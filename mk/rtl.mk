# The logic pll_ctrl (rtl/): synthesis, the reset test and the directed bench.
#   make rtl         Yosys (read_slang, built in) reads rtl/*.sv, synthesises to sky130_fd_sc_hd
#                    (tt_025C_1v80 Liberty, abc -liberty), writes build/rtl/pll_ctrl.synth.v and
#                    build/rtl/pll_ctrl.cells.txt (the cell count), and fails on any warning that
#                    is not listed below as harmless, on a latch, or on a register with no reset.
#   make reset-test  Icarus (iverilog -g2012) runs benches/logic/reset_tb.sv on the RTL from an
#                    all-unknown start and prints "reset_unknowns = N"; it fails if it cannot
#                    compile, run or print that line.
#   make ctrl-test   Icarus runs benches/logic/ctrl_tb.sv, a directed bench of the logic around a
#                    crude behavioural loop, and fails on any failed check.

RTL_SRC   := $(sort $(wildcard rtl/*.sv))
RTL_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_BUILD := build/rtl

# The low-power isolation cells (lpflow_*) are kept out of the mapping: they belong to power-gated
# designs, and the stock flow does not place them.
# Warnings that are harmless, each with its reason (an extended regular expression each):
#  - ABC reports the Liberty's multi-output cells (full and half adders), which it does not map to:
#    a note about the library, not about the design.
#  - ABC advises fraig on a purely combinational network: advice on its own run, not a problem.
RTL_HARMLESS := ABC: Warning: Detected [0-9]+ multi-output cells|ABC: Warning: The network is combinational

.PHONY: rtl reset-test ctrl-test

rtl: $(RTL_SRC) ## synthesise pll_ctrl to sky130_fd_sc_hd (build/rtl/pll_ctrl.synth.v), fail on warnings
	@[ -f "$(RTL_LIB)" ] || { echo "rtl: no Liberty $(RTL_LIB)"; exit 1; }
	@command -v yosys >/dev/null || { echo "rtl: yosys is not on PATH"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	@printf '%s\n' \
	  'read_liberty -lib $(RTL_LIB)' \
	  'read_slang $(RTL_SRC) --top pll_ctrl' \
	  'hierarchy -check -top pll_ctrl' \
	  'synth -top pll_ctrl -flatten' \
	  'dfflibmap -liberty $(RTL_LIB) -dont_use sky130_fd_sc_hd__lpflow_*' \
	  'abc -liberty $(RTL_LIB) -dont_use sky130_fd_sc_hd__lpflow_*' \
	  'opt_clean' \
	  'check -assert' \
	  'tee -o $(RTL_BUILD)/pll_ctrl.stat.txt stat -liberty $(RTL_LIB)' \
	  'write_verilog -noattr $(RTL_BUILD)/pll_ctrl.synth.v' > $(RTL_BUILD)/synth.ys
	TMPDIR=/tmp TERM=dumb yosys -q -l $(RTL_BUILD)/yosys.log -s $(RTL_BUILD)/synth.ys > /dev/null
	@if grep -i 'warning' $(RTL_BUILD)/yosys.log | grep -v -i 'Build succeeded: 0 errors, 0 warnings' \
	    | grep -v -E '$(RTL_HARMLESS)' > $(RTL_BUILD)/warnings.txt; then \
	  echo "rtl: warnings not listed as harmless:"; cat $(RTL_BUILD)/warnings.txt; exit 1; fi
	@if grep -E 'sky130_fd_sc_hd__(dl[a-z0-9_]*|lpflow_inputisolatch[a-z0-9_]*) ' $(RTL_BUILD)/pll_ctrl.synth.v; then \
	  echo "rtl: the netlist holds a latch"; exit 1; fi
	@if grep -E 'sky130_fd_sc_hd__e?dfxtp_[0-9]+ ' $(RTL_BUILD)/pll_ctrl.synth.v; then \
	  echo "rtl: a register with no reset"; exit 1; fi
	@n=$$(grep -E '^ +[0-9]+ .*cells$$' $(RTL_BUILD)/pll_ctrl.stat.txt | tail -1 | awk '{print $$1}'); \
	  [ -n "$$n" ] || { echo "rtl: no cell count in $(RTL_BUILD)/pll_ctrl.stat.txt"; exit 1; }; \
	  echo "cells = $$n" | tee $(RTL_BUILD)/pll_ctrl.cells.txt
	@grep -i -E 'chip area' $(RTL_BUILD)/pll_ctrl.stat.txt | tail -1

reset-test: $(RTL_SRC) benches/logic/reset_tb.sv ## Icarus reset test from an all-unknown start: prints reset_unknowns = N
	@command -v iverilog >/dev/null || { echo "reset-test: iverilog is not on PATH"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/reset_tb.vvp benches/logic/reset_tb.sv $(RTL_SRC)
	vvp -n $(RTL_BUILD)/reset_tb.vvp > $(RTL_BUILD)/reset_tb.log 2>&1; rc=$$?; cat $(RTL_BUILD)/reset_tb.log; \
	  [ $$rc -eq 0 ] || { echo "reset-test: vvp exited $$rc"; exit 1; }; \
	  grep -q -E '^reset_unknowns = [0-9]+$$' $(RTL_BUILD)/reset_tb.log || { echo "reset-test: no reset_unknowns line"; exit 1; }

ctrl-test: $(RTL_SRC) benches/logic/ctrl_tb.sv ## directed bench of the logic around a crude behavioural loop
	@command -v iverilog >/dev/null || { echo "ctrl-test: iverilog is not on PATH"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/ctrl_tb.vvp benches/logic/ctrl_tb.sv $(RTL_SRC)
	vvp -n $(RTL_BUILD)/ctrl_tb.vvp > $(RTL_BUILD)/ctrl_tb.log 2>&1; rc=$$?; cat $(RTL_BUILD)/ctrl_tb.log; \
	  [ $$rc -eq 0 ] || { echo "ctrl-test: vvp exited $$rc"; exit 1; }; \
	  grep -q -E '^ctrl_failures = 0$$' $(RTL_BUILD)/ctrl_tb.log || { echo "ctrl-test: failures (or no ctrl_failures line)"; exit 1; }
