# Cold start: 5.1 to 5.7 us at ss_hot against the 5 us row (open)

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
