* isobuf, behavioural: a differential pair with resistive loads, output common mode 0.55 V,
* 0.3 V amplitude a side, one pole at 1.5 GHz; en low drops the current (outputs to vss)
.subckt isobuf inp inn outp outn en vdd vss
Bp np vss V = (v(en)>0.5*v(vdd)) ? 0.55+0.3*tanh(2.5*(v(inp)-v(inn))) : 0
Bn nn vss V = (v(en)>0.5*v(vdd)) ? 0.55-0.3*tanh(2.5*(v(inp)-v(inn))) : 0
Rp np outp 1k
Cp outp vss 100f
Rn nn outn 1k
Cn outn vss 100f
.ends isobuf
