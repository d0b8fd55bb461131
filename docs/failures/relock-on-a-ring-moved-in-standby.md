# Relock on the sub-sampling loop alone: the lock flag on a ring that standby had moved

Seen (the model around the logic of commit ee99ba3 and of the tree after it, Icarus 13, by hand,
2026-12-24; the committed tt parameter set; N = 10 to 16 at model/run.py's cold-start seeds; in a copy
of model/model_tb.sv only, the coldstart scenario moved vctrl and C1's node, halfway through the
standby, to where the ring runs a given fraction off N f_ref; the scenario's relock after the exit,
the helper aside as the logic takes it after a short standby):

- The ring moved +0.1, +0.2, -0.2 or -0.3 %: every relock locked true to N f_ref, 0.94 to 1.28 us
  after the exit.
- Moved +0.3 % at N = 12, +0.4 % at N = 10 and 14, -0.4 % at every N: lock rose 0.94 us after the exit
  with the ring's mean over the lock window 0.1 to 0.14 % off (the checks' lock_win, 8 to 16 failures a
  run). The sub-sampling loop had captured: it was pulling the frequency in, 43 to 62 periods from ss_en
  to the window's last miss, overshooting by 0.15 to 0.18 %, with ph_cmp's sign on one side for 38
  periods (N = 10, +0.4 %): the settling waits see the capture of the ring's phase, not that approach.
- Moved +-1.2, +-2 or +-3 % in a 10 us standby, with KEPT_MAX raised to 1500 periods and no fast runs
  watch: in 22 of 24 runs lock rose 0.94 us after the exit on a ring that the sub-sampling loop had not
  captured, with 1 to 88 lock_win failures. At N = 16 a ring 0.78 to 3.3 % off slips 1 / 8 to 1 / 2 of a
  cycle a period against the sampling edges: ph_cmp's runs are 1 to 4 periods, shorter than phwatch's
  beat takes (runs of RUN_L = 4 or more, steady pairs), and fb's edges cross ref's less often than the
  crossing watch's 30-period wait sees (once in 1 / e periods).

Cause: the relock on the sub-sampling loop alone trusts the frequency that vctrl kept. The lock flag's
waits are sized for the capture of the phase; the approach in frequency from a ring moved 0.3 % or more
outlasts them with ph_cmp's sign unchanged, and a ring moved beyond the loop's capture, but within the
crossing watch's 3.3 %, shows neither a beat nor crossings.

Fix (commit 4782b61): KEPT_MAX, the standby under which the relock is the sub-sampling loop's alone, is
sized by the drift that keeps the lock flag true (0.2 %, above), not by the loop's capture: 1500 periods
(30 us), over which the blocks' leak into vctrl (the model's leak_stby: 0.028 mV/us at ss_hot, less at
the other sign-off corners) moves the ring some 0.03 % (rtl/stby.sv gives the sums). After a standby of
KEPT_SURE = 300 periods (6 us) or more, the relock also reads phwatch's new fast output (four runs in a
row within 16 periods) and goes back to the helper on it: with fast, all 24 runs above relocked through
the helper and locked at N f_ref, 2.2 to 3.1 us after the exit. Under KEPT_SURE fast is not read: the
model with white noise of 20 mV rms on the held voltage (model/noise.py, tt, 32 runs, fast read after
every standby) sent 6 of 32 relocks after a 5 us standby back to the helper and over 1.5 us (10 of 32 at
50 mV), against none with the beat alone; at the worst leak seen a standby under 6 us keeps the ring
within the beat's reach. The logic bench's case stby_shift (a 10 us standby, the ring moved 2 %) holds it.

Later (commit 8f52b7d): fast runs are no longer read, since noise on the held voltage made them from a
captured loop (54 of 480 relocks after 10 us back to the helper and over 1.5 us on the logic of commit
4782b61, docs/sweeps/noise-model.md). KEPT_MAX is 3000 periods (60 us), the longest standby in which the
sign-off corners' leak keeps the ring within the 0.2 % above, and a crossing of fb's edges over ref's (a ring
2 % off or more within the relock's wait) takes the relock back to the helper beside the beat: stby_shift
passes on it. A ring moved 0.78 to 2 % is seen by neither before lock (docs/failures/relock-after-long-standby.md).

Not mended: at ff, 125 C (not a sign-off corner; the bias bench of docs/standby.md) the pumps' leak moves
vctrl some 4.6 mV/us, the ring past 0.2 % within about 1.3 us of standby: there a relock after a standby
of 1.3 us to KEPT_MAX can raise lock during the approach, as above (signoff/pending relock_drift_ff_hot; the
first loop's design review named the remedy: the pumps' leaking devices standard-Vt or longer).
