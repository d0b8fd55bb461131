* div2, behavioural: a toggle flip-flop on the rising edge of ck, 60 ps clock to q
.subckt div2 ck q qb vdd vss
Aadc [ck] [dck] adcd2
.model adcd2 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Atff dhi dck dzero dzero dq dqb tffm
.model tffm d_tff(clk_delay=59e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Ahi dhi hilo
.model hilo d_pullup
Azero dzero zlo
.model zlo d_pulldown
Adac [dq dqb] [q qb] dacd2
.model dacd2 dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends div2
