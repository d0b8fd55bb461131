`timescale 1ns/1ps
// loop_logic_top: the top that ngspice's d_cosim runs in Icarus (simulation="ivlng") for the
// loop-logic bench (benches/loop_logic.py, deck benches/decks/loop_logic.sp): the real logic
// pll_ctrl (rtl/*.sv, read at the run) around the whole transistor core, acting during the run.
//
// Why a wrapper: d_cosim takes the top's ports as vectors of digital inputs and outputs. This top
// has one input vector (what the core sends the logic, through adc_bridge) and two output vectors:
// every control the logic drives (through dac_bridge and the kit-transistor drivers), then a few
// observation bits that go to no block of the IP. Two, as ngspice's Icarus shim (ivlng) reads each
// port's value as one 32-bit word: a wider port left its output loop spinning at the logic's first
// change (a 41-bit vector hung the first run at the reset edge), so no port here is wider than 32
// bits. The shim hands the ports over in their order here, each most significant bit first: the
// deck's d_cosim input list is a_in[4] .. a_in[0], its output list d_ctl[31] .. d_ctl[0] and then
// d_obs[8] .. d_obs[0] (checked on a small deck before this bench was written; the smoke run shows
// the controls arriving at their pins).
//
//   a_in  = {ref, fb, fll_up, fll_dn, cmp}
//   d_ctl = {band4..0, dlsb, ndiv1..0, vt_lo, vt_hi, fll_en, ss_en, ring_en, bias_en, div_rstb,
//            gate_en, pw1, pw0, dcode11..0, dtc_en, swal}             (the 32 controls, to the core)
//   d_obs = {pgood, lock, lor, afc_err, st3..0, done}                 (observation only)
//
// The register port and pgood are a scripted sequence, timed in reference periods (rising edges of
// ref as the logic sees it, counted from t = 0):
//   - pgood rises on the falling ref edge after the PGOOD_AT-th rising edge (the supply is ramped
//     from 0 in 20 ns; the first edges come while it ramps, so pgood comes after the ramp: the
//     bench checks that it did);
//   - with OVR = 1, two writes in S_BIAS: BAND (addr 1) with the band and dlsb that the logic's band
//     search picks (the bench takes them from the model's search, as the loop bench does), then CTRL
//     (addr 0) = nsel 3 (N = 16), band_ovr, pw_keep 0 (so pw = nsel = 3): the sequencer then goes
//     from S_RING straight to S_DIVREL in that band (rtl/seq.sv, rtl/regs.sv), and runs the helper,
//     the hand-over, the fight rule and lock as it does. A write that does not land in S_BIAS is
//     reported ("loop_logic_top: ... not in S_BIAS"), and the bench fails on it. With OVR = 0 no
//     register is written: the logic's whole start with its band search;
//   - outside the writes the port reads STATUS (addr 2, reg_cs high, reg_we low): its [7:4], the
//     sequencer's state, is taken into st on every falling ref edge where the port read STATUS
//     through the half period before it, and leaves through d_out as st3..0 (so the state is the
//     logic's own read-back, not a look inside rtl/). LOCKCFG keeps its reset, 16.
//   - stby_req low throughout.
// done rises when lock has been high for LOCK_PERIODS reference periods in a row and AFTER_PERIODS
// more have passed, or BOUND periods after pgood's rise, whichever comes first; the deck stops its
// transient there (stop when done). Each event is printed with its time ("loop_logic_top: ...").
module loop_logic_top #(
  parameter int       PGOOD_AT      = 3,    // rising ref edges before pgood rises
  parameter int       WRITE_AT      = 4,    // BAND's write: this many rising edges after pgood; CTRL's the next
  parameter bit       OVR           = 1'b1, // write the band override (0: the logic's own band search)
  parameter int       OVR_BAND      = 0,
  parameter bit       OVR_DLSB      = 1'b0,
  parameter int       LOCK_PERIODS  = 16,
  parameter int       AFTER_PERIODS = 20,
  parameter int       BOUND         = 250   // periods after pgood's rise
) (
  input  logic [4:0]  a_in,
  output logic [31:0] d_ctl,
  output logic [8:0]  d_obs
);
  localparam logic [3:0] S_BIAS = 4'd1;

  logic ref_i, fb, fll_up, fll_dn, cmp;
  assign {ref_i, fb, fll_up, fll_dn, cmp} = a_in;

  logic pgood = 1'b0;
  logic reg_cs = 1'b1, reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd2;
  logic [7:0] reg_wdata = 8'h00;

  wire band4, band3, band2, band1, band0, dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en,
       ring_en, bias_en, div_rstb, gate_en, pw1, pw0, lock, lor, afc_err, dtc_en, swal;
  wire [11:0] dcode;
  wire [7:0]  rdata;

  pll_ctrl u_ctrl (
    .\ref (ref_i), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn), .pgood(pgood), .stby_req(1'b0),
    .reg_cs(reg_cs), .reg_we(reg_we), .reg_addr1(reg_addr[1]), .reg_addr0(reg_addr[0]),
    .reg_wdata7(reg_wdata[7]), .reg_wdata6(reg_wdata[6]), .reg_wdata5(reg_wdata[5]),
    .reg_wdata4(reg_wdata[4]), .reg_wdata3(reg_wdata[3]), .reg_wdata2(reg_wdata[2]),
    .reg_wdata1(reg_wdata[1]), .reg_wdata0(reg_wdata[0]), .cmp(cmp),
    .band4(band4), .band3(band3), .band2(band2), .band1(band1), .band0(band0), .dlsb(dlsb),
    .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi), .fll_en(fll_en), .ss_en(ss_en),
    .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb), .gate_en(gate_en), .pw1(pw1), .pw0(pw0),
    .reg_rdata7(rdata[7]), .reg_rdata6(rdata[6]), .reg_rdata5(rdata[5]), .reg_rdata4(rdata[4]),
    .reg_rdata3(rdata[3]), .reg_rdata2(rdata[2]), .reg_rdata1(rdata[1]), .reg_rdata0(rdata[0]),
    .lock(lock), .lor(lor), .afc_err(afc_err),
    .dcode11(dcode[11]), .dcode10(dcode[10]), .dcode9(dcode[9]), .dcode8(dcode[8]),
    .dcode7(dcode[7]), .dcode6(dcode[6]), .dcode5(dcode[5]), .dcode4(dcode[4]),
    .dcode3(dcode[3]), .dcode2(dcode[2]), .dcode1(dcode[1]), .dcode0(dcode[0]),
    .dtc_en(dtc_en), .swal(swal));

  // ---- the script, in reference periods ----
  int   edges = 0;          // rising ref edges seen
  int   pg_edge = -1;       // the rising edge after which pgood rose
  int   lock_run = 0;       // periods in a row with lock high
  int   after = -1;         // periods since lock_run reached LOCK_PERIODS (-1: not yet)
  logic [3:0] st = 4'd0;
  logic done = 1'b0;

  function automatic string ns();
    return $sformatf("%0.3f ns", $realtime);
  endfunction

  always @(posedge ref_i) begin
    edges <= edges + 1;
    if (pgood) begin
      lock_run <= lock ? lock_run + 1 : 0;
      if (after >= 0) after <= after + 1;
      else if (lock && lock_run + 1 >= LOCK_PERIODS) after <= 0;
      if (!done && after + 1 >= AFTER_PERIODS && after >= 0) begin
        done <= 1'b1;
        $display("loop_logic_top: done at %s: lock high %0d periods and %0d more", ns(), LOCK_PERIODS,
                 AFTER_PERIODS);
      end else if (!done && edges - pg_edge >= BOUND) begin
        done <= 1'b1;
        $display("loop_logic_top: done at %s: the bound, %0d periods after pgood", ns(), BOUND);
      end
      if (reg_we && st == S_BIAS)
        $display("loop_logic_top: write addr %0d data 0x%02h on the edge at %s, state %0d", reg_addr,
                 reg_wdata, ns(), st);
      else if (reg_we)
        $display("loop_logic_top: write addr %0d data 0x%02h on the edge at %s, state %0d (not in S_BIAS)",
                 reg_addr, reg_wdata, ns(), st);
    end
    $fflush();
  end

  // the port's levels change on falling ref edges, half a period from the edges that sample them
  always @(negedge ref_i) begin
    // the port read STATUS through the half period that ends here (its levels were set on the last
    // falling edge), so rdata holds the state that the rising edge between them gave
    if (reg_cs && !reg_we && reg_addr == 2'd2 && pgood && rdata[7:4] != st) begin
      st <= rdata[7:4];
      $display("loop_logic_top: state %0d at %s (band %0d, dlsb %0d, lock %0d)", rdata[7:4], ns(),
               {band4, band3, band2, band1, band0}, dlsb, lock);
    end
    if (!pgood && edges >= PGOOD_AT) begin
      pgood <= 1'b1;
      pg_edge <= edges;
      $display("loop_logic_top: pgood at %s", ns());
    end
    reg_we <= 1'b0;
    reg_addr <= 2'd2;
    reg_wdata <= 8'h00;
    if (OVR && pgood && edges == pg_edge + WRITE_AT - 1) begin
      reg_we <= 1'b1;
      reg_addr <= 2'd1;
      reg_wdata <= {2'b00, OVR_DLSB, 5'(OVR_BAND)};
    end
    if (OVR && pgood && edges == pg_edge + WRITE_AT) begin
      reg_we <= 1'b1;
      reg_addr <= 2'd0;
      reg_wdata <= 8'b0001_0011;   // ssc_en 0, pw_keep 0, recal 0, band_ovr 1, pw 00 (set to nsel), nsel 3
    end
    $fflush();
  end

  always @(posedge lock) $display("loop_logic_top: lock rose at %s", ns());
  always @(negedge lock) if (pgood) $display("loop_logic_top: lock fell at %s", ns());
  always @(posedge fll_en) $display("loop_logic_top: fll_en rose at %s", ns());
  always @(negedge fll_en) if (pgood) $display("loop_logic_top: fll_en fell at %s (ss_en %0d)", ns(), ss_en);
  always @(posedge ss_en) $display("loop_logic_top: ss_en rose at %s", ns());
  always @(posedge afc_err) $display("loop_logic_top: afc_err rose at %s", ns());
  always @(posedge lor) $display("loop_logic_top: lor rose at %s", ns());

  assign d_ctl = {band4, band3, band2, band1, band0, dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en,
                  ring_en, bias_en, div_rstb, gate_en, pw1, pw0, dcode, dtc_en, swal};
  assign d_obs = {pgood, lock, lor, afc_err, st, done};
endmodule
