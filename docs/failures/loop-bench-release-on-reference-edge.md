# Loop bench: a divider released on a reference edge leaves the helper a pull-in of over 1 us

Seen: the loop bench in the start-up sequencer's order (commit 88a9afc: bias and ring on from the
start, div_rstb released 0.3 ns after a reference rising edge, fll_en and ss_en together after the
divider's second edge, gate last; `signoff sim signoff/coreclk.toml loop --corner tt`, band 3,
vctrl preset 0.887 V, 25 ps step) did not lock in its 1.05 us. The divided clock's first edges came
7.0 ns after the reference's. The helper's detector then gave an up pulse of 5.5 ns every period
(the dead zone is 1.58 ns); the sub-sampling pumps could not hold against it (their 10 to 16 fC a
period against the helper's 55 fC), so the ring slipped a cycle every two to three periods (the
sampled phase error swept from -0.5 to +0.6 ns and back). The helper pulled the divided clock in at
0.3 to 0.4 ns a period, through the dead zone at 390 to 570 ns, and on past it to 4.6 ns early,
where its dn pulses (3.0 ns at 810 ns) turned it back; at the end of the run (1050 ns) it was still
3.7 ns out. The bench stopped with "the phase error was still moving before the step".

Cause: two together.
1. The divider's latency. divn's first edge comes 2 to 3 of its clock periods plus 0.38 ns after
   the release (5.4 to 8.2 ns at 800 MHz: 5.7 ns and 7.0 ns in two runs here, a clock period apart,
   with the same release). Released on a reference edge, the divided clock starts that far behind
   the reference, whatever the reference's phase: only the helper can bring it into its dead zone.
2. The helper loop's damping. Outside its dead zone the helper is a charge-pump phase loop with
   Kd = I / Tref = 10 uA / 20 ns = 500 A/s on the divided clock's timing error, the filter's
   R1 = 18 kohm, C1 = 5.08 pF, C2 = 0.33 pF, and the ring's 186.9 MHz/V at 800 MHz (0.234 /V of
   fractional frequency): wn = sqrt(Kd 0.234 / (C1 + C2)) = 4.65e6 rad/s (0.74 MHz), damping
   zeta = wn R1 C1 / 2 = 0.21 (reasoned from the block figures; the run's swing of 56 % past the
   dead zone and its half cycle of about 0.7 us agree). Its 2 % settling, 4 / (zeta wn), is about
   4 us: the cold start row (5 us, the model's) has little left for the band search.

Fix (in the bench): the divider's phase is taken as part of the preset. div_rstb is released at a
fixed time, and the reference is placed so that its edges fall on the divided clock's (within half
a ring period, which sets the first sampling edge's phase error), as the helper's pull-in would have
left it; fll_en and ss_en still rise after the divider's second edge, now midway between two edges,
so that the helper's detector arms in reset and its first comparison is a reference edge and its
divided edge. The release on a reference edge and the pull-in from it are left to the model's cold
start. A release on a falling reference edge (half a period later) does not avoid it: with the
divider's latency at 800 MHz (block benches at tt: 4.6 to 6.0 ring periods, 5.8 to 7.5 ns) the
divided clock then starts 2.5 to 4.2 ns ahead of the reference, still outside the dead zone
(reasoned from those figures, not run).

Left open (not in the bench's files): the helper's pull-in itself. A helper current four times
larger doubles zeta (0.42) and wn; the review of the first loop weighs that, a hard dead zone, and a
hand-over that keeps the sub-sampling pumps off until the helper falls silent. A divider whose first
edge after release comes about one reference period later (N / 2 of its clock periods) would start
the divided clock within one divider clock period (2.5 ns at 800 MHz, 4 ns at 500 MHz) of the
reference: inside the dead zone at 800 MHz, not always at 500 MHz.
