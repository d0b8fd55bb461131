# Loop bench: under mismatch, a band chosen in another deck does not fit the loop's ring

Seen: mismatch sample 2 at tt (`signoff sim signoff/coreclk.toml loop --corner tt --samples 3`,
bench of commit 2b1f972, the band from the bench's own vco sweep). The sweep gave band 2 as the band
with most margin at 800 MHz (717.6 MHz at VL = 0.602 V, 828.7 MHz at VH = 1.201 V), and 800 MHz at
1.046 V by interpolation. The first open-loop run of the whole core at 1.046 V ran at 739.0 MHz,
7.6 % low; the secant runs ended at 1.350 V (800.03 MHz), 0.15 V above VH. The loop locked there
(spur -68.2 dBc, 38.9 ppm) but had not settled within its window (16.5 ps peak to peak), and the
step response had not settled by the end of the run. At the nominal tt point the same two decks
agree: the first open-loop run came within 300 ppm after one secant step (commit df46ca6).

Cause (inferred from those figures, not isolated): each deck of a mismatch sample draws the
devices' mismatch afresh, so the vco sweep's ring (its own deck) is not the ring of the core deck
that the loop runs on; band 2's window in the sweep is not band 2's window in the loop. The same
holds for a band taken from the block benches and the model's band search, which run on their own
decks. The real band search runs on the ring it tunes.

Fix: none yet. The bench keeps the band from the model's search (the specification's spur is
taken after the band search), and its preset's open-loop runs are on the loop's own deck, so the
lock point is right for the ring it has; a sample whose preset lands outside [VL, VH] is a band
that the search on that ring would not have chosen. A search on the core deck itself (open-loop
runs at VL and VH per candidate band, a minute each) would give the loop's own band; it is not done
here for its time.
