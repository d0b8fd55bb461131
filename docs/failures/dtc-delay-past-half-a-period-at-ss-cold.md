# dtc: at ss, -40 C the delay at the top of the range passes half a reference period

**Seen.** The dtc bench at ss_hot's process and supply at -40 C (one of the range row's temperatures),
the first cut of cells/dtc, 2026-12-22: the delay at code 0 is 5.61 ns (3.90 ns at tt, 2.81 ns at ff
125 C), and with the 4.0 ns range in use on top of it the falling edge, after which the cell loads its
next code, comes past the logic's next code change at the reference's rising edge: codes near the top of
the range are loaded one period early. The grid then read a 189 ps step, 313 ps of INL and 29.9 ps/mV.

**Cause.** The intrinsic delay (the tap buffers, the select trees, the interpolator and the output
stage) is large against half a reference period (10 ns), and it grows at the slow, cold corner: d0 +
4.0 ns + the register's load window must stay under 10 ns less the logic's clock-to-code time.

**Not fixed yet.** A shorter intrinsic delay (eight shorter segments, a faster output stage) is the
cell's next change; until then the flaw stands in signoff/pending. The bench judges the range alone at
the `at` temperatures (the only row judged there), from codes 0 and 4095 alone; whether the early load
reaches those two codes' delays at ss -40 C was not checked.
