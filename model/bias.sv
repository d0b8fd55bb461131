`timescale 1ns/1ps
// bias: the beta multiplier with its start-up. After en (bias_en) rises, its output currents reach
// 95 % in t_bias (block bench): b = 1 - exp(-t / tau), tau = t_bias / ln(20). b scales every pump
// current of the model. With en low the currents stop at once (b = 0).
module bias (
  input  logic en,
  input  real  t_bias,
  input  logic tick,
  output real  b
);
  real t_last;
  initial begin b = 0.0; t_last = 0.0; end
  always @(en or tick) begin
    real now;
    now = $realtime * 1e-9;
    if (en !== 1'b1) b = 0.0;
    else if (now > t_last && t_bias > 0.0) b = 1.0 - (1.0 - b) * $exp(-(now - t_last) * $ln(20.0) / t_bias);
    t_last = now;
  end
endmodule
