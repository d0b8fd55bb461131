# Block benches: the ring starts at about 85 MHz; t_ring is read in that start

Seen: ring_start at tt (band 17, vctrl 0.8316 V, ring_en at 0.1 ns): the ring's first zero crossing
comes at 41 ns, then half cycles of 4.4 to 5.9 ns (about 85 MHz) from 61 to 130 ns with a swing of
1.55 to 1.61 V, shortening through 3.0 ns (140 ns), 1.1 ns (160 ns) and 0.57 ns (180 to 190 ns); at
190 to 200 ns the half cycles are 0.545 ns, a ring above its settled 799.6 MHz. t_ring, the first
half cycle of 90 % of the final swing, is the 85 MHz start's peak at 73.8 ns.

Cause: the band array's bias comes up slowly after ring_en (its filter capacitors charged through the
output diodes), and the starved ring runs slowly and nearly rail to rail meanwhile. This is the late
rise of swing between 140 and 180 ns of an earlier note: the ring going over to its fast oscillation.

Fix (bench only): ring_start runs 110 ns and takes the settled swing from det_800's ring (the same band
and vctrl, from its operating point): t_ring 73.84 ns at tt as before. Left open: t_ring says when the
swing is there, not when the ring runs at its frequency (some 180 ns at tt); the model takes it as the
ring's start.

## The final swing from another deck, at a mismatch sample

Seen: the loop bench at mismatch sample 1 of tt (seed 1; the bench run by hand on the sample header
that `signoff sim` writes) stopped in its block benches: "the ring's last half cycles hold 1.539 V,
under 90 % of its settled 1.732 V". The ring_start run was 110 ns long and took its final swing from
det_800's ring, a deck of its own. At a sample each deck draws its devices' mismatch afresh
(docs/failures/loop-bench-mismatch-band-from-another-deck.md), so the two rings are not the same ring.

Fix: ring_start runs 200 ns again (at 50 ps, the peaks refined) and takes its final swing from its own
last five half cycles, as it did before.
