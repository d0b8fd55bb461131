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
//              it; wait for lock; hold 1000.
//   lor        wait for lock; hold 1000; the reference stops (held low) for +lor_ns (default 1000),
//              then returns (its phase as it falls); wait for lock; hold 1000.
//   oor        wait for afc_err (or t_max), then run on for +oor_hold_ns (default 5000).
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
  integer mfail, cfail, fd, n, nsel;
  real scale, t_max, t_missing;
  real period = 0.0;
  reg  ref_run = 0, ref_lost = 0, ovr = 0;
  string scenario, evfile;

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
    .ndiv({ndiv1, ndiv0}), .ovr(ovr), .ref_lost(ref_lost), .t_missing(t_missing), .t_ref(period),
    .phase0(m.phase0), .t0(m.t0), .freq(m.freq), .failures(cfail));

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

  task automatic hold(input real ns);
    #(ns);
  endtask

  initial begin : scenario_run
    integer ok;
    real stby_ns, lor_ns, oor_ns;
    fd = 0;
    if (!$value$plusargs("events=%s", evfile)) $fatal(1, "model_tb: no +events=FILE");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_tb: no +scenario=S");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "model_tb: no +n=N");
    if (n != 10 && n != 12 && n != 14 && n != 16) $fatal(1, "model_tb: N must be 10, 12, 14 or 16");
    if (!$value$plusargs("ref_scale=%g", scale)) scale = 1.0;
    if (!$value$plusargs("t_max_ns=%g", t_max)) t_max = 20000.0;
    if (!$value$plusargs("stby_ns=%g", stby_ns)) stby_ns = 5000.0;
    if (!$value$plusargs("lor_ns=%g", lor_ns)) lor_ns = 1000.0;
    if (!$value$plusargs("oor_hold_ns=%g", oor_ns)) oor_ns = 5000.0;
    if (scenario != "coldstart" && scenario != "lor" && scenario != "oor")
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
    end
    // the lock flag's checks off N f_ref (checks' lock_freq) apart: run.py takes a run with any as one
    // that never locked validly, a figure that fails its row, and every other failure as an error
    $fdisplay(fd, "%.6e false_locks %0d", $realtime * 1e-9, chk.n_freq);
    $fdisplay(fd, "%.6e end failures=%0d", $realtime * 1e-9, mfail + cfail);
    $fclose(fd);
    $display("model_tb: %s N=%0d done, failures = %0d", scenario, n, mfail + cfail);
    $finish;
  end
endmodule
