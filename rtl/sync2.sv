`timescale 1ns/1ps
// sync2: two-flop synchroniser of one level into the domain of clk, with an active-low
// asynchronous reset. Used for every level that crosses between ref, fb and the asynchronous
// inputs (stby_req, the request and arm levels between the ref and fb domains). Latency: one to
// two periods of clk. The first stage may go metastable; the second has a whole period to resolve.
module sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= 1'b0;
      q  <= 1'b0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
