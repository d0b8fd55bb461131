# Band search: decided below VL, and one band too high at tt on the drawn blocks

Seen: in the first whole run on the drawn blocks (`.ci/run` on a clean clone of commit a0ad992,
2026-12-19), the loop bench at tt stopped: "band 19, dlsb 0 does not reach 800 MHz inside its measured
window (811.9 to 896.2 MHz)". The band is the one the model's band search (the real logic around the
block models, on that bench's own block figures) ended on. Its events: band 16 (slow), 24 (fast), 20
undecided for 32 periods, so the search took 19 and kept it at the final step. By the tuning table band
20 runs 833 MHz at VL, 4 % fast, which a race at VL decides in a few periods.

Cause: vt_lo rose only when the search began (1.37 us after pgood). vtsw holds vctrl from vref's
divider into the loop filter, C1 = 18 pF behind R1, a time constant of about 0.5 us (t_vtsw = 2.5 us
from VH to within 1 % of VL, the block benches): the first races ran with vctrl well below VL, where
band 20 runs near 800 MHz. The slower drawn ring moved 800 MHz from band 11 or 12 to 17 or 18 at tt,
where the first steps are 16, 24 and 20, and the error showed. This is the remedy that the note on vtsw
with the larger filter (vtsw-slow-with-the-larger-filter.md) left open, in its cheapest form.

Fix: the sequencer holds vt_lo from bias_en on (S_BIAS and S_RING, 1.2 us before the search), so vctrl
is near VL when the first race starts. The model's band search on that run's block figures then ends on
band 17 at tt (766 to 853 MHz across its window), and on bands 25 (ss_hot) and 12 (ff_cold) as before;
the logic bench (committed parameter set) gives failures = 0 and the reset test reset_unknowns = 0.
The model on that run's block figures: cold start 4.87 / 5.55 / 5.19 us (tt / ss_hot / ff_cold) against
4.85 / 5.57 / 5.69 us before.

Still open: the final step at VH settles only 3 periods (S_VH), where vctrl moves about a tenth of the way
from VL to VH; the step is decided near VL, not at VH.
