# The drawn blocks: one Magic Tcl script a block, layout/NAME.tcl, each drawing that block alone with
# the kit's own devices and explicit wires (the head of each script gives its floorplan and why).
#   make layout                       every script to build/layout/NAME.gds (built, never committed)
#   make layout-plots RUN="..."       docs/plots/layout_NAME.png from those GDS, naming the run
# Each script runs in build/layout, writes NAME.gds there and quits; its log is build/layout/NAME.log.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUT_GDS := $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUT_SCRIPTS))
LAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-plots

layout: $(LAYOUT_GDS) ## draw every block of layout/*.tcl with Magic to build/layout/NAME.gds

build/layout/%.gds: layout/%.tcl
	@command -v magic >/dev/null || { echo "layout: magic is not on PATH"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 \
	  || { tail -30 $*.log; echo "layout: magic stopped on $<"; exit 1; }
	@test -s $@ || { tail -30 build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1; }

layout-plots: layout ## docs/plots/layout_NAME.png of every drawn block; needs RUN=...
	@[ -n "$(RUN)" ] || { echo "layout-plots: say which run made the GDS: make layout-plots RUN=\"command, commit, date\""; exit 1; }
	@$(LAYOUT_PY) -c 'import matplotlib' 2>/dev/null || $(LAYOUT_PY) -m pip install --quiet matplotlib
	@for g in $(LAYOUT_GDS); do n=$$(basename $$g .gds); \
	  $(LAYOUT_PY) docs/plots/layout_png.py $$g docs/plots/layout_$$n.png "$(RUN)" || exit 1; done

# The netlists that the IP's benches simulate for the drawn blocks (signoff/coreclk.toml, `extracted`):
# Magic's flat extraction of each drawn block (signoff extract, capacitance only), with its parallel
# fingers and units merged into one device with m (measure/merge_parallel.py), so that a drawn unit
# array costs the benches no more device evaluations than its schematic.
DRAWN := $(patsubst layout/%.tcl,%,$(LAYOUT_SCRIPTS))

.PHONY: extracted
extracted: layout ## each drawn block extracted (build/extracted/NAME.spice) and merged (build/merged/NAME.spice)
	@mkdir -p build/merged
	@for c in $(DRAWN); do \
	  [ -f signoff/$$c.toml ] || { echo "extracted: no signoff/$$c.toml for the drawn block $$c"; exit 1; }; \
	  signoff extract signoff/$$c.toml $$c || { echo "extracted: signoff extract failed on $$c"; exit 1; }; \
	  test -s build/extracted/$$c.spice || { echo "extracted: no build/extracted/$$c.spice"; exit 1; }; \
	  $(PYTHON) -m measure.merge_parallel build/extracted/$$c.spice build/merged/$$c.spice || exit 1; \
	done
