# Block benches: the ring did not start on its enable within 50 ns

Seen: the ring deck of the block benches (band 3, vctrl 0.7 V, tt) steps ring_en up at 0.1 ns. With the
first stage held apart by an initial condition (`.ic v(xring.r1p)={vdd} v(xring.r1n)=0`, as the vco
and loop benches start the ring) the outputs froze at 1.17 V and 0.45 V for 16 ns, then latched at
1.06 V and 0 V, and oscillated only from 50 ns on; the divider released at 16 ns gave no edge before its
next reset ("the divider gave no edge before its next reset").

Cause: with ring_en low at the operating point the band array pulls vsn to vss and vsp to vdd, so every
stage is off and its nodes float; the held-apart first stage then sits in a static state of the stage
latches until the bias nodes (the band array's 0.5 pF filter caps, charged through the output diodes)
have come up. Without the initial condition the ring sits balanced (both outputs near 0.82 V) over the
same time: ngspice has no device noise to start it.

Fix (bench only): no initial condition on the ring; 1 fF of coupling from the ring_en line to one ring
output (an asymmetry of the wiring) gives the start that device noise gives a real ring, and the divider
releases come from 90 ns on, after the ring runs. t_ring is then measured from ring_en to the first half
cycle of 90 % of the final swing (about 50 ns at tt: mostly the band array's bias rising), and the ring's
frequency for the detector's sweep over the last 45 ns of the run.
