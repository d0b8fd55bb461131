# band_array layout: the reference's p-taps reached vss only through the substrate

**Seen.** `signoff run signoff/band_array.toml --only drc,lvs,pex --out build/signoff-drc -j 2` on
commit d5241b5 (2026-12-19): drc and pex passed, lvs failed with "the device at (-14.855, 30.205)
reaches the rest of its net only through the well or substrate: join them with metal" (a finger of
MSUd). Netgen itself had matched, since Magic's extraction joins the p-taps through the substrate.

**Cause.** The reference stack's vss trunk (metal 3) spans its hooks, from y = 14.4 um up; the drop
from it to the guard ring was drawn from y = 10 um down, so 4.4 um of trunk were missing and the
stack's three p-taps and every NMOS source there were tied to the ring by the substrate alone.

**Fix.** Every drop from a trunk to a metal-4 line or to the ring starts at the trunk's lowest hook
(proc tlow). The same run on commit 41bf7a6 passed drc, lvs and pex.
