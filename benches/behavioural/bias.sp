* bias, behavioural: three 20 uA outputs while en is high, none while low
.subckt bias en ib1 ib2 ib3 vdd vss
G1 vdd ib1 cur = '(v(en)>0.5*v(vdd)) ? 20e-6 : 0'
G2 vdd ib2 cur = '(v(en)>0.5*v(vdd)) ? 20e-6 : 0'
G3 vdd ib3 cur = '(v(en)>0.5*v(vdd)) ? 20e-6 : 0'
.ends bias
