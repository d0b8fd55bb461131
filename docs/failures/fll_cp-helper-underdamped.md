# fll_cp: the helper's phase loop was underdamped and took about 4 us to settle

Seen: the loop bench in the start-up sequencer's order, at tt (divider released on a reference
edge, its first divided edge 5.7 to 7.0 ns behind the reference): not locked in 1.05 us; the helper
pulled the divided clock through its dead zone and 56 % past it before turning back. The model around
the logic (interim parameter set at tt, 10 uA helper) gave cold starts of 7.2 to 8.0 us at
N = 12 to 16 (the row asks at most 5 us).

Cause: outside its dead zone the helper is a charge-pump phase loop on the divided clock with
Kd = I / Tref = 10 uA / 20 ns, the filter's R1 = 18 kohm, C1 = 5.08 pF, C2 = 0.33 pF and the ring's
gain 186.9 MHz/V at 800 MHz: wn = 4.65e6 rad/s, zeta = wn R1 C1 / 2 = 0.21, 2 % settling about
4 / (zeta wn) = 4 us (reasoned from the block figures; the transistor run's overshoot agrees).

Fix: the helper's pump current from 10 to 40 uA (fll_cp: MNSNK and MPSRC four units each, at their
diodes' current density; switches and dumps twice as wide): wn and zeta both double (0.42), settling
about 1 us. A unit check of the cell at tt, ss (1.71 V, 125 C) and ff (1.89 V, -40 C) gives 36 to 40 uA
over out = 0.5 to 1.3 V (31 uA for up at ss, out = 1.3 V). The sub-sampling loop's own dynamics are
unchanged: inside the dead zone the helper is silent.
