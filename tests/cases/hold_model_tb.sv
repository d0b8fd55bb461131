`timescale 1ns/1ps
// hold_model_tb: the model's vtsw hold (vtsw into lpf) on known answers, for tests/test_model_blocks.py.
// +r_lo, +r_hi (ohm) set vtsw's source resistances; the filter is R1 = 16 kohm, C1 = 18 pF, C2 = 1.3 pF,
// VL = 0.6 V and VH = 1.2 V, from vctrl = v1 = 0. vt_lo high at 0 for T1 = 300 ns, then vt_hi high
// for 1 ns. Prints `v1_lo`, `vctrl_lo` (at 300 ns), `vctrl_hi` (1 ns into the VH hold), `done`.
module hold_model_tb;
  reg  vt_lo = 0, vt_hi = 0, tick = 0;
  real r_lo, r_hi, target, r_sw, vctrl, v1, x;
  wire hold, both;
  vtsw sw (.vt_lo(vt_lo), .vt_hi(vt_hi), .vl(0.6), .vh(1.2), .r_lo(r_lo), .r_hi(r_hi), .hold(hold),
           .both(both), .target(target), .r_sw(r_sw));
  lpf f (.i(0.0), .r1(16e3), .c1(18e-12), .c2(1.3e-12), .c_pin(0.0), .leak_stby(0.0), .vdd(1.8), .hold(hold),
         .leak_on(1'b0), .target(target), .r_sw(r_sw), .tick(tick), .vctrl(vctrl), .v1(v1));
  initial begin
    if (!$value$plusargs("r_lo=%g", x)) $fatal(1, "no +r_lo"); r_lo = x;
    if (!$value$plusargs("r_hi=%g", x)) $fatal(1, "no +r_hi"); r_hi = x;
    #1 vt_lo = 1;
    #300 tick = 1;
    #0.001;                 // past the filter's update on the tick
    $display("v1_lo %.6f", v1);
    $display("vctrl_lo %.6f", vctrl);
    vt_lo = 0; vt_hi = 1;
    #0.001 tick = 0;
    #0.001;
    $display("vctrl_hi %.6f", vctrl);
    $display("done");
    $finish;
  end
endmodule
