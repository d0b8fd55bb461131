# model: the preset loop did not lock at N = 12

Seen: `model/run.py step --n 12` (band 0, vctrl preset for 600 MHz): the phase error wandered over
the whole ring period for 2 us; vctrl fell from 0.634 V to 0.35 V in the first 250 ns.

Cause: step_tb raised fll_en and ss_en on the divided clock's second edge, before the reference had
started, and placed the reference's first edge next to the third fb edge, moving it a whole period
later when that place was already past. The helper's detector then saw an fb edge with no reference
edge and held dn for most of a reference period: a charge that threw vctrl 0.2 V down.

Fix: the reference's first edge is placed next to the fourth fb edge (always ahead), and both loops
come on 2 ns before the first of those two edges, so the helper's first comparison is that pair,
inside its dead zone (as the loop bench arms its helper). A test now locks the preset loop at N = 12.
