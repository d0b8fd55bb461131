# vco bench: divn is not in the bench's cell list

**Seen.** The first run of the dividers' check stopped at ff, -40 C and 125 C with "unknown subckt:
xdivn": the vco bench's cells in signoff/coreclk.toml are ring_stage, band_array, vref, vtsw,
isobuf, sampler, hpf, ringbuf, div2 and clkgate, so $SIGNOFF_NETLIST holds no divn.

**Cause.** The check of R6 (div2 and divn at the ring's top frequency) is new to this bench.

**Fix.** The dividers' decks include divn from $SIGNOFF_NETLIST when it is there, and otherwise
the netlist that `make cells` builds from the same sheet (build/cells/divn.spice), and the bench
prints a note saying so. Adding divn to the bench's cell list in the configuration would make the
note go; divn is not drawn, so both are its schematic.
