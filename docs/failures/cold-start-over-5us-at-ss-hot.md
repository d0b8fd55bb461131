# Cold start: 5.1 to 6.4 us at ss_hot against the 5 us row (fixed by the fourth attempt)

Seen: the model bench in the whole sign-off run (`.ci/run` on a clean clone of commit 0ff89fb,
2026-12-19; block figures measured on the schematic at each corner): cold start at tt 4.69 us (worst
of N = 10 to 16), at ss_hot 5.09 (N = 12) to 5.71 us (N = 14).

The three attempts, each in the model around the real logic:
1. The first logic (10 uA helper, a retry after a fight, lock after 16 silent periods): 6.1 to 6.9 us
   at tt on the first measured tt set (N = 12 to 16; N = 10 had no band then), most of it the
   helper's underdamped pull-in (zeta 0.21, about 4 us to settle: docs/failures/fll_cp-helper-underdamped.md)
   and a retry after a fight that handed over to the same lock point.
2. The helper's current from 10 to 40 uA (fll_cp): 4.2 to 4.4 us at tt on that set with the helper's
   figure changed; on the set measured on the repaired cells, 4.15 to 5.31 us (N = 10 the worst: a
   fight and its retry cost about 1 us).
3. The first fight sets the helper aside at once (RETRY_MAX = 0), and the lock flag waits 25 periods
   of the sub-sampling loop's settling (needed so that it does not fall again,
   docs/failures/logic-lock-flag-falls-after-relock.md): 4.31 to 4.97 us at tt on the committed set,
   4.69 us at tt in the whole run, 5.71 us at ss_hot.

Where the time goes at ss_hot (reasoned from the logic's fixed waits and the corner's block figures,
not split by a run): the waits before the search are fixed in reference periods (1.2 us, set by vref's
recovery of 1.11 us at ss_hot); the search's races are longer where the ring is slower; vtsw settles
in 1.56 us there with the larger filter (docs/failures/vtsw-slow-with-the-larger-filter.md); the
helper's dead zone is 2.13 ns (1.57 at tt) and its pull-in, on the filter re-derived for the
sub-sampling loop, is slower; lock waits LOCKCFG silent periods and 25 of settling.

Not fixed in this change. What would buy the 0.7 us: the vtsw remedy (the search's steps see VL and
VH at once), a helper pull-in that does not wait on the filter's large C1 (a helper current scaled
with the filter, or the sub-sampling loop enabled earlier), and the bias and vref waits taken from the
block benches at the corner rather than fixed for the slowest.

## The fourth attempt (fixed)

Before it, the whole run of commit e9764d6 (.ci/run on a clean clone, 2026-12-22) read 4.83 / 6.43 /
4.67 us (tt / ss_hot / ff_cold; N = 10 the worst at ss_hot). Split by the model's events at ss_hot
(`signoff sim signoff/coreclk.toml model --corner ss_hot` on that tree, by hand): the waits before the
search 1.33 us, the search 1.77 to 2.81 us (its races at VH ran on a vctrl still rising towards VH, up
to 45 periods at N = 16), the helper 1.07 to 2.57 us (at N = 10 its phase crept to the dead zone's edge
for some 2 us, passing pulses down to the model's 1 ps floor), the hand-over to lock 0.52 to 0.76 us.

What changed, each from a block figure or a failure seen:
- vtsw gained a search divider of its own, on while vt_lo or vt_hi is high (the cell's sheet;
  docs/failures/vtsw-search-divider-footer-leak.md for its first cut): vctrl is held through about
  1.3 to 1.7 kohm (r_vtsw_lo, r_vtsw_hi) instead of vref's 21.7 kohm, t_vtsw 0.63 / 0.82 / 0.46 us
  against 2.5 to 2.7 us. The search no longer waits for vref's recovery (T_VREF, 1.2 us): it starts
  T_RING after ring_en, 1.01 us after pgood.
- The model's helper detector drops pulses narrower than the cell's own narrowest (fll_gap_up,
  fll_gap_dn: 0.14 / 0.21 / 0.11 ns at tt / ss_hot / ff_cold, a new deck in the block benches), where
  the transistor cell is silent; the model passed every pulse down to 1 ps before.
- The fight rule counts events of one direction however far apart (FIGHT_N = 4), since with the gap
  a lock point just outside the dead zone gave sporadic events and the old rule held the loop in the
  hand-over for good (docs/failures/logic-fight-rule-with-sporadic-pulses.md).
- The lock's settling wait counts from the sub-sampling loop's last disturbance (a helper event, the
  helper's standing aside, ss_en's rise), not from ss_en's rise alone, and is 30 periods, not 25: this
  costs time on the paths with a fight, and buys the lock flag's truth (docs/logic.md).

Result: the model's scenarios (`python3 model/run.py`) with this tree's logic on the block figures that
the model bench wrote at each corner on this tree (`signoff sim signoff/coreclk.toml model --corner C
--samples 0`, by hand, 2026-12-22): cold start 4.45 / 4.77 / 4.25 us (tt / ss_hot / ff_cold, worst over
N = 10 to 16), relock 0.959 / 0.999 / 0.959 us. The design's target of 3 us is not met: at ss_hot the
search takes 1.29 to 2.07 us and the hand-over and lock 0.6 to 1.2 us (docs/logic.md).
