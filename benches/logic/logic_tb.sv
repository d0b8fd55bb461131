`timescale 1ns/1ps
// logic_tb: the self-checking bench of the logic pll_ctrl, its loops closed around the real-number
// model of the analog blocks (model/coreclk_model.sv) at a committed parameter set (+params= and
// +tuning=, given by benches/logic.py), with the model's invariant checks (model/checks.sv).
//
// Cases, one after another in one run (pgood falls between them; seed +seed=N, default 1):
//   cold_N      N = 10, 12, 14, 16: pgood, nsel written in the first reference periods. When some band's
//               window [VL, VH] of the tuning table holds N f_ref: lock within the specification's
//               5 us of pgood, at N f_ref (checks), afc_err low, STATUS lock 1 / afc_err 0 / busy 0,
//               BAND read-back equal to the band and dlsb outputs, CTRL read-back nsel, and the gate
//               open: 10 N (+-1) clk_out pulses in ten reference periods. When none holds it:
//               afc_err high and no lock.
//   standby     locked at N = 16, stby_req: within 4 reference periods the gate and both loops are off
//               and lock low, and no clk_out pulse in the 2 us after; the band code kept through standby; on exit no search step (vt_lo,
//               vt_hi, band unchanged) and lock within the specification's 1.5 us, held for 100 periods.
//   lor         locked at N = 16, the reference stops: lock low and lor high within 4 periods of the
//               first missing edge (checks), band code frozen; after its return, relock with no search
//               within 5 us, held for 100 periods, and lor low.
//   override    locked at N = 16: BAND = (the found code + 1, or 30 for 31; dlsb 0), then CTRL band_ovr = 1
//               with recal (the logic takes the override at a restart): the band outputs and BAND
//               read-back follow within 20 reference periods and hold for 40, with no search; then
//               CTRL recal with band_ovr = 0: a new search (vt_lo seen) and lock again.
//   lockcfg     LOCKCFG written and read back.
//   oor_low, oor_high   the reference scaled so that 16 f_ref is 20 % below the lowest and 20 % above
//               the highest frequency of the tuning table: afc_err rises within 20 us and stays high,
//               lock never rises (over the search and 5 us after afc_err).
//   edge_low    N = 10, 10 f_ref 0.13 % below the tuning table's lowest frequency (inside the search's
//               undecided window at VL, so the search ends with a band, not afc_err, and the helper cannot
//               reach the target from it; the reference at 37 MHz): afc_err within 30 us (the pull-in's
//               bound, 250 reference periods, 6.7 us at that reference) and no lock.
//   stale_err   after oor_high, the reference back at 50 MHz and a recal: the new search runs and locks
//               (an afc_err left from the last search is not read as the new search's).
// Cases of sequences outside the start-up, each of a class of fault that an earlier logic had (each
// failed on it): the sequencer's state and the search's busy flag are read inside the logic.
//   recal_at_stby  recal written 0 to 3 reference periods after stby_req (around the edge where
//               standby is taken): after the exit a search runs (the request kept), then lock.
//   new_n_in_lock  a new N written while locked: the divider's ndiv pins change only with lock low.
//   search_abort   a recal 4 to 40 periods into a band search: the old search stops within two periods
//               of the sequencer leaving the search state (busy, its vt_lo and vt_hi low).
//   top_in_range  16 f_ref 1 % below the tuning table's highest frequency: lock, no afc_err.
//   one_gap     locked at N = 16, one reference edge missing: lock low within two reference edges of it
//               (the helper's pump moved the ring by about 1 % before its stuck-dn guard stopped it),
//               then lock again at N f_ref (checks: lock_freq), held for 100 periods.
//   stby_kick   locked at N = 16, a short standby (the helper stands aside on its exit) in which the bench
//               moves vctrl, and C1's node with it, to where the ring runs at the neighbouring harmonic,
//               (N + 1) f_ref, a shift far beyond standby's leak (a supply step, say): the sub-sampling loop
//               alone holds that harmonic, so the lock flag rises only once the watch of fb against ref
//               has brought the helper back: lock again only at N f_ref (checks: lock_freq), held for 100
//               periods.
//   lor_search  N = 16 from power-on; the reference stops for 10 periods in the band search, in a race
//               still undecided four periods after its release (its ring near the target, the race
//               that a gap's inflated count would decide): lock low and lor high within 4 periods of the
//               first missing edge (checks), the band code frozen; on the reference's return the search
//               starts again (vt_lo rises after the return), then lock at N f_ref (checks), held for 100
//               periods.
//   pgood_open  locked at N = 16 with the gate open, pgood falls 0.1 ns into a clk_out pulse: the logic
//               clears gate_en and ring_en on the same instant, and the ring runs on t_stop (stopdly's
//               fall) while the gate's retiming closes: no clk_out pulse cut or held by the ring's stop
//               (checks: gate_cut, gate_runt), clk_out low 100 ns later.
//   stby_search, stby_pullin   standby asked for during the band search (taken when it ends) or the
//               helper's pull-in, left 0.4 us after it is taken: lock again, only at N f_ref (checks: lock_freq),
//               held for 100 periods.
// Every clk_out pulse of the run is judged by checks (gate_runt, gate_cut); a run in which none was
// judged fails. Prints one line a case, the count of clk_out pulses judged, and `failures = N` last (N:
// failed checks of the cases, of the model and of checks). Exits through $finish; benches/logic.py reads the last line.
module logic_tb;
  reg ref_in = 0, pgood = 0, stby_req = 0, reg_cs = 0, reg_we = 0;
  reg [1:0] reg_addr = 0;
  reg [7:0] reg_wdata = 0;
  wire [7:0] reg_rdata;
  wire [4:0] band;
  wire dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en, ring_en, bias_en, div_rstb, gate_en, pw1, pw0;
  wire lock, lor, afc_err, ref_o, fb, fll_up, fll_dn, clk_out;
  integer mfail, cfail, fails;
  real period = 0.0, t_missing = 0.0, f_lo, f_hi;
  reg  ref_run = 0, ref_lost = 0, ovr = 0;
  reg  short_gap = 0;      // a gap of one reference edge (case one_gap): no loss of reference expected

  coreclk_model m (.ref_in(ref_in), .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]),
    .band0(band[0]), .dlsb(dlsb), .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi),
    .fll_en(fll_en), .ss_en(ss_en), .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb),
    .gate_en(gate_en), .pw1(pw1), .pw0(pw0), .ref_o(ref_o), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn),
    .clk_out(clk_out), .failures(mfail));

  pll_ctrl dut (.\ref (ref_o), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn), .pgood(pgood), .stby_req(stby_req),
    .reg_cs(reg_cs), .reg_we(reg_we), .reg_addr1(reg_addr[1]), .reg_addr0(reg_addr[0]),
    .reg_wdata7(reg_wdata[7]), .reg_wdata6(reg_wdata[6]), .reg_wdata5(reg_wdata[5]), .reg_wdata4(reg_wdata[4]),
    .reg_wdata3(reg_wdata[3]), .reg_wdata2(reg_wdata[2]), .reg_wdata1(reg_wdata[1]), .reg_wdata0(reg_wdata[0]),
    .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]), .band0(band[0]), .dlsb(dlsb),
    .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi), .fll_en(fll_en), .ss_en(ss_en),
    .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb), .gate_en(gate_en), .pw1(pw1), .pw0(pw0),
    .reg_rdata7(reg_rdata[7]), .reg_rdata6(reg_rdata[6]), .reg_rdata5(reg_rdata[5]), .reg_rdata4(reg_rdata[4]),
    .reg_rdata3(reg_rdata[3]), .reg_rdata2(reg_rdata[2]), .reg_rdata1(reg_rdata[1]), .reg_rdata0(reg_rdata[0]),
    .lock(lock), .lor(lor), .afc_err(afc_err));

  checks chk (.pgood(pgood), .ref_clk(ref_o), .fb(fb), .lock(lock), .lor(lor), .afc_err(afc_err), .vt_lo(vt_lo), .vt_hi(vt_hi),
    .gate_en(gate_en), .ring_en(ring_en), .fll_en(fll_en), .div_rstb(div_rstb), .clk_out(clk_out), .band(band), .dlsb(dlsb),
    .ndiv({ndiv1, ndiv0}), .ovr(ovr), .ref_lost(ref_lost & ~short_gap), .t_missing(t_missing), .t_ref(period),
    .phase0(m.phase0), .t0(m.t0), .freq(m.freq), .failures(cfail));

  // ---- the reference: 50 % duty at `period`; ref_run low stops it low, the first missing rising
  // edge noted in t_missing ----
  initial begin : refgen
    integer k;
    wait (m.ready && period > 0.0);
    #10;
    k = 0;
    forever begin
      if (k % 2 == 0) begin
        if (ref_run) begin ref_in = 1; ref_lost = 0; end
        else if (!ref_lost) begin ref_lost = 1; t_missing = $realtime * 1e-9; end
      end else ref_in = 0;
      k = k + 1;
      #(period * 0.5e9);
    end
  end

  // ---- helpers ----
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails = fails + 1;
      $display("  FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic reg_write(input [1:0] addr, input [7:0] data);
    @(negedge ref_o);
    reg_cs = 1; reg_we = 1; reg_addr = addr; reg_wdata = data;
    @(negedge ref_o);
    reg_cs = 0; reg_we = 0; reg_wdata = 0;
  endtask

  task automatic reg_read(input [1:0] addr, output [7:0] data);
    @(negedge ref_o);
    reg_cs = 1; reg_we = 0; reg_addr = addr;
    #1 data = reg_rdata;
    reg_cs = 0;
  endtask

  // wait up to `ns` for lock (1) or afc_err (2); returns the time waited (ns) or -1
  task automatic wait_flag(input integer which, input real ns, output real waited);
    real t0w;
    t0w = $realtime;
    waited = -1.0;
    while ($realtime - t0w < ns && waited < 0.0) begin
      #1;
      if ((which == 1 && lock === 1'b1) || (which == 2 && afc_err === 1'b1)) waited = $realtime - t0w;
    end
  endtask

  // a power-on: pgood low for 5 reference periods, then high; nsel written in the third period
  task automatic power_on(input integer n, output real t_pgood);
    pgood = 0;
    #(5 * period * 1e9);
    pgood = 1;
    t_pgood = $realtime;
    repeat (3) @(posedge ref_o);   // the logic leaves reset two reference periods after pgood
    reg_write(2'd0, 8'd4 | (n / 2 - 5));
  endtask

  // some band's window of the tuning table holds the target
  function automatic bit in_range(input real target);
    integer c;
    for (c = 0; c < 32; c++)
      if (m.u_ring.f_of(c, 0, m.vl_f) <= target && m.u_ring.f_of(c, 0, m.vh_f) >= target) return 1;
    return 0;
  endfunction

  // counts of search signs and code changes, for the cases that forbid them
  integer vt_rises = 0, code_moves = 0, lock_rises = 0, clk_pulses = 0;
  always @(posedge vt_lo or posedge vt_hi) vt_rises = vt_rises + 1;
  always @(posedge clk_out) clk_pulses = clk_pulses + 1;
  always @(band or dlsb) code_moves = code_moves + 1;
  always @(posedge lock) lock_rises = lock_rises + 1;

  // once lock has risen it holds for 100 reference periods (the checks judge its frequency)
  task automatic hold_lock(input string what);
    integer k;
    bit held;
    held = 1;
    for (k = 0; k < 100; k++) begin
      @(posedge ref_o);
      if (lock !== 1'b1) held = 0;
    end
    check(held, $sformatf("%s: lock fell within 100 reference periods of rising", what));
  endtask

  task automatic read_status(output [7:0] st);
    reg_read(2'd2, st);
  endtask

  // ---- the cases ----
  task automatic cold(input integer n, output bit locked);
    real t_p, w, target, t_lock;
    reg [7:0] st, bd, ct;
    integer f0, p0;
    f0 = fails;
    target = n * m.f_ref;
    power_on(n, t_p);
    locked = 0;
    if (in_range(target)) begin
      wait_flag(1, 20000.0, w);
      check(w >= 0.0, $sformatf("N = %0d: no lock within 20 us", n));
      t_lock = $realtime - t_p;    // at the lock edge (wait_flag returns on it, within 1 ns)
      if (w >= 0.0) begin
        locked = 1;
        check(t_lock <= 5000.0, $sformatf("N = %0d: cold start %0.1f ns, above 5 us", n, t_lock));
        #(20 * period * 1e9);
        check(lock === 1'b1 && afc_err === 1'b0, $sformatf("N = %0d: lock %b afc_err %b 20 periods after lock", n, lock, afc_err));
        read_status(st);
        check(st[0] === 1'b1 && st[2] === 1'b0 && st[3] === 1'b0, $sformatf("N = %0d: STATUS %b (lock, afc_err, busy)", n, st));
        reg_read(2'd1, bd);
        check(bd[4:0] === band && bd[5] === dlsb, $sformatf("N = %0d: BAND reads %b, outputs %b %b", n, bd, dlsb, band));
        reg_read(2'd0, ct);
        check(ct[1:0] === n / 2 - 5 && {ndiv1, ndiv0} === n / 2 - 5, $sformatf("N = %0d: CTRL reads %b, ndiv %b%b", n, ct, ndiv1, ndiv0));
        // the gate open in lock: N pulses at clk_out a reference period (10 N over ten, +-1 at the ends)
        @(posedge ref_o);
        p0 = clk_pulses;
        repeat (10) @(posedge ref_o);
        check(clk_pulses - p0 >= 10 * n - 1 && clk_pulses - p0 <= 10 * n + 1,
              $sformatf("N = %0d: %0d clk_out pulses in 10 reference periods of lock (gate %b)", n, clk_pulses - p0, gate_en));
      end
      $display("case cold_%0d: %s (lock %0.1f ns after pgood, band %0d dlsb %b)", n, fails == f0 ? "pass" : "FAIL",
               w >= 0.0 ? t_lock : -1.0, band, dlsb);
    end else begin
      wait_flag(2, 20000.0, w);
      check(w >= 0.0, $sformatf("N = %0d out of the table's range: no afc_err within 20 us", n));
      #(5000.0);
      check(afc_err === 1'b1 && lock_rises == 0, $sformatf("N = %0d out of range: afc_err %b, lock rises %0d", n, afc_err, lock_rises));
      $display("case cold_%0d: %s (%0.1f MHz outside every band's window: afc_err expected)", n,
               fails == f0 ? "pass" : "FAIL", target / 1e6);
    end
  endtask

  task automatic standby();
    real w;
    integer f0, moves, vts, p0;
    reg [4:0] b0;
    reg d0;
    f0 = fails;
    b0 = band; d0 = dlsb;
    stby_req = 1;
    #(4 * period * 1e9 + 20.0);
    check(gate_en === 1'b0 && ss_en === 1'b0 && fll_en === 1'b0 && lock === 1'b0,
          $sformatf("standby: gate %b ss %b fll %b lock %b four periods after stby_req", gate_en, ss_en, fll_en, lock));
    p0 = clk_pulses;
    #(2000.0);
    check(clk_pulses == p0, $sformatf("standby: %0d clk_out pulses with the gate closed", clk_pulses - p0));
    check(ring_en === 1'b0, "standby: the ring still enabled 2 us into standby");
    check(band === b0 && dlsb === d0, "standby: the band code changed in standby");
    moves = code_moves; vts = vt_rises;
    stby_req = 0;
    wait_flag(1, 5000.0, w);
    check(w >= 0.0 && w <= 1500.0, $sformatf("standby: relock %0.1f ns after the exit (limit 1500)", w));
    if (w >= 0.0) hold_lock("standby");
    check(vt_rises == vts && code_moves == moves, "standby: a search step after the exit");
    $display("case standby: %s (relock %0.1f ns)", fails == f0 ? "pass" : "FAIL", w);
  endtask

  task automatic lossref();
    real w;
    integer f0, moves, vts;
    f0 = fails;
    moves = code_moves; vts = vt_rises;
    @(negedge ref_o);
    ref_run = 0;
    #(4 * period * 1e9 + 20.0);
    check(lock === 1'b0 && lor === 1'b1, $sformatf("lor: lock %b lor %b four periods after the first missing edge", lock, lor));
    #(1000.0);
    check(code_moves == moves, "lor: the band code changed while the reference was missing");
    ref_run = 1;
    wait_flag(1, 5000.0, w);
    check(w >= 0.0, "lor: no relock within 5 us of the reference's return");
    if (w >= 0.0) hold_lock("lor");
    check(vt_rises == vts && code_moves == moves, "lor: a search step after the reference's return");
    check(lor === 1'b0, "lor: lor still high after the relock");
    $display("case lor: %s (relock %0.1f ns after the return)", fails == f0 ? "pass" : "FAIL", w);
  endtask

  task automatic override(input integer n);
    real w;
    integer f0, k, vts;
    reg [4:0] b0, want;
    reg [7:0] bd;
    bit held;
    f0 = fails;
    b0 = band;
    want = (b0 == 31) ? 30 : b0 + 1;
    reg_write(2'd1, {3'b000, want});
    ovr = 1;
    vts = vt_rises;
    // band_ovr with a recal: the restart takes the written code, with no search
    reg_write(2'd0, 8'd4 | 8'd16 | 8'd32 | (n / 2 - 5));
    for (k = 0; k < 20 && !(band === want && dlsb === 1'b0); k++) @(posedge ref_o);
    check(band === want && dlsb === 1'b0, $sformatf("override: band %0d dlsb %b, written %0d", band, dlsb, want));
    held = 1;
    for (k = 0; k < 40; k++) begin
      @(posedge ref_o);
      if (band !== want || dlsb !== 1'b0) held = 0;
    end
    check(held, "override: the band code did not hold the written code");
    check(vt_rises == vts, "override: a search ran with band_ovr set");
    reg_read(2'd1, bd);
    check(bd[4:0] === want && bd[5] === 1'b0, $sformatf("override: BAND reads %0d, written %0d", bd[4:0], want));
    vts = vt_rises;
    reg_write(2'd0, 8'd4 | 8'd32 | (n / 2 - 5));
    ovr = 0;
    wait_flag(1, 20000.0, w);
    check(vt_rises > vts, "override: recal with band_ovr cleared started no search");
    check(w >= 0.0, "override: no lock after the recal");
    $display("case override: %s (band %0d held; lock %0.1f ns after the recal)", fails == f0 ? "pass" : "FAIL", want, w);
  endtask


  // wait up to `ns` for lock to fall (if high) and rise again; returns the time from the call to the
  // rise (ns) or -1
  task automatic wait_relock(input real ns, output real waited);
    real t0w, rest;
    t0w = $realtime;
    while ($realtime - t0w < ns && lock === 1'b1) #1;
    rest = ns - ($realtime - t0w);
    wait_flag(1, rest, waited);
    if (waited >= 0.0) waited = $realtime - t0w;
  endtask

  // ---- cases of sequences outside the start-up, each of a class that the logic once got wrong ----
  // The sequencer's state and the search's busy flag are read inside the logic (u_seq.st, u_afc.busy):
  // these cases judge the logic's own invariants, not only its pins.
  localparam [3:0] S_SEARCH_C = 4'd3, S_FLL_C = 4'd5, S_LOCKED_C = 4'd7;

  task automatic wait_state(input [3:0] want, input real ns, output bit seen);
    real t0w;
    t0w = $realtime;
    seen = 0;
    while ($realtime - t0w < ns && !seen) begin
      @(posedge ref_o);
      if (dut.u_seq.st === want) seen = 1;
    end
  endtask

  // standby asked for during the band search (taken when the search ends, before any lock) or during
  // the helper's pull-in, held until it is taken and left 0.4 us later: the loop starts again and locks at N f_ref (the
  // checks judge the lock flag's frequency, lock_freq); the helper is never set aside for it
  task automatic stby_early(input string name, input [3:0] during, input integer n);
    real t_p, w;
    integer f0, c0;
    bit seen;
    f0 = fails; c0 = cfail;
    power_on(n, t_p);
    wait_state(during, 20000.0, seen);
    check(seen, $sformatf("%s: the sequencer never reached state %0d", name, during));
    repeat (3) @(posedge ref_o);
    stby_req = 1;
    // held until standby is taken (from the search, once it has ended), then 0.4 us more
    wait_state(4'd10, 20000.0, seen);
    check(seen, $sformatf("%s: standby never taken", name));
    #(400.0);
    stby_req = 0;
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, $sformatf("%s: no lock within 20 us of the standby's exit", name));
    if (w >= 0.0) hold_lock(name);
    check(cfail == c0, $sformatf("%s: %0d failed checks of the model's checks (a lock flag away from N f_ref)", name, cfail - c0));
    $display("case %s: %s (lock %0.1f ns after the standby's exit)", name, (fails == f0 && cfail == c0) ? "pass" : "FAIL", w);
  endtask

  // pgood falling with the gate open (the head)
  task automatic pgood_open();
    integer f0, c0, cuts, runts;
    f0 = fails; c0 = cfail;
    check(lock === 1'b1 && gate_en === 1'b1, $sformatf("pgood_open: not locked with the gate open (lock %b gate %b)", lock, gate_en));
    cuts = chk.n_cut; runts = chk.n_runt;
    @(posedge clk_out);
    #0.1;
    pgood = 0;
    #100.0;
    check(chk.n_cut == cuts && chk.n_runt == runts,
          $sformatf("pgood_open: %0d cut and %0d runt clk_out pulses after pgood fell", chk.n_cut - cuts, chk.n_runt - runts));
    check(clk_out === 1'b0, $sformatf("pgood_open: clk_out %b 100 ns after pgood fell", clk_out));
    $display("case pgood_open: %s (t_stop %0.2f ns)", (fails == f0 && cfail == c0) ? "pass" : "FAIL", m.t_stop * 1e9);
  endtask

  // the reference lost in a long race of the band search (the head)
  task automatic lor_search();
    real t_p, w, t0;
    integer f0, c0, vts;
    bit seen;
    f0 = fails; c0 = cfail;
    power_on(16, t_p);
    seen = 0;
    t0 = $realtime;
    // read mid-period, after the rising edge's decision: a race that runs on undecided into its
    // fourth period; the reference stops there, so its next rising edge, the race's next
    // comparison, is the first missing one
    while (!seen && $realtime - t0 < 20000.0) begin
      @(negedge ref_o);
      if (dut.u_seq.st === S_SEARCH_C && dut.u_afc.st === 2'd2 && dut.u_afc.cnt >= 7'd4) seen = 1;
    end
    check(seen, "lor_search: no race of the search ran four periods undecided");
    ref_run = 0;
    #(4 * period * 1e9 + 20.0);
    check(lor === 1'b1, $sformatf("lor_search: lor %b four periods after the first missing edge", lor));
    #(6 * period * 1e9);
    vts = vt_rises;
    ref_run = 1;
    wait_flag(1, 20000.0, w);
    check(vt_rises > vts, "lor_search: no new search after the reference's return");
    check(w >= 0.0, "lor_search: no lock within 20 us of the reference's return");
    if (w >= 0.0) hold_lock("lor_search");
    check(cfail == c0, $sformatf("lor_search: %0d failed checks of the model's checks", cfail - c0));
    $display("case lor_search: %s (lock %0.1f ns after the reference's return, band %0d dlsb %b)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", w, band, dlsb);
  endtask

  // a short standby from lock in which vctrl is moved to where the ring runs at (N + 1) f_ref (the head)
  task automatic stby_kick();
    real w, vk, f_t;
    integer f0, c0;
    bit seen;
    f0 = fails; c0 = cfail;
    stby_req = 1;
    wait_state(4'd10, 2000.0, seen);
    check(seen, "stby_kick: standby never taken");
    #(1000.0);
    f_t = (2.0 * (5 + {ndiv1, ndiv0}) + 1.0) * m.f_ref;
    vk = m.vl_f;
    while (vk < m.vh_f && m.u_ring.f_of(band, dlsb, vk) < f_t) vk = vk + 0.001;
    m.u_lpf.vctrl = vk;
    m.u_lpf.v1 = vk;
    #(500.0);
    stby_req = 0;
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, "stby_kick: no lock within 20 us of the standby's exit");
    if (w >= 0.0) hold_lock("stby_kick");
    check(cfail == c0, $sformatf("stby_kick: %0d failed checks of the model's checks (a lock flag away from N f_ref)", cfail - c0));
    $display("case stby_kick: %s (vctrl moved to %0.3f V, the ring at %0.1f MHz; lock %0.1f ns after the standby's exit)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", vk, m.u_ring.f_of(band, dlsb, vk) / 1e6, w);
  endtask

  // recal written on the edges around the one where standby is taken (offsets 0 to 3 reference
  // periods after stby_req): the recal is kept and carried out after the exit (a search, then lock)
  task automatic recal_at_stby(input integer n);
    real w;
    integer f0, d, vts;
    bit seen;
    f0 = fails;
    for (d = 0; d < 4; d++) begin
      wait_state(S_LOCKED_C, 20000.0, seen);
      check(seen, $sformatf("recal_at_stby offset %0d: not locked before the case", d));
      vts = vt_rises;
      @(negedge ref_o);
      stby_req = 1;
      repeat (d) @(negedge ref_o);
      reg_write(2'd0, 8'd4 | 8'd32 | (n / 2 - 5));
      #(1000.0);
      stby_req = 0;
      wait_relock(20000.0, w);
      check(w >= 0.0, $sformatf("recal_at_stby offset %0d: no lock after the exit", d));
      check(vt_rises > vts, $sformatf("recal_at_stby offset %0d: the recal was lost (no search after the exit)", d));
    end
    $display("case recal_at_stby: %s", fails == f0 ? "pass" : "FAIL");
  endtask

  // a new N written while locked reaches the divider only after lock has fallen
  integer n_early = 0;
  always @(ndiv1 or ndiv0) if (lock === 1'b1) n_early = n_early + 1;
  task automatic new_n_in_lock();
    real w;
    integer f0, e0;
    bit seen;
    f0 = fails;
    wait_state(S_LOCKED_C, 20000.0, seen);
    e0 = n_early;
    reg_write(2'd0, 8'd4 | 2'd2);        // N = 14
    wait_relock(20000.0, w);
    check(w >= 0.0, "new_n_in_lock: no lock at N = 14");
    check(n_early == e0, $sformatf("new_n_in_lock: the divide ratio changed %0d time(s) with lock high", n_early - e0));
    reg_write(2'd0, 8'd4 | 2'd3);        // back to N = 16
    wait_relock(20000.0, w);
    check(n_early == e0, "new_n_in_lock: the divide ratio changed with lock high on the way back");
    $display("case new_n_in_lock: %s", fails == f0 ? "pass" : "FAIL");
  endtask

  // a restart (recal) during the band search, at several steps of it: the old search stops as the
  // sequencer leaves the search state (busy low, its vt_lo and vt_hi low, within one period)
  // periods since the sequencer left its search state (saturating at 3), and the search's stray
  // activity two or more periods after that: busy, or its vt_lo or vt_hi raised
  integer afc_stray = 0;
  reg [1:0] srch_age = 2'd3;
  always @(posedge ref_o) begin
    if (pgood === 1'b1 && srch_age >= 2'd2 &&
        (dut.u_afc.busy === 1'b1 || dut.u_afc.vt_lo === 1'b1 || dut.u_afc.vt_hi === 1'b1))
      afc_stray = afc_stray + 1;
    srch_age <= (dut.u_seq.st === S_SEARCH_C) ? 2'd0 : ((srch_age == 2'd3) ? 2'd3 : srch_age + 2'd1);
  end
  task automatic search_abort(input integer n);
    real w, t_p;
    integer f0, d, s0;
    bit seen;
    f0 = fails;
    for (d = 4; d <= 40; d += 9) begin
      s0 = afc_stray;
      reg_write(2'd0, 8'd4 | 8'd32 | (n / 2 - 5));    // recal: a search
      wait_state(S_SEARCH_C, 20000.0, seen);
      check(seen, $sformatf("search_abort at %0d: no search", d));
      repeat (d) @(posedge ref_o);
      reg_write(2'd0, 8'd4 | 8'd32 | (n / 2 - 5));    // recal again: a restart from the search
      wait_relock(20000.0, w);
      check(w >= 0.0, $sformatf("search_abort at %0d: no lock after the restart", d));
      check(afc_stray == s0, $sformatf("search_abort at %0d: the old search ran on %0d period(s) after the sequencer left it", d, afc_stray - s0));
    end
    $display("case search_abort: %s", fails == f0 ? "pass" : "FAIL");
  endtask

  // after an afc_err (the reference scaled out of range), the reference set back in range and a
  // recal: the new search runs and locks; the error left from the last search is not read as its own
  task automatic stale_err();
    real w;
    integer f0;
    f0 = fails;
    check(afc_err === 1'b1, "stale_err: afc_err not high at the start of the case");
    period = 1.0 / m.f_ref;
    #(10 * period * 1e9);
    reg_write(2'd0, 8'd4 | 8'd32 | 2'd3);
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, "stale_err: no lock after the recal with the reference back in range");
    check(afc_err === 1'b0, "stale_err: afc_err still high after the recal");
    $display("case stale_err: %s (lock %0.1f ns after the recal)", fails == f0 ? "pass" : "FAIL", w);
  endtask

  // a target just inside the top of the range (1 % below the table's highest frequency, which
  // band 31 with dlsb reaches at VH): lock at N f_ref, no afc_err (its race at code 31 + dlsb waits
  // for vctrl to settle at VH)
  task automatic top_in_range(input real top);
    real t_p, w, target;
    integer f0, c0;
    f0 = fails; c0 = cfail;
    target = 0.99 * top;
    pgood = 0;
    #(2 * period * 1e9);
    period = 16.0 / target;
    power_on(16, t_p);
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, $sformatf("top_in_range: no lock within 20 us (target %0.1f MHz, afc_err %b)", target / 1e6, afc_err));
    check(afc_err === 1'b0, "top_in_range: afc_err for a target inside the range");
    if (w >= 0.0) hold_lock("top_in_range");
    check(cfail == c0, $sformatf("top_in_range: %0d failed checks of the model's checks", cfail - c0));
    $display("case top_in_range: %s (target %0.1f MHz, lock %0.1f ns after pgood, band %0d dlsb %b)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", target / 1e6, w, band, dlsb);
  endtask

  // one reference edge missing while locked: the helper's detector holds dn through it, and its pump
  // moves vctrl until the stuck-dn guard stops it (about 1 % of f): lock falls within a period of
  // the missing edge, then lock again, only at N f_ref (checks: lock_freq), held for 100 periods;
  // no loss of reference (lor stays low: the reference is back after one period)
  task automatic one_gap();
    real w, t_gap;
    integer f0, c0, k;
    bit seen, fell, lor_seen;
    f0 = fails; c0 = cfail;
    wait_state(S_LOCKED_C, 20000.0, seen);
    check(seen, "one_gap: not locked before the gap");
    repeat (20) @(posedge ref_o);
    short_gap = 1;
    #(period * 0.25e9);
    ref_run = 0;
    t_gap = $realtime;
    #(period * 1e9);
    ref_run = 1;
    fell = 0; lor_seen = 0;
    for (k = 0; k < 2; k++) begin
      @(posedge ref_o);
      if (lock !== 1'b1) fell = 1;
    end
    check(fell, "one_gap: lock still high two reference edges after the missing one");
    wait_relock(20000.0, w);
    check(w >= 0.0, "one_gap: no lock after the gap");
    if (w >= 0.0) hold_lock("one_gap");
    short_gap = 0;
    check(cfail == c0, $sformatf("one_gap: %0d failed checks of the model's checks (a lock flag away from N f_ref)", cfail - c0));
    $display("case one_gap: %s (lock again %0.1f ns after the missing edge)", (fails == f0 && cfail == c0) ? "pass" : "FAIL",
             w >= 0.0 ? $realtime - t_gap - 100 * period * 1e9 : -1.0);
  endtask

  task automatic lockcfg();
    reg [7:0] d;
    integer f0;
    f0 = fails;
    reg_write(2'd3, 8'd21);
    reg_read(2'd3, d);
    check(d[5:0] === 6'd21, $sformatf("lockcfg: reads %0d, written 21", d[5:0]));
    $display("case lockcfg: %s", fails == f0 ? "pass" : "FAIL");
  endtask

  task automatic oor(input string name, input real target, input integer n = 16, input real wait_ns = 20000.0);
    real t_p, w;
    integer f0, locks0;
    f0 = fails;
    pgood = 0;
    // the reference changes only once pgood's drop has reset the logic (lock low): the checks judge a
    // lock flag's frequency against the reference of the moment
    #(2 * period * 1e9);
    period = n / target;
    locks0 = lock_rises;
    power_on(n, t_p);
    wait_flag(2, wait_ns, w);
    check(w >= 0.0, $sformatf("%s: no afc_err within %0.0f us (target %0.1f MHz)", name, wait_ns / 1000.0, target / 1e6));
    #(5000.0);
    check(afc_err === 1'b1, $sformatf("%s: afc_err fell again", name));
    check(lock_rises == locks0, $sformatf("%s: %0d lock flag(s) for a target outside the range", name, lock_rises - locks0));
    $display("case %s: %s (target %0.1f MHz, afc_err after %0.1f ns)", name, fails == f0 ? "pass" : "FAIL", target / 1e6, w);
  endtask

  initial begin : main
    integer n, c, k;
    bit locked;
    real lo, hi, f;
    fails = 0;
    wait (m.ready);
    #1;
    period = 1.0 / m.f_ref;
    ref_run = 1;
    for (n = 10; n <= 16; n += 2) begin
      lock_rises = 0;
      cold(n, locked);
    end
    if (!locked) begin
      check(0, "N = 16 did not lock: standby, lor and override cases not run");
    end else begin
      standby();
      lossref();
      override(16);
      lockcfg();
      recal_at_stby(16);
      new_n_in_lock();
      search_abort(16);
      one_gap();
      stby_kick();
      stby_early("stby_search", S_SEARCH_C, 16);
      stby_early("stby_pullin", S_FLL_C, 16);
      lor_search();
      pgood_open();
    end
    lo = 1e30; hi = 0.0;
    for (c = 0; c < 64; c++)
      for (k = 0; k < m.u_ring.np[c]; k++) begin
        f = m.u_ring.tf[c][k];
        if (f < lo) lo = f;
        if (f > hi) hi = f;
      end
    oor("edge_low", 0.9987 * lo, 10, 30000.0);
    oor("oor_low", 0.8 * lo);
    oor("oor_high", 1.2 * hi);
    stale_err();
    top_in_range(hi);
    pgood = 0;
    #100;
    check(chk.gate_pulses > 0, "no clk_out pulse was judged by the gate checks");
    $display("clk_out pulses judged %0d: %0d runt, %0d cut", chk.gate_pulses, chk.n_runt, chk.n_cut);
    $display("model assertion failures %0d, checks failures %0d, case failures %0d", mfail, cfail, fails);
    $display("failures = %0d", fails + mfail + cfail);
    $finish;
  end
endmodule
