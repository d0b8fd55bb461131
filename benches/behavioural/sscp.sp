* sscp, behavioural: Iout = -Gm (vsp - vsn) into out while pul is high (the cell's sign), Gm = 20 uS,
* soft limit at 0.4 V;
* ib ends in 10 kohm to vss (a stand-in for the diode)
.subckt sscp vsp vsn pul pulb en ib out vdd vss
Rib ib vss 10k
Gout out vss cur = '(v(en)>0.5*v(vdd)) ? 20e-6*0.4*tanh((v(vsp)-v(vsn))/0.4) * 0.5*(1+tanh(30*(v(pul)-0.5*v(vdd)))) : 0'
.ends sscp
