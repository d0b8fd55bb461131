* ring_stage, behavioural: each side a saturating inverter into a node whose charging rate is set
* by v(vsn) (the starving current), plus a weak cross-coupled latch between outp and outn.
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
.param kst=4.4543e9
Gp vss outp cur = 'kst*1e-13*v(vsn)*(0.9*(1-tanh(4*(v(inp)-0.9))) - v(outp) + 0.3*(0.9*(1-tanh(4*(v(outn)-0.9)))-v(outp)))'
Gn vss outn cur = 'kst*1e-13*v(vsn)*(0.9*(1-tanh(4*(v(inn)-0.9))) - v(outn) + 0.3*(0.9*(1-tanh(4*(v(outp)-0.9)))-v(outn)))'
Cp outp vss 100f
Cn outn vss 100f
.ends ring_stage
