`timescale 1ns/1ps
// pulser: the sampling clock and the pump window that never overlaps it.
//
// smp follows ref (track while ref is high, the sampling edge at ref's falling edge: the reference
// buffer's and the pulser's delay to smp falling are left out, which moves every sampling edge by the
// same time and so only the lock point against the divided clock). pul rises t_pul after smp falls and
// stays high for tau (block bench figures); en (ss_en) low holds pul low, smp keeps running.
module pulser (
  input  logic ref_clk, en,
  input  real  tau, t_pul,
  output logic smp, pul
);
  reg window;
  initial window = 0;
  assign smp = ref_clk;
  assign pul = window & en;
  always @(negedge ref_clk) begin
    #(t_pul * 1e9) window = 1;
    #(tau * 1e9)   window = 0;
  end
endmodule
