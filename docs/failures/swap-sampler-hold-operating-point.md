# Swap steps: no operating point with the behavioural sampler's held nodes

Seen: `make swaps`, steps 5 to 7 (transistor dividers and gate, then the helper loop, then the
pumps, with the behavioural sampler still in): ngspice warned "singular matrix: check node xcore.vsn",
gmin and source stepping failed, and its transient operating point had not ended after 25 minutes,
when the runs were stopped. Steps 1 to 4 and 8 to 9 found their operating points.

Cause: the behavioural sampler's hold capacitors had no path at DC: its switch conductance,
0.5 (1 + tanh(30 (v(smp) - vdd/2))) / 300 S, is about 1e-26 S with smp low, as it is at the operating
point. With enough transistor blocks around it the solver could no longer step round the singular
nodes.

Fix: the behavioural sampler keeps a conductance of 1e-12 S in hold (a droop time of 0.1 s on 100 fF,
far below a real switch's leakage effect over a 20 ns period). The operating points of steps 5 to 7
were then found by dynamic gmin stepping.
