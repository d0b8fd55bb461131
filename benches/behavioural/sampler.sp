* sampler, behavioural: track while smp is high (300 ohm switch), hold on 100 fF while low.
* A leak of 1e-12 S stays in hold (droop time 0.1 s), as a real switch's: without it the held nodes
* have no path at DC, and the operating point of a deck without uic is singular there.
.subckt sampler inp inn smp smpb vsp vsn vdd vss
Gp inp vsp cur = '(v(inp)-v(vsp)) * (1e-12 + 0.5*(1+tanh(30*(v(smp)-0.5*v(vdd))))/300)'
Gn inn vsn cur = '(v(inn)-v(vsn)) * (1e-12 + 0.5*(1+tanh(30*(v(smp)-0.5*v(vdd))))/300)'
Chp vsp vss 100f
Chn vsn vss 100f
.ends sampler
