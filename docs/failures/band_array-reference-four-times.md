# Band array: the reference at four times the current, two false starts

Why the change: with the long-channel output diodes, the noise budget (model/budget.py) on the band
array's schematic and the last whole run's block figures put the reference diode MREF's white noise
first at ss_hot (32 % of the jitter variance, RREF 7 %, MR1 4 %; 14.79 ps in all). Every mirror copies
MREF's move of pr, so its part of the band current goes as I_tot^2 / I_REF at a fixed density: four
times the reference's current (MREF, MR4, MR1 and RREF scaled, the unit mirrors unchanged) cuts it four
times.

First start, RREF as four in parallel with m = 4: the array's op at ss, 125 C sat at x = 0.533 V
against 0.690 V (vsn 0.686 against 0.817 V), and the budget's ring did not run ("fewer than five ring
cycles before the first kick"). Cause: this ngspice ignores m on the kit's resistor subcircuit (its R
elements are not divided): two res_high_po_1p41 of L = 44.6 um, one with m = 1 and one with m = 4, each
across 1 V, passed the same 79.17 uA in an op of their own. The reference then ran four times the
mirror width at the old current, a quarter of the density. (The kit's mult on that subcircuit only
enters its mismatch.) Fix: RREF is one res_high_po_5p73 of the same length, 4.06 times as wide: x 0.692
V, vsn within +0.9 to +2.8 mV of the 1x reference over the corners. No other resistor of the IP has an m
above 1 (the cells' and the merged netlists read).

Second start, with en low: the array drew 2 mA at ss, 125 C with en low (x 0.65 V, pr 1.10 V): MRPU, MXD
and MYD, 0.5 um wide, could not hold the four times stronger loop off. Fix: 2 um each; en low then leaves
1 nA (ss, -40 C) to 7 uA (ff, 125 C, leakage), and x reaches 0.6 V 100 to 197 ns after en rises (90 to
180 ns with the 1x reference), a transient of the array alone at each corner's ends.

MR2, the follower, is 16 x 20/0.5 (half the density of the rest; 32 x would be 640 um of width): y rises
26 to 39 mV, to 1.44 V at ss, -40 C, where MR4 stays saturated.

Result (the same budget, the schematic band array, the whole run's block figures and tuning tables, so
the ring runs at the old table's lock point, 752 to 796 MHz): ss_hot 14.79 to 10.89 ps, tt 10.48 ps,
ff_cold 11.63 ps; MREF 16, 9 and 4 % of the variance there; MDN (34, 34, 32 %) and the ring's starve
devices MSN (26, 36, 48 %) are now the largest.

Drawing (layout/band_array.tcl): the first draw of the four-times reference stack failed DRC with 30
LU.2 markers (n-diffusion more than 15 um from a p-tap) in the middle rows of MR2: four rows of MR2, 27
um, stood between taps once the stack doubled. Fix: a p-tap row after every two MR2 rows and every four
MR1 rows; the band array's sign-off then passed (DRC clean, LVS 65 devices and 12 ports, band current
overlap 55.13 % at worst, ss_hot 125 C).
