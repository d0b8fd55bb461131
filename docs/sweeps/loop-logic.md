# make loop-logic: the transistor core with the real logic in the run

`make loop-logic` (mk/loop-logic.mk) runs the loop_logic bench (benches/loop_logic.py, its own
configuration benches/loop_logic.toml) at one corner through `signoff sim`: the whole core on
transistors (the drawn blocks extracted, every other leaf its schematic with the core's wire loads), the
logic pll_ctrl (rtl/*.sv) in Icarus inside ngspice through d_cosim, driving the core's pins through the
kit-transistor drivers, from the band that the logic's search picks in the model (its band override in
S_BIAS) through the helper, the hand-over and the fight rule to lock. Each run below names its tree;
failures stay listed.

| run | tree | corner | result | ngspice CPU |
|---|---|---|---|---|
| `make loop-logic CORNER=tt BAND=17 DLSB=0 PERIODS=7` (the smoke test: 7 reference periods after pgood) | the logic of commit aa6eed9 | tt | exit 1 as expected: lock never rose in 7 periods; the co-simulation ran, the logic's writes landed in S_BIAS (BAND at 130 ns, CTRL at 150 ns) | 103 s |
