`timescale 1ns/1ps
// step_tb: the model's loop from preset codes and voltages, no logic, for the reference phase step
// that the loop bench compares with the transistor loop (the same quantity: the time from each
// sampling edge to the ring's locking crossing).
//
// Set-up, as the transistor loop bench does it: bias_en and ring_en high from the start, the band
// code (+band=B, +dlsb=D) and N (+n=10..16) held, vctrl preset (+vctrl0=V, from the tuning table),
// the divider released at 20 ns. The reference (f_ref from params.txt, 50 % duty) starts with its
// rising edge next to the divided clock's fourth edge (inside the helper's dead zone), placed so
// that its first sampling edge falls +phase0=P of a ring period (default 0.1) after the point where
// the held voltage crosses zero (a locking crossing plus det_delay); the helper (fll_en) and the
// sub-sampling path (ss_en) come on 2 ns before the first of those two edges. At +t_step_ns=T every later reference edge is moved
// by +step_ps=S (positive: the reference later); the run ends at +t_end_ns=E.
// Writes one line a sampling edge to +out=FILE: `t_s err_s vctrl_v f_hz` (err: sampling edge minus
// the nearest locking crossing), then `step T` (s: a time between the last sampling edge before the
// step and the first one moved by it) and `end failures=N` last. Exits through $finish; the caller checks
// the last line.
module step_tb;
  reg  ref_in = 0, fll_en = 0, ss_en = 0, ring_en = 0, bias_en = 0, div_rstb = 0;
  reg  [4:0] band;
  reg  dlsb;
  reg  [1:0] ndiv;
  wire ref_o, fb, fll_up, fll_dn;
  integer failures, n, b, d, fd;
  real step_ps, t_step, t_end, t_ref0, period;
  string out;

  coreclk_model m (.ref_in(ref_in), .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]),
    .band0(band[0]), .dlsb(dlsb), .ndiv1(ndiv[1]), .ndiv0(ndiv[0]), .vt_lo(1'b0), .vt_hi(1'b0),
    .fll_en(fll_en), .ss_en(ss_en), .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb),
    .gate_en(1'b0), .pw1(ndiv[1]), .pw0(ndiv[0]), .ref_o(ref_o), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn), .clk_out(), .dcode(12'd0), .dtc_en(1'b1), .swal(1'b0), .cmp(),
    .failures(failures));

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "step_tb: no +n=N");
    if (n != 10 && n != 12 && n != 14 && n != 16) $fatal(1, "step_tb: N must be 10, 12, 14 or 16");
    if (!$value$plusargs("band=%d", b)) $fatal(1, "step_tb: no +band=B");
    if (!$value$plusargs("dlsb=%d", d)) d = 0;
    if (!$value$plusargs("step_ps=%g", step_ps)) step_ps = 0.0;
    if (!$value$plusargs("t_step_ns=%g", t_step)) $fatal(1, "step_tb: no +t_step_ns=T");
    if (!$value$plusargs("t_end_ns=%g", t_end)) $fatal(1, "step_tb: no +t_end_ns=E");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "step_tb: no +out=FILE");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "step_tb: cannot write %s", out);
    band = b; dlsb = d; ndiv = n / 2 - 5;
    wait (m.ready);
    bias_en = 1; ring_en = 1;
    #20 div_rstb = 1;
    @(posedge fb); @(posedge fb); @(posedge fb);
    begin : place
      real f, t_fb, ph_s, want, p0, t_en;
      if (!$value$plusargs("phase0=%g", p0)) p0 = 0.1;
      f = m.freq;
      // the next fb edge, N ring periods on; the reference's first rising edge next to it
      t_fb = $realtime + n / f * 1e9;
      ph_s = m.phase0 + f * ($realtime * 1e-9 - m.t0) + n + f * (0.5 / m.f_ref - m.det_delay);
      want = $floor(ph_s + 0.5) + p0;
      t_ref0 = t_fb + (want - ph_s) / f * 1e9;
      // both loops on 2 ns before the first of the two edges: the helper's first comparison is
      // that pair, inside its dead zone
      t_en = (t_ref0 < t_fb ? t_ref0 : t_fb) - 2.0;
      #(t_en - $realtime);
      fll_en = 1; ss_en = 1;
    end
  end

  // the reference: absolute edge times, moved by the step from t_step on
  real t_eff = -1.0;   // the step's time between the last unmoved and the first moved sampling edge (ns)
  initial begin : refgen
    real t_next, half;
    integer k;
    wait (m.ready);
    half = 0.5e9 / m.f_ref;
    wait (t_ref0 > 0.0);
    k = 0;
    forever begin
      t_next = t_ref0 + k * half;
      if (t_next >= t_step && k % 2 == 1 && t_eff < 0.0) t_eff = t_next - 0.5 * half;
      if (t_next >= t_step) t_next = t_next + step_ps * 1e-3;
      #(t_next - $realtime);
      ref_in = (k % 2 == 0);
      k = k + 1;
    end
  end

  always @(m.samples) if (m.samples > 0)
    $fdisplay(fd, "%.6e %.6e %.6e %.6e", m.t_sample, m.err_t, m.vctrl, m.freq);

  initial begin
    wait (m.ready);
    #(t_end - $realtime);
    $fdisplay(fd, "step %.6e", t_eff * 1e-9);
    $fdisplay(fd, "end failures=%0d", failures);
    $fclose(fd);
    $finish;
  end
endmodule
