`timescale 1ns/1ps
// ringbuf: the ring's differential output to a rail-to-rail clock ck, as the output gate and div2
// see it.
//
// ck is high from each locking (rising) differential zero crossing of the ring, a whole number of the
// ring's phase, to the next falling crossing, half a cycle later: ck = 1 while frac(phase) < 1/2. The
// buffer is taken as delay-free with a 50 % duty (ideal here: no block bench gives ringbuf's delay or
// its duty error; the transistor gate bench judges the pulses the cells make). With the ring stopped
// (freq 0) its phase holds, and so does ck.
// Edges are placed at the exact time the ring's phase reaches them, as the divider places fb's: on
// every solver tick, and after every edge, the time left to the next half cycle is computed from the
// ring's phase and frequency, and an edge due within a tick is scheduled at its time; when it comes,
// an edge the ring has not yet reached (the ring slowed or stopped since) is scheduled again, never
// taken early. Between the ring's updates its frequency is constant, so an edge is exact to the
// simulator's 1 ps unless vctrl moves in the time before it, by (df/f) x dt at most.
module ringbuf (
  input  real  phase0, t0, freq,
  input  real  dt,
  input  logic tick,
  output logic ck
);
  real  next_ph, arm_at;
  reg   armed, started;

  initial begin ck = 0; armed = 0; started = 0; next_ph = 0.0; end

  function automatic real ph_now();
    return phase0 + freq * ($realtime * 1e-9 - t0);
  endfunction

  // ck and the phase of its next edge from the ring's phase (the first tick; the phase is the ring's
  // random starting phase until it runs)
  task automatic align();
    real ph;
    ph = ph_now();
    ck = (ph - $floor(ph)) < 0.5;
    next_ph = $floor(2.0 * ph) / 2.0 + 0.5;
    started = 1;
  endtask

  // arm the next edge when it is due within a tick
  task automatic arm();
    real rem;
    if (armed || !(freq > 0.0)) return;
    rem = (next_ph - ph_now()) / freq;
    if (rem <= dt) begin
      arm_at = rem > 0.0 ? rem : 0.0;
      armed = 1;
    end
  endtask

  always @(tick) begin
    if (!started) align();
    arm();
  end

  always begin : fire
    wait (armed);
    #(arm_at * 1e9);
    armed = 0;
    // reached within half a picosecond (the simulator's resolution): the edge; else the ring slowed
    // or stopped after this edge was armed, and it is armed again from the phase it has now
    if (ph_now() >= next_ph - 0.5e-12 * freq) begin
      ck = !ck;
      next_ph = next_ph + 0.5;
    end
    arm();
  end
endmodule
