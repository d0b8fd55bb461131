# Ring noise: the band array in 8 slices, 13.8 ps against the 12 ps row

What was seen: the jitter budget at tt (`python3 model/budget.py DIR`, DIR holding the measured tt set
of the block benches, tests/cases/model_params_tt/params.txt, and a tuning.csv of the repaired ring
from `make vco-curves VCO_POINTS=6` at tt, 27 C on commit 0fef8a3; the header and netlists of
`signoff sim signoff/coreclk.toml vco --corner tt --at temp=27 --samples 0 -j 1` on the same commit)
gave 34.8 ps rms from 10 kHz to 25 MHz, the ring 99.98 % of it, band 11 at vctrl 0.867 V, 803.2 MHz.
(With the test set's own tuning.csv, which is older than the band array's repair, the budget locks
band 3 at 0.876 V, where the repaired ring runs at 528 MHz: 27.7 ps; that figure is not the ring at
800 MHz.) The free ring read -72.5 dBc/Hz at 1 MHz, 87 % flicker. By device at 1 MHz (the budget's
own formulas applied to one device at a time, from the same run): MDN -73.7 dBc/Hz (74 %), MDM -81.0
(14 %), MREF -84.4 (6 %, white: the pr line), the stages' MSN -88.3 (3 %), every other device below
-95.

Cause: the ring's whole band current passes through one small diode pair (MDN, MDM 4/0.3) whose
flicker moves every stage's gate drive at once. Their noise relative to their current falls only with
more gate area at the same current density, that is with more current; the stages' starve devices
cannot take the area instead (see the notes on the scaled and the longer starve devices).

Fix: every current-carrying device of the band array is 8 slices of its first cut, at the same
density, with the stages unchanged: the diodes MDN, MDM 32/0.3 and MDP 64/0.3 carry 8 times I_tot and
copy it 2:1 (not 1:4) into the starve devices, whose current and the ring's frequency map stay
(band 0 at VL 373.5 MHz, band 11 at 0.867 V 804.1 MHz, band 31 at VH 1425.9 MHz at tt, 27 C in the
budget's ring deck, against 373.0, 803.2 and 1424.4). Commit 96c3b1c.

Figures after, same budget command and inputs, commit 96c3b1c's netlists: 13.8 ps rms (ring 13.76 ps,
99.9 %; filter 0.45 ps, reference 0.23 ps, sampler 0.11 ps, pumps 0.10 ps), free ring -80.7 dBc/Hz at
1 MHz (-8.2 dB), 85 % flicker. By device at 1 MHz: MDN -82.9 dBc/Hz (60 %), the stages' MSN -88.2
(18 %), MDM -89.9 (12 %), MREF -93.6 (5 %), MSNL -98.5 (2 %). The bias lines' kick sensitivity fell
eight times (vsn 1.14e13 rad/C, recovery 1.37 ns, against 9.28e13 and 3.49 ns; vsp -5.2e12, 0.16 ns,
against -4.13e13 and 2.21 ns): the lines' poles moved from about 46 and 72 MHz to above 100 MHz, away
from the loop's crossover. Cost: about 1.1 mA more from vdd at the 800 MHz lock point (the budget's
ring deck with isobuf and ringbuf drew 2.59 mA against 1.49 mA), about 2 mW.

The vco bench on the 8 slices (`signoff sim signoff/coreclk.toml vco --corner C --at temp=-40,125
--samples 0 -j 1`, commits 96c3b1c for ss_hot and dc88c59 for ff_cold and tt, whose devices are equal):

| corner | temp | f_min_mhz | f_max_mhz | overlap_min_pct | band_800 | kvco_mhz_per_v | vctrl_800_v | vdd_sens_mhz_per_v |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 374.4 | 1433.1 | 59.7 | 11 | 171.4 | 0.868 | +54.1 |
| tt | 125 | 342.4 | 1372.6 | 56.6 | 12 | 172.3 | 0.867 | -193.5 |
| ss_hot (1.71 V) | -40 | 318.5 | 1202.1 | 57.5 | 15 | 138.3 | 0.950 | +172.7 |
| ss_hot (1.71 V) | 125 | 318.4 | 1181.4 | 54.9 | 15 | 137.9 | 0.945 | -45.7 |
| ff_cold (1.89 V) | -40 | 435.4 | 1716.5 | 60.8 | 7 | 187.4 | 0.987 | -100.9 |
| ff_cold (1.89 V) | 125 | 378.4 | 1620.4 | 57.6 | 8 | 222.7 | 1.025 | -328.7 |

tt, 27 C (same command, `--at temp=27 --samples 5 -j 1`, commit dc88c59): nominal 373.5 / 1423.6 MHz,
overlap 58.3 %, Kvco 172.0 MHz/V at 0.845 V in band 11; the 5 mismatch samples: overlap 57.1 to 59.8 %,
band 0 at VL 356.5 to 393.0 MHz, top band at VH 1396.5 to 1445.3 MHz, Kvco 170.6 to 178.8 MHz/V.

Range, overlap and the top band's speed (at least 1000 MHz at ss, -40 C) hold; band 0 at VL at ff,
-40 C moved from 415.5 to 435.4 MHz (the wider res_high_po_1p41 resistors follow the resistor corner a
little more than the 0p35 ones), and ss from 332 to 318 MHz.

Unmet: 13.8 ps is above the row's 12 ps (and the stretch 9 ps). The next sources are MDN still and the
stages' own MSN, which cannot grow (it sets the ring's starvation).
