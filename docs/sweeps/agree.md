# The phase step: its size, at ff_cold, and the pair at every corner

The sign-off's loop bench runs the phase step's pair of closed loops (a held and a stepped run of one
deck from one preset, benches/loop.py, measure.step.paired_step) at tt, ss_hot and ff_cold, and the
model's step on the same block figures; `make loop CORNER=...` runs it at one corner. `make agree`,
which ran the pair at the corners where the sign-off did not, is gone. This page is kept by hand;
each line names its run. The whole run's figures at each corner are the README's and the datasheet's.

## The step's size, chosen at ff_cold

Run by hand (2026-12-22) on the decks of one loop bench run at ff_cold (`make loop CORNER=ff_cold` on
the tree of commit 34f61ee: band 11, dlsb 0, preset vctrl 0.8588 V, the step at 161.148 ns): the held
run and stepped runs of 60, 90 and 120 ps, each 64 periods after the step, with the sign-off's own
`.spiceinit` (`set ngbehavior=hsa`, which the sign-off's runs read; a first set of the same runs made
without it parted from the bench's held run by up to 14 ps and is not used). The held run of 64
periods equals the bench's own held run (986 ns) crossing for crossing over their common length.
Transistors: `measure.step.paired_step` over 41, 50 and 64 periods. Model: model/run.py phase_step on
that run's block figures (its lag figures of the first cut of the lag deck, 0.90 ns and 1.725 ns),
over 50 periods.

| step | transistors: 2 % settling, overshoot (41 / 50 / 64 periods) | model: settling, overshoot | settle_err_pct | overshoot_err_pct |
|---|---|---|---|---|
| 60 ps | not settled / 788.1 ns, 14.15 % / 788.1 ns, 14.15 % | 597.3 ns, 16.01 % | 24.2 | 13.1 |
| 90 ps | 599.5 ns, 13.31 % (each record) | 601.3 ns, 15.82 % | 0.3 | 18.8 |
| 120 ps | 582.5 ns, 14.80 % (each record) | 606.4 ns, 15.68 % | 4.1 | 5.9 |

- The pair's difference carries some +-1 to 2 ps of its own after the step, whatever its size: after
  40 periods the 60 ps response lies between 0.987 and 1.019 of the step, the 90 ps one between 0.995
  and 1.015, the 120 ps one between 0.991 and 1.015. A 60 ps step's 2 % band (1.2 ps) is inside that
  scatter, and its settling is where the scatter last leaves the band (788 ns), not the loop's.
- The bench's own 60 ps pair of that run (41 periods) ended at 1.009 of the step, unsettled.
- At 120 ps the first periods after the step lie on the model's: 0.197, 0.427, 0.652, 0.846 of the step
  on the transistors, 0.185, 0.431, 0.660, 0.841 in the model. Both are large-signal there alike (the
  sampled sine at 0.60 rad, the pumps' tanh near i_sat), as benches/loop.py's head says.
- Not run: the three sizes at tt and ss_hot (the whole run's pair there is at 120 ps); a step of 30 ps
  at ff_cold on this tree.

## Earlier runs

| corner | transistors: 2 % settling, overshoot | model over the same record | settle_err_pct | overshoot_err_pct | run |
|---|---|---|---|---|---|
| tt | 717.7 ns, 15.19 % | 795.6 ns, 14.54 % | 10.87 met | 4.28 met | 30 ps; `signoff sim signoff/coreclk.toml loop --corner tt --samples 0 -j 1` on the tree of commit e58ec60, 2026-12-20; the record 53 periods after the step |
| ss_hot | 782.9 ns, 13.5 % | 838.4 ns, 10.5 % | 7.1 met | 22.3 unmet | 30 ps; `make agree` on a fresh clone of commit 5f6a4a4, 2026-12-21, before the model's lag and vctrl capacitance |
| ff_cold | not measured (1.025 of the step at the record's end, 41 periods) | | | | the same run |
