`timescale 1ns/1ps
// outbuf: the output buffer from the gate to clk_out (0.2 pF load in the IP), taken here as a
// delay-free buffer (ideal, and said so: no block bench gives its delay; a delay common to every
// edge moves no pulse's width). An unknown input gives an unknown clk_out.
module outbuf (
  input  logic in,
  output logic out
);
  assign out = in;
endmodule
