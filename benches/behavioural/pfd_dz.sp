* pfd_dz, behavioural: tri-state PFD (two flip-flops, AND reset with 200 ps delay) whose outputs pass
* only the part of a pulse beyond a 1.5 ns dead zone.
.subckt pfd_dz ref fb en up dn vdd vss
Aadc [ref fb en] [dref dfb den] adcp
.model adcp adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ahi dhi hip
.model hip d_pullup
Afu dhi dref dnull drst u ub dffp
Afd dhi dfb dnull drst d db dffp
.model dffp d_dff(clk_delay=50e-12 set_delay=1e-12 reset_delay=50e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Anull dnull lop
.model lop d_pulldown
Ar [u d] drst andr
.model andr d_and(rise_delay=200e-12 fall_delay=20e-12)
Adac [u d den] [ua da ena] dacp
.model dacp dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
* the dead zone: a ramp that charges while a flip-flop is set and resets at once when it clears;
* the output passes only once the ramp has run 1.5 ns
Gru vss rampu cur = '(v(ua)>0.9) ? 1e-12/1.5e-9 : -v(rampu)/10'
Crampu rampu vss 1p
Grd vss rampd cur = '(v(da)>0.9) ? 1e-12/1.5e-9 : -v(rampd)/10'
Crampd rampd vss 1p
Bup upi vss V = (v(ua)>0.9 && v(rampu)>1 && v(ena)>0.9) ? v(vdd) : 0
Bdn dni vss V = (v(da)>0.9 && v(rampd)>1 && v(ena)>0.9) ? v(vdd) : 0
Rup upi up 1k
Cup up vss 20f
Rdn dni dn 1k
Cdn dn vss 20f
.ends pfd_dz
