`timescale 1ns/1ps
// pulse_catch: turns the helper detector's short pulses (fll_up or fll_dn, |dt| - DZ wide, from a
// few ps to a reference period) into one-period events in the reference domain.
// A toggle flop clocked by the pulse's rising edge flips once per pulse (pfd_dz gives at most one
// pulse on each output per reference period). The toggle is sampled on the FALLING ref edge,
// mid-period: near lock every pulse starts within a few ns of a rising ref edge (the up pulse
// DZ after it, the dn pulse DZ after the leading fb edge), so the sample never meets a pulse's
// edge there and two pulses never fall between two samples. A second flop on the rising edge
// (half a period, 10 ns, to resolve) and a third give the event: ev is high for the one period
// that follows each pulse, two to three periods after it.
module pulse_catch (
  input  logic pulse,
  input  logic ref_clk,
  input  logic rst_n,
  output logic ev
);
  logic tog, s_n, s1, s2;
  always_ff @(posedge pulse or negedge rst_n)
    if (!rst_n) tog <= 1'b0;
    else        tog <= ~tog;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) s_n <= 1'b0;
    else        s_n <= tog;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= s_n;
      s2 <= s1;
    end

  assign ev = s1 ^ s2;
endmodule
