# core: the ring ran 1.9 % faster while the isolation buffer was off

Seen (loop bench at tt, schematic): with ss_en low the ring ran at 815.5 MHz, with ss_en high at
799.6 MHz at the same vctrl (0.887 V, band 3), within 2 ns of ss_en's edge; open-loop runs showed the
same step. In the logic's order (band search and helper with ss_en low, then ss_en) the helper pulled
vctrl to a ring that then moved 15 MHz when ss_en rose, and the loop had not locked in 1.07 us.

Cause: cells/core.spice enabled isobuf with ss_en. isobuf's input pair hangs on the ring's outputs
through its coupling capacitors; off, the pair has no channel and loads the ring less than when it
is on, in strong inversion: about 80 mV of vctrl at the band's gain.

Fix: isobuf is enabled with the ring (ring_en) in cells/core.spice, so that the ring carries the
same load through the band search, the helper's pull-in and lock; ss_en still enables the pulser's
window and both pumps. The vco bench already ran isobuf enabled; the block benches and the loop bench
take the core's wiring.
