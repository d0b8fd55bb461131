# vco bench: too short a measuring window for the slowest band

Seen: in the first whole `signoff run signoff/coreclk.toml`, the vco bench at ss, 1.71 V, -40 C
stopped with "only 2 cycle edges between 6e-09 s and 1.2e-08 s": band 0 at VL ran at about 408 MHz
(2.44 to 2.46 ns a cycle, read from that run's waveform), and the 6 ns left of each 10 ns segment
after its 4 ns of settling held a single whole cycle.

Cause: the segment length was chosen for rings at 500 MHz and above; the slowest band at the slow,
cold point runs well below that (which is what the range row asks of it).

Fix: a band code is held 13 ns, so that the 9 ns measured hold three whole cycles down to 333 MHz.
The three sweeps take 30 % longer.
