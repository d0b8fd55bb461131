`timescale 1ns/1ps
// ssc: the spread-spectrum mode (the specification's spread-spectrum page): the DTC's code, the
// divider's swallow request and the DTC gain's calibration, clocked by the reference.
//
// Profile. A triangle of 800 reference periods down and 800 up (f_ref / 1600, 31.25 kHz at 50 MHz):
// the slope counter m runs 0, 1, .. 808, 807, .. 8, 9, .. 808, .. (from zero spread, the top at
// M_FLOOR = 8 steps), and the DTC's delay grows by delta_k T_ref in period k, delta_k = m_k D_STEP 2^-24
// (dm = D_STEP m, D_STEP = 105: 6.2585 ppm a period, 0.5057 % at the bottom). The top at 50 ppm: at
// a corner the loop's tracking error (some 8 ps, a square wave) turns over, and the ring ran 18 to
// 21 ppm over the profile's top for some 20 periods in the model at tt; with the top at zero spread
// that was over N f_ref (ssc_fmax). On the return to zero spread (ssc_en cleared) the last 8 steps come
// one every 8 periods, so the tracking error relaxes at an eighth of its rate at the stop.
// The ring, locked to the delayed edges, runs N cycles in T_ref (1 + delta): at N f_ref / (1 + delta),
// its bottom 0.5031 % below N f_ref and its top 50 ppm below. One delta word for every N ("coreclk
// spread-spectrum mode: the architecture study", section 2.2, has S = 52.4288 N rounded per N, 6.247 to
// 6.251 ppm): with one word the wrap's span below is exact.
// The accumulator. y holds the DTC code's offset (12 integer + 16 fraction bits). Each period it gains
// the profile's delay in codes, g delta N / 2 (a delay of delta T_ref is delta N / 2 wrap spans of
// T_wrap = 2 / (N f_ref)), where g is the gain word (12 integer + 4 fraction bits: DTC codes a span).
// No multiplier: h = g dm is kept exact by sums (h +- wc as m steps, wc = g D_STEP), and the
// increment (N / 2) h is one adder (5 h = 4 h + h, 6 h = 4 h + 2 h, 7 h = 8 h - h, 8 h). A gain step
// dg = +-2^s moves wc by D_STEP << s and h by dm << s; y is left as it is (the code does not jump).
// Pipeline. Two stages a reference period apart, so that no period holds two wide sums in a row (the
// module before this, with z, the threshold, y's sum and its compare in one period after h's, left the
// routed logic -7.84 ns of setup slack at the slow corner: the flow bench, ss 100 C 1.60 V; with the
// pipeline the same bench left this module's paths 1.59 ns at least, the probe gap's). The profile
// stage: the slope (m, dm), g, wc, h, the states, and what a comparator reading moves. The code stage,
// a period later: y, the wrap, the probes, the sigma-delta, the code and swq; it takes the profile
// stage's period from registers: z and the threshold of that period's h and g (zr, thr_r: one sum each,
// (N / 2) h and (g << 12) + h >> 12), and its state as flags (ye_d: S_RAMP, done_d: E_DONE, mq_d: m >=
// M_QUIET, srch_d, ph_d: the estimate's searches, ns_d: neither stopping nor ssc_err, dir_d, gl_d: the
// probe gap's loads). So the code stage runs the same sequence as the one-period module, a period later
// against the slope (the dm register leads the code by one period more); the code, the wraps, the
// swallows, the probes and their readings keep their timing against each other. A reading acts on the
// profile stage at its edge (three edges after its probe's code left), so what it moves reaches the
// code a period later than before, and a gain step later still: g and wc move at the reading's edge
// (g's window checked on g +- the step, as before), h at the next edge with the registered dm (h + the
// slope's step with the new wc + dg dm = g_new dm_next, exact; gd_* hold the step meanwhile), and the
// threshold takes the g that h holds (g less the pending step): h = g dm and the threshold stay exact,
// and the gain's change reaches the code two periods later than in the one-period module. The Horner
// steps take their bits of dm and D_STEP from registers set a period ahead (hbit, wbit). zr holds while
// the estimate's products are built (the code's increment held there). In the model at tt with the
// provisional DTC the profile's fitted delay grew by the one period (3.2 to 4.8 ns before, 23.2 to 24.8
// ns with it); its figures stayed near those before.
// The wrap. When y reaches two ring periods at this period's frequency, g (1 + delta) codes (the
// threshold (g << 24) + h in h's units), it drops by the same: the code falls by two ring periods,
// while the divider's swallow shortens fb's period by two ring periods. A fixed drop of g (one span
// T_wrap) would leave the sampler a step of delta T_wrap at every wrap (two ring periods at
// N f_ref / (1 + delta) are T_wrap (1 + delta)): up to 20 ps at N = 10, and a calibration biased by some
// 0.35 % (the wraps' mean delta). The wrap's timing follows the code: the profile's phase in spans is
// (wraps + y / (g (1 + delta))), and no separate phase accumulator is kept.
// Code = CODE_INT + y's integer part + the carry of a first-order sigma-delta (error feedback) on
// y's next 6 fraction bits + a probe offset (below), within 0 .. 4095. Near the profile's top (m <
// M_QUIET) and while the code holds, no dither: y rounded up, so the code only steps up there.
// Wrap and swallow timing (the interface: the DTC loads a code on its own output's falling edge; the
// code applies to its next rising edge (the helper's PFD) and its next falling edge (the sampling
// edge); divn samples swal at each fb rising edge and shortens the count period that starts there):
// y wraps at ref edge k (the code stage's edge; swq high from k), the dropped code leaves this module at edge k + 1 and reaches
// ref_d's edges in period k + 2; swal, a falling-edge copy of swq, is high from k + 1/2 to k + 3/2, so
// the one fb rising edge that sees it is the one near ref edge k + 1 (fb rises within -1.5 .. +6 ns of
// a ref rising edge in lock: at least 4 ns from swal's edges), and the short period it starts ends at
// the fb edge paired with ref_d's first earlier edge, that of period k + 2. swal is gated by lor_fb: a
// reference that stops with swal high does not swallow at every fb edge.
// The half-span shift. One code serves a period's rising edge (the helper's PFD) and its falling edge
// (the sampler) half a period later; with the ring slower by delta over that half period, fb moves
// earlier against ref_d by delta T_ref / 2 (25 ps at 0.5 %), plus the tracking error. In integer lock
// the helper leaves the phase at its dead zone's edge and the sub-sampling loop takes the lock point
// nearest to it: in the model at tt the point lay 38 ps inside the dn edge (fb early), and the ramp gave
// dn pulses at some 0.3 %. So, when the helper's last event was dn (dn_side: the lock point lies within
// half a ring period inside the dn edge), the first time after each relock that the code's offset y
// reaches half its span, it drops by that half and does not swallow: ref_d moves one ring period earlier
// against fb, the sampler sees the same ring phase a cycle earlier (a step of half a wrap's), and the
// lock point lies a ring period further inside (-1.73 + 1.25 ns at N = 16; + 2 ns at N = 10), inside the
// zone's other edge at every N. The code's range stays CODE_INT .. CODE_INT + g (+ a probe): one span,
// two ring periods, 4 ns at N = 10, inside the DTC's range at every corner (the shift taken at the first
// full wrap instead, with the code dropped by half a span there, needed CODE_INT + 1.5 g, 6 ns at N = 10,
// past the first cut's 5.07 to 5.91 ns). A lock point on the up side moves inward in the ramp and needs
// no shift.
// Comparator. cmp (ph_cmp) is the sign of the held sampler voltage less its offset, latched at each
// ref rising edge for the sampling edge before it; this module takes it on the next ref edge: a code
// that leaves at edge c is sampled in period c + 1 and read at edge c + 3 (the tags tg1..tg3).
// Calibration. Probes: one-period offsets of the code, read by the comparator. A probe moves one
// sample by a known number of codes, so the reading tells on which side of its trip point that sample
// lies. q, the trip offset (codes), is tracked by probes of +q: reading 1 -> q - 1, else q + 1, so q
// dithers by one code about the point where the held voltage crosses the comparator's offset, the
// tracking error included. The tracking error is a square wave that flips at the triangle's corners, so
// q is kept apart for the two slopes (q_dn, q_up: no re-tracking after a corner). At a wrap the last sample before it and the first after it both carry +q:
// the one before tracks q, the one after reads sign(J), J the wrap's step (two ring periods less the
// code's drop), so g += mu (reading ? 1 : -1): the architecture study's wrap difference (2.5), the trip point standing in
// for the sample before the wrap, which a sign comparator cannot give in a noiseless lock. Between wraps
// a +q probe every Q_GAP = 32 periods (one every 8 added some 3 ps rms of ripple to the ring's phase at
// N = 10 in the model: a probe takes one sample's error away from the pumps). No probe
// while m < M_QUIET = 64 (delta under 0.04 %, about the profile's top): a probe's kick there, with the
// trip point still on the old side of the error that flips at the corner, ran the ring 30 to 44 ppm
// over N f_ref for a period in the model at tt; elsewhere such a kick stays far below N f_ref. Gears:
// mu = 1 code until GEAR_REV = 8 reversals of the update's sign, then 1/16 code; ssc_cal rises after
// CAL_REV = 16 reversals in the fine gear.
// Start-up estimate (measured on chip; the reset value depends on N alone, from the DTC's design LSB
// LSB_NOM_FS: g0 = T_wrap / LSB_NOM). The first ramp after a reset or a new N runs on g0 with no wrap
// (y accumulates, the same count of codes at every N and corner). At m = M_EST = 80 (delta 0.05 %)
// the slope holds (a plateau: the code grows by some 7.4 codes a period, 10 ps, where a rising slope would
// run the code out of its 12 bits before a slow search ends) while two trip searches run by single
// probes every A_GAP = 10 periods (a probe's kick, and the loop's recovery from it, ran the ring up to
// some 900 ppm over the profile for a period in the model; 8 periods left a DTC 29 % slower too little
// settling, its search did not converge), at most EST_MAX = 300 periods (else ssc_err, g0 kept), the
// step halving at each reversal and doubling after three moves one way (from 4 up to 32), each search done at a
// reversal with the step at two codes or less (on the DTC's first cut the trip moved by some 10 to 20
// codes as the plateau carried the code across a seam, and a search to one code ran to EST_MAX in the
// model at tt): p0, the trip near offset 0 (the held voltage's rising
// zero), and ph, the trip near half a ring period (its falling zero; the held voltage is odd over half
// a ring period), from 0.7 T_wrap / 4 / LSB_NOM up by 32 codes: below the falling zero for an LSB up to
// 1.43 times the nominal (its probes kick the ring slower until the first past the zero, at most 32
// codes past it), so any DTC within the corners' +-30 %. g = 4 (ph - p0); its probes move the helper's reference edge by up to half a ring
// period, so the helper's detector is held off over those periods (fll_blank). Then, the slope held 17
// periods more with the code's increment held, h = g dm and wc = g D_STEP are built by Horner, and the
// ramp goes on with wraps (the first ones come at once, the code being above the span). q starts at p0.
// Sequencing: entry only from lock (locked) with ssc_en, after SETTLE periods there, at zero spread
// (m = 0). ssc_en cleared: the slope turns back at once and the profile returns to zero spread along
// its slope; the code then holds. A lock lost with the loop still on (a slip, a missing edge, a
// crossing) or a band override or restart written (stop): the profile stops at once (m = 0), the code
// holds (or goes back to CODE_INT if the start-up estimate was cut short), and the entry waits again.
// The sub-sampling loop off (loop_on low: a loss of reference once the reference is back, standby, a
// restart, the helper alone after a slip): the code returns to CODE_INT, the accumulators clear (SSC
// again from zero spread after the relock); the gain is kept for the same N, measured again after a new
// N. While the reference is missing nothing is clocked: the code is frozen.
// ssc_err: the estimate outside [G_MIN, G_MAX] codes, or the calibration leaving it (a code outside the
// DTC's 12 bits would follow): the profile returns to zero spread and stays off until ssc_en is cleared.
module ssc #(
  parameter int CODE_INT   = 16,     // the DTC's code at zero spread (integer mode)
  parameter int LSB_NOM_FS = 1350,   // the DTC's design LSB (fs): the start-up search's first probe for each N
                                     // (the dtc's first cut: 5.53 ns over 4095 codes at tt, 1.24 to 1.44 ps
                                     // over the corners)
  parameter int D_STEP     = 105,    // delta's step a period in units of 2^-24 (6.2585 ppm)
  parameter int SETTLE     = 32,     // periods of lock before entry, and after the start-up estimate
  parameter int A_GAP      = 10,     // periods between the start-up estimate's probes
  parameter int EST_MAX    = 300,    // the estimate's bound in periods on its plateau (the code's room)
  parameter int M_EST      = 80,     // the start-up estimate's plateau: this slope count (delta 0.05 %): the
                                     // code there 0.4 ns, up 10 ps a period, 3.4 ns after EST_MAX periods,
                                     // inside the DTC's 5.07 ns at ff_cold (at delta 0.10 %, 1.6 ns and 20 ps
                                     // a period ran past it before a slow search ended; at 0.07 % the model
                                     // on the first cut's tables ran the mode at one corner and N of six,
                                     // against three at 0.05 % with the same search: docs/logic.md)
  parameter int Q_GAP      = 32,     // periods between trip-tracking probes in the ramp
  parameter int M_QUIET    = 64,     // no probe while the slope counter is below this (delta < 0.04 %)
  parameter int M_FLOOR    = 8,      // the triangle's top: delta = 8 steps (50 ppm), its bottom 800 steps lower
  parameter int GEAR_REV   = 8,      // reversals of the gain's update before the fine gear
  parameter int CAL_REV    = 16,     // reversals in the fine gear before ssc_cal
  parameter int G_MIN      = 256,    // the gain's window (codes per span)
  parameter int G_MAX      = 4016    // the highest gain: CODE_INT + g + a probe (63) within 12 bits
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        ssc_en,     // CTRL[7]
  input  logic [1:0]  nsel,       // the divide ratio in use (N = 10 + 2 nsel)
  input  logic        locked,     // seq: S_LOCKED
  input  logic        loop_on,    // seq: ss_en (the sub-sampling loop runs)
  input  logic        stop,       // a restart or a band override written
  input  logic        cmp,        // ph_cmp
  input  logic        lor_fb,     // loss of reference (fb domain): swal gated
  input  logic        dn_side,    // the helper's last event was dn: the lock point lies at its dn edge
  output logic [11:0] dcode,
  output logic        swal,
  output logic        fll_blank,  // hold the helper's detector off this period (a large probe)
  output logic        ssc_on,     // the profile runs
  output logic        ssc_busy,   // the mode is under way: its estimate, its profile or their return (not idle)
  output logic        ssc_cal,    // the gain's calibration has converged
  output logic        ssc_err
);
  localparam int FG = 4;                       // fraction bits of g
  localparam int GW = 12 + FG;                 // g
  localparam int DW = 17;                      // dm = D_STEP m (delta x 2^24)
  localparam int CW = GW + 7;                  // wc = g D_STEP
  localparam logic [9:0] M_TOP = 10'(800 + M_FLOOR);
  // h = g dm, at most (G_MAX << FG) x D_STEP x M_TOP (g stays inside the window, dm at most D_STEP M_TOP):
  // 32 bits at the defaults
  localparam longint H_MAX = longint'(G_MAX) * (longint'(1) << FG) * longint'(D_STEP) * (longint'(800) + longint'(M_FLOOR));
  localparam int HW = $clog2(H_MAX + 1);
  localparam int NW = HW + 3;                  // (N / 2) h
  localparam int ZW = NW - 12;                 // z = (N / 2) h / 2^12, the code's increment in y's units
  localparam int YW = 28;                      // y: the code's offset, 12 integer + 16 fraction bits
  localparam int SD = 6;                       // sigma-delta bits
  localparam logic [6:0] DS = 7'(D_STEP);

  typedef enum logic [2:0] {S_IDLE, S_CAL0, S_RAMP} st_t;
  st_t st;
  // the start-up estimate's phases inside the first ramp (est != E_DONE: no wrap yet)
  typedef enum logic [2:0] {E_DONE, E_WAIT, E_P0, E_PH, E_SWITCH} est_t;
  est_t est;

  // per N, from the DTC's design LSB alone (no corner): the reset gain g0 = T_wrap / LSB_NOM (T_wrap =
  // 4e7 / N fs at 50 MHz), in g's units (16 a code), and the second search's first probe, 0.7 of half a
  // ring period, 0.7 T_wrap / 4 / LSB_NOM codes
  logic [GW-1:0] g0;
  logic [11:0]   p1_start;
  always_comb
    case (nsel)
      2'd0:    begin g0 = GW'((640000000 / 10) / LSB_NOM_FS); p1_start = 12'((7000000 / 10) / LSB_NOM_FS); end
      2'd1:    begin g0 = GW'((640000000 / 12) / LSB_NOM_FS); p1_start = 12'((7000000 / 12) / LSB_NOM_FS); end
      2'd2:    begin g0 = GW'((640000000 / 14) / LSB_NOM_FS); p1_start = 12'((7000000 / 14) / LSB_NOM_FS); end
      default: begin g0 = GW'((640000000 / 16) / LSB_NOM_FS); p1_start = 12'((7000000 / 16) / LSB_NOM_FS); end
    endcase

  // ---- registers: the profile stage ----
  logic [9:0]    m;
  logic          dir, stopping;
  logic [DW-1:0] dm;
  logic [GW-1:0] g;
  logic [CW-1:0] wc;
  logic [HW-1:0] h;
  logic          g_valid, fine;
  logic          gd_v, gd_up, gd_f; // a gain step taken by g and wc at the last edge, for h at this one
  logic [1:0]    nsel_q;
  logic [5:0]    cnt;
  logic signed [6:0]  q_dn, q_up; // trip offsets (codes, [-CODE_INT, 63]) on the down and up slopes
  logic signed [12:0] p;        // the start-up search's probe offset
  logic signed [12:0] p0;
  logic [5:0]    step;
  logic          mup, fresh;
  logic [1:0]    same;          // the start-up search's moves in one direction since its last reversal
  logic [4:0]    rev;
  logic          last_up;
  logic [4:0]    hb;            // the product's bit (E_SWITCH)
  logic [8:0]    ecnt;          // periods on the estimate's plateau
  logic          hbit, wbit;    // the Horner steps' bits of dm and D_STEP for this period, taken a period ahead
  logic [2:0]    slw;           // the return's last steps below M_FLOOR: one every 8 periods
  // ---- registers: the profile stage's words and flags for the code stage (a period later) ----
  logic [ZW-1:0] zr;            // z of the last period's h
  logic [YW:0]   thr_r;         // the wrap threshold of the last period's g and h
  logic          ye_d, done_d, mq_d, srch_d, ph_d, ns_d, dir_d;
  logic [1:0]    gl_d;          // the probe gap's load: 0 none, 1 to 0, 2 to Q_GAP - 1
  // ---- registers: the code stage ----
  logic [YW-1:0] y;
  logic [SD-1:0] sd;
  logic          wrap_q, swq, hw_done;
  logic [4:0]    gap;
  logic [1:0]    tg1, tg2, tg3; // probe kinds in flight: 1 q-track, 2 post-wrap (gain), 3 estimate

  // ==== the profile stage ====
  logic          ramp_step;
  logic [9:0]    m_n;
  logic          dir_n;
  logic [DW-1:0] dm_n;
  logic          s_up, s_dn;    // the slope counter steps up / down at this edge
  assign ramp_step = (st == S_RAMP);
  logic slope_step;             // the slope counter steps (not while the estimate's products are built)
  assign slope_step = ramp_step && (est == E_DONE || est == E_WAIT);
  always_comb begin
    m_n = m; dir_n = dir; dm_n = dm; s_up = 1'b0; s_dn = 1'b0;
    if (slope_step) begin
      if (!dir) begin
        s_up = 1'b1; m_n = m + 10'd1; dm_n = dm + DW'(D_STEP);
        if (m_n == M_TOP) dir_n = 1'b1;
      end else if (m != 10'd0 && (m > 10'(M_FLOOR) || slw == 3'd0)) begin
        s_dn = 1'b1; m_n = m - 10'd1; dm_n = dm - DW'(D_STEP);
        if (m_n == 10'(M_FLOOR) && !stopping && ssc_en) dir_n = 1'b0;
      end
      if (stopping && !dir && est == E_DONE) dir_n = 1'b1;
    end
  end

  // the comparator's reading of a probe, three edges after its code left (the flags of the code stage:
  // the profile's state when that code was made)
  logic rd_q, rd_g, rd_e;
  assign rd_q = (tg3 == 2'd1);
  assign rd_g = (tg3 == 2'd2) && ye_d && done_d && ns_d;
  assign rd_e = (tg3 == 2'd3);

  // the gain's update: +-2^s in g's LSBs (s = FG: one code; s = 0: 1/16 code); g and wc at the reading's
  // edge, h at the next (gd_*), so that no sum waits on the reading
  logic          g_up;
  logic [GW-1:0] g_step, g_n;
  logic          g_out;
  assign g_up   = cmp;
  assign g_step = fine ? GW'(1) : GW'(1 << FG);
  assign g_n    = g_up ? g + g_step : g - g_step;
  assign g_out  = (g_n < GW'(G_MIN << FG)) || (g_n > GW'(G_MAX << FG));
  logic [CW-1:0] wc_d;
  assign wc_d = fine ? CW'(D_STEP) : CW'(D_STEP << FG);
  // wc's one adder: the Horner step (S_CAL0, E_SWITCH: 2 wc + g or 2 wc) or the gain's update (wc +- wc_d)
  logic [CW-1:0] wc_a, wc_b, wc_n;
  logic horner;
  assign horner = (st == S_CAL0) || (est == E_SWITCH && hb < 5'd7);
  assign wc_a = horner ? (wc << 1) : wc;
  assign wc_b = horner ? (wbit ? CW'(g) : '0) : (g_up ? wc_d : -wc_d);
  assign wc_n = wc_a + wc_b;
  // h's one sum of three: h + the slope's step (+-wc, wc already the new gain's) + the pending gain step
  // (+-dm << s, the registered dm: h = g_old dm here), or the Horner step 2 h + g (E_SWITCH). The
  // negations as inverted operands and carries in.
  logic          hor_h, neg_g;
  logic [HW-1:0] h_a, h_b, h_c, h_sum;
  assign hor_h = (est == E_SWITCH);
  assign neg_g = gd_v && !gd_up;
  assign h_a   = hor_h ? (h << 1) : h;
  assign h_b   = hor_h ? (hbit ? HW'(g) : '0) : (s_up ? HW'(wc) : (s_dn ? ~HW'(wc) : '0));
  assign h_c   = gd_v ? ((gd_f ? HW'(dm) : HW'({dm, 4'd0})) ^ {HW{neg_g}}) : '0;
  assign h_sum = h_a + h_b + h_c + HW'(s_dn) + HW'(neg_g);

  // the Horner steps' bits for the next period: bit 16 - hb of dm (E_SWITCH, dm held there) and bit 6 - hb
  // of D_STEP (S_CAL0, E_SWITCH), hb the next period's (hb + 1 inside a Horner run, 0 at its start)
  logic hbit_n, wbit_n;
  logic [4:0] hb_i;
  assign hb_i   = (est == E_SWITCH) ? hb + 5'd1 : 5'd0;
  assign hbit_n = (hb_i <= 5'd16) ? dm[5'd16 - hb_i] : 1'b0;
  assign wbit_n = (st == S_CAL0) ? ((hb < 5'd6) ? DS[3'(3'd5 - hb[2:0])] : 1'b0)
                                 : ((hb_i <= 5'd6) ? DS[3'(3'd6 - hb_i[2:0])] : 1'b0);

  // the start-up search's move on a reading: up (p + step) when below its trip point
  logic          e_up, e_rev, e_done;
  assign e_up   = (est == E_P0) ? ~cmp : cmp;     // p0: the rising zero; ph: the falling zero
  assign e_rev  = !fresh && (e_up != mup);
  // done at a reversal with the step at two codes or one: the trip point moves by some 10 to 20 codes
  // over the search (the probe's delay from a code that the plateau carries across the DTC's seams;
  // the first cut's local step differs by segment), so a search to one code may chase it to EST_MAX
  // (the model at tt); a residual of two codes a trip leaves the gain within some 1 % (g = 4 (ph - p0)),
  // which the calibration takes out
  assign e_done = rd_e && e_rev && (step <= 6'd2);
  logic signed [14:0] g_est;
  logic               est_bad;
  assign g_est   = 15'(p - p0) <<< 2;
  assign est_bad = (g_est < 15'(G_MIN)) || (g_est > 15'(G_MAX));

  // the code stage's words from this period's h and g: z = (N / 2) h / 2^12 in y's units (one adder:
  // 5 h = 4 h + h, 6 h = 4 h + 2 h, 7 h = 8 h - h, 8 h = 8 h + 0) and the threshold, two ring periods at
  // this period's frequency, g (1 + delta) codes, ((g << 24) + h) / 2^12 in y's units, with the g that h
  // holds (less a step that h takes only at the next edge)
  logic [NW-1:0] hn_a, hn_b, hn;
  assign hn_a = nsel[1] ? NW'({h, 3'b000}) : NW'({h, 2'b00});
  always_comb
    case (nsel)
      2'd0:    hn_b = NW'(h);
      2'd1:    hn_b = NW'({h, 1'b0});
      2'd2:    hn_b = ~NW'(h);
      default: hn_b = '0;
    endcase
  assign hn = hn_a + hn_b + NW'(nsel == 2'd2);
  logic [GW-1:0] g_h;
  logic [YW:0]   thr;
  logic [GW-1:0] gd_step;
  assign gd_step = gd_f ? GW'(1) : GW'(1 << FG);
  assign g_h = gd_v ? (gd_up ? g - gd_step : g + gd_step) : g;
  assign thr = (YW+1)'({g_h, 12'd0}) + (YW+1)'(h >> 12);

  // ==== the code stage: the accumulator, the wrap, the probes and the code, a period after the profile ====
  logic [YW:0]   y_sum;
  logic [YW+1:0] y_dif, y_hlf;
  logic          wrap, half, qok;
  assign y_sum = {1'b0, y} + (YW+1)'(zr);
  assign y_dif = {1'b0, y_sum} - {1'b0, thr_r};
  assign y_hlf = {1'b0, y_sum} - {2'b00, thr_r[YW:1]};
  // the half-span shift (before the first wrap after a relock, on the dn side) at y = g (1 + delta) / 2,
  // then wraps at the whole span
  assign half  = ye_d && done_d && !hw_done && dn_side && !y_hlf[YW+1];
  assign wrap  = ye_d && done_d && !(dn_side && !hw_done) && !y_dif[YW+1];
  assign qok   = ye_d && done_d && mq_d;

  // ---- probes ----
  logic signed [6:0]  q;
  assign q = dir_d ? q_up : q_dn;
  logic [1:0]         kind;
  always_comb begin
    kind = 2'd0;
    if (srch_d && gap == 5'd0) kind = 2'd3;
    else if (qok) begin
      if (wrap_q) kind = 2'd2;                     // first after the wrap
      else if (wrap) kind = 2'd1;                  // last before it
      else if (gap == 5'd0) kind = 2'd1;           // between wraps
    end
  end

  // ---- the code: sigma-delta on y's fraction, the half-span offset, the probe, the range ----
  // near the profile's top (m < M_QUIET) and while the code holds, no dither: the code rounded up,
  // so that it only steps up there (a dither step down, 2.4 ps earlier, ran the ring some 25 ppm
  // over N f_ref for a period in the model at tt)
  logic [SD:0]        sd_sum;
  logic               quiet, up1;
  assign quiet  = !(ye_d && mq_d);
  assign sd_sum = {1'b0, sd} + {1'b0, y[15 -: SD]};
  assign up1    = quiet ? (y[15:0] != 16'd0) : sd_sum[SD];
  // the code without a probe and with one (a probe offset p in the estimate, q in the ramp), each in range;
  // the late wrap only picks between them
  logic signed [12:0] r_sel;
  logic signed [14:0] code_w0, code_w1;
  logic [11:0]        code_c0, code_c1, code_c;
  assign r_sel   = srch_d ? p : 13'(q);
  assign code_w0 = 15'(CODE_INT) + 15'({1'b0, y[YW-1 -: 12]}) + 15'(up1);
  assign code_w1 = 15'(CODE_INT) + 15'({1'b0, y[YW-1 -: 12]}) + 15'(up1) + 15'(r_sel);
  assign code_c0 = clamp12(code_w0);
  assign code_c1 = clamp12(code_w1);
  assign code_c  = (kind != 2'd0) ? code_c1 : code_c0;
  function automatic logic [11:0] clamp12(input logic signed [14:0] w);
    return (w < 0) ? 12'd0 : ((w > 15'sd4095) ? 12'd4095 : w[11:0]);
  endfunction

  logic entry_ok;
  assign entry_ok = ssc_en && locked && !ssc_err && !stop;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_IDLE; m <= '0; dir <= 1'b0; stopping <= 1'b0; dm <= '0;
      g <= '0; wc <= '0; h <= '0; y <= '0; sd <= '0; wrap_q <= 1'b0; g_valid <= 1'b0; fine <= 1'b0;
      hbit <= 1'b0; wbit <= 1'b0;
      gd_v <= 1'b0; gd_up <= 1'b0; gd_f <= 1'b0; zr <= '0; thr_r <= '0;
      ye_d <= 1'b0; done_d <= 1'b0; mq_d <= 1'b0; srch_d <= 1'b0; ph_d <= 1'b0; ns_d <= 1'b0; dir_d <= 1'b0; gl_d <= '0;
      swq <= 1'b0; hw_done <= 1'b0; est <= E_DONE; hb <= '0; slw <= '0; ecnt <= '0;
      nsel_q <= 2'd3; cnt <= '0; gap <= '0; q_dn <= '0; q_up <= '0; p <= '0; p0 <= '0; step <= '0; mup <= 1'b0;
      fresh <= 1'b1; same <= '0; rev <= '0; last_up <= 1'b0; tg1 <= '0; tg2 <= '0; tg3 <= '0;
      dcode <= 12'(CODE_INT); fll_blank <= 1'b0; ssc_cal <= 1'b0; ssc_err <= 1'b0;
    end else begin
      nsel_q <= nsel;
      if (!ssc_en) ssc_err <= 1'b0;
      // the code stage's words and flags: this period's profile, taken by the code stage at the next edge
      // (zr holds while the estimate's products are built: the code's increment held)
      if (est != E_SWITCH) zr <= ZW'(hn >> 12);
      thr_r <= thr;
      ye_d <= ramp_step; done_d <= (est == E_DONE); mq_d <= (m >= 10'(M_QUIET));
      srch_d <= (est == E_P0 || est == E_PH); ph_d <= (est == E_PH); ns_d <= !stopping && !ssc_err;
      dir_d <= dir; gl_d <= '0;
      gd_v <= 1'b0;
      hbit <= hbit_n; wbit <= wbit_n;
      if (!loop_on) begin
        // the sub-sampling loop is off: back to integer mode, CODE_INT, accumulators clear
        st <= S_IDLE; m <= '0; dir <= 1'b0; stopping <= 1'b0; dm <= '0; h <= '0; y <= '0;
        sd <= '0; wrap_q <= 1'b0; cnt <= '0; gap <= '0; tg1 <= '0; tg2 <= '0; tg3 <= '0;
        ye_d <= 1'b0; srch_d <= 1'b0;
        dcode <= 12'(CODE_INT); fll_blank <= 1'b0; swq <= 1'b0; hw_done <= 1'b0; est <= E_DONE;
        if (nsel != nsel_q) begin g_valid <= 1'b0; ssc_cal <= 1'b0; fine <= 1'b0; end
      end else if ((!locked || stop) && st != S_IDLE) begin
        // lock lost with the loop on, or a restart or override written: the profile stops at once,
        // the code holds where it is (its fraction still dithered), the entry waits again
        st <= S_IDLE; m <= '0; dir <= 1'b0; stopping <= 1'b0; dm <= '0; h <= '0; wrap_q <= 1'b0; est <= E_DONE;
        swq <= 1'b0; cnt <= '0; gap <= '0; tg1 <= '0; tg2 <= '0; tg3 <= '0; fll_blank <= 1'b0;
        ye_d <= 1'b0; srch_d <= 1'b0;
        dcode <= code_c;
        // an estimate cut short leaves the code with no gain to wrap it by: back to CODE_INT (the loop
        // is relocking anyway)
        if (st == S_CAL0 || (st == S_RAMP && est != E_DONE)) begin
          y <= '0; sd <= '0; hw_done <= 1'b0; dcode <= 12'(CODE_INT); g <= '0;
        end
      end else begin
        // ---- the profile stage ----
        m <= m_n; dir <= dir_n; dm <= dm_n; slw <= slw + 3'd1;
        h <= h_sum;
        // trip tracking
        if (rd_q) begin
          if (cmp) begin
            if (q != -7'(CODE_INT)) begin if (dir_d) q_up <= q - 7'sd1; else q_dn <= q - 7'sd1; end
          end else if (q != 7'sd63) begin if (dir_d) q_up <= q + 7'sd1; else q_dn <= q + 7'sd1; end
        end
        // the gain's update at a wrap, its gears, its window
        if (rd_g) begin
          if (g_out) begin ssc_err <= 1'b1; stopping <= 1'b1; end
          else begin
            g <= g_n;
            wc <= wc_n;
            gd_v <= 1'b1; gd_up <= g_up; gd_f <= fine;
            last_up <= g_up;
            if (g_up != last_up) begin
              if (!fine && rev == 5'(GEAR_REV - 1)) begin fine <= 1'b1; rev <= '0; end
              else if (fine && rev == 5'(CAL_REV - 1)) ssc_cal <= 1'b1;
              else rev <= rev + 5'd1;
            end
          end
        end
        // the start-up search
        if (rd_e) begin
          fresh <= 1'b0;
          mup <= e_up;
          if (!e_done) begin
            if (e_rev) begin
              step <= step >> 1; same <= '0;
              p <= e_up ? p + 13'(step >> 1) : p - 13'(step >> 1);
            end else begin
              p <= e_up ? p + 13'(step) : p - 13'(step);
              // a trip that moved out of the bracket (the code's own ramp carries the probe across the
              // DTC's seams, whose local step differs): the step doubles after three moves one way, from
              // four codes up (doubling from two, a trip drifting by about a code a probe left the search
              // in a cycle of reversals at four codes, never at two: ff_cold, N = 16, in the model)
              if (same == 2'd2 && step >= 6'd4 && step < 6'd32) begin step <= step << 1; same <= '0; end
              else if (!fresh) same <= (same == 2'd2) ? same : same + 2'd1;
            end
          end
        end
        // ---- states ----
        case (st)
          S_IDLE: begin
            cnt <= entry_ok ? ((cnt == 6'(SETTLE)) ? cnt : cnt + 6'd1) : '0;
            if (entry_ok && cnt == 6'(SETTLE)) begin
              cnt <= '0;
              if (g_valid) begin st <= S_RAMP; est <= E_DONE; gl_d <= 2'd2; end
              else begin
                // the start-up estimate: the first ramp runs on the reset gain with no wrap
                st <= S_CAL0; g <= g0; wc <= '0; hb <= '0; h <= '0;
                fine <= 1'b0; rev <= '0; ssc_cal <= 1'b0;
              end
            end
          end
          // wc = g0 D_STEP by Horner over D_STEP's 7 bits, MSB first, at zero spread
          S_CAL0: begin
            wc <= wc_n;
            hb <= hb + 5'd1;
            if (hb == 5'd6) begin st <= S_RAMP; est <= E_WAIT; hb <= '0; gl_d <= 2'd1; end
          end
          S_RAMP: begin
            if (est == E_P0 || est == E_PH) ecnt <= ecnt + 9'd1;
            case (est)
              E_WAIT: if (m_n >= 10'(M_EST)) begin
                        est <= E_P0; p <= '0; step <= 6'd4; fresh <= 1'b1; same <= '0; gl_d <= 2'd1; ecnt <= '0;
                      end
              E_P0:   if (ecnt == 9'(EST_MAX)) begin
                        ssc_err <= 1'b1; g <= g0; est <= E_SWITCH; hb <= '0; wc <= '0; h <= '0;
                      end else if (e_done) begin
                        p0 <= p; q_dn <= 7'(p); q_up <= 7'(p); est <= E_PH; p <= 13'(p1_start); step <= 6'd32;
                        fresh <= 1'b0; mup <= 1'b1; same <= '0;
                      end else if (p < -13'(CODE_INT)) p <= -13'(CODE_INT);
              E_PH:   if (e_done || ecnt == 9'(EST_MAX)) begin
                        // no estimate within its bound (the code's room without a wrap): the reset gain
                        if (est_bad || !e_done) begin ssc_err <= 1'b1; g <= g0; end
                        else g <= GW'(g_est) << FG;
                        // the products with the measured gain: the slope and the code's increment held
                        est <= E_SWITCH; hb <= '0; wc <= '0; h <= '0;
                      end
              E_SWITCH: begin
                        if (hb < 5'd7) wc <= wc_n;
                        hb <= hb + 5'd1;
                        if (hb == 5'd16) begin est <= E_DONE; g_valid <= !ssc_err; gl_d <= 2'd2; end
                      end
              default: ;
            endcase
            if (!ssc_en || ssc_err) stopping <= 1'b1;
            if ((stopping || !ssc_en) && est == E_DONE && dir && m_n == 10'd0) begin
              st <= S_IDLE; stopping <= 1'b0; dir <= 1'b0;
            end
          end
          default: st <= S_IDLE;
        endcase
        // ---- the code stage ----
        wrap_q <= wrap;
        swq <= wrap;
        if (half) hw_done <= 1'b1;
        if (ye_d) y <= half ? y_hlf[YW-1:0] : (wrap ? y_dif[YW-1:0] : y_sum[YW-1:0]);
        if (!quiet) sd <= sd_sum[SD-1:0];
        dcode <= code_c;
        tg1 <= kind; tg2 <= tg1; tg3 <= tg2;
        fll_blank <= (kind == 2'd3) && ph_d;
        case (gl_d)
          2'd1:    gap <= '0;
          2'd2:    gap <= 5'(Q_GAP - 1);
          default: gap <= (kind != 2'd0 || gap == 5'd0) ? (done_d ? 5'(Q_GAP - 1) : 5'(A_GAP - 1)) : gap - 5'd1;
        endcase
      end
    end

  assign ssc_on = (st == S_RAMP);
  assign ssc_busy = (st != S_IDLE);

  // swal: a copy of swq (a wrap that swallows) on the falling ref edge (changes on falling edges only)
  logic swal_q;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) swal_q <= 1'b0;
    else        swal_q <= swq;
  assign swal = swal_q & ~lor_fb;
endmodule
