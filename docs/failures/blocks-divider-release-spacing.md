# Block benches: shorter divider releases walked the ring's phase in twentieths, not quarters

Seen: ring_800 with div_rstb high for 12 ns instead of 16 ns (low 4 ns, each release a quarter of a
nominal ring period later than a whole spacing), band 16 at vctrl 0.87 V, tt, gave div_latency 5.37
ring periods (4.72 to 6.25) against 5.17 (5.01 to 5.33) from the 16 ns deck on the same inputs.

Cause (bench only): the four releases are meant to fall at four phases of the ring a quarter period
apart, which holds only when high + low is a whole number of ring periods at 800 MHz: 20 ns is 16
periods, 16 ns is 12.8, so the 12 ns deck's releases stepped by about 0.05 of a period and saw other
points of the latency's saw-tooth. (That ring ran at 782 MHz, where neither deck stepped by a
quarter: 0.89 and 0.76 of a period.)

Fix: high 11 ns, low 4 ns, 15 ns, 12 whole periods at 800 MHz, said at the constants. At band 16,
vctrl 0.975 V (798 MHz), tt: div_latency 5.217 (4.327 to 6.106) against 5.231 (4.337 to 6.125) from the
20 ns spacing, within 0.02 of a period; the run 87 ns instead of 107 ns, 139 s of ngspice CPU against
170 s.
