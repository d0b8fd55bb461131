`timescale 1ns/1ps
// lockwin_model_tb: the lock flag's frequency checks of checks (lock_freq over each reference period,
// lock_win over the lock window) on known answers, for tests/test_model_blocks.py.
//
// The bench's own ring (phase0, t0, freq) and a 50 MHz reference (20 ns), N = 16 (ndiv 3): the target
// is 800 MHz. pgood rises at 10 ns; lock rises at 1000 ns and stays high to the end (2000 ns). +mode=
//   on      the ring at 800 MHz throughout: no false lock
//   fast    the ring 0.15 % fast throughout: lock_win fails, lock_freq (1 %) does not
//   slow    the ring 0.15 % slow throughout: the same, with the sign swapped
//   near    the ring 0.05 % fast throughout: inside the window's 0.1 %, no false lock
//   before  the ring 0.3 % fast until 900 ns, on target after: the lock window at lock's rise reaches
//           back over the periods before it (900 to 1000 ns off), so lock_win fails there and only there
//   far     the ring 2 % fast throughout: both checks fail, counted as one kind in failures
//   ssc     delta (the logic's profile word) at 0.5 % from 0 ns and the ring at 800 MHz / 1.005: no
//           false lock; the same ring with delta 0 is 0.5 % off (mode ssc_off): lock_win fails
// Prints `false_locks = N`, `lock_freq_n = N`, `lock_win_n = N`, `first_win_ns = T` (the first
// lock_win failure's time, -1 for none) and `failures = N` last.
module lockwin_model_tb;
  real phase0 = 0.0, t0 = 0.0, freq = 800e6, delta = 0.0, first_win = -1.0;
  reg  ref_clk = 0, pgood = 0, lock = 0;
  integer failures, false_locks, last_win = 0;
  string mode;

  always #10 ref_clk = !ref_clk;

  checks chk (.pgood(pgood), .ref_clk(ref_clk), .fb(1'b0), .lock(lock), .lor(1'b0), .afc_err(1'b0),
    .vt_lo(1'b0), .vt_hi(1'b0), .gate_en(1'b0), .ring_en(1'b1), .fll_en(1'b0), .div_rstb(1'b0),
    .clk_out(1'b0), .band(5'd3), .dlsb(1'b0), .ndiv(2'd3), .ovr(1'b0), .ref_lost(1'b0),
    .t_missing(0.0), .t_ref(20e-9), .phase0(phase0), .t0(t0), .freq(freq), .delta(delta),
    .failures(failures), .false_locks(false_locks));

  // the ring's frequency changed at this instant, its phase kept
  task automatic set_freq(input real f);
    real now;
    now = $realtime * 1e-9;
    phase0 = phase0 + freq * (now - t0);
    t0 = now;
    freq = f;
  endtask

  always @(chk.n_win) if (chk.n_win > last_win) begin
    if (first_win < 0.0) first_win = $realtime;
    last_win = chk.n_win;
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "lockwin_model_tb: no +mode=");
    if (mode == "on") freq = 800e6;
    else if (mode == "fast") freq = 800e6 * 1.0015;
    else if (mode == "slow") freq = 800e6 * 0.9985;
    else if (mode == "near") freq = 800e6 * 1.0005;
    else if (mode == "before") freq = 800e6 * 1.003;
    else if (mode == "far") freq = 800e6 * 1.02;
    else if (mode == "ssc") begin delta = 0.005; freq = 800e6 / 1.005; end
    else if (mode == "ssc_off") freq = 800e6 / 1.005;
    else $fatal(1, "lockwin_model_tb: unknown mode %s", mode);
    #5 pgood = 1;
    if (mode == "before") begin
      #(900 - $realtime);
      set_freq(800e6);
    end
    #(1000 - $realtime) lock = 1;
    #(2000 - $realtime);
    $display("false_locks = %0d", false_locks);
    $display("lock_freq_n = %0d", chk.n_freq);
    $display("lock_win_n = %0d", chk.n_win);
    $display("first_win_ns = %0.1f", first_win);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
