`timescale 1ns/1ps
// phwatch: the watch of the sampled phase, on ph_cmp's sign of the sampler's held voltage.
//
// The sub-sampling detector holds A g(2 pi phi) at each sampling edge, phi the ring's phase there
// against its locking crossing (model/detector.sv; the detector's sheet). While the sub-sampling loop
// has captured, phi stays put: the held voltage stays near its lock value, on one side of ph_cmp's
// offset, or, where the lock value lies within the noise of the offset, flips at random from period to
// period. While it has not captured, the ring's phase slips against the sampling edges by
// delta = N e (ring cycles a reference period, e the ring's relative frequency error), and the held
// voltage sweeps the detector's whole characteristic: ph_cmp's sign is then a square wave, runs of
// about 1 / (2 delta) periods of each sign in turn.
//
// Outputs, each a one-period pulse at a change of cmp (the run that ends there: its length, counted in
// reference periods and saturating at 63):
//   flip  any change.
//   beat  a change that ends the second of two steady pairs of runs in a row: three runs in turn, each
//         RUN_L = 4 periods or longer and neither of each pair over twice the other. The sampled phase
//         has stood RUN_L periods on each side of the crossing in turn, at a steady rate: a beat's runs.
//         A captured loop does not do that: its settling crosses once or twice as it decays. Noise: a lock
//         value within the sampled noise of ph_cmp's offset flips the sign at random, and a single steady
//         pair then comes by chance some 7.5 times in 1000 periods (a fair coin's runs; 3.3 at a bias of
//         0.7), two in a row 0.9 times in 1000 (0.5): with one pair taken for a beat, the model with
//         white noise on the held voltage (ph_cmp.sv's study option) went back to the helper from a
//         captured loop, and its cold start passed 5 us in 34 of 480 runs (0 to 50 mV rms, the three
//         corners); with two, in none (docs/sweeps/noise-model.md). It sees every beat with runs of
//         RUN_L or more, delta <= 1 / (2 RUN_L): a ring within 0.78 % of N f_ref at N = 16 and 1.25 %
//         at N = 10, from its third run on; a faster one is the dead zone's to see (a ring that far off
//         drifts through it within the settling waits) and the crossing watch's (lockdet): its runs,
//         under RUN_L, are also what a captured loop whose lock value lies within the sampled noise of
//         ph_cmp's trip gives (a fair coin's runs average two periods), so nothing here reads them.
//   xing  a change that ends a run of CROSS_L = 8 or more, not a beat's: a capture's swing ending.
//   last  the run that the last change ended: fll_ctl's calm waits twice that.
// On the model's runs at tt, N = 14 (the logic before this watch), the uncaptured loop gave runs of 4 to
// 13 periods at 0.2 to 0.7 % off, and the capture one last crossing as it settled.
// The watch runs while on is high (ss_en, the spread-spectrum mode off: its calibration probes move the
// sample on purpose and its comparator tracking holds the sample at ph_cmp's trip point), from the
// third period after on rises (the sampler held its off value until the first sampling edge). cmp is
// ph_cmp's decision on the edge before (it changes cmp_t, about 1 ns, after a rising ref edge and
// holds until the next): taken here on each rising ref edge.
module phwatch #(
  parameter int RUN_L   = 4,
  parameter int CROSS_L = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       on,
  output logic       beat,   // a change that ends the second steady pair of runs in a row (below)
  output logic       xing,   // a change that ends a run of CROSS_L or more, not a beat's
  output logic       flip,   // any change
  output logic [5:0] last    // the run that the last change ended (saturating at 63)
);
  logic       c_q, st_q;    // st_q: the change that started this run ended a steady pair
  logic [1:0] start;
  logic [5:0] run, prev;    // the running run's length, the last one's (0: none yet)
  assign last = prev;
  logic       steady;       // the run that ends now and the one before it are both RUN_L or longer, and
                            // neither is over twice the other: a beat's runs in turn
  assign steady = (prev >= 6'(RUN_L)) && (run >= 6'(RUN_L)) &&
                  ({1'b0, run} <= {prev, 1'b0}) && ({1'b0, prev} <= {run, 1'b0});
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      c_q       <= 1'b0;
      st_q      <= 1'b0;
      prev      <= '0;
      start     <= '0;
      run       <= '0;
      beat      <= 1'b0;
      xing      <= 1'b0;
      flip      <= 1'b0;
    end else begin
      c_q  <= cmp;
      beat <= 1'b0;
      xing <= 1'b0;
      flip <= 1'b0;
      if (!on) begin
        start     <= '0;
        run       <= '0;
        prev      <= '0;
        st_q      <= 1'b0;
      end else if (start != 2'd2) begin
        start <= start + 1'b1;
        run   <= 6'd1;
      end else if (cmp == c_q) begin
        if (run != 6'h3f) run <= run + 1'b1;
      end else begin
        flip <= 1'b1;
        beat <= steady && st_q;
        st_q <= steady;
        xing <= !(steady && st_q) && (run >= 6'(CROSS_L));
        prev <= run;
        run  <= 6'd1;
      end
    end
endmodule
