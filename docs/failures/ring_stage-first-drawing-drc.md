# ring_stage: the first drawing failed Magic's full DRC (14 errors)

**Seen.** The first run of layout/ring_stage.tcl, checked with Magic's drc(full) style (`drc check` on
the written cell, a local check while drawing, before commit 0e013cd, 2026-12-19), gave 14 errors of
two kinds: N-well overlap of N-tap < 0.18 um (diff/tap.10) along the top of the cell and at both
ends of the n-tap strip, and Metal1 minimum area < 0.083 um2 (met1.6) on two pads; once those were
mended, 12 more: N-tap and P-tap overlap of their contacts < 0.12 um in one direction (licon.7) at
the ends of both tap strips.

**Cause.** The n-well stopped at the cell's top edge, 0.1 um above the n-tap, and the tap strips ran
out to the cell's side edges, where the well ends too. The two metal-1 pads are the generator's own
top gate contact of finger 1 of each inverter PMOS: with gates shorter than 0.26 um the kit's
generator contacts alternate fingers at the top and the bottom, and this drawing joins the fingers by
a poly bar under the row and uses the bottom pad, so the top pad is left alone at 0.29 x 0.23 um. The
tap contacts started 0.04 um inside the tap's ends.

**Fix.** The n-well goes 0.08 um past the cell's top; both tap strips stop 0.18 um inside the side
edges (two abutted stages' taps are then 0.36 um apart, above the 0.27 um spacing); their contacts
start 0.14 um inside the strips' ends; the top pads are grown upward to 0.29 x 0.36 um. Magic's full
rules then gave 0 errors, and the first `signoff run signoff/ring_stage.toml --only drc,lvs,pex` (commit
0e013cd's drawing) passed the kit's KLayout deck, Magic's rules and LVS.
