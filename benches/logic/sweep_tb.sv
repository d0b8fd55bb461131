`timescale 1ns/1ps
// sweep_tb: one seeded scenario case of the logic pll_ctrl around the real-number model
// (model/coreclk_model.sv) at a committed parameter set (+params=, +tuning=), with the model's
// invariant checks (model/checks.sv, connected as logic_tb.sv connects them). benches/logic.py runs
// 48 of these beside its deterministic cases (`make sweep-logic`: 144), one seed a run (+seed=N); every draw comes
// from $random on a state seeded from N, and the model's own draws (the ring's starting phase, div2's
// phase at each release) come from the same +seed, so a case is fixed by its seed.
//
// The case:
//   - the target: for four seeds in five, the specification's 50 MHz reference (the parameter set's
//     f_ref) and N drawn from 10, 12, 14, 16; for one in five, an edge case: the reference scaled so
//     that N f_ref lies within +-5 % of the tuning table's top (N = 16, the lowest reference for it)
//     or of its bottom (N = 10), so that targets just inside and just outside the range are met;
//   - power on (pgood after five reference periods low; nsel written in the third period after it);
//   - 3 to 5 events, each at a random time: aimed, three times in four, at a state that can still
//     come (before the search, the search, the pull-in: DIVREL, FLL, SS, or locked), entered and
//     then a random part of it later, else at a random delay of up to 1 us. The events:
//       pgood glitch  pgood low for 0.5 ns to two reference periods, then the power-on's nsel write;
//       standby       stby_req high for 1 to 60 ns (under the synchroniser's two periods), 0.1 to
//                     5.5 us or 6.2 to 8 us (both under the logic's KEPT_MAX, 60 us: the relock on the
//                     sub-sampling loop alone; the two ranges were drawn when KEPT_MAX was 6 us, the
//                     second over it then); runs beside the next events;
//       write         a new nsel (N drawn from the others), a recal, a band override (BAND = a code
//                     whose [VL, VH] window holds the target, then CTRL band_ovr with recal), or the
//                     override cleared (CTRL recal, band_ovr 0);
//       ref gap       1 to 10 rising reference edges left out (the reference low), then on in phase;
//       phase jump    every later reference edge moved by -0.45 to +0.5 of a period.
//     And, apart from these and drawn from a second state seeded from N (so that the events above and
//     their times are drawn as they were before the spread-spectrum mode), the spread-spectrum mode's
//     requests: ssc_en (CTRL[7]) set in the power-on's write for one case in two, then set or cleared
//     every 1 to 12 us while the events run (`ssc_en set` or `ssc_en cleared`, a CTRL write of the same
//     nsel and band_ovr, no restart); every CTRL write of the case carries the bench's ssc_en;
//   - the end: once the last event is over (stby_req low), lock within END_NS = 12 us, held for 50
//     periods (or afc_err, held, where the target lies outside the table).
// Checks (each failure counted; the first few of each kind printed with their times):
//   lock_win     (model/checks.sv, printed as checks.lock_win) at each rising reference edge with lock
//                high, the ring's mean frequency over the lock window (the LOCK_WIN = 16 reference
//                periods that end there, LOCKCFG's reset value: the periods the lock flag is counted
//                over) within 0.1 % of the profile's mean frequency over the same periods, N f_ref /
//                (1 + delta) a period (delta the logic's delta word dm 2^-24 as it was two periods
//                before; 0 in integer mode);
//   ssc_helper   no helper pulse (fll_up or fll_dn rising) in SSC lock (lock and ssc_on high) more than
//                HELPER_QUIET_NS = 2 us after the last event of the list above (a gap or a phase jump
//                moves the reference beyond the dead zone: the helper's answer is the integer mode's);
//   ssc_entry    ssc_on rises only with lock high and the profile at zero spread (the logic's slope count
//                m at 0), and stays high at most SSC_NOLOCK = 4 rising reference edges with lock low;
//                the delta word never beyond the profile's 0.5 % (plus 0.05 %);
//   band_frozen  no band or dlsb change while the reference is missing;
//   no_search    no search step (vt_lo or vt_hi rising, or a band change) after the exit of a standby
//                taken once a lock had risen since the last power-on or restart (one taken before
//                the first lock leads back to the full start, the search included: docs/logic.md), or
//                after the reference's return from a gap that began with the band known (DIVREL,
//                FLL, SS, LOCKED, ERR, STBY), until the next restart (pgood, recal, nsel, override);
//   afc_err      afc_err rises only for a target outside the tuning table (no row's [VL, VH] window,
//                dlsb 0 or 1, holds N f_ref);
//   search_band  the band that the helper or the sub-sampling loop starts from (fll_en or ss_en
//                rising, no restart pending) holds N f_ref within its [VL, VH] window, 1.5 % either
//                side (the search's own undecided windows, -1.6 .. +1.4 % at VH; the directed bench's
//                tolerance), or is the override code while the override is in use;
//   standby      stby_req held over four rising reference edges: then lock, gate_en, ss_en, fll_en
//                low (20 ns after the fourth edge), and lock and gate_en stay low while it is held;
//   restart      a restart request (a CTRL write with recal, a new nsel or an override) reaches the
//                sequencer's CLOSE or SEARCH state (or DIVREL from RING, with the override): no lock
//                rises more than two periods after the write before it does, and none is left at the
//                end;
//   end          the time bound END_NS = 12 us after the last event (a restart that the events left
//                pending is taken first, and the end's flag is the one of the start it leads to): the longest path back to lock
//                is a restart (pgood glitch, recal, new nsel), the cold start, which the logic bench
//                measures at 4.9 to 5.4 us at tt and the specification bounds at 5 us; 12 us is that
//                time twice over and the search's longest races (about 2 us more than its usual
//                1.2 to 2.2 us). Inside the table: lock by then, held for 50 periods; more than 3 %
//                outside it (beyond the search's undecided windows, -2.4 .. +2.0 % at VL): afc_err by
//                then, held, and no lock; in between: either, held. With the override in use, the
//                band outputs equal the override code;
//   the other checks of model/checks.sv (lock_afc, band_hold, lock_freq at 1 %, gate_ring, fll_after_fb,
//   lor: given a loss of reference only for gaps of five periods or more that begin while locked,
//   as logic_tb gives it) and the model's own assertions.
//   gate_runt, gate_cut (model/checks.sv) judge every pulse at the model's clk_out (the output gate
//   with its retiming latch): none narrower than 45 % of a ring period, none cut short.
// Prints one line an event (`event K at T ns in CLASS (state S): WHAT`), the failures, the spread-spectrum
// mode's coverage (`ssc: ssc_on rose R times, high over P reference periods`), and last
// `sweep_case seed=S n=N target_mhz=F events=E failures=K` (K: the case's failed checks, of the model
// and of checks.sv). Ends through $finish.
module sweep_tb;
  localparam real END_NS = 12000.0;     // the end's time bound after the last event (head)
  localparam real BAND_TOL = 0.015;     // search_band: 1.5 %
  localparam real OUT_MARGIN = 0.03;    // afc_err required beyond 3 % outside the table
  localparam real HELPER_QUIET_NS = 2000.0;   // ssc_helper: helper pulses judged this long after an event
  localparam int  SSC_NOLOCK = 4;       // ssc_entry: rising reference edges with ssc_on high and lock low, at most
  localparam real SSC_DELTA_MAX = 0.0055;     // ssc_entry: the delta word at most the profile's 0.5 % + 0.05 %

  reg ref_in = 0, pgood = 0, stby_req = 0, reg_cs = 0, reg_we = 0;
  reg [1:0] reg_addr = 0;
  reg [7:0] reg_wdata = 0;
  wire [7:0] reg_rdata;
  wire [4:0] band;
  wire dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en, ring_en, bias_en, div_rstb, gate_en, pw1, pw0;
  wire lock, lor, afc_err, ref_o, fb, fll_up, fll_dn;
  wire [11:0] dcode;    // the spread-spectrum mode's ports between the logic and the model
  wire dtc_en, swal, cmp;
  integer mfail, cfail;
  integer fails = 0;
  real period = 0.0, t_missing = 0.0;
  reg  ref_gap = 0;      // rising reference edges are being left out now
  reg  chk_lost = 0;     // the loss of reference given to checks.sv (head)
  reg  ovr = 0;          // the bench's copy of the override: BAND written for it, until cleared
  wire clk_out;    // the model's output gate (clkgate with its retiming latch, outbuf)

  coreclk_model m (.ref_in(ref_in), .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]),
    .band0(band[0]), .dlsb(dlsb), .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi),
    .fll_en(fll_en), .ss_en(ss_en), .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb),
    .gate_en(gate_en), .pw1(pw1), .pw0(pw0), .ref_o(ref_o), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn),
    .clk_out(clk_out), .dcode(dcode), .dtc_en(dtc_en), .swal(swal), .cmp(cmp), .failures(mfail));

  pll_ctrl dut (.\ref (ref_o), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn), .pgood(pgood), .stby_req(stby_req),
    .reg_cs(reg_cs), .reg_we(reg_we), .reg_addr1(reg_addr[1]), .reg_addr0(reg_addr[0]),
    .reg_wdata7(reg_wdata[7]), .reg_wdata6(reg_wdata[6]), .reg_wdata5(reg_wdata[5]), .reg_wdata4(reg_wdata[4]),
    .reg_wdata3(reg_wdata[3]), .reg_wdata2(reg_wdata[2]), .reg_wdata1(reg_wdata[1]), .reg_wdata0(reg_wdata[0]),
    .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]), .band0(band[0]), .dlsb(dlsb),
    .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi), .fll_en(fll_en), .ss_en(ss_en),
    .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb), .gate_en(gate_en), .pw1(pw1), .pw0(pw0),
    .reg_rdata7(reg_rdata[7]), .reg_rdata6(reg_rdata[6]), .reg_rdata5(reg_rdata[5]), .reg_rdata4(reg_rdata[4]),
    .reg_rdata3(reg_rdata[3]), .reg_rdata2(reg_rdata[2]), .reg_rdata1(reg_rdata[1]), .reg_rdata0(reg_rdata[0]),
    .lock(lock), .lor(lor), .afc_err(afc_err),
    .cmp(cmp), .dcode11(dcode[11]), .dcode10(dcode[10]), .dcode9(dcode[9]), .dcode8(dcode[8]), .dcode7(dcode[7]),
    .dcode6(dcode[6]), .dcode5(dcode[5]), .dcode4(dcode[4]), .dcode3(dcode[3]), .dcode2(dcode[2]), .dcode1(dcode[1]),
    .dcode0(dcode[0]), .dtc_en(dtc_en), .swal(swal));

  integer chk_false;
  checks chk (.pgood(pgood), .ref_clk(ref_o), .fb(fb), .lock(lock), .lor(lor), .afc_err(afc_err), .vt_lo(vt_lo), .vt_hi(vt_hi),
    .gate_en(gate_en), .ring_en(ring_en), .fll_en(fll_en), .div_rstb(div_rstb), .clk_out(clk_out), .band(band), .dlsb(dlsb),
    .ndiv({ndiv1, ndiv0}), .ovr(ovr), .ref_lost(chk_lost), .t_missing(t_missing), .t_ref(period),
    .phase0(m.phase0), .t0(m.t0), .freq(m.freq), .delta(((^dut.u_ssc.dm) === 1'bx) ? 0.0 : dut.u_ssc.dm / 16777216.0), .failures(cfail),
    .false_locks(chk_false));

  // ---- the case's random draws: $random on rs, seeded from +seed; the spread-spectrum requests' on rs2 ----
  integer seed, rs, rs2;
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rs = seed * 7919 + 12345;
    rs2 = seed * 104729 + 777;
  end
  function automatic real urand();                         // [0, 1)
    return ($unsigned($random(rs)) % 1000000) / 1.0e6;
  endfunction
  function automatic real urand2();                        // [0, 1), the spread-spectrum requests' draws
    return ($unsigned($random(rs2)) % 1000000) / 1.0e6;
  endfunction
  function automatic integer irand(input integer lo, input integer hi);   // lo .. hi
    return lo + ($unsigned($random(rs)) % (hi - lo + 1));
  endfunction

  // ---- the reference: 50 % duty at `period`; gap_left rising edges left out, jump_ns added once ----
  integer gap_left = 0;
  reg     gap_chk = 0;         // the gap being made is given to checks.sv
  real    jump_ns = 0.0;
  integer gap_state = 0;       // the sequencer's state at the first missing edge
  initial begin : refgen
    wait (m.ready && period > 0.0);
    #10;
    forever begin
      if (gap_left > 0) begin
        if (!ref_gap) begin
          t_missing = $realtime * 1e-9;
          gap_state = dut.state;
          ref_gap = 1;
          chk_lost = gap_chk;
        end
        gap_left = gap_left - 1;
      end else begin
        ref_in = 1;
        ref_gap = 0;
        chk_lost = 0;
      end
      #(period * 0.5e9);
      ref_in = 0;
      #(period * 0.5e9 + jump_ns);
      jump_ns = 0.0;
    end
  end

  // ---- the tuning table ----
  real f_lo_tab, f_hi_tab;     // the table's lowest (at VL) and highest (at VH) frequency
  function automatic bit holds(input integer c, input integer dl, input real f, input real tol);
    return m.u_ring.f_of(c, dl, m.vl_f) * (1.0 - tol) <= f && f <= m.u_ring.f_of(c, dl, m.vh_f) * (1.0 + tol);
  endfunction
  function automatic bit in_table(input real f);
    integer c, dl;
    for (c = 0; c < 32; c++)
      for (dl = 0; dl < 2; dl++)
        if (holds(c, dl, f, 0.0)) return 1;
    return 0;
  endfunction
  function automatic bit far_outside(input real f);
    return f < f_lo_tab * (1.0 - OUT_MARGIN) || f > f_hi_tab * (1.0 + OUT_MARGIN);
  endfunction
  // N f_ref as the logic's divider is set now
  function automatic real target_now();
    return ((^{ndiv1, ndiv0}) === 1'bx) ? 0.0 : 2.0 * (5 + {ndiv1, ndiv0}) / period;
  endfunction

  // ---- failures ----
  integer n_kind [0:15];
  initial for (int k = 0; k < 16; k++) n_kind[k] = 0;
  task automatic fail(input integer kind, input string name, input string what);
    fails = fails + 1;
    if (n_kind[kind] < 3) $display("  FAIL at %0.1f ns: %s: %s", $realtime, name, what);
    n_kind[kind] = n_kind[kind] + 1;
  endtask
  localparam int K_FROZEN = 1, K_NOSEARCH = 2, K_AFC = 3, K_BAND = 4, K_STBY = 5,
                 K_RESTART = 6, K_END = 7, K_SSCH = 8, K_SSCE = 9;

  // ---- the sequencer's state, for the events' aim and the checks' context ----
  // classes: 0 before the search (OFF, BIAS, RING), 1 search, 2 pull-in (DIVREL, FLL, SS), 3 locked,
  // 4 other (ERR, LOR, STBY, CLOSE)
  function automatic integer cls_of(input [3:0] s);
    case (s)
      4'd0, 4'd1, 4'd2: return 0;
      4'd3: return 1;
      4'd4, 4'd5, 4'd6: return 2;
      4'd7: return 3;
      default: return 4;
    endcase
  endfunction
  function automatic string state_name(input [3:0] s);
    case (s)
      4'd0, 4'd1, 4'd2: return "before-search";
      4'd3: return "search";
      4'd4, 4'd5, 4'd6: return "pull-in";
      4'd7: return "locked";
      4'd8: return "error";
      4'd9: return "lor";
      4'd10: return "standby";
      4'd11: return "close";
      default: return "unknown";
    endcase
  endfunction

  // ---- the lock flag's frequency over the lock window: model/checks.sv's lock_win (its head), on the
  // logic's delta word (dm 2^-24) as the checks are connected above; here the delta word's own bound ----
  always @(posedge ref_o) begin : deltawatch
    real d;
    d = ((^dut.u_ssc.dm) === 1'bx) ? 0.0 : dut.u_ssc.dm / 16777216.0;
    if (d > SSC_DELTA_MAX)
      fail(K_SSCE, "ssc_entry", $sformatf("the delta word at %0.4f %%, beyond the profile's 0.5 %%", d * 100.0));
  end

  // ---- bench state: restarts pending, no search expected ----
  reg  restart_pending = 0;
  real t_restart = 0.0;
  reg  nosearch = 0;
  string nosearch_why = "";
  reg [3:0] st_prev = 0;
  // a lock has risen since the last power-on or restart request, and whether it had when the
  // running standby was taken: only a standby taken after a lock keeps the band and skips the search
  // (a standby taken before the first lock leads back to the full start, the search included)
  reg  locked_since = 0, stby_after_lock = 0;
  always @(posedge lock) locked_since = 1;
  always @(dut.state) begin : statewatch
    if (dut.state == 4'd10 && st_prev != 4'd10) begin
      stby_after_lock = locked_since;
      // a standby taken before the first lock leads back to the full start: a search may follow
      if (!locked_since) nosearch = 0;
    end
    if (restart_pending && (dut.state == 4'd11 || dut.state == 4'd3 || (st_prev == 4'd2 && dut.state == 4'd4)))
      restart_pending = 0;
    if (st_prev == 4'd10 && dut.state != 4'd10 && !restart_pending && pgood === 1'b1 && stby_after_lock) begin
      nosearch = 1;
      nosearch_why = $sformatf("the standby exit at %0.1f ns", $realtime);
    end
    st_prev = dut.state;
  end
  always @(negedge ref_gap) begin
    // (a gap in a standby taken before the first lock: its exit leads back to the full start)
    if (pgood === 1'b1 && !restart_pending &&
        (gap_state == 4 || gap_state == 5 || gap_state == 6 || gap_state == 7 || gap_state == 8 ||
         (gap_state == 10 && stby_after_lock))) begin
      nosearch = 1;
      nosearch_why = $sformatf("the reference's return at %0.1f ns (gap begun in %s)", $realtime, state_name(gap_state));
    end
  end
  always @(negedge pgood) begin restart_pending = 0; nosearch = 0; locked_since = 0; end

  task automatic restart_request();
    restart_pending = 1;
    t_restart = $realtime;
    nosearch = 0;
    locked_since = 0;
  endtask

  // ---- checks band_frozen and no_search ----
  always @(band or dlsb) begin
    #0.001;
    if (pgood === 1'b1 && ref_gap)
      fail(K_FROZEN, "band_frozen", $sformatf("band %0d dlsb %b while the reference is missing", band, dlsb));
    if (pgood === 1'b1 && nosearch && !ovr)
      fail(K_NOSEARCH, "no_search", $sformatf("band changed to %0d dlsb %b after %s", band, dlsb, nosearch_why));
  end
  always @(posedge vt_lo or posedge vt_hi)
    if (pgood === 1'b1 && nosearch)
      fail(K_NOSEARCH, "no_search", $sformatf("a search step (vt_lo %b vt_hi %b) after %s", vt_lo, vt_hi, nosearch_why));

  // ---- check afc_err ----
  always @(posedge afc_err) begin
    #0.001;
    if (pgood === 1'b1 && in_table(target_now()))
      fail(K_AFC, "afc_err", $sformatf("afc_err for N f_ref = %0.3f MHz, inside the table (%0.3f .. %0.3f MHz)",
           target_now() / 1e6, f_lo_tab / 1e6, f_hi_tab / 1e6));
  end

  // ---- check search_band ----
  integer ovr_code = 0, ovr_dl = 0;
  task automatic judge_start(input string what);
    real ft;
    ft = target_now();
    if (pgood !== 1'b1 || restart_pending) return;
    if (ovr) begin
      if (band !== ovr_code || dlsb !== ovr_dl)
        fail(K_BAND, "search_band", $sformatf("%s from band %0d dlsb %b with the override %0d dlsb %0d in use", what, band, dlsb, ovr_code, ovr_dl));
    end else if (in_table(ft) && !holds(band, dlsb, ft, BAND_TOL))
      fail(K_BAND, "search_band", $sformatf("%s from band %0d dlsb %b: its window %0.2f .. %0.2f MHz does not hold N f_ref = %0.2f MHz",
           what, band, dlsb, m.u_ring.f_of(band, dlsb, m.vl_f) / 1e6, m.u_ring.f_of(band, dlsb, m.vh_f) / 1e6, ft / 1e6));
  endtask
  always @(posedge fll_en) begin #0.001; judge_start("the helper starts"); end
  always @(posedge ss_en) begin #0.001; judge_start("the sub-sampling loop starts"); end

  // ---- check standby ----
  reg stby_due = 0;            // stby_req has been held over four rising reference edges
  integer stby_gen = 0;
  always @(posedge stby_req) begin : stbywatch
    integer g, k;
    stby_gen = stby_gen + 1; g = stby_gen;
    for (k = 0; k < 4; k++) @(posedge ref_o);
    #20;
    if (stby_req === 1'b1 && g == stby_gen && pgood === 1'b1) begin
      stby_due = 1;
      if (!(lock === 1'b0 && gate_en === 1'b0 && ss_en === 1'b0 && fll_en === 1'b0))
        fail(K_STBY, "standby", $sformatf("lock %b gate_en %b ss_en %b fll_en %b four reference periods into a standby request (state %0d)",
             lock, gate_en, ss_en, fll_en, dut.state));
    end
  end
  always @(negedge stby_req) begin stby_due = 0; stby_gen = stby_gen + 1; end
  always @(posedge lock or posedge gate_en) begin
    #0.001;
    if (stby_due && stby_req === 1'b1 && pgood === 1'b1)
      fail(K_STBY, "standby", $sformatf("lock %b gate_en %b while a standby request is held (state %0d)", lock, gate_en, dut.state));
  end

  // ---- check restart ----
  always @(posedge lock) begin
    #0.001;
    if (restart_pending && $realtime - t_restart > 2.0 * period * 1e9)
      fail(K_RESTART, "restart", $sformatf("lock rose with the restart requested at %0.1f ns not taken", t_restart));
  end

  // ---- register port ----
  integer n_now = 16;          // the bench's N (the last nsel written)
  integer n_now_target = 16;   // the case's N (written at power-on and by the nsel events)
  reg reg_busy = 0;            // a write in progress (the spread-spectrum requests write beside the events)
  task automatic reg_write(input [1:0] addr, input [7:0] data);
    while (reg_busy) @(negedge ref_o);
    reg_busy = 1;
    @(negedge ref_o);
    reg_cs = 1; reg_we = 1; reg_addr = addr; reg_wdata = data;
    @(negedge ref_o);
    reg_cs = 0; reg_we = 0; reg_wdata = 0;
    reg_busy = 0;
  endtask
  reg ssc_want = 0;            // the bench's CTRL[7], carried by every CTRL write
  reg bovr_reg = 0;            // CTRL band_ovr as last written
  // CTRL: nsel, band_ovr [4], recal [5], ssc_en [7]; pw follows nsel (pw_keep 0)
  task automatic write_ctrl(input integer n, input bit bovr, input bit recal);
    reg [7:0] d;
    d = {ssc_want, 1'b0, recal, bovr, 2'b00, 2'(n / 2 - 5)};
    if (recal || n != n_now || bovr) restart_request();
    n_now = n;
    bovr_reg = bovr;
    reg_write(2'd0, d);
  endtask

  // ---- events ----
  integer n_events = 0;
  real    t_last_event = 0.0;
  real    t_disturb = -1e9;    // the last event other than a spread-spectrum request (ssc_helper)
  task automatic note_ssc(input string what);
    n_events = n_events + 1;
    $display("event %0d at %0.1f ns in %s (state %0d): %s", n_events, $realtime, state_name(dut.state), dut.state, what);
  endtask
  task automatic note(input string what);
    t_disturb = $realtime;
    note_ssc(what);
  endtask

  // ---- the spread-spectrum mode's requests and checks ----
  reg ssc_events_on = 0;       // the requests run while the events do
  task automatic ssc_requests();
    real dly;
    while (ssc_events_on) begin
      dly = 1000.0 + urand2() * 11000.0;
      #(dly);
      if (ssc_events_on && pgood === 1'b1) begin
        ssc_want = !ssc_want;
        note_ssc(ssc_want ? "ssc_en set" : "ssc_en cleared");
        reg_write(2'd0, {ssc_want, 1'b0, 1'b0, bovr_reg, 2'b00, 2'(n_now / 2 - 5)});
      end
    end
  endtask
  // ssc_helper: no helper pulse in SSC lock away from the events
  always @(posedge fll_up or posedge fll_dn) begin
    #0.001;
    if (pgood === 1'b1 && lock === 1'b1 && dut.ssc_on === 1'b1 && $realtime - t_disturb > HELPER_QUIET_NS)
      fail(K_SSCH, "ssc_helper", $sformatf("a helper pulse (fll_up %b fll_dn %b) in SSC lock, %0.1f ns after the last event", fll_up,
           fll_dn, $realtime - t_disturb));
  end
  // ssc_entry: ssc_on rises only in lock at zero spread, and falls within SSC_NOLOCK edges of lock's fall
  always @(posedge dut.ssc_on) begin
    #0.001;
    if (pgood === 1'b1 && !(lock === 1'b1 && dut.u_ssc.m == 0))
      fail(K_SSCE, "ssc_entry", $sformatf("ssc_on rose with lock %b and the slope count at %0d", lock, dut.u_ssc.m));
  end
  integer ssc_nolock = 0, ssc_rises = 0, ssc_periods = 0;   // the mode's coverage: its entries, its periods
  always @(posedge dut.ssc_on) ssc_rises = ssc_rises + 1;
  always @(posedge ref_o) begin
    #0.01;
    if (dut.ssc_on === 1'b1) ssc_periods = ssc_periods + 1;
    if (pgood === 1'b1 && dut.ssc_on === 1'b1 && lock !== 1'b1) begin
      ssc_nolock = ssc_nolock + 1;
      if (ssc_nolock == SSC_NOLOCK + 1)
        fail(K_SSCE, "ssc_entry", $sformatf("ssc_on high over %0d rising reference edges with lock low (state %0d)", SSC_NOLOCK + 1, dut.state));
    end else ssc_nolock = 0;
  end

  task automatic power_on();
    pgood = 0;
    ovr = 0;
    bovr_reg = 0;
    #(5 * period * 1e9);
    pgood = 1;
    repeat (3) @(posedge ref_o);   // the logic leaves reset two reference periods after pgood
    n_now = 16;                    // nsel's reset value
    write_ctrl(n_now_target, 1'b0, 1'b0);
  endtask

  task automatic ev_pgood();
    real w;
    w = 0.5 + urand() * (2.0 * period * 1e9 - 0.5);
    note($sformatf("pgood glitch, low %0.1f ns", w));
    pgood = 0;
    ovr = 0;
    bovr_reg = 0;
    #(w);
    pgood = 1;
    repeat (3) @(posedge ref_o);
    n_now = 16;
    write_ctrl(n_now_target, 1'b0, 1'b0);
  endtask

  task automatic stby_hold(input real len);
    stby_req = 1;
    #(len);
    stby_req = 0;
  endtask
  task automatic ev_stby();
    real len, u;
    integer kind;
    kind = irand(0, 19);
    u = urand();
    if (kind < 6)       len = 1.0 + u * 59.0;            // under the synchroniser's two periods
    else if (kind < 17) len = 100.0 + u * 5400.0;        // under KEPT_MAX (60 us)
    else                len = 6200.0 + u * 1800.0;       // under KEPT_MAX too (the draws as they were)
    note($sformatf("standby request, %0.1f ns", len));
    fork stby_hold(len); join_none
  endtask

  task automatic ev_gap();
    integer k;
    k = irand(1, 10);
    note($sformatf("reference gap, %0d periods", k));
    gap_chk = (lock === 1'b1) && (k >= 5);
    gap_left = k;
    wait (gap_left == 0);
    wait (!ref_gap);
  endtask

  task automatic ev_jump();
    real j;
    j = -0.45 + urand() * 0.95;
    note($sformatf("reference phase jump, %+0.3f of a period", j));
    jump_ns = j * period * 1e9;
  endtask

  task automatic ev_write(input bit edge_case);
    integer kind, k, n2, c, dl, pick, holders;
    kind = irand(0, 19);
    if (kind < 6) begin
      // a new nsel, drawn from the other three
      k = irand(0, 2);
      n2 = 10 + 2 * k;
      if (n2 >= n_now_target) n2 = n2 + 2;
      note($sformatf("write CTRL nsel: N = %0d (was %0d)", n2, n_now_target));
      n_now_target = n2;
      ovr = 0;
      write_ctrl(n2, 1'b0, 1'b0);
    end else if (kind < 12 || (kind < 17 && !in_table(n_now_target / period))) begin
      note("write CTRL recal");
      ovr = 0;
      write_ctrl(n_now_target, 1'b0, 1'b1);
    end else if (kind < 17) begin
      // an override code whose window holds the target
      holders = 0;
      for (c = 0; c < 32; c++) for (dl = 0; dl < 2; dl++) if (holds(c, dl, n_now_target / period, 0.0)) holders++;
      pick = irand(0, holders - 1);
      for (c = 0; c < 32; c++) for (dl = 0; dl < 2; dl++)
        if (holds(c, dl, n_now_target / period, 0.0)) begin
          if (pick == 0) begin ovr_code = c; ovr_dl = dl; end
          pick--;
        end
      note($sformatf("write BAND %0d dlsb %0d, then CTRL band_ovr with recal", ovr_code, ovr_dl));
      restart_request();
      ovr = 1;
      reg_write(2'd1, {2'b00, 1'(ovr_dl), 5'(ovr_code)});
      write_ctrl(n_now_target, 1'b1, 1'b1);
    end else begin
      note("write CTRL recal, band_ovr cleared");
      ovr = 0;
      write_ctrl(n_now_target, 1'b0, 1'b1);
    end
  endtask

  // wait until the sequencer is in class cls (at most ns), then a random part of `dwell` ns
  task automatic aim(input integer cls, input real ns, input real dwell);
    real t0w;
    t0w = $realtime;
    while ($realtime - t0w < ns && cls_of(dut.state) != cls) #5;
    #(urand() * dwell);
  endtask

  initial begin : main
    integer k, ne, kind, c, cls, dl;
    bit edge_case, top, locked_end, err_end, held;
    real f, w, t0w, target;
    string want, what;
    wait (m.ready);
    #1;
    // the table's range
    f_lo_tab = 1e30; f_hi_tab = 0.0;
    for (c = 0; c < 32; c++)
      for (dl = 0; dl < 2; dl++) begin
        f = m.u_ring.f_of(c, dl, m.vl_f); if (f < f_lo_tab) f_lo_tab = f;
        f = m.u_ring.f_of(c, dl, m.vh_f); if (f > f_hi_tab) f_hi_tab = f;
      end
    // the target
    edge_case = (irand(0, 4) == 0);
    if (edge_case) begin
      top = irand(0, 1);
      n_now_target = top ? 16 : 10;
      target = (top ? f_hi_tab : f_lo_tab) * (1.0 + (urand() * 0.1 - 0.05));
      period = n_now_target / target;
      $display("case: seed %0d, edge of the table's %s, N = %0d, f_ref %0.4f MHz, N f_ref %0.3f MHz (table %0.3f .. %0.3f MHz)",
               seed, top ? "top" : "bottom", n_now_target, 1e-6 / period, target / 1e6, f_lo_tab / 1e6, f_hi_tab / 1e6);
    end else begin
      n_now_target = 10 + 2 * irand(0, 3);
      period = 1.0 / m.f_ref;
      $display("case: seed %0d, N = %0d, f_ref %0.4f MHz", seed, n_now_target, 1e-6 / period);
    end
    ssc_want = (urand2() < 0.5);
    power_on();
    ssc_events_on = 1;
    fork ssc_requests(); join_none
    ne = irand(3, 5);
    for (k = 0; k < ne; k++) begin
      // the time: aimed at a state that can still come, or a random delay
      cls = cls_of(dut.state);
      if (irand(0, 3) != 0 && cls <= 3) begin
        cls = irand(cls, 3);
        case (cls)
          0: aim(0, 0.0, 800.0);
          1: aim(1, 8000.0, 1500.0);
          2: aim(2, 8000.0, 1000.0);
          default: aim(3, 8000.0, 1500.0);
        endcase
      end else #(urand() * 1000.0);
      kind = irand(0, 99);
      if (kind < 12) ev_pgood();
      else if (kind < 34 && stby_req !== 1'b1) ev_stby();
      else if (kind < 64) ev_write(edge_case);
      else if (kind < 82) ev_gap();
      else ev_jump();
    end
    // the end: the last event is over once stby_req is low and ten reference periods have passed
    // (a request the synchroniser saw is entered within four); no more spread-spectrum requests
    ssc_events_on = 0;
    wait (stby_req === 1'b0 && reg_busy === 1'b0);
    #(10.0 * period * 1e9);
    t_last_event = $realtime;
    target = n_now_target / period;
    if (in_table(target)) want = "lock";
    else if (far_outside(target)) want = "afc_err";
    else want = "lock or afc_err";
    t0w = $realtime;
    // a restart that the last events left pending (a recal written in standby, say) is carried out
    // first: the flags of the end are those of the start it leads to, not the flag the logic had before
    // it (an afc_err of the old search, which the new search clears when it starts: CLOSE_WAIT = 2
    // periods after the restart is taken, so four periods are waited after it)
    if (restart_pending) begin
      while ($realtime - t0w < END_NS && restart_pending) #5;
      #(4.0 * period * 1e9);
    end
    while ($realtime - t0w < END_NS && !(lock === 1'b1 || afc_err === 1'b1)) #5;
    w = $realtime - t0w;
    locked_end = (lock === 1'b1);
    err_end = (afc_err === 1'b1);
    if (!locked_end && !err_end)
      fail(K_END, "end", $sformatf("neither lock nor afc_err %0.1f us after the last event (state %0d, %s, expected %s, N f_ref %0.3f MHz)",
           END_NS / 1000.0, dut.state, state_name(dut.state), want, target / 1e6));
    else begin
      if (want == "lock" && !locked_end)
        fail(K_END, "end", $sformatf("afc_err, no lock, for N f_ref %0.3f MHz inside the table", target / 1e6));
      if (want == "afc_err" && !err_end)
        fail(K_END, "end", $sformatf("lock, no afc_err, for N f_ref %0.3f MHz more than 3 %% outside the table", target / 1e6));
      held = 1;
      for (k = 0; k < 50; k++) begin
        @(posedge ref_o);
        if (locked_end && lock !== 1'b1) held = 0;
        if (err_end && (afc_err !== 1'b1 || lock !== 1'b0)) held = 0;
      end
      if (!held) begin
        what = locked_end ? "lock" : "afc_err (lock low)";
        fail(K_END, "end", $sformatf("%s not held for 50 periods (state %0d)", what, dut.state));
      end
      if (ovr && (band !== ovr_code || dlsb !== ovr_dl))
        fail(K_END, "end", $sformatf("band %0d dlsb %b with the override %0d dlsb %0d in use", band, dlsb, ovr_code, ovr_dl));
    end
    if (restart_pending)
      fail(K_RESTART, "restart", $sformatf("the restart requested at %0.1f ns was never taken", t_restart));
    what = locked_end ? "lock" : (err_end ? "afc_err" : "neither");
    $display("end: %s %0.1f ns after the last event (expected %s), band %0d dlsb %b, N = %0d",
             what, w, want, band, dlsb, n_now_target);
    $display("ssc: ssc_on rose %0d times, high over %0d reference periods", ssc_rises, ssc_periods);
    $display("model assertion failures %0d, checks failures %0d, case failures %0d", mfail, cfail, fails);
    $display("sweep_case seed=%0d n=%0d target_mhz=%0.3f events=%0d failures=%0d", seed, n_now_target,
             target / 1e6, n_events, fails + mfail + cfail);
    $finish;
  end
endmodule
