# Lock at a neighbouring harmonic with the helper aside

Seen: the logic bench's case stby_kick, on the logic of commit 79303a6 at the committed tt parameter
set (Icarus 13, by hand, 2026-12-22). Locked at N = 16, a short standby (the helper stands aside on its
exit), in which the bench moves vctrl and C1's node to 1.151 V, where the ring runs at 850.1 MHz,
(N + 1) f_ref: lock rose 921 ns after the standby's exit at 850 MHz (the checks' lock_freq), and fell
again within 100 periods when the cycle-slip watch saw fb two periods off.

Cause: with the helper aside its detector is off (pfd_dz and fll_cp share fll_en), and lockdet counted
every such period as silent (`quiet | aside` in pll_ctrl): lock rose on the count of periods alone. The
sub-sampling loop alone holds any harmonic of the reference, so nothing in the logic measured the
frequency before lock; the cycle-slip watch ran only once locked, and only a slip of two whole periods
(32 periods at 6.25 % off) took the loop back to the helper. The logic bench had no case with the
helper aside and the frequency off: the short standby's relock left vctrl where it was.

Fix: the watch of fb against ref runs while the helper stands aside in S_SS too, and on into S_LOCKED
(seq's mon): a slip of two periods there takes the loop back to the helper, and lockdet's crossing watch
(fb's rising and falling edges, each against the Gray count of ref edges) raises moved when both of
fb's edges have crossed a ref edge. moved restarts lock's settling wait while the helper stands aside,
and takes lock down to S_SS in S_LOCKED: no crossing over the wait's 30 periods bounds the ring's mean
error to 1 / 30 (3.3 %), below the harmonics' spacing. On this logic stby_kick passes: lock 2341 ns after
the exit, at N f_ref. The bound is coarse: the sweep's cases with the helper aside and the ring 0.9 to
1.7 % off still raise lock for some tens of periods between crossings (signoff/pending, lock_far).
