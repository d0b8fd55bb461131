# model: a lock point just outside the helper's dead zone holds against the logic's remedy

Seen (model around pll_ctrl, interim tt parameter set, `model/run.py`, lor scenario at N = 16,
seed 21): after the hand-over the loop settled at 800.000 MHz with fb 1.81 ns ahead of the
reference, 0.23 ns outside the dead zone (1.58 ns). Every period the helper gave a 0.23 ns dn pulse
(2.3 fC at 10 uA) and the two sub-sampling pumps the same charge back (sampling edge 28 ps off the
detector's zero, 73 mV held, 2.2 uA for 1.02 ns). The logic's remedy (ss_en dropped, the helper alone,
hand-over again after its silence) ran three times and left the same point each time: no lock in 20 us.

Cause: the helper's dead zone is soft (its pulse is |dt| - dz wide, as the pfd_dz cell's is), so
alone it stops pulling at the edge of the dead zone. The sub-sampling loop's lock points are a ring
period (1.25 ns at 800 MHz) apart; handed over at the edge, it takes the nearest one, which can lie
just outside, where the helper's charge (zero at the edge, growing from it) always finds a balance
with the pumps' (at most about 12 fC a period). The review's item 2 predicted the point; the model
shows that the remedy in the logic cannot leave it, since the helper parks the phase at the same edge.

Fix: not in the model (it models the cell as measured). What would remove the balance point is in the
helper: a hard dead zone (the whole pulse, at least i_fll x dz = 15.8 fC, once it starts), or a helper
current large enough that i_fll x (a small fraction of a ring period) exceeds the pumps' 12 fC. Reported
for the logic and the helper cells; the model's scenarios keep the run that shows it.
