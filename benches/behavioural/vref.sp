* vref, behavioural: VL = vdd/3 and VH = 2 vdd/3 through 13 kohm each (the divider's Thevenin
* resistance) with 5 pF of decoupling, while en is high
.subckt vref en vl vh vdd vss
Bl nl vss V = (v(en)>0.5*v(vdd)) ? v(vdd)/3 : 0
Bh nh vss V = (v(en)>0.5*v(vdd)) ? 2*v(vdd)/3 : 0
Rl nl vl 13k
Rh nh vh 13k
Cl vl vss 5p
Ch vh vss 5p
.ends vref
