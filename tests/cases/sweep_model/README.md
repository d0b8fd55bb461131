# Cases of the model's sweep (tests/test_sweep_model.py)

- `short_stby.events`: the events file of model/run.py's coldstart scenario at N = 16 on the committed
  tt parameter set (seed 14, reference phase 0, standby 5 us), as the model wrote it: pgood at
  0.100 us, lock at 4.670 us, standby exit at 10.671 us, relock at 11.510 us; the helper stays off
  after the exit.
- `long_stby.events`: the same at reference phase 1/8 (seed 114) with a standby of 20 us, as the model
  wrote it: pgood at 0.100 us, lock at 4.660 us, exit at 25.661 us, fll_en at 25.970 us, relock at
  26.860 us.
- `no_lock.events`: short_stby.events cut at 3.3 us and written on by hand as a run that never locks:
  the bench's time-outs, standby and the end line.
- `garbled.events`: short_stby.events with one line cut short.
- `limits.toml`: made-up limits (cold start 4.5 us, relock 1.0 us), not the specification's.

The model writes a `false_locks K` line before its end line since the lock flag's checks off N f_ref
became a figure of model/run.py; the three whole cases above gained that line by hand, with K = 0
(their runs had no failed check: their end lines say failures=0).
