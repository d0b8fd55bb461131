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
//   stby_shift  locked at N = 16, a standby of 10 us (under KEPT_MAX: the relock on the sub-sampling loop
//               alone) in which the bench moves vctrl, and C1's node with it, to where the ring runs 2 % above
//               N f_ref: beyond the beat's reach (0.78 %), a ring that the sub-sampling loop does not capture,
//               whose fb edges cross ref's within the relock's wait: that crossing brings the helper back
//               (fll_en rises after the exit), and lock comes only at N f_ref (checks: lock_freq, lock_win),
//               held for 100 periods.
//   stby_long   locked at N = 16, a standby of 70 us (over KEPT_MAX, 60 us): the relock goes through the
//               helper (fll_en rises after the exit), with no search step, and lock comes at N f_ref (checks),
//               held for 100 periods, within 5 us of the exit (the relock over KEPT_MAX takes 2.0 to 2.4 us
//               in the model: signoff/pending coreclk:spec:relock).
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
// Cases of the spread-spectrum mode (SSC; the specification's spread-spectrum page, "Behaviour"), with the
// DTC in the model's reference path (+dtc=FILE, the table of tests/cases/model_dtc_tt); from a power-on at
// N = 16, one after another. The ring's mean frequency is taken over each reference period and over the
// last 16; a watch over a span of SSC counts what the row ssc_lock_held counts (lock falls, helper pulses
// at fll_up or fll_dn, rises of the logic's slip watch, afc_err rises), keeps the highest period's
// frequency above N f_ref (the row ssc_fmax: at most 20 ppm) and, in lock, the steps of the helper's phase
// error fb - ref_d from one period to the next (at most 1.5 ring periods: at a wrap the swallow takes out
// the code's drop of two ring periods in the same period, the helper's detector sees no step; the
// half-span shift is one ring period, a probe at most half of one); ssc_on, ssc_cal and ssc_err are read through
// the register port (BAND [7] and [6], LOCKCFG [7]). The entry's envelope: in the 64 periods after ssc_on
// is read high, each period's frequency within 20 ppm above N f_ref and at most j + 4 steps of the
// profile (6.25 ppm a period) and 200 ppm below it in period j (the mode starts from zero spread and
// moves nothing at once). A relock in integer mode: ssc_on low at lock's rise, the ring within 0.1 %
// of N f_ref (the sweep's bar) over the 16 periods after it.
//   ssc_entry   locked, ssc_en written: ssc_on within 400 periods, the entry's envelope, then over 1400
//               periods from ssc_on the lowest 16-period mean 0.5 +- 0.05 % below N f_ref (the profile's
//               bottom, 780 to 1350 periods after ssc_on: 800 of slope and the start-up estimate's hold), every
//               wrap of the DTC code (a drop of more than 0.4 of a span's codes) with its swallow (one fewer: the
//               half-span shift), and the watch from the request: no event, no period over N f_ref by
//               more than 20 ppm.
//   ssc_lor     in SSC far down the profile, the reference stops: lock low and lor high within 4 periods
//               (and checks), the band and DTC codes frozen and swal low at every fb edge once lor is up;
//               after 1 us it returns: relock within 5 us in integer mode, lor low, no search step, SSC
//               again (within 400 periods) inside the entry's envelope.
//   ssc_stby    300 periods into the profile, stby_req: within 4 periods gate, loops and lock off, ssc_on
//               reads 0; band code kept; on the exit (2 us later) no search step, relock within 1.5 us in
//               integer mode, SSC again inside the entry's envelope.
//   ssc_disable 250 periods into the profile, ssc_en cleared: the 16-period mean back within 40 ppm of
//               N f_ref after 0.7 to 1 times the periods that its spread took (along the slope, not at
//               once), ssc_on low, then the DTC code and the ring's frequency held for 100 periods; the
//               watch: no event, no period over N f_ref by more than 20 ppm.
//   ssc_new_n   in SSC at N = 16, nsel 10 written with ssc_en: the divide ratio changes only with ssc_on and
//               lock low, relock in integer mode at 10 f_ref, SSC again (the start-up estimate at the new N)
//               inside the entry's envelope, below -0.2 % within 700 periods, the watch from ssc_on: no
//               event, no period over N f_ref by more than 20 ppm (at N = 10 a wrap's two ring periods,
//               4 ns, lie far beyond the helper's dead zone: a swallow out of step with the code's drop
//               gives helper pulses).
//   ssc_early   a power-on with ssc_en in the first CTRL write: until lock ssc_on low, the DTC code
//               constant and swal low; the lock in integer mode; then SSC inside the entry's envelope.
//   ssc_cal     the model's DTC table scaled by 1.1 (a delay per code 10 % over the logic's design LSB), a
//               power-on, ssc_en written in lock: 200 us later the logic's gain word within 0.2 % of the
//               table's (the codes whose falling-edge delay from CODE_INT is one
//               wrap span, 2 / (N f_ref)), ssc_cal 1 and ssc_err 0; the watch over the 200 us: no event, no
//               period over N f_ref by more than 20 ppm. N = 16 only (200 us of SSC); the table is put back.
//   ssc_ovr_keep (the last, from a power-on at N = 16 and its lock) the band in use written as the override
//               with recal and ssc_en (the override's restart, relock, SSC again); 0.15 % down the
//               profile a CTRL write that keeps band_ovr and clears ssc_en: the ring returns along the
//               slope as in ssc_disable (a write that keeps an override set is no override write), ssc_on
//               low; the watch: no event, no period over N f_ref by more than 20 ppm; then band_ovr cleared
//               (no restart).
// +part=int runs the cases above the SSC ones, +part=ssc the SSC cases alone (benches/logic.py runs the
// two parts as two simulations), none both.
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
  wire [11:0] dcode;    // the spread-spectrum mode's ports between the logic and the model
  wire dtc_en, swal, cmp;
  integer mfail, cfail, fails;
  real period = 0.0, t_missing = 0.0, f_lo, f_hi;
  reg  ref_run = 0, ref_lost = 0, ovr = 0;
  reg  short_gap = 0;      // a gap of one reference edge (case one_gap): no loss of reference expected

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
    .ndiv({ndiv1, ndiv0}), .ovr(ovr), .ref_lost(ref_lost & ~short_gap), .t_missing(t_missing), .t_ref(period),
    .phase0(m.phase0), .t0(m.t0), .freq(m.freq), .delta(((^dut.u_ssc.dm) === 1'bx) ? 0.0 : dut.u_ssc.dm / 16777216.0), .failures(cfail),
    .false_locks(chk_false));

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
  integer fll_rises = 0;
  always @(posedge fll_en) fll_rises = fll_rises + 1;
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

  // a standby from lock in which vctrl, and C1's node with it, is moved to where the ring runs at f_t,
  // t_move ns after standby is taken (searched from VL in steps of dv); the exit t_hold ns later; lock
  // must come within 20 us at N f_ref (the model's checks), through the helper where need_helper is set
  task automatic stby_moved(input string name, input real f_t, input real t_move, input real t_hold,
                            input real dv, input bit need_helper);
    real w, vk;
    integer f0, c0, fll0;
    bit seen;
    f0 = fails; c0 = cfail;
    stby_req = 1;
    wait_state(4'd10, 2000.0, seen);
    check(seen, $sformatf("%s: standby never taken", name));
    #(t_move);
    vk = m.vl_f;
    while (vk < m.vh_f && m.u_ring.f_of(band, dlsb, vk) < f_t) vk = vk + dv;
    m.u_lpf.vctrl = vk;
    m.u_lpf.v1 = vk;
    #(t_hold);
    fll0 = fll_rises;
    stby_req = 0;
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, $sformatf("%s: no lock within 20 us of the standby's exit", name));
    if (need_helper) check(fll_rises > fll0, $sformatf("%s: the helper never came back after the exit", name));
    if (w >= 0.0) hold_lock(name);
    check(cfail == c0, $sformatf("%s: %0d failed checks of the model's checks (a lock flag away from N f_ref)", name, cfail - c0));
    $display("case %s: %s (vctrl moved to %0.3f V, the ring at %0.1f MHz; lock %0.1f ns after the standby's exit)",
             name, (fails == f0 && cfail == c0) ? "pass" : "FAIL", vk, m.u_ring.f_of(band, dlsb, vk) / 1e6, w);
  endtask

  // a short standby from lock in which the ring is moved to (N + 1) f_ref (the head)
  task automatic stby_kick();
    stby_moved("stby_kick", (2.0 * (5 + {ndiv1, ndiv0}) + 1.0) * m.f_ref, 1000.0, 500.0, 0.001, 1'b0);
  endtask

  // a standby of 10 us in which the ring is moved 2 % above N f_ref (the head)
  task automatic stby_shift();
    stby_moved("stby_shift", 1.02 * 2.0 * (5 + {ndiv1, ndiv0}) * m.f_ref, 5000.0, 5000.0, 0.0005, 1'b1);
  endtask

  // a standby of 70 us, over KEPT_MAX: the relock through the helper (the head)
  task automatic stby_long();
    real w;
    integer f0, c0, fll0, moves, vts;
    bit seen;
    f0 = fails; c0 = cfail;
    stby_req = 1;
    wait_state(4'd10, 2000.0, seen);
    check(seen, "stby_long: standby never taken");
    #(70000.0);
    fll0 = fll_rises;
    moves = code_moves; vts = vt_rises;
    stby_req = 0;
    wait_flag(1, 5000.0, w);
    check(w >= 0.0, "stby_long: no lock within 5 us of the standby's exit");
    check(fll_rises > fll0, "stby_long: the relock after 70 us of standby did not go through the helper");
    check(vt_rises == vts && code_moves == moves, "stby_long: a search step after the exit");
    if (w >= 0.0) hold_lock("stby_long");
    check(cfail == c0, $sformatf("stby_long: %0d failed checks of the model's checks (a lock flag away from N f_ref)", cfail - c0));
    $display("case stby_long: %s (lock %0.1f ns after the standby's exit)", (fails == f0 && cfail == c0) ? "pass" : "FAIL", w);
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

  // ---- the spread-spectrum mode's cases (the specification's spread-spectrum page, "Behaviour") ----
  // The ring's mean frequency over each reference period (rising edges of the undelayed reference, as the
  // model's checks take it) and over the last 16, against N f_ref; a watch over a span of SSC that counts
  // what the row ssc_lock_held counts (lock drops, helper pulses, the logic's slip watch, afc_err rises),
  // keeps the highest period's frequency (the row ssc_fmax) and the lowest 16-period mean, and counts the
  // DTC code's wraps (a drop of more than WRAP_PART of a span's codes between two codes) and the divider's swallows.
  localparam real SSC_DELTA = 0.005;          // the profile's down-spread (the specification's 0.5 %)
  localparam real SSC_STEP = 0.005 / 800.0;   // its step a reference period: 800 periods down, 800 up
  localparam real FMAX = 20e-6;               // ssc_fmax: a period's mean frequency at most 20 ppm over N f_ref
  localparam real SPREAD_TOL = 0.0005;        // ssc_spread: the down-spread within 0.05 % of 0.5 %
  localparam int  SSC_FIRST = 64;             // periods after ssc_on's rise judged against the entry's envelope
  localparam int  ENTRY_WATCH = 1400;         // ssc_entry: periods watched from ssc_on (the first ramp: 800 periods of slope
                                              // and the start-up estimate's hold, up to some 300 periods)
  localparam real FIRST_SLACK = 200e-6;       // the envelope's slack below the profile (one DTC code, 2.4 ps, is 120 ppm of a period)
  localparam real INT_TOL = 1e-3;             // a relock in integer mode: the lock window's mean within 0.1 % of N f_ref (the sweep's bar)
  localparam real CAL_TOL = 0.002;            // ssc_calibration: the gain word within 0.2 %
  localparam real CAL_NS = 200000.0;          // ... 200 us after the request
  localparam real CAL_SCALE = 1.1;            // ssc_cal: the DTC's table scaled by 1.1 (a gain 10 % off the design's)
  localparam int  CODE_INT = 16;              // the logic's DTC code at zero spread (pll_ctrl's CODE_INT)
  localparam real WRAP_PART = 0.4;            // a wrap: a code drop of more than 0.4 of a span's codes (the half-span
                                              // shift drops half a span; a probe at most half a ring period and 32 codes)
  localparam real STEP_PERIODS = 1.5;         // fb - ref_d may step by at most 1.5 ring periods from one period to the next

  integer per_n = 0, nh = 0;
  real ph_h [0:16];
  real t_h [0:16];
  real f_per = 0.0, f16 = 0.0;
  function automatic real nf_now();
    return ((^{ndiv1, ndiv0}) === 1'bx) ? 0.0 : 2.0 * (5 + {ndiv1, ndiv0}) / period;
  endfunction
  function automatic real rel(input real f);      // f against N f_ref, relative
    return (nf_now() > 0.0 && f > 0.0) ? f / nf_now() - 1.0 : -1.0;
  endfunction
  reg sw_on = 0;
  integer sw_drops, sw_pulses, sw_slips, sw_afc, sw_swal, sw_wraps, sw_min16_n, sw_periods;
  real sw_fmax, sw_fmax_t, sw_min16;
  always @(negedge pgood) nh = 0;
  always @(posedge ref_o) begin : ringwatch
    real now;
    integer k;
    now = $realtime * 1e-9;
    for (k = 16; k > 0; k--) begin ph_h[k] = ph_h[k - 1]; t_h[k] = t_h[k - 1]; end
    ph_h[0] = m.phase0 + m.freq * (now - m.t0);
    t_h[0] = now;
    if (nh < 17) nh = nh + 1;
    f_per = (nh > 1 && m.freq > 0.0) ? (ph_h[0] - ph_h[1]) / (t_h[0] - t_h[1]) : 0.0;
    f16 = (nh > 16 && m.freq > 0.0) ? (ph_h[0] - ph_h[16]) / (t_h[0] - t_h[16]) : 0.0;
    per_n = per_n + 1;
    if (sw_on && pgood === 1'b1 && f_per > 0.0) begin
      sw_periods = sw_periods + 1;
      if (rel(f_per) > sw_fmax) begin sw_fmax = rel(f_per); sw_fmax_t = $realtime; end
      if (f16 > 0.0 && rel(f16) < sw_min16) begin sw_min16 = rel(f16); sw_min16_n = per_n; end
    end
  end
  always @(negedge lock) if (sw_on) sw_drops = sw_drops + 1;
  always @(posedge fll_up) if (sw_on) sw_pulses = sw_pulses + 1;
  always @(posedge fll_dn) if (sw_on) sw_pulses = sw_pulses + 1;
  always @(posedge dut.slip_ref) if (sw_on) sw_slips = sw_slips + 1;
  always @(posedge afc_err) if (sw_on) sw_afc = sw_afc + 1;
  always @(posedge swal) if (sw_on) sw_swal = sw_swal + 1;
  // the code read 1 ns after each rising reference edge (it changes on those edges only; its twelve bits
  // do not change in one step of the simulator, so it is read where it has settled)
  integer code_prev = -1;
  always @(posedge ref_o) begin : codewatch
    integer c;
    #1;
    if ((^dcode) !== 1'bx) begin
      c = dcode;
      if (sw_on && code_prev >= 0 && nf_now() > 0.0 && code_prev - c > WRAP_PART * 2.0 / nf_now() / m.dtc_lsb)
        sw_wraps = sw_wraps + 1;
      code_prev = c;
    end
  end
  // the helper's phase error fb - ref_d: each rising edge of fb in lock, less the nearer of the delayed
  // reference's rising edges (ref_d, the DTC's output) before and after it (fb may come before its ref_d
  // edge or after it, and ref_d's period shortens by two ring periods at a wrap's drop), judged once the
  // next ref_d edge has come (or the next fb edge, a second fb edge between two ref_d edges); its step from
  // one fb edge to the next. At a wrap the code's drop moves ref_d two ring periods earlier and the
  // swallow moves fb by as much in the same period (the specification: the helper's detector sees no
  // step); the half-span shift moves ref_d alone by one ring period, a probe by at most half of one. A
  // step of more than STEP_PERIODS ring periods is a swallow out of step with the code.
  real t_refd = -1.0, t_fbp = -1.0, dfb_prev = 0.0, sw_step_max, sw_step_t;
  reg  dfb_ok = 0;
  integer sw_steps;
  task automatic dfb_take(input real e, input real t);
    real step;
    if (dfb_ok) begin
      step = (e > dfb_prev) ? e - dfb_prev : dfb_prev - e;
      if (step > sw_step_max) begin sw_step_max = step; sw_step_t = t; end
      if (nf_now() > 0.0 && step > STEP_PERIODS * 1e9 / nf_now()) sw_steps = sw_steps + 1;
    end
    dfb_prev = e;
    dfb_ok = 1;
  endtask
  always @(posedge m.ref_d) begin : refdwatch
    real e1, e2;
    if (t_fbp >= 0.0) begin
      e2 = t_fbp - $realtime;
      e1 = (t_refd >= 0.0) ? t_fbp - t_refd : e2 - 1e9;
      dfb_take(((e1 < 0.0 ? -e1 : e1) < (e2 < 0.0 ? -e2 : e2)) ? e1 : e2, t_fbp);
      t_fbp = -1.0;
    end
    t_refd = $realtime;
  end
  always @(posedge fb) begin : fbwatch
    if (t_fbp >= 0.0 && t_refd >= 0.0) dfb_take(t_fbp - t_refd, t_fbp);
    if (sw_on && lock === 1'b1 && t_refd >= 0.0 && $realtime - t_refd < 1.5 * period * 1e9) t_fbp = $realtime;
    else begin t_fbp = -1.0; dfb_ok = 0; end
  end
  // while the reference is missing: DTC code changes, and swal high at an fb edge once lor has risen
  integer dcode_lost = 0, swal_lost = 0;
  always @(dcode) if (ref_lost === 1'b1) dcode_lost = dcode_lost + 1;
  always @(posedge fb) if (ref_lost === 1'b1 && lor === 1'b1 && swal === 1'b1) swal_lost = swal_lost + 1;
  // the divider's ratio changed with the profile running
  integer n_ssc = 0;
  always @(ndiv1 or ndiv0) if (dut.ssc_on === 1'b1) n_ssc = n_ssc + 1;

  task automatic watch_start();
    sw_drops = 0; sw_pulses = 0; sw_slips = 0; sw_afc = 0; sw_swal = 0; sw_wraps = 0; sw_periods = 0;
    sw_fmax = -1.0; sw_fmax_t = 0.0; sw_min16 = 1.0; sw_min16_n = 0; sw_steps = 0; sw_step_max = 0.0; sw_step_t = 0.0; dfb_ok = 0; t_fbp = -1.0;
    sw_on = 1;
  endtask
  function automatic string watch_text();
    if (sw_periods == 0) return "no period watched";
    return $sformatf("highest period %+0.1f ppm, %0d lock drops, %0d helper pulses, %0d slips, %0d afc_err, %0d wraps, %0d swallows, fb - ref_d's largest step %0.3f ns",
                     sw_fmax * 1e6, sw_drops, sw_pulses, sw_slips, sw_afc, sw_wraps, sw_swal, sw_step_max);
  endfunction
  // the watch's checks: no event of the row ssc_lock_held, no period above N f_ref by more than FMAX
  task automatic watch_check(input string name);
    sw_on = 0;
    check(sw_drops + sw_pulses + sw_slips + sw_afc == 0,
          $sformatf("%s: %0d lock drops, %0d helper pulses, %0d slips, %0d afc_err rises in SSC", name, sw_drops, sw_pulses,
                    sw_slips, sw_afc));
    check(sw_periods > 0 && sw_fmax <= FMAX, $sformatf("%s: a period's ring frequency %+0.1f ppm over N f_ref at %0.1f ns (limit %0.0f)",
                                   name, sw_fmax * 1e6, sw_fmax_t, FMAX * 1e6));
    check(sw_steps == 0, $sformatf("%s: fb - ref_d stepped by more than %0.1f ring periods %0d times in SSC lock (the largest %0.3f ns, at %0.1f ns)",
                                   name, STEP_PERIODS, sw_steps, sw_step_max, sw_step_t));
  endtask

  // wait (reading BAND[7], ssc_on, once a period) up to `periods` for the profile to start; j0: the
  // rising edge count when it was first read high (the profile's first step at or before it)
  task automatic ssc_wait_on(input integer periods, output integer j0, output bit seen);
    reg [7:0] bd;
    integer k;
    seen = 0; j0 = -1;
    for (k = 0; k < periods && !seen; k++) begin
      reg_read(2'd1, bd);
      if (bd[7] === 1'b1) begin seen = 1; j0 = per_n; end
    end
  endtask
  // the entry's envelope: in the SSC_FIRST periods after ssc_on's rise every period's frequency lies between
  // the profile's own first steps (j + 4 steps below N f_ref after j periods, less FIRST_SLACK) and FMAX
  // above N f_ref: the mode starts from zero spread and moves nothing at once
  task automatic ssc_first(input string name, input integer j0);
    integer k, j, bad;
    real r, worst_lo, worst_hi;
    bad = 0; worst_lo = 1.0; worst_hi = -1.0;
    for (k = 0; k < SSC_FIRST; k++) begin
      @(posedge ref_o);
      #0.01;
      j = per_n - j0;
      r = rel(f_per);
      if (r < worst_lo) worst_lo = r;
      if (r > worst_hi) worst_hi = r;
      if (r > FMAX || r < -(j + 4) * SSC_STEP - FIRST_SLACK) begin
        if (bad == 0) $display("  %s: period %0d after ssc_on: ring %+0.1f ppm from N f_ref", name, j, r * 1e6);
        bad = bad + 1;
      end
    end
    check(bad == 0, $sformatf("%s: %0d of the first %0d periods of SSC outside the profile's start (%+0.1f .. %+0.1f ppm)",
                              name, bad, SSC_FIRST, worst_lo * 1e6, worst_hi * 1e6));
  endtask
  // a relock in integer mode (called on lock's rise): the profile off, and the ring's mean frequency over the
  // 16 periods after the rise within INT_TOL of N f_ref (the lock window that ends at the rise itself is the
  // integer mode's, judged by the sweep's lock_freq)
  task automatic int_relock(input string name);
    check(dut.ssc_on === 1'b0, $sformatf("%s: ssc_on high at the relock (not in integer mode)", name));
    repeat (16) @(posedge ref_o);
    #0.01;
    check(rel(f16) <= INT_TOL && rel(f16) >= -INT_TOL,
          $sformatf("%s: the ring %+0.1f ppm from N f_ref over the 16 periods after the relock (integer mode: within %0.0f)",
                    name, rel(f16) * 1e6, INT_TOL * 1e6));
  endtask
  task automatic wait_periods(input integer j0, input integer periods);
    while (per_n - j0 < periods) @(posedge ref_o);
    #0.01;
  endtask

  integer ssc_j0 = -1;     // the rising edge count at the last ssc_on rise that a case saw

  // ssc_en written in lock: ssc_on rises, the first periods from zero spread, then over 1400 periods of the
  // profile (past its bottom at 800 + the start-up estimate's hold) the ring goes down to 0.5 % below N f_ref
  // and no period runs over N f_ref by more than 20 ppm; no lock drop, helper pulse, slip or afc_err; the
  // wraps come with their swallows
  task automatic ssc_entry();
    real t_p, w;
    integer f0, c0, j0, jr;
    bit seen;
    f0 = fails; c0 = cfail;
    power_on(16, t_p);
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, "ssc_entry: no lock at N = 16");
    #(1000.0);
    watch_start();
    jr = per_n;
    reg_write(2'd0, 8'h80 | 8'd4 | 8'd3);
    ssc_wait_on(400, j0, seen);
    check(seen, "ssc_entry: ssc_on not read high within 400 periods of the request in lock");
    if (seen) begin
      ssc_j0 = j0;
      ssc_first("ssc_entry", j0);
      wait_periods(j0, ENTRY_WATCH);
      check(sw_min16 <= -(SSC_DELTA - SPREAD_TOL) && sw_min16 >= -(SSC_DELTA + SPREAD_TOL),
            $sformatf("ssc_entry: the lowest 16-period mean %0.4f %% from N f_ref (the profile's %0.2f +- %0.2f %%)",
                      sw_min16 * 100.0, -SSC_DELTA * 100.0, SPREAD_TOL * 100.0));
      check(sw_min16_n - j0 >= 780 && sw_min16_n - j0 <= ENTRY_WATCH - 50,
            $sformatf("ssc_entry: the profile's bottom %0d periods after ssc_on (its 800 periods of slope, and the start-up estimate's hold, before %0d)",
                      sw_min16_n - j0, ENTRY_WATCH - 50));
      check(sw_wraps > 0 && sw_swal >= sw_wraps - 1 && sw_swal <= sw_wraps,
            $sformatf("ssc_entry: %0d wraps of the DTC code, %0d swallows (one each, but a half-span shift)", sw_wraps, sw_swal));
    end
    watch_check("ssc_entry");
    $display("case ssc_entry: %s (ssc_on %0d periods after the request; lowest 16-period mean %+0.4f %% at %0d periods; %s)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", seen ? j0 - jr : -1, sw_min16 * 100.0,
             sw_min16_n - j0, watch_text());
  endtask

  // the reference lost in SSC mode (far down the profile): lock low and lor high within four periods (here
  // and in checks), the band and DTC codes frozen and swal low once lor is up while it is missing; on its
  // return the relock is in integer mode (no search), lor falls, and SSC starts again from zero spread
  task automatic ssc_lor();
    real w;
    integer f0, c0, moves, vts, dl0, sl0, j0;
    bit seen;
    reg [7:0] bd;
    f0 = fails; c0 = cfail;
    reg_read(2'd1, bd);
    check(lock === 1'b1 && bd[7] === 1'b1, $sformatf("ssc_lor: lock %b ssc_on %b before the reference stops", lock, bd[7]));
    moves = code_moves; vts = vt_rises; dl0 = dcode_lost; sl0 = swal_lost;
    @(negedge ref_o);
    ref_run = 0;
    #(4 * period * 1e9 + 20.0);
    check(lock === 1'b0 && lor === 1'b1, $sformatf("ssc_lor: lock %b lor %b four periods after the first missing edge", lock, lor));
    #(1000.0);
    check(code_moves == moves, "ssc_lor: the band code changed while the reference was missing");
    check(dcode_lost == dl0, $sformatf("ssc_lor: the DTC code changed %0d times while the reference was missing", dcode_lost - dl0));
    check(swal_lost == sl0, $sformatf("ssc_lor: swal high at %0d fb edges with lor up", swal_lost - sl0));
    ref_run = 1;
    wait_flag(1, 5000.0, w);
    check(w >= 0.0, "ssc_lor: no relock within 5 us of the reference's return");
    if (w >= 0.0) int_relock("ssc_lor");
    check(lor === 1'b0, "ssc_lor: lor still high after the relock");
    ssc_wait_on(400, j0, seen);
    check(seen, "ssc_lor: SSC not again within 400 periods of the relock");
    if (seen) begin ssc_j0 = j0; ssc_first("ssc_lor", j0); end
    check(vt_rises == vts && code_moves == moves, "ssc_lor: a search step after the reference's return");
    $display("case ssc_lor: %s (relock %0.1f ns after the return)", (fails == f0 && cfail == c0) ? "pass" : "FAIL", w);
  endtask

  // standby in SSC mode (300 periods into the profile): within four periods the loops, the gate and lock off
  // and ssc_on low; band code kept; on the exit no search step, the relock in integer mode within the
  // integer mode's 1.5 us, and SSC again from zero spread
  task automatic ssc_stby();
    real w;
    integer f0, c0, moves, vts, j0;
    bit seen;
    reg [4:0] b0;
    reg d0;
    reg [7:0] bd;
    f0 = fails; c0 = cfail;
    check(ssc_j0 >= 0 && dut.ssc_on === 1'b1, "ssc_stby: not in SSC at the start");
    if (ssc_j0 >= 0) wait_periods(ssc_j0, 300);
    b0 = band; d0 = dlsb; moves = code_moves; vts = vt_rises;
    stby_req = 1;
    #(4 * period * 1e9 + 20.0);
    check(gate_en === 1'b0 && ss_en === 1'b0 && fll_en === 1'b0 && lock === 1'b0,
          $sformatf("ssc_stby: gate %b ss %b fll %b lock %b four periods after stby_req", gate_en, ss_en, fll_en, lock));
    reg_read(2'd1, bd);
    check(bd[7] === 1'b0, "ssc_stby: ssc_on still high in standby");
    #(2000.0);
    check(band === b0 && dlsb === d0, "ssc_stby: the band code changed in standby");
    stby_req = 0;
    wait_flag(1, 5000.0, w);
    check(w >= 0.0 && w <= 1500.0, $sformatf("ssc_stby: relock %0.1f ns after the exit (limit 1500)", w));
    if (w >= 0.0) int_relock("ssc_stby");
    ssc_wait_on(400, j0, seen);
    check(seen, "ssc_stby: SSC not again within 400 periods of the relock");
    if (seen) begin ssc_j0 = j0; ssc_first("ssc_stby", j0); end
    check(vt_rises == vts && code_moves == moves, "ssc_stby: a search step after the exit");
    $display("case ssc_stby: %s (relock %0.1f ns after the exit)", (fails == f0 && cfail == c0) ? "pass" : "FAIL", w);
  endtask

  // after ssc_en's clear at rising edge count t0, m0 steps down the profile: ret, the periods until the
  // 16-period mean is back within 40 ppm of N f_ref, and off, until ssc_on reads low (-1: not within m0 + 300)
  task automatic slope_return(input integer t0, input real m0, output integer ret, output integer off);
    ret = -1; off = -1;
    while (per_n - t0 < m0 + 300 && (ret < 0 || off < 0)) begin
      @(posedge ref_o);
      #0.01;
      if (ret < 0 && rel(f16) >= -40e-6 && rel(f16) <= 40e-6) ret = per_n - t0;
      if (off < 0 && dut.ssc_on !== 1'b1) off = per_n - t0;
    end
  endtask

  // ssc_en cleared 250 periods into the profile (going down): the ring returns along the profile's slope
  // (back within 40 ppm of N f_ref after 0.7 to 1 times the periods the spread took at 6.25 ppm a period, not
  // at once), ssc_on falls, and the DTC code holds for 100 periods with the ring at N f_ref; lock held, no
  // helper pulse, no period over N f_ref by more than 20 ppm
  task automatic ssc_disable();
    integer f0, c0, t0, ret, off, k, held;
    real r0, m0;
    reg [11:0] code0;
    reg [7:0] bd;
    f0 = fails; c0 = cfail;
    check(ssc_j0 >= 0 && dut.ssc_on === 1'b1, "ssc_disable: not in SSC at the start");
    if (ssc_j0 >= 0) wait_periods(ssc_j0, 250);
    r0 = rel(f16);
    m0 = -r0 / SSC_STEP;
    check(m0 >= 150.0, $sformatf("ssc_disable: the spread %0.4f %% before the clear, 250 periods into the profile", -r0 * 100.0));
    watch_start();
    t0 = per_n;
    reg_write(2'd0, 8'd4 | 8'd3);
    slope_return(t0, m0, ret, off);
    check(ret >= 0.7 * m0 - 20.0 && ret <= m0 + 100.0,
          $sformatf("ssc_disable: back at N f_ref %0d periods after the clear, from %0.4f %% (%0.0f periods of the profile)", ret,
                    -r0 * 100.0, m0));
    check(off >= 0, "ssc_disable: ssc_on still high");
    reg_read(2'd1, bd);
    check(bd[7] === 1'b0, "ssc_disable: BAND reads ssc_on after the return");
    code0 = dcode; held = 1;
    for (k = 0; k < 100; k++) begin
      @(posedge ref_o);
      #0.01;
      if (dcode !== code0 || rel(f16) > 40e-6 || rel(f16) < -40e-6) held = 0;
    end
    check(held, $sformatf("ssc_disable: the code (%0d) or the ring's frequency (%+0.1f ppm) did not hold after the return", code0, rel(f16) * 1e6));
    watch_check("ssc_disable");
    $display("case ssc_disable: %s (from %0.4f %%: at N f_ref after %0d periods, ssc_on low after %0d, code held at %0d; %s)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", -r0 * 100.0, ret, off, code0, watch_text());
  endtask

  // from a power-on at N = 16 and its lock (the last case, so that the cases before it run as they did
  // without it): the band in use taken as the override (BAND, then CTRL with band_ovr, recal and ssc_en): relock, SSC
  // again; 0.15 % down the profile ssc_en cleared by a CTRL write that keeps band_ovr set: that write
  // sets no override (the band stays), so the ring returns along the profile's slope as in ssc_disable, not
  // at once; ssc_on falls; no event, no period over N f_ref by more than 20 ppm. Then band_ovr is cleared
  // (no restart: the override in use stays until the next one)
  task automatic ssc_ovr_keep();
    real w, r0, m0;
    integer f0, c0, j0, t0, ret, off;
    bit seen;
    reg [7:0] bd;
    f0 = fails; c0 = cfail;
    power_on(16, w);
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, "ssc_ovr_keep: no lock at N = 16");
    #(1000.0);
    reg_read(2'd1, bd);
    reg_write(2'd1, {2'b00, bd[5:0]});
    reg_write(2'd0, 8'h80 | 8'h20 | 8'h10 | 8'd4 | 8'd3);
    wait_relock(20000.0, w);
    check(w >= 0.0, "ssc_ovr_keep: no lock after the override's restart");
    ssc_wait_on(600, j0, seen);
    check(seen, "ssc_ovr_keep: SSC not again within 600 periods of the lock with the override");
    ret = -1; off = -1; r0 = 0.0; m0 = 0.0;
    if (seen) begin
      ssc_j0 = j0;
      // past the start-up estimate (a power-on's first entry measures the gain first) and 0.15 % down
      while (per_n - j0 < 1200 && rel(f16) > -240.0 * SSC_STEP) begin @(posedge ref_o); #0.01; end
      r0 = rel(f16);
      m0 = -r0 / SSC_STEP;
      check(m0 >= 150.0, $sformatf("ssc_ovr_keep: the spread %0.4f %% before the clear, %0d periods after ssc_on", -r0 * 100.0, per_n - j0));
      watch_start();
      t0 = per_n;
      reg_write(2'd0, 8'h10 | 8'd4 | 8'd3);
      slope_return(t0, m0, ret, off);
      check(ret >= 0.7 * m0 - 20.0 && ret <= m0 + 100.0,
            $sformatf("ssc_ovr_keep: back at N f_ref %0d periods after the clear with band_ovr kept, from %0.4f %% (%0.0f periods of the profile)",
                      ret, -r0 * 100.0, m0));
      check(off >= 0, "ssc_ovr_keep: ssc_on still high");
      watch_check("ssc_ovr_keep");
    end
    reg_write(2'd0, 8'd4 | 8'd3);
    $display("case ssc_ovr_keep: %s (relock with the override %0.1f ns after the write; from %0.4f %%: at N f_ref after %0d periods, ssc_on low after %0d; %s)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", w, -r0 * 100.0, ret, off, watch_text());
  endtask

  // a new N (10) written in SSC mode (ssc_en kept): SSC stops first (the divider's ratio changes only with
  // ssc_on and lock low), relock at 10 f_ref in integer mode, then SSC again (the start-up estimate at the
  // new N) from zero spread, going down (past 0.2 % in 700 periods), no event, no period over N f_ref by
  // more than 20 ppm (at N = 10 a wrap's two ring periods, 4 ns, lie far beyond the helper's dead zone, so a
  // swallow out of step with the code's drop gives helper pulses)
  task automatic ssc_new_n();
    real w;
    integer f0, c0, j0, e0, s0;
    bit seen;
    f0 = fails; c0 = cfail;
    reg_write(2'd0, 8'h80 | 8'd4 | 8'd3);
    ssc_wait_on(400, j0, seen);
    check(seen, "ssc_new_n: ssc_on not read high within 400 periods of the request");
    if (seen) wait_periods(j0, 250);
    e0 = n_early; s0 = n_ssc;
    reg_write(2'd0, 8'h80 | 8'd4 | 8'd0);
    wait_relock(20000.0, w);
    check(w >= 0.0, "ssc_new_n: no lock at N = 10");
    check(n_ssc == s0 && n_early == e0, $sformatf("ssc_new_n: the divide ratio changed %0d time(s) with ssc_on high, %0d with lock high",
                                                  n_ssc - s0, n_early - e0));
    if (w >= 0.0) int_relock("ssc_new_n");
    ssc_wait_on(400, j0, seen);
    check(seen, "ssc_new_n: SSC not again within 400 periods of the lock at N = 10");
    watch_start();
    if (seen) begin
      ssc_j0 = j0;
      ssc_first("ssc_new_n", j0);
      wait_periods(j0, 700);
      check(sw_min16 < -0.002, $sformatf("ssc_new_n: the ring's lowest 16-period mean %+0.4f %% in 700 periods of SSC at N = 10", sw_min16 * 100.0));
    end
    watch_check("ssc_new_n");
    $display("case ssc_new_n: %s (lock at N = 10 %0.1f ns after the write; %s)", (fails == f0 && cfail == c0) ? "pass" : "FAIL", w,
             watch_text());
  endtask

  // ssc_en written with nsel at power-on, before any lock: until lock the profile is off (ssc_on low), the
  // DTC code constant and swal low, the ring at N f_ref at the lock; ssc_on only after lock, from zero spread
  task automatic ssc_early();
    real w, t0w;
    integer f0, c0, j0, jl, on_early, sw_early, code_moves_early;
    bit seen;
    reg [11:0] code0;
    f0 = fails; c0 = cfail;
    pgood = 0;
    #(5 * period * 1e9);
    pgood = 1;
    repeat (3) @(posedge ref_o);
    reg_write(2'd0, 8'h80 | 8'd4 | 8'd3);
    code0 = dcode; on_early = 0; sw_early = 0; code_moves_early = 0;
    t0w = $realtime;
    while ($realtime - t0w < 20000.0 && lock !== 1'b1) begin
      @(posedge ref_o or posedge lock or posedge swal);
      #0.01;
      if (lock !== 1'b1) begin
        if (dut.ssc_on === 1'b1) on_early = on_early + 1;
        if (swal === 1'b1) sw_early = sw_early + 1;
        if (dcode !== code0) code_moves_early = code_moves_early + 1;
      end
    end
    w = (lock === 1'b1) ? $realtime - t0w : -1.0;
    jl = per_n;
    check(w >= 0.0, "ssc_early: no lock within 20 us");
    check(on_early == 0 && sw_early == 0 && code_moves_early == 0,
          $sformatf("ssc_early: before lock ssc_on seen high %0d times, swal %0d, the DTC code moved %0d times", on_early, sw_early,
                    code_moves_early));
    if (w >= 0.0) int_relock("ssc_early");
    ssc_wait_on(400, j0, seen);
    check(seen, "ssc_early: SSC not within 400 periods of the lock");
    if (seen) ssc_first("ssc_early", j0);
    $display("case ssc_early: %s (lock %0.1f ns after the write, ssc_on read %0d periods after the lock)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", w, seen ? j0 - jl : -1);
  endtask

  // the DTC's delay (s) on its falling edge (the sampling edge) at a real code, the table as the model holds it
  function automatic real dtc_fall(input real c);
    integer k;
    real a;
    k = 0;
    while (k < m.u_dtc.nrow - 2 && c > m.u_dtc.rc[k + 1]) k++;
    a = (c - m.u_dtc.rc[k]) / (m.u_dtc.rc[k + 1] - m.u_dtc.rc[k]);
    return m.u_dtc.rf[k] + a * (m.u_dtc.rf[k + 1] - m.u_dtc.rf[k]);
  endfunction
  // the gain the logic's word should hold: the codes g above code `low` whose falling-edge delay is one
  // wrap span, 2 / (N f_ref) (bisection)
  function automatic real dtc_true_gain(input integer low, input integer n);
    real lo, hi, mid, span;
    integer k;
    span = 2.0 * period / n;
    lo = 0.0; hi = m.u_dtc.rc[m.u_dtc.nrow - 1] - low;
    for (k = 0; k < 60; k++) begin
      mid = (lo + hi) / 2.0;
      if (dtc_fall(low + mid) - dtc_fall(low) < span) lo = mid; else hi = mid;
    end
    return (lo + hi) / 2.0;
  endfunction

  // calibration from a 10 % gain error: the model's DTC table scaled by 1.1 (its delay per code 10 % over
  // the logic's design LSB), a power-on, ssc_en written in lock: 200 us later the logic's gain word within
  // 0.2 % of the table's (ssc_calibration), ssc_cal set, ssc_err clear; over the 200 us no lock drop, helper
  // pulse, slip or afc_err and no period over N f_ref by more than 20 ppm (N = 16 only: 200 us of SSC)
  task automatic ssc_cal();
    real t_p, w, g, gt;
    integer f0, c0, k;
    reg [7:0] bd, lc;
    f0 = fails; c0 = cfail;
    pgood = 0;
    #(2 * period * 1e9);
    for (k = 0; k < m.u_dtc.nrow; k++) begin
      m.u_dtc.rr[k] = m.u_dtc.rr[k] * CAL_SCALE;
      m.u_dtc.rf[k] = m.u_dtc.rf[k] * CAL_SCALE;
    end
    power_on(16, t_p);
    wait_flag(1, 20000.0, w);
    check(w >= 0.0, "ssc_cal: no lock at N = 16");
    #(1000.0);
    watch_start();
    reg_write(2'd0, 8'h80 | 8'd4 | 8'd3);
    #(CAL_NS);
    g = dut.u_ssc.g / 16.0;
    gt = dtc_true_gain(CODE_INT, 16);
    reg_read(2'd1, bd);
    reg_read(2'd3, lc);
    watch_check("ssc_cal");
    check(g / gt - 1.0 <= CAL_TOL && g / gt - 1.0 >= -CAL_TOL,
          $sformatf("ssc_cal: the gain word %0.4f codes against the table's %0.4f (%+0.3f %%, limit %0.1f %%) 200 us after the request",
                    g, gt, (g / gt - 1.0) * 100.0, CAL_TOL * 100.0));
    check(bd[6] === 1'b1 && lc[7] === 1'b0, $sformatf("ssc_cal: ssc_cal %b ssc_err %b 200 us after the request", bd[6], lc[7]));
    $display("case ssc_cal: %s (table x %0.2f: gain word %0.4f codes, the table's %0.4f, %+0.3f %%; %s)",
             (fails == f0 && cfail == c0) ? "pass" : "FAIL", CAL_SCALE, g, gt, (g / gt - 1.0) * 100.0, watch_text());
    pgood = 0;
    #(2 * period * 1e9);
    for (k = 0; k < m.u_dtc.nrow; k++) begin
      m.u_dtc.rr[k] = m.u_dtc.rr[k] / CAL_SCALE;
      m.u_dtc.rf[k] = m.u_dtc.rf[k] / CAL_SCALE;
    end
  endtask

  task automatic ssc_cases();
    check(m.u_dtc.used == 1, "the SSC cases need the DTC's table (+dtc=FILE): the model has no DTC in its reference path");
    pgood = 0;
    #(2 * period * 1e9);
    period = 1.0 / m.f_ref;
    ssc_entry();
    ssc_lor();
    ssc_stby();
    ssc_disable();
    ssc_new_n();
    ssc_early();
    ssc_cal();
    ssc_ovr_keep();
  endtask

  initial begin : main
    integer n, c, k;
    bit locked;
    real lo, hi, f;
    string part;
    fails = 0;
    if (!$value$plusargs("part=%s", part)) part = "all";
    if (part != "all" && part != "int" && part != "ssc") $fatal(1, "logic_tb: +part must be all, int or ssc, not %s", part);
    wait (m.ready);
    #1;
    period = 1.0 / m.f_ref;
    ref_run = 1;
    if (part != "ssc") begin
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
        stby_shift();
        stby_long();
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
    end
    if (part != "int") ssc_cases();
    pgood = 0;
    #100;
    check(chk.gate_pulses > 0, "no clk_out pulse was judged by the gate checks");
    $display("clk_out pulses judged %0d: %0d runt, %0d cut", chk.gate_pulses, chk.n_runt, chk.n_cut);
    $display("model assertion failures %0d, checks failures %0d, case failures %0d", mfail, cfail, fails);
    $display("failures = %0d", fails + mfail + cfail);
    $finish;
  end
endmodule
