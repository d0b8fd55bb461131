# pgood falling with the gate open: a clk_out pulse held high or stretched

Seen: a design review's sequence (pgood falls while the gate is open), on transistors by hand
(2026-12-22): the block benches' ring deck (the ring at the band and vctrl of 500 and 800 MHz in the
tuning table of a model bench run at each corner, its loads, ringbuf's clock into clkgate) with ring_en
and gate_en stepped down on the same instant, as the logic's reset on pgood's fall gives them, at two
phases of the clock (12 runs, ngspice, some 20 CPU-s each):
- tt and ff_cold at 500 MHz: the ring stopped 1.3 to 2.5 ns after its enable with ck high and the gate's
  latch still open: clk_out held high (3 of the 4 runs);
- ss_hot at 500 MHz and ff_cold at 800 MHz: the ring slowed through the gate's last pulse: 1095 and
  1335 ps against a 1000 ps half period, 1020 ps against 645 ps;
- tt and ss_hot at 800 MHz: whole pulses, the ring's last edge 3.3 to 8.9 ns after its enable.
The model did not see it: its ring stopped on ring_en's fall and held its clock, and no check judged a
pulse that a stopped clock held.

Cause: the output gate retimes its enable on two falling edges of ck and then its latch (closed within
2.5 ns at 500 MHz), and the ring's own stop after its enable falls (its starve bias decaying) is shorter
than that at some corners and bands. The logic clears gate_en and ring_en together on pgood's fall
(asynchronously, as a reset must). The logic cannot hold ring_en on by itself: a register that pgood's
fall leaves alone powers up unknown, and is known only after two of its clock's edges, where the reset
test wants every output known one reference period after pgood falls.

Fix: cells/stopdly between the logic's ring_en and the ring and isobuf (cells/core.spice): at once on
the rise, an RC fall (about 14.5 ns) on the fall, so that the ring runs 8 to 17 ns on (t_stop, a new
block figure from the block benches' ring stop deck: 11.56 ns at tt). The same deck with the cell and
ring_en, gate_en and bias_en stepped down together at four phases (24 runs at the three corners, 500 and
800 MHz): every pulse whole, clk_out low at the end. The model's ring now runs t_stop after ring_en
falls and then holds its clock, and the gate checks fail a pulse still high when the ring stops
(model/checks.sv, gate_cut); the logic bench's case pgood_open fails on the model with t_stop = 0 and
passes with the block figure.

Found with the fix: pgood's reset also sets the band outputs, to code 16 then (the search's first), and
with the ring running on through stopdly the code's change reached the ring while the gate closed. The
same deck with the band bits stepped to 16 with the enables (18 runs, three phases): at 500 MHz the ring
sped up, and the last pulse shrank to 450 to 855 ps against a 1000 ps half period (ff_cold, tt). The
band outputs now reset to code 0, dlsb 0, the ring's slowest (rtl/seq.sv), and show 16 in S_BIAS and
S_RING, where the ring starts: with the bits stepped to 0 (18 runs) every last pulse lengthened, 1065 to
1620 ps, and gck ended low. The model showed it too (the sweep's seed 133: a 3 ns pgood glitch in lock,
a 380 ps pulse judged against the period after the step); the model's runt check now takes the ring's
period at a pulse's rise, since a ring that slows inside a pulse lengthens it and only one that speeds
up shortens it (model/checks.sv; tests/cases/gate_model_tb.sv's step mode: one runt, no cut).

The whole run of commit 5fc6ada measured t_stop at each corner (the ring stop deck at the 500 MHz band,
ring_en through stopdly and gate_en stepped down together): 11.56 / 17.05 / 8.11 ns at tt / ss_hot /
ff_cold, the gate's two pulses after the step whole at each (1017 to 1033 ps against half periods of 998
to 1013 ps) and gck low at the run's end.

