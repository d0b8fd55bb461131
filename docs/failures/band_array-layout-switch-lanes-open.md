# band_array layout: the band switches' source lines did not reach their buses

**Seen.** `signoff extract signoff/band_array.toml band_array` (working tree before commit d5241b5,
2026-12-19): no match; every drain net of the band cells (db4..db0, dbd) was split in two, the grid's
units on one net and the switch pair MSBk/MDBk on another.

**Cause.** The switch rows' metal-2 lines dbk ran in their lanes to the metal-3 buses, and the buses
were stretched to the lanes, but no via2 joined a line to its bus.

**Fix.** A via2 where each lane meets its bus (the switch column's row loop). The extraction matched.
