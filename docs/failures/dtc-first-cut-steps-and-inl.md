# dtc: the first cut's steps and INL, 14 to 22 ps and 25 to 45 ps against 4 and 6 ps

**Seen.** The dtc bench (benches/dtc.py, `signoff sim` of a working configuration with the bench, one
run a corner and temperature, schematic, 2026-12-22) on the first cut of cells/dtc (four coarse
segments of current-starved inverter pairs, two balanced 4:1 tap selects, a 10-bit current
interpolator between adjacent taps, 275 MOS): the largest step between adjacent codes of the grid 16.0
ps at tt (13.9 at ss_hot, 18.0 at ff_cold) against the row's 4 ps, the INL over the range in use 36.8 ps
at tt (45.0, 27.4) against 6 ps. Range (5.53 / 5.91 / 5.07 ns, 4.58 ns at ff 125 C), supply sensitivity
(0.63 / 0.95 / 0.30 ps/mV) and power (727 uW at tt) were met. The noise budget on a table of the same
cell at tt (64 codes apart) read 28.7 ps of INL over the span of N = 16 (a -10 ps bow in the first
segment and a +15 ps seam at code 1023/1024), 10.5 ps of added jitter against the 3 ps row.

**Attempts, each with its change and result (at tt):**
1. The fine stage's current branches on shared switches: the fine stage covered 0.81 of a segment, its
   slope changing by about 2.6 to 1 along the code.
2. Each branch with switches of its own: the taps' timing then moved 120 ps with the fine code; with the
   taps buffered and the selects balanced, seam +9 ps and bow -5 ps, but only with an ideal bias held by
   20 pF.
3. The cell's own bias (PTAT and CTAT sources through about 4 Mohm and 5 to 10 pF a line): the seam grew
   to +50 ps; a bias line of its own for the fine stage brought it to +7 / -15 ps with a -12 to -17 ps
   bow; the cell as it stands gives the 16 ps step and 37 ps INL above.

**Cause, as far as found.** The fine stage's branches kick their bias line as they switch on, which bows
each segment; the two select paths differ a little at each seam; the four smallest fine branches are
about 2.6 times too strong (the largest step is at their carries).

**Not done yet, next:** branches that stay on and are steered between the output node and a dummy (no
kick on the bias line); eight shorter segments (half the intrinsic delay and half the span the
interpolator must cover); a lower bias for the smallest branches. The rows dtc_lsb and dtc_inl stay in
signoff/pending with these figures.
