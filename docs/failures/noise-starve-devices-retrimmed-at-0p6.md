# Ring noise: the starve devices at 0.6 um, re-trimmed, and the stage at 1.5 times its widths

What was tried, against the 9 ps stretch target of the jitter (the whole run of commit 97b2762 gave
9.44 / 10.49 / 10.14 ps at tt / ss_hot / ff_cold, the stages' MSN 35 to 45 % of the variance, three
quarters of it flicker). Netlist edits of that run's extracted cells (the model bench's cells.spice at
each corner), screened with the jitter budget (`python3 model/budget.py DIR` on that corner's block
figures and tuning table) and the model bench's ring_800 deck for the frequency at the lock point of
N = 16 (tt band 17, vctrl 0.872 V), 2026-12-21.

1. MSN, MSP, MSNL and MSPL at L 0.6 um. At the same widths times 1.6 (W/L 0.8 of before) the ring ran
   at 1012 MHz against 800; at 1.2 times, 684 MHz; 800 MHz took 1.336 times (W/L 0.67 of before, 2.7
   times the gate area). The budget at tt then stopped on "the kick on vsp has not settled in 6e-08
   s": the crossings of the kicked pair scatter by about 0.08 ps each (the time step's
   interpolation) on a 5 ps shift, and the test took the spread of the last ten crossings. The test
   now takes the drift of their mean against the ten before (model/budget.py bias_from_pair, with a
   test of a scattered line that settles); with it, 10.65 ps at tt against 9.44: MSN's flicker fell
   from 26.4 to 15.7 ps^2 but its white noise rose from 9.3 to 22.6 ps^2, the switch MNp (3/0.15)
   came up to 20 % of the variance (87 % flicker) and MSP's white noise to 15 %. A longer, narrower
   starve device leaves deep triode: it stiffens the virtual rail's current against the switch, so
   the switch's own noise and the starve device's channel noise reach the edges. Dropped.
2. Every device of the stage at 1.5 times its width, the starve devices at 0.86 of that again (800 MHz
   at tt, 805 MHz): 8.94 / 10.30 / 9.93 ps, about 2 % better at ss_hot and ff_cold for 0.3 mW; not
   worth a redrawn stage.

What was done instead: two drawn stage cells at each position of the ring and two band array slices
on vsn and vsp (cells/ring.spice), which halve the ring's and the bias's noise against twice the
current with no cell redrawn: 7.06 / 7.06 / 6.79 ps on the same screening (the tuning table scaled by
the measured 1.129 of the faster ring), the ring and its arrays 7.9 mW at tt against 4.1.
