# Block benches: the detector's fit moves by 0.8 % with where its eight phases fall

Seen: det_500 at tt (band 5, vctrl 0.9615 V, 20 ps step, 9 judged edges) with its reference period
set from the tuning table's ring frequency (499.859 MHz, 0.012 % under the run's 499.921 MHz) in place
of a ring run's: det_slope_500 0.83 % lower and det_amp_500 0.45 % higher than the deck whose period
came from ring_500's run, det_delay_500 0.4 ps earlier. The two runs sampled the ring at phases up to
0.02 of a period apart (a step of 0.1267 against 0.1241 of a period between edges). On one run's own
waveform, its first 9 judged edges against all 10 moved the figures by 0.05 % only.

Cause: the fit (three harmonics, seven coefficients) rests on eight phases of the held voltage, whose
higher harmonics alias into it; where the eight phases fall moves the fitted slope by some 1 %. The
figure has that spread whatever gives the reference period.

Fix: det_800 keeps its reference period from ring_800's run (the same phases as before: det_slope_800
within 0.05 % of the 10-edge run on its own waveform); det_500 takes the table's frequency (no ring run
at 500 MHz) and its figures are held to 1 % (slope) and 0.5 ps (delay). A fit whose figures do not
hang on the phases needs more phases, that is more reference periods: left open.
