# model sweep: relock after a standby longer than the logic keeps its loop takes over 1.5 us

Seen (`make sweep-model`, docs/sweeps/model.md, the run of 2026-12-20 on commit 23a8236; the model
on each corner's block benches): after a standby of 0.5 or 5 us the relock is 0.84 to 0.86 us at
every corner, N and reference phase (the model bench's relock_us, 0.859 us, is one of these: a
5 us standby at phase 0). After a standby of 20 us it is 1.06 to 1.70 us at tt, up to 1.84 us at
ss_hot and 1.82 us at ff_cold: over the specification's 1.5 us in a share of those cases at each
corner (the sweep's tables give the count at each N). The sign-off does not see it: its relock row
is judged on the 5 us standby.

Cause: after a standby shorter than KEPT_MAX = 300 reference periods (6 us) the logic relocks on
the sub-sampling loop alone, the helper aside: in that time vctrl drifts by at most 24 mV at the
worst leak (the head of rtl/stby.sv), inside the loop's capture. After a longer standby it relocks
through the helper (its enable, blanking and silence count, then the hand-over to the sub-sampling
loop and the lock count), 0.2 to 1 us more than the short path.

Fix (later, in the tree after commit ee99ba3): KEPT_MAX is 1500 periods (30 us), sized by the drift
under which the sub-sampling loop's relock raises lock true to N f_ref (0.2 %, docs/failures/relock-on-a-ring-moved-in-standby.md)
at the blocks' measured leak into vctrl, in place of 300 periods sized by the loop's capture at the
worst leak seen; a standby of 6 to 30 us then relocks on the sub-sampling loop alone, watched for fast
runs of the sampled phase. The model bench's relock row now takes a 10 us standby beside the 5 us one:
0.94 to 1.26 us at the three corners (by hand on that tree), and 1.34 to 1.40 us once the relock waited
RE_SETTLE = 50 periods for the capture of the phase (lockdet; the commit after). A standby of 30 us or more still relocks
through the helper, 1.6 to 2.9 us in the model at the three corners (signoff/pending
relock_long_standby). The specification's limit is not changed.
