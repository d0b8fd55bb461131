# Block benches: the divider's releases inside the detector's run cost more than two runs

Seen: det_800 with divn and pfd_dz on div2 and div_rstb released four times in the same run (the
divider and the sampling path are separate circuits on the running ring), tt: with a 25 ps largest
step it had used 303 s of CPU without finishing (stopped; the detector alone at 20 ps takes 143 s);
with 20 ps it ran through in 324 s, its figures within tolerance (div_latency +0.0025 periods,
det_slope_800 -0.42 %, det_delay -0.14 ps), against some 275 s for ring_800 (15 ps, 87 ns) and det_800
(20 ps) apart.

Cause: not traced. The divider's fast nodes (div2 into divn at 400 MHz, the reset's edges) take more
Newton iterations and shorter steps over the whole run than over ring_800's 87 ns.

Fix: none in the bench: ring_800 and det_800 stay two runs, det_800 after ring_800 (its reference
period from ring_800's frequency).
