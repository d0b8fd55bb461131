* loop bench: the reference path's delay
* its length: 60 ns: two reference periods from the first edge at 10 ns, the first loading the DTC's code, to the second's falling edge and the sampling edge after it
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/lib/drivers.spice"
Vdd vdd 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref refsrc ref_in 50
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd_ss hi ss vdd 0 drv
Xd_dtc hi dtc vdd 0 drv
Xrefbuf ref_in ref vdd 0 refbuf
Xdtc ref lo lo lo lo lo lo lo hi lo lo lo lo dtc ref_d vdd 0 dtc
Xpul ref_d ss hi hi smp smpb pul pulb vdd 0 pulser
Vcm cm 0 0.55
Xsmp cm cm smp smpb vsp vsn vdd 0 sampler
* the PFD (fb and its enable low) and ph_cmp load ref_d and ref as in the core
Xpfd ref_d lo lo up dn vdd 0 pfd_dz
Xcmp vsp vsn ref cmp vdd 0 ph_cmp
cw_ref ref 0 20f
cw_ref_d ref_d 0 15f
cw_smp smp 0 4f
cw_smpb smpb 0 4f
cw_pul pul 0 8f
cw_pulb pulb 0 8f
cw_cmp cmp 0 20f
Cpul pul 0 20f
Cpulb pulb 0 20f
.options method=trap
.tran 5p 60n 0 5p
.control
set num_threads=1
run
wrdata DATAFILE v(smp) v(ref) v(ref_d)
.endc
.end
