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

## Isolated: the kit draws mismatch by the order of its instances

Run (by hand, 2026-12-20, working tree on top of commit 62d566d): nine operating-point decks of the
vco bench's table circuit (benches/vco.py `circuit()`: the ring, band array, vref, vtsw, the ring's
loads and drivers), with the header and netlist that `signoff sim signoff/coreclk.toml vco --corner
tt` gave its mismatch samples 1 (`.option seed=1`, the kit's `tt_mm` section) and 2 (seed 2); the two
samples' netlists are the same file. Each deck: an `op` as written, then the same `alter`s of the band
sources (to band 1, vctrl held at VL by vtsw) and a second `op`; the band array's vsn and vsp printed
to 10 digits. Against deck A (sample 1, written at band 5, VL), at the second operating point:

| deck | vsn | vsp |
|---|---|---|
| A: sample 1, written at band 5, VL | 0.749571139 V | 0.741798123 V |
| B: the same instances, written at band 20, VH (other source values) | the same to every digit | the same |
| A run again | the same | the same |
| a voltage source and a resistor added before the ring | the same | the same |
| a kit nfet (and a resistor) added after every other instance | the same | the same |
| the same kit nfet added before the ring | -9.381 mV | +8.184 mV |
| vref and vtsw moved after the ring's loads | -1.846 mV | +13.571 mV |
| the ring moved before vref | -1.913 mV | +13.658 mV |
| sample 2 (seed 2), deck A | -9.646 mV | +7.030 mV |

What it shows: each kit instance (the transistors, res_high_po and cap_mim, which carry the kit's
AGAUSS terms) draws its mismatch in the order of the expanded netlist, from the sample's seed. Two
decks with the same kit instances in the same order draw the same devices whatever their sources'
values, and plain sources, resistors and capacitors draw nothing; a kit instance added before others,
or instances reordered, shift every later draw, by as much as another seed; one added after all the
others leaves theirs alone. `alter` keeps a process's draw. This confirms the inference above: decks
whose instance lists differ (the vco bench's, the block benches', the loop's core deck) hold
different rings at a sample.

What was changed (the vco bench and the block benches' tuning table): every deck of the table, the
operating-point deck (one process, `alter` between rows) and each transient, is written by one
function with the same kit instances in the same order; each transient's own operating point must
give its row's vsn within 50 uV of the operating-point deck's, or the bench fails. At tt's samples 1
and 2 (the vco bench by hand on those samples' header and netlist) the twelve transients' own
operating points gave their rows' vsn within 0.02 and 0.04 uV. The loop bench's band is not changed
here: its core deck still differs from the benches' decks.
