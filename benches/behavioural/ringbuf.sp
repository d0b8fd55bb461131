* ringbuf, behavioural: comparator of inp against inn to rail-to-rail out/outb, 30 ps edges
.subckt ringbuf inp inn out outb vdd vss
Bc n1 vss V = v(vdd)*0.5*(1+tanh(20*(v(inp)-v(inn))))
R1 n1 n2 1k
C1 n2 vss 20f
Bo out vss V = v(vdd)*0.5*(1+tanh(40*(v(n2)-0.5*v(vdd))))
Bob outb vss V = v(vdd)-v(out)
.ends ringbuf
