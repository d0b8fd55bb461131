# Block benches: the detector at 50 steps a ring period moved det_delay_500 by 6 ps

Seen: det_500 (band 5, vctrl 0.9615 V, tt, 500 MHz) with its largest time step at a fiftieth of a
ring period, 40 ps instead of 20 ps, and the same reference period as the 20 ps run: det_delay_500
5.7 ps earlier, det_slope_500 0.63 % higher, and the ring itself 0.12 % slower (499.31 against
499.92 MHz). With the reference written as a PWL whose extra corners (breakpoints) every 0.1 ns from
0.1 ns before to 1.2 ns after each falling edge cut the step around the sampling edge, the 40 ps run
still read det_delay_500 3.2 ps earlier and det_slope_500 2.2 % higher than at 20 ps.

Cause: the held voltage is the isolation buffer's output at the sampling edge, and that waveform
(the ring's, through the buffer) is integrated too coarsely at 40 ps: fine steps at the sampling edge
alone do not restore it. The tools' notes' 50 steps a cycle is for a frequency; the detector's
delay needs the finer step.

Fix: the detector decks keep a 20 ps largest step at both frequencies (DET_MAX_STEP); the cut in
their length comes from one judged edge fewer and the run ending at the last pump window.
