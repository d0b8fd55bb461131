`timescale 1ns/1ps
// stby: standby entry and exit. stby_req is asynchronous: two ref flops synchronise it.
//
// Entry (from a state where the band is known: after the search, or in the error state; a request
// that comes earlier waits for the search to end): the output gate closes first (active), and
// GATE_WAIT = 2 reference periods later (32 and more ring cycles; clkgate retimes its enable within
// one ring cycle, its bench) the loop is switched off: ss_en, fll_en and lock low, the divider held,
// ring_en low, so that the gate is closed before the ring stops (clkgate has no reset and would
// pass the ring's start-up if left open). The band, dlsb and nsel are kept (no register changes).
//
// What stays on: parameter BIAS_OFF. Default 0: bias_en stays high in standby. Bias start-up takes
// 0.3 to 0.53 us (bias bench, four corners) and vref's recovery about 1 us after bias_en (vref
// bench); with the bias off, exit would spend most of the specification's 1.5 us relock before the
// ring could start. With BIAS_OFF = 1 the exit waits T_WAKE_BIAS = 60 periods (1.2 us: vref's
// recovery with 20 % margin, which also covers the bias) before ring_en.
//
// Exit (stby_req low): ring_en rises, and T_RING = 8 periods (160 ns; the ring starts within its
// first cycles once its bias nodes settle, 20 to 30 ns in the vco bench from a balanced start)
// later done pulses: the sequencer releases the divider and relocks from the kept band with no band
// search: after a standby shorter than KEPT_MAX = 3000 periods (60 us; short_stby) on the sub-sampling
// loop alone, the helper aside (seq), after a longer one through the helper.
// Why KEPT_MAX. The relock on the sub-sampling loop alone raises lock after its settling waits, which
// see the capture of the ring's phase but not an approach in frequency: while the loop pulls a
// frequency error in, over some 40 to 60 periods with overshoot, the sampled phase can stay on one
// side of ph_cmp's trip throughout. In the model (tt, N = 10 to 16, vctrl moved in standby) the lock
// flag rose true to the ring's frequency with the ring moved +0.1, +0.2, -0.2 or -0.3 %, and off it
// (the checks' lock_win) with +0.3 % at N = 12, +0.4 % at N = 10 and 14 and -0.4 % at every N
// (docs/failures/relock-on-a-ring-moved-in-standby.md). KEPT_MAX is the longest standby in which the
// blocks' leak into vctrl keeps the ring within 0.2 % at the sign-off corners. That leak (the model's
// leak_stby, the block benches' standby deck) is 0.0013 mV/us at tt, 0.028 at ss_hot and under 0.0001
// at ff_cold: over 60 us at most 1.7 mV at ss_hot, 0.06 % of f in the slowest band (about 33 % of f per
// volt; 0.03 % at 800 MHz, 143 MHz/V); the bias bench's older transient figure at ss_hot, +0.10 mV/us
// (docs/standby.md), gives 6 mV, 0.2 %. A longer standby relocks through the helper, whose hand-over
// leaves the ring 1 to 2 % off and whose lock waits HO_WAKE (lockdet): 2.0 to 2.4 us in the model
// (signoff/pending coreclk:spec:relock). At ff, 125 C, not a sign-off corner, the pumps' leak
// drifts vctrl some 4.6 mV/us (docs/standby.md), past 0.2 % of f within about 1.3 us (signoff/pending
// relock_drift_ff_hot).
module stby #(
  parameter bit BIAS_OFF    = 1'b0,
  parameter int GATE_WAIT   = 2,
  parameter int T_RING      = 8,
  parameter int T_WAKE_BIAS = 60,
  parameter int KEPT_MAX    = 3000
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic stby_req,     // asynchronous
  input  logic allow,        // the sequencer may enter standby now
  output logic active,       // the sequencer yields to standby: gate closed, ss_en, fll_en and
                             // lock low, divider held
  output logic ring_off,
  output logic bias_off,
  output logic done,         // one-period pulse at the end of the exit
  output logic short_stby    // the last standby lasted under KEPT_MAX periods
);
  logic req;
  sync2 u_req (.clk(ref_clk), .rst_n(rst_n), .d(stby_req), .q(req));

  typedef enum logic [2:0] {T_IDLE, T_GATE, T_OFF, T_BIAS, T_RINGW} tstate_t;
  tstate_t st;
  logic [6:0] cnt;
  logic [12:0] dur;  // periods in standby (saturating at 8191, over KEPT_MAX)

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      st   <= T_IDLE;
      cnt  <= '0;
      dur  <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (st == T_GATE) dur <= '0;
      else if (st != T_IDLE && dur != 13'h1fff) dur <= dur + 1'b1;
      case (st)
        T_IDLE:
          if (req && allow) begin
            st  <= T_GATE;
            cnt <= 7'(GATE_WAIT - 1);
          end
        T_GATE:
          if (cnt == '0) st <= T_OFF;
          else cnt <= cnt - 1'b1;
        T_OFF:
          if (!req) begin
            if (BIAS_OFF) begin
              st  <= T_BIAS;
              cnt <= 7'(T_WAKE_BIAS - 1);
            end else begin
              st  <= T_RINGW;
              cnt <= 7'(T_RING - 1);
            end
          end
        T_BIAS:
          if (cnt == '0) begin
            st  <= T_RINGW;
            cnt <= 7'(T_RING - 1);
          end else cnt <= cnt - 1'b1;
        T_RINGW:
          if (cnt == '0) begin
            st   <= T_IDLE;
            done <= 1'b1;
          end else cnt <= cnt - 1'b1;
        default: st <= T_IDLE;
      endcase
    end

  assign active   = (st != T_IDLE);
  assign ring_off   = (st == T_OFF) || (st == T_BIAS);
  assign short_stby = (dur < 13'(KEPT_MAX));
  assign bias_off = BIAS_OFF && (st == T_OFF);
endmodule
