* outbuf, behavioural: a buffer with 100 ohm output resistance (into 0.2 pF: 20 ps)
.subckt outbuf in out vdd vss
Bo n1 vss V = v(vdd)*0.5*(1+tanh(40*(v(in)-0.5*v(vdd))))
Ro n1 out 100
.ends outbuf
