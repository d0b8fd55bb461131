`timescale 1ns/1ps
// divider: div2 (TSPC, no reset) followed by divn (the programmable 5-to-8 counter), ring to fb.
//
// div_rstb low holds divn with fb low. After div_rstb rises, the first fb rising edge comes
// div_latency ring periods later (the block bench's figure at 800 MHz, one release phase) plus
// div2's phase, which the release does not set: the count starts at the first div2 edge after it,
// so the latency spreads over two ring periods; the model draws it uniform in +-1 ring period around
// the measured figure from the seed (+seed=N). Then an fb rising edge every N = 2 (5 + ndiv) ring
// periods, with ndiv read at each rising edge (divn loads its count at the terminal state); fb is
// high for 3 div2 periods (6 ring periods, the counter's states 5, 6, 7) and low for the rest.
// swal (divn's swallow input, the spread-spectrum mode): sampled at each rising edge of fb; when high
// there, the count period that starts at that edge ends one div2 cycle (two ring periods) early, once:
// the next rising edge comes N - 2 ring periods later (fb still high for its 6 ring periods).
// Edges are placed at the exact time the ring's phase reaches them: on every tick the time left to
// the next edge is computed from the ring's phase and frequency, and an edge due before the next
// tick is scheduled at its time (the frequency is constant between the ring's updates, so the edge is
// exact unless vctrl moves in the last tick before it, an error of (df/f) x dt at most).
module divider (
  input  real  phase0, t0, freq,
  input  logic div_rstb,
  input  logic [1:0] ndiv,
  input  logic swal,
  input  real  div_latency, dt,
  input  logic tick,
  output logic fb,
  output integer edges
);
  real    next_ph, next_rise, arm_at, spread;
  reg     released, armed;
  integer gen, arm_gen, seed, nfb, rs;
  event   arm_ev;

  initial begin
    fb = 0; released = 0; armed = 0; gen = 0; edges = 0; next_ph = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rs = seed + 101;
  end

  function automatic real ph_now();
    return phase0 + freq * ($realtime * 1e-9 - t0);
  endfunction

  // a release or a reset makes a scheduled edge stale (gen); the waiting edge then clears armed
  always @(div_rstb) begin
    gen = gen + 1;
    if (div_rstb === 1'b1) begin
      spread = ($unsigned($random(rs)) % 1000000) / 1.0e6 * 2.0 - 1.0;
      next_ph = ph_now() + div_latency + spread;
      released = 1;
    end else begin
      released = 0;
      fb = 0;
    end
  end

  always @(tick) begin
    real rem;
    if (released && !armed && freq > 0.0) begin
      rem = (next_ph - ph_now()) / freq;
      if (rem <= dt) begin
        armed = 1;
        arm_at = rem > 0.0 ? rem : 0.0;
        arm_gen = gen;
        -> arm_ev;
      end
    end
  end

  always begin : fire
    integer g;
    @(arm_ev);
    g = arm_gen;
    #(arm_at * 1e9);
    if (g == gen && released) begin
      if (!fb) begin
        fb = 1;
        edges = edges + 1;
        nfb = ((^ndiv) === 1'bx) ? 16 : 2 * (5 + ndiv);
        if (swal === 1'b1) nfb = nfb - 2;
        next_ph = next_ph + 6.0;
        next_rise = next_ph - 6.0 + nfb;   // N ring periods after this rising edge
      end else begin
        fb = 0;
        next_ph = next_rise;
      end
    end
    armed = 0;
  end
endmodule
