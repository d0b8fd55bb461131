# make loop-logic: the transistor core with the real logic in the run

`make loop-logic` (mk/loop-logic.mk) runs the loop_logic bench (benches/loop_logic.py, its own
configuration benches/loop_logic.toml) at one corner through `signoff sim`: the whole core on
transistors (the drawn blocks extracted, every other leaf its schematic with the core's wire loads), the
logic pll_ctrl (rtl/*.sv) in Icarus inside ngspice through d_cosim, driving the core's pins through the
kit-transistor drivers, from the band that the logic's search picks in the model (its band override in
S_BIAS) through the helper, the hand-over and the fight rule to lock. Each run below names its tree;
failures stay listed.

| run | tree | corner | result | ngspice CPU |
|---|---|---|---|---|
| `make loop-logic CORNER=tt BAND=17 DLSB=0 PERIODS=7` (the smoke test: 7 reference periods after pgood) | the logic of commit aa6eed9 | tt | exit 1 as expected: lock never rose in 7 periods; the co-simulation ran, the logic's writes landed in S_BIAS (BAND at 130 ns, CTRL at 150 ns) | 103 s |
| `make loop-logic` (ss_hot: the band from the model's search on the run's own block figures, band 20 dlsb 0; LOCKCFG 16, pw = nsel) | the logic of commit 9868f2d, before the lock flag on the sampled phase (a working copy with this bench, its configuration then inside signoff/coreclk.toml) | ss_hot | lock at 3150.3 ns after the supply's start (pgood 60.3 ns, fll_en 1160.5, ss_en 2530.5: lock 31 periods after the hand-over); the helper never set aside (no helper pulse after ss_en); the ring -66.9 ppm off 800 MHz over the 16 periods after lock's rise and -17.3 ppm over the run's last 16 (3550 to 3870 ns); the 16-period windows around the rise read -157, -158, -97, -55, -34, -18 ppm: lock rose while the sub-sampling loop was still settling from the hand-over, within the lock window's 0.1 % | 3367 s (206,505 time points, 0.87 CPU-s per simulated ns) |
| `make loop-logic` (ss_hot, band 20 dlsb 0 from the model's search on the run's own block figures; LOCKCFG 16, pw = nsel) | the logic of commit 2c09421 (the lock flag on the sampled phase), a clean clone, beside CI's whole run | ss_hot | lock at 3110.3 ns after the supply's start (pgood 60.3 ns, fll_en 1160.5, ss_en 1330.5: the hand-over after two silent periods, lock 89 periods after it, 3.05 us after pgood); the helper never set aside; the ring -69.1 ppm off 800 MHz over the 16 periods after lock's rise and -18.6 ppm over the run's last 16, within the lock window's 0.1 % | 3886 s |
| `make loop-logic FROM=cold` (ss_hot, the logic's own band search on the transistors; LOCKCFG 16, pw = nsel) | the logic of commit c8891b0, a clean clone | ss_hot | the search ended at 3120 ns after the supply's start on band 20 dlsb 0 (pgood 60.3 ns); fll_en 3180.5, ss_en 3490.5 with the ring 1.2 % below 800 MHz; the helper's up pulses every period from 3810 ns (0.5 to 1.4 ns wide, 0.7 ns at the end) while the ring came to within 0.1 % and held there against the sub-sampling loop: a static fight, the helper set aside at 4680.5 ns; lock at 5330.3 ns, 5.27 us after pgood; the ring +55.1 ppm off 800 MHz over the 16 periods after lock's rise and +14.0 ppm over the run's last 16: a phase lock, 0.27 us past the cold-start row's 5 us (a model row; the model's own figure at ss_hot, N = 16, is 4.61 us, without the DTC in its reference path: docs/failures/model-integer-mode-without-the-dtc.md) | 4885 s |
| the same | the logic of commit 9320a19 (the wait after a beat, stir), a clean clone | ss_hot | the same times to 0.1 ns, and the same ppm | 5001 s |
| the same | the logic of commit 2ae827a (the beat as two steady pairs in a row), a clean clone, beside CI's whole run | ss_hot | the same times to 0.1 ns, and the same ppm | 5275 s |

The per-period figures above (the ring's frequency between rising reference edges, the helper's pulse
widths) were read from the run's waveforms (loop_logic.dat) by hand. Not run: the other corners from
cold.
