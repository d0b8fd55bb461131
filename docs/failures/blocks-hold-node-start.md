# Block benches: pump 2 measured away from its common mode

Seen: the pump deck at ss_hot gave pump 2 a transconductance of 20.4 uS against pump 1's 16.0 uS (the
same cell; at tt 16.3 and 16.4 uS). The high-pass's output common mode, pump 2's input, was 0.88 V at
the first pump window and fell through 0.74 to 0.61 V over the small-signal points; VL is 0.57 V there
(at tt it rose from 0.36 V to 0.59 V, VL 0.60 V).

Cause: the reference starts low, so the sampler holds at the operating point and its hold nodes float
(set only by leakage); when the first track phase pulls them to the inputs' common mode, the step
passes the high-pass and its outputs settle back to VL with its 47 to 62 ns time constant, through
the first 300 ns of the run.

Fix: the hold nodes start at the inputs' common mode (an initial condition of the operating point):
the pump deck's at the staircase's common mode, the detector deck's at 0.55 V, near the isolation
buffer's.
