`timescale 1ns/1ps
// seq: the start-up sequencer and the loop's state, clocked by the reference.
//
// From the release of reset (pgood high, synchronised to ref by rstsync):
//   S_BIAS   bias_en high (the bias and vref start), and vt_lo: vtsw, with its search divider,
//            holds vctrl at VL from now (through S_RING), for the search. T_BIAS = 36 periods
//            (0.72 us): bias start-up takes 0.30 to 0.55 us (the block benches' t_bias at the
//            corners), 31 % margin on the slowest.
//   S_RING   ring_en high; the search starts T_RING = 8 periods (160 ns) later: the ring starts in
//            0.12 to 0.21 us from ring_en with the bias up (the block benches' t_ring; the ring's
//            frequency at the first race comes from whole cycles after that). vref's recovery (0.6
//            to 1.1 us, t_vref) is not waited for: while vt_lo or vt_hi is high, vtsw's own search
//            divider drives the vl and vh nodes within 2.5 mV of vref's levels (the vtsw cell's
//            sheet), so the search's VL and VH are right from bias_en. T_VREF stays the standby
//            exit's wait where standby has turned the bias off (stby's T_WAKE_BIAS).
//   S_SEARCH the band search (afc), which drives vt_lo, vt_hi, the band code and the divider's
//            release; the output gate is closed (clkgate cuts pulses above about 1.2 GHz at ss,
//            and the search takes the ring there). The search runs only while the sequencer is
//            here (afc_run): leaving it for any other state stops the search on the next edge. Its
//            done and afc_err are read only once this search has been seen busy (srch_seen), so
//            an afc_err left from an earlier search is not taken for this one's.
//   S_DIVREL vctrl released, the divider released on a falling ref edge; wait until fb has given
//            FB_EDGES = 2 edges (first edge 2.1 to 2.2 divn input cycles after release, divider
//            bench: one or two periods). pfd_dz has no power-up state: the helper is enabled only
//            now, once fb runs.
//   S_FLL    the helper loop alone (fll_en, fll_ctl), until it has been silent for SILENT_N.
//   S_SS     ss_en high: the sub-sampling loop takes over; lock after LOCKCFG silent periods.
//            A persistent fight between helper and pumps (fll_ctl) takes it back to S_FLL up to
//            RETRY_MAX times (default 0), then makes the helper stand aside (aside: fll_en low,
//            ss_en high). With the helper aside its detector is off, and the watch of fb against
//            ref (mon, lockdet) stands in for it from the next period: lock waits its settling wait
//            from the last crossing of fb's edges over ref's (lockdet's moved), and a slip of two
//            periods, or a beat of the sampled phase (phwatch: the sub-sampling loop has not captured
//            after all), or in the relock after a standby a crossing (S_STBY), takes the loop back to
//            the helper (S_FLL).
//   S_LOCKED lock high; the output gate opens the first time (gate_en last). A helper pulse that
//            comes while the sampled phase stands does not drop lock: with a soft dead zone, a lock point
//            within picoseconds of its edge gives sporadic pulses of nearly no width, and one just outside
//            it a persistent fight (fll_ctl's fight: FIGHT_N pulses one way with none the other way
//            between them) while the sub-sampling loop holds the ring at N f_ref. A fight in lock sets
//            the helper aside (fll_en low) with lock kept. A helper pulse while the sampled phase moves
//            (fll_ctl's stir: ph_cmp's sign changed within its calm wait) is a helper pulling a ring that
//            the sub-sampling loop does not hold: lock falls to S_SS, to settle again. The cycle-slip
//            watch (mon) runs in every locked period: fb slipping two periods against ref takes the loop
//            back to the helper (S_FLL, lock low).
//            With the helper aside it is the guard, with the crossing watch: fb's edges crossing
//            ref's (the ring off N f_ref, or the reference's phase moved) take lock down to S_SS.
//   S_ERR    the search found no band (afc_err), or the pull-in found no lock within T_PULL = 250
//            periods (5 us: over twice the longest pull-in to lock in the model's scenarios and the
//            logic bench's directed cases, 2.3 us in stby_kick, some 2.1 us in the cold start at ss_hot;
//            and inside the sweep's 12 us end bound after a restart's search at its slowest reference)
//            of its start (pull_err, which raises afc_err too: the calibration failed):
//            loop off, gate closed, lock never raised; left only by a restart (recal or a new nsel) or
//            standby.
//   S_LOR    the reference was lost (lockdet, counted on fb): entered when the ref domain, clocked
//            again, sees lor. Helper and pumps off, band kept; after LOR_BACK = 3 periods the
//            detector is disarmed, and once lor has fallen the loop relocks from S_FLL (no band
//            search); a loss during the search starts the search again.
//   S_STBY   standby (stby); on exit S_DIVREL with the kept band, no search, where the loop has
//            locked since its last start or restart (ever_locked); a standby taken before the
//            first lock (it is taken once the search has ended) leads back to the full start
//            through S_CLOSE: the band is known, but neither its pull-in nor its lock has been seen.
//            After a standby taken from S_LOCKED (st_locked) and shorter than KEPT_MAX = 3000
//            periods (60 us, stby: vctrl's drift in that time keeps the ring within 0.2 % at the
//            sign-off corners, where this relock's lock flag is true) the helper stays aside and the
//            relock is the sub-sampling loop's alone (S_DIVREL, S_FLL and S_SS pass at once): ss_en
//            0.3 us after the exit. The helper would slip the ring to bring fb into its dead zone, which
//            the output does not need: fb's first edge after the divider's release lands 2 to 5 ns early
//            at N = 14 and 16, outside the dead zone, and the helper then took the ring some 1 % low and
//            the sub-sampling loop 40 to 60 periods to pull it back (the model at tt: a relock of 2.0 to
//            2.2 us through the helper against 1.34 us without it). Until that relock locks, a beat of
//            the sampled phase (the ring within the beat's reach, 0.78 % at N = 16, and not captured) or
//            a crossing of fb's edges over ref's (lockdet's moved: the ring off N f_ref by a ref period in
//            under the settling waits, 2 % and more) takes it back to the helper (S_FLL). Both come from
//            the ring's own motion: no run of ph_cmp's signs that the sampled noise can make chooses the
//            path (the beat takes two steady pairs of runs, phwatch; the crossing watch reads fb and ref
//            alone). Between the two, a ring 0.78 to 2 % off, which standby's leak at the sign-off corners
//            does not reach within KEPT_MAX, is not seen before lock (signoff/pending
//            relock_drift_ff_hot: at ff, 125 C it is reached). While locked with the helper aside,
//            lockdet watches fb against ref: a slip of two periods (the frequency lost) takes the loop
//            back to the helper. After a standby of KEPT_MAX or more the relock goes through the helper
//            (S_FLL) from the kept band, its lock after lockdet's HO_WAKE (wake): 2.0 to 2.4 us in the
//            model, over the specification's 1.5 us (signoff/pending coreclk:spec:relock).
//   S_CLOSE  a restart: gate closed and loop off for CLOSE_WAIT = 2 periods (the gate closes
//            before anything moves the ring), then the search (or, with band_ovr, S_DIVREL).
//            A new nsel reaches the divider only here, before the search and in S_ERR (n_load):
//            lock has fallen on the edge that entered S_CLOSE.
// Restart requests (recal, a new nsel) are kept in pend from the edge they come on until S_CLOSE
// (or the start-up) hands over to the search or the override band: one that comes on the edge where
// standby or the loss of reference is taken, or in standby, is carried out after it.
// Every output is a register, or a register ANDed with an fb-domain register whose transitions
// never meet its own (lock, ss_en, fll_en), so no output glitches.
module seq #(
  parameter int T_BIAS     = 36,
  parameter int T_RING     = 8,
  parameter int FB_EDGES   = 2,
  parameter int CLOSE_WAIT = 2,
  parameter int LOR_BACK   = 3,
  parameter int T_PULL     = 250,
  parameter int CW         = 7
) (
  input  logic          ref_clk,
  input  logic          rst_n,
  // afc
  input  logic          afc_done,
  input  logic          afc_err,
  input  logic          afc_busy,
  input  logic          afc_div_hold,
  input  logic          afc_vt_lo,
  input  logic          afc_vt_hi,
  input  logic [4:0]    afc_band,
  input  logic          afc_dlsb,
  output logic          afc_start,
  output logic          afc_run,     // the search state (the band search stops when it falls)
  output logic          pull_err,    // the pull-in found no lock within T_PULL periods (raises afc_err)
  output logic          n_load,      // the divide ratio written may reach the divider now
  input  logic [CW-1:0] fbcnt,
  // fll_ctl
  input  logic          ss_req,
  input  logic          fight,
  input  logic          stir,        // fll_ctl: a helper event while the sampled phase moves
  input  logic          missed,      // fll_ctl: a missing reference edge seen while locked
  output logic          resettle,    // lockdet: the settling wait and the silent count start again
  input  logic          retry_ok,
  output logic          fight_ack,
  output logic          aside,       // the helper stands aside (after a fight, or a short standby)
  output logic          relock,      // the relock after a short standby, on the sub-sampling loop alone, until lock
  output logic          wake,        // any relock after standby (the short one among them), until lock
  output logic          mon,         // watch fb against ref for cycle slips (locked, helper aside)
  input  logic          slip_ref,    // lockdet: fb and ref slipped by two periods
  input  logic          moved,       // lockdet: fb's edges have crossed ref's (watched while mon)
  input  logic          beat,        // phwatch: the sampled phase beats (the sub-sampling loop has not captured)
  output logic          retry_clr,
  // lockdet
  input  logic          lock_ok,
  input  logic          lor_ref,
  output logic          lor_arm,
  output logic          lor_wide,
  // stby
  input  logic          st_active,
  input  logic          st_ring_off,
  input  logic          st_bias_off,
  input  logic          st_done,
  input  logic          st_short,    // the standby lasted under KEPT_MAX periods
  output logic          st_allow,
  // regs
  input  logic          restart,
  input  logic          band_ovr,
  input  logic [4:0]    ovr_band,
  input  logic          ovr_dlsb,
  // to the analog blocks
  output logic          bias_en,
  output logic          ring_en,
  output logic          div_rstb,
  output logic          vt_lo,
  output logic          vt_hi,
  output logic          fll_req,
  output logic          ss_q,
  output logic          lock_q,
  output logic          gate_en,
  output logic [4:0]    band,
  output logic          dlsb,
  output logic [3:0]    state
);
  localparam logic [3:0] S_OFF = 4'd0, S_BIAS = 4'd1, S_RING = 4'd2, S_SEARCH = 4'd3,
                         S_DIVREL = 4'd4, S_FLL = 4'd5, S_SS = 4'd6, S_LOCKED = 4'd7,
                         S_ERR = 4'd8, S_LOR = 4'd9, S_STBY = 4'd10, S_CLOSE = 4'd11;

  logic [3:0] st, nst;
  logic [6:0] tcnt;          // periods in the current state (saturating)
  logic       pend;          // a restart waits (standby), or was taken and not yet carried out
  logic       st_locked;     // standby was taken from the locked state (the frequency is known)
  logic       ever_locked;   // the loop has locked since the last start or restart
  logic       srch_seen;     // the running search has been seen busy since S_SEARCH was entered
  logic [4:0] band_kept;     // the band code that the last search ended on
  logic       dlsb_kept;
  logic       valid;         // the band code is known (search done or override)
  logic       use_ovr;
  logic [4:0] ovr_q;
  logic       ovr_dl_q;
  logic       in_search;     // register: st == S_SEARCH
  logic       pre_vl;        // register: st == S_BIAS or S_RING (vctrl precharged to VL)
  logic       run_q;         // register: the divider runs outside the search
  logic [8:0] pull_cnt;      // periods of the pull-in since its start or the last lock (saturating)

  assign state = st;
  assign afc_run = in_search;
  assign resettle = (st == S_LOCKED) && (nst == S_SS);
  // the terms that set and end the helper's standing aside, the short relock and wake (below):
  // kept_exit, standby's exit to the short relock (a standby from lock under KEPT_MAX, no error);
  // loop_left, the loop left for the search, a restart, power-off, standby, a loss of reference or
  // the error state; to_helper, a slip or a beat back to the helper from S_SS or S_LOCKED
  logic kept_exit, loop_left, to_helper;
  assign kept_exit = (st == S_STBY) && (nst == S_DIVREL) && st_short && st_locked && !afc_err && !pull_err;
  assign loop_left = (nst == S_SEARCH || nst == S_CLOSE || nst == S_OFF || nst == S_STBY ||
                      nst == S_LOR || nst == S_ERR);
  assign to_helper = (st == S_LOCKED || st == S_SS) && (nst == S_FLL);
  // a new N reaches the divider (and the search's end-point estimate) only where the loop is not
  // running: before the search at start-up, in S_CLOSE (lock has fallen on the edge that entered it)
  // and in the error state; a write of CTRL that changes nsel is a restart, which takes the loop there
  assign n_load = (st == S_OFF || st == S_BIAS || st == S_RING || st == S_CLOSE || st == S_ERR);

  // ---- next state ----
  always_comb begin
    nst = st;
    case (st)
      S_OFF:    nst = S_BIAS;
      S_BIAS:   if (tcnt >= 7'(T_BIAS - 1)) nst = S_RING;
      S_RING:   if (tcnt >= 7'(T_RING - 1))
                  nst = band_ovr ? S_DIVREL : S_SEARCH;
      // the search's done and error are read only once this search has been seen running
      // (srch_seen): an afc_err left over from an earlier search is not this one's
      S_SEARCH: if (srch_seen && afc_done) nst = S_DIVREL;
                else if (srch_seen && afc_err) nst = S_ERR;
      S_DIVREL: if (fbcnt >= CW'(FB_EDGES)) nst = S_FLL;
      S_FLL:    if (ss_req || aside) nst = S_SS;
      // with the helper aside (its detector off), the watch of fb against ref stands in for it: a slip
      // of two periods takes the loop back to the helper, and lock waits its settling from the last
      // crossing (lockdet's moved); a beat of the sampled phase takes it back to the helper too, and so
      // does a crossing in the relock after a standby (its ring's frequency was kept: one that crosses
      // has moved beyond the sub-sampling loop's capture)
      S_SS:     if (slip_ref && mon) nst = S_FLL;
                else if (aside && (beat || (relock && moved))) nst = S_FLL;
                else if (fight && retry_ok) nst = S_FLL;
                else if (lock_ok) nst = S_LOCKED;
      // lock falls, and the helper pulls again, when fb slips two periods against ref (mon watches in
      // every period of S_LOCKED, with the helper on or aside); a helper pulse while the sampled phase
      // moves (stir) takes lock down to S_SS, to settle again,
      // and a missing reference edge seen while locked (missed: the helper's pump moved vctrl until
      // the stuck-dn guard stopped it) takes lock down to S_SS, to settle again
      // and, with the helper aside, a crossing of fb's edges over ref's (the ring off N f_ref, or the
      // reference's phase moved) takes lock down to S_SS to settle again
      S_LOCKED: if (slip_ref && mon) nst = S_FLL;
                else if (stir) nst = S_SS;
                else if (missed) nst = S_SS;
                else if (aside && moved) nst = S_SS;
      S_ERR:    ;
      S_LOR:    if (tcnt >= 7'(LOR_BACK + 2) && !lor_ref) nst = valid ? S_FLL : S_CLOSE;
      // standby's exit: to the kept band (no search) where the loop had locked since its last start;
      // a standby taken before the first lock leads back to the full start (the search, or the
      // override band), as the band is known but not proven to hold the target
      S_STBY:   if (st_done) nst = (afc_err || pull_err) ? S_ERR : (ever_locked ? S_DIVREL : S_CLOSE);
      S_CLOSE:  if (tcnt >= 7'(CLOSE_WAIT - 1)) nst = band_ovr ? S_DIVREL : S_SEARCH;
      default:  nst = S_OFF;
    endcase
    // the pull-in's bound: no lock within T_PULL periods of its start (the band cannot hold the target:
    // a target just outside the table whose search ended on an undecided race, or one the ring cannot
    // reach in an overridden band) ends in S_ERR with afc_err, the calibration having failed
    if ((st == S_DIVREL || st == S_FLL || st == S_SS) && pull_cnt == 9'(T_PULL)) nst = S_ERR;
    // loss of reference: after the search's start, in every state that runs the divider
    if (lor_ref && (st == S_SEARCH || st == S_DIVREL || st == S_FLL || st == S_SS ||
                    st == S_LOCKED))
      nst = S_LOR;
    // a restart (recal, new nsel) from any state past start-up, standby excepted
    if ((restart || pend) && (st == S_SEARCH || st == S_DIVREL || st == S_FLL || st == S_SS ||
                              st == S_LOCKED || st == S_ERR || (st == S_LOR && !lor_ref)))
      nst = S_CLOSE;
    // standby: the stby module takes over once the band is known (or the search failed)
    if (st_active && st != S_STBY) nst = S_STBY;
  end

  assign st_allow = (st == S_DIVREL || st == S_FLL || st == S_SS || st == S_LOCKED ||
                     st == S_ERR || (st == S_LOR && !lor_ref));

  // ---- state, counters, flags ----
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      st        <= S_OFF;
      tcnt      <= '0;
      pend      <= 1'b0;
      st_locked <= 1'b0;
      ever_locked <= 1'b0;
      srch_seen <= 1'b0;
      band_kept <= 5'b00000;
      dlsb_kept <= 1'b0;
      valid     <= 1'b0;
      use_ovr   <= 1'b0;
      ovr_q     <= 5'd0;
      ovr_dl_q  <= 1'b0;
      afc_start <= 1'b0;
      fight_ack <= 1'b0;
      retry_clr <= 1'b0;
      aside     <= 1'b0;
      mon       <= 1'b0;
      relock    <= 1'b0;
      wake      <= 1'b0;
      pull_cnt  <= '0;
      pull_err  <= 1'b0;
    end else begin
      st        <= nst;
      tcnt      <= (nst != st) ? '0 : ((tcnt == 7'h7f) ? tcnt : tcnt + 1'b1);
      afc_start <= (nst == S_SEARCH) && (st != S_SEARCH);
      fight_ack <= (st == S_SS || st == S_LOCKED) && fight && !fight_ack;
      // the helper stands aside once the retries are spent, and from the start of a relock after
      // a short standby (the frequency kept); a slip, a restart, standby, a loss of reference or
      // the search bring it back
      if ((st == S_SS) && fight && !fight_ack && !retry_ok) aside <= 1'b1;
      else if ((st == S_LOCKED) && fight && !fight_ack) aside <= 1'b1;
      else if (kept_exit) aside <= 1'b1;
      else if (loop_left || to_helper) aside <= 1'b0;
      // the relock after a short standby, until it locks (lockdet's RE_SETTLE; a beat of its sampled
      // phase or a crossing of fb's edges over ref's, a ring moved beyond the sub-sampling loop's
      // capture, takes it back to the helper); lock, a slip back to the helper, or any state that
      // clears aside ends it
      if (kept_exit) relock <= 1'b1;
      else if (nst == S_LOCKED || loop_left || to_helper) relock <= 1'b0;
      // any relock after standby, until it locks: after a standby of KEPT_MAX or more through the helper,
      // and the short one that a beat or a crossing takes back to the helper (lockdet's HO_WAKE)
      if (st == S_STBY && nst == S_DIVREL) wake <= 1'b1;
      else if (nst == S_LOCKED || loop_left) wake <= 1'b0;
      // the pull-in's time: counted in S_DIVREL, S_FLL and S_SS, from their entry from any other state
      // but each other (a search's end, a restart with the override, standby, the reference's return,
      // a slip out of lock), cleared by lock; pull_err from the time-out until the next restart
      if (nst == S_DIVREL || nst == S_FLL || nst == S_SS) begin
        if (!(st == S_DIVREL || st == S_FLL || st == S_SS)) pull_cnt <= '0;
        else if (pull_cnt != 9'(T_PULL)) pull_cnt <= pull_cnt + 1'b1;
      end else pull_cnt <= '0;
      if ((st == S_DIVREL || st == S_FLL || st == S_SS) && nst == S_ERR && !afc_err) pull_err <= 1'b1;
      else if (nst == S_SEARCH || nst == S_CLOSE || (st == S_RING && nst == S_DIVREL)) pull_err <= 1'b0;
      // the watch of fb against ref: in every locked period, and while the helper stands aside in S_SS
      // (carried on into S_LOCKED); it starts again where lock falls to S_SS
      mon <= ((nst == S_LOCKED) && (st == S_LOCKED || (st == S_SS && aside))) ||
             ((nst == S_SS) && (st == S_SS) && aside);
      retry_clr <= (nst == S_LOCKED && st != S_LOCKED) || (nst == S_SEARCH && st != S_SEARCH) ||
                   (nst == S_DIVREL && st != S_DIVREL) || (nst == S_LOR && st != S_LOR);
      // standby from lock, and whether the loop has locked since the last (re)start
      if (nst == S_STBY && st != S_STBY) st_locked <= (st == S_LOCKED);
      if (nst == S_LOCKED) ever_locked <= 1'b1;
      else if (nst == S_SEARCH || nst == S_CLOSE || nst == S_OFF) ever_locked <= 1'b0;
      srch_seen <= (st == S_SEARCH) && (nst == S_SEARCH) && (srch_seen || afc_busy);
      if (st == S_SEARCH && srch_seen && afc_done) begin
        band_kept <= afc_band;
        dlsb_kept <= afc_dlsb;
      end
      // restart requests: every one is kept until it is carried out, that is until S_CLOSE hands
      // over to the search or the override band. A request on the edge where standby or the loss of
      // reference is taken, or one that came while S_CLOSE was cut short by standby, waits in pend.
      if (restart) pend <= 1'b1;
      else if ((st == S_CLOSE || st == S_RING) && (nst == S_SEARCH || nst == S_DIVREL)) pend <= 1'b0;
      // band validity and the override in use (captured when a search or a restart begins, and
      // held through loss of reference and standby)
      if (nst == S_SEARCH && st != S_SEARCH) valid <= 1'b0;
      else if (st == S_SEARCH && afc_done) valid <= 1'b1;
      if ((nst == S_SEARCH || nst == S_DIVREL) && (st == S_RING || st == S_CLOSE)) begin
        use_ovr  <= band_ovr;
        ovr_q    <= ovr_band;
        ovr_dl_q <= ovr_dlsb;
        if (band_ovr) valid <= 1'b1;
      end else if (use_ovr && (st == S_DIVREL || st == S_FLL || st == S_SS || st == S_LOCKED)) begin
        // a new override code written while the override is in use takes effect at once
        ovr_q    <= ovr_band;
        ovr_dl_q <= ovr_dlsb;
      end
    end

  // ---- registered outputs, from the next state ----
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      bias_en   <= 1'b0;
      ring_en   <= 1'b0;
      in_search <= 1'b0;
      pre_vl    <= 1'b0;
      run_q     <= 1'b0;
      fll_req   <= 1'b0;
      ss_q      <= 1'b0;
      lock_q    <= 1'b0;
      gate_en   <= 1'b0;
      lor_arm   <= 1'b0;
      lor_wide  <= 1'b0;
    end else begin
      bias_en   <= (nst != S_OFF) && !(nst == S_STBY && st_bias_off);
      ring_en   <= (nst != S_OFF) && (nst != S_BIAS) && !(nst == S_STBY && st_ring_off);
      in_search <= (nst == S_SEARCH);
      pre_vl    <= (nst == S_BIAS || nst == S_RING);
      run_q     <= (nst == S_DIVREL || nst == S_FLL || nst == S_SS || nst == S_LOCKED ||
                    nst == S_LOR);
      fll_req   <= ((nst == S_FLL) && !aside) ||
                   ((nst == S_SS || nst == S_LOCKED) && !aside && !((st == S_SS) && fight && !retry_ok));
      ss_q      <= (nst == S_SS || nst == S_LOCKED);
      lock_q    <= (nst == S_LOCKED);
      lor_arm   <= (nst == S_SEARCH || nst == S_DIVREL || nst == S_FLL || nst == S_SS ||
                    nst == S_LOCKED || (nst == S_LOR && st == S_LOR && tcnt < 7'(LOR_BACK)) ||
                    (nst == S_LOR && st != S_LOR));
      lor_wide  <= (nst == S_SEARCH);
      // the gate: opens on the first lock, closes for standby, a restart, the search and errors
      if (nst == S_LOCKED) gate_en <= 1'b1;
      else if (nst == S_STBY || nst == S_CLOSE || nst == S_SEARCH || nst == S_ERR ||
               nst == S_OFF || nst == S_BIAS || nst == S_RING)
        gate_en <= 1'b0;
    end

  // divider: during the search the band search's own release register drives it directly (the
  // race counts from that rising ref edge); in_search and afc_div_hold never rise together, and
  // run_n changes on falling edges only, while the search's term is low.
  // Outside the search the divider is released on the FALLING ref edge after run_q rises: its
  // first fb edge comes L = 4.2 to 6.4 ring periods later (divider bench, with div2's phase),
  // that is 0.26 to 0.64 of a reference period at N = 16 .. 10, so it lands within -0.24 .. +0.14
  // of a period of the next rising ref edge instead of 0.26 .. 0.64 after the last one: the
  // helper starts closer to lock (standby exit above all, where the frequency is already right).
  logic run_n;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) run_n <= 1'b0;
    else        run_n <= run_q;
  assign div_rstb = (in_search & ~afc_div_hold) | run_n;
  // vctrl is held at VL from bias_en on (pre_vl), not only once the search starts: C1 (16 to 20 pF)
  // charges behind R1 and vtsw's search divider with (R1 + r_vtsw) C1, 0.3 to 0.4 us, and the ring's
  // node stands within r_vtsw / (R1 + r_vtsw) (about 7 %) of C1's distance from VL; a search that
  // began from vctrl = 0 decided its first steps below VL and ended one band too high at tt on the
  // drawn blocks (docs/failures/afc-search-below-vl.md, before the search divider).
  assign vt_lo    = (in_search & afc_vt_lo) | pre_vl;
  assign vt_hi    = in_search & afc_vt_hi;
  // the band outputs: the search's own code while the search runs, else the code that the last
  // search ended on (kept), so that they change only in the search or by the override; an aborted
  // search's code never reaches them.
  // In reset the code is band 0, dlsb 0, the ring's slowest: pgood's fall clears every register at once
  // while the ring runs on through stopdly's fall (t_stop) and the output gate's retiming closes, so
  // the ring can only slow then, and the gate's last pulses only lengthen (on transistors a code that
  // reset to 16, the search's first, sped the ring up at 500 MHz: a last pulse of 450 ps against a
  // 1000 ps half period at ff_cold; docs/failures/pgood-fall-with-the-gate-open.md). The ring starts
  // at the search's first code, 16, in S_BIAS and S_RING (pre_vl), as its start time was measured there.
  assign band     = use_ovr ? ovr_q : (in_search ? afc_band : (pre_vl ? 5'b10000 : band_kept));
  assign dlsb     = use_ovr ? ovr_dl_q : (in_search ? afc_dlsb : (pre_vl ? 1'b0 : dlsb_kept));
endmodule
