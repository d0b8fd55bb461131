# An m=2 ring_stage line is not the ring's pair of cells

Seen: the ring with its two ring_stage cells a position written as one X line with `m=2` a position
(and the two band array slices as one subcircuit of twice the devices) held its operating point at
0.804 V on the stage nodes against the pairs' 0.854 V, and drew 3.89 mA against 4.42 mA, at tt, 27 C,
band 16, vctrl 0.85 V (tests/test_ringnet.py's deck on the drawn cells' extracted netlists, the
tree of commit 2b42912). The bias lines vsn and vsp agreed to 9 digits: the band array's merge was
exact, the stages' was not.

Cause: the extracted ring_stage's MOS lines are the kit's device subcircuits with an `m` and a `mult`
of their own (measure/merge_parallel.py writes each merged finger group so), and ngspice's
multiplier on the parent X line did not reach all of them alike: the stage's devices were multiplied
unevenly, which moved its balance point. (An m=2 on the band array's X line fails in the same way on
the kit's res_high_po resistors, which are nested subcircuits: 1.58 mA against the pair's 3.49 mA.)

Fix: sim/ringnet.py writes both pairs out as subcircuits of their own, ring_stage_x2 and band_array_x2,
from the run's netlist: every MOS's m and mult doubled, every plain capacitor doubled, every other kit
device (resistors, MIM capacitors) written twice in parallel. The test's operating point then agrees
with the pairs' to 9 digits, and a 20 ns transient's 17 rising crossings within 2e-6 ps. At a
mismatch sample the cells stay apart (each draws its own mismatch).
