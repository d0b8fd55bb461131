# Loop equations: the bandwidth leaves 2 to 5 MHz, and moves 2.1 times over N

What was run: `python3 model/loop.py tests/cases/loop_provisional/C` and `... --gain-for 4` for C =
tt, ss_hot, ff_cold, and `gain_for_bandwidth` with a changed filter (below), at commit 3981f14's
equations. The sets are PROVISIONAL (tests/cases/loop_provisional/README.md): the block figures are
the first loop's at tt at every corner; only the tuning curves, VL and VH are measured at each corner
(vco bench and two more sweeps of its deck, schematic). The measured sets of the block benches
replace them; every figure here must be taken again from those.

Seen (sampled-data loop, first-cut filter R1 = 18 kohm, C1 = 5.08 pF, C2 = 0.33 pF, tau = 1.02 ns):

| corner | N | band | vctrl V | Kvco MHz/V | Kd V/rad | bandwidth MHz | margin deg |
|---|---|---|---|---|---|---|---|
| tt | 12 | 0 | 0.626 | 314.8 | 0.655 | 14.32 | 55.8 |
| tt | 14 | 1 | 0.807 | 236.2 | 0.578 | 7.63 | 60.5 |
| tt | 16 | 3 | 0.783 | 239.4 | 0.519 | 6.77 | 60.5 |
| ss_hot | 12 | 0 | 0.732 | 237.4 | 0.655 | 9.16 | 59.8 |
| ss_hot | 14 | 2 | 0.760 | 212.3 | 0.578 | 6.65 | 60.5 |
| ss_hot | 16 | 4 | 0.750 | 230.0 | 0.519 | 6.44 | 60.4 |
| ff_cold | 14 | 0 | 0.760 | 269.3 | 0.578 | 9.16 | 59.8 |
| ff_cold | 16 | 1 | 0.898 | 241.2 | 0.519 | 6.83 | 60.5 |

N = 10 has no band at any of the three corners, and N = 12 none at ff_cold: the ring's slowest band
at VL runs at 593 MHz (tt), 560 MHz (ss_hot, 125 C) and 666 MHz (ff_cold, -40 C), the
specification's range_low row, unmet on the schematic. The figures over all four N can't be formed.

Cause: three things move the loop gain Kd Kvco gm tau / Tref.
1. Kd = det_slope / (2 pi f) goes as 1/f: 0.764 V/rad at 500 MHz to 0.519 at 800 MHz (1.47 times).
2. Kvco at the lock point is the local slope of a curved band: within one band the slope falls from
   about 250 MHz/V near VL to 120 MHz/V near VH (tt, band 3: 753.8, 829.8, 865.8 MHz at 0.60, 0.90,
   1.20 V), so where in its band an N locks matters as much as which band. N = 12 locks at the low
   end of band 0 (315 MHz/V at tt).
3. The first-cut gain is too high for every N: the bandwidth is 6.4 to 14.3 MHz against 5 at most.
With the first-cut filter the margin reaches 55 degrees only at bandwidths of 3.8 MHz and above (at
N = 16, tt: 39 degrees at 2 MHz, 51.6 at 3.2, 56.1 at 4, 59.0 at 5 MHz), because the high-pass
path gives less lead than designed (docs/failures/loop-eq-high-pass-sees-the-tracking-half.md). A
window of 3.8 to 5 MHz is +-14 %, less than the spread of Kvco alone.

What it needs (not made here; the cells are not this part's):
- The filter: C1 = 10 pF and R1 = 27 kohm (lpf) give 72 to 74 degrees over 2 to 5 MHz at N = 16
  (68.3 degrees at 2 MHz, 73.5 at 3.2, 73.1 at 5 MHz), so the window then tolerates a gain spread of
  about 2.3 times.
- The gain down and scaled with N, through the pump window tau (the pulser): for 3.2 MHz with that
  filter the factor on tau = 1.02 ns is 0.258 / 0.391 / 0.429 (tt, N = 12 / 14 / 16), 0.343 /
  0.435 / 0.446 (ss_hot), - / 0.343 / 0.425 (ff_cold). One tau per N, the geometric mean over the
  corners (0.297, 0.387, 0.433, and for N = 10 about 0.25 by Kd's ratio, not analysed), keeps every
  analysable case at 2.74 to 3.79 MHz and 72.5 to 73.9 degrees; a single tau for every N (0.378)
  gives 2.68 to 5.28 MHz, over 5 MHz at N = 12, tt.
- Circuit change: the pulser gains two ports, pw1 pw0 (the register's pw field), that switch the MIM
  loads of its delay stages so that tau takes four values in the ratio about 0.58 : 0.69 : 0.89 : 1
  (N = 10, 12, 14, 16); the logic sets pw from nsel (or the register's reset follows nsel). At these
  factors tau would be 0.26 to 0.45 ns, short against the pump's mirror settling (its sheet designs
  for 1 ns): better to lower the pumps' Gm about 2.3 times as well (sscp's degeneration resistor
  RDEG) and keep tau at 0.6 to 1.0 ns.
- Kvco's curvature (the band array's V-to-I) sets most of the spread at one N: a more linear V-to-I
  would shrink it; the band search's choice of band and vctrl sets where each N locks.
