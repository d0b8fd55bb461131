# The ring's gain, supply sensitivity and dividers' margin (make vco-extras)

The figures of the ring that the datasheet gives and no row of the specification judges: the ring's
gain at the 800 MHz lock point, its supply sensitivity there and the margin of div2 and divn above
the ring's top frequency. They left the vco bench, whose run is now the tuning table alone (an
operating point a row, f(vsn) fitted to eight transients, checked against four more), and are this
make target's.

Run: `make vco-extras CORNER=tt`, with its prerequisites `cells` and `extracted` already built (run
as `make -o cells -o extracted vco-extras CORNER=tt`, its log folder set outside the tree by
`VCO_EXTRAS=`), on the working tree on top of commit 62d566d (this target's and the vco bench's
changes not yet committed), 2026-12-20 14:38 to 14:43 UTC. The target runs `VCO_EXTRAS=1 signoff sim
signoff/coreclk.toml vco --corner tt --samples 0 -j 1`: the vco bench at the typical corner at both
of its rows' temperatures, one after the other, each the table and then, in band_800, the lock point
(vctrl from the bench source through 2 kohm at five levels 60 mV apart around the table's estimate,
14 ns each), the supply steps (vdd 1.75, 1.80, 1.85 V at the lock point's vctrl, 14 ns each) and the
dividers (the top band at VH into ringbuf, div2 and divn at N = 16; bench clocks at 1.5 and 2 times
the ring's top frequency into their own chains). Netlists: the drawn blocks' extracted layout
(isobuf, ring_stage, band_array), the schematic of the rest.

| figure | tt, -40 C | tt, 125 C |
|---|---|---|
| f_min_mhz (the table) | 305.184 | 285.556 |
| f_max_mhz (the table) | 1144.95 | 1112.48 |
| overlap_min_pct (the table) | 59.6021 | 56.5527 |
| band_800 | 17 | 17 |
| kvco_mhz_per_v (slope at 800 MHz) | 147.899 | 149.665 |
| vctrl_800_v | 0.894061 | 0.984382 |
| vdd_sens_mhz_per_v | +227.424 | +2.3899 |
| div_margin_pct | 100 | 100 |
| table_check_worst_pct | 0.0280548 | 0.0159553 |
| ngspice CPU (s), 17 runs | 343.5 | 273.2 |

The points behind them, as the runs printed them:
- -40 C, band 17: the lock point 0.764 V 781.5 MHz, 0.824 V 789.7 MHz, 0.884 V 798.5 MHz, 0.944 V
  807.4 MHz, 1.004 V 816.3 MHz; the supply at 0.8941 V: 1.75 V 793.72 MHz, 1.80 V 807.13 MHz, 1.85 V
  816.46 MHz; the dividers: ring top 1145.0 MHz (the table's 1144.9 MHz), fb 71.561 MHz (N = 16),
  bench clocks 1717 MHz (fb 107.34 MHz) and 2290 MHz (fb 143.12 MHz).
- 125 C, band 17: the lock point 0.858 V 781.9 MHz, 0.918 V 790.1 MHz, 0.978 V 799.0 MHz, 1.038 V
  808.0 MHz, 1.098 V 817.0 MHz; the supply at 0.9844 V: 1.75 V 804.56 MHz, 1.80 V 806.21 MHz, 1.85 V
  804.80 MHz; the dividers: ring top 1112.5 MHz (the table's 1112.5 MHz), fb 69.528 MHz, bench clocks
  1669 MHz (fb 104.29 MHz) and 2225 MHz (fb 139.06 MHz).

Seen and not mended here: in both runs the supply run's middle step (vdd 1.80 V, the lock point's
vctrl) reads 6 to 8 MHz above the lock point's own run at about that vctrl (807.1 against 800 MHz at
-40 C, 806.2 against 800 MHz at 125 C), and at 125 C the three steps are not monotonic: each supply
segment is measured 6 ns after a 1 ns supply step, and the band array's lines may not have settled
by then (not isolated). vdd_sens_mhz_per_v is (f(1.85 V) - f(1.75 V)) / 0.1 V from those segments.

At 125 C the table puts 800 MHz in band 17 (the whole run of commit cf0aa6b, from the 32-code
sweeps, gave band 18 and vdd_sens 6.79 MHz/V there): the two bands' margins around 800 MHz are close,
and that run's sweeps read the range's top 0.1 to 0.2 % below the table's full transients at tt and
ss_hot (band 31 at VH at tt, 125 C: 1110 MHz there, 1112.4 MHz in this run's check transient).
