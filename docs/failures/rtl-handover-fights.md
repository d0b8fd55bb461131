# Hand-over: fights that a retry did not end

Seen: in the directed bench (benches/logic/ctrl_tb.sv, a crude loop with a 1.5 ns dead zone), with
the hand-over after 8 and then 16 silent periods and three retries: the cold start took 6.0 to
6.5 us at N = 10..16. The first hand-over came with the ring 0.6 to 0.9 % off; the sub-sampling
loop did not capture, the helper pulsed in one direction every period, and the fight detector
dropped ss_en. After the helper's pull-in the next hand-over came with the frequency right, and
the fight came back: the helper stops as soon as the phase enters its dead zone, at the zone's
edge, and the sub-sampling loop then moves the ring by up to half a ring period, out of the zone.
Each retry ended the same way.

Cause: two different fights look alike to the logic (a pulse in the same direction every period):
a sub-sampling loop that has not captured yet, and a static false lock (the design review's
item 2). A retry cures the first, never the second.

Fix: one retry only, whose hand-over waits for a silence that proves the frequency (16 periods:
within 0.94 %); a fight after it is taken as static and the helper stands aside (fll_en low,
ss_en high). The first hand-over comes early (4 silent periods), with the helper still enabled.
In the directed bench every cold start then locked in 3.9 to 4.8 us, and a forced false lock
(dead zone 0.9 ns, every sub-sampling lock point 1.0 ns from the reference) locked with the helper
aside.
