`timescale 1ns/1ps
// fll_ctl: the frequency-locked helper's enable and its hand-over to the sub-sampling loop, after
// "A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang and Liang, Lund University),
// sections 3.3, 4.4 and 5.6: the helper (pfd_dz, fll_cp) pulls the ring until the phase error
// lies inside its dead zone, where it falls silent; the sub-sampling loop then takes over.
//
// fll_en. pfd_dz has no power-up state (its operating point can leave up or dn set), so fll_en
// stays low until the divider has run: the sequencer raises fll_req only after fb has given
// edges. The enable follows the request on the next FALLING ref edge (mid-period), and falls on
// the fb edge that raises lor (the helper must not pump on fb alone while the reference is
// missing).
//
// Events. Each fll_up or fll_dn pulse becomes a one-period event (pulse_catch), two to three
// periods late. For BLANK periods after fll_req rises nothing counts (the arming takes two or
// three fb periods, the events three more).
//
// Hand-over: ss_req once the helper has been silent (no up and no dn event) for SILENT_N = 4
// periods: the phase error then lies inside the dead zone, and the frequency within
// 2 DZ / (SILENT_N Tref) of its target (under 3.8 % at DZ = 1.5 ns, under half the spacing of
// the reference's harmonics, 6.25 % at 800 MHz). The helper stays enabled: outside its dead zone
// it goes on pulling while the sub-sampling loop captures, the dynamic hand-over of "A Low Power
// Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang and Liang, Lund University), section 5.6.
// After a retry (below) the hand-over waits for SILENT_LONG = 16 silent periods, which proves the
// frequency within 0.94 %.
// Fight (the review's false lock: a sub-sampling lock point just outside the dead zone, where the
// helper and the two sub-sampling pumps hold against each other every period; or a sub-sampling
// loop that has not captured yet): while ss_en is high, FIGHT_N = 16 consecutive periods that each
// carry a helper event in the same direction raise fight. The remedy, in the sequencer: first
// (RETRY_MAX = 1 retry since the last restart or lock, retry_ok) ss_en drops, the helper alone
// pulls the phase into its dead zone, and after SILENT_LONG silent periods (frequency within
// 0.94 %) the hand-over is made again. A second fight is taken as a static one: with the
// frequency that close (the reference's harmonics lie 6.25 % apart at 800 MHz) the sub-sampling
// loop can only hold the right harmonic, and its phase sits a fraction of a ring period outside
// the helper's dead zone. The helper then stands aside (fll_en low, ss_en high), and the
// sub-sampling loop settles on its own lock point without the helper's charge. That it captures
// from 0.94 % is the model's to show (its lock_freq check fails a lock at a wrong frequency).
module fll_ctl #(
  parameter int BLANK     = 6,
  parameter int SILENT_N  = 4,
  parameter int SILENT_LONG = 16,
  parameter int FIGHT_N   = 16,
  parameter int RETRY_MAX = 1
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fll_up,
  input  logic fll_dn,
  input  logic fll_req,     // sequencer: helper wanted (helper, sub-sampling and locked states)
  input  logic ss_on,       // sequencer: ss_en is high
  input  logic lor_fb,      // loss of reference, fb domain
  input  logic retry_clr,   // restart or lock: the remedy count starts again
  input  logic fight_ack,   // the sequencer acted on fight
  output logic fll_en,
  output logic up_ev,
  output logic dn_ev,
  output logic quiet,       // this period counts, and carries no helper event
  output logic ss_req,      // hand-over
  output logic fight,
  output logic retry_ok
);
  // ---- arm the detector on a falling ref edge ----
  // Mid-period, the detector's first comparison is the nearest pair of edges: the next ref edge
  // against the fb edge next to it, on whichever side it lies (|dt| < Tref/2), so the first
  // pulse is a true phase error and no first comparison needs blanking in the pump. A loss of
  // reference (lor_fb, fb domain) drops fll_en at once: the ref-domain flop holds with no ref.
  // lor_fb only falls once the sequencer has dropped fll_req (the detector is disarmed from S_LOR),
  // and arm only changes on ref edges, so the AND never glitches.
  logic arm;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) arm <= 1'b0;
    else        arm <= fll_req;
  assign fll_en = arm & ~lor_fb;

  // ---- ref domain ----
  pulse_catch u_up (.pulse(fll_up), .ref_clk(ref_clk), .rst_n(rst_n), .ev(up_ev));
  pulse_catch u_dn (.pulse(fll_dn), .ref_clk(ref_clk), .rst_n(rst_n), .ev(dn_ev));

  logic [3:0] blank_cnt;
  logic       counting;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) blank_cnt <= '0;
    else if (!fll_req) blank_cnt <= '0;
    else if (blank_cnt != 4'(BLANK)) blank_cnt <= blank_cnt + 1'b1;
  assign counting = fll_req && (blank_cnt == 4'(BLANK));
  assign quiet    = counting && !up_ev && !dn_ev;

  logic [5:0] silent_cnt;
  logic [1:0] retries;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) silent_cnt <= '0;
    else if (!counting || up_ev || dn_ev || ss_on) silent_cnt <= '0;
    else if (silent_cnt != 6'h3f) silent_cnt <= silent_cnt + 1'b1;
  assign ss_req = counting && !ss_on &&
                  (silent_cnt >= ((retries == 2'd0) ? 6'(SILENT_N) : 6'(SILENT_LONG)));

  // ---- false-lock detection while ss_en is high ----
  logic       dir_up;
  logic [5:0] run;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      dir_up <= 1'b0;
      run    <= '0;
    end else if (!ss_on || !counting || fight_ack) begin
      run <= '0;
    end else if (up_ev && !dn_ev) begin
      if (dir_up && run != 6'(FIGHT_N)) run <= run + 1'b1;
      else if (!dir_up) run <= 6'd1;
      dir_up <= 1'b1;
    end else if (dn_ev && !up_ev) begin
      if (!dir_up && run != 6'(FIGHT_N)) run <= run + 1'b1;
      else if (dir_up) run <= 6'd1;
      dir_up <= 1'b0;
    end else
      run <= '0;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) retries <= '0;
    else if (retry_clr) retries <= '0;
    else if (fight_ack && retries != 2'(RETRY_MAX)) retries <= retries + 1'b1;

  assign fight    = ss_on && (run == 6'(FIGHT_N));
  assign retry_ok = (retries != 2'(RETRY_MAX));
endmodule
