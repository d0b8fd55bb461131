* dtc, behavioural: the reference delayed by a fixed 3 ns, whatever the code; en low holds out low.
* It stands for the transistor cell at the integer-mode code only (a loop deck in integer mode), so
* the code bits are accepted and not modelled. 3 ns is a round figure of the order of the cell's
* delay at its integer-mode code, not a measurement of it.
.subckt dtc in code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 en out vdd vss
Aadc [in en] [din den] adct
.model adct adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Aand [din den] dout andt
.model andt d_and(rise_delay=3e-9 fall_delay=3e-9)
Adac [dout] [out] dact
.model dact dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends dtc
