* hpf, behavioural: the same RC as the cell, ideal parts
.subckt hpf inp inn vcm outp outn vss
C1 inp outp 100f
R1 outp vcm 400k
C2 inn outn 100f
R2 outn vcm 400k
Cgp outp vss 10f
Cgn outn vss 10f
.ends hpf
