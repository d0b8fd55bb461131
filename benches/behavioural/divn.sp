* divn, behavioural: divides ck by 5, 6, 7 or 8 (ndiv1..0 = 00, 01, 10, 11); rstb low holds it
* with out low. Four fixed dividers and a selector stand for the programmable counter.
* swal (the transistor cell's swallow: one count period short after an out edge that saw it high) is
* accepted and not modelled: this view never swallows, so it serves integer-mode decks only.
.subckt divn ck ndiv1 ndiv0 rstb swal out vdd vss
Aadc [ck ndiv1 ndiv0 rstb] [dck d1 d0 dr] adcdn
.model adcdn adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ag [dck dr] dckg and2n
.model and2n d_and(rise_delay=1e-12 fall_delay=1e-12)
A5 dckg o5 div5
A6 dckg o6 div6
A7 dckg o7 div7
A8 dckg o8 div8
.model div5 d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=80e-12 fall_delay=80e-12)
.model div6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=80e-12 fall_delay=80e-12)
.model div7 d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay=80e-12 fall_delay=80e-12)
.model div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=80e-12 fall_delay=80e-12)
Anot1 d1 d1b invn
Anot0 d0 d0b invn
.model invn d_inverter(rise_delay=1e-12 fall_delay=1e-12)
As5 [o5 d1b d0b] s5 and3n
As6 [o6 d1b d0] s6 and3n
As7 [o7 d1 d0b] s7 and3n
As8 [o8 d1 d0] s8 and3n
.model and3n d_and(rise_delay=1e-12 fall_delay=1e-12)
Aor [s5 s6 s7 s8] dout or4n
.model or4n d_or(rise_delay=1e-12 fall_delay=1e-12)
Adac [dout] [out] dacdn
.model dacdn dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends divn
