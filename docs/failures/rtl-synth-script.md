# make rtl: a check that saw no drivers, and low-power cells in the netlist

Seen: the first `make rtl` failed in `check -assert` with 27 problems ("Wire pll_ctrl.\lock is used
but has no driver", and one for every output). Once that passed, the netlist held seven
`sky130_fd_sc_hd__lpflow_inputiso1p_1` cells.

Cause: after `abc -liberty` the netlist is made of Liberty cells that Yosys knew only as black
boxes with no port directions, so `check` saw no driver on any net they drive. abc picked the
isolation cells of the library's low-power set as plain AND gates.

Fix: `read_liberty -lib` of the same Liberty before the design (the cells' ports are then known),
and `-dont_use sky130_fd_sc_hd__lpflow_*` for dfflibmap and abc. The check then reports nothing
and the netlist holds no lpflow cell.
