`timescale 1ns/1ps
// ph_cmp_noise_tb: model/ph_cmp.sv's study option on a known answer. The held voltage stands DV above
// the comparator's offset; over DECISIONS clock edges the bench counts the decisions that read 0. With
// +cmp_noise_v=SIGMA the share is Phi(-DV / SIGMA) (0.159 at DV = SIGMA); with no noise it is 0.
// Prints "zeros = K" and "decisions = M", then "done".
module ph_cmp_noise_tb;
  localparam int DECISIONS = 4000;
  real v, dv;
  logic ck = 1'b0;
  wire out;
  integer zeros = 0, k;
  ph_cmp dut (.v(v), .ck(ck), .offset(0.002), .t_dec(1e-9), .out(out));
  initial begin
    if (!$value$plusargs("dv=%g", dv)) dv = 0.01;
    v = 0.002 + dv;
    for (k = 0; k < DECISIONS; k++) begin
      #10 ck = 1'b1;
      #5  if (out === 1'b0) zeros++;
      else if (out !== 1'b1) $fatal(1, "ph_cmp_noise_tb: out is %b", out);
      #5 ck = 1'b0;
    end
    $display("zeros = %0d", zeros);
    $display("decisions = %0d", DECISIONS);
    $display("done");
    $finish;
  end
endmodule
