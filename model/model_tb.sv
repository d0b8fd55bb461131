`timescale 1ns/1ps
// model_tb: the scenarios of model/run.py, the real logic pll_ctrl (rtl/) around the real-number
// model of the analog blocks (coreclk_model), with the invariant checks (checks).
//
// Plusargs: +params= +tuning= (the parameter set), +seed=N, +n=10|12|14|16, +events=FILE,
// +scenario=S, +ref_scale=X (the reference's frequency is f_ref x X: the targets outside the range),
// +t_max_ns=T (the time a scenario waits for an event before it records a time-out),
// +ref_phase=F (the reference's start phase: its first rising edge F of a period after 10 ns,
// 0 <= F < 1; default 0).
// Scenarios (times in ns, pgood rises at 100 ns; in the third reference period after it, the first
// after the logic's reset, nsel is written through the register port, CTRL = nsel | pw 1):
//   coldstart  wait for lock; hold 1000; standby (stby_req high) for +stby_ns (default 5000); leave
//              it; wait for lock; hold 1000; then, with +stby2_ns (default 0: none), a second standby of
//              that length, its exit, wait for lock, hold 1000, and so on with +stby3_ns and +stby4_ns
//              (each default 0: none; each taken only where the one before it was).
//   lor        wait for lock; hold 1000; the reference stops (held low) for +lor_ns (default 1000),
//              then returns (its phase as it falls); wait for lock; hold 1000.
//   oor        wait for afc_err (or t_max), then run on for +oor_hold_ns (default 5000).
//   ssc        wait for lock; hold 1000; CTRL[7] (ssc_en) written (mark ssc_enable); run +ssc_ns (default
//              210000); at +ssc_g_ns after the write (default 200000) the logic's gain word goes to the
//              events file (`ssc_g G`, in codes); ssc_en cleared (mark ssc_disable); run +ssc_off_ns
//              (default 20000: the return to zero spread takes at most 800 periods), then the code's
//              value is noted (`ssc_code_end`); end.
//   ssc_lor    wait for lock; hold 1000; ssc_en written; once ssc_on has been high +ssc_lor_ns (default
//              15000) the reference stops (held low) for +lor_ns, then returns; wait for lock; wait for
//              ssc_on again (the mode starts again from zero spread); hold 5000.
// With +record=FILE (the SSC scenarios): one line a falling reference edge, `t_s phase_cycles f_hz dm
// dcode
// dfb_ns`: the ring's phase and frequency there, the logic's delta word dm (ssc's dm register, delta x 2^24,
// as the last rising edge read it: the delta its accumulator took at that edge), the DTC's code, and the
// last fb rising edge less the last ref_d rising edge (ns: the helper's phase error).
// In the SSC scenarios the events file also gets, after the ssc_enable mark, `helper_pulse` (each rising
// edge of fll_up or fll_dn), `slip` (each rise of the logic's slip watch), `ssc_on`, `ssc_cal`, `ssc_err`
// and `swal` (a count of swallows, as `swal_count N` at the end).
// Every change of a flag, control or code goes to the events file, one `t_s name value` a line
// (band as its code, 0..31), with the reference's stop (`ref_missing`: the first missing rising
// edge) and return (`ref_back`), the scenario's marks (`mark NAME`), time-outs (`timeout NAME`), and
// last `end failures=N` (N: failed checks of the model and of checks).
// +trace=FILE (optional): one line a reference period, `t_s vctrl_v f_hz`, for the plots.
module model_tb;
  reg ref_in = 0, pgood = 0, stby_req = 0, reg_cs = 0, reg_we = 0;
  reg [1:0] reg_addr = 0;
  reg [7:0] reg_wdata = 0;
  wire [7:0] reg_rdata;
  wire [4:0] band;
  wire dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en, ring_en, bias_en, div_rstb, gate_en, pw1, pw0;
  wire lock, lor, afc_err, ref_o, fb, fll_up, fll_dn, clk_out;
  wire [11:0] dcode;    // the spread-spectrum mode's ports between the logic and the model
  wire dtc_en, swal, cmp;
  integer mfail, cfail, fd, n, nsel;
  real scale, t_max, t_missing;
  real period = 0.0;
  reg  ref_run = 0, ref_lost = 0, ovr = 0;
  string scenario, evfile;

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
    .ndiv({ndiv1, ndiv0}), .ovr(ovr), .ref_lost(ref_lost), .t_missing(t_missing), .t_ref(period),
    .phase0(m.phase0), .t0(m.t0), .freq(m.freq), .delta(((^dut.u_ssc.dm) === 1'bx) ? 0.0 : dut.u_ssc.dm / 16777216.0), .failures(cfail),
    .false_locks(chk_false));

  // ---- the reference: absolute edge times; ref_run low stops it low at its next falling edge ----
  initial begin : refgen
    real t0r, t_next, half, ref_phase;
    integer k;
    wait (m.ready && period > 0.0);
    half = period * 0.5e9;
    if (!$value$plusargs("ref_phase=%g", ref_phase)) ref_phase = 0.0;
    if (ref_phase < 0.0 || ref_phase >= 1.0) $fatal(1, "model_tb: +ref_phase must be in [0, 1)");
    t0r = 10.0 + ref_phase * period * 1e9;
    k = 0;
    forever begin
      t_next = t0r + k * half;
      #(t_next - $realtime);
      if (k % 2 == 0) begin
        if (ref_run) begin
          ref_in = 1;
          if (ref_lost) begin ref_lost = 0; ev_s("ref_back", "1"); end
        end else if (!ref_lost) begin
          ref_lost = 1; t_missing = $realtime * 1e-9;
          ev_s("ref_missing", "1");
        end
      end else ref_in = 0;
      k = k + 1;
    end
  end

  task automatic ev_s(input string name, input string value);
    $fdisplay(fd, "%.6e %s %s", $realtime * 1e-9, name, value);
  endtask
  task automatic ev(input string name, input integer value);
    $fdisplay(fd, "%.6e %s %0d", $realtime * 1e-9, name, value);
  endtask

  always @(band or dlsb) #0.001 if (fd) begin ev("band", band); ev("dlsb", dlsb); end
  always @(lock)     if (fd) ev("lock", lock);
  always @(lor)      if (fd) ev("lor", lor);
  always @(afc_err)  if (fd) ev("afc_err", afc_err);
  always @(vt_lo)    if (fd) ev("vt_lo", vt_lo);
  always @(vt_hi)    if (fd) ev("vt_hi", vt_hi);
  always @(fll_en)   if (fd) ev("fll_en", fll_en);
  always @(ss_en)    if (fd) ev("ss_en", ss_en);
  always @(ring_en)  if (fd) ev("ring_en", ring_en);
  always @(bias_en)  if (fd) ev("bias_en", bias_en);
  always @(div_rstb) if (fd) ev("div_rstb", div_rstb);
  always @(gate_en)  if (fd) ev("gate_en", gate_en);
  always @(pgood)    if (fd) ev("pgood", pgood);
  always @(stby_req) if (fd) ev("stby_req", stby_req);
  always @({ndiv1, ndiv0}) if (fd) ev("ndiv", {ndiv1, ndiv0});

  // ---- the spread-spectrum scenarios' records ----
  reg ssc_mark = 0;
  integer rfd = 0, n_swal = 0;
  string recfile;
  real r_last = 0.0;
  initial if ($value$plusargs("record=%s", recfile)) begin
    rfd = $fopen(recfile, "w");
    if (rfd == 0) $fatal(1, "model_tb: cannot write %s", recfile);
  end
  always @(posedge ref_o) r_last = dut.u_ssc.dm;
  real t_fbr = 0.0, t_refd = 0.0;
  always @(posedge fb) t_fbr = $realtime;
  always @(posedge m.ref_d) t_refd = $realtime;
  always @(negedge ref_o) if (rfd)
    $fdisplay(rfd, "%.9e %.9f %.6f %0d %0d %.4f", $realtime * 1e-9, m.phase0 + m.freq * ($realtime * 1e-9 - m.t0),
              m.freq, $rtoi(r_last), dcode, t_fbr - t_refd);
  // +emi_record=FILE: the ring's phase four times a reference period (at each reference edge and a
  // quarter period after it) from the SSC request on, `t_s phase_cycles`, for the EMI figures
  integer efd = 0;
  string emifile;
  initial if ($value$plusargs("emi_record=%s", emifile)) begin
    efd = $fopen(emifile, "w");
    if (efd == 0) $fatal(1, "model_tb: cannot write %s", emifile);
  end
  task automatic emi_point();
    $fdisplay(efd, "%.9e %.9f", $realtime * 1e-9, m.phase0 + m.freq * ($realtime * 1e-9 - m.t0));
  endtask
  always @(posedge ref_o or negedge ref_o) if (efd && ssc_mark) begin
    emi_point();
    #(period * 0.25e9);
    emi_point();
  end
  always @(posedge fll_up) if (fd && ssc_mark) ev("helper_pulse", 1);
  always @(posedge fll_dn) if (fd && ssc_mark) ev("helper_pulse", 1);
  always @(posedge dut.slip_ref) if (fd && ssc_mark) ev("slip", 1);
  always @(dut.ssc_on) if (fd) ev("ssc_on", dut.ssc_on);
  always @(dut.ssc_cal) if (fd) ev("ssc_cal", dut.ssc_cal);
  always @(dut.ssc_err) if (fd) ev("ssc_err", dut.ssc_err);
  always @(posedge swal) n_swal = n_swal + 1;

  integer tfd = 0;
  string tracefile;
  initial if ($value$plusargs("trace=%s", tracefile)) begin
    tfd = $fopen(tracefile, "w");
    if (tfd == 0) $fatal(1, "model_tb: cannot write %s", tracefile);
  end
  always @(posedge ref_o) if (tfd) $fdisplay(tfd, "%.6e %.6e %.6e", $realtime * 1e-9, m.vctrl, m.freq);

  // a register write: data set up at a falling reference edge, taken on the next rising edge
  task automatic reg_write(input [1:0] addr, input [7:0] data);
    @(negedge ref_o);
    reg_cs = 1; reg_we = 1; reg_addr = addr; reg_wdata = data;
    @(negedge ref_o);
    reg_cs = 0; reg_we = 0; reg_wdata = 0;
  endtask

  task automatic wait_for(input string what, output integer ok);
    real t_end;
    t_end = $realtime + t_max;
    ok = 0;
    while ($realtime < t_end && !ok) begin
      #1;
      if (what == "lock" && lock === 1'b1) ok = 1;
      if (what == "afc_err" && afc_err === 1'b1) ok = 1;
    end
    if (!ok) ev_s("timeout", what);
  endtask

  real t_end_w;
  task automatic hold(input real ns);
    #(ns);
  endtask

  // coldstart's second standby: stby_req high for ns, its exit, wait for lock, hold 1000
  task automatic standby_again(input real ns);
    integer ok;
    ev_s("mark", "stby_enter");
    stby_req = 1;
    hold(ns);
    stby_req = 0;
    ev_s("mark", "stby_exit");
    #1;
    wait_for("lock", ok);
    hold(1000.0);
  endtask

  initial begin : scenario_run
    integer ok;
    real stby_ns, stby2_ns, stby3_ns, stby4_ns, lor_ns, oor_ns, ssc_ns, ssc_g_ns, ssc_off_ns, ssc_lor_ns, t_en;
    fd = 0;
    if (!$value$plusargs("events=%s", evfile)) $fatal(1, "model_tb: no +events=FILE");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_tb: no +scenario=S");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "model_tb: no +n=N");
    if (n != 10 && n != 12 && n != 14 && n != 16) $fatal(1, "model_tb: N must be 10, 12, 14 or 16");
    if (!$value$plusargs("ref_scale=%g", scale)) scale = 1.0;
    if (!$value$plusargs("t_max_ns=%g", t_max)) t_max = 20000.0;
    if (!$value$plusargs("stby_ns=%g", stby_ns)) stby_ns = 5000.0;
    if (!$value$plusargs("stby2_ns=%g", stby2_ns)) stby2_ns = 0.0;
    if (!$value$plusargs("stby3_ns=%g", stby3_ns)) stby3_ns = 0.0;
    if (!$value$plusargs("stby4_ns=%g", stby4_ns)) stby4_ns = 0.0;
    if (!$value$plusargs("lor_ns=%g", lor_ns)) lor_ns = 1000.0;
    if (!$value$plusargs("oor_hold_ns=%g", oor_ns)) oor_ns = 5000.0;
    if (!$value$plusargs("ssc_ns=%g", ssc_ns)) ssc_ns = 210000.0;
    if (!$value$plusargs("ssc_g_ns=%g", ssc_g_ns)) ssc_g_ns = 200000.0;
    if (!$value$plusargs("ssc_off_ns=%g", ssc_off_ns)) ssc_off_ns = 20000.0;
    if (!$value$plusargs("ssc_lor_ns=%g", ssc_lor_ns)) ssc_lor_ns = 15000.0;
    if (scenario != "coldstart" && scenario != "lor" && scenario != "oor" && scenario != "ssc" &&
        scenario != "ssc_lor")
      $fatal(1, "model_tb: unknown scenario %s", scenario);
    nsel = n / 2 - 5;
    fd = $fopen(evfile, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", evfile);
    wait (m.ready);
    period = 1.0 / (m.f_ref * scale);
    $fdisplay(fd, "0 scenario %s", scenario);
    $fdisplay(fd, "0 n %0d", n);
    $fdisplay(fd, "0 t_ref %.9e", period);
    ref_run = 1;
    #(100.0 - $realtime);
    pgood = 1;
    // the logic leaves reset two reference periods after pgood: the write comes in the third
    repeat (3) @(posedge ref_o);
    reg_write(2'd0, {6'd1, 2'b00} | nsel);
    ev_s("mark", "nsel_written");
    if (scenario == "oor") begin
      wait_for("afc_err", ok);
      hold(oor_ns);
    end else if (scenario == "ssc" || scenario == "ssc_lor") begin
      wait_for("lock", ok);
      hold(1000.0);
      reg_write(2'd0, 8'h80 | {6'd1, 2'b00} | nsel);
      ev_s("mark", "ssc_enable");
      ssc_mark = 1;
      t_en = $realtime;
      if (scenario == "ssc") begin
        #(ssc_g_ns);
        $fdisplay(fd, "%.6e ssc_g %.6f", $realtime * 1e-9, dut.u_ssc.g / 16.0);
        #(ssc_ns - ssc_g_ns);
        reg_write(2'd0, {6'd1, 2'b00} | nsel);
        ev_s("mark", "ssc_disable");
        hold(ssc_off_ns);
        $fdisplay(fd, "%.6e ssc_code_end %0d", $realtime * 1e-9, dcode);
      end else begin
        t_end_w = $realtime + t_max;
        while (dut.ssc_on !== 1'b1 && $realtime < t_end_w) #20;
        hold(ssc_lor_ns);
        ev_s("mark", "ref_stop");
        @(negedge ref_o);
        ref_run = 0;
        hold(lor_ns);
        ref_run = 1;
        #1;
        wait_for("lock", ok);
        t_end_w = $realtime + t_max;
        while (dut.ssc_on !== 1'b1 && $realtime < t_end_w) #20;
        if (dut.ssc_on !== 1'b1) ev_s("timeout", "ssc_on");
        hold(5000.0);
      end
      $fdisplay(fd, "%.6e swal_count %0d", $realtime * 1e-9, n_swal);
    end else begin
      wait_for("lock", ok);
      hold(1000.0);
      if (scenario == "coldstart") begin
        ev_s("mark", "stby_enter");
        stby_req = 1;
        hold(stby_ns);
        stby_req = 0;
        ev_s("mark", "stby_exit");
      end else begin
        ev_s("mark", "ref_stop");
        @(negedge ref_o);
        ref_run = 0;
        hold(lor_ns);
        ref_run = 1;
      end
      #1;
      wait_for("lock", ok);
      hold(1000.0);
      if (scenario == "coldstart" && stby2_ns > 0.0) begin
        standby_again(stby2_ns);
        if (stby3_ns > 0.0) begin
          standby_again(stby3_ns);
          if (stby4_ns > 0.0) standby_again(stby4_ns);
        end
      end
    end
    // the lock flag's checks off N f_ref (checks' lock_freq and lock_win) apart: run.py takes a run with any as one
    // that never locked validly, a figure that fails its row, and every other failure as an error
    $fdisplay(fd, "%.6e false_locks %0d", $realtime * 1e-9, chk_false);
    $fdisplay(fd, "%.6e end failures=%0d", $realtime * 1e-9, mfail + cfail);
    $fclose(fd);
    $display("model_tb: %s N=%0d done, failures = %0d", scenario, n, mfail + cfail);
    $finish;
  end
endmodule
