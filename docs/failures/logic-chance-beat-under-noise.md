# A chance beat of the sampled phase under noise took a captured loop back to the helper

Seen: the model's cold start and relock with white Gaussian noise added to the held voltage at each of
ph_cmp's decisions (model/ph_cmp.sv's study option; model/noise.py, `make noise-model`, 2026-12-24), on
the logic of commit 9320a19, where one steady pair of runs of ph_cmp's sign (two runs of 4 periods or
more, neither over twice the other) was a beat. The benches are noiseless, and the rules had been made
on them. At tt, N = 12, 10 mV rms: the fight set the helper aside, the sub-sampling loop held its lock
point with the sign flipping at random, a chance pair came, seq took it for a beat with the helper aside
and went back to the helper (S_FLL); the fight set it aside again, and this came round twice before lock
rose, 6.91 us after pgood (noise seed 2). Figures of the whole study on that logic: docs/sweeps/noise-model.md.

Cause: where the lock value lies within the noise of ph_cmp's trip, the sign is a coin: a steady pair
comes by chance some 7.5 times in 1000 periods (counted on a fair coin's runs), so a wait of 50 periods
meets one with a chance of about 0.3. A beat's own runs are regular and come one after another.

Fix (commit 2ae827a): a beat is two steady pairs in a row (three runs in turn); by chance 0.9 times in
1000 periods. A beat is still seen from its third run. The cost in the noiseless sweep: seed 32, whose
beat before the capture had uneven runs (4, 6, 14, 7: no two steady pairs in a row), fails again (lock
0.11 % off over the lock window on the capture's approach); seed 48 passes. On the way: one pair for the
lock's wait and two for the actions (the helper back, the fight's count cleared) kept seed 32 but left
cold starts past 5 us under noise (16 of 144 runs at 5 to 50 mV); three runs of 4 without the ratio took
a settling loop's crossings for beats (cold start 7.27 us at ff_cold, noiseless); a pair bounded to runs
of 24 or less failed three more sweep seeds. Results: docs/sweeps/noise-model.md and docs/logic.md.
