# isobuf: DRC errors of the first drawing

**Seen.** Two rounds of errors, each mended before the next run.
1. Magic's full rules on build/layout/isobuf.gds (a `drc check` on the GDS read back, before commit
   6e24031): met3.3d (metal 3 near the 4.2 um capacitor's bottom plate, a plate over 3 um wide, must keep
   0.4 um, and kept 0.32) and capm.11 (unrelated metal 3 within 1.34 um of the MIM's capm) at the metal-3
   step of each gate's via stack to the capacitor's top plate.
2. `signoff run signoff/isobuf.toml --only drc,lvs,pex --out build/signoff-dl` on commit 6e24031
   (2026-12-19): li.3 (KLayout and Magic) and poly.9 (Magic: a high-resistance poly resistor keeps
   0.48 um from diffusion) between the gate resistors' bottom ends and the vss tap strip, after the
   resistors' segments had been lengthened (see the note on the snake resistors' length).

**Cause.** 1: the via stack from metal 1 to the top plate (metal 4) stood 0.32 um from the bottom plate.
2: the longer snake reached down to 0.3 um from the tap strip.

**Fix.** 1: the stack moved out to 1.5 um from the capm (metal 2 carries ga/gb over to it, the top plate's
metal 4 reaches out to it). 2: the gate resistors moved up 1 um. `signoff run signoff/isobuf.toml --only
drc,lvs,pex --out build/signoff-dl` on commit fd2b21a: zero errors in both decks, LVS match.
