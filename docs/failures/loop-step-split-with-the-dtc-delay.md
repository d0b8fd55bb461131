# The loop bench's phase step not measured at ss_hot: the sampling edges split at the step's source time

Seen: the whole run of commit 8759717 (`.ci/run` on a clean clone, 2026-12-22): at ss_hot the loop
bench printed "phase step 120 ps at 136.412 ns: not measured: the first period after the step moved the
phase error by 0 ps, not by the step's -120 ps", so the rows agree_settling and agree_overshoot were not
measured there (tt and ff_cold met). Its per-period records: the stepped run's error left the held run's
one period after the period that the bench took for the step's first.

Cause: the bench split the sampling edges into before and after the step at t_step, the source time of
the step (a quarter period before the first moved reference edge). A sampling edge comes EDGE + HIGH +
EDGE / 2 + the sampling delay after its reference edge's rise (10.05 ns + refbuf, the DTC and the
pulser); with the DTC in the reference path the sampling delay is 5.05 ns at ss_hot (against some 1 ns
before it), so the last unmoved sampling edge already lay after t_step and was taken for the first
moved one.

Fix (benches/loop.py sampling_split): the split lies halfway between the sampling edges of the last
unmoved and the first moved reference edge, after the reference path's delay that the bench measures
(the reference source still moves its edges from t_step). Tests: tests/test_loop_preset.py SamplingSplit
(sampling edges of reference_source's periods at 0.6, 5.3 and 9 ns of delay, and the old split a period
early at 5.3 ns). On that run's ss_hot records the new split gives, by hand (measure.step.step_response on
the stepped run less the held run), settling 870 ns and overshoot 13.4 % against the model's 883 ns and
13.7 % (about 1.5 % and 1.7 % apart, the rows' bar 20 %); the bench itself was not rerun.
