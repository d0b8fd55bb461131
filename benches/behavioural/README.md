# Behavioural views

One ngspice view of each analog leaf, with the same subcircuit name and ports as the transistor
cell, so that a loop deck includes either view of a block and the rest stays the same. They are
B-sources and XSPICE code models with finite edges; they stand in a loop deck only, never in the IP.
`loop.sp` closes the whole loop on them at N = 16; its head gives the loop's numbers.
