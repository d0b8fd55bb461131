# Loop bench: the first sampling edge was placed for the typical corner's lock offset

Seen (the design review of commit 1bbb167, from the whole run's waveforms): the bench placed its
first sampling edge with ss_en high a fixed 0.14 of a ring period (175 ps) after a locking crossing,
near tt's lock offset; the loop locks at about -204 ps (crossing minus edge) at tt, -250 ps at ss_hot,
-157 ps at ff_cold and -230 ps under mismatch, so those runs started 50 to 80 ps off and were still
pulling in their lock windows (ff_cold 22 ppm and 8.65 ps; a mismatch sample 57 ppm and 22 ps).

Cause: the placement was one number for every corner, while the lock offset follows the detector's
delay, which the block benches measure at each corner.

Fix: the first sampling edge is placed at lock_offset() of the corner's block figures (det_delay, less
det_offset over det_slope, plus the held voltage at which the pumps' measured offsets balance, over
det_slope) and a stated 2 ps phase error; at a mismatch sample the detector figures come from a
short run of its own on the core's deck (sample_detector). At tt (`signoff sim signoff/coreclk.toml
loop --corner tt --samples 0`) the prediction was -203.2 ps, the first sample read -203.3 ps and the
loop locked at -203.5 ps. The sample's detector run, tried on the nominal tt deck with that run's
preset (band 17, 0.8375 V; not a mismatch sample), fitted det_delay 202.5 ps and predicted -202.4 ps,
1.1 ps from the locked offset, in 429 s of CPU for its 252 ns. ss_hot, ff_cold and a mismatch sample
were not run in this session.
