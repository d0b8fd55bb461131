`timescale 1ns/1ps
// reset_tb: the reset test of pll_ctrl in Icarus (iverilog -g2012), from an all-unknown start.
// No register of the RTL has an initial value, so every register starts at x. The bench drives
// every input from t = 0: the reference at 50 MHz (through the same 20 ns period the IP takes),
// pgood low for RESET_PERIODS reference periods and then high, fb toggling at 49 MHz from t = 0
// (a free-running divided clock, the harder case for the fb-domain registers), fll_up, fll_dn and
// stby_req and cmp low, reg_cs high with reg_we low and the address stepping through 0..3 each period
// (so the read data shows the registers behind every address).
// From one reference period after pgood falls until AFTER_PERIODS periods after it rises, every
// output is sampled at each falling ref edge; an output bit that is ever x or z there is counted.
// Prints "reset_unknowns = N" (N output bits) and the names of the unknown ones.
module reset_tb;
  localparam int RESET_PERIODS = 4;
  localparam int AFTER_PERIODS = 80;

  logic ref_i = 1'b0, fb = 1'b0, fll_up = 1'b0, fll_dn = 1'b0, pgood = 1'b0, stby_req = 1'b0;
  logic reg_cs = 1'b1, reg_we = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'h00;

  wire band4, band3, band2, band1, band0, dlsb, ndiv1, ndiv0, vt_lo, vt_hi, fll_en, ss_en,
       ring_en, bias_en, div_rstb, gate_en, pw1, pw0, lock, lor, afc_err, dtc_en, swal;
  wire [11:0] dcode;
  logic cmp = 1'b0;
  wire [7:0] rdata;

  pll_ctrl dut (
    .\ref (ref_i), .fb(fb), .fll_up(fll_up), .fll_dn(fll_dn), .pgood(pgood), .stby_req(stby_req),
    .reg_cs(reg_cs), .reg_we(reg_we), .reg_addr1(addr[1]), .reg_addr0(addr[0]),
    .reg_wdata7(wdata[7]), .reg_wdata6(wdata[6]), .reg_wdata5(wdata[5]), .reg_wdata4(wdata[4]),
    .reg_wdata3(wdata[3]), .reg_wdata2(wdata[2]), .reg_wdata1(wdata[1]), .reg_wdata0(wdata[0]),
    .band4(band4), .band3(band3), .band2(band2), .band1(band1), .band0(band0), .dlsb(dlsb),
    .ndiv1(ndiv1), .ndiv0(ndiv0), .vt_lo(vt_lo), .vt_hi(vt_hi), .fll_en(fll_en), .ss_en(ss_en),
    .ring_en(ring_en), .bias_en(bias_en), .div_rstb(div_rstb), .gate_en(gate_en), .pw1(pw1), .pw0(pw0),
    .reg_rdata7(rdata[7]), .reg_rdata6(rdata[6]), .reg_rdata5(rdata[5]), .reg_rdata4(rdata[4]),
    .reg_rdata3(rdata[3]), .reg_rdata2(rdata[2]), .reg_rdata1(rdata[1]), .reg_rdata0(rdata[0]),
    .lock(lock), .lor(lor), .afc_err(afc_err),
    .cmp(cmp), .dcode11(dcode[11]), .dcode10(dcode[10]), .dcode9(dcode[9]), .dcode8(dcode[8]), .dcode7(dcode[7]),
    .dcode6(dcode[6]), .dcode5(dcode[5]), .dcode4(dcode[4]), .dcode3(dcode[3]), .dcode2(dcode[2]), .dcode1(dcode[1]),
    .dcode0(dcode[0]), .dtc_en(dtc_en), .swal(swal));

  always #10.0 ref_i = ~ref_i;
  always #10.204 fb = ~fb;
  always @(posedge ref_i) addr <= addr + 2'd1;

  localparam int NOUT = 43;
  wire [NOUT-1:0] outs = {band4, band3, band2, band1, band0, dlsb, ndiv1, ndiv0, vt_lo, vt_hi,
                          fll_en, ss_en, ring_en, bias_en, div_rstb, gate_en, pw1, pw0, rdata, lock, lor,
                          afc_err, dcode, dtc_en, swal};
  string names [NOUT] = '{"band4", "band3", "band2", "band1", "band0", "dlsb", "ndiv1", "ndiv0",
                          "vt_lo", "vt_hi", "fll_en", "ss_en", "ring_en", "bias_en", "div_rstb",
                          "gate_en", "pw1", "pw0", "reg_rdata7", "reg_rdata6", "reg_rdata5", "reg_rdata4",
                          "reg_rdata3", "reg_rdata2", "reg_rdata1", "reg_rdata0", "lock", "lor",
                          "afc_err", "dcode11", "dcode10", "dcode9", "dcode8", "dcode7", "dcode6", "dcode5",
                          "dcode4", "dcode3", "dcode2", "dcode1", "dcode0", "dtc_en", "swal"};
  logic [NOUT-1:0] bad = '0;
  bit checking = 1'b0;

  always @(negedge ref_i)
    if (checking)
      for (int i = 0; i < NOUT; i++)
        if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1'b1;

  initial begin
    int n;
    repeat (1) @(posedge ref_i);
    checking = 1'b1;                      // pgood has been low for one period
    repeat (RESET_PERIODS - 1) @(posedge ref_i);
    #3 pgood = 1'b1;
    repeat (AFTER_PERIODS) @(posedge ref_i);
    checking = 1'b0;
    n = 0;
    for (int i = 0; i < NOUT; i++)
      if (bad[i]) begin
        n++;
        $display("unknown output: %s", names[NOUT-1-i]);
      end
    $display("reset_unknowns = %0d", n);
    $finish;
  end
endmodule
