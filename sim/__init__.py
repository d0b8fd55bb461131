"""What the benches and the model share, below both: the plain ngspice runner (sim.runner) and the
one reader of the block benches' parameter file (sim.params)."""
