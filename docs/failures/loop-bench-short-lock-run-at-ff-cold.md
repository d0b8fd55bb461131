# loop bench: a corner's lock run with 10 periods to settle missed the lock bars at ff_cold

Seen (`.ci/run` on a clean clone of commit a9c7e34, 2026-12-21, the loop bench at ff_cold): with the
phase step's pair at tt alone, ss_hot and ff_cold ran the lock run of a mismatch sample: 10 reference
periods to settle after the first sampling edge after fll_en, then the 20-period lock window. At
ss_hot the window locked (3.59 ppm, 1.45 ps peak to peak, spur -68.76 dBc); at ff_cold it read
31.6 ppm and 12.3 ps against the lock rows' 50 ppm and 10 ps, so lock_phase failed there and the spur
(-61.47 dBc) was not printed, and ref_spur failed with it.

Cause: the preset's own tail. At ff_cold the closed loop locks about 1.7 mV of vctrl under the point
where the open-loop ring runs at 800 MHz (docs/failures/agreement-step-record-length.md: the open-loop
ring creeps some 70 ppm over its first 200 ns, and the closed loop runs it faster at the same vctrl),
and the loop takes that in on its slow integral path. The single runs before the pair, whose lock
windows lay some 50 periods in, locked to 0.54 ppm and 0.45 ps at ff_cold (the whole run of commit
9b5099f); 10 periods were the mismatch samples' figure, at tt, where the tail is smaller.

Fix: a corner without the step settles 30 periods before its lock window (benches/loop.py
SETTLE_CORNER); the samples keep 10.

Checked (`signoff sim signoff/coreclk.toml loop --corner ff_cold --samples 0 -j 1`, 2026-12-21, on the
working tree that became commit 5e77cf1 (its loop bench's code), the machine's other cores busy with the end of that CI run for its first
half): the window 2.45 ppm and 0.87 ps peak to peak, spur -58.25 dBc, power 8.00 mW; block benches
376 s, presets 527 s (5 open-loop runs, -29.1 ppm), the lock run 1066 ns in 1796 s (1.68 CPU-seconds
a nanosecond), 3407 s of ngspice CPU in all. ss_hot was not run again with the 30 periods.

