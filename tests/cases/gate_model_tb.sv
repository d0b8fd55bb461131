`timescale 1ns/1ps
// gate_model_tb: the model's output path (ringbuf, clkgate, outbuf) and the gate checks of checks
// (gate_runt, gate_cut) on known answers, for tests/test_gate_model.py.
//
// The ring is the bench's own: phase0, t0, freq set here (800 MHz from phase 0.3 at 0 ns), so that
// every crossing's time is known. +mode=
//   gate    gate_en toggled 250 times, each edge 5.0173 ns after the last: 150 at 800 MHz (4.014
//           ring cycles, so the toggles sweep the ring's phase in steps of 1.4 % of a cycle), then
//           100 at 650 MHz (3.261 cycles); then held high for 100 ns at 650 MHz (window_pulses: the
//           pulses from its rise to 10 ns after its fall; 65 ring periods, less the gate's latency);
//           then, with the gate open, the ring stops for 7 ns 0.3 ns into a high phase of ck
//           (ck_edges_stopped: ck's edges in that time) and runs on. A right gate gives no runt
//           and one cut: the pulse that the stopped clock holds high (checks counts a pulse still high
//           when the ring stops as cut; every other pulse is whole).
//   step    the gate open at 800 MHz; the ring's frequency steps inside a high phase, down to 400 MHz
//           (the pulse lengthens) and, later, up to 1600 MHz (it shortens to 33 % of the period it rose
//           in): the runt check takes the period at a pulse's rise, so one runt, no cut (each pulse is
//           a whole half cycle in phase). Known answer: runts 1, cuts 0.
//   direct  clk_out driven by the bench, not the gate, at 800 MHz from phase 0: seven pulses, each
//           rising at a ring crossing k (in whole cycles) plus a start and falling at k plus an end:
//           (0, 0.5) whole, (0, 0.3) a runt that is cut, (0, 0.47) cut short, (0.03, 0.5) started
//           late, (0, 1.5) held through a falling crossing, (0, 0.505) and (0.005, 0.5) whole within
//           the check's 1 % of a cycle. Known answer: 7 pulses, 1 runt, 4 cut.
// Prints `gate_pulses = N`, `runts = N`, `cuts = N`, `ck_edges_stopped = N`, `window_pulses = N` and
// `failures = N` (the checks' failed kinds) last.
module gate_model_tb;
  real phase0 = 0.3, t0 = 0.0, freq = 800e6, dt = 50e-12;
  reg  tick = 0, en = 0, drv = 0, direct = 0;
  wire ck, gck, obuf_out, clk_out;
  integer failures, ck_edges = 0, window_pulses = 0, pulses_seen = 0, stopped = 0;
  string mode;

  always #(dt * 1e9) tick = !tick;

  ringbuf u_rbuf (.phase0(phase0), .t0(t0), .freq(freq), .dt(dt), .tick(tick), .ck(ck));
  clkgate u_gate (.ck(ck), .en(en), .gck(gck));
  outbuf  u_obuf (.in(gck), .out(obuf_out));
  assign clk_out = direct ? drv : obuf_out;

  checks chk (.pgood(1'b0), .ref_clk(1'b0), .fb(1'b0), .lock(1'b0), .lor(1'b0), .afc_err(1'b0),
    .vt_lo(1'b0), .vt_hi(1'b0), .gate_en(en), .ring_en(1'b1), .fll_en(1'b0), .div_rstb(1'b0),
    .clk_out(clk_out), .band(5'd3), .dlsb(1'b0), .ndiv(2'd3), .ovr(1'b0), .ref_lost(1'b0),
    .t_missing(0.0), .t_ref(20e-9), .phase0(phase0), .t0(t0), .freq(freq), .delta(0.0), .failures(failures), .false_locks());

  always @(ck) ck_edges = ck_edges + 1;
  always @(posedge clk_out) pulses_seen = pulses_seen + 1;

  // the ring's frequency changed at this instant, its phase kept
  task automatic set_freq(input real f);
    real now;
    now = $realtime * 1e-9;
    phase0 = phase0 + freq * (now - t0);
    t0 = now;
    freq = f;
  endtask

  // a pulse at clk_out from ring cycle k + a to k + b (800 MHz from phase 0)
  task automatic pulse(input integer k, input real a, input real b);
    #((k + a) * 1.25 - $realtime);
    drv = 1;
    #((b - a) * 1.25);
    drv = 0;
  endtask

  initial begin : run
    integer k, e0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "gate_model_tb: no +mode=gate|step|direct");
    if (mode == "gate") begin
      // asynchronous toggles at 800 MHz, then at 650 MHz
      #3.3;
      for (k = 0; k < 250; k++) begin
        if (k == 150) set_freq(650e6);
        en = !en;
        #5.0173;
      end
      en = 0;
      #20;
      // 100 ns with the gate open at 650 MHz (65 ring periods)
      k = pulses_seen;
      en = 1;
      #100;
      en = 0;
      #10;
      window_pulses = pulses_seen - k;
      // the ring stops for 7 ns inside a pulse (0.3 ns after ck rises) with the gate open, and runs on
      en = 1;
      #20;
      @(posedge ck);
      #0.3;
      set_freq(0.0);
      e0 = ck_edges;
      #7;
      stopped = ck_edges - e0;
      set_freq(650e6);
      #20;
      en = 0;
      #20;
    end else if (mode == "direct") begin
      direct = 1;
      phase0 = 0.0; t0 = 0.0; freq = 800e6;
      pulse(10, 0.0, 0.5);
      pulse(20, 0.0, 0.3);
      pulse(30, 0.0, 0.47);
      pulse(40, 0.03, 0.5);
      pulse(50, 0.0, 1.5);
      pulse(60, 0.0, 0.505);
      pulse(70, 0.005, 0.5);
      #10;
    end else if (mode == "step") begin
      // the gate open at 800 MHz; 0.2 ns into one high phase the ring slows to 400 MHz (the pulse
      // lengthens to 0.2 + 0.85 ns: whole), 0.2 ns into a later one it speeds up to 1600 MHz (0.2 +
      // 0.2125 ns = 0.41 ns, 33 % of the 1.25 ns period it had at its rise: a runt, though whole in phase);
      // each return to 800 MHz comes in a low phase
      phase0 = 0.0; t0 = 0.0; freq = 800e6;
      en = 1;
      #30;
      @(posedge ck);
      #0.2;
      set_freq(400e6);
      #20;
      @(negedge ck);        // back to 800 MHz in a low phase, which the check does not judge
      #0.1;
      set_freq(800e6);
      #20;
      @(posedge ck);
      #0.2;
      set_freq(1600e6);
      #20;
      @(negedge ck);
      #0.1;
      set_freq(800e6);
      #20;
      en = 0;
      #20;
    end else $fatal(1, "gate_model_tb: unknown mode %s", mode);
    $display("ck_edges_stopped = %0d", stopped);
    $display("gate_pulses = %0d", chk.gate_pulses);
    $display("runts = %0d", chk.n_runt);
    $display("cuts = %0d", chk.n_cut);
    $display("window_pulses = %0d", window_pulses);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
