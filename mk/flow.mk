# The logic pll_ctrl through the kit's stock OpenROAD flow (flow/run.sh; its settings flow/config.mk,
# its constraints flow/constraint.sdc). The sign-off runs it as the flow bench (benches/flow.py).
#   make flow                       the flow in build/flow (results, reports, logs, the GDS), then
#                                   the flow bench's figures read from its reports
#   make flow-plot RUN="..."        docs/plots/layout_pll_ctrl.png from build/flow's routed GDS,
#                                   naming the run that made it

FLOW_GDS := build/flow/results/sky130hd/pll_ctrl/base/6_final.gds

.PHONY: flow flow-plot

flow: ## the logic through the kit's stock OpenROAD flow (build/flow) and the flow bench's figures
	$(PYTHON) benches/flow.py

flow-plot: ## docs/plots/layout_pll_ctrl.png from the routed logic of the last make flow; needs RUN=...
	@[ -n "$(RUN)" ] || { echo "flow-plot: say which run made the GDS: make flow-plot RUN=\"command, commit, date\""; exit 1; }
	@[ -f $(FLOW_GDS) ] || { echo "flow-plot: no $(FLOW_GDS): run make flow first"; exit 1; }
	@$(LAYOUT_PY) -c 'import matplotlib' 2>/dev/null || $(LAYOUT_PY) -m pip install --quiet matplotlib
	$(LAYOUT_PY) docs/plots/layout_png.py $(FLOW_GDS) docs/plots/layout_pll_ctrl.png "$(RUN)" "routed by the stock flow"
