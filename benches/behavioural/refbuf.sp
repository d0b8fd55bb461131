* refbuf, behavioural: a comparator at vdd/2 with 40 ps edges and 60 ps delay
.subckt refbuf in out vdd vss
Bcmp n1 vss V = v(vdd)*0.5*(1+tanh(40*(v(in)-0.5*v(vdd))))
R1 n1 n2 1k
C1 n2 vss 30f
Bout out vss V = v(vdd)*0.5*(1+tanh(40*(v(n2)-0.5*v(vdd))))
.ends refbuf
