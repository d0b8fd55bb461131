# Block benches: at a mismatch sample the detector's reference period is set from another deck's ring

Seen: the whole run of `.ci/run` on a clean clone of commit 9b5099f (2026-12-20): the loop bench at
mismatch sample 3 of tt stopped in its block benches: "the samples leave 0.76 of a ring period
uncovered". Its det_800 run had its reference period set from ring_800's ring frequency (16 ring
periods and an eighth, so that each sampling edge lands an eighth of a period later on the ring than
the one before), but its own ring ran at 796.07 MHz: the offsets stepped 0.030 of a period an edge
(-0.042 to +0.198 of a period over nine edges), and the detector fit refused them. At the corners
the two decks draw no mismatch and their rings agree.

Cause: at a mismatch sample each deck draws its devices' mismatch afresh (the instance lists differ:
docs/failures/loop-bench-mismatch-band-from-another-deck.md), so ring_800's ring, and the tuning
table's (which det_500 takes its period from), are not the detector deck's. A ring 0.5 % off moves
each edge 16 x 0.5 % = 0.08 of a period more or less than the eighth that the run was cut for.

Fix: a detector run whose edges leave more than 0.2 of the ring's cycle uncovered is run once more,
its reference period set from that run's own ring (the same deck but for the reference source, so
the same devices, drawn alike); the block benches say so in a note. Checked on that sample's own
header and netlist, measure_detector alone (band 15, vctrl 1.0129 V, the reference period of the
failed run): the first run gave the same ring as in CI to the printed digit (796.069 MHz) and the same
cluster; the second, its period set from that ring, covered the cycle and fitted: det_slope 3.198
V/ns, det_delay 203.8 ps, det_offset 8.7 mV, det_amp 0.588 V (356 s of ngspice CPU for the two runs).
