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

First attempt (in the tree after commit ee99ba3): KEPT_MAX from 300 to 1500 periods (30 us), sized by the
drift under which the sub-sampling loop's relock raises lock true to N f_ref (0.2 %,
docs/failures/relock-on-a-ring-moved-in-standby.md) at the blocks' measured leak into vctrl, in place of 300
periods sized by the loop's capture at the worst leak seen; a standby of 6 to 30 us then relocked on the
sub-sampling loop alone, watched for fast runs of the sampled phase (phwatch: four of ph_cmp's runs within 16
periods). The model bench's relock row took a 10 us standby beside the 5 us one: 1.34 to 1.40 us at the three
corners once the relock waited RE_SETTLE = 50 periods for the capture of the phase (lockdet). A standby of
30 us or more still relocked through the helper, 1.6 to 2.9 us in the model at the three corners, and under
noise on the sampled phase (model/noise.py, commit 4782b61) fast runs from a captured loop whose lock value
lies within the noise of ph_cmp's trip sent relocks after 10 us back to the helper: at 10 mV rms 1 of 32 at
tt over 1.5 us, at 20 mV rms 6, 0 and 8 of 32 at tt, ss_hot and ff_cold (docs/sweeps/noise-model.md).

Second attempt (in the tree now): the path is no longer chosen on runs of ph_cmp's sign, and KEPT_MAX is 3000
periods (60 us). A ring that standby's leak cannot have moved beyond 0.2 % relocks on the sub-sampling loop
alone: at the worst leak measured at a sign-off corner (0.028 mV/us at ss_hot, the block benches' standby deck
in the model bench; the bias bench's older transient figure there, 0.10 mV/us) 60 us moves vctrl 1.7 (6) mV,
0.06 (0.2) % of f in the slowest band. The fast runs are not read (phwatch has no such output now); until the
relock locks, a beat of the sampled phase (two steady pairs of runs: the ring within 0.78 % at N = 16, not
captured) or a crossing of fb's edges over ref's (lockdet's moved, the ring off by a reference period within
the relock's wait, 2 % and more: fb and ref alone, no noise of the held voltage in it) takes it back to the
helper. The model bench's coldstart scenario now takes standbys of 5, 10, 35 and 70 us at each N (the first
three under KEPT_MAX, the last over it), and the relock row takes the worst of all four. The model at tt on the
committed parameter set (model/run.py by hand, 2026-12-25): 1.339 to 1.359 us after 5, 10 and 35 us at every
N; 1.699 to 2.019 us after 70 us, through the helper. At ss_hot (the model bench's parameter set there) the
relock after 70 us at N = 10 raised lock on the loop's swing back from the helper's pull (the ring +1.9 % at
the hand-over, -0.25 % 60 periods after ss_en), off N f_ref over the lock window in 13 periods: in a relock
after standby through the helper lock now waits HO_WAKE = 80 periods from ss_en (lockdet) in place of
HO_SETTLE's 60, and the relock after 70 us is 2.02 to 2.20 us at tt, 2.16 to 2.42 us at ss_hot and 2.12 to
2.42 us at ff_cold, every lock true (the same runs). The logic bench's case stby_shift (the ring moved 2 %
in a 10 us standby) relocks through the helper on the crossing, and lock comes at N f_ref. What it gives up:
a ring moved 0.78 to 2 % in a standby under KEPT_MAX, which the sign-off corners' leak does not reach, is
seen by neither the beat nor a crossing before lock (at ff, 125 C it is reached: signoff/pending
relock_drift_ff_hot).

Third attempt (by hand, not in the tree): every standby relocked on the sub-sampling loop alone, KEPT_MAX
choosing only the lock's wait, 70 periods from ss_en in place of RE_SETTLE's 50 after a standby of KEPT_MAX
or more (covering the approach from a ring moved 0.3 to 0.4 %, 43 to 62 periods to the lock window's last
miss in the note above). The model at tt (a copy of model_tb that moved vctrl in the middle of a 70 us
standby to where the ring ran a given fraction off N f_ref; N = 10 and 16, 2026-12-25): the ring not moved
1.739 us at both N, over 1.5 us; moved +0.3, +0.4 or -0.4 % 1.739 us, lock true; moved +0.6 % at N = 10 and
+1 % at both N, the lock flag off N f_ref (2, 11 and 30 lock_win and lock_freq failures: neither the beat nor a
crossing came before the wait ended); moved +0.6 % at N = 16 and +2 % at both, back to the helper, 2.86 to
3.26 us. Not adopted: no faster, and the lock flag not true to the ring's frequency.

Why a longer standby stays over 1.5 us (the relock row's analysis): after a standby the logic knows the
ring's frequency only from the leak and the standby's length. Within 1.5 us of the exit (ss_en comes 0.3 us
after it, the sub-sampling loop's capture takes 17 to 44 periods to settle) the logic has no reading of the
ring's frequency fine enough to tell a ring kept within 0.2 % from one moved 0.3 to 2 %: the sampled phase
slips N e ring cycles a period, a sign change only every 1 / (2 N e) periods (31 at 0.1 %, N = 16) and,
where the lock value lies at ph_cmp's trip, as often from noise; fb's edges cross ref's only once in 1 / e
periods (500 at 0.2 %); the band search's race resolves 1 / k in k periods. A ring that may have moved must
then either wait out the loop's approach (70 periods and more from ss_en: 1.7 us) or go through the helper
(2.0 to 2.4 us, with lock true). Only less leak into vctrl in standby lengthens KEPT_MAX (signoff/pending coreclk:spec:relock).
