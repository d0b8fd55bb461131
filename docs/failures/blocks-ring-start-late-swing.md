# Block benches: ring_start cut to 150 ns read the ring's final swing 6 % low

Seen: ring_start (band 16, vctrl 0.87 V, tt) run to 150 ns instead of 300 ns gave t_ring 62.68 ns as
before, but its final swing, the mean of the last five half-cycle peaks, 1.625 V against 1.724 V.
The old run's own waveform, read to 120, 150, 180, 200, 250 and 300 ns, gives 1.619, 1.625, 1.718,
1.726, 1.724 and 1.724 V: the ring's peak swing sits near 1.61 V from 80 to 140 ns and then rises
by about 6 % between 140 and 180 ns.

Cause: the deck's figure takes 90 % of the swing at the run's end; a run that ends before that late
rise takes 90 % of 1.62 V. At tt t_ring did not move, since the swing passes both 90 % levels within
one half cycle at 62.7 ns, but with the 300 ns run's final swing the level (1.552 V) lies only 5 mV
below the peak of that half cycle (1.557 V). What makes the late rise was not traced (the deck probes
only ring_en and the ring's outputs).

Fix (bench only): the run ends at 200 ns, past the late rise (final swing 1.726 V, 0.07 % from the
300 ns run's; t_ring the same). The late rise, and how close t_ring's level sits to a half cycle's
peak, are left open.
