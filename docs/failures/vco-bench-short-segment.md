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
