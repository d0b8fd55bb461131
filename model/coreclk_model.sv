`timescale 1ns/1ps
// coreclk_model: the real-number model of every analog block of coreclk, wired as cells/core.spice
// wires the transistor blocks (the specification's blocks page), with the logic's ports of the IP.
//
// Simulator: Icarus Verilog 13 (iverilog -g2012). Chosen because the logic's reset test runs in
// Icarus too (one simulator for the logic and its model), because it reads the parameter files at
// run time with $fgets/$sscanf (one build serves every parameter set and scenario, no rebuild per
// corner), and because its event semantics are what the model's exact edge placement relies on
// (delays of real value, events on real signals). Icarus's $error prints and goes on: every
// assertion here counts its failures in `failures`, and the benches exit non-zero when it is not 0.
//
// Every figure of a block comes from the block benches' params.txt (+params=FILE, model_params) and
// tuning.csv (+tuning=FILE, ring); none is typed in here. The solver: a tick every dt (+dt_ps=N,
// default 50 ps) and an update on every event (each block integrates its state exactly over the
// interval with its inputs held); edges of fb, the pump window, the helper's pulses and the sampling
// are placed at their exact times (1 ps resolution).
// The output path: ringbuf (the ring's clock ck, high for the first half of each ring cycle), clkgate
// (gate_en retimed by two flip-flops on ck's falling edge and a latch transparent while ck is low,
// gck = ck AND the latched enable) and outbuf, to clk_out; all three delay-free (no block bench gives
// their delays), so a pulse at clk_out is a whole high phase of the ring or none, unless the retiming
// fails. div2 still counts the ring's phase itself (divider), not ck.
// The spread-spectrum mode's blocks: dtc (model/dtc.sv: the reference delayed by the DTC's measured
// table, +dtc=FILE; without it the reference goes straight on, as before) between the reference and
// both the pulser and pfd_dz (ref_d), the logic keeping the undelayed reference (ref_o); the divider's
// swal; ph_cmp (model/ph_cmp.sv) on the detector's held voltage, clocked by the undelayed reference.
// Left out, and why: refbuf (the reference is taken as buffered; its delay moves every sampling edge
// alike), vref (the model reads VL and VH only through vtsw, whose search divider holds them at vref's
// levels within 2.5 mV whenever it holds vctrl: the vtsw cell's sheet; vref's own recovery, t_vref,
// matters only to the high-pass's common mode, which the model does not carry), the supply and the
// noise (noiseless model).
// Assertions here (each failure counted in `failures`): vctrl inside the rails [0, vdd]; vt_lo and
// vt_hi never both high. The benches around the logic add model/checks.sv: no lock while afc_err is
// high, the band code changes only in the search or by the registers' override (or in reset), a lock
// flag only at N f_ref, the gate closed while the ring is stopped, the helper enabled only after two
// fb edges, loss of reference within four periods with the band code frozen, and every clk_out
// pulse a whole high phase of the ring (no runt, none cut).
module coreclk_model (
  input  logic ref_in,
  input  logic band4, band3, band2, band1, band0, dlsb, ndiv1, ndiv0, vt_lo, vt_hi,
  input  logic fll_en, ss_en, ring_en, bias_en, div_rstb, gate_en, pw1, pw0,
  input  logic [11:0] dcode,
  input  logic dtc_en, swal,
  output logic ref_o, fb, fll_up, fll_dn, clk_out, cmp,
  output integer failures
);
  wire ready;
  real vdd, temp, f_ref, vl_f, vh_f;
  real det_slope_500, det_slope_800, det_amp_500, det_amp_800, det_delay, det_offset;
  real gm1, gm2, i_sat, tau, t_pul, rh, ch, r1, c1, c2, dz_up, dz_dn, i_fll_up, i_fll_dn;
  real t_vtsw, t_vref, t_bias, t_ring, div_latency, leak_stby, kvco_800;
  real tau_pw0, tau_pw1, tau_pw2, tau_pw3, tau_sel, lag_delay, lag_tau, c_vctrl, r_vtsw_lo, r_vtsw_hi;
  real fll_gap_up, fll_gap_dn, t_stop, dtc_lsb, dtc_d0, dtc_codes, cmp_offset, cmp_t;

  model_params prm (.ready(ready), .vdd(vdd), .temp(temp), .f_ref(f_ref), .vl(vl_f), .vh(vh_f),
    .det_slope_500(det_slope_500), .det_slope_800(det_slope_800), .det_amp_500(det_amp_500),
    .det_amp_800(det_amp_800), .det_delay(det_delay), .det_offset(det_offset), .gm1(gm1), .gm2(gm2),
    .i_sat(i_sat), .tau(tau), .t_pul(t_pul), .rh(rh), .ch(ch), .r1(r1), .c1(c1), .c2(c2),
    .dz_up(dz_up), .dz_dn(dz_dn), .i_fll_up(i_fll_up), .i_fll_dn(i_fll_dn),
    .t_vtsw(t_vtsw), .t_vref(t_vref), .t_bias(t_bias), .t_ring(t_ring),
    .div_latency(div_latency), .leak_stby(leak_stby), .kvco_800(kvco_800),
    .tau_pw0(tau_pw0), .tau_pw1(tau_pw1), .tau_pw2(tau_pw2), .tau_pw3(tau_pw3),
    .lag_delay(lag_delay), .lag_tau(lag_tau), .c_vctrl(c_vctrl),
    .r_vtsw_lo(r_vtsw_lo), .r_vtsw_hi(r_vtsw_hi), .fll_gap_up(fll_gap_up), .fll_gap_dn(fll_gap_dn),
    .t_stop(t_stop), .dtc_lsb(dtc_lsb), .dtc_d0(dtc_d0), .dtc_codes(dtc_codes), .cmp_offset(cmp_offset),
    .cmp_t(cmp_t));
  // the pump window that the pulse-width code pw1 pw0 selects (the pulser's four measured windows)
  always @* case ({pw1, pw0})
    2'd0: tau_sel = tau_pw0;
    2'd1: tau_sel = tau_pw1;
    2'd2: tau_sel = tau_pw2;
    default: tau_sel = tau_pw3;
  endcase

  // the solver's tick
  real dt;
  reg  tick;
  initial begin
    integer ps;
    if (!$value$plusargs("dt_ps=%d", ps)) ps = 50;
    dt = ps * 1e-12;
    tick = 0;
    forever #(dt * 1e9) tick = !tick;
  end

  assign ref_o = ref_in;
  wire [4:0] band = {band4, band3, band2, band1, band0};
  wire [1:0] ndiv = {ndiv1, ndiv0};

  real b, vctrl, v1, phase0, t0, freq;
  real vdet, vhp, i1, i2, i3, i_sum, target, r_sw, err_t, t_sample;
  wire smp, pul, hold, both, leak_on, ck, gck;
  integer samples, fb_edges;

  bias    u_bias (.en(bias_en), .t_bias(t_bias), .tick(tick), .b(b));
  vtsw    u_vtsw (.vt_lo(vt_lo), .vt_hi(vt_hi), .vl(vl_f), .vh(vh_f), .r_lo(r_vtsw_lo), .r_hi(r_vtsw_hi),
                  .hold(hold), .both(both), .target(target), .r_sw(r_sw));
  ring    u_ring (.vctrl(vctrl), .band(band), .dlsb(dlsb), .ring_en(ring_en), .t_ring(t_ring), .t_stop(t_stop),
                  .ready(ready), .lag_delay(lag_delay), .lag_tau(lag_tau), .tick(tick),
                  .phase0(phase0), .t0(t0), .freq(freq));
  wire ref_d;
  real d_rise;
  integer dtc_used;
  dtc     u_dtc  (.in(ref_in), .code(dcode), .en(dtc_en), .out(ref_d), .d_rise(d_rise), .used(dtc_used));
  ph_cmp  u_cmp  (.v(vdet), .ck(ref_in), .offset(cmp_offset), .t_dec(cmp_t), .out(cmp));
  pulser  u_pul  (.ref_clk(ref_d), .en(ss_en), .tau(tau_sel), .t_pul(t_pul), .smp(smp), .pul(pul));
  detector u_det (.phase0(phase0), .t0(t0), .freq(freq), .smp(smp), .en(ss_en),
                  .det_slope_500(det_slope_500), .det_slope_800(det_slope_800), .det_amp_500(det_amp_500),
                  .det_amp_800(det_amp_800), .det_delay(det_delay), .det_offset(det_offset),
                  .v(vdet), .err_t(err_t), .t_sample(t_sample), .samples(samples));
  sscp    u_cp1  (.v(vdet), .gm(gm1), .i_sat(i_sat), .b(b), .pul(pul), .en(ss_en), .iout(i1));
  hpf     u_hpf  (.vin(vdet), .rh(rh), .ch(ch), .tick(tick), .vout(vhp));
  sscp    u_cp2  (.v(vhp), .gm(gm2), .i_sat(i_sat), .b(b), .pul(pul), .en(ss_en), .iout(i2));
  pfd_dz  u_pfd  (.ref_clk(ref_d), .fb(fb), .en(fll_en), .dz_up(dz_up), .dz_dn(dz_dn), .gap_up(fll_gap_up),
                  .gap_dn(fll_gap_dn), .up(fll_up), .dn(fll_dn));
  fll_cp  u_fcp  (.up(fll_up), .dn(fll_dn), .en(fll_en), .i_fll_up(i_fll_up), .i_fll_dn(i_fll_dn), .b(b),
                  .vout(vctrl), .vdd(vdd), .iout(i3));
  divider u_div  (.phase0(phase0), .t0(t0), .freq(freq), .div_rstb(div_rstb), .ndiv(ndiv), .swal(swal),
                  .div_latency(div_latency), .dt(dt), .tick(tick), .fb(fb), .edges(fb_edges));
  ringbuf u_rbuf  (.phase0(phase0), .t0(t0), .freq(freq), .dt(dt), .tick(tick), .ck(ck));
  clkgate u_gate  (.ck(ck), .en(gate_en), .gck(gck));
  outbuf  u_obuf  (.in(gck), .out(clk_out));
  assign leak_on = (ss_en !== 1'b1) && (fll_en !== 1'b1) && !hold;
  always @* i_sum = i1 + i2 + i3;
  lpf     u_lpf  (.i(i_sum), .r1(r1), .c1(c1), .c2(c2), .c_pin(c_vctrl), .leak_stby(leak_stby), .vdd(vdd), .hold(hold),
                  .leak_on(leak_on), .target(target), .r_sw(r_sw), .tick(tick), .vctrl(vctrl), .v1(v1));

  // assertions of the model
  integer rail_fail;
  initial begin failures = 0; rail_fail = 0; end
  always @(vctrl) if (ready) begin
    assert (vctrl >= 0.0 && vctrl <= vdd)
    else begin
      if (rail_fail < 5) $error("model: vctrl %g V outside the rails [0, %g] at %0.3f ns", vctrl, vdd, $realtime);
      rail_fail = rail_fail + 1;
      if (rail_fail == 1) failures = failures + 1;
    end
  end
  always @(posedge both) begin
    assert (0) else $error("model: vt_lo and vt_hi both high at %0.3f ns", $realtime);
    failures = failures + 1;
  end
endmodule
