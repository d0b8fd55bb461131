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
