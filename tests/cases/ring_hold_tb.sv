`timescale 1ns/1ps
// ring_hold_tb: the ring model's f(code, dlsb, vctrl) on the tuning table given (+tuning=), for
// tests/test_model_blocks.py: one line `f CODE DLSB VCTRL HZ` for each code in +codes (0, 11 and 31)
// at each vctrl of +volts (a list the test gives), then `done`.
module ring_hold_tb;
  real vctrl = 0.0, phase0, t0, freq;
  ring u (.vctrl(vctrl), .band(5'd0), .dlsb(1'b0), .ring_en(1'b0), .t_ring(0.0), .ready(1'b1),
          .phase0(phase0), .t0(t0), .freq(freq));
  real volts [0:7];
  initial begin : run
    integer c, d, k;
    integer codes [0:2];
    codes[0] = 0; codes[1] = 11; codes[2] = 31;
    volts[0] = 0.0; volts[1] = 0.30; volts[2] = 0.60138; volts[3] = 0.75;
    volts[4] = 0.90104; volts[5] = 1.20069; volts[6] = 1.50; volts[7] = 1.8;
    wait (u.loaded);
    for (c = 0; c < 3; c++)
      for (d = 0; d < 2; d++)
        for (k = 0; k < 8; k++)
          $display("f %0d %0d %.5f %.6e", codes[c], d, volts[k], u.f_of(codes[c], d, volts[k]));
    $display("done");
    $finish;
  end
endmodule
