* sampler, behavioural: track while smp is high (300 ohm switch), hold on 100 fF while low
.subckt sampler inp inn smp smpb vsp vsn vdd vss
Gp inp vsp cur = '(v(inp)-v(vsp))/300 * 0.5*(1+tanh(30*(v(smp)-0.5*v(vdd))))'
Gn inn vsn cur = '(v(inn)-v(vsn))/300 * 0.5*(1+tanh(30*(v(smp)-0.5*v(vdd))))'
Chp vsp vss 100f
Chn vsn vss 100f
.ends sampler
