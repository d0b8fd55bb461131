* fll_cp, behavioural: 10 uA into out while up is high, out of it while dn is high; ib ends in 10 kohm
.subckt fll_cp up dn en ib out vdd vss
Rib ib vss 10k
Gout vss out cur = '(v(en)>0.5*v(vdd)) ? 10e-6*(0.5*(1+tanh(30*(v(up)-0.9))) - 0.5*(1+tanh(30*(v(dn)-0.9)))) : 0'
.ends fll_cp
