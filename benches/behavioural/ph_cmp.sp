* ph_cmp, behavioural: out = 1 when inp > inn at ck's rising edge, held until the next (a B-source
* sign into a flip-flop with a 0.9 ns clock-to-out, of the order of the cell's decision time).
.subckt ph_cmp inp inn ck out vdd vss
Bsgn sgn vss V = v(inp) > v(inn) ? 1.8 : 0
Aadc [sgn ck] [dsgn dck] adcc
.model adcc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ahi dhi hic
.model hic d_pullup
Aff dsgn dck dhi dhi dq dqb dffc
.model dffc d_dff(clk_delay=0.9e-9 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Adac [dq] [out] dacc
.model dacc dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends ph_cmp
