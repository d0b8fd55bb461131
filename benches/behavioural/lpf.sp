* lpf, behavioural: the same R1, C1, C2 as the cell, ideal parts
.subckt lpf vctrl vss
R1 vctrl n1 18k
C1 n1 vss 5.08p
C2 vctrl vss 0.33p
.ends lpf
