# KLU stopped a mixed loop deck at its first time step

Seen: the swap step with the transistor isolation and ring buffers around the behavioural ring
(`make swaps`, step 9) stopped with "Timestep too small" at 8e-18 s, after "singular matrix" at a
ring node in the operating point. The same deck with ngspice's default solver ran through its start.
KLU had been chosen for speed: about a fifth faster on the whole core.

Cause: not found. The operating point is nearly singular at the behavioural ring's nodes (the
transistor buffers' inputs are capacitive, so those nodes hang on the behavioural sources alone), and
the two solvers handle that point differently.

Fix: every deck uses the default solver again (the loop bench, the vco bench and the swaps); the
speed is taken back by shorter runs instead.
