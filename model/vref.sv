`timescale 1ns/1ps
// vref: the resistor divider for VL and VH. After en (bias_en) rises its outputs approach the
// measured VL and VH first-order, reaching 1 % of their final value in t_vref (the block bench's
// recovery time): tau = t_vref / ln(100). With en low they fall towards 0 with the same tau.
module vref (
  input  logic en,
  input  real  vl_final, vh_final, t_vref,
  input  logic tick,
  output real  vl, vh
);
  real t_last;
  reg  en_held;
  initial begin vl = 0.0; vh = 0.0; t_last = 0.0; en_held = 0; end
  always @(en or tick) begin
    real now, k;
    now = $realtime * 1e-9;
    if (now > t_last && t_vref > 0.0) begin
      k = $exp(-(now - t_last) * $ln(100.0) / t_vref);
      vl = (en_held === 1'b1 ? vl_final : 0.0) + (vl - (en_held === 1'b1 ? vl_final : 0.0)) * k;
      vh = (en_held === 1'b1 ? vh_final : 0.0) + (vh - (en_held === 1'b1 ? vh_final : 0.0)) * k;
    end
    t_last = now;
    en_held = en;
  end
endmodule
