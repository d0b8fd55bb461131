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
// undecided: the race then goes on one more reference period, up to K periods. So the divider's
// latency and div2's phase shift no decision: they only make a step longer. A race still undecided
// after K periods has
//     -(1 - lambda)/(K - 1) < f_div/f_ref - 1 <= lambda/K,   lambda = L/Tdiv = 4.2/N .. 6.4/N,
// the threshold's only error. What it must stay inside:
//  - final step at VH (K_VH = 48): within -1.6 % .. +1.4 % at every N = 10..16. An undecided race
//    there counts as SLOW (dlsb set): the target lies at f(m, VH) within that window, so inside
//    band m + 1 by the overlap less 1.4 %. The overlap is at least 25 % of a band's span in the
//    specification (a span being about 11 % of f at tt, schematic: 2.8 % of f), 4 to 5.6 %
//    measured at tt: the window lies well inside it.
//  - binary steps at VL (K_VL = 32): within -2.4 % .. +2.0 %, narrower than a band step (3 to 5 %
//    of f). An undecided race at code c counts as FAST and ends the binary steps with m = c - 1:
//    the target lies between f(c - 1, VL) and f(c + 1, VL), and the final step, certain or within
//    its own window, then keeps m (the target below f(m, VH): inside band m) or sets dlsb (the
//    target above f(m, VH), which the overlap puts above f(c, VL): inside band m + 1 = c).
// Every certain decision is exact, so the found band holds the target inside its [VL, VH] window
// whenever adjacent bands overlap by more than 1.4 % of f and a band step exceeds 2.4 % (the two
// windows' widths); with a smaller overlap an undecided final race can leave the target up to 1.4 %
// below VL's end of band m + 1.

// ---- Timing in reference periods ---------------------------------------------------------------
// A step: settle (the band and vt set, divider held; S_VL = 1 period at VL, where vtsw holds vctrl
// within 5 mV of VL in 1 ns, vtsw bench; S_VH = 3 periods at VH, where it takes 32 to 42 ns;
// S_FIRST = 3 for the first step, vctrl coming from wherever it was), then the race: the divider
// is released on a ref edge r0, fbcnt samples the count at r1, and the decision is taken on r2.
// A clear race is three periods a step (settle, compare, decide); each undecided period adds one,
// up to K_VL or K_VH. A ring a fraction e off its target decides after about lambda/e periods
// (fast) or 1 + (1 - lambda)/e (slow): 2 to 5 periods at 20 %, 6 to 16 at 5 %.
// Steps: 5 binary steps at VL (fewer when one is undecided), then the final step at VH; one more
// at code 0 and VL when no binary step found the ring slow, and one more at code 31 + dlsb and VH when the final step found
// band 31 slow at VH, after S_TOP = 120 periods of settling (2.4 us): vctrl reaches VH through the
// loop filter's C1 over microseconds, and a race at code 31 + dlsb decided before it got there read
// a ring that VH would have made fast enough as certainly slow, a false afc_err just inside the top
// of the range (a design review, in the model at tt); the top of the range is far above 800 MHz, so
// no cold start inside the specification's range takes this wait; one settle period at VL at the end when the search ends there (below).
// afc_err: the ring is certainly fast at code 0, VL (target below every band),
// or certainly slow at code 31 + dlsb, VH (target above every band); the error check uses the
// certain outcomes only, so an undecided race (a target at the range's edge) is never an error.
module afc #(
  parameter int CW      = 7,    // width of fbcnt (holds K_VH + 4)
  parameter int K_VL    = 32,   // longest race at VL (binary steps, code 0), reference periods
  parameter int K_VH    = 48,   // longest race at VH (final step, code 31 + dlsb)
  parameter int S_VL    = 1,    // settle at VL, reference periods
  parameter int S_VH    = 3,    // settle at VH
  parameter int S_FIRST = 3,    // settle of the first step
  parameter int S_TOP   = 120   // settle before the race at code 31 + dlsb, VH, that decides afc_err
                                // at the top: vctrl then lies within 1 % of VH (vtsw's 1 % settling on
                                // the loop filter, t_vtsw, is 2.5 us at tt, block benches; the final
                                // step's own settle and race give it S_VH to S_VH + K_VH periods more)
) (
  input  logic          ref_clk,
  input  logic          rst_n,
  input  logic          start,      // one-period pulse: (re)start a search
  input  logic          run,        // the sequencer is in its search state: when it leaves it, the
                                    // search stops on the next edge (idle, vt_lo and vt_hi low,
                                    // the divider held), whatever its step
  input  logic [CW-1:0] fbcnt,      // fb edges since the release, as sampled at the last ref edge
  input  logic [1:0]    nsel,       // N = 10, 12, 14, 16 (for the end-point estimate)
  output logic [4:0]    band,       // the code under test, then the result
  output logic          dlsb,
  output logic          vt_lo,
  output logic          vt_hi,
  output logic          div_hold,   // 1: hold the divider in reset
  output logic          busy,
  output logic          done,       // one-period pulse: the search ended with a band
  output logic          err,        // level: the target is outside every band (until a new start)
  output logic          narrow      // a race runs undecided at its second period or later: fb below 2 f_ref
);
  typedef enum logic [1:0] {A_IDLE, A_SETTLE, A_RUN} astate_t;
  typedef enum logic [2:0] {P_SAR, P_CHECK0, P_FINAL, P_CHECK32, P_ENDVL} phase_t;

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
    undec = (st == A_RUN) && !fast && !slow &&
            (cnt == ((ph == P_SAR || ph == P_CHECK0) ? 7'(K_VL) : 7'(K_VH)));
  end

  logic decided;
  assign decided = fast | slow | undec;

  // narrow: a race still undecided at its k-th period, k >= 2, has counted n_k = k fb edges (neither
  // n_k >= k + 1 nor n_k <= k - 1), so fb runs below twice the reference: below k / (k - lambda) of it,
  // lambda < 1 the release latency in periods. lockdet then counts the loss of reference with
  // MISS_N = 2 misses in a row (within four periods of the first missing edge) instead of
  // MISS_WIDE = 8 (the search's other periods, where the ring may run at up to four times its
  // target). It falls with the decision, on the edge that holds the divider again; lockdet's fb side
  // goes back to the wide count on that hold.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) narrow <= 1'b0;
    else        narrow <= run && !start && (st == A_RUN) && !decided && (cnt >= 7'd2);

  // The end point. The helper starts from whichever end of the found band vctrl is left at. The
  // races' lengths estimate how far the target lies from each end: a slow decision at VL after k
  // periods means |e_VL| ~ (1 - lambda)/(k - 1), a fast one at VH after k periods e_VH ~ lambda/k,
  // with lambda taken as 5.3/N (4.2 to 6.4 ring periods of release latency).
  // When band m kept by the final step was itself found slow at VL (vk_code, vk_k) and the estimate
  // puts the target nearer VL, or when dlsb was set (the target then lies O to O + 2.4 % above
  // f(m + 1, VL), in the lower part of band m + 1 for any overlap O under half a span), the search
  // ends with vctrl at VL; else at VH. A wrong estimate only leaves the helper a longer pull.
  logic [4:0] vk_code;
  logic [6:0] vk_k;
  logic       vk_ok;
  logic       nearer_vl;
  // (16 - lam16) k_VH < lam16 (k_VL - 1), with lam16 = 8, 7, 6, 5 for N = 10, 12, 14, 16
  // (5.3/N: 0.53, 0.44, 0.38, 0.33): (8 + j) k_VH < (8 - j) (k_VL - 1), j = nsel
  logic [9:0] kh, kl, jh, jl;
  assign kh = {3'd0, cnt};
  assign kl = {3'd0, vk_k - 7'd1};
  logic [9:0] kh2, kl2;
  assign kh2 = {kh[8:0], 1'b0};
  assign kl2 = {kl[8:0], 1'b0};
  assign jh = (nsel == 2'd0) ? 10'd0 : (nsel == 2'd1) ? kh : (nsel == 2'd2) ? kh2 : kh2 + kh;
  assign jl = (nsel == 2'd0) ? 10'd0 : (nsel == 2'd1) ? kl : (nsel == 2'd2) ? kl2 : kl2 + kl;
  assign nearer_vl = vk_ok && (vk_code == band) &&
                     (({kh[6:0], 3'b000} + jh) < ({kl[6:0], 3'b000} - jl));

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
      vk_code  <= '0;
      vk_k     <= '0;
      vk_ok    <= 1'b0;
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
        vk_ok    <= 1'b0;
      end else if (!run) begin
        // aborted (or ended): nothing moves until the next start; the band code is left as it is
        // (the sequencer reads it only once a search has ended with done)
        st       <= A_IDLE;
        busy     <= 1'b0;
        vt_lo    <= 1'b0;
        vt_hi    <= 1'b0;
        div_hold <= 1'b1;
      end else begin
        case (st)
          A_IDLE: ;
          A_SETTLE:
            if (cnt == '0 && ph == P_ENDVL) begin
              busy  <= 1'b0;
              done  <= 1'b1;
              vt_lo <= 1'b0;
              st    <= A_IDLE;
            end else if (cnt == '0) begin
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
              if ((ph == P_SAR || ph == P_CHECK0) && (slow || (undec && ph == P_CHECK0))) begin
                vk_code <= band;
                vk_k    <= slow ? cnt : 7'(K_VL + 1);
                vk_ok   <= 1'b1;
              end
              case (ph)
                P_SAR: begin
                  if (!isfast) any_slow <= 1'b1;
                  if (undec) begin
                    // undecided at code c: the target lies within -2.4 .. +2.0 % of f(c, VL),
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
                  if (fast && !nearer_vl) begin
                    // f(m, VH) above the target: band m holds it inside [VL, VH]; end at VH
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    vt_hi <= 1'b0;
                    st    <= A_IDLE;
                  end else if (fast) begin
                    ph    <= P_ENDVL;              // band m, the target nearer VL
                    vt_hi <= 1'b0;
                    vt_lo <= 1'b1;
                  end else begin
                    dlsb <= 1'b1;                  // band m + 1 by current, no carry
                    if (slow && band == 5'd31) begin
                      ph  <= P_CHECK32;            // is 31 + dlsb enough at VH, vctrl settled there?
                      cnt <= 7'(S_TOP - 1);
                    end
                    else begin
                      ph    <= P_ENDVL;            // band m + 1, the target in its lower part
                      vt_hi <= 1'b0;
                      vt_lo <= 1'b1;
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
