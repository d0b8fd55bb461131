# isobuf: the drawn snake resistors came out shorter than the schematic's

**Seen.** The first drawing (layout/isobuf.tcl, commit 6e24031) gave the gate resistors R1/R2
(`res_high_po_0p35`) as five segments of 10 um and the reference resistor R3 (`res_high_po_1p41`) as four
segments of 10 um, the generator's snake. `signoff extract signoff/isobuf.toml isobuf` (2026-12-19) failed
the match: R1/R2 were L = 46.36 against the schematic's 50, R3 L = 38.41 against 40; every other device
and net matched.

**Cause.** Magic's extraction of the generator's snake counts the bends as less than a segment's length:
0.91 um short a bend for the 0.35 um wide resistor, 0.53 um for the 1.41 um one. The schematic's L is the
resistor's whole length, so nx x l is not the extracted L.

**Fix.** The segment lengths are set so that the extracted total is the schematic's: l = 10.73 for R1/R2
(L = 50.01 extracted) and l = 10.4 for R3 (L = 40.01). `signoff run signoff/isobuf.toml --only drc,lvs,pex
--out build/signoff-dl` (commit fd2b21a, 2026-12-19): LVS match.
