# The ring's tuning curves (R2): every band code at VCO_POINTS levels evenly across [VL, VH], and
# the dummy-LSB steps at VL and VH, at one corner, with the vco bench's circuit and loads, by the
# bench's table (an operating point a row, f(vsn) fitted to transients, checked against four more).
#   make vco-curves [CORNER=tt] [VCO_TEMP=27] [VCO_POINTS=7]   runs them at one temperature,
#                                                writes build/vco_curves/tuning.csv
#   make vco-curves-schematic [...]            the same on the schematics (signoff sim --schematic),
#                                                writes build/vco_curves_sch/tuning.csv
#   make vco-plot RUN="command, commit, date"     draws docs/plots/vco_tt.png from the two files, the
#                                                extracted ring beside the schematic's
# The runs go through `signoff sim` (which gives the corner's models and the netlists) at one
# temperature (27 C unless VCO_TEMP says), with their logs under build/vco_curves/signoff; the
# vco bench sees VCO_CURVES and writes the table at those levels in place of its figures.
#
# The ring's figures for the datasheet that no row judges (R6 and the lock point):
#   make vco-extras [CORNER=tt]                the vco bench's table, then the ring's gain at the 800
#                                                MHz lock point, its supply sensitivity there and the
#                                                dividers' margin above the ring's top frequency, at
#                                                the corner's temperatures (its rows' -40 and 125 C),
#                                                logs under build/vco_extras/CORNER; the record of the
#                                                run is docs/sweeps/vco-extras.md
# One bench process at a time (-j 1); each runs at most three ngspice runs at once.

VCO_POINTS ?= 7
VCO_TEMP ?= 27
VCO_CURVES := build/vco_curves
VCO_CURVES_SCH := build/vco_curves_sch
VCO_EXTRAS := build/vco_extras

.PHONY: vco-curves vco-curves-schematic vco-plot vco-extras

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

vco-extras: cells extracted ## the ring's gain, supply sensitivity and dividers' margin at one corner (CORNER=tt) -> build/vco_extras/CORNER.log
	@mkdir -p $(VCO_EXTRAS)
	VCO_EXTRAS=1 signoff sim $(CONFIG) vco --corner $(CORNER) --samples 0 -j 1 --out $(VCO_EXTRAS)/$(CORNER) \
	  > $(VCO_EXTRAS)/$(CORNER).log 2>&1; status=$$?; cat $(VCO_EXTRAS)/$(CORNER).log; exit $$status
