# The phase step's pair at every corner (make agree)

`make agree` runs the loop bench with `CORECLK_STEP_CORNERS=all`: at tt, ss_hot and ff_cold the 30 ps
reference phase step as the difference of a held and a stepped closed-loop run of one deck from the
same preset (benches/loop.py, measure.step.paired_step), and the model's step over the same record.
The sign-off runs the pair at tt alone (STEP_CORNERS): at every corner the pairs were CI's longest path
and some 75 CPU-minutes a corner more than a lock run (docs/failures/ci-over-its-time.md). This page
is kept by hand; each line names its run.

| corner | transistors: 2 % settling, overshoot | model over the same record | settle_err_pct (at most 20 %) | overshoot_err_pct (at most 20 %) | run |
|---|---|---|---|---|---|
| tt | 717.7 ns, 15.19 % | 795.6 ns, 14.54 % | 10.87 met | 4.28 met | `signoff sim signoff/coreclk.toml loop --corner tt --samples 0 -j 1` on the tree of commit e58ec60 (its presets' first round three runs), 2026-12-20; the record 53 periods after the step |
| ss_hot | not run | | | | |
| ff_cold | not run | | | | |

Not run: ss_hot and ff_cold. Three runs of `.ci/run` with the pair at every corner were stopped before
their closed loops ended (after 38, 10 and 41 minutes; docs/failures/ci-over-its-time.md), so neither
corner's pair has a figure yet; `make agree` is the command that gives them.
