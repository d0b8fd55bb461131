# Extracted blocks: every finger a device, and the benches slowed by it

Seen: Magic's flat extraction of the drawn band array (`signoff extract signoff/band_array.toml
band_array`, commit 41ff362, 2026-12-19) holds 881 MOS devices against the schematic's 62 instances
(the schematic's units are m = 8 to 128 instances; the drawing has each unit and finger as a device of
its own), the ring stage 38 against 14, the isolation buffer 15 against 6. ngspice evaluates every
device at every time point: a three-stage ring with its band array, both extracted, ran 30 ns in 132 s
against 7.6 s for the same netlists with parallel devices merged (tt header, one thread, run by hand).
Every ring deck of the vco, model and loop benches carries the band array, so their run time would
have grown by that factor.

Cause: a drawn unit array is many devices in parallel; the extraction keeps them apart.

Fix: `make extracted` writes, after `signoff extract`, each drawn block's netlist with its parallel MOS
devices (same model, gate, bulk, channel nodes, W and L) merged into one device with m
(measure/merge_parallel.py; each node keeps the junction area and perimeter that the fingers put on it).
`signoff/coreclk.toml` gives the merged netlists as the drawn cells' `extracted`, which the sign-off
matches against the schematic. The same ring run on the merged and the unmerged netlists gave the same
operating point and frequency to all printed digits (vsn 0.7636 V, vsp 0.8349 V, 808.157 MHz).
