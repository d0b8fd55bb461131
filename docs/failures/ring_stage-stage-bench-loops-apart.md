# stage bench: a ring whose two loops ran apart still gave a frequency

**Seen.** While weighing the layout fault, a capacitor was added to outp inside the extracted
ring_stage netlist of the first drawing (commit 0e013cd's, 2026-12-19) and the bench's rings were run at
the bench's 800 MHz current (ff_cold, -40 C, 390 uA; a local sweep through the bench's own run()).
With 25 fF the bench printed a ratio of 75.5 %, yet the extracted ring's outputs, each on its own,
ran at 643.3 MHz (outp) and 868.5 MHz (outn); with 40 fF at ff_cold, 125 C, the differential crossings'
cycles ranged from 459 to 2662 MHz.

**Cause.** The frequency was taken from the rising zero crossings of outp - outn alone. Each side of the
stage is its own three-inverter loop, held in anti-phase only by the latch; loaded on one side enough,
the two loops run apart and the difference of two unrelated waves crosses zero at no steady rate. The
mean over such crossings is a number, not a ring's frequency.

**Fix.** ring_frequency() also takes each output's own frequency (its crossings of its own mid level) and
fails when either lies more than 1 % from the differential one: a ring whose loops run apart is a
broken ring (tests/test_stage.py, loops_that_run_apart_fail, in both orders). For the same reason the
layout fault loads both outputs (each side's output wire drawn as the detour), not one: one-sided loads
that kept the loops together (up to 20 fF) left the speed above 70 % at ff_cold.
