`timescale 1ns/1ps
// hpf: the RC high-pass ahead of pump 2 (rh, ch as the block bench measures them; differential).
// vout = vin - s, ds/dt = (vin - s) / (rh ch). The input is piecewise constant between updates
// (the sampler's held value or its tracking mean), so each update is the exact exponential.
module hpf (
  input  real vin, rh, ch,
  input  logic tick,
  output real vout
);
  real s, vin_held, t_last;
  initial begin s = 0.0; vin_held = 0.0; t_last = 0.0; vout = 0.0; end
  always @(vin or tick) begin
    real now, h;
    now = $realtime * 1e-9;
    h = now - t_last;
    if (h > 0.0 && rh * ch > 0.0) s = vin_held + (s - vin_held) * $exp(-h / (rh * ch));
    t_last = now;
    vin_held = vin;
    vout = vin - s;
  end
endmodule
