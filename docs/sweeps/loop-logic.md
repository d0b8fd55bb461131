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

Not run: the start from cold (`FROM=cold`, the logic's band search on the transistors too, some 8 us of
the whole core: several hours of one core), and the other corners. From the band override neither tree's
logic met the failure that the cold start at ss_hot showed on the logic before (a run outside the tree:
the hand-over at 791 MHz, the helper set aside at 793.5 MHz, lock on a ring some 0.76 % low): in both runs
here the hand-over came with the phase inside the dead zone and no helper pulse followed it.
