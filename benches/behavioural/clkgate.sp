* clkgate, behavioural: en through a latch open while ck is low, then AND with ck
.subckt clkgate ck en gck vdd vss
Aadc [ck en] [dck den] adcg
.model adcg adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ainv dck dckb invg
.model invg d_inverter(rise_delay=10e-12 fall_delay=10e-12)
Alat den dckb dnull dnull q qb latg
.model latg d_dlatch(data_delay=30e-12 enable_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Anull dnull lo
.model lo d_pulldown
Aand [dck q] dg andg
.model andg d_and(rise_delay=40e-12 fall_delay=40e-12)
Adac [dg] [gck] dacg
.model dacg dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends clkgate
