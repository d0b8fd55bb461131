# model: cold start over 5 us at tt, most of it the helper's pull-in

Seen (model around pll_ctrl, interim tt parameter set, `model/run.py`, N = 16, seed 14): power-good
0.1 us; ring_en 0.87 us (the logic waits for vref); band search 1.37 to 2.75 us; helper 2.87 to
5.47 us; sub-sampling hand-over and its remedy to 6.31 us; lock 6.65 us (limit 5 us). N = 12 and 14:
5.9 and 7.7 us. The helper's pull-in swings vctrl from VH (where the search's last step leaves it)
to 0.52 V and back before it settles.

Cause: the helper with the loop filter is a charge-pump loop of i_fll = 10 uA, R1 = 18 kohm,
C1 = 5.08 pF, Kvco = 187 MHz/V at N = 16: natural frequency sqrt(i_fll Kvco / (N C)) / 2 pi = 0.74 MHz
and damping (R1 / 2) sqrt(i_fll Kvco C1 / N) = 0.22, so it settles in about 4 / (zeta omega_n) = 3.9 us
from a phase error of a reference period. The helper starts from vctrl = VH, 0.35 V above the lock
point.

Fix: not in the model. A four times larger helper current doubles the damping and the natural
frequency (settling about 1 us); the logic could end the search at VL or hand vctrl over nearer the
middle. Reported; the figures stand as measured.
