# Block benches: trapezoidal steps stalled at the divider reset's edge

Seen: the ring deck (ring, its loads, div2, divn, pfd_dz as fb's load) with div_rstb pulsed from 90 ns
stopped with "Timestep too small; time = 9e-08, timestep = 2.5e-23: trouble with node vs_rst#branch"
at the reset source's first edge, with a 20 ps largest step. The same with a 50 ohm source resistance
ahead of the driver, with 400 ps instead of 100 ps edges, and without the ring's start coupling; a PWL
source instead of PULSE stalled at a later edge (150.6 ns).

Cause: not found. The stall needs the 20 ps largest step: the same deck ran with 15 ps and 10 ps (and
with gear integration, which the project does not use).

Fix: the ring deck takes a 15 ps largest step (83 points a cycle at 800 MHz); it costs about 50 s at tt.

The ring deck without the divider (the ring alone at its lowest band, 20 ps) stalled the same way at
its stop time, 90 ns ("trouble with node vs_ring#branch"); it also takes 15 ps now, and stops at 97.3 ns.
