# band_array layout: the vdd join of the caps shorted pr to vdd

**Seen.** `signoff extract signoff/band_array.toml band_array` on the first whole drawing (working
tree before commit d5241b5, 2026-12-19): no match; the layout's vdd port held the nets of pr (MR2's
drain, MRPU, every mirror gate), CPR's two plates were on one net, and one lvt and one MIM device were
missing after the merge.

**Cause.** The metal-4 strip that joined the vdd top plates of CPR and CFP ran straight from CPR's
right edge to CFP, across the metal-4 strip that the kit's MIM generator draws along the right edge
of CPR for its bottom plate (pr), with via3 down to the metal-3 plate.

**Fix.** The join runs over the top of CPR, clear of that strip (layout/band_array.tcl, the caps'
part). The same extraction then matched.
