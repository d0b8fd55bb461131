* pulser, behavioural: smp follows ref; pul is a 1 ns window starting 0.3 ns after ref falls. The
* pulse-width code pw1 pw0 is taken and ignored: the window is the transistor pulser's at code 3 (N = 16).
.subckt pulser ref en pw1 pw0 smp smpb pul pulb vdd vss
Bsmp smp vss V = v(ref)
Bsmpb smpb vss V = v(vdd)-v(ref)
Aadc [ref en] [dref den] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ainv dref drefb inv1
.model inv1 d_inverter(rise_delay=300e-12 fall_delay=300e-12)
* a falling edge of ref: drefb rises; the one-shot is the AND of drefb and a 1 ns late copy of dref
Adel dref dref_d buf1
.model buf1 d_buffer(rise_delay=1.3e-9 fall_delay=1.3e-9)
Aand [drefb dref_d den] dpul and1
.model and1 d_and(rise_delay=1e-12 fall_delay=1e-12)
Adac [dpul] [pula] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
Bpul pul vss V = v(pula)*v(vdd)/1.8
Bpulb pulb vss V = v(vdd)-v(pul)
.ends pulser
