`timescale 1ns/1ps
// ctrl_tb: a directed, self-checking bench of pll_ctrl around a crude behavioural loop (Icarus,
// iverilog -g2012). It is the logic designer's own test, not the project's model: the ring, the
// dividers, the helper and the sub-sampling loop below are a few lines each, with round figures.
//
// The loop, stepped every DT = 20 ps:
//  - ring: f(c, v) = F_LO * R^c * (1 + SPAN * (v - VL)/(VH - VL)), c = band + dlsb (R = 1.035, a
//    band step of 3.5 %; SPAN = 9 %, so adjacent bands overlap by 5.5 % of f, 61 % of a span);
//    no oscillation while ring_en is low. The ring's phase theta is in cycles.
//  - div2 toggles on each ring cycle and is never reset (its phase at t = 0 is drawn from a fixed
//    seed); divn counts div2's rising edges while div_rstb is high and gives its first rising
//    edge on the third one after the release, 0.3 ns late (a release latency of 4 to 6 ring
//    periods plus 0.3 ns, as the divider bench's 2.1 to 2.2 divn input cycles plus div2's phase).
//  - helper: a tri-state PFD with a dead zone DZ = 1.5 ns (an output pulse only for the part of
//    a state longer than DZ), reset while fll_en is low; its pump I_FLL = 10 uA into C = 5.3 pF,
//    with 0.5 V on vctrl while a pulse lasts (a filter resistor of 50 kohm: more damping than
//    the IP's first-cut 18 kohm, so that this crude loop settles; its dynamics are not the IP's).
//  - sub-sampling loop (while ss_en is high): at each ref edge the ring's phase error
//    phi = theta - round(theta) moves vctrl by -KI sin(2 pi phi) and theta by -KPH sin(2 pi phi).
//  - vtsw: vctrl follows VL with a 1 ns and VH with a 10 ns time constant while vt_lo or vt_hi.
//  - standby: vctrl drifts down by 4 mV/us (the sub-sampling pumps' leak at ff, 125 C).
// Cases (each from a reset): cold start at N = 16, 10, 12 and 14; a target below and above
// every band (afc_err, never a lock); loss of reference in lock, and its return; standby and
// exit; a recal by register; register read-back; a forced false lock (N = 10, DZ = 0.9 ns and
// a 1.0 ns divider delay: every sub-sampling lock point puts fb 1.0 ns from ref, outside the dead
// zone), where the helper must stand aside and the loop lock.
// +sweep runs the band search alone over targets spread across a band step instead.
// Prints each check, then "ctrl_failures = N"; exits through $finish.
module ctrl_tb;
  // ---- loop figures ----
  localparam real DT     = 0.02;      // ns
  localparam real VL     = 0.6, VH = 1.2;
  localparam real R      = 1.035, SPAN = 0.09;
  localparam real I_FLL  = 10e-6, C_F = 5.3e-12, VR1 = 0.5;
  localparam real KI     = 0.004, KPH = 0.15;
  localparam real LEAK   = 4e-3;      // V/us
  localparam real TREF   = 20.0;      // ns

  real f_lo = 400e6;                  // ring at code 0, VL, Hz
  real DZ = 1.5;                      // helper dead zone, ns
  real fb_dly = 0.3;                  // divn's output delay, ns
  real vctrl = 0.0, theta = 0.0;
  bit  ref_run = 1'b1;

  // ---- DUT ----
  logic ref_i = 1'b0, fb_i = 1'b0, up_o = 1'b0, dn_o = 1'b0, pgood = 1'b0, stby_req = 1'b0;
  logic reg_cs = 1'b0, reg_we = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'h00;
  wire [4:0] band;
  wire dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en, ring_en, bias_en, div_rstb, gate_en, pw1, pw0;
  wire lock, lor, afc_err;
  wire [11:0] dcode;    // the spread-spectrum mode's ports: cmp held low, the outputs unused (no DTC here)
  wire dtc_en, swal;
  wire cmp = 1'b0;
  wire [7:0] rdata;

  pll_ctrl dut (
    .\ref (ref_i), .fb(fb_i), .fll_up(up_o), .fll_dn(dn_o), .pgood(pgood), .stby_req(stby_req),
    .reg_cs(reg_cs), .reg_we(reg_we), .reg_addr1(addr[1]), .reg_addr0(addr[0]),
    .reg_wdata7(wdata[7]), .reg_wdata6(wdata[6]), .reg_wdata5(wdata[5]), .reg_wdata4(wdata[4]),
    .reg_wdata3(wdata[3]), .reg_wdata2(wdata[2]), .reg_wdata1(wdata[1]), .reg_wdata0(wdata[0]),
    .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]), .band0(band[0]),
    .dlsb(dlsb), .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi), .fll_en(fll_en),
    .ss_en(ss_en), .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb),
    .gate_en(gate_en), .pw1(pw1), .pw0(pw0),
    .reg_rdata7(rdata[7]), .reg_rdata6(rdata[6]), .reg_rdata5(rdata[5]), .reg_rdata4(rdata[4]),
    .reg_rdata3(rdata[3]), .reg_rdata2(rdata[2]), .reg_rdata1(rdata[1]), .reg_rdata0(rdata[0]),
    .lock(lock), .lor(lor), .afc_err(afc_err),
    .cmp(cmp), .dcode11(dcode[11]), .dcode10(dcode[10]), .dcode9(dcode[9]), .dcode8(dcode[8]), .dcode7(dcode[7]),
    .dcode6(dcode[6]), .dcode5(dcode[5]), .dcode4(dcode[4]), .dcode3(dcode[3]), .dcode2(dcode[2]), .dcode1(dcode[1]),
    .dcode0(dcode[0]), .dtc_en(dtc_en), .swal(swal));

  // ---- reference ----
  real t_last_ref = 0.0;
  always begin
    #(TREF / 2);
    if (ref_run) begin
      ref_i = ~ref_i;
      if (ref_i) t_last_ref = $realtime;
    end else if (ref_i) ref_i = 1'b0;
  end

  // ---- ring, dividers, helper, sub-sampling loop ----
  function automatic real fring(input int c, input real v);
    real f;
    f = f_lo * (R ** c) * (1.0 + SPAN * (v - VL) / (VH - VL));
    return (f < 0.0) ? 0.0 : f;
  endfunction

  int  d2 = 0, dcnt = 0;
  bit  up_s = 0, dn_s = 0, ref_p = 0, fb_p = 0;
  real t_up = 0.0, t_dn = 0.0;
  int  mdiv;
  bit  in_stby_leak;

  always begin
    real v_eff, f, th0, now, phi;
    #(DT);
    now = $realtime;
    mdiv = {ndiv1, ndiv0} + 5;
    // PFD state from this step's edges
    if (!fll_en) begin
      up_s = 0; dn_s = 0;
    end else begin
      if (ref_i && !ref_p && !up_s) begin up_s = 1; t_up = now; end
      if (fb_i && !fb_p && !dn_s) begin dn_s = 1; t_dn = now; end
      if (up_s && dn_s) begin up_s = 0; dn_s = 0; end
    end
    up_o = up_s && (now - t_up >= DZ);
    dn_o = dn_s && (now - t_dn >= DZ);
    // sub-sampling loop at the ref edge
    if (ref_i && !ref_p && ss_en) begin
      phi = theta - $floor(theta + 0.5);
      vctrl = vctrl - KI * $sin(6.283185307 * phi);
      theta = theta - KPH * $sin(6.283185307 * phi);
    end
    ref_p = ref_i;
    fb_p  = fb_i;
    // vctrl
    if (up_o) vctrl = vctrl + I_FLL * DT * 1e-9 / C_F;
    if (dn_o) vctrl = vctrl - I_FLL * DT * 1e-9 / C_F;
    if (vt_lo) vctrl = vctrl + (VL - vctrl) * DT / 1.0;
    if (vt_hi) vctrl = vctrl + (VH - vctrl) * DT / 10.0;
    if (!ring_en && bias_en) vctrl = vctrl - LEAK * DT * 1e-3;
    if (vctrl < 0.0) vctrl = 0.0;
    if (vctrl > 1.8) vctrl = 1.8;
    v_eff = vctrl + (up_o ? VR1 : 0.0) - (dn_o ? VR1 : 0.0);
    // ring and dividers
    if (ring_en) begin
      f = fring(band + dlsb, v_eff);
      th0 = theta;
      theta = theta + f * DT * 1e-9;
      if ($floor(theta) > $floor(th0)) begin
        d2 = 1 - d2;
        if (d2 == 1 && div_rstb) begin
          dcnt = (dcnt + 1) % mdiv;
          fb_i <= #(fb_dly) (dcnt < mdiv / 2);
        end
      end
    end
    if (!div_rstb) begin
      dcnt = mdiv - 3;
      fb_i <= #(fb_dly) 1'b0;
    end
  end

  // ---- checks ----
  int failures = 0;
  task automatic check(input bit ok, input string what);
    if (ok) $display("ok   %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  // search activity and band changes, for the no-search checks
  int busy_rises = 0, band_changes = 0;
  logic busy_p = 1'b0;
  logic [5:0] band_p = 6'd0;
  always @(posedge ref_i) begin
    if (dut.afc_busy && !busy_p) busy_rises++;
    busy_p = dut.afc_busy;
    if ({band, dlsb} !== band_p) band_changes++;
    band_p = {band, dlsb};
  end

  // fights seen by the sequencer since the last reset
  int fights = 0;
  always @(posedge ref_i) if (!pgood) fights = 0; else if (dut.fight_ack) fights++;

  // gate against ring: the gate must never be open while the ring is off
  int gate_ring_errors = 0;
  always @(negedge ring_en) if (gate_en) gate_ring_errors++;

  task automatic reg_write(input logic [1:0] a, input logic [7:0] d);
    @(negedge ref_i);
    addr = a; wdata = d; reg_cs = 1'b1; reg_we = 1'b1;
    @(negedge ref_i);
    reg_cs = 1'b0; reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [1:0] a, output logic [7:0] d);
    @(negedge ref_i);
    addr = a; reg_cs = 1'b1; reg_we = 1'b0;
    #1 d = rdata;
    reg_cs = 1'b0;
  endtask

  task automatic do_reset(input int d2_phase);
    pgood = 1'b0;
    stby_req = 1'b0;
    ref_run = 1'b1;
    vctrl = 0.0;
    theta = 0.37;
    d2 = d2_phase;
    repeat (5) @(posedge ref_i);
    #3 pgood = 1'b1;
  endtask

  // wait for lock or a timeout (ns); returns the time of lock, or -1
  task automatic wait_lock(input real timeout, output real t);
    real t0;
    t0 = $realtime;
    t = -1.0;
    while ($realtime - t0 < timeout && !lock) #1;
    if (lock) t = $realtime;
  endtask

  // the code found against the model: the target must lie in [f(c, VL) - 1.5 %, f(c, VH) + 1.5 %]
  function automatic bit band_ok(input real target);
    real lo, hi;
    lo = fring(band + dlsb, VL);
    hi = fring(band + dlsb, VH);
    return (target >= lo * 0.985) && (target <= hi * 1.015);
  endfunction

  task automatic cold_start(input int nsel, input real flo, input int ph, input string name,
                            input bit timed = 1'b1);
    real t_p, t_l, target;
    f_lo = flo;
    do_reset(ph);
    t_p = $realtime;
    repeat (4) @(posedge ref_i);                  // reset is released two ref edges after pgood
    if (nsel != 3) reg_write(2'd0, {2'b00, 2'b00, 2'b01, nsel[1:0]});
    target = 50e6 * 2 * (nsel + 5);
    wait_lock(8000.0, t_l);
    check(t_l > 0.0, $sformatf("%s: lock at N = %0d", name, 2 * (nsel + 5)));
    if (t_l > 0.0) begin
      $display("     %s: cold start to lock %.2f us, band %0d dlsb %0d, vctrl %.3f V, fights %0d, aside %0d",
               name, (t_l - t_p) / 1000.0, band, dlsb, vctrl, fights, dut.aside);
      if (timed) check((t_l - t_p) <= 5000.0, $sformatf("%s: cold start within 5 us", name));
      check(band_ok(target), $sformatf("%s: the target lies in the band's VL..VH window", name));
      check(!afc_err && !lor, $sformatf("%s: no afc_err, no lor", name));
      repeat (3) @(posedge ref_i);
      check(gate_en === 1'b1, $sformatf("%s: gate open after lock", name));
    end
  endtask

  // +sweep: the band search alone, over targets spread across one band step of the ring model
  // (SWEEP_POINTS values of F_LO) at each N and both div2 phases: the target must lie in the
  // found band's VL..VH window within 1.5 %, and the search's duration is recorded.
  localparam int SWEEP_POINTS = 16;
  task automatic sweep();
    real t0, dur, worst, target, sum;
    int n_runs;
    worst = 0.0; sum = 0.0; n_runs = 0;
    for (int nsel = 0; nsel < 4; nsel++)
      for (int p = 0; p < SWEEP_POINTS; p++)
        for (int ph = 0; ph < 2; ph++) begin
          f_lo = 380e6 * (R ** (real'(p) / SWEEP_POINTS));
          do_reset(ph);
          theta = 0.13 + 0.29 * p;
          repeat (4) @(posedge ref_i);
          if (nsel != 3) reg_write(2'd0, {2'b00, 2'b00, 2'b01, 2'(nsel)});
          target = 50e6 * 2 * (nsel + 5);
          wait (dut.afc_busy === 1'b1);
          t0 = $realtime;
          wait (dut.afc_busy === 1'b0);
          dur = $realtime - t0;
          sum += dur; n_runs++;
          if (dur > worst) worst = dur;
          check(!afc_err && band_ok(target),
                $sformatf("sweep N=%0d f_lo=%.1f MHz div2=%0d: band %0d+%0d (%.1f..%.1f MHz) for %.0f MHz, %.2f us",
                          2 * (nsel + 5), f_lo / 1e6, ph, band, dlsb, fring(band + dlsb, VL) / 1e6,
                          fring(band + dlsb, VH) / 1e6, target / 1e6, dur / 1000.0));
        end
    $display("     sweep: %0d searches, longest %.2f us, mean %.2f us", n_runs, worst / 1000.0,
             sum / n_runs / 1000.0);
  endtask

  initial begin
    real t_l, t_stop, t_lor, t_lock_fall, t_exit;
    logic [7:0] d;
    logic [5:0] band_at;
    int bc0, br0;

    if ($test$plusargs("sweep")) begin
      sweep();
      $display("ctrl_failures = %0d", failures);
      $finish;
    end

    // ---- cold starts ----
    cold_start(3, 400e6, 0, "N=16");
    cold_start(0, 400e6, 1, "N=10");
    cold_start(1, 430e6, 0, "N=12");
    cold_start(2, 370e6, 1, "N=14");

    // ---- register read-back (in lock, N = 14 from the last case) ----
    reg_read(2'd2, d);
    check(d[0] === 1'b1 && d[7:4] === 4'd7, "STATUS reads lock and the locked state");
    reg_read(2'd1, d);
    check(d[5:0] === {dlsb, band}, "BAND reads the band in use");
    reg_write(2'd3, 8'd24);
    reg_read(2'd3, d);
    check(d === 8'd24, "LOCKCFG reads back");
    reg_read(2'd0, d);
    // the last case wrote nsel = 2 with pw_keep = 0, so pw followed nsel (regs: a CTRL write sets pw to
    // nsel unless pw_keep is set)
    check(d === 8'h0a, $sformatf("CTRL reads nsel = 2, pw = 2 (pw follows nsel), band_ovr = 0 (0x%02h)", d));

    // ---- recal by register: a search again, then lock ----
    br0 = busy_rises;
    reg_write(2'd0, 8'h26);
    @(posedge ref_i); @(posedge ref_i);
    check(gate_en === 1'b0, "recal: the gate closes");
    wait_lock(8000.0, t_l);
    check(t_l > 0.0 && busy_rises == br0 + 1, "recal: one search, lock again");

    // ---- loss of reference, in lock at N = 16 ----
    cold_start(3, 400e6, 1, "N=16 (lor case)");
    repeat (40) @(posedge ref_i);
    @(posedge ref_i);
    #(TREF / 2 + 1) ref_run = 1'b0;                // the next rising edge is the first missing
    t_stop = t_last_ref + TREF;
    band_at = {band, dlsb};
    bc0 = band_changes;
    br0 = busy_rises;
    t_lor = -1.0; t_lock_fall = -1.0;
    while ($realtime - t_stop < 400.0) begin
      #0.05;
      if (lor && t_lor < 0.0) t_lor = $realtime;
      if (!lock && t_lock_fall < 0.0) t_lock_fall = $realtime;
    end
    check(t_lor > 0.0, "lor: rises while the reference is missing");
    check(t_lock_fall > 0.0, "lor: lock falls");
    if (t_lor > 0.0)
      $display("     lor %.2f periods after the first missing edge, lock fell at %.2f",
               (t_lor - t_stop) / TREF, (t_lock_fall - t_stop) / TREF);
    check(t_lor > 0.0 && (t_lor - t_stop) <= 4.0 * TREF, "lor: within four reference periods");
    check(t_lock_fall > 0.0 && (t_lock_fall - t_stop) <= 4.0 * TREF,
          "lor: lock falls within four reference periods");
    check(fll_en === 1'b0, "lor: helper off");
    #600;
    check({band, dlsb} === band_at, "lor: band code frozen");
    ref_run = 1'b1;                                // the reference returns
    wait_lock(3000.0, t_l);
    check(t_l > 0.0, "lor: relock after the reference returns");
    check(busy_rises == br0 && {band, dlsb} === band_at, "lor: no band search on return");
    check(!lor, "lor: cleared");

    // ---- standby ----
    repeat (20) @(posedge ref_i);
    br0 = busy_rises;
    band_at = {band, dlsb};
    stby_req = 1'b1;
    repeat (6) @(posedge ref_i);
    check(gate_en === 1'b0 && ring_en === 1'b0 && ss_en === 1'b0 && fll_en === 1'b0,
          "stby: gate, ring, pumps and helper off");
    check(bias_en === 1'b1, "stby: bias stays on (default)");
    check(!lock, "stby: no lock flag");
    #2000;
    stby_req = 1'b0;
    t_exit = $realtime;
    wait_lock(3000.0, t_l);
    check(t_l > 0.0, "stby: relock after exit");
    if (t_l > 0.0) $display("     relock from standby %.2f us, helper aside %0d", (t_l - t_exit) / 1000.0, dut.aside);
    check(t_l > 0.0 && (t_l - t_exit) <= 1500.0, "stby: relock within 1.5 us");
    check(busy_rises == br0 && {band, dlsb} === band_at, "stby: no band search, codes kept");
    check(gate_ring_errors == 0, "gate closed whenever the ring stopped");

    // ---- lock lost while the helper stands aside: vctrl kicked by 0.3 V (5 % in frequency) ----
    repeat (40) @(posedge ref_i);
    check(dut.aside === 1'b1 && lock === 1'b1, "kick: locked with the helper aside before the kick");
    vctrl = vctrl + 0.3;
    t_exit = $realtime;
    t_lock_fall = -1.0;
    while ($realtime - t_exit < 3000.0 && t_lock_fall < 0.0) begin
      #1;
      if (!lock) t_lock_fall = $realtime;
    end
    check(t_lock_fall > 0.0, "kick: the slip monitor drops lock");
    if (t_lock_fall > 0.0) $display("     kick: lock fell %.2f us after it", (t_lock_fall - t_exit) / 1000.0);
    wait_lock(8000.0, t_l);
    check(t_l > 0.0 && band_ok(50e6 * 2 * ({ndiv1, ndiv0} + 5)), "kick: relock through the helper");

    // ---- a standby of 8 us (under KEPT_MAX, 60 us: the relock on the sub-sampling loop alone) ----
    repeat (20) @(posedge ref_i);
    br0 = busy_rises;
    band_at = {band, dlsb};
    stby_req = 1'b1;
    #8000;
    stby_req = 1'b0;
    t_exit = $realtime;
    wait_lock(5000.0, t_l);
    check(t_l > 0.0, "long stby: relock after exit");
    if (t_l > 0.0) $display("     relock from an 8 us standby %.2f us, helper aside %0d", (t_l - t_exit) / 1000.0,
                            dut.aside);
    check(busy_rises == br0 && {band, dlsb} === band_at, "long stby: no band search, codes kept");

    // ---- forced false lock: helper and pumps would hold against each other ----
    DZ = 0.9; fb_dly = 1.0;
    cold_start(0, 400e6, 0, "N=10 false lock", 1'b0);   // the remedy's time is printed
    check(dut.aside === 1'b1 && fll_en === 1'b0 && ss_en === 1'b1,
          "false lock: the helper stands aside, the sub-sampling loop holds");
    DZ = 1.5; fb_dly = 0.3;

    // ---- targets outside every band ----
    f_lo = 900e6;                                  // f(0, VL) = 900 MHz > 800 MHz
    do_reset(0);
    #8000;
    check(afc_err === 1'b1, "out of range, low: afc_err");
    check(lock === 1'b0 && gate_en === 1'b0, "out of range, low: no lock, gate closed");
    f_lo = 150e6;                                  // f(32, VH) = 487 MHz < 800 MHz
    do_reset(1);
    #8000;
    check(afc_err === 1'b1, "out of range, high: afc_err");
    check(lock === 1'b0 && gate_en === 1'b0, "out of range, high: no lock, gate closed");

    $display("ctrl_failures = %0d", failures);
    $finish;
  end

  // +trace: the loop's state every 100 ns
  initial if ($test$plusargs("trace"))
    forever begin
      #100;
      $display("t=%8.1f st=%0d band=%0d dl=%0d vt=%b%b v=%.3f f=%.1fMHz fll=%b ss=%b lock=%b busy=%b",
               $realtime, dut.state, band, dlsb, vt_lo, vt_hi, vctrl,
               fring(band + dlsb, vctrl) / 1e6, fll_en, ss_en, lock, dut.afc_busy);
    end

  // no lock flag ever while afc_err is high
  int false_locks = 0;
  always @(posedge lock) if (afc_err) false_locks++;
  final if (false_locks != 0) $display("FAIL lock raised with afc_err high (%0d)", false_locks);
endmodule
