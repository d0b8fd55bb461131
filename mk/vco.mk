# The ring's tuning curves (R2): every band code at VCO_POINTS levels evenly across [VL, VH], and
# the dummy-LSB steps at VL and VH, at one corner, with the vco bench's circuit and loads.
#   make vco-curves [CORNER=tt] [VCO_TEMP=27] [VCO_POINTS=7]   runs them at one temperature,
#                                                writes build/vco_curves/tuning.csv
#   make vco-curves-schematic [...]            the same on the schematics (signoff sim --schematic),
#                                                writes build/vco_curves_sch/tuning.csv
#   make vco-plot RUN="command, commit, date"     draws docs/plots/vco_tt.png from the two files, the
#                                                extracted ring beside the schematic's
# The runs go through `signoff sim` (which gives the corner's models and the netlists) at one
# temperature (27 C unless VCO_TEMP says), with their logs under build/vco_curves/signoff; the
# vco bench sees VCO_CURVES and runs tuning() in place of its figures. One ngspice run at a time.

VCO_POINTS ?= 7
VCO_TEMP ?= 27
VCO_CURVES := build/vco_curves
VCO_CURVES_SCH := build/vco_curves_sch

.PHONY: vco-curves vco-curves-schematic vco-plot

vco-curves: cells extracted ## tuning curves of every band at one corner (CORNER=tt) -> build/vco_curves/tuning.csv
	@mkdir -p $(VCO_CURVES)
	VCO_CURVES=$(CURDIR)/$(VCO_CURVES) VCO_CURVE_POINTS=$(VCO_POINTS) \
	  signoff sim $(CONFIG) vco --corner $(CORNER) --at temp=$(VCO_TEMP) --samples 0 -j 1 --out $(VCO_CURVES)/signoff
	@test -s $(VCO_CURVES)/tuning.csv || { echo "vco-curves: no $(VCO_CURVES)/tuning.csv was written"; exit 1; }

vco-curves-schematic: cells ## the same tuning curves on the schematics -> build/vco_curves_sch/tuning.csv
	@mkdir -p $(VCO_CURVES_SCH)
	VCO_CURVES=$(CURDIR)/$(VCO_CURVES_SCH) VCO_CURVE_POINTS=$(VCO_POINTS) \
	  signoff sim $(CONFIG) vco --corner $(CORNER) --at temp=$(VCO_TEMP) --samples 0 -j 1 --schematic --out $(VCO_CURVES_SCH)/signoff
	@test -s $(VCO_CURVES_SCH)/tuning.csv || { echo "vco-curves-schematic: no $(VCO_CURVES_SCH)/tuning.csv was written"; exit 1; }

vco-plot: deps ## docs/plots/vco_tt.png from the extracted and the schematic tuning curves; needs RUN=...
	@[ -n "$(RUN)" ] || { echo "vco-plot: say which run made the data: make vco-plot RUN=\"command, commit, date\""; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) docs/plots/make_plots.py --vco $(VCO_CURVES)/tuning.csv $(VCO_CURVES_SCH)/tuning.csv "$(RUN)"
