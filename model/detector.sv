`timescale 1ns/1ps
// detector: isobuf + sampler, the sub-sampling phase detector.
//
// While smp is high the sampler tracks the ring through isobuf; at smp falling (the sampling edge)
// it holds. The held differential voltage (vsp - vsn) is
//     v = A(f) g(x) + det_offset,   x = 2 pi (phase of the ring at t_s - det_delay, wrapped to +-1/2)
// so that v crosses det_offset when the ring's locking (rising) crossing lies det_delay before the
// sampling edge, and rises when the sampling edge comes later than that. A(f) and the slope S(f) at
// the zero are the block bench's det_amp and det_slope at 500 and 800 MHz, linear in f between them
// (extended outside). g is a periodic odd shape of peak 1 whose slope at zero is r = S T / (2 pi A),
// T the ring period (r = 1 is a sine):
//     r <= 1.5: g(x) = sin x (r + (1 - r) sin^2 x)     (peak 1 at x = pi/2, monotonic in between)
//     r >  1.5: g(x) = clamp(r sin x, -1, 1)           (a clipped sine)
// so that both the small-signal slope and the peak are the measured ones.
// While tracking, the output is the mean of the tracked ring waveform, 0 (the differential waveform
// is odd about its crossings): that is what the high-pass's slow state sees in the track half; the
// pumps conduct only while it holds. det_offset is taken as the held value's (the sampler's pedestal
// at its sampling edge), so the loop locks where the held voltage is 0, det_offset / det_slope from
// the det_delay point. With en (ss_en, isobuf's enable) low or the ring stopped, the sampler holds
// det_offset.
// Also out: the last sampling edge's timing error t_s - t_crossing (s) against the nearest locking
// crossing (the transistor loop bench's phase error: sampling edge to the ring's crossing, no
// det_delay), and a count of the sampling edges.
module detector (
  input  real phase0, t0, freq,
  input  logic smp, en,
  input  real det_slope_500, det_slope_800, det_amp_500, det_amp_800, det_delay, det_offset,
  output real v,
  output real err_t, t_sample,
  output integer samples
);
  real held;

  function automatic real lin(input real f, input real y500, input real y800);
    return y500 + (f - 500e6) / 300e6 * (y800 - y500);
  endfunction

  function automatic real wrap(input real p);   // to [-0.5, 0.5)
    return p - $floor(p + 0.5);
  endfunction

  function automatic real shape(input real x, input real r);
    real s, y;
    s = $sin(x);
    if (r <= 1.5) return s * (r + (1.0 - r) * s * s);
    y = r * s;
    return y > 1.0 ? 1.0 : (y < -1.0 ? -1.0 : y);
  endfunction

  initial begin v = 0.0; held = 0.0; err_t = 0.0; t_sample = 0.0; samples = 0; end

  always @(negedge smp) begin
    real now, ph, a, sl, r, x;
    now = $realtime * 1e-9;
    ph = phase0 + freq * (now - t0);
    samples = samples + 1;
    t_sample = now;
    if (freq > 0.0) err_t = wrap(ph) / freq;
    if (!en || !(freq > 0.0)) held = det_offset;
    else begin
      a = lin(freq, det_amp_500, det_amp_800);
      sl = lin(freq, det_slope_500, det_slope_800);
      if (a < 0.0) a = 0.0;
      r = a > 0.0 ? sl / (2.0 * 3.14159265358979 * a * freq) : 0.0;
      if (r < 0.0) r = 0.0;
      x = 2.0 * 3.14159265358979 * wrap(ph - freq * det_delay);
      held = a * shape(x, r) + det_offset;
    end
    v = held;
  end

  always @(posedge smp) v = 0.0;
  always @(en) if (!en && !smp) v = det_offset;
endmodule
