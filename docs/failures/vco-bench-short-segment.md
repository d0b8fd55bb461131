# vco bench: too short a measuring window for the slowest band

Seen: in the first whole `signoff run signoff/coreclk.toml`, the vco bench at ss, 1.71 V, -40 C
stopped with "only 2 cycle edges between 6e-09 s and 1.2e-08 s": band 0 at VL ran at about 408 MHz
(2.44 to 2.46 ns a cycle, read from that run's waveform), and the 6 ns left of each 10 ns segment
after its 4 ns of settling held a single whole cycle.

Cause: the segment length was chosen for rings at 500 MHz and above; the slowest band at the slow,
cold point runs well below that (which is what the range row asks of it).

Fix: a band code is held 13 ns, so that the 9 ns measured hold three whole cycles down to 333 MHz.
The three sweeps take 30 % longer.

## Later: segments cut to the ring's period, for the run time

Seen: with the 8-slice band array each tuning sweep (32 codes, about 374 ns of transient at a 16 ps
step) took about 190 s at tt, 125 C on this machine (signoff sim signoff/coreclk.toml vco --corner tt,
commit 2228b89, 2026-12-19), and the block benches run five of them; the sweeps were most of the CI's
time.

Read from that run's waveform (its VL sweep, 11 ns segments): the frequency measured 2.5 to 6 ns after
each code step was within 100 ppm of the mean from 4 to 11 ns at every code; 1.5 to 5 ns was off by up
to 2000 ppm (code 16, the step that switches every lower cell).

Change: settle 2.5 ns, and the frequency from the zero crossings of both directions over whole periods
(one period needs three crossings), so that each segment need hold only 1.5 periods after settling:
9 ns for codes 0 to 3, 6.5 ns for 4 to 11, 5.5 ns above (198 ns a sweep). A code that runs slower than
its segment was cut for is still run again alone, 40 ns long.

## The cut went too far for the extracted band array

Seen: in the first whole run on the drawn blocks (`.ci/run` on a clean clone of commit a0ad992,
2026-12-19) the vco bench read the band overlap at ss_hot as 27.0 % (125 C) and 31.4 % (-40 C), against
53.9 % with only the ring stage drawn, the worst pair band 15 to 16; two mismatch samples read 30.5 and
34.3 %. That run's VL waveform at ss_hot, 125 C showed code 16's frequency still falling 5 ns into its
segment (664.6, 658.2, 642.5, 634.8 MHz a period). A run of the same deck with 30 ns segments (codes 15,
16, 7, 8, 0, 31; by hand, on that run's header and netlists) gave the settling: after the carry from 15
to 16, 1.2 % off the final 633.3 MHz at 4.9 ns, 0.12 % at 6.5 ns, 0.04 % at 7.3 ns; after the large steps
(31 to 7, 8 to 0, 0 to 31) a slow tail of 0.1 to 0.4 % that lasts 10 ns and more.

Cause: the drawn array holds about 4.1 pF of extracted wiring, and at the slow corner its lines settle
over several ns after a code step; 2.5 ns of settling measured the frequency in the transient.

Fix: SETTLE 6.5 ns (segments 13, 10.5 and 9.5 ns; 326 ns a sweep, against 374 ns before the cut). The
sweep steps the code by one at a time, so only the carries' small net steps matter there.
