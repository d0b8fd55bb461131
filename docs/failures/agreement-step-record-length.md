# loop bench: the model's and the transistors' step measured over records of different length

Seen (agree_settling, agree_overshoot; the whole run of commit 48c9a33 on the drawn blocks): the
30 ps reference phase step at N = 16 settles to 2 % in 323 ns with 3.14 % overshoot on the
transistors at tt, and in 792 ns with 14.5 % in the model on the same block figures (145 % and
360 % apart, against 20 %); at ff_cold 358 ns / 6.94 % against 674 ns / 18.3 %; at ss_hot the
transistor record was not measured (it ends at 1.13 of the step, not back at the lock point). The
pending rows read that the model was slower than both the transistors and the loop's equations.

What was run (2026-12-19, on that run's own tt, ss_hot and ff_cold parameter sets):
- `model/loop.py` on each folder now also gives the sampled loop's step, measured as the benches
  measure it (measure.step.step_response: the level before the step, the final value from the last
  three periods of the record) over records of 25 and 75 reference periods after the step. At tt:
  402 ns / 4.46 % over 25 periods, 788 ns / 14.3 % over 75. The equations agree with the
  real-number model (792 ns / 14.5 % over its record of 75 periods) within 1 %: the statement that
  the model is slower than the equations was wrong, and is taken out of the pending rows.
- model/run.py's phase step (the real-number model), its record cut to the transistor bench's 25
  periods after the step: 403 ns / 4.37 % at tt; at ff_cold and ss_hot it does not settle within
  25 periods (the last three periods spread over 2.14 % of the step at ff_cold; the record ends at
  1.125 of the step at ss_hot), as the transistor record at ss_hot does not.

Cause: the loop's step has a slow tail (its filter zero, 1 / (2 pi R1 C1) = 0.55 MHz with
R1 C1 = 288 ns, lies at a quarter of its 2.2 MHz crossover): at tt the response peaks at 1.14 of the step 14
periods after it and falls back by about half a percent a period. The transistor run holds 25
periods after the step (benches/loop.py, STEP_PERIODS), the model's 75. Over 25 periods the
final value is taken on the tail (about 1.04), which shortens the settling and shrinks the
overshoot that the measure reads; over 75 it is the lock point. The two figures were measured one
way but over different records.

What is left: on the same 25 periods the model and the transistors still differ at tt (403 against
323 ns, 25 % apart; 4.37 against 3.14 %, 39 % apart), and the model does not settle within them at
ff_cold and ss_hot. Whether the transistors carry the same tail can only be seen on a longer
transistor record: 50 more reference periods are 1 us more of the closed loop at each corner,
about 35 more minutes of the sign-off's longest run, which CI's time does not hold. The rows stay
unmet, with these figures, in signoff/pending. Not changed: neither record, nor the measure.

## The record taken from the model, both measured about the lock point (later session)

What was changed: measure/step.py now measures a step about the lock point before the step (r = 1) on
both sides, over the first `periods` periods after it (a record shorter than that fails), and a
record whose last 3 periods are not within 2 % of the lock point fails as unsettled instead of
being measured about its own tail. record_periods gives the record's length from the model's settling:
25 % more, then the 20 periods of the lock window, at least 60 and at most 110 periods. The loop bench
runs the model's step first at a corner (model/run.py phase_step, in the band that the transistor loop
runs in, 200 periods past the step), takes the transistor record's length from it, and cuts the
model's record to the same length; the lock figures and the spur are taken over the record's last 20
periods, the spur only where each of them lies within the step's 2 % band of the lock point before
the step. The loop starts at the corner's own lock offset, from the block benches' detector and pump
figures, with a 2 ps phase error, and is given 10 periods before the step.

What was run (`signoff sim signoff/coreclk.toml loop --corner tt --samples 0`, once, on the working
tree of commit 0e7327f with other benches' changes in progress; the drawn blocks' extracted netlists):
the model on that run's block figures settled in 794.6 ns with 14.5 % overshoot over 200 periods, so
the record was 70 periods (1666 ns of closed loop in all). The transistor step was not measured: the
phase error moved 9.8 ps over the 5 periods before the step, the answer to a kick from the pumps'
start-up after ss_en (docs/failures/loop-bench-pump-enable-start-kick.md), so settle_err_pct and
overshoot_err_pct were not printed and the rows stay unmet. The per-period record after the step
(printed by the bench) still drifts from -197 to -203.6 ps over its 70 periods, the tail of that kick
under the step's response. ss_hot and ff_cold were not run in this session (the tt run's closed loop
took 2811 s of CPU, 1.68 CPU-seconds per ns on a loaded machine).

## The lock point before the step was not the final one (the whole run of commit 9b5099f)

Seen (`.ci/run` on a clean clone of commit 9b5099f, 2026-12-20, the loop bench at tt): the first
sampling edge after fll_en came -205.3 ps from its crossing (placed -205.1 ps, the predicted lock
offset -203.1 ps and a 2 ps phase error); by the step, 10 periods on, the phase error sat at -199.8 ps,
still within 0.4 ps over the 5 periods before it; after the step it returned to -197 ps within 12
periods and then drifted to -203.2 ps over the next 50 (the lock window: 0.21 ppm, 1.02 ps peak to
peak, -203.2 ps mean, 0.0 ps from the prediction). The step, measured about the lock point before it,
ended at 0.880 of the step over its 64-period record, and was not measured. vctrl was preset at
0.83765 V (the open-loop runs: -5.3 ppm) and locked at 0.8380 to 0.8381 V: in the closed loop the ring
runs some 80 ppm slower at the same vctrl than in the open-loop runs (the reference held low there:
no sampling edge, no pump window), and the loop's slow integral path takes that 0.4 mV on C1 in over
some 60 periods, the slow tail that the design review described.

Not yet mended: the preset's vctrl should be the closed loop's, not the open loop's; an open-loop run
with the sampler and pumps switching is not possible on the core as it is (ss_en enables both), so the
next try is a correction from the closed loop's own first periods or a longer settling. The spur is
now taken where the lock window meets the lock rows' bars (as at a mismatch sample), and the window's
distance from the lock point before the step is printed beside it.

## Why the preset's vctrl misses, and the step measured as a difference of two runs

What was run (2026-12-20, by hand, ngspice alone on the machine, the deck of the last open-loop run of
ff_cold's presets in the whole run of commit 9b5099f, vctrl preset 0.869042 V, reference held low,
lengthened from 87 to 400 ns): the open-loop ring's frequency, counted over 20 ns windows, creeps up
from -71.3 ppm (30 to 50 ns) through -32.1 (70 to 90 ns) and -8.2 (110 to 130 ns) to within 0.1 ppm
of 800.0000 MHz from 230 ns on, halving about every 20 ns, with vctrl held to 1 uV throughout: the
ring's own start, not vctrl, moves. The presets read the frequency over 62 to 87 ns, on that creep, and
the closed loop of the same corner locked at 0.86734 V, 1.7 mV under the open loop's settled 800 MHz
point (at tt in the same run it locked 0.4 mV over its preset). A preset read that way is tens to
hundreds of ppm from the closed loop's lock point, of either sign, and the loop takes the difference
in on its slow integral path, over the whole record.

What was changed: at a corner the loop bench runs a pair of closed-loop runs of one deck from the same
preset, side by side: a held run with no step and a stepped run whose reference's edges move 30 ps
from 5 periods after the first sampling edge on. Before the step they are one run (the bench checks
that they agree to 0.05 ps there); after it their per-period difference is the loop's answer to the
step alone, and the preset's tail, common to both, drops out (measure.step.paired_step). The record is
the model's settling and 25 % (the agreement row passes only where the transistors settle within 1.25
times the model's), then 3 periods, at least 25 and at most 90 periods; the lock figures, power and
spur are the held run's last 20 periods. At tt with the model's 795 ns that is two runs of 1.22 us
side by side, against one of 1.55 us before.

What was run (`signoff sim signoff/coreclk.toml loop --corner tt --samples 0 -j 1`, 2026-12-20, on the
tree of commit e58ec60, whose presets' first round was then three runs; the drawn blocks' extracted
netlists; 43.7 minutes of wall): block benches 260 s, band search 15 s, the model's step 9 s, presets
245 s (4 open-loop runs, -9.4 ppm), the pair 2078 s of wall and 4109 s of ngspice CPU (two runs of
1226 ns, 1.68 CPU-seconds a nanosecond), 5241 s of CPU in all. The held run's own phase error moved
6.05 ps over the record, which the difference took out. The transistors' step: 717.7 ns to 2 % with
15.19 % overshoot; the model's over the same 53 periods: 795.6 ns and 14.54 %; settle_err_pct 10.87 %
and overshoot_err_pct 4.28 %, both within the 20 % of the agreement rows at tt. The held run's lock
window: 0.914 ppm, 1.13 ps peak to peak, spur -66.2 dBc, power 6.775 mW. ss_hot and ff_cold were not
run by hand; the whole run of CI is their first.

