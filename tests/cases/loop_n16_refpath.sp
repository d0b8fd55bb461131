* loop bench: the reference path's delay
* its length: 40 ns: one reference period after the first edge at 10 ns, to its falling edge and the sampling edge after it
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/lib/drivers.spice"
Vdd vdd 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref refsrc ref_in 50
Vhi hi 0 {vdd}
Xd_ss hi ss vdd 0 drv
Xrefbuf ref_in ref vdd 0 refbuf
Xpul ref ss hi hi smp smpb pul pulb vdd 0 pulser
Vcm cm 0 0.55
Xsmp cm cm smp smpb vsp vsn vdd 0 sampler
cw_ref ref 0 20f
cw_smp smp 0 4f
cw_smpb smpb 0 4f
cw_pul pul 0 8f
cw_pulb pulb 0 8f
Cpul pul 0 20f
Cpulb pulb 0 20f
.options method=trap
.tran 5p 40n 0 5p
.control
set num_threads=1
run
wrdata DATAFILE v(smp)
.endc
.end
