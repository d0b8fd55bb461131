# Mismatch samples: a merged group of drawn devices drew the mismatch of one finger

Seen: `make sweep-mismatch` (30 fixed-seed samples at tt, vco part; 17 ran) gave one sample, seed 7,
an overlap of adjacent bands of 18.3 %, under the 25 % that band_overlap_mismatch asks, and the five
samples of every whole sign-off run spread from 35 % to 60 % (the whole run of commit a9c7e34: 55.0,
35.1, 38.5, 56.8, 59.8 %), where the corners' worst pair stays at 55 to 61 %. In those samples' tuning
tables (vco bench, seeds 1 to 5) the step from band 15 at VL to band 16 at VL ran 15.1 to 51.4 MHz
against 22 to 24 MHz for every one-unit step elsewhere: the 16-unit cell's weight was off by up to one
unit, while the other pairs (band 7 to 8, band 23 to 24) moved far less.

Cause: the benches simulate the drawn blocks through the extracted netlist with parallel fingers and
units merged into one device (measure/merge_parallel.py), which wrote the group's count as `m=N` alone.
ngspice's m makes N copies of the kit's device subcircuit, but the kit's mismatch model reads that
subcircuit's own parameter mult (its threshold shift is sw_mm_vth0 x AGAUSS(0, 1, 1) / sqrt(l w mult),
models_fet.spice), which stayed 1: one random draw of a single 4/2 um device's spread, 10.9 mV / sqrt(8)
= 3.9 mV for the lvt PMOS, moved the whole 128-device cell together. The 128 drawn devices are
independent; their mean moves 11 times less (0.34 mV). The schematic's netlists, which xschem writes
with both mult and m, were right; only the merged extracted ones were wrong, so every sample of the
drawn band array, ring stage and isolation buffer had too much mismatch in its large devices.

Fix: merge_parallel writes `mult=N m=N`, and counts a line that already has both (equal) once
(tests/test_merge_parallel.py: the written mult, a line with m and mult counted once, unequal m and
mult fail). The vco bench at tt with two samples on the merged netlists of the same drawing
(`signoff sim signoff/coreclk.toml vco --corner tt --samples 2 -j 2`, the working tree of commit
e662079 with this fix, 2026-12-21): seed 1 57.98 % (54.98 % before), seed 2 58.60 % (35.05 % before),
the worst pair band 7 to 8 in both, as at the corners.

Not a change of the design: the devices, their sizes and their drawing are the same; the samples now
draw each drawn device's mismatch as the kit's model gives it for that many devices.
