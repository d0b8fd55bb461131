`timescale 1ns/1ps
// ring: the three-stage current-starved ring with its 5-bit band array and dummy LSB cell, as a
// phase accumulator on the measured tuning table.
//
// f(code, dlsb, vctrl) comes from tuning.csv (plusarg +tuning=FILE; header code,dlsb,vctrl_v,f_hz):
// for dlsb = 0, linear interpolation between the measured vctrl points of that code; dlsb = 1 adds
// its measured step f(code, 1, v) - f(code, 0, v), interpolated in vctrl between the points measured
// with dlsb = 1. The table must hold every code 0..31 with dlsb 0 at three or more points and with
// dlsb 1 at two or more; otherwise the run ends with $fatal.
// Outside the measured points f is held at the end point's value (below the lowest vctrl of a row at
// that point's f, above the highest at that one's), and the dlsb step at its end point's step: the
// block benches' and the vco bench's tuning rows stop at VL and VH (every code at VL, the window's
// middle and VH, the dummy LSB at VL and VH; the vco bench's tuning curves, `make vco-curves`, are
// levels across [VL, VH] alone; the two transients of its f(vsn) fit that lie 5 % of the window
// beyond it, band 0 below VL and band 31 with the dummy LSB above VH, are points of the fit and no
// row), so the project holds no measured f of the ring beyond the window, and the model gives none:
// no slope is extended. vctrl leaves the window in the model while C1 charges behind vtsw at
// start-up (r_vtsw_lo), under the helper's pump and in standby's leak. The one figure beyond the window
// in the project's records (the failure note "Loop bench: under mismatch, a band chosen in another
// deck does not fit the loop's ring": a mismatch sample's whole core at tt, open loop, band 2, 739.0
// MHz at 1.046 V and 800.03 MHz at 1.350 V, 0.15 V above VH) still rises there at about the window's
// gain, so above VH the held f lies below that ring's and is no bound of the real curve; below VL
// nothing was measured either way.
// The frequency follows vctrl late (the block benches' lag deck, the ring's own V-to-I mirror node and
// its vsn and vsp lines with their filter caps): f is taken at vlag, vctrl delayed by lag_delay (a
// transport delay: each change of vctrl comes back lag_delay later) and then through a pole of
// lag_tau, integrated exactly over each interval between updates with its input held (updates on every
// change of the delayed vctrl and on the solver's tick; the frequency is then held to the next update,
// half a tick of extra lag on average, 25 ps at the default 50 ps tick against the some 3.8 ns measured).
// A vctrl set at time 0 (a preset, +vctrl0) starts both at it. Band and dlsb changes act at once.
// ring_en: the ring runs t_ring after ring_en rises (start-up to full swing, from the block bench)
// and stops t_stop after it falls (stopdly's fall with the ring's load, the block benches' ring stop
// deck), its phase then frozen: its clock holds the level it had, as the transistor ring's did when
// its enable fell at once (docs/failures/pgood-fall-with-the-gate-open.md); the ring's own slowing after
// its enable falls (2 to 9 ns there) is left out, so the model's ring stops no later than the cells'.
// The phase is in ring cycles; a whole number is a locking (rising) differential zero crossing. Outputs: phase0 at time t0 (s) and the frequency freq (Hz) held since
// t0, so that any reader takes phase(t) = phase0 + freq (t - t0) exactly. The phase is updated on
// every change of an input (the lagged vctrl changes on the solver's ticks): forward Euler in time,
// exact for the ring's phase between updates.
// The starting phase is drawn from the seed (+seed=N).
module ring (
  input  real vctrl,
  input  logic [4:0] band,
  input  logic dlsb,
  input  logic ring_en,
  input  real t_ring,
  input  real t_stop,
  input  logic ready,
  input  real lag_delay, lag_tau,
  input  logic tick,
  output real phase0, t0, freq
);
  localparam int MAXP = 16;
  real    tv [0:63][0:MAXP-1];
  real    tf [0:63][0:MAXP-1];
  integer np [0:63];
  reg     running;
  integer gen;
  reg     loaded;

  // f of one (code, dlsb) row, piecewise linear in vctrl between its points, held at its end points
  // outside them (no figure beyond the measured window)
  function automatic real row_f(input integer r, input real v);
    integer k;
    real a;
    if (v <= tv[r][0]) return tf[r][0];
    if (v >= tv[r][np[r] - 1]) return tf[r][np[r] - 1];
    k = 0;
    while (k < np[r] - 2 && v > tv[r][k + 1]) k++;
    a = (v - tv[r][k]) / (tv[r][k + 1] - tv[r][k]);
    return tf[r][k] + a * (tf[r][k + 1] - tf[r][k]);
  endfunction

  function automatic real f_of(input integer code, input integer dl, input real v);
    integer r1, k;
    real base, step, a, s0, s1;
    base = row_f(2 * code, v);
    if (!dl) return base;
    r1 = 2 * code + 1;
    // the dlsb step at each of its measured points, interpolated (held outside them)
    if (v <= tv[r1][0]) return base + (tf[r1][0] - row_f(2 * code, tv[r1][0]));
    if (v >= tv[r1][np[r1] - 1])
      return base + (tf[r1][np[r1] - 1] - row_f(2 * code, tv[r1][np[r1] - 1]));
    k = 0;
    while (k < np[r1] - 2 && v > tv[r1][k + 1]) k++;
    s0 = tf[r1][k] - row_f(2 * code, tv[r1][k]);
    s1 = tf[r1][k + 1] - row_f(2 * code, tv[r1][k + 1]);
    a = (v - tv[r1][k]) / (tv[r1][k + 1] - tv[r1][k]);
    return base + s0 + a * (s1 - s0);
  endfunction

  initial begin : load
    string file, line, rest;
    integer fd, n, code, dl, r, k, j, lineno;
    real v, f, sv, sf;
    loaded = 0;
    for (r = 0; r < 64; r++) np[r] = 0;
    if (!$value$plusargs("tuning=%s", file)) $fatal(1, "model: no +tuning=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open tuning table %s", file);
    line = "";
    n = $fgets(line, fd);
    if (n == 0) $fatal(1, "model: %s is empty", file);
    rest = "";
    n = $sscanf(line, "%s", rest);
    if (rest != "code,dlsb,vctrl_v,f_hz") $fatal(1, "model: %s: header is not code,dlsb,vctrl_v,f_hz: %s", file, line);
    lineno = 1;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      rest = "";
      n = $sscanf(line, "%s", rest);
      if (n <= 0) continue;
      rest = "";
      n = $sscanf(line, "%d,%d,%g,%g%s", code, dl, v, f, rest);
      if (n != 4) $fatal(1, "model: %s line %0d is not code,dlsb,vctrl_v,f_hz: %s", file, lineno, line);
      if (code < 0 || code > 31 || dl < 0 || dl > 1 || !(f > 0.0))
        $fatal(1, "model: %s line %0d: code, dlsb or frequency out of range: %s", file, lineno, line);
      r = 2 * code + dl;
      if (np[r] >= MAXP) $fatal(1, "model: %s: more than %0d points for code %0d dlsb %0d", file, MAXP, code, dl);
      tv[r][np[r]] = v; tf[r][np[r]] = f; np[r] = np[r] + 1;
    end
    $fclose(fd);
    for (r = 0; r < 64; r++) begin
      if (np[r] < (r % 2 ? 2 : 3))
        $fatal(1, "model: %s: code %0d dlsb %0d has %0d points (needs %0d)", file, r / 2, r % 2, np[r], r % 2 ? 2 : 3);
      // sort by vctrl (insertion sort), refuse repeated points
      for (k = 1; k < np[r]; k++) begin
        sv = tv[r][k]; sf = tf[r][k]; j = k - 1;
        while (j >= 0 && tv[r][j] > sv) begin tv[r][j + 1] = tv[r][j]; tf[r][j + 1] = tf[r][j]; j--; end
        tv[r][j + 1] = sv; tf[r][j + 1] = sf;
      end
      for (k = 1; k < np[r]; k++)
        if (!(tv[r][k] > tv[r][k - 1])) $fatal(1, "model: %s: code %0d dlsb %0d has vctrl %g twice", file, r / 2, r % 2, tv[r][k]);
    end
    loaded = 1;
  end

  initial begin
    integer seed, rs;
    running = 0; gen = 0; freq = 0.0; t0 = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rs = seed + 17;
    phase0 = ($unsigned($random(rs)) % 1000000) / 1.0e6;
  end

  always @(posedge ring_en) begin : start
    integer g;
    gen = gen + 1; g = gen;
    #(t_ring * 1e9);
    if (ring_en && g == gen) running = 1;
  end
  always @(negedge ring_en) begin : stop
    integer g;
    gen = gen + 1; g = gen;
    if (t_stop > 0.0) #(t_stop * 1e9);
    if (!ring_en && g == gen) running = 0;
  end

  // the lag: vdel, vctrl lag_delay late; vlag, vdel through the pole lag_tau (held input vdel_held
  // since t_lag)
  real vdel, vdel_held, vlag, t_lag;
  initial begin vdel = 0.0; vdel_held = 0.0; vlag = 0.0; t_lag = 0.0; end
  always @(vctrl)
    if ($realtime == 0.0) begin vdel = vctrl; vdel_held = vctrl; vlag = vctrl; end
    else vdel <= #(lag_delay * 1e9) vctrl;
  always @(vdel or tick) begin : pole
    real now, h;
    now = $realtime * 1e-9;
    h = now - t_lag;
    if (!(lag_tau > 0.0)) vlag = vdel;
    else if (h > 0.0) vlag = vdel_held + (vlag - vdel_held) * $exp(-h / lag_tau);
    t_lag = now;
    vdel_held = vdel;
  end

  // the ring's frequency at this instant
  function automatic real f_now();
    real f;
    if (!running || !loaded || ((^{band, dlsb}) === 1'bx)) return 0.0;
    f = f_of(band, dlsb, vlag);
    return f > 0.0 ? f : 0.0;
  endfunction

  always @(vlag or band or dlsb or running or loaded) begin
    real now;
    now = $realtime * 1e-9;
    phase0 = phase0 + freq * (now - t0);
    t0 = now;
    freq = f_now();
  end
endmodule
