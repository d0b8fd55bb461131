# band_array layout: RREF and RV in two halves gave 3 to 7 % less current than the schematic

**Seen.** `signoff run signoff/band_array.toml -j 2` on commit 41ff362 (2026-12-19, SIGNOFF PASS): the
bands bench's extracted/schematic ratio of the vsn-side current was 0.93 to 0.99 (ratio_b0_vl) and
0.94 to 0.97 (ratio_b31_vh) over the three corners and both temperature ends, and the vsp side the
same; the overlap itself was within 0.25 points of the schematic's.

**Cause.** RREF (L = 44.6 um) and RV (L = 42.5 um) were drawn each as two straight halves in series.
LVS merges series resistors and does not compare their values, but the kit's model gives every
resistor its two contact heads: two halves carry two heads more, a few percent of RREF's 10.6 kOhm,
so the reference's unit current (Vgs / RREF) and the V-to-I current (through RV) came out low.

**Fix.** Each resistor drawn as one straight device of the schematic's length: RREF upright beside the
reference stack, RV lying along the foot of the block. `signoff sim signoff/band_array.toml bands
--corner tt -j 2` then gave ratios 0.983 to 0.995 at 125 C (0.959 to 0.966 before), and the whole run on commit cc5e790 0.964 to 1.023 over the corners.
