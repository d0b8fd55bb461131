# make noise-model: the model's cold start and relock with noise on the sampled phase

`make noise-model` (mk/model.mk; model/noise.py) runs model/run.py's coldstart scenario (power-good to
lock at N = 10, 12, 14 and 16 with run.py's fixed seeds, then run.py's standbys, each with its relock: on
this tree 5, 10, 35 and 70 us, the relock counted the worst of them and, apart, the worst of those under
KEPT_MAX; before commit 8f52b7d a 5 us standby and, from commit 4782b61 on, a 10 us one) with white Gaussian
noise of SIGMA volts rms added to the held voltage at each of ph_cmp's decisions (model/ph_cmp.sv,
+cmp_noise_v; off in every other bench), for each SIGMA over 8 noise seeds: 32 runs a SIGMA. It prints the
worst cold start and relock of a SIGMA's runs and how many of them miss the specification's bounds (cold
start within 5 us, relock within 1.5 us; a run with no lock is a miss). No row reads it: the benches of
the sign-off are noiseless. What it leaves out: the noise is white and lumped at the comparator (the
sampled phase's own noise is partly the loop's in-band noise, which is correlated from period to
period), and its level on the chip is not known; the held voltage's slope at lock, some 3.2 mV a ps at
tt (the detector's sheet, det_slope_800), times a few ps of sampled phase error gives some 10 to 25 mV.

Runs of the logic of commit 8f52b7d (the relock after a standby under 60 us on the sub-sampling loop alone,
taken back to the helper only by a beat of the sampled phase or a crossing of fb's edges over ref's; no fast
runs read; a relock through the helper after standby waits HO_WAKE = 80 periods), model/noise.py by hand,
2026-12-25 (NOISE_SIGMAS_MV = 0,10,20,50, NOISE_SEEDS = 1 to 8, two runs at a time a corner, three corners
side by side): each run a cold start and then the model bench's four standbys in turn, 5, 10 and 35 us
(under KEPT_MAX) and 70 us (over it, through the helper); tt, ss_hot and ff_cold on the parameter sets that
`signoff sim signoff/coreclk.toml model --corner C --samples 0` measured on commit 115b7b7's cells (the
same cells), 9782 / 10323 / 10333 s of Icarus CPU. Each cell: worst cold start / runs over 5 us; worst
relock after the standbys under KEPT_MAX / runs over 1.5 us; worst relock after 70 us (every run's over
1.5 us). No run counted a false lock (lock_freq, lock_win), an afc_err or a failed check.

| sigma (mV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 4.41 / 0; 1.36 / 0; 2.24 | 4.83 / 0; 1.40 / 0; 2.42 | 4.55 / 0; 1.36 / 0; 2.42 |
| 10 | 4.45 / 0; 1.36 / 0; 2.46 | 4.95 / 0; 1.40 / 0; 2.54 | 4.83 / 0; 1.36 / 0; 2.56 |
| 20 | 4.89 / 0; 1.36 / 0; 2.76 | 4.85 / 0; 1.40 / 0; 2.96 | 4.89 / 0; 1.36 / 0; 2.62 |
| 50 | 4.41 / 0; 3.26 / 1; 3.26 | 4.91 / 0; 2.98 / 1; 2.98 | 4.57 / 0; 3.00 / 1; 3.00 |

Up to 20 mV rms, some of the 10 to 25 mV estimated above, no relock under KEPT_MAX of 288 (96 a corner)
went back to the helper, and their worst is the noiseless one (1.36 / 1.40 / 1.36 us). At 50 mV rms one of 96 at each
corner did, taking 2.98 to 3.26 us (tt N = 14 noise seed 2, after 10 us; ss_hot N = 16 seed 7, after 5 us;
ff_cold N = 10 seed 2, after 10 us; their events files: ss_en low and fll_en high 0.78 to 1.02 us after ss_en's
rise, the helper back before lock; of the relock's ways back only the beat reads ph_cmp, so a chance beat,
not told apart in the events). The relock after 70 us takes the helper's path at every level, its worst
2.24 to 3.26 us over the levels and corners.

Runs of the logic of commit 4782b61 (the relock after a standby under 30 us on the sub-sampling loop
alone, phwatch's fast runs read after a standby of 6 us or more), `make noise-model`'s command by hand on
commit 6cdabbf, 2026-12-24 (NOISE_SIGMAS_MV = 0,5,10,20,50, NOISE_SEEDS = 1 to 8, two runs at a time a
corner, three corners side by side; the parameter sets as below), 4439 to 4644 s of Icarus CPU a corner.
Each cell: the worst relock / runs over 1.5 us, after the 5 us standby and after the 10 us one. The cold
starts are those of commit 2ae827a's table below, to the printed digit, and no run counted a false lock or
a failed check.

| sigma (mV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 1.18 / 0, 1.20 / 0 | 1.24 / 0, 1.26 / 0 | 0.98 / 0, 0.98 / 0 |
| 5 | 1.18 / 0, 1.20 / 0 | 1.24 / 0, 1.26 / 0 | 0.98 / 0, 0.98 / 0 |
| 10 | 1.18 / 0, 3.36 / 1 | 1.24 / 0, 1.26 / 0 | 0.98 / 0, 0.98 / 0 |
| 20 | 1.44 / 0, 3.60 / 6 | 1.62 / 1, 1.26 / 0 | 1.28 / 0, 3.08 / 8 |
| 50 | 1.66 / 1, 3.40 / 10 | 1.46 / 0, 3.02 / 10 | 1.28 / 0, 3.18 / 19 |

The relock after 5 us (fast not read) is that of commit 2ae827a's logic. After 10 us, fast runs from a
captured loop whose lock point lies within the noise of ph_cmp's trip send the relock back to the helper,
and it then takes up to 3.0 to 3.6 us (at tt 15 of the 17 relocks over 1.5 us are at N = 14, at ss_hot
7 of 10 at N = 16, at ff_cold 13 of 27 at N = 10 and 11 at N = 16). No relock locked on a ring off
N f_ref. The noiseless relock after 10 us through the helper, on the logic before (KEPT_MAX
300 periods), was 1.70 to 1.92 us at tt. Not run again on commit d9f8f44's logic, whose relock after a
short standby waits a fixed 50 periods from ss_en in place of the crossing waits (lockdet's RE_SETTLE):
there the noise can no longer lengthen the relock through ph_cmp's crossings, only through a beat or fast
runs sending it back to the helper.

Runs, by hand, 2026-12-24 (Icarus 13; NOISE_SIGMAS_MV = 0,5,10,20,50, NOISE_SEEDS = 1 to 8, two runs at a
time a corner, three corners side by side): tt on the committed parameter set (tests/cases/model_params_tt),
ss_hot and ff_cold on the parameter sets that `signoff sim signoff/coreclk.toml model --corner C` measured
on this tree's cells (MODEL_PARAMS=FOLDER). Each cell: worst cold start / runs over 5 us; worst relock /
runs over 1.5 us. No run counted a false lock (lock_freq, lock_win) or a failed check.

The logic of commit 2ae827a (a beat: two steady pairs of ph_cmp's runs in a row), some 1150 to 1175 s of
Icarus CPU a corner:

| sigma (mV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 4.65 / 0; 1.18 / 0 | 4.83 / 0; 1.24 / 0 | 4.55 / 0; 0.98 / 0 |
| 5 | 4.65 / 0; 1.18 / 0 | 4.83 / 0; 1.24 / 0 | 4.55 / 0; 0.98 / 0 |
| 10 | 4.99 / 0; 1.18 / 0 | 4.95 / 0; 1.24 / 0 | 4.83 / 0; 0.98 / 0 |
| 20 | 4.89 / 0; 1.44 / 0 | 4.85 / 0; 1.62 / 1 | 4.89 / 0; 1.28 / 0 |
| 50 | 4.89 / 0; 1.66 / 1 | 4.91 / 0; 1.46 / 0 | 4.57 / 0; 1.28 / 0 |

The logic of commit 9320a19 (a beat: one steady pair; the same runs with --rtl on its rtl/), some 1150 to
1200 s a corner:

| sigma (mV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 4.65 / 0; 1.18 / 0 | 4.83 / 0; 1.24 / 0 | 4.55 / 0; 0.98 / 0 |
| 5 | 4.65 / 0; 1.18 / 0 | 4.83 / 0; 1.24 / 0 | 5.37 / 3; 0.98 / 0 |
| 10 | 6.91 / 6; 1.18 / 0 | 5.13 / 1; 1.24 / 0 | 5.69 / 6; 0.98 / 0 |
| 20 | 5.89 / 2; 3.06 / 3 | 6.95 / 6; 1.62 / 1 | 5.69 / 4; 2.82 / 1 |
| 50 | 5.69 / 1; 2.54 / 6 | 5.89 / 4; none / 7 (one run ended in afc_err at the pull-in's bound) | 5.69 / 1; 3.58 / 7 |

On commit 2ae827a the margins stay thin: at 10 mV the worst cold start is 4.99 us at tt, and two relocks
of 480 runs missed 1.5 us (1.62 us at ss_hot, 20 mV; 1.66 us at tt, 50 mV).
Not read further. Not run: the logic's static fight under noise where the helper's charge does not hold
the sampled phase off the trip, and any noise on the transistors (ngspice's devices are silent in
transient).
