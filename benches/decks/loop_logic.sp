* loop-logic: the whole transistor core of coreclk with the real logic pll_ctrl acting during the run
*
* What it is. cells/core.spice over every leaf (the drawn ring_stage, band_array and isobuf from their
* extracted netlists, every other leaf its schematic, through $SIGNOFF_NETLIST; the ring's parallel
* cells as one, sim/ringnet.py, as the loop bench has them at a corner), the core's estimated wire
* loads as cells/core.spice has them, and the logic pll_ctrl (rtl/*.sv, compiled at the run with
* benches/logic/loop_logic_top.sv) running in Icarus inside ngspice through d_cosim. The logic's own
* start-up sequencer, band handling, hand-over to the sub-sampling loop, fight rule and lock act on
* the transistors; nothing of the loop is preset.
* Why: the loop bench steps the controls in the sequencer's order from a preset near the lock
* point; this deck lets the logic itself drive them from power-up (or from its band override).
*
* Between the logic and the core only (the IP's analog blocks are wired to each other as the core
* has them, with no ideal part between them):
*   logic to analog: every control that the logic drives through dac_bridge (50 ps edges) into the
*     kit-transistor drivers of benches/lib/drivers.spice (about 1.5 kohm up, 1 kohm down), on a
*     supply of their own, as the loop bench drives the pins;
*   analog to logic: ref (refbuf's output), fb, fll_up, fll_dn and cmp through adc_bridge at
*     vdd / 2 (it adds up to a time step of jitter, 25 ps here);
*   the logic's outputs change 100 ps after its inputs (d_cosim's delay, set here: XSPICE's default is
*     1 ns).
* Stimulus: vdd and the drivers' supply ramped from 0 in 20 ns, no initial conditions; the reference
* 50 MHz from a source at vdd with 100 ps edges through 50 ohm into ref_in, its first edge at 10 ns;
* clk_out into 0.2 pF. pgood and the register port come from the top's script (its head).
* Length: the top raises done when lock has been high for 16 reference periods and 20 more have
* passed, or at its bound in reference periods after pgood; the transient stops there ("stop when"),
* and @STOP@ is only a cap past the bound.
* Step: trap, 25 ps at most (50 points a cycle at 800 MHz, for frequency); KLU (sim/runner.py).
* Values the script (benches/loop_logic.py) writes in: @HEADER@, @NETLIST@, @RING@, @ROOT@,
* @VDD@ (the corner's supply), @HALF@ (its half), @VVP@ (the compiled logic), @STOP@.
.include "@HEADER@"
.include "@NETLIST@"
.include "@RING@"
.include "@ROOT@/cells/core.spice"
.include "@ROOT@/benches/lib/drivers.spice"

Vdd vdd 0 PWL(0 0 20n {vdd})
* the drivers have a supply of their own (the logic's output stage), ramped with vdd
Vdrv vdrv 0 PWL(0 0 20n {vdd})
Vref refsrc 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref refsrc ref_in 50

Xcore ref_in band4 band3 band2 band1 band0 dlsb ndiv1 ndiv0 vt_lo vt_hi fll_en ss_en ring_en
+ bias_en div_rstb gate_en pw1 pw0 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4
+ dcode3 dcode2 dcode1 dcode0 dtc_en swal ref fb fll_up fll_dn cmp clk_out vdd 0 core
Cload clk_out 0 0.2p

* analog to logic
Aadc [ref fb fll_up fll_dn cmp] [d_ref d_fb d_fll_up d_fll_dn d_cmp] to_logic
.model to_logic adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=10p fall_delay=10p)

* the logic: input and output vectors most significant bit first (benches/logic/loop_logic_top.sv)
Alogic [d_ref d_fb d_fll_up d_fll_dn d_cmp] [ l_band4 l_band3 l_band2 l_band1 l_band0 l_dlsb
+ l_ndiv1 l_ndiv0 l_vt_lo l_vt_hi l_fll_en l_ss_en l_ring_en l_bias_en l_div_rstb l_gate_en
+ l_pw1 l_pw0 l_dcode11 l_dcode10 l_dcode9 l_dcode8 l_dcode7 l_dcode6 l_dcode5 l_dcode4 l_dcode3
+ l_dcode2 l_dcode1 l_dcode0 l_dtc_en l_swal l_pgood l_lock l_lor l_afc_err l_st3 l_st2 l_st1
+ l_st0 l_done ] logic
.model logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=100p

* logic to analog: the controls through dac_bridge into the drivers, the drivers onto the core's pins
Adac [ l_band4 l_band3 l_band2 l_band1 l_band0 l_dlsb l_ndiv1 l_ndiv0 l_vt_lo l_vt_hi l_fll_en
+ l_ss_en l_ring_en l_bias_en l_div_rstb l_gate_en l_pw1 l_pw0 l_dcode11 l_dcode10 l_dcode9
+ l_dcode8 l_dcode7 l_dcode6 l_dcode5 l_dcode4 l_dcode3 l_dcode2 l_dcode1 l_dcode0 l_dtc_en
+ l_swal ] [ a_band4 a_band3 a_band2 a_band1 a_band0 a_dlsb a_ndiv1 a_ndiv0 a_vt_lo a_vt_hi
+ a_fll_en a_ss_en a_ring_en a_bias_en a_div_rstb a_gate_en a_pw1 a_pw0 a_dcode11 a_dcode10
+ a_dcode9 a_dcode8 a_dcode7 a_dcode6 a_dcode5 a_dcode4 a_dcode3 a_dcode2 a_dcode1 a_dcode0
+ a_dtc_en a_swal ] to_drv
.model to_drv dac_bridge(out_low=0 out_high=@VDD@ out_undef=@HALF@ input_load=1f t_rise=50p t_fall=50p)
Xd_band4 a_band4 band4 vdrv 0 drv
Xd_band3 a_band3 band3 vdrv 0 drv
Xd_band2 a_band2 band2 vdrv 0 drv
Xd_band1 a_band1 band1 vdrv 0 drv
Xd_band0 a_band0 band0 vdrv 0 drv
Xd_dlsb a_dlsb dlsb vdrv 0 drv
Xd_ndiv1 a_ndiv1 ndiv1 vdrv 0 drv
Xd_ndiv0 a_ndiv0 ndiv0 vdrv 0 drv
Xd_vt_lo a_vt_lo vt_lo vdrv 0 drv
Xd_vt_hi a_vt_hi vt_hi vdrv 0 drv
Xd_fll_en a_fll_en fll_en vdrv 0 drv
Xd_ss_en a_ss_en ss_en vdrv 0 drv
Xd_ring_en a_ring_en ring_en vdrv 0 drv
Xd_bias_en a_bias_en bias_en vdrv 0 drv
Xd_div_rstb a_div_rstb div_rstb vdrv 0 drv
Xd_gate_en a_gate_en gate_en vdrv 0 drv
Xd_pw1 a_pw1 pw1 vdrv 0 drv
Xd_pw0 a_pw0 pw0 vdrv 0 drv
Xd_dcode11 a_dcode11 dcode11 vdrv 0 drv
Xd_dcode10 a_dcode10 dcode10 vdrv 0 drv
Xd_dcode9 a_dcode9 dcode9 vdrv 0 drv
Xd_dcode8 a_dcode8 dcode8 vdrv 0 drv
Xd_dcode7 a_dcode7 dcode7 vdrv 0 drv
Xd_dcode6 a_dcode6 dcode6 vdrv 0 drv
Xd_dcode5 a_dcode5 dcode5 vdrv 0 drv
Xd_dcode4 a_dcode4 dcode4 vdrv 0 drv
Xd_dcode3 a_dcode3 dcode3 vdrv 0 drv
Xd_dcode2 a_dcode2 dcode2 vdrv 0 drv
Xd_dcode1 a_dcode1 dcode1 vdrv 0 drv
Xd_dcode0 a_dcode0 dcode0 vdrv 0 drv
Xd_dtc_en a_dtc_en dtc_en vdrv 0 drv
Xd_swal a_swal swal vdrv 0 drv

* observation only (no block of the IP sees these): pgood, lock, lor, afc_err, the state, done
Aobs [ l_pgood l_lock l_lor l_afc_err l_st3 l_st2 l_st1 l_st0 l_done ] [ pgood lock lor afc_err
+ st3 st2 st1 st0 done ] to_obs
.model to_obs dac_bridge(out_low=0 out_high=@VDD@ out_undef=@HALF@ input_load=1f t_rise=50p t_fall=50p)

* only the probed vectors are kept
.save v(xcore.ck) v(xcore.ckb) v(clk_out) v(ref) v(fb) v(fll_up) v(fll_dn) v(xcore.vctrl) v(fll_en) v(ss_en) v(gate_en) v(bias_en)
+ v(ring_en) v(div_rstb) v(vt_lo) v(pgood) v(lock) v(lor) v(afc_err) v(st3) v(st2) v(st1) v(st0) v(done)
.options method=trap
.tran 25p @STOP@ 0 25p
.control
set num_threads=1
stop when v(done) > @HALF@
run
wrdata DATAFILE v(xcore.ck) v(xcore.ckb) v(clk_out) v(ref) v(fb) v(fll_up) v(fll_dn) v(xcore.vctrl) v(fll_en) v(ss_en) v(gate_en) v(bias_en) v(ring_en) v(div_rstb) v(vt_lo) v(pgood) v(lock) v(lor) v(afc_err) v(st3) v(st2) v(st1) v(st0) v(done)
rusage time tranpoints traniter rejected
.endc
.end
