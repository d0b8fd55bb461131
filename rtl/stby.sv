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
// later done pulses: the sequencer releases the divider and relocks from the kept band (through
// the helper, or after a short standby the sub-sampling loop alone), with no band search. short_stby tells the sequencer that the standby lasted under KEPT_MAX = 300
// periods (6 us): vctrl then drifted by at most 24 mV at the worst leak seen (4 mV/us, the pumps'
// lvt devices at ff, 125 C, design review item 6), 0.6 % of f at 800 MHz (187 MHz/V) and 0.8 % in
// the slowest band (about 33 % of f per volt), inside the 0.94 % from which the hand-over after a
// retry already relies on the sub-sampling loop to capture (fll_ctl); so the relock is left to it
// alone, the helper aside (seq).
module stby #(
  parameter bit BIAS_OFF    = 1'b0,
  parameter int GATE_WAIT   = 2,
  parameter int T_RING      = 8,
  parameter int T_WAKE_BIAS = 60,
  parameter int KEPT_MAX    = 300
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
  logic [8:0] dur;   // periods in standby (saturating)

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      st   <= T_IDLE;
      cnt  <= '0;
      dur  <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (st == T_GATE) dur <= '0;
      else if (st != T_IDLE && dur != 9'h1ff) dur <= dur + 1'b1;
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
  assign short_stby = (dur < 9'(KEPT_MAX));
  assign bias_off = BIAS_OFF && (st == T_OFF);
endmodule
