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
// missing). Sooner than that, while locked: a stuck dn (below) drops it within half an fb period.
//
// Events. Each fll_up or fll_dn pulse becomes a one-period event (pulse_catch), two to three
// periods late. For BLANK periods after fll_req rises nothing counts (the arming takes two or
// three fb periods, the events three more).
//
// Hand-over: ss_req once the helper has been silent (no up and no dn event) for SILENT_N periods
// (pll_ctrl: 2): the phase error then lies inside the dead zone. That bounds the frequency only to
// 2 DZ / (SILENT_N Tref), some 11 % at ss_hot's 2.1 to 2.2 ns dead zone, so the hand-over is no
// frequency check: it is the start of the dynamic hand-over of "A Low Power Dual-Path Sub-Sampling
// PLL Covering 2GHz-4GHz" (Wang and Liang, Lund University), section 5.6. The helper stays enabled:
// outside its dead zone it goes on pulling while the sub-sampling loop captures, and it leaves the
// loop only where the sub-sampling loop has captured (below). After a retry (below) the hand-over waits
// for SILENT_LONG = 16 silent periods.
// Fight (a sub-sampling lock point just outside the dead zone, where the helper and the two
// sub-sampling pumps hold against each other every period): while ss_en is high, FIGHT_N = 4 helper
// events in one direction with none in the other between them, however far apart they come (at a lock
// point a few ps outside the dead zone the cell's pulses come and go: its narrowest output pulse is 0.10
// to 0.22 ns at the three corners, the block benches' fll_gap_up and fll_gap_dn), counted from
// FIGHT_ARM = 16 periods after ss_en rose, raise fight only where the sampled phase stands still:
// ph_cmp's sign unchanged (phwatch's flip) for calm_need periods, FIGHT_HOLD = 16 or twice the run
// that the sign's last change ended (at most FIGHT_MAX = 48), and no beat of the sampled phase
// (phwatch's beat clears the count of events). Events one way are also what a helper that still pulls
// a ring in against an uncaptured sub-sampling loop gives; that loop's sampled phase slips through
// ring cycles, and ph_cmp's sign changes in runs of about 1 / (2 N e) periods (e the ring's error), so
// a sign that has held twice as long as its last run is a phase that stands: a static fight, not a
// pull-in. The fight's calm is the noiseless loop's: a lock point within the sampled noise of ph_cmp's
// trip would flip the sign at random and keep the helper in (the pull-in's bound, seq's T_PULL, ends
// that in afc_err); the transient benches are noiseless and cannot show it.
// The remedy, in the sequencer: with RETRY_MAX retries allowed since the last restart or lock
// (retry_ok; pll_ctrl's default is 0), ss_en drops, the helper alone pulls the phase into its dead
// zone, and after SILENT_LONG silent periods the hand-over is made again. The default takes the first
// fight as a static one (the helper, stopping at its dead zone's edge, hands over to the same lock
// point): the helper then stands aside (fll_en low, ss_en high), and the sub-sampling loop, which has
// captured, settles on its own lock point without the helper's charge (lockdet's settling waits).
// Stuck dn (fb domain). A tri-state detector whose reference edge does not come leaves dn high
// from the fb edge on, and its pump then drains vctrl at the full helper current: the filter's
// proportional step I R1 (0.64 V at 40 uA and 16 kohm, within R1 C2 = 19 ns) and its ramp of about
// 2 mV a ns into 19.2 pF, through the three periods until lor. Stopped within half a period, the
// step goes away with the current and only the ramp's charge (tens of mV) stays on the filter. While locked, the phase error lies inside the dead zone,
// so every dn pulse ends within a few ns of its fb edge: dn still high at the fb edge's falling
// edge (about half an fb period later) can only mean a missing reference edge. fb's falling edge
// then sets dn_stuck, which drops fll_en at once (asynchronously, as lor_fb does): the pump stops
// within half a period, and vctrl, the frequency, is kept for the relock. Out of lock (pull-in,
// where dn may stay high through a cycle slip) the guard is off: lock_fb, the ref domain's lock
// synchronised to fb, gates it. dn_stuck clears while arm is low; the ref domain, once it sees
// dn_stuck (two ref flops; it sees nothing while the reference is missing), takes arm low for a
// period, so that after a lone missing edge (no lor) the helper re-arms on its own.
module fll_ctl #(
  parameter int BLANK     = 6,
  parameter int SILENT_N  = 2,
  parameter int SILENT_LONG = 16,
  parameter int FIGHT_N   = 4,
  parameter int FIGHT_ARM = 16,
  parameter int FIGHT_HOLD = 16,
  parameter int FIGHT_MAX  = 48,
  parameter int RETRY_MAX = 1
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fll_up,
  input  logic fll_dn,
  input  logic fll_req,     // sequencer: helper wanted (helper, sub-sampling and locked states)
  input  logic blank,       // ssc: hold the detector off over the next period (a large probe of the DTC)
  input  logic ss_on,       // sequencer: ss_en is high
  input  logic lor_fb,      // loss of reference, fb domain
  input  logic fb,          // the divided clock (the stuck-dn guard)
  input  logic locked,      // ref domain: the lock flag's register
  input  logic retry_clr,   // restart or lock: the remedy count starts again
  input  logic fight_ack,   // the sequencer acted on fight
  input  logic beat,        // phwatch: the sampled phase beats (the sub-sampling loop has not captured)
  input  logic flip,        // phwatch: ph_cmp's sign changed
  input  logic [5:0] last_run,  // phwatch: the run that the last change ended
  output logic fll_en,
  output logic up_ev,
  output logic dn_ev,
  output logic quiet,       // this period counts, and carries no helper event
  output logic ss_req,      // hand-over
  output logic fight,
  output logic stir,        // a helper event while the sampled phase moves (its sign changed within calm_need)
  output logic retry_ok,
  output logic lock_cut,    // fb domain: a missing reference edge seen while locked (drops the lock pin)
  output logic missed       // ref domain: the same, seen by the reference domain (stuck_r2)
);
  // ---- arm the detector on a falling ref edge ----
  // Mid-period, the detector's first comparison is the nearest pair of edges: the next ref edge
  // against the fb edge next to it, on whichever side it lies (|dt| < Tref/2), so the first
  // pulse is a true phase error and no first comparison needs blanking in the pump. A loss of
  // reference (lor_fb, fb domain) drops fll_en at once: the ref-domain flop holds with no ref.
  // lor_fb only falls once the sequencer has dropped fll_req (the detector is disarmed from S_LOR),
  // and arm only changes on ref edges, so the AND never glitches.
  logic arm, stuck_r1, stuck_r2;
  logic lock_f1, lock_fb, dn_stuck;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) arm <= 1'b0;
    else        arm <= fll_req & ~stuck_r2 & ~blank;
  assign fll_en = arm & ~lor_fb & ~dn_stuck;
  // blank (ssc, a ref-domain register set on the rising edge whose code carries a probe of up to half
  // a ring period) holds arm low from the falling edge after it to the next falling edge: the helper's
  // detector is off over the DTC's delayed edge that carries the probe and over the fb edge paired with
  // it (fb rises within -1.5 .. +6 ns of a ref rising edge), and starts again mid-period, as always.
  // The silent count goes on (counting follows fll_req): a blanked period carries no event.

  // ---- stuck-dn guard (fb domain, see the head) ----
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) begin
      lock_f1 <= 1'b0;
      lock_fb <= 1'b0;
    end else begin
      lock_f1 <= locked;
      lock_fb <= lock_f1;
    end
  always_ff @(negedge fb or negedge arm)
    if (!arm) dn_stuck <= 1'b0;
    else if (lock_fb && fll_dn) dn_stuck <= 1'b1;
  // lock_cut: set on the fb edge that sees dn still high while locked (the stuck-dn guard's own
  // condition: a reference edge missing), cleared once the ref domain's lock has fallen (lock_fb
  // low, two fb edges after it): the lock pin falls within half an fb period of the missing edge,
  // as fll_en does, though the frequency was moved by the helper's pump until then (its ramp's
  // charge, tens of mV on the filter: about 1 % of f), and the sequencer, once it sees it (missed,
  // two ref flops), leaves S_LOCKED and lets the loop settle again before lock
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) lock_cut <= 1'b0;
    else if (!lock_fb) lock_cut <= 1'b0;
    else if (fll_dn) lock_cut <= 1'b1;
  assign missed = stuck_r2;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      stuck_r1 <= 1'b0;
      stuck_r2 <= 1'b0;
    end else begin
      stuck_r1 <= dn_stuck;
      stuck_r2 <= stuck_r1;
    end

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
  // n_same counts the helper's events since the last one in the other direction (dir_up: the
  // direction counted); FIGHT_N of them raise fight, however far apart they come.
  logic       dir_up;
  logic [5:0] n_same;
  logic [5:0] ss_time;     // periods since ss_en rose (saturating): the capture's time
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ss_time <= '0;
    else if (!ss_on) ss_time <= '0;
    else if (ss_time != 6'(FIGHT_ARM)) ss_time <= ss_time + 1'b1;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      dir_up <= 1'b0;
      n_same <= '0;
    end else if (!ss_on || !counting || fight_ack || beat || ss_time != 6'(FIGHT_ARM)) begin
      n_same <= '0;
    end else if (up_ev && !dn_ev) begin
      if (dir_up && n_same != 6'(FIGHT_N)) n_same <= n_same + 1'b1;
      else if (!dir_up) n_same <= 6'd1;
      dir_up <= 1'b1;
    end else if (dn_ev && !up_ev) begin
      if (!dir_up && n_same != 6'(FIGHT_N)) n_same <= n_same + 1'b1;
      else if (dir_up) n_same <= 6'd1;
      dir_up <= 1'b0;
    end else if (up_ev && dn_ev) begin
      n_same <= '0;
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) retries <= '0;
    else if (retry_clr) retries <= '0;
    else if (fight_ack && retries != 2'(RETRY_MAX)) retries <= retries + 1'b1;

  // periods since the sampled phase last beat (saturating): a fight is one only once the sub-sampling
  // loop has held its phase FIGHT_HOLD periods
  logic [5:0] calm, calm_need;
  logic [6:0] last2;
  assign last2 = {last_run, 1'b0};
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      calm      <= '0;
      calm_need <= 6'(FIGHT_HOLD);
    end else if (!ss_on) begin
      calm      <= '0;
      calm_need <= 6'(FIGHT_HOLD);
    end else if (flip) begin
      calm      <= '0;
      calm_need <= (last2 > 7'(FIGHT_MAX)) ? 6'(FIGHT_MAX) : ((last2 < 7'(FIGHT_HOLD)) ? 6'(FIGHT_HOLD) : last2[5:0]);
    end else if (calm != 6'h3f) calm <= calm + 1'b1;
  assign fight    = ss_on && (n_same == 6'(FIGHT_N)) && (calm >= calm_need);
  // stir: a helper event while ph_cmp's sign has changed within the last calm_need periods. At a lock
  // point by the dead zone's edge the pulses come with the sampled phase standing (a fight, or a lone
  // pulse); one that comes while it moves is a helper pulling a ring that the sub-sampling loop does not
  // hold (a reference phase step beyond the dead zone: in the logic sweep's seed 38, tt, the helper's dn
  // pulses took the ring 4 % low within two periods, lock high throughout): the sequencer drops lock.
  assign stir     = ss_on && counting && (up_ev || dn_ev) && (calm < calm_need);
  assign retry_ok = (retries != 2'(RETRY_MAX));
endmodule
