# vco bench: figures of the repaired band array at every corner, temperature and sample

The record of the runs that closed the band-array repair; the failures met on the way are the other
`band_array-*` and `vco-*` notes. Every figure is from the schematic (transistor leaves with junction
areas and estimated wire loads, ngspice), none from an extracted layout or from the model.

Runs: `signoff sim signoff/coreclk.toml vco --corner CORNER --samples 0 -j 2` for tt, ss_hot and
ff_cold (each at -40 and 125 C, the rows' temperatures) on commit fb421ee, and
`signoff sim signoff/coreclk.toml vco --corner tt --at temp=27 --samples 5 -j 2` on commit fe6ade8
(the two differ only in the dividers' bench-clock steps, which no figure below but div_margin_pct
reads), 2026-12-19. Limits: range_low at most 500 MHz, range_high at least 800 MHz, band_overlap and
band_overlap_mismatch at least 25 %.

| corner | temp | f_min_mhz | f_max_mhz | overlap_min_pct (where) | band_800 | kvco_mhz_per_v | vctrl_800_v | vdd_sens_mhz_per_v | div_margin_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 | 374.5 | 1431.4 | 60.0 (band 7 to 8) | 11 | 172.0 | 0.871 | +54.7 | 100 |
| tt, 1.8 V | 125 | 343.0 | 1368.4 | 60.4 (band 7 to 8) | 12 | 173.0 | 0.879 | -191.3 | 100 |
| ss, 1.71 V, res/cap high | -40 | 332.3 | 1231.6 | 57.7 (band 6 to 7) | 15 | 134.5 | 0.760 | +178.9 | 100 |
| ss, 1.71 V, res/cap high | 125 | 332.7 | 1206.5 | 55.0 (band 7 to 8) | 15 | 137.0 | 0.772 | -41.5 | 100 |
| ff, 1.89 V, res/cap low | -40 | 415.5 | 1666.5 | 61.8 (band 7 to 8) | 8 | 213.3 | 0.873 | -100.7 | 100 |
| ff, 1.89 V, res/cap low | 125 | 361.3 | 1570.2 | 59.6 (band 7 to 8) | 9 | 215.8 | 1.012 | -327.2 | 100 |
| tt, 1.8 V | 27 | 373.8 | 1420.9 | 59.7 (band 7 to 8) | 11 | 172.4 | 0.851 | -51.2 | 100 |
| tt sample 1 | 27 | 321.9 | 1343.4 | 56.9 (band 7 to 8) | 13 | 163.7 | | -37.5 | 100 |
| tt sample 2 | 27 | 372.2 | 1408.5 | 56.2 (band 7 to 8) | 11 | 174.2 | | -40.5 | 100 |
| tt sample 3 | 27 | 422.8 | 1479.6 | 61.2 (band 1 to 2) | 9 | 186.9 | | -47.9 | 100 |
| tt sample 4 | 27 | 362.2 | 1408.3 | 60.7 (band 5 to 6) | 11 | 179.9 | | -47.6 | 100 |
| tt sample 5 | 27 | 367.0 | 1402.7 | 61.3 (band 7 to 8) | 11 | 170.4 | | -57.8 | 100 |

(The samples' vctrl_800_v spread 0.860 to 0.933 V; signoff printed their range, not each value.)

Before the repair (the first whole sign-off run, clean clone of commit e62a2f1): band 0 at VL 407 to
779 MHz, overlap -13.7 % at ss, -40 C, and 835 MHz/V of supply sensitivity at tt (band 3).

Tuning curves at tt, 27 C (`make vco-curves CORNER=tt`: every band at 7 levels across [VL, VH] and
the dummy steps at VL and VH, commit fe6ade8; plotted in docs/plots/vco_tt.png): the same range and
overlap as the bench's tt run (373.8 to 1420.9 MHz, 59.7 %); Kvco across the window 155 to 188 MHz/V
over the 32 bands, 134 to 197 MHz/V between neighbouring levels (lowest next to VL, where the V-to-I's
device carries least current).

What the figures say:
- Range: band 0 at VL runs at 333 to 416 MHz at every point (84 MHz or more under the 500 MHz row),
  the top band at VH at 1207 MHz or more (ss, 125 C) and 1232 MHz at ss, -40 C: an extracted ring
  at 0.66 of the schematic still reaches 800 MHz at the slow corner.
- Overlap: 55 % or more everywhere, the smallest at the carry 7 to 8 (where the Kvco trim's gain
  steps from 1 to 1.2 and the ring's df/dI is largest).
- The gain at the lock point spreads from 134 MHz/V (ss) to 216 MHz/V (ff), as the array's current
  goes as 1/R over the resistor corners; the chord across the window agrees within 2 %.
- The supply sensitivity at the lock point is -327 to +179 MHz/V: a sixth to two fifths of the
  first cut's 835 MHz/V at tt, but still 0.3 to 1.5 times Kvco. The band current is nearly supply
  independent (8 %/V at tt, 15 %/V at ss, -40 C, where MR4 has the least headroom); what is left is
  the ring's own dependence on vdd at a fixed current (its swing is rail to rail), which falls with
  temperature. Not designed out here.
- Mismatch (5 samples at tt, 27 C): the overlap stays at 56.2 % or more; the range moves as a whole
  (band 0 at VL 322 to 423 MHz, sigma 36 MHz), most likely through the 1:4 mirrors from the array's
  output diodes (MDN 4/0.3, MDP 8/0.3) to the ring's starve devices, which scale every band alike.
  Not analysed further.
- Dividers: div2 and divn divide the ring's top frequency by 16 at every point (1667 MHz at ff,
  -40 C), and still divide right with a bench clock at twice the ring's top frequency (3.33 GHz at
  ff, -40 C), the largest step the bench tries.

The transistor loop with the repaired array (`signoff sim signoff/coreclk.toml loop --corner tt
--samples 0 -j 1`, commit 96d1972, whose band array is the same netlist as fb421ee's): preset band 11,
vctrl 0.852 V, locked with freq_err_ppm 7.39, phase_pp_ps 3.50, power_mw 4.34, spur_dbc -68.9 (the loop
bench's own gain note: 173.2 MHz/V, the chord of band 11). Only tt was run.
