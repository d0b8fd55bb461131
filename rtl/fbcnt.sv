`timescale 1ns/1ps
// fbcnt: counts the divided clock's rising edges since the divider's release, and gives the count
// to the reference domain as it stood at the last rising ref edge.
//
// fb domain: a Gray counter, cleared asynchronously while the divider is held in reset
// (div_rstb low). fb is static then (divn holds its state in reset), and the clear ends on the
// ref edge that releases the divider, whose first fb edge comes 2.1 to 2.2 divn input cycles
// later (about 5.8 ns at 800 MHz, divider bench): far from any fb edge.
//
// ref domain: one flop samples the Gray code at each rising ref edge. Only one bit changes per
// fb edge, so a sample taken during a change reads the old or the new count, never another one;
// the band search uses exactly that property (a count read at ref edge k is the number of fb
// edges before ref edge k, give or take an edge within the flop's aperture of it). The sample is
// used one whole reference period later (20 ns) by the next-state logic of the band search: the
// flop has about 16 ns to resolve (with sky130_fd_sc_hd flops' resolution constant of some tens
// of ps, the mean time between failures exceeds any product life by hundreds of decades), which
// is why a single stage is enough here and the search keeps its three-period step.
module fbcnt #(
  parameter int CW = 7
) (
  input  logic          fb,
  input  logic          ref_clk,
  input  logic          rst_n,
  input  logic          div_rstb,   // the divider's release, registered on ref
  output logic [CW-1:0] cnt         // fb edges since release, sampled at the last ref edge (binary)
);
  logic [CW-1:0] bin_q, gray_q, smp_q;
  logic          clr_n;
  assign clr_n = rst_n & div_rstb;

  always_ff @(posedge fb or negedge clr_n)
    if (!clr_n) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_q + 1'b1;
      gray_q <= (bin_q + 1'b1) ^ ((bin_q + 1'b1) >> 1);
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) smp_q <= '0;
    else        smp_q <= gray_q;

  // Gray to binary.
  genvar gi;
  generate
    for (gi = 0; gi < CW; gi++) begin : g2b
      assign cnt[gi] = ^smp_q[CW-1:gi];
    end
  endgenerate
endmodule
