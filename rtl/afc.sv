`timescale 1ns/1ps
// afc: the band search. A binary-like search over the 5-bit band code with vctrl held at VL
// (vt_lo), then one adjacent-band step with vctrl held at VH (vt_hi) that adds one unit of band
// current through the dummy LSB cell (dlsb), after "A Low Power Dual-Path Sub-Sampling PLL
// Covering 2GHz-4GHz" (Wang and Liang, Lund University), section 3.5.2, in this IP's orientation:
// a higher code is a higher frequency, and band m with dlsb = 1 equals band m + 1 by current.
// The search relies on the overlap f(m + 1, VL) ~ f(m, VH) of adjacent bands.
//
// ---- The comparison (the logic has only ref and fb) -------------------------------------------
// A step holds the divider in reset while the band settles, releases it on a ref edge r0 and
// races the divided clock against the reference. fb's edges then come at
//     fb_j = r0 + L + j * Tdiv,   j = 0, 1, 2, ...
// where L is the divider's release latency: 2.1 to 2.2 divn input cycles (divider bench), plus
// div2's unknown phase (div2 has no reset: divn's count starts at the first div2 edge after the
// release, up to two ring periods later), so L = 4.2 to 6.4 ring periods, about 5.8 ns at
// 800 MHz. A race that asks "did fb_k come before r_k" after a release compares Tdiv with
// Tref - L/k: a bias of L/(k Tref) on the threshold, 26 to 64 % of a period at k = 1 for
// N = 16 down to 10, many band steps.
//
// This search never decides on a biased race. With n_k the number of fb edges by ref edge r_k
// (fbcnt, sampled at r_k):
//   n_k >= k + 1  means fb_k <= r_k:            Tdiv <= Tref - L/k < Tref     -> ring FAST, certain
//   n_k <= k - 1  means fb_(k-1) > r_k (k >= 2): Tdiv > Tref + (Tref - L)/(k-1) > Tref -> SLOW, certain
// Both hold for any latency with 0 < L < Tref, and L < Tref holds for every ring near its target
// (L <= 6.4 ring periods = 6.4/N of a reference period at the target, N >= 10). Only n_k = k is
// undecided: the race then goes on one more reference period, up to K_MAX periods. So the
// divider's latency and div2's phase shift no decision: they only make a step longer. A race still
// undecided after K_MAX periods has
//     -(1 - lambda)/(K_MAX - 1) < f_div/f_ref - 1 <= lambda/K_MAX,   lambda = L/Tdiv = 4.2/N .. 6.4/N
// which is within -1.6 % .. +1.4 % at every N = 10..16 for the default K_MAX = 48: the threshold's
// only error, well inside a band's overlap (the specification's at least 25 % of a band's span,
// a span being about 11 % of f at tt, schematic: 2.8 % and more; 4 to 5.6 % measured at tt).
// An undecided race at VL counts as FAST (the code is too high: the target lies in the overlap of
// bands c - 1 and c, so band c - 1 reaches it at its top), and it ends the binary steps: the
// window is narrower than a band step (3 to 5 %), so every lower code would be found slow and the
// search would end at m = c - 1 anyway; the final step follows at once. At VH an undecided race
// counts as SLOW (dlsb is set: the target lies at f(m, VH), inside band m + 1 by the overlap).
//
// ---- Timing in reference periods ---------------------------------------------------------------
// A step: settle (the band and vt set, divider held; S_VL = 1 period at VL, where vtsw holds vctrl
// within 5 mV of VL in 1 ns, vtsw bench; S_VH = 3 periods at VH, where it takes 32 to 42 ns;
// S_FIRST = 3 for the first step, vctrl coming from wherever it was), then the race: the divider
// is released on a ref edge r0, fbcnt samples the count at r1, and the decision is taken on r2.
// A clear race is three periods a step (settle, compare, decide); each undecided period adds one,
// up to K_MAX. A ring 20 % off its target decides in 2 to 5 periods; 5 % off in about 6 to 16.
// Steps: 5 binary steps at VL (fewer when one is undecided), then the final step at VH; one more at code 0 and VL when no
// binary step found the ring slow, and one more at code 31 + dlsb and VH when the final step found
// band 31 slow at VH. afc_err: the ring is certainly fast at code 0, VL (target below every band),
// or certainly slow at code 31 + dlsb, VH (target above every band); the error check uses the
// certain outcomes only, so an undecided race (a target at the range's edge) is never an error.
module afc #(
  parameter int CW      = 7,    // width of fbcnt (holds K_MAX + 4)
  parameter int K_MAX   = 48,   // longest race, reference periods
  parameter int S_VL    = 1,    // settle at VL, reference periods
  parameter int S_VH    = 3,    // settle at VH
  parameter int S_FIRST = 3     // settle of the first step
) (
  input  logic          ref_clk,
  input  logic          rst_n,
  input  logic          start,      // one-period pulse: (re)start a search
  input  logic [CW-1:0] fbcnt,      // fb edges since the release, as sampled at the last ref edge
  output logic [4:0]    band,       // the code under test, then the result
  output logic          dlsb,
  output logic          vt_lo,
  output logic          vt_hi,
  output logic          div_hold,   // 1: hold the divider in reset
  output logic          busy,
  output logic          done,       // one-period pulse: the search ended with a band
  output logic          err         // level: the target is outside every band (until a new start)
);
  typedef enum logic [1:0] {A_IDLE, A_SETTLE, A_RUN} astate_t;
  typedef enum logic [1:0] {P_SAR, P_CHECK0, P_FINAL, P_CHECK32} phase_t;

  astate_t st;
  phase_t  ph;
  logic [2:0] bitidx;
  logic       any_slow;
  logic [6:0] cnt;     // settle countdown, then k (reference periods since the release)

  // the race's outcome at this edge, from the count sampled at the last edge (k = cnt)
  logic fast, slow, undec;
  always_comb begin
    fast  = (st == A_RUN) && (cnt >= 7'd1) && ({1'b0, fbcnt} >= ({1'b0, cnt} + 1'b1));
    slow  = (st == A_RUN) && (cnt >= 7'd2) && ({1'b0, fbcnt} <= ({1'b0, cnt} - 1'b1));
    undec = (st == A_RUN) && (cnt == 7'(K_MAX)) && !fast && !slow;
  end

  logic decided;
  assign decided = fast | slow | undec;

  // the binary step's next code: an undecided race at VL counts as fast (code too high)
  logic       isfast;
  logic [4:0] code;
  always_comb begin
    isfast = fast | undec;
    code   = band;
    if (isfast) code[bitidx] = 1'b0;
    if (bitidx != 3'd0) code[bitidx - 1'b1] = 1'b1;
  end

  // c - 1 for the code under test c (bit bitidx set, every lower bit clear)
  logic [4:0] code_m1;
  assign code_m1 = band - 5'd1;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      st       <= A_IDLE;
      ph       <= P_SAR;
      band     <= 5'b10000;
      dlsb     <= 1'b0;
      vt_lo    <= 1'b0;
      vt_hi    <= 1'b0;
      div_hold <= 1'b1;
      busy     <= 1'b0;
      done     <= 1'b0;
      err      <= 1'b0;
      bitidx   <= 3'd4;
      any_slow <= 1'b0;
      cnt      <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        st       <= A_SETTLE;
        ph       <= P_SAR;
        band     <= 5'b10000;
        dlsb     <= 1'b0;
        vt_lo    <= 1'b1;
        vt_hi    <= 1'b0;
        div_hold <= 1'b1;
        busy     <= 1'b1;
        err      <= 1'b0;
        bitidx   <= 3'd4;
        any_slow <= 1'b0;
        cnt      <= 7'(S_FIRST - 1);
      end else begin
        case (st)
          A_IDLE: ;
          A_SETTLE:
            if (cnt == '0) begin
              st       <= A_RUN;
              div_hold <= 1'b0;          // release on this ref edge (r0)
              cnt      <= '0;
            end else
              cnt <= cnt - 1'b1;
          A_RUN:
            if (!decided)
              cnt <= cnt + 1'b1;
            else begin
              // every decision ends the race: hold the divider for the next settle
              div_hold <= 1'b1;
              st       <= A_SETTLE;
              cnt      <= 7'(S_VL - 1);
              case (ph)
                P_SAR: begin
                  if (!isfast) any_slow <= 1'b1;
                  if (undec) begin
                    // undecided at code c: the target lies within -1.6 .. +1.4 % of f(c, VL),
                    // closer than a band step, so every lower code is slow and the binary steps
                    // left would end at m = c - 1: go to the final step at once
                    band  <= code_m1;
                    ph    <= P_FINAL;
                    vt_lo <= 1'b0;
                    vt_hi <= 1'b1;
                    cnt   <= 7'(S_VH - 1);
                  end else if (bitidx != 3'd0) begin
                    bitidx <= bitidx - 1'b1;
                    band   <= code;
                  end else if (isfast && !any_slow) begin
                    // no binary step found the ring slow: test code 0 itself at VL
                    band <= 5'd0;
                    ph   <= P_CHECK0;
                  end else begin
                    band  <= code;
                    ph    <= P_FINAL;
                    vt_lo <= 1'b0;
                    vt_hi <= 1'b1;
                    cnt   <= 7'(S_VH - 1);
                  end
                end
                P_CHECK0:
                  if (fast) begin
                    // certainly fast at code 0, VL: the target is below every band
                    err   <= 1'b1;
                    busy  <= 1'b0;
                    vt_lo <= 1'b0;
                    st    <= A_IDLE;
                  end else begin
                    ph    <= P_FINAL;
                    vt_lo <= 1'b0;
                    vt_hi <= 1'b1;
                    cnt   <= 7'(S_VH - 1);
                  end
                P_FINAL:
                  if (fast) begin
                    // f(m, VH) above the target: band m holds it inside [VL, VH]
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    vt_hi <= 1'b0;
                    st    <= A_IDLE;
                  end else begin
                    dlsb <= 1'b1;                  // band m + 1 by current, no carry
                    if (slow && band == 5'd31)
                      ph <= P_CHECK32;             // is 31 + dlsb enough at VH?
                    else begin
                      busy  <= 1'b0;
                      done  <= 1'b1;
                      vt_hi <= 1'b0;
                      st    <= A_IDLE;
                    end
                  end
                P_CHECK32: begin
                  busy  <= 1'b0;
                  vt_hi <= 1'b0;
                  st    <= A_IDLE;
                  if (slow) err  <= 1'b1;          // certainly slow at the top: above every band
                  else      done <= 1'b1;
                end
                default: ;
              endcase
            end
          default: st <= A_IDLE;
        endcase
      end
    end
endmodule
