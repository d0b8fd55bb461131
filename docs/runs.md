# Records of whole runs

The narratives of earlier whole runs of `.ci/run`, moved here from the README. Each names its run;
the figures are that run's. The README's results table is generated from the latest whole run.

## Results of earlier runs

Every row of the specification's locked table (`signoff/coreclk.limits.toml`). Source: extracted
layout = the ring stage, the band array and the isolation buffer by their extracted netlists, every
other block by its transistor schematic with junction areas and estimated wire loads, simulated in
ngspice; schematic = every block by its schematic; model = the real-number model around the real
logic, the loop's equations and the noise budget, with every block figure measured on the
transistors at the same corner. A figure names the run that made it.

### The whole run of commit 45aa45c

The README's narrative of it (at commit 87fe8fc):

The whole run of `.ci/run` on a clean clone of commit 45aa45c (2026-12-25, empty HOME, 8 cores,
nothing else on the machine) is the run that the tables here name. Its verdict was SIGNOFF OPEN (exit
0), 36 of 50 items: the misses are the relock row and 13 rows of the spread-spectrum mode, each on
signoff/pending with its figures. The relock row now takes a standby over the logic's KEPT_MAX (60 us)
beside three under it: 1.359 / 1.399 / 1.359 us at tt / ss_hot / ff_cold after 5, 10 and 35 us, on the
sub-sampling loop alone, and 2.239 / 2.419 / 2.419 us after 70 us, through the helper, against 1.5 us
(three attempts recorded: signoff/pending, coreclk:spec:relock). The other integer rows held: the cold
start 4.41 / 4.83 / 4.55 us (the model without the DTC in its reference path: signoff/pending,
model_integer_dtc), afc_err and no lock at 20, 1 and 0.5 % past each end of the tuning table; the
transistor figures as in the runs before: the model and the transistors 18.21 / 1.51 / 8.06 % apart on
settling and 0.22 / 1.75 / 12.03 % on overshoot (the rows' bar 20 %), the corners locked at 0.33, 2.04 and
6.22 ppm, 0.87, 0.56 and 2.08 ps peak to peak, spurs -64.19, -65.85 and -54.46 dBc, the mismatch samples'
spurs -62.92, -59.15 and -62.79 dBc. Every fault was caught (4 of 4, the faults check 1578 s), and the
drawn blocks' configurations passed (1038, 474 and 728 s, beside coreclk's). The run took 5339 s in all
(coreclk's sign-off 5267 s: its spec check 3688 s): the machine ran the decks that no commit changed in
half to 62 % of their ngspice CPU in the run of commit 7b3f244 (the loop bench 15519 against 24936 s, the
vco bench 910 against 1836 s), so the times and CPU below do not compare across the two runs.

### The whole run of commit 7b3f244

The README's narrative of it (at commit 6536a97):

The whole run of `.ci/run` on a clean clone of commit 7b3f244 (2026-12-25, empty HOME, 8 cores,
nothing else on the machine) is the run that the tables here name. Its verdict was SIGNOFF OPEN (exit
0), 37 of 50 items: the misses are 13 rows of the spread-spectrum mode, each on signoff/pending with
its figures (the DTC's first cut misses its step and INL rows, the mode's model rows follow from them,
and the transistor loop's SSC rows are not built yet). The integer mode's rows held: the cold start
4.41 / 4.83 / 4.55 us at tt / ss_hot / ff_cold, the relock (the worse of a 5 and a 10 us standby)
1.359 / 1.399 / 1.359 us, afc_err and no lock at 20, 1 and 0.5 % past each end of the tuning table
(the model's integer scenarios run without the DTC: signoff/pending, model_integer_dtc); the
transistor figures as in the runs before: the model and the transistors 18.21 / 1.51 / 8.06 % apart
on settling and 0.22 / 1.75 / 12.03 % on overshoot (the rows' bar 20 %), the corners locked at 0.33,
2.04 and 6.22 ppm, 0.87, 0.56 and 2.08 ps peak to peak, spurs -64.19, -65.85 and -54.46 dBc, the
mismatch samples' spurs -62.92, -59.15 and -62.79 dBc. Every fault was caught (4 of 4, the faults
check 2325 s), and the drawn blocks' configurations passed (1617, 889 and 1082 s, beside coreclk's).
The run took 8434 s in all (coreclk's sign-off 8322 s: its spec check 5996 s, its faults 2325 s):
the machine ran every deck about twice as long as in the run of commit 49f3950 on 2026-12-24, the
benches no commit changed as well (docs/failures/ci-over-its-time.md), far over CI's aim and over the
integer mode's ngspice core-minutes (signoff/pending ssc_cost).

### The whole run of commit 02579ba

The README's narrative of it (at commit 654a99c):

The whole run of `.ci/run` on a clean clone of commit 02579ba (2026-12-24 to 25, empty HOME, 8 cores,
nothing else on the machine) is the run that the tables here name. Its verdict was SIGNOFF OPEN (exit
0), 37 of 50 items: the misses are 13 rows of the spread-spectrum mode, each on signoff/pending with
its figures (the DTC's first cut misses its step and INL rows, the mode's model rows follow from them,
and the transistor loop's SSC rows are not built yet). The integer mode's rows held: the cold start
4.41 / 4.83 / 4.55 us at tt / ss_hot / ff_cold, the relock (the worse of a 5 and a 10 us standby)
1.359 / 1.399 / 1.359 us, afc_err and no lock at 20, 1 and 0.5 % past each end of the tuning table
(the model's integer scenarios run without the DTC: signoff/pending, model_integer_dtc); the
transistor figures as in the runs before: the model and the transistors 18.21 / 1.51 / 8.06 % apart
on settling and 0.22 / 1.75 / 12.03 % on overshoot (the rows' bar 20 %), the corners locked at 0.33,
2.04 and 6.22 ppm, 0.87, 0.56 and 2.08 ps peak to peak, spurs -64.19, -65.85 and -54.46 dBc, the
mismatch samples' spurs -62.92, -59.15 and -62.79 dBc. Every fault was caught (4 of 4, the faults
check 2884 s), and the drawn blocks' configurations passed (1485, 831 and 1093 s, beside coreclk's).
The run took 9340 s in all (coreclk's sign-off 9195 s: its spec check 6310 s, its faults 2884 s):
the machine ran every deck about twice as long as in the run of commit 49f3950 on the same day, the
benches no commit changed as well (docs/failures/ci-over-its-time.md), far over CI's aim and over the
integer mode's ngspice core-minutes (signoff/pending ssc_cost).

### The run of commit 94ae4e9 (stopped in its faults check)

`.ci/run` on a clean clone of commit 94ae4e9 (2026-12-24, empty HOME, 8 cores, nothing else on the
machine), stopped by its wrapper's own 9000 s time-out (exit 124) in coreclk's faults check: no
verdict line. Its spec check took 7178 s, SIGNOFF OPEN there, 37 of 50 items, the 13 misses the
spread-spectrum and DTC rows on signoff/pending; three of the four faults had been caught
(logic_lor_on_ref, ssc_swallow_late, gate_latch_phase; lpf_long_resistor was cut); the drawn blocks'
configurations passed (band_array 1333 s, isobuf 591 s, ring_stage 731 s, beside coreclk's). The
model bench's relock (the worse of its 5 and 10 us standbys) 1.359 / 1.399 / 1.359 us at tt / ss_hot
/ ff_cold, its cold start 4.41 / 4.83 / 4.55 us. ngspice CPU of the spec check 41197 s (the loop bench
27357 s in six runs, the model bench 8665 s in three, dtc 2656, vco 1950, gate 392, bias 177), about
twice that of the run of commit 85bf244 on the same decks: why, and what changed after it, in
docs/failures/ci-over-its-time.md. The landing CI of commit 6345995 (the same benches) stopped at its
10800 s limit the same way, its spec check 7150 s.

### The whole run of commit 49f3950

The README's narrative of it (at commit 02579ba):

The whole run of `.ci/run` on a clean clone of commit 49f3950 (2026-12-24, empty HOME, 8 cores; all
through it a design run of one ngspice process, `make loop-logic FROM=cold` at ss_hot, shared the
machine) is the run that the tables here name. Its verdict was SIGNOFF OPEN (exit 0), 37 of 50
items: the misses are 13 rows of the spread-spectrum mode, each on signoff/pending with its figures
(the DTC's first cut misses its step and INL rows, the mode's model rows follow from them, and the
transistor loop's SSC rows are not built yet). The integer mode's rows held on the logic whose beat of
the sampled phase is two steady pairs of runs in a row: the cold start 4.41 / 4.83 / 4.55 us at tt /
ss_hot / ff_cold, the relock 0.979 / 1.239 / 0.979 us, afc_err and no lock at 20, 1 and 0.5 % past each
end of the tuning table (the model's integer scenarios run without the DTC: signoff/pending,
model_integer_dtc); the transistor figures, which no logic acts in, as in the run before: the model and
the transistors 18.21 / 1.51 / 8.06 % apart on settling and 0.22 / 1.75 / 12.03 % on overshoot (the
rows' bar 20 %), the corners locked at 0.33, 2.04 and 6.22 ppm, 0.87, 0.56 and 2.08 ps peak to peak,
spurs -64.19, -65.85 and -54.46 dBc, the mismatch samples' spurs -62.92, -59.15 and -62.79 dBc. Every
fault was caught (4 of 4, the faults check 1924 s), and the drawn blocks' configurations passed (802,
241 and 375 s, beside coreclk's). The run took 5889 s in all (coreclk's sign-off 5822 s: its spec check
3898 s, its faults 1924 s), over CI's aim and over the integer mode's ngspice core-minutes
(signoff/pending ssc_cost).

### The whole run of commit 2c09421

The whole run of `.ci/run` on a clean clone of commit 2c09421 (2026-12-23, empty HOME, 8 cores; for
most of it two design runs of one ngspice process each, `make loop-logic` at ss_hot, shared the machine).
Its verdict was SIGNOFF OPEN (exit 0), 37 of 50 items: the misses
are 13 rows of the spread-spectrum mode, each on signoff/pending with its figures (the DTC's first cut
misses its step and INL rows, the mode's model rows follow from them, and the transistor loop's SSC
rows are not built yet); ssc_fmod and the EMI rows are met at every corner. The integer mode's rows
held with the lock flag held to the sampled phase: the cold start 4.41 / 4.83 / 4.55 us at tt / ss_hot
/ ff_cold, the relock 0.979 / 1.239 / 0.979 us, afc_err and no lock at 20, 1 and 0.5 % past each end of
the tuning table; the transistor figures, which no logic acts in, as in the run before: the phase
step's pair at every corner, the model and the transistors 18.21 / 1.51 / 8.06 % apart on settling and
0.22 / 1.75 / 12.03 % on overshoot (the rows' bar 20 %), the corners locked at 0.33, 2.04 and 6.22 ppm,
0.87, 0.56 and 2.08 ps peak to peak, spurs -64.19, -65.85 and -54.46 dBc, the mismatch samples' spurs
-62.92, -59.15 and -62.79 dBc. Every fault was caught (4 of 4, the faults check 2261 s), and the drawn
blocks' configurations passed (1055, 262 and 375 s, beside coreclk's). The run took 6491 s in all
(coreclk's sign-off 6406 s: its spec check 4144 s, its faults 2261 s), inflated by the design runs
beside it, over CI's aim and over the integer mode's ngspice core-minutes (signoff/pending ssc_cost).

### The whole run of commit 73c00b9

The whole run of `.ci/run` on a clean clone of commit 73c00b9 (2026-12-22, empty HOME, 8 cores). Its verdict was SIGNOFF OPEN (exit 0), 34 of 50 items: the misses
are 16 rows of the spread-spectrum mode, each on signoff/pending with its figures (the DTC's first cut
misses its step and INL rows, the mode's model rows follow from them, and the transistor loop's SSC
rows are not built yet). The integer mode's rows held, the transistor loop's with the DTC in the
reference path at its code 16 (the model's integer scenarios run without the DTC, in that run as now:
signoff/pending, model_integer_dtc): the cold start 4.45 / 4.87 / 3.77 us at tt / ss_hot / ff_cold, the relock 0.959 / 0.999 / 0.959
us; the phase step's pair (120 ps) at every corner, the model and the transistors 18.21 / 1.51 / 8.06 %
apart on settling and 0.22 / 1.75 / 12.03 % on overshoot (the rows' bar 20 %). The corners locked at
0.33, 2.04 and 6.22 ppm, 0.87, 0.56 and 2.08 ps peak to peak, spurs -64.19, -65.85 and -54.46 dBc; the
mismatch samples' spurs -62.92, -59.15 and -62.79 dBc. Every fault was caught (4 of 4, the faults
check 1352 s), and the drawn blocks' configurations passed (664, 193 and 314 s, beside coreclk's). The
run took 4388 s in all (coreclk's sign-off 4322 s: its spec check 2970 s, its faults 1352 s; the build
and the tests some 66 s), over CI's aim and over the integer mode's ngspice core-minutes (signoff/pending
ssc_cost).

### The whole run of commit 5fc6ada

The README's narrative of it (at commit 3f956fc):

The whole run of `.ci/run` on a clean clone of commit 5fc6ada (2026-12-22, empty HOME, 8 cores) is
the run that the tables here name. Its verdict was SIGNOFF OPEN (exit 0), 30 of 50 items: the misses
are signoff/pending's 20 rows of the spread-spectrum mode, which is not built yet. The cold start is
4.45 / 4.77 / 3.79 us at tt / ss_hot / ff_cold, the relock 0.959 / 0.999 / 0.959 us, with the logic's
crossing watch, the pull-in's bound and the narrow loss-of-reference count in the search, and the core's
stopdly (docs/logic.md). The phase step's pair (120 ps) ran at every corner: the model and the
transistors 11.25 / 0.29 / 11.39 % apart on settling and 0.40 / 0.92 / 10.06 % on overshoot (the rows'
bar 20 %). The corners locked at 0.80, 0.21 and 0.85 ppm, 0.37, 0.04 and 1.89 ps peak to peak, spurs
-66.11, -67.66 and -59.60 dBc; the mismatch samples' spurs -67.51, -71.64 and -67.52 dBc. Every fault
was caught (the faults check 430 s), and the drawn blocks' configurations passed (539, 239 and 296 s,
beside coreclk's). The run took 1934 s in all (coreclk's sign-off 1886 s: its spec check 1455 s, its
faults 430 s; the build and the tests 49 s). The run before it, of commit 7b81fd0, is in docs/runs.md.

Its table, as docs/results.py generated it from that run (the README's table at commit 3f956fc):

| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 298.9 MHz | ff_cold temp=-40 | transistors, extracted | met |
| range_high | at least 800 MHz | 1038 MHz | ss_hot temp=-40 | transistors, extracted | met |
| band_overlap | at least 25 % | 55.16 % | ss_hot temp=125 | transistors, extracted | met |
| band_overlap_mismatch | at least 25 % | 56.99 % | tt sample 2 | transistors, extracted | met |
| bandwidth_low | at least 2 MHz | 3.028 MHz | ff_cold | model | met |
| bandwidth_high | at most 5 MHz | 4.817 MHz | ff_cold | model | met |
| phase_margin | at least 55 deg | 59.68 deg | ss_hot | model | met |
| jitter | at most 12 ps | 8.207 ps | ss_hot | model | met |
| cold_start | at most 5 us | 4.77 us | ss_hot | model | met |
| relock | at most 1.5 us | 0.999 us | ss_hot | model | met |
| ref_spur | at most -35 dBc | -59.6 dBc | ff_cold | transistors, extracted | met |
| ref_spur_mismatch | at most -35 dBc | -67.51 dBc | tt sample 1 | transistors, extracted | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | transistors, schematic | met |
| power | at most 14 mW | 11.4 mW | tt | transistors, extracted | met |
| lor_drop | at most 4 periods | 3.036 periods | ff_cold | model | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model | met |
| lock_typical_freq | at most 50 ppm | 0.7955 ppm | tt | transistors, extracted | met |
| lock_typical_phase | at most 10 ps | 0.3704 ps | tt | transistors, extracted | met |
| lock_freq | at most 50 ppm | 0.8508 ppm | ff_cold | transistors, extracted | met |
| lock_phase | at most 10 ps | 1.893 ps | ff_cold | transistors, extracted | met |
| agree_settling | at most 20 % | 11.39 % | ff_cold | transistors, extracted | met |
| agree_overshoot | at most 20 % | 10.06 % | ff_cold | transistors, extracted | met |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench | met |
| flow_setup | at least 0 ns | 0.9117 ns | tt | flow bench | met |
| flow_hold | at least 0 ns | 0.1239 ns | tt | flow bench | met |
| ssc_spread | at most 0.05 % | not measured |  | model | pending |
| ssc_fmax | at most 20 ppm | not measured |  | model | pending |
| ssc_fmod | at least 30 and at most 33 kHz | not measured |  | model | pending |
| ssc_emi_120k | at least 12 dB | not measured |  | model | pending |
| ssc_emi_1m | at least 5 dB | not measured |  | model | pending |
| ssc_tracking | at most 15 ps | not measured |  | model | pending |
| ssc_lock_held | at most 0 events | not measured |  | model | pending |
| ssc_lor_drop | at most 4 periods | not measured |  | model | pending |
| ssc_calibration | at most 0.2 % | not measured |  | model | pending |
| ssc_jitter | at most 12 ps | not measured |  | model | pending |
| ssc_jitter_added | at most 3 ps | not measured |  | model | pending |
| dtc_range | at least 4.1 ns | not measured |  | transistors | pending |
| dtc_lsb | at most 4 ps | not measured |  | transistors | pending |
| dtc_inl | at most 6 ps | not measured |  | transistors | pending |
| dtc_inl_mismatch | at most 6 ps | not measured |  | transistors | pending |
| dtc_supply | at most 1 ps/mV | not measured |  | transistors | pending |
| dtc_power | at most 1000 uW | not measured |  | transistors | pending |
| ssc_lock_freq | at most 50 ppm | not measured |  | transistors | pending |
| ssc_wrap_step | at most 10 ps | not measured |  | transistors | pending |
| ssc_power | at most 14 mW | not measured |  | transistors | pending |
| jitter_stretch | at most 9 ps | 8.207 ps | ss_hot | model | stretch, gates nothing: met |
| standby_current | at most 50 uA | 319 uA | ff_cold | transistors, extracted | stretch, gates nothing: unmet |
| ssc_emi_stretch | at least 15 dB | not measured |  | model | stretch, gates nothing: not measured |

### The whole run of commit 7b81fd0

The README's narrative of it (at commit 79303a6):

The whole run of `.ci/run` on a clean clone of commit 7b81fd0 (2026-12-22, empty HOME, 8 cores) is
the run that the tables here name. Its verdict was SIGNOFF OPEN (exit 0), 30 of 50 items: the misses
are signoff/pending's 20 rows of the spread-spectrum mode, which is not built yet. The cold start, 6.43
us at ss_hot in the run of commit e9764d6, is 4.45 / 4.77 / 4.25 us at tt / ss_hot / ff_cold (vtsw's
search divider, the helper detector's narrowest pulse in the model, the fight rule and the lock's
settling wait: docs/logic.md), the relock 0.959 / 0.999 / 0.959 us. The phase step's pair (120 ps) ran
at every corner: the transistors settled in 666.7 / 898.3 / 593.1 ns with 13.91 / 13.51 / 14.43 %
overshoot at tt / ss_hot / ff_cold, the model in 742.2 / 888.4 / 606.5 ns with 13.95 / 13.62 / 15.68 %
over the same records: 11.33 / 1.10 / 2.25 % apart on settling and 0.28 / 0.82 / 8.62 % on overshoot
(the rows' bar 20 %). The corners locked at 0.70, 0.23 and 1.83 ppm, 0.34, 0.05 and 2.31 ps peak to
peak, spurs -66.03, -67.73 and -60.11 dBc; the mismatch samples at 10.58, 8.48 and 15.67 ppm, 4.59,
3.60 and 6.60 ps, spurs -65.73, -67.23 and -67.64 dBc. Every fault was caught (the faults check
484 s), and the drawn blocks' configurations passed (658, 265 and 329 s, beside coreclk's). The run
took 2194 s in all (coreclk's spec check 1658 s, its faults 484 s; the build and the tests some 50 s).
The run before it, of commit b105a70, failed on the loop filter's fault, which the model bench then
took as an error (docs/failures/lpf-fault-model-errors-on-a-false-lock.md); docs/runs.md keeps the
narrative of the run of commit e9764d6.

Its table, as docs/results.py generated it from that run (the README's table at commit 79303a6):

| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 298.9 MHz | ff_cold temp=-40 | transistors, extracted | met |
| range_high | at least 800 MHz | 1038 MHz | ss_hot temp=-40 | transistors, extracted | met |
| band_overlap | at least 25 % | 55.16 % | ss_hot temp=125 | transistors, extracted | met |
| band_overlap_mismatch | at least 25 % | 56.99 % | tt sample 2 | transistors, extracted | met |
| bandwidth_low | at least 2 MHz | 3.028 MHz | ff_cold | model | met |
| bandwidth_high | at most 5 MHz | 4.817 MHz | ff_cold | model | met |
| phase_margin | at least 55 deg | 59.68 deg | ss_hot | model | met |
| jitter | at most 12 ps | 8.207 ps | ss_hot | model | met |
| cold_start | at most 5 us | 4.77 us | ss_hot | model | met |
| relock | at most 1.5 us | 0.999 us | ss_hot | model | met |
| ref_spur | at most -35 dBc | -60.11 dBc | ff_cold | transistors, extracted | met |
| ref_spur_mismatch | at most -35 dBc | -65.73 dBc | tt sample 1 | transistors, extracted | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | transistors, schematic | met |
| power | at most 14 mW | 11.4 mW | tt | transistors, extracted | met |
| lor_drop | at most 4 periods | 3 periods | tt | model | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model | met |
| lock_typical_freq | at most 50 ppm | 0.7037 ppm | tt | transistors, extracted | met |
| lock_typical_phase | at most 10 ps | 0.3378 ps | tt | transistors, extracted | met |
| lock_freq | at most 50 ppm | 1.826 ppm | ff_cold | transistors, extracted | met |
| lock_phase | at most 10 ps | 2.31 ps | ff_cold | transistors, extracted | met |
| agree_settling | at most 20 % | 11.33 % | tt | transistors, extracted | met |
| agree_overshoot | at most 20 % | 8.624 % | ff_cold | transistors, extracted | met |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench | met |
| flow_setup | at least 0 ns | 0.7491 ns | tt | flow bench | met |
| flow_hold | at least 0 ns | 0.0951 ns | tt | flow bench | met |
| ssc_spread | at most 0.05 % | not measured |  | model | pending |
| ssc_fmax | at most 20 ppm | not measured |  | model | pending |
| ssc_fmod | at least 30 and at most 33 kHz | not measured |  | model | pending |
| ssc_emi_120k | at least 12 dB | not measured |  | model | pending |
| ssc_emi_1m | at least 5 dB | not measured |  | model | pending |
| ssc_tracking | at most 15 ps | not measured |  | model | pending |
| ssc_lock_held | at most 0 events | not measured |  | model | pending |
| ssc_lor_drop | at most 4 periods | not measured |  | model | pending |
| ssc_calibration | at most 0.2 % | not measured |  | model | pending |
| ssc_jitter | at most 12 ps | not measured |  | model | pending |
| ssc_jitter_added | at most 3 ps | not measured |  | model | pending |
| dtc_range | at least 4.1 ns | not measured |  | transistors | pending |
| dtc_lsb | at most 4 ps | not measured |  | transistors | pending |
| dtc_inl | at most 6 ps | not measured |  | transistors | pending |
| dtc_inl_mismatch | at most 6 ps | not measured |  | transistors | pending |
| dtc_supply | at most 1 ps/mV | not measured |  | transistors | pending |
| dtc_power | at most 1000 uW | not measured |  | transistors | pending |
| ssc_lock_freq | at most 50 ppm | not measured |  | transistors | pending |
| ssc_wrap_step | at most 10 ps | not measured |  | transistors | pending |
| ssc_power | at most 14 mW | not measured |  | transistors | pending |
| jitter_stretch | at most 9 ps | 8.207 ps | ss_hot | model | stretch, gates nothing: met |
| standby_current | at most 50 uA | 319 uA | ff_cold | transistors, extracted | stretch, gates nothing: unmet |
| ssc_emi_stretch | at least 15 dB | not measured |  | model | stretch, gates nothing: not measured |

### The whole run of commit e9764d6

Its table, as docs/results.py generated it from that run (the README's table at commit 5def8de):

| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 299.1 MHz | ff_cold temp=-40 | transistors, extracted | met |
| range_high | at least 800 MHz | 1038 MHz | ss_hot temp=-40 | transistors, extracted | met |
| band_overlap | at least 25 % | 55.03 % | ss_hot temp=125 | transistors, extracted | met |
| band_overlap_mismatch | at least 25 % | 57.24 % | tt sample 4 | transistors, extracted | met |
| bandwidth_low | at least 2 MHz | 3.035 MHz | ff_cold | model | met |
| bandwidth_high | at most 5 MHz | 4.817 MHz | ff_cold | model | met |
| phase_margin | at least 55 deg | 59.68 deg | ss_hot | model | met |
| jitter | at most 12 ps | 8.207 ps | ss_hot | model | met |
| cold_start | at most 5 us | 6.43 us | ss_hot | model | pending |
| relock | at most 1.5 us | 0.899 us | ss_hot | model | met |
| ref_spur | at most -35 dBc | -58.2 dBc | ff_cold | transistors, extracted | met |
| ref_spur_mismatch | at most -35 dBc | -62.08 dBc | tt sample 1 | transistors, extracted | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | transistors, schematic | met |
| power | at most 14 mW | 11.4 mW | tt | transistors, extracted | met |
| lor_drop | at most 4 periods | 3.019 periods | tt | model | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model | met |
| lock_typical_freq | at most 50 ppm | 0.7418 ppm | tt | transistors, extracted | met |
| lock_typical_phase | at most 10 ps | 0.3521 ps | tt | transistors, extracted | met |
| lock_freq | at most 50 ppm | 4.463 ppm | ff_cold | transistors, extracted | met |
| lock_phase | at most 10 ps | 2.728 ps | ff_cold | transistors, extracted | met |
| agree_settling | at most 20 % | 12.84 % | tt | transistors, extracted | met |
| agree_overshoot | at most 20 % | 5.887 % | ff_cold | transistors, extracted | met |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench | met |
| flow_setup | at least 0 ns | 0.7918 ns | tt | flow bench | met |
| flow_hold | at least 0 ns | 0.107 ns | tt | flow bench | met |
| ssc_spread | at most 0.05 % | not measured |  | model | pending |
| ssc_fmax | at most 20 ppm | not measured |  | model | pending |
| ssc_fmod | at least 30 and at most 33 kHz | not measured |  | model | pending |
| ssc_emi_120k | at least 12 dB | not measured |  | model | pending |
| ssc_emi_1m | at least 5 dB | not measured |  | model | pending |
| ssc_tracking | at most 15 ps | not measured |  | model | pending |
| ssc_lock_held | at most 0 events | not measured |  | model | pending |
| ssc_lor_drop | at most 4 periods | not measured |  | model | pending |
| ssc_calibration | at most 0.2 % | not measured |  | model | pending |
| ssc_jitter | at most 12 ps | not measured |  | model | pending |
| ssc_jitter_added | at most 3 ps | not measured |  | model | pending |
| dtc_range | at least 4.1 ns | not measured |  | transistors | pending |
| dtc_lsb | at most 4 ps | not measured |  | transistors | pending |
| dtc_inl | at most 6 ps | not measured |  | transistors | pending |
| dtc_inl_mismatch | at most 6 ps | not measured |  | transistors | pending |
| dtc_supply | at most 1 ps/mV | not measured |  | transistors | pending |
| dtc_power | at most 1000 uW | not measured |  | transistors | pending |
| ssc_lock_freq | at most 50 ppm | not measured |  | transistors | pending |
| ssc_wrap_step | at most 10 ps | not measured |  | transistors | pending |
| ssc_power | at most 14 mW | not measured |  | transistors | pending |
| jitter_stretch | at most 9 ps | 8.207 ps | ss_hot | model | stretch, gates nothing: met |
| standby_current | at most 50 uA | 319 uA | ff_cold | transistors, extracted | stretch, gates nothing: unmet |
| ssc_emi_stretch | at least 15 dB | not measured |  | model | stretch, gates nothing: not measured |

The README's words on that run, as they stood:

The whole run of `.ci/run` on a clean clone of commit e9764d6 (2026-12-22, empty HOME, 8 cores) is
the run that the tables here name. Its verdict was SIGNOFF OPEN (exit 0), 29 of 50 items: the misses
are signoff/pending's rows, cold_start (6.43 us at ss_hot) and the 20 rows of the spread-spectrum
mode, which is not built yet. The phase step's pair (120 ps) ran at every corner: the transistors
settled in 657.7 / 897.7 / 582.5 ns with 13.93 / 13.53 / 14.80 % overshoot at tt / ss_hot / ff_cold,
the model in 742.1 / 888.3 / 606.4 ns with 13.94 / 13.62 / 15.68 % over the same records: 12.84 /
1.05 / 4.10 % apart on settling and 0.11 / 0.67 / 5.89 % on overshoot (the rows' bar 20 %). The
corners locked at 0.74, 0.24 and 4.46 ppm, 0.35, 0.05 and 2.73 ps peak to peak, spurs -66.33,
-67.73 and -58.20 dBc; the mismatch samples at 8.34, 2.58 and 10.75 ppm, 3.68, 1.60 and 4.72 ps,
spurs -62.08, -65.06 and -68.46 dBc. Every fault was caught (the faults check 548 s), and the drawn
blocks' configurations passed (639, 368 and 383 s, beside coreclk's). The run took 2630 s in all
(coreclk's spec check 2025 s, its faults 548 s; the build and the tests 56 s), against 7277 s for
commit c1c6e9e with the pair at tt alone: each block on a supply source of its own, so that every
deck runs on KLU, and the ring's parallel cells as one at a corner (docs/failures/ci-over-its-time.md).
The longest bench runs, against their time-outs (signoff/coreclk.toml): the loop bench 1769 s at tt
(150 minutes), the model bench 757 s (90), the vco bench 217 s (90), bias 88 s and gate 69 s (90),
the flow bench 510 s and the logic bench 300 s (60).

### The whole run of commit c1c6e9e

Its table, as docs/results.py generated it from that run (the README's table at commit 1bbced5):

| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 299.1 MHz | ff_cold temp=-40 | transistors, extracted | met |
| range_high | at least 800 MHz | 1038 MHz | ss_hot temp=-40 | transistors, extracted | met |
| band_overlap | at least 25 % | 55.03 % | ss_hot temp=125 | transistors, extracted | met |
| band_overlap_mismatch | at least 25 % | 57.24 % | tt sample 4 | transistors, extracted | met |
| bandwidth_low | at least 2 MHz | 2.918 MHz | ff_cold | model | met |
| bandwidth_high | at most 5 MHz | 4.572 MHz | ff_cold | model | met |
| phase_margin | at least 55 deg | 64.98 deg | ff_cold | model | met |
| jitter | at most 12 ps | 7.569 ps | ss_hot | model | met |
| cold_start | at most 5 us | 6.15 us | ss_hot | model | pending |
| relock | at most 1.5 us | 0.899 us | ss_hot | model | met |
| ref_spur | at most -35 dBc | -58.36 dBc | ff_cold | transistors, extracted | met |
| ref_spur_mismatch | at most -35 dBc | -59.54 dBc | tt sample 1 | transistors, extracted | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | transistors, schematic | met |
| power | at most 14 mW | 11.4 mW | tt | transistors, extracted | met |
| lor_drop | at most 4 periods | 3.03 periods | tt | model | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model | met |
| lock_typical_freq | at most 50 ppm | 0.5244 ppm | tt | transistors, extracted | met |
| lock_typical_phase | at most 10 ps | 0.333 ps | tt | transistors, extracted | met |
| lock_freq | at most 50 ppm | 1.91 ppm | ff_cold | transistors, extracted | met |
| lock_phase | at most 10 ps | 1.164 ps | ff_cold | transistors, extracted | met |
| agree_settling | at most 20 % | not measured |  | transistors | pending |
| agree_overshoot | at most 20 % | not measured |  | transistors | pending |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench | met |
| flow_setup | at least 0 ns | 0.9605 ns | tt | flow bench | met |
| flow_hold | at least 0 ns | 0.0923 ns | tt | flow bench | met |
| jitter_stretch | at most 9 ps | 7.569 ps | ss_hot | model | stretch, gates nothing: met |
| standby_current | at most 50 uA | 319 uA | ff_cold | transistors, extracted | stretch, gates nothing: unmet |

The whole run of `.ci/run` on a clean clone of commit c1c6e9e (2026-12-21, empty HOME, 8 cores) is
the run that the tables here name. Its verdict was SIGNOFF OPEN (exit 0), 27 of 30 rows: the three
misses are signoff/pending's rows, cold_start (6.15 us at ss_hot) and the agreement rows at ss_hot and
ff_cold, where the sign-off runs no phase step (benches/loop.py STEP_CORNERS; `make agree` runs them,
not yet run, docs/sweeps/agree.md). At tt the step's pair gave the transistors 638.4 ns and 14.86 %
overshoot, the model 738.8 ns and 12.58 % over the same record, 15.72 % and 15.32 % apart (both
within 20 %). The corners locked at 0.52, 0.83 and 1.91 ppm (tt, ss_hot, ff_cold), 0.33, 0.37 and
1.16 ps peak to peak, spurs -67.96, -68.11 and -58.36 dBc; the mismatch samples at 1.12, 8.65 and
10.55 ppm, 0.56, 4.22 and 4.62 ps, spurs -59.54, -66.97 and -68.62 dBc. Every fault was caught (the
faults check 1110 s), and the drawn blocks' configurations passed (1189, 520 and 614 s, beside
coreclk's). The run took 7277 s in all (coreclk's spec check 6055 s, the faults 1110 s; 6412 s for
commit 97b2762 before the ring's second slice and second cells), against the 30 minutes that CI aims
at: docs/failures/ci-over-its-time.md says where the time goes.
Its ngspice CPU and time by bench (the runs of the three drawn blocks' configurations not counted):

| part | bench | runs | ngspice CPU (s) | longest run's wall time (s) | ngspice runs |
|---|---|---|---|---|---|
| fault gate_latch_phase | gate | 3 | 431 | 301 | 5 |
| fault logic_lor_on_ref | logic | 1 | no ngspice | | |
| fault lpf_long_resistor | model | 3 | 5673 | 1087 | 88 |
| spec | bias | 3 | 437 | 1516 | 3 |
| spec | flow | 1 | no ngspice | | |
| spec | gate | 3 | 432 | 1569 | 5 |
| spec | logic | 1 | no ngspice | | |
| spec | loop | 6 | 28421 | 5504 | 178 |
| spec | model | 3 | 6802 | 4748 | 88 |
| spec | vco | 11 | 3454 | 3335 | 146 |
| all | | 35 | 45650 (761 core-minutes) | | |

### The whole run of commit cf0aa6b

Its table, as docs/results.py generated it from that run (the README's table at that commit):

| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 358.4 MHz | ff_cold temp=-40 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| range_high | at least 800 MHz | 949.9 MHz | ss_hot temp=125 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| band_overlap | at least 25 % | 54.32 % | ss_hot temp=125 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| band_overlap_mismatch | at least 25 % | 34.16 % | tt sample 2 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| bandwidth_low | at least 2 MHz | 2.299 MHz | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| bandwidth_high | at most 5 MHz | 3.332 MHz | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| phase_margin | at least 55 deg | 61.91 deg | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| jitter | at most 12 ps | 19.3 ps | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: a budget estimate from simulated sensitivities and device noise (model/budget.py on the block figures measured at each corner), on the drawn blocks' extracted netlists, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): 16.9 ps rms at tt, 17.7 ps at ss_hot, 19.3 ps at ff_cold (the worst; the same to three digits in the whole run of commit 48c9a33) against 12 ps, the ring 99.9 % of it (on the schematics 17.3, 18.4 and 19.5 ps). Attempts recorded in docs/failures/: budget-ring-bias-line-flicker (the source found: the band array's output diodes), noise-scaled-starve-devices-unstarve-the-ring (starve devices twice as wide and long: the ring left starvation), noise-longer-starve-devices (28.4 ps and a ring 17 to 20 % too fast), noise-band-array-eight-slices (the band array in 8 slices, kept: 34.8 to 13.8 ps at tt on the budget's first tuning table), noise-sixteen-slices-unmeasurable-vsp (16 slices screened at 10.96 ps, not built) |
| cold_start | at most 5 us | 5.93 us | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: the model on the drawn blocks' extracted block figures, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): 4.87 us at tt, 5.93 us at ss_hot and 5.17 us at ff_cold (N = 16 the worst there) against 5 us, as in the whole run of 48c9a33; over 8 reference phases (make sweep-model, docs/sweeps/model.md) up to 4.92 us at tt, 6.28 us at ss_hot and 5.28 us at ff_cold. Three attempts in docs/failures/cold-start-over-5us-at-ss-hot.md (the first logic and helper: 6.1 to 6.9 us at tt; the helper at 40 uA: 4.2 to 5.3 us at tt; the first fight setting the helper aside: 4.7 us at tt, 5.7 us at ss_hot, schematic); the vtsw settling with the larger filter (docs/failures/vtsw-slow-with-the-larger-filter.md, docs/failures/afc-search-below-vl.md) and the fixed waits are what is left |
| relock | at most 1.5 us | 0.859 us | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| ref_spur | at most -35 dBc | -58.68 dBc | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| ref_spur_mismatch | at most -35 dBc | -63.93 dBc | tt sample 1 | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | gate bench, schematic | met |
| power | at most 14 mW | 6.775 mW | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lor_drop | at most 4 periods | 2.921 periods | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| lock_typical_freq | at most 50 ppm | not measured |  | loop bench | UNMET |
| lock_typical_phase | at most 10 ps | 0.7731 ps | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_freq | at most 50 ppm | 22.35 ppm | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_phase | at most 10 ps | 8.652 ps | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| agree_settling | at most 20 % | not measured |  | loop bench | unmet, pending: the 30 ps reference phase step on the drawn blocks' extracted netlists, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): at ff_cold 374.7 ns to 2 % on the transistors against 673.6 ns in the model on the same block figures, 79.8 % apart (88 % in the whole run of 48c9a33); at tt the transistor step was not measured (its record's last 3 periods spread over 3.29 % of the step, more than the 2 % band: in the run of 48c9a33, 323 ns against 792 ns, 145 % apart); at ss_hot not measured (the phase error still moved 1.08 ps over the 5 periods before the step). The loop's sampled equations on the same block figures give the model's step within 1 % (788 ns / 14.3 % at tt over 75 periods after the step); over the transistor run's 25 periods the model gives 403 ns / 4.37 % at tt and does not settle at ff_cold and ss_hot: the two records differ in length and the loop has a slow tail (docs/failures/agreement-step-record-length.md). Earlier attempts: docs/failures/loop-bench-*.md (on the first-cut filter and pump window the two agreed within 0.4 % and 0.9 %) |
| agree_overshoot | at most 20 % | not measured |  | loop bench | unmet, pending: the same step, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): overshoot 7.05 % on the transistors against 18.27 % in the model at ff_cold, 159 % apart; at tt and ss_hot not measured (see agree_settling; in the run of 48c9a33, 3.14 % against 14.5 % at tt, 360 % apart); over the transistor run's 25 periods the model's overshoot at tt is 4.37 % (docs/failures/agreement-step-record-length.md) |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| flow_setup | at least 0 ns | 0.9605 ns | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| flow_hold | at least 0 ns | 0.0923 ns | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| jitter_stretch | at most 9 ps | 19.3 ps | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | stretch, gates nothing: unmet |
| standby_current | at most 50 uA | 283.9 uA | ss_hot | bias bench, extracted layout of the drawn blocks, schematic of the rest | stretch, gates nothing: unmet |


The table is the whole sign-off run of `.ci/run` on a clean clone of commit cf0aa6b (2026-12-20):
every figure of it from that run, on the drawn blocks' extracted netlists, with the logic's flow
bench in. Its verdict was SIGNOFF FAIL, for one cause that was not a pending row: at tt the loop's
freq_err_ppm was 0.0036 ppm (1.4 fs of phase drift over the 400 ns lock window), which the sign-off
took for a figure printed in another unit and failed lock_typical_freq on (its own message: "it
seems not to be printed in ppm"). The figure is in ppm; the loop bench now says so to the sign-off
(`as_printed`, commit 994e0ac), and the table reads it as met. Every other failed item was a
pending row: jitter, cold_start, agree_settling and agree_overshoot. The three drawn blocks' own
configurations passed (SIGNOFF PASS each, the layout fault caught). The faults check caught all three of coreclk's faults (lpf_long_resistor, gate_latch_phase and logic_lor_on_ref). Times: build and
tests 71 s, the drawn blocks' configurations side by side 321 s, the coreclk spec check 4108 s (its
longest path the loop bench at ff_cold: block benches 1145 s, band search 18 s, presets 393 s,
closed loop 2524 s), the faults check 997 s, 5498 s in all: over the 30 minutes that CI aims at
(docs/failures/ci-over-its-time.md says why, and what would move it).

The landing CI of the commit after it did not finish within its 7200 s (its spec check took 5654 s
there). The whole run of `.ci/run` on a clean clone of commit a6ef7c7 (2026-12-20), with the drawn
blocks' configurations beside coreclk's and the runner's order of this commit: exit 0 in 6770 s,
coreclk SIGNOFF OPEN on the four pending rows alone (every fault caught), the drawn blocks SIGNOFF
PASS each, and every one of the table's 84 figures the same as in the run of cf0aa6b, with
lock_typical_freq met at tt (0.0036 ppm). Spec check 5279 s, faults check 1352 s; the closed loops
ran some 45 % slower than in the run of cf0aa6b, and the machine's own speed moved by about a quarter
during the day (docs/failures/ci-over-its-time.md).

A row reads "not measured" where the sign-off judged it so: a row with a run that printed no figure,
or whose figure the sign-off refused, has no figure in the run's values. lock_typical_freq: the loop
bench at tt printed freq_err_ppm = 0.00363921, under its bar of 50 ppm, which the sign-off refused as
a figure in another unit (above; mended in 994e0ac). agree_settling and agree_overshoot: the loop
bench printed the step's figures at ff_cold only (79.8 % and 159 %): at tt the transistor record's
last periods still spread over 3.29 % of the step, at ss_hot the phase still moved before the step
(their pending rows give the figures and the analysis).

## Drawn blocks: what the drawings cost

The ring stage, the band array and the isolation buffer are drawn in Magic Tcl (`layout/NAME.tcl`,
`make layout`), each signed off on its own (`signoff/NAME.toml`: zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, and its row on its extracted netlist). Every bench of
`signoff/coreclk.toml` simulates their extracted netlists (`make extracted`: Magic's capacitance
extraction, parallel fingers merged into one device with m). 


Plots of the drawings: `docs/plots/layout_ring_stage.png`, `layout_band_array.png`, `layout_isobuf.png`.

Each drawn block's own row, extracted layout, at every corner and both temperature ends (the same
runs, each SIGNOFF PASS; ring_stage 6 runs in 118 s and its fault in 118 s, band_array 416 s, isobuf
256 s, the three side by side):

| configuration | row | limit | worst | every point |
|---|---|---|---|---|
| ring_stage | stage_speed | at least 70 % | 82.7 % (ss_hot, -40 C) | 82.7 to 87.7 % |
| band_array | band_current_overlap | at least 25 % | 55.4 % (ss_hot, 125 C) | 55.4 to 61.3 % |
| isobuf | iso_slope | at least 80 % | 92.0 % (ff_cold, -40 C) | 92.0 to 102.8 % |

The layout fault (`tests/faults/ring_stage_output_detour.patch`: both stage outputs drawn with a
100 um metal-2 detour, which DRC and LVS pass) is caught by stage_speed (59.0 to 63.5 %).

What the drawings cost the ring (vco bench; schematic: the whole run of commit 0ff89fb; extracted:
the whole run of commit 48c9a33, whose vco figures are those of the earlier run of 32f3b27 to every
printed digit; each `.ci/run` on a clean clone, 2026-12-19):

| corner, temperature | f_min MHz, schematic / extracted | f_max MHz, schematic / extracted | f_max kept | 800 MHz in band |
|---|---|---|---|---|
| tt, -40 C | 374.4 / 305.1 | 1433 / 1144 | 79.8 % | 11 / 17 |
| tt, 125 C | 342.4 / 285.5 | 1373 / 1110 | 80.9 % | 12 / 18 |
| ss_hot, -40 C | 318.5 / 256.4 | 1202 / 951.8 | 79.2 % | 15 / 24 |
| ss_hot, 125 C | 318.4 / 263.0 | 1181 / 949.9 | 80.4 % | 15 / 23 |
| ff_cold, -40 C | 435.4 / 358.4 | 1716 / 1381 | 80.5 % | 7 / 12 |
| ff_cold, 125 C | 378.4 / 316.9 | 1620 / 1315 | 81.2 % | 8 / 13 |

The three drawn stages alone keep 82.7 to 87.7 % of their schematic's speed (the stage bench, at the
800 MHz band's current); with the drawn band array and isolation buffer the whole ring keeps 79 to 81 %.
The bands were not moved: the schematic's range was laid out with room for this, and after it 500 MHz
still lies well above the lowest band (f_min 256 to 358 MHz) and 800 MHz below the top (f_max 950 MHz
at least, 19 % above), with 800 MHz now in the middle bands (12 to 24) where it sat in the lower ones
(7 to 15). The ring's gain at the lock point went from 138 to 223 MHz/V to 111 to 168 MHz/V; the model
bench takes it, and the detector's slope, from the extracted blocks at each corner.



## The whole run of commit 9b5099f

`.ci/run` on a clean clone of commit 9b5099f (2026-12-20, empty HOME, 8 cores): the first whole run
with the plain runner (no store of kept runs, no queue), the tuning table by operating points, and the
loop bench placed at each corner's own lock offset. Verdict SIGNOFF FAIL: ref_spur (the spur withheld
at every corner because the lock window was not within the step's band of the lock point before the
step) and ref_spur_mismatch (sample 3 stopped in its detector run) were not measured; both are mended
in later commits (the README says which), not yet run whole. The README's and the datasheet's tables
are generated from this run. Lock at the corners: tt 0.21 ppm / 1.02 ps, ss_hot 1.02 ppm / 0.29 ps,
ff_cold 0.54 ppm / 0.45 ps; the lock offsets predicted from the block benches' detector (-203.1, -250.1,
-158.9 ps) within 0.0, 1.5 and 0.6 ps of the locked ones. The tuning table's check against full
transients missed by 0.028 % at most over the vco bench's 11 runs.
