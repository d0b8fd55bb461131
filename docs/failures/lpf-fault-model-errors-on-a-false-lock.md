# The loop filter's fault: the model bench ended in an error, and the fault went uncaught

Seen: the whole run of commit b105a70 (.ci/run on a clean clone, 2026-12-22): SIGNOFF FAIL on faults,
2 of 3 caught: "lpf_long_resistor: no item of spec:phase_margin went from pass to fail (error
phase_margin: 2 of 3 runs gave no value)". Under the fault (the loop filter's resistor two and a half
times its length, R1 38.6 kohm at tt) model/run.py exited 1 at tt and ss_hot: the checks' lock_freq
failed in the cold start (tt, N = 12; ss_hot, N = 10 and 16) and in the lor run, so the model bench
printed no figure, and the phase margin that the fault moves (from loop.py) was never judged.

Cause: under the fault the helper hands over with the ring some 2 % off (a quick swing of vctrl through
R1's larger kick crosses the dead zone, and the detector's narrowest pulse, 0.14 ns at tt, hides the
crossing's pulses), the sub-sampling loop, at some 39 degrees of margin, does not capture, the helper's
one-way events count as a fight, it is set aside, and lock rises with the ring at 590 MHz for 600. The
model caught the false lock (the checks' lock_freq), and run.py took every failed check as an error of
the run, the false lock too, though it is a figure of the design: the cold start to a valid lock.

Fix: model/run.py takes a run whose lock flag the checks found off N f_ref (model_tb's new `false_locks`
line in the events file) as a run that never locked validly: its cold start and relock, or the lor
run's lor_periods, print as the time-out, which fails those rows; every other kind of failed check
stays an error. On that run's block figures under the fault the model then prints cold start 20 us
(tt, ss_hot; 5.47 us at ff_cold), relock 20 us, and exits 0, so phase_margin is judged; on this tree's
own block figures nothing changes (4.45 / 4.77 / 4.25 us). The false lock itself under the fault, a
loop with 39 degrees of margin, stays a fault of the circuit that the rows now show.
