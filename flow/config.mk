# The logic pll_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# Read by the flow's own Makefile as its DESIGN_CONFIG (flow/run.sh gives CORECLK_ROOT, the
# project's root). Every setting below is the stock flow's own variable; nothing of the flow is copied.

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

# The same sources that the logic bench and make rtl read; SystemVerilog through Yosys's built-in
# read_slang.
export VERILOG_FILES      = $(sort $(wildcard $(CORECLK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CORECLK_ROOT)/flow/constraint.sdc
# The SDC again for the step after the clock tree (flow/post_cts.tcl), where SDC_FILE is unset.
export CORECLK_SDC        = $(CORECLK_ROOT)/flow/constraint.sdc

# Timing at the kit's slow and fast corners at once: the stock flow repairs every corner that it is
# given, and one corner only if given none. Slow: the kit's hottest Liberty at the lowest supply
# (ss, 100 C, 1.60 V; the kit has no slower hd view at 100 C and no view at 125 C); fast: ff, -40 C,
# 1.95 V, the kit's fastest (hold).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair with margins, so that what the flow leaves is not at the edge: 0.1 ns of hold and of setup.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The clock tree: the flow's own repair after the tree is skipped and done again in
# flow/post_cts.tcl with the tree marked built and the SDC read anew, so that port budgets follow
# the tree's latency (the sign-off tool's notes on a stock flow).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CORECLK_ROOT)/flow/post_cts.tcl

# A small block (a few hundred cells): a square core at 40 % utilisation, the platform's density.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# After the final report: the worst setup and hold slack at each corner on its own
# (REPORTS_DIR/6_corners.rpt, read by the flow bench).
export POST_FINAL_REPORT_TCL = $(CORECLK_ROOT)/flow/corners.tcl
