`timescale 1ns/1ps
// rstsync: the reset of the whole logic. pgood is asynchronous and active low: its fall resets
// every register at once (asynchronously, with no clock needed); its rise is synchronised to the
// reference, so that every register leaves reset on the same ref edge, two ref periods after
// pgood rises. The fb-domain registers take the same reset: it is released while the divider is
// still held in reset (div_rstb low for tens of reference periods after it), so fb is static then
// and no fb-domain register sees its reset end near one of its clock edges.
module rstsync (
  input  logic ref_clk,
  input  logic pgood,
  output logic rst_n
);
  logic s1;
  always_ff @(posedge ref_clk or negedge pgood)
    if (!pgood) begin
      s1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      s1    <= 1'b1;
      rst_n <= s1;
    end
endmodule
