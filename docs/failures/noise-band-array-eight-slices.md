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

Unmet: 13.8 ps is above the row's 12 ps (and the stretch 9 ps). The next sources are MDN still and the
stages' own MSN, which cannot grow (it sets the ring's starvation).
