* vtsw, behavioural: 500 ohm switches from vctrl to vl (vt_lo high) and to vh (vt_hi high)
.subckt vtsw vl vh vt_lo vt_hi vctrl vdd vss
Gl vl vctrl cur = '(v(vl)-v(vctrl))/500 * 0.5*(1+tanh(30*(v(vt_lo)-0.9)))'
Gh vh vctrl cur = '(v(vh)-v(vctrl))/500 * 0.5*(1+tanh(30*(v(vt_hi)-0.9)))'
.ends vtsw
