# vco bench: the ring started 20 to 30 ns late

Seen: the first band segments of the vco bench (and the loop bench's sweep) held no zero crossing:
"only 0 cycle edges between 6 ns and 12 ns". The waveforms showed both ring outputs flat near 0.8 V
for 20 to 30 ns after ring_en rose, then a normal oscillation.

Cause: with ring_en low at the operating point the starving devices are off and every ring node floats
to the same voltage; when ring_en rose, the band array's bias nodes came up with all three stages
balanced, a metastable point that ngspice (which has no device noise in a transient) leaves only
through numerical error. An initial condition on one stage at the operating point did not help while
ring_en was low, since the floating nodes relaxed back before the bias arrived.

Fix: ring_en is held high from the start (it is a held level in both benches anyway), and the first
stage is held apart by an initial condition of the operating point (`.ic v(xring.r1p)={vdd}
v(xring.r1n)=0`), which the transient releases at t = 0: the ring then starts within its first cycle.
