`timescale 1ns/1ps
// lockdet: the lock flag, and loss of reference counted on the divided clock.
//
// Lock (ref domain): while ss_en is high, lock_ok rises once the helper has stayed silent (phase
// error inside its dead zone) for LOCKCFG consecutive reference periods (register LOCKCFG, reset
// value LOCK_DEFAULT = 16 periods, 0.32 us), any helper pulse clearing the count, and once the
// sampled phase (phwatch, on ph_cmp) and the settling waits below say that the sub-sampling loop has
// captured and settled: the flag is held to the ring's phase, not to the helper's dead zone alone.
//
// Loss of reference (fb domain, since ref-clocked logic stops with the reference): the ref domain
// keeps a 2-bit Gray count of ref edges; one fb flop samples it at every fb edge and a second keeps
// the previous sample. An fb period "misses" when the two samples are equal. lor rises on the fb
// edge that counts MISS_N = 2 misses in a row. It stays high until the ref domain, clocked again
// by the returned reference, disarms the detector (lor_arm low for two fb periods): that works at
// whatever frequency fb runs then, and the ref domain cannot miss a short lor.
//   Latency: the last ref edge r_(M-1) before the missing r_M reaches the first sample at the
//   first fb edge after it, fb_j <= r_M (+ the dead zone, at most about 2.1 ns, in lock); the
//   misses are counted on fb_(j+2) and fb_(j+3): lor rises at most 3 reference periods plus the
//   dead zone and a clock-to-output after r_M, inside the specification's four.
//   No false alarm: two misses in a row need an interval of 2 fb periods (less the flops'
//   apertures) with no ref edge in it, impossible while fb runs below twice the reference
//   frequency; the detector is armed (lor_arm) only once the band search has ended, when fb lies
//   within about a band's span of its target. During the band search the divider runs at up to
//   about four times its target (code 31 at ff against N = 10), and lor_wide sets the count to
//   MISS_WIDE = 8 misses (no false alarm below eight times the reference frequency), but in a race
//   that is still undecided at its second period or later (afc's narrow: fb then runs below twice the
//   reference, so MISS_N = 2 holds again, and lor rises within four periods of the first missing edge,
//   before the race is decided on a count that the gap inflated; the sequencer then restarts the search
//   once the reference is back). While the search holds the divider fb stops, and nothing is counted.
//   The Gray sample: one bit changes per ref edge, so a sample reads the old or the new count. It
//   is compared a whole fb period (about 20 ns) after it is taken; like fbcnt's, one stage is
//   enough at these rates, and it keeps the latency inside four periods.
// lock = lock_q & ~lor (in pll_ctrl): lock falls on the fb edge that raises lor, even though the
// ref domain, with no clock, holds its registers. The band code, a ref-domain register that
// changes only during a search, is frozen with it; the sequencer, on the reference's return,
// sees lor (two ref flops) and relocks without a band search, through the helper: the helper's
// detector saw fb with no ref for up to three periods before lor dropped fll_en, and its pump moved
// vctrl meanwhile (up to about 0.5 pC), so the frequency is not taken as kept.
module lockdet #(
  parameter int MISS_N    = 2,
  parameter int SS_SETTLE = 30,
  parameter int X_SETTLE  = 16,
  parameter int X_MAX     = 48,
  parameter int HO_SETTLE = 60,
  parameter int RE_SETTLE = 50,
  parameter int HO_WAKE   = 80,
  parameter int MISS_WIDE = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       ss_on,      // ss_en high
  input  logic       quiet,      // this period carries no helper event (fll_ctl)
  input  logic       ev,         // a helper event this period
  input  logic       aside,      // the helper stands aside (seq)
  input  logic       wake,       // seq: a relock after standby, until lock (HO_WAKE in place of HO_SETTLE)
  input  logic       relock,     // seq: the relock after a short standby, on the sub-sampling loop alone (the
                                 // helper aside), until lock
  input  logic [5:0] lockcnt,    // LOCKCFG
  input  logic       lor_arm,    // ref domain: watch the reference
  input  logic       lor_wide,   // ref domain: band search running, count MISS_WIDE misses
  input  logic       lor_narrow, // ref domain: a race undecided at k >= 2 (fb below 2 f_ref): MISS_N again
  input  logic       div_rstb,   // the divider's release (low: held, fb stopped)
  input  logic       beat,       // phwatch: the sampled phase beats (the sub-sampling loop has not captured)
  input  logic       xing,       // phwatch: the sampled phase crossed ph_cmp's trip after a long stand on one side
  output logic       lock_ok,    // ref domain
  output logic       lor_fb,     // fb domain
  output logic       lor_ref,    // lor_fb synchronised to ref
  input  logic       mon,        // ref domain: watch for cycle slips (every locked period)
  input  logic       resettle,   // ref domain: lock left for S_SS: the settling wait starts again
  output logic       slip_ref,   // ref domain: fb and ref slipped by two periods while watched
  output logic       moved       // ref domain: a one-period pulse, fb's two edges have each crossed a ref edge
);
  // ---- lock ----
  // Besides LOCKCFG silent periods, lock waits for the sub-sampling loop's capture and settling, on
  // three counts, each in reference periods:
  //   ss_age   SS_SETTLE = 30 since the loop's last disturbance: ss_en's rise, a helper event, the
  //            helper's standing aside (its charge stops, a step the loop settles from) and, with the
  //            helper aside, a crossing of fb's edges over ref's (moved). The loop captures the ring's
  //            nearest crossing and moves its phase by up to half a ring period, with overshoot, over its
  //            settling time (333 to 387 ns to 2 %, transistor loop and model at tt: 17 to 19 periods).
  //   x_age    since the sampled phase last crossed ph_cmp's trip after standing on one side (phwatch's
  //            xing, a run of CROSS_L = 8 or more) or beat (phwatch's beat, two steady pairs of runs in
  //            a row): X_SETTLE = 16 after a crossing, X_MAX = 48 after a beat. A crossing is the end of a
  //            capture's swing; a beat is a ring that slips against the sampling edges, N e ring cycles a
  //            period (e its error), and the loop that captures after it may first carry its phase across
  //            most of the detector's characteristic, on one side of the trip throughout: in the logic
  //            sweep (seed 115, tt) a run of 22 periods after a beat, the ring's mean frequency 0.1 % off
  //            N f_ref over the lock window at its end, where twice the beat's run (18, the wait before)
  //            had passed. X_MAX covers such an approach, and a beat's next crossing, which comes after
  //            about one run, falls inside it.
  //   ho_age   HO_SETTLE = 60 from ss_en's rise with the helper on: the hand-over leaves the ring within
  //            the helper's dead zone alone, and the sub-sampling loop pulls it in from there with its
  //            pumps at their peak, the sampled phase on one side of the trip throughout (the model at
  //            ff_cold, N = 12: 0.5 % off at the hand-over, some 40 periods with ph_cmp's sign unchanged
  //            while the ring's frequency swung from 0.3 % low to 0.26 % high). Not with the helper
  //            aside from the start (a relock after a short standby): the frequency was kept.
  //            HO_WAKE = 80 in its place in a relock after standby that goes through the helper (seq's
  //            wake: a standby of KEPT_MAX or more, or the short relock taken back to the helper). The
  //            helper pulls a ring that kept its frequency to bring fb's misplaced first edge into its dead
  //            zone, 1 to 2 % off, and hands over there: in the model at ss_hot, N = 10, after a 70 us
  //            standby the ring swung from +1.9 % to -0.25 % and back within 0.1 % only some 75 periods
  //            after ss_en, and lock at HO_SETTLE rose on the swing, its lock window off N f_ref in 13
  //            periods (the checks' lock_win); with HO_WAKE the lock came 80 periods after ss_en, true.
  //   relock   RE_SETTLE = 50 from ss_en's rise, in the relock after a short standby (seq's relock, the
  //            helper aside from the start), in place of the crossing and beat waits (x_age) and of
  //            HO_SETTLE: the loop captures the ring's phase from wherever the ring restarted, up to half a
  //            ring period away, and the sampled phase can stand on one side through the whole swing, or
  //            cross the trip only in the settled tail. In the model at ss_hot, N = 10, after a 20 us
  //            standby the sign stood 35 periods while the ring swung to 0.40 % slow, and lock rose 32
  //            periods after ss_en on a ring 0.29 % off over the lock window (the crossing waits, before
  //            this); at ff_cold, N = 10, a crossing in the settled tail 44 periods after ss_en put the
  //            relock at 1.58 us with them. Over 60 such relocks (the three corners, N = 10 to 16,
  //            standbys of 3 to 25 us) the lock window came back within 0.1 % at most 44 periods after
  //            ss_en; RE_SETTLE is that and 6 more. The relock is then 1.34 to 1.40 us from the exit.
  // With these the ring's mean frequency over the lock window lies within 0.1 % of N f_ref when lock
  // rises, in the model's scenarios at the three corners (model/checks.sv, lock_win).
  logic [5:0] silent;
  logic [5:0] ss_age;
  logic       aside_q;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) silent <= '0;
    else if (!ss_on || ev || resettle) silent <= '0;
    else if (quiet && silent != 6'h3f) silent <= silent + 1'b1;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) aside_q <= 1'b0;
    else        aside_q <= aside;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ss_age <= '0;
    else if (!ss_on || resettle || ev || (aside && !aside_q) || (aside && moved)) ss_age <= '0;
    else if (ss_age != 6'(SS_SETTLE)) ss_age <= ss_age + 1'b1;
  logic [5:0] x_age, x_need;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      x_age  <= '0;
      x_need <= 6'(X_SETTLE);
    end else if (!ss_on || resettle) begin
      x_age  <= '0;
      x_need <= 6'(X_SETTLE);
    end else if (beat) begin
      x_age  <= '0;
      x_need <= 6'(X_MAX);
    end else if (xing) begin
      x_age  <= '0;
      x_need <= 6'(X_SETTLE);
    end else if (x_age != 6'h3f) x_age <= x_age + 1'b1;
  logic [6:0] ho_age;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ho_age <= '0;
    else if (!ss_on) ho_age <= '0;
    else if (ho_age != 7'h7f) ho_age <= ho_age + 1'b1;
  assign lock_ok = ss_on && (silent >= lockcnt) && (ss_age == 6'(SS_SETTLE)) && !beat &&
                   (relock ? (ho_age >= 7'(RE_SETTLE)) :
                    ((x_age >= x_need) && !xing && (aside || ho_age >= (wake ? 7'(HO_WAKE) : 7'(HO_SETTLE)))));

  // the ref edges between two samples of the Gray count (each changes one bit an edge), modulo 4
  function automatic logic [1:0] ref_edges(input logic [1:0] now_g, input logic [1:0] then_g);
    return {now_g[1], now_g[1] ^ now_g[0]} - {then_g[1], then_g[1] ^ then_g[0]};
  endfunction

  // ---- ref edges, Gray count ----
  logic [1:0] rg;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rg <= 2'b00;
    else        rg <= {rg[0], ~rg[1]};   // 00 01 11 10 00 ...

  // ---- fb domain ----
  logic arm_fb, wide_fb, narrow_fb, narrow_rst_n;
  sync2 u_arm  (.clk(fb), .rst_n(rst_n), .d(lor_arm),  .q(arm_fb));
  sync2 u_wide (.clk(fb), .rst_n(rst_n), .d(lor_wide), .q(wide_fb));
  // the narrow count of a long race (afc's narrow) holds only for the race that asked for it: the
  // divider's hold at the race's end clears it at once, as fb stops then and no fb edge could take
  // a new value in; the next race starts with the wide count (its ring may lie bands away). The
  // release of this reset comes with the divider's, some two divn input cycles before fb's first edge.
  assign narrow_rst_n = rst_n & div_rstb;
  sync2 u_narrow (.clk(fb), .rst_n(narrow_rst_n), .d(lor_narrow), .q(narrow_fb));

  logic [1:0] smp, prev;
  logic [3:0] miss;
  logic       chg;
  assign chg = (smp != prev);
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      smp    <= 2'b00;
      prev   <= 2'b00;
      miss   <= '0;
      lor_fb <= 1'b0;
    end else begin
      smp  <= rg;
      prev <= smp;
      if (!arm_fb) begin
        miss   <= '0;
        lor_fb <= 1'b0;
      end else if (!lor_fb) begin
        if (chg) miss <= '0;
        else if (miss + 1'b1 >= ((wide_fb && !narrow_fb) ? 4'(MISS_WIDE) : 4'(MISS_N))) begin
          lor_fb <= 1'b1;
          miss   <= '0;
        end else
          miss <= miss + 1'b1;
      end
    end

  sync2 u_lor (.clk(ref_clk), .rst_n(rst_n), .d(lor_fb), .q(lor_ref));

  // Cycle slips, in every locked period (with the helper aside the only guard). The ref edges counted in
  // each fb period (the Gray samples' difference, 0 to 3) less one are summed; in lock the sum
  // stays within -1 .. +1 (an edge read on the far side of an fb edge moves one count to the
  // next period, never two), so a sum of +-2 means fb and ref have slipped by two whole periods.
  logic       mon_fb, slip_fb;
  logic [1:0] cnt_ref;
  logic signed [3:0] dacc, dnext;
  sync2 u_mon (.clk(fb), .rst_n(rst_n), .d(mon), .q(mon_fb));
  assign cnt_ref = ref_edges(smp, prev);
  assign dnext   = dacc + $signed({2'b00, cnt_ref}) - 4'sd1;
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      dacc    <= '0;
      slip_fb <= 1'b0;
    end else if (!mon_fb) begin
      dacc    <= '0;
      slip_fb <= 1'b0;
    end else if (!slip_fb) begin
      dacc <= dnext;
      if (dnext >= 4'sd2 || dnext <= -4'sd2) slip_fb <= 1'b1;
    end
  sync2 u_slip (.clk(ref_clk), .rst_n(rst_n), .d(slip_fb), .q(slip_ref));

  // Crossings, the frequency check while the helper stands aside (its detector is off then, so the
  // silent count says nothing). A ring at N f_ref holds fb's edges at fixed places against ref's; a ring
  // off by e moves them by e Tref a period, and within 1 / e periods each of fb's two edges crosses a
  // ref edge. Each edge has a watch of its own (the Gray count sampled on fb's rising edge, as above, and
  // on its falling edge): a watch is set when its period counts a number of ref edges other than one.
  // moved rises when both are set, and both start again. Both, since an fb edge that sits within a
  // flop's aperture of a ref edge reads either count at random and sets its watch with no movement at
  // all; the other edge lies 38 to 60 % of an fb period away (divn's output is high for 3 of its 5
  // to 8 counts: its sheet), so only a real movement sets both. No crossing over W periods thus bounds the ring's mean
  // error to 1 / W: over the settling wait of SS_SETTLE = 30 periods, 3.3 %, below the spacing of the
  // reference's harmonics (6.25 % at N = 16). The watch runs while mon is high (aside in S_SS, and
  // locked), from mon's rise.
  logic [1:0] smp_f, prev_f, cnt_f;
  logic       xr, xf, xclr, mv_t;
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) begin
      smp_f  <= 2'b00;
      prev_f <= 2'b00;
    end else begin
      smp_f  <= rg;
      prev_f <= smp_f;
    end
  assign cnt_f   = ref_edges(smp_f, prev_f);
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) xf <= 1'b0;
    else if (!mon_fb || xclr) xf <= 1'b0;
    else if (cnt_f != 2'd1) xf <= 1'b1;
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      xr   <= 1'b0;
      xclr <= 1'b0;
      mv_t <= 1'b0;
    end else if (!mon_fb) begin
      xr   <= 1'b0;
      xclr <= 1'b0;
    end else if (xclr) begin
      xr   <= 1'b0;
      xclr <= 1'b0;
    end else begin
      if (cnt_ref != 2'd1) xr <= 1'b1;
      if (xr && xf) begin
        mv_t <= ~mv_t;
        xclr <= 1'b1;
      end
    end
  logic mv_s, mv_q;
  sync2 u_mv (.clk(ref_clk), .rst_n(rst_n), .d(mv_t), .q(mv_s));
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) mv_q <= 1'b0;
    else        mv_q <= mv_s;
  assign moved = mv_s ^ mv_q;

endmodule
