# Lock flag on a capture's approach after a beat; lock kept while the helper pulled the ring away

Seen: the logic bench's seeded sweep (benches/logic/sweep_tb.sv at tt, seeds 1 to 144, by hand,
2026-12-23) on the logic with the lock flag on the sampled phase (commit aa6eed9's):
- Seed 32 (N = 14, 50 MHz): the sampled phase beat (runs of 7 periods), then the loop captured with
  its phase carried across most of the detector's characteristic, ph_cmp's sign unchanged for 29 and
  more periods while the ring ran 0.19 % fast; lock rose 27 periods after the beat (twice the beat's
  run, 14, had passed), the ring 0.11 % off N f_ref over the lock window (model/checks.sv lock_win).
- Seed 115 (an edge case, N = 16, reference 88.26 MHz): a beat of uneven runs (15, 9, then 22): lock
  rose 20 periods after the beat (twice 9 had passed) during the 22-period run, 0.10 to 0.12 % off over
  the window; the beat went on with lock high.
- Seed 38 (N = 10, 50 MHz): a reference phase jump of 0.38 of a period while locked with the helper on;
  the helper's dn pulses took the ring 4 % low within two periods and went on pulling while ph_cmp's
  sign flipped every period; a helper pulse does not drop lock, so the flag stayed high for some 54
  periods more than 0.1 % off.

Cause: lockdet's wait after a beat was twice the beat's run, taken as the time to the beat's next
crossing; the loop that captures after the beat first moves its phase to the stable crossing, which
can take longer than that with the sign held. And the rule that a helper pulse keeps lock (made for
the sporadic pulses of a lock point at the dead zone's edge, and the fight) held too where the helper
pulls a ring that the sub-sampling loop does not hold.

Fix (the logic, commit 9320a19): after a beat, lock waits X_MAX = 48 periods (16 after a crossing, as
before); in lock, a helper event while ph_cmp's sign has changed within the fight's calm wait
(fll_ctl's stir) drops lock to S_SS. Seeds 32 and 115 pass; in seed 38 lock falls three periods after
the jump, and the periods before it (the ring moved before a helper event reached the logic) still
fail the check: 6 periods flagged more than 0.1 % off against 54. What was tried on the way (the same
sweep, seeds 1 to 144, and the model's scenarios, by hand): a beat while locked dropping lock gave the
same 13 failed seeds, and in the model at ff_cold a slow final creep of the sampled phase across the
trip (runs of 31 and 35 periods, taken for a beat) dropped lock after its rise and took the relock to
1.74 to 1.94 us (0.98 us without it); bounding a beat's runs to 24 periods mended that, but the rule
mended no seed, and it was not kept.

Results: docs/logic.md ("What was run").
