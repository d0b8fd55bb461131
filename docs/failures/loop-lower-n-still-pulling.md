# loop bench at N = 10 and 12: the lock window comes before the loop has settled

Seen (`make sweep-n`, docs/sweeps/n.md, the run of 2026-12-19 on commit c94e2b1 with the sweep's
changes): the transistor loop at tt, each N from the band that the logic's search picks in the
model, over the lock window (the 20 reference periods before the phase step, which comes 35
periods after ss_en): N = 16 0.80 ppm and 0.66 ps; N = 14 13.1 ppm and 7.05 ps; N = 12 38.9 ppm and
16.4 ps (the phase row's 10 ps missed); N = 10 59.4 ppm and 23.5 ps (both rows missed). At N = 10, 12
and 14 the phase error still moved 3.22, 1.58 and 1.98 ps over the 5 periods before the step, so the
step was not measured there. The spur is -71 to -74 dBc at every N.

Cause (from the figures, not yet confirmed by a longer run): the bench's fixed pull-in of
PULL_PERIODS = 15 reference periods from ss_en to the lock window was chosen at N = 16. At lower N the pump window is shorter (the pulse-width code follows
nsel) and the detector's gain goes as 1/f, which the window's scaling is meant to cancel; the
loop's equations give bandwidths of 2.3 to 3.3 MHz over N, so the settling should differ by well
under a factor of two, and a phase error still moving by 2 to 3 ps after 35 periods points rather
at a pull-in from a larger start (the preset's 300 ppm and the placed phase are the same share of a
shorter ring period) or at the helper's hand-over at those bands. The specification's lock rows are
stated at N = 16, where the sign-off judges them and they are met; this sweep applies their bars at
every N as a check.

Fix: not made in this session. Next: the same runs with a lock window 40 periods later, and the
phase error against time at N = 10, to tell a slow settling from a limit cycle.
