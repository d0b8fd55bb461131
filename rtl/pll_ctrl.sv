`timescale 1ns/1ps
// pll_ctrl: the logic of coreclk, top level. Scalar ports, named as on the specification's blocks
// page. Clocked by the reference (ref, from refbuf); what must act when the reference is gone
// (loss-of-reference detection, and the helper's enable that it drops) runs on the divided clock
// fb. pgood (asynchronous, active low) resets every register.
//
// Parts (one module a file): seq (start-up sequencer and the loop's state), afc (band search),
// fbcnt (fb edges since the divider's release, for the search and the sequencer), fll_ctl (the
// helper's enable, hand-over, false-lock remedy), pulse_catch (helper pulses to events), lockdet
// (lock flag, loss of reference), stby (standby), ssc (the spread-spectrum mode: the DTC's code,
// the divider's swallow, the DTC gain's calibration), regs (register block), sync2 and rstsync.
// Every wait is a parameter in reference periods; each module's head gives its default and the
// block-bench figure it comes from. docs/logic.md describes registers, sequences and timing.
//
// pw1..pw0: the pulser's pulse-width code, CTRL[3:2] (regs: it follows nsel unless written with
// pw_keep), so that the pumps' gain scales with N.
// The spread-spectrum mode's ports: dcode11..dcode0 (the DTC's code, changing on ref rising edges
// only; CODE_INT in integer mode), dtc_en (the DTC runs whenever the ring may run: ring_en), swal (the
// divider's swallow request, changing on ref falling edges only) and cmp (ph_cmp's sign, sampled on
// ref rising edges). With ssc_en low they hold CODE_INT, ring_en and 0: integer mode as before.
module pll_ctrl #(
  parameter int  K_VL       = 32,
  parameter int  K_VH       = 48,
  parameter int  T_BIAS     = 36,
  parameter int  T_VREF     = 60,
  parameter int  T_RING     = 8,
  parameter int  SILENT_N   = 2,
  parameter int  SILENT_LONG = 16,
  parameter int  FIGHT_N    = 4,
  parameter int  RETRY_MAX  = 0,
  parameter bit  STBY_BIAS_OFF = 1'b0,
  parameter int  KEPT_MAX   = 3000,
  parameter logic [5:0] LOCK_DEFAULT = 6'd16,
  parameter int  CODE_INT   = 16
) (
  input  logic \ref ,     // the reference; 'ref' is a SystemVerilog keyword, so it is escaped
  input  logic fb,
  input  logic fll_up,
  input  logic fll_dn,
  input  logic pgood,
  input  logic stby_req,
  input  logic reg_cs,
  input  logic reg_we,
  input  logic reg_addr1,
  input  logic reg_addr0,
  input  logic reg_wdata7,
  input  logic reg_wdata6,
  input  logic reg_wdata5,
  input  logic reg_wdata4,
  input  logic reg_wdata3,
  input  logic reg_wdata2,
  input  logic reg_wdata1,
  input  logic reg_wdata0,
  input  logic cmp,
  output logic band4,
  output logic band3,
  output logic band2,
  output logic band1,
  output logic band0,
  output logic dlsb,
  output logic ndiv1,
  output logic ndiv0,
  output logic vt_lo,
  output logic vt_hi,
  output logic fll_en,
  output logic ss_en,
  output logic ring_en,
  output logic bias_en,
  output logic div_rstb,
  output logic gate_en,
  output logic pw1,
  output logic pw0,
  output logic reg_rdata7,
  output logic reg_rdata6,
  output logic reg_rdata5,
  output logic reg_rdata4,
  output logic reg_rdata3,
  output logic reg_rdata2,
  output logic reg_rdata1,
  output logic reg_rdata0,
  output logic lock,
  output logic lor,
  output logic afc_err,
  output logic dcode11,
  output logic dcode10,
  output logic dcode9,
  output logic dcode8,
  output logic dcode7,
  output logic dcode6,
  output logic dcode5,
  output logic dcode4,
  output logic dcode3,
  output logic dcode2,
  output logic dcode1,
  output logic dcode0,
  output logic dtc_en,
  output logic swal
);
  localparam int CW = 7;

  logic ref_clk;
  assign ref_clk = \ref ;

  logic rst_n;
  rstsync u_rst (.ref_clk(ref_clk), .pgood(pgood), .rst_n(rst_n));

  // ---- registers ----
  logic [1:0] nsel;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0] pw;       // the pulser's pulse-width code
  /* verilator lint_on UNUSEDSIGNAL */
  logic       band_ovr, ovr_dlsb, restart;
  logic [4:0] ovr_band, band;
  logic [5:0] lockcnt;
  logic [7:0] rdata;
  logic [3:0] state;
  logic       afc_busy;
  logic       ovr_wr, ssc_en, ssc_on, ssc_cal, ssc_err;

  regs #(.LOCK_DEFAULT(LOCK_DEFAULT)) u_regs (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_cs(reg_cs), .reg_we(reg_we),
    .reg_addr({reg_addr1, reg_addr0}),
    .reg_wdata({reg_wdata7, reg_wdata6, reg_wdata5, reg_wdata4,
                reg_wdata3, reg_wdata2, reg_wdata1, reg_wdata0}),
    .band_use(band), .dlsb_use(dlsb), .lock(lock), .lor(lor), .afc_err(afc_err),
    .busy(afc_busy), .state(state), .ssc_on(ssc_on), .ssc_cal(ssc_cal), .ssc_err(ssc_err),
    .nsel(nsel), .pw(pw), .band_ovr(band_ovr), .ovr_band(ovr_band), .ovr_dlsb(ovr_dlsb),
    .lockcnt(lockcnt), .restart(restart), .ovr_wr(ovr_wr), .ssc_en(ssc_en), .rdata(rdata));

  assign {reg_rdata7, reg_rdata6, reg_rdata5, reg_rdata4,
          reg_rdata3, reg_rdata2, reg_rdata1, reg_rdata0} = rdata;
  // the divide ratio in use: nsel as written, taken over only where the sequencer allows (seq n_load)
  logic [1:0] nsel_use;
  logic       n_load;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)      nsel_use <= 2'd3;
    else if (n_load) nsel_use <= nsel;
  assign {ndiv1, ndiv0} = nsel_use;

  // ---- fb edges since the divider's release ----
  logic [CW-1:0] fbcnt;
  fbcnt #(.CW(CW)) u_fbcnt (.fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .div_rstb(div_rstb),
                            .cnt(fbcnt));

  // ---- band search ----
  logic       afc_start, afc_run, afc_done, afc_div_hold, afc_vt_lo, afc_vt_hi, afc_dlsb, afc_narrow;
  logic       afc_err_s, pull_err;
  // afc_err: the search found no band, or the pull-in from the band found no lock in its bound (seq);
  // the OR of two ref registers that never change on one edge (pull_err falls as a restart begins,
  // the search's err rises only inside the search), so the pin does not glitch
  assign afc_err = afc_err_s | pull_err;
  logic [4:0] afc_band;
  afc #(.CW(CW), .K_VL(K_VL), .K_VH(K_VH)) u_afc (
    .ref_clk(ref_clk), .rst_n(rst_n), .start(afc_start), .run(afc_run), .fbcnt(fbcnt), .nsel(nsel_use),
    .band(afc_band), .dlsb(afc_dlsb), .vt_lo(afc_vt_lo), .vt_hi(afc_vt_hi),
    .div_hold(afc_div_hold), .busy(afc_busy), .done(afc_done), .err(afc_err_s), .narrow(afc_narrow));

  // ---- helper ----
  logic beat, ph_cross, ph_flip;   // phwatch, below
  logic [5:0] ph_last;
  logic       relock;     // seq: the relock after a short standby, until lock
  logic       wake;       // seq: a relock after standby, until lock
  logic fll_req, ss_q, up_ev, dn_ev, quiet, ss_req, fight, stir, retry_ok, fight_ack, retry_clr, lor_fb;
  logic aside, mon, slip_ref, moved, lock_q, lock_cut, missed, resettle, fll_blank;
  fll_ctl #(.SILENT_N(SILENT_N), .SILENT_LONG(SILENT_LONG), .FIGHT_N(FIGHT_N), .RETRY_MAX(RETRY_MAX)) u_fll (
    .ref_clk(ref_clk), .rst_n(rst_n), .fll_up(fll_up), .fll_dn(fll_dn),
    .fll_req(fll_req), .blank(fll_blank), .ss_on(ss_q), .lor_fb(lor_fb), .fb(fb), .locked(lock_q), .retry_clr(retry_clr),
    .fight_ack(fight_ack), .beat(beat), .flip(ph_flip), .last_run(ph_last), .fll_en(fll_en), .up_ev(up_ev), .dn_ev(dn_ev), .quiet(quiet),
    .ss_req(ss_req), .fight(fight), .stir(stir), .retry_ok(retry_ok), .lock_cut(lock_cut),
    .missed(missed));

  // ---- lock and loss of reference ----
  logic lock_ok, lor_ref, lor_arm, lor_wide;
  lockdet u_lock (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .ss_on(ss_q), .quiet(quiet | aside), .ev(up_ev | dn_ev), .aside(aside), .relock(relock), .wake(wake),
    .lockcnt(lockcnt), .lor_arm(lor_arm), .lor_wide(lor_wide), .lor_narrow(afc_narrow),
    .div_rstb(div_rstb), .beat(beat), .xing(ph_cross), .lock_ok(lock_ok),
    .lor_fb(lor_fb), .lor_ref(lor_ref), .mon(mon), .resettle(resettle), .slip_ref(slip_ref),
    .moved(moved));

  // ---- the spread-spectrum mode ----
  // In SSC the DTC's delay moves ref_d (and fb, which follows it) against the undelayed ref by up to a
  // wrap span (4 ns) and back at each wrap, so lockdet's crossing watch (fb's edges against ref's, the
  // frequency check with the helper aside) would read the profile as movement: it is masked while the
  // profile runs. The slip watch stays: fb against ref stays within [offset, offset + a span], a sum
  // within +-1.
  logic [11:0] dcode;
  logic        moved_use, dn_side, ssc_busy;
  // the direction of the helper's last event: dn means the lock point lies at the dead zone's dn edge
  // (fb early), where the ramp's drift would take it out (ssc's half-span shift)
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) dn_side <= 1'b0;
    else if (dn_ev && !up_ev) dn_side <= 1'b1;
    else if (up_ev && !dn_ev) dn_side <= 1'b0;
  ssc #(.CODE_INT(CODE_INT)) u_ssc (
    .ref_clk(ref_clk), .rst_n(rst_n), .ssc_en(ssc_en), .nsel(nsel_use), .locked(lock_q),
    .loop_on(ss_q), .stop(restart | ovr_wr), .cmp(cmp), .lor_fb(lor_fb), .dn_side(dn_side), .dcode(dcode), .swal(swal),
    .fll_blank(fll_blank), .ssc_on(ssc_on), .ssc_busy(ssc_busy), .ssc_cal(ssc_cal), .ssc_err(ssc_err));
  assign moved_use = moved & ~ssc_on;
  assign {dcode11, dcode10, dcode9, dcode8, dcode7, dcode6, dcode5, dcode4,
          dcode3, dcode2, dcode1, dcode0} = dcode;
  assign dtc_en = ring_en;

  // ---- the sampled phase's watch (ph_cmp): a beat of the ring against the sampling edges ----
  // watched while the sub-sampling loop runs and the spread-spectrum mode is idle (its probes and its
  // trip tracking move the sample on purpose)
  phwatch u_ph (.ref_clk(ref_clk), .rst_n(rst_n), .cmp(cmp), .on(ss_q & ~ssc_busy), .beat(beat), .xing(ph_cross), .flip(ph_flip), .last(ph_last));

  // ---- standby ----
  logic st_allow, st_active, st_ring_off, st_bias_off, st_done, st_short;
  stby #(.BIAS_OFF(STBY_BIAS_OFF), .T_RING(T_RING), .T_WAKE_BIAS(T_VREF), .KEPT_MAX(KEPT_MAX)) u_stby (
    .ref_clk(ref_clk), .rst_n(rst_n), .stby_req(stby_req), .allow(st_allow), .active(st_active),
    .ring_off(st_ring_off),
    .bias_off(st_bias_off), .done(st_done), .short_stby(st_short));

  // ---- sequencer ----
  seq #(.T_BIAS(T_BIAS), .T_RING(T_RING), .CW(CW)) u_seq (
    .ref_clk(ref_clk), .rst_n(rst_n),
    .afc_done(afc_done), .afc_err(afc_err_s), .afc_busy(afc_busy), .afc_div_hold(afc_div_hold),
    .afc_vt_lo(afc_vt_lo), .afc_vt_hi(afc_vt_hi), .afc_band(afc_band), .afc_dlsb(afc_dlsb),
    .afc_start(afc_start), .afc_run(afc_run), .pull_err(pull_err), .n_load(n_load), .fbcnt(fbcnt),
    .ss_req(ss_req), .fight(fight), .stir(stir), .missed(missed), .resettle(resettle), .retry_ok(retry_ok),
    .fight_ack(fight_ack), .aside(aside), .relock(relock), .wake(wake), .mon(mon), .slip_ref(slip_ref), .moved(moved_use), .beat(beat),
    .retry_clr(retry_clr),
    .lock_ok(lock_ok), .lor_ref(lor_ref), .lor_arm(lor_arm),
    .lor_wide(lor_wide), .st_short(st_short),
    .st_active(st_active), .st_ring_off(st_ring_off),
    .st_bias_off(st_bias_off), .st_done(st_done), .st_allow(st_allow),
    .restart(restart), .band_ovr(band_ovr), .ovr_band(ovr_band), .ovr_dlsb(ovr_dlsb),
    .bias_en(bias_en), .ring_en(ring_en), .div_rstb(div_rstb), .vt_lo(vt_lo), .vt_hi(vt_hi),
    .fll_req(fll_req), .ss_q(ss_q), .lock_q(lock_q), .gate_en(gate_en),
    .band(band), .dlsb(dlsb), .state(state));

  assign {band4, band3, band2, band1, band0} = band;
  assign ss_en = ss_q & ~lor_fb;
  assign lock  = lock_q & ~lor_fb & ~lock_cut;
  assign lor   = lor_fb;
  assign pw1   = pw[1];
  assign pw0   = pw[0];
endmodule
