`timescale 1ns/1ps
// checks: assertions on the logic's controls around the model, for the scenario bench and the logic
// bench alike. Each failed check is counted once a run in `failures` (Icarus's $error goes on) and
// printed with its time (the first few of each kind).
//   lock_afc    no lock flag while afc_err is high
//   band_hold   the band code (band, dlsb) changes only while the search runs (vt_lo or vt_hi high,
//               or changing, from a reference period before to two after it), while the registers override it (ovr, from the
//               bench's own copy of BAND/CTRL writes, and a reference period after such a write) or
//               in reset (pgood low)
//   lock_freq   while lock is high, the ring's mean frequency over every reference period is within
//               1 % of N f_ref (a lock on a neighbouring harmonic, (N +- 1) f_ref, is 6 % off or more)
//   lock_win    while lock is high, the ring's mean frequency over the lock window, the LOCK_WIN = 16
//               reference periods (LOCKCFG's reset value) that end at each rising reference edge, is
//               within 0.1 % of N f_ref, or in the spread-spectrum mode of the profile's mean over the
//               same periods (the period that ends at edge j runs at N f_ref / (1 + the delta word read
//               two edges before j), delta from the logic); the window reaches back before lock's rise,
//               over the periods the lock was counted on. A ring beating against the reference, or one
//               standing at its band's end short of the target, is off by more than that: a flag raised
//               on it is a false lock, as one 1 % off in a period is (both are counted in false_locks)
//   gate_ring   gate_en never high while ring_en is low (the gate closes before the ring stops)
//   fll_after_fb fll_en rises only after the divider has given two fb edges since its release (the
//               helper's detector has no power-up state)
//   lor         once the bench says the reference is missing (ref_lost, with the time of the first
//               missing edge), lock is low and lor high within four reference periods, and the band
//               code does not change until the reference is back
//   gate_runt   every high pulse at clk_out (the output gate through outbuf) is at least 45 % of a ring
//               period wide (1 / freq at its rising edge, the period the clock had when the pulse began:
//               a ring that slows inside a pulse lengthens it, one that speeds up shortens it, and only
//               the short pulse is a glitch to the clock's load): the specification's figure for the
//               gate's pulses, which the model's delay-free gate meets with its whole half periods (50 %)
//   gate_cut    every clk_out pulse is one whole high phase of the ring: it rises at the ring's rising
//               crossing (a whole number of its phase) and falls at the ring's own next falling
//               crossing (half a cycle of phase later), each within 1 % of a ring cycle (the model
//               places its clock edges to the simulator's 1 ps; a pulse cut short, started late or
//               held through a falling crossing is off by a tenth of a cycle or more)
//               a pulse still high when the ring stops (its frequency falls to zero) fails too: it is
//               held by a stopped clock, not ended by the ring's falling crossing (the ring's clock froze
//               high with the gate's latch open on the transistors when pgood fell with the gate open)
//   gate_pulses counts the pulses judged, for the benches to show that the check ran
module checks (
  input logic pgood, ref_clk, fb, lock, lor, afc_err, vt_lo, vt_hi, gate_en, ring_en, fll_en, div_rstb,
  input logic clk_out,
  input logic [4:0] band,
  input logic dlsb,
  input logic [1:0] ndiv,
  input logic ovr, ref_lost,
  input real  t_missing, t_ref, phase0, t0, freq,
  input real  delta,      // the logic's delta word as a fraction (its SSC profile; 0 in integer mode)
  output integer failures,
  output integer false_locks   // lock_freq and lock_win failures, each counted (the scenarios' figure)
);
  localparam real MIN_PULSE = 0.45;   // of a ring period: the narrowest clk_out pulse allowed
  localparam real EDGE_TOL = 0.01;    // of a ring cycle: a clk_out edge at the ring's own crossing
  localparam int  LOCK_WIN = 16;      // reference periods: the lock window
  localparam real WIN_TOL = 1e-3;     // lock_win: 0.1 %
  integer n_win;
  integer n_lock_afc, n_band, n_freq, n_gate, n_fll, n_lor, n_lor_band, n_runt, n_cut, gate_pulses;
  real last_vt, last_write, ph_prev, t_prev, t_gate_rise, ph_gate_rise, f_gate_rise;
  integer fb_since_release;
  reg in_pulse, late_rise;
  initial begin
    failures = 0; n_lock_afc = 0; n_band = 0; n_freq = 0; n_gate = 0; n_fll = 0; n_lor = 0;
    n_lor_band = 0; n_win = 0; false_locks = 0; last_vt = -1.0; last_write = -1.0; ph_prev = 0.0; t_prev = -1.0;
    fb_since_release = 0; n_runt = 0; n_cut = 0; gate_pulses = 0; in_pulse = 0; late_rise = 0;
    t_gate_rise = 0.0; ph_gate_rise = 0.0; f_gate_rise = 0.0;
  end

  task automatic fail(inout integer count, input string what);
    if (count < 3) $error("check %s failed at %0.3f ns", what, $realtime);
    if (count == 0) failures = failures + 1;
    count = count + 1;
  endtask
  // lock_freq and lock_win are one kind of failure, a false lock: counted once in failures between them
  // (the scenarios take a run with a false lock as one that never locked validly, a figure)
  task automatic fail_lock(inout integer count, input string what);
    if (count < 3) $error("check %s failed at %0.3f ns", what, $realtime);
    if (n_freq + n_win == 0) failures = failures + 1;
    count = count + 1;
  endtask

  function automatic real ph_at(input real t);
    return phase0 + freq * (t - t0);
  endfunction

  function automatic real off_whole(input real p);   // |p - the nearest whole number|
    real w;
    w = p - $floor(p + 0.5);
    return w < 0.0 ? -w : w;
  endfunction

  always @(lock or afc_err) #0.001 if (lock === 1'b1 && afc_err === 1'b1) fail(n_lock_afc, "lock_afc (lock while afc_err)");

  // the time of the last change of vt_lo or vt_hi (a fall: the search held vctrl until then)
  always @(vt_lo or vt_hi) last_vt = $realtime;
  always @(posedge ovr) last_write = $realtime;
  always @(negedge ovr) last_write = $realtime;
  // a band change is judged two reference periods later: the search may set its first code a
  // period or two before it raises vt_lo, and clear vt_hi with its last
  task automatic judge_band(input real t_change, input bit search_now, input bit ovr_now, input bit rst_now);
    #(2.0 * t_ref * 1e9 + 0.01);
    if (!(search_now || ovr_now || rst_now || (last_vt >= 0.0 && last_vt >= t_change - t_ref * 1e9 - 0.01) ||
          (last_write >= 0.0 && last_write >= t_change - t_ref * 1e9 - 0.01)))
      fail(n_band, "band_hold (band code changed outside the search and the override)");
  endtask
  always @(band or dlsb) begin
    #0.001;
    if (^band !== 1'bx)
      fork
        judge_band($realtime, (vt_lo === 1'b1) || (vt_hi === 1'b1), ovr === 1'b1, pgood !== 1'b1);
      join_none
    if (ref_lost === 1'b1) fail(n_lor_band, "lor (band code changed while the reference is missing)");
  end

  always @(posedge ref_clk) begin
    real now, f, nn;
    now = $realtime * 1e-9;
    if (lock === 1'b1 && t_prev > 0.0 && freq > 0.0 && (^ndiv !== 1'bx)) begin
      nn = 2 * (5 + ndiv);
      f = (ph_at(now) - ph_prev) / (now - t_prev);
      if (f < 0.99 * nn / t_ref || f > 1.01 * nn / t_ref) begin
        if (n_freq < 3) $display("  lock at %g Hz against N f_ref = %g Hz", f, nn / t_ref);
        fail_lock(n_freq, "lock_freq (lock flag off the target frequency)");
      end
    end
    ph_prev = ph_at(now); t_prev = now;
  end

  always @(n_freq or n_win) false_locks = n_freq + n_win;

  // lock_win (head): the ring's phase, the time and the delta word at each rising reference edge
  real w_ph [0:LOCK_WIN];
  real w_t [0:LOCK_WIN];
  real w_d [0:LOCK_WIN + 2];
  integer w_n;
  reg w_run;        // lock has been high since the last rising reference edge
  initial begin w_n = 0; w_run = 0; end
  always @(negedge lock) w_run = 0;
  always @(negedge pgood) w_n = 0;
  always @(posedge ref_clk) begin : winwatch
    real now, f, ft, fp, nn;
    integer k;
    now = $realtime * 1e-9;
    for (k = LOCK_WIN; k > 0; k--) begin
      w_ph[k] = w_ph[k - 1];
      w_t[k] = w_t[k - 1];
    end
    w_ph[0] = ph_at(now); w_t[0] = now;
    for (k = LOCK_WIN + 2; k > 0; k--) w_d[k] = w_d[k - 1];
    w_d[0] = delta;
    if (w_n <= LOCK_WIN + 2) w_n = w_n + 1;
    if (w_run && lock === 1'b1 && w_n > LOCK_WIN + 2 && freq > 0.0 && (^ndiv !== 1'bx)) begin
      nn = 2 * (5 + ndiv);
      fp = 0.0;
      for (k = 2; k < LOCK_WIN + 2; k++) fp = fp + 1.0 / (1.0 + w_d[k]);
      ft = nn / t_ref * fp / LOCK_WIN;
      f = (w_ph[0] - w_ph[LOCK_WIN]) / (w_t[0] - w_t[LOCK_WIN]);
      if (f < ft * (1.0 - WIN_TOL) || f > ft * (1.0 + WIN_TOL)) begin
        if (n_win < 3) $display("  lock at %g Hz over the lock window against %g Hz (%+0.3f %%)", f, ft, (f / ft - 1.0) * 100.0);
        fail_lock(n_win, "lock_win (lock flag off the target over the lock window)");
      end
    end
    w_run = (lock === 1'b1);
  end

  always @(gate_en or ring_en) #0.001 if (gate_en === 1'b1 && ring_en !== 1'b1) fail(n_gate, "gate_ring (gate open with the ring stopped)");

  always @(div_rstb) fb_since_release = 0;
  always @(posedge fb) if (div_rstb === 1'b1) fb_since_release = fb_since_release + 1;
  always @(posedge fll_en) if (fb_since_release < 2) fail(n_fll, "fll_after_fb (helper enabled before two fb edges)");

  // gate_runt, gate_cut: each clk_out pulse against the ring's phase at its two edges
  // (judged at the falling edge, each pulse counted once)
  always @(posedge clk_out) begin
    t_gate_rise = $realtime * 1e-9;
    ph_gate_rise = ph_at(t_gate_rise);
    f_gate_rise = freq;
    in_pulse = 1;
    late_rise = !(freq > 0.0) || off_whole(ph_gate_rise) > EDGE_TOL;
  end
  always @(negedge clk_out) if (in_pulse) begin
    real now, ph, width;
    now = $realtime * 1e-9;
    ph = ph_at(now);
    width = now - t_gate_rise;
    in_pulse = 0;
    gate_pulses = gate_pulses + 1;
    if (!(freq > 0.0) || !(f_gate_rise > 0.0) || width < MIN_PULSE / f_gate_rise) begin
      if (n_runt < 3) $display("  clk_out pulse %0.1f ps wide, ring period %0.1f ps at its rise", width * 1e12,
                               f_gate_rise > 0.0 ? 1e12 / f_gate_rise : 0.0);
      fail(n_runt, "gate_runt (a clk_out pulse narrower than 45 % of a ring period)");
    end
    if (late_rise || !(freq > 0.0) || ph - ph_gate_rise > 0.5 + EDGE_TOL || ph - ph_gate_rise < 0.5 - EDGE_TOL) begin
      if (n_cut < 3) $display("  clk_out pulse from ring phase %0.4f to %0.4f (a whole one: from a whole number to half a cycle later)",
                              ph_gate_rise, ph);
      fail(n_cut, "gate_cut (a clk_out pulse not one whole high phase of the ring)");
    end
  end

  // a clk_out pulse held high through the ring's stop (head: gate_cut)
  real freq_prev;
  initial freq_prev = 0.0;
  always @(freq) begin
    if (freq_prev > 0.0 && !(freq > 0.0) && clk_out === 1'b1) begin
      if (n_cut < 3) $display("  clk_out high when the ring stopped (a pulse held by the stopped clock)");
      fail(n_cut, "gate_cut (a clk_out pulse not one whole high phase of the ring)");
      in_pulse = 0;
    end
    freq_prev = freq;
  end

  always @(posedge ref_lost) begin : lorwatch
    #(t_missing * 1e9 + 4.0 * t_ref * 1e9 - $realtime);
    if (ref_lost === 1'b1 && !(lock === 1'b0 && lor === 1'b1))
      fail(n_lor, "lor (lock still high or lor low four reference periods after the first missing edge)");
  end
endmodule
