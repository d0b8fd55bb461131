`timescale 1ns/1ps
// helper_model_tb: the model's helper (pfd_dz into fll_cp) on known answers, for
// tests/test_model_blocks.py. +dz_up_ns, +dz_dn_ns, +gap_up_ns, +gap_dn_ns, +i_up_ua, +i_dn_ua set the
// six figures. First ref leads fb by 3 ns (an up pulse of 3 ns - dz_up), then fb leads ref by 3 ns (a
// dn pulse of 3 ns - dz_dn); the pump's current is read in the middle of each pulse (b = 1, vctrl
// mid-rail). Then ref leads fb by dz_up + 0.2 ns, and fb leads ref by dz_dn + 0.2 ns: a pulse of
// 0.2 ns in the fit's measure, which leaves the cell whole where its gap is narrower and not at all
// where it is wider. Prints `up_ns W`, `dn_ns W`, `i_up_a I`, `i_dn_a I` (into vctrl: the dn one
// negative), `mid_up_ns W`, `mid_dn_ns W` (0 where no pulse came), `done`.
module helper_model_tb;
  reg  ref_clk = 0, fb = 0, en = 0;
  real dz_up, dz_dn, gap_up, gap_dn, i_up, i_dn, iout, x;
  wire up, dn;
  pfd_dz pfd (.ref_clk(ref_clk), .fb(fb), .en(en), .dz_up(dz_up), .dz_dn(dz_dn), .gap_up(gap_up),
              .gap_dn(gap_dn), .up(up), .dn(dn));
  fll_cp cp (.up(up), .dn(dn), .en(en), .i_fll_up(i_up), .i_fll_dn(i_dn), .b(1.0), .vout(0.9), .vdd(1.8),
             .iout(iout));
  real t_up0 = -1.0, t_up1 = -1.0, t_dn0 = -1.0, t_dn1 = -1.0, i_at_up = 0.0, i_at_dn = 0.0;
  always @(posedge up) t_up0 = $realtime;
  always @(negedge up) t_up1 = $realtime;
  always @(posedge dn) t_dn0 = $realtime;
  always @(negedge dn) t_dn1 = $realtime;
  initial begin
    if (!$value$plusargs("dz_up_ns=%g", x)) $fatal(1, "no +dz_up_ns"); dz_up = x * 1e-9;
    if (!$value$plusargs("dz_dn_ns=%g", x)) $fatal(1, "no +dz_dn_ns"); dz_dn = x * 1e-9;
    if (!$value$plusargs("gap_up_ns=%g", x)) $fatal(1, "no +gap_up_ns"); gap_up = x * 1e-9;
    if (!$value$plusargs("gap_dn_ns=%g", x)) $fatal(1, "no +gap_dn_ns"); gap_dn = x * 1e-9;
    if (!$value$plusargs("i_up_ua=%g", x)) $fatal(1, "no +i_up_ua"); i_up = x * 1e-6;
    if (!$value$plusargs("i_dn_ua=%g", x)) $fatal(1, "no +i_dn_ua"); i_dn = x * 1e-6;
    #5 en = 1;
    #10 ref_clk = 1;
    #(dz_up * 0.5e9 + 1.5) i_at_up = iout;       // between the dead zone's end and fb (3 ns)
    #(1.5 - dz_up * 0.5e9) fb = 1;
    #5 ref_clk = 0; fb = 0;
    #20 fb = 1;
    #(dz_dn * 0.5e9 + 1.5) i_at_dn = iout;
    #(1.5 - dz_dn * 0.5e9) ref_clk = 1;
    #5 ref_clk = 0; fb = 0;
    #10;
    $display("up_ns %.4f", t_up1 - t_up0);
    $display("dn_ns %.4f", t_dn1 - t_dn0);
    $display("i_up_a %.6e", i_at_up);
    $display("i_dn_a %.6e", i_at_dn);
    t_up0 = -1.0; t_up1 = -1.0; t_dn0 = -1.0; t_dn1 = -1.0;
    #10 ref_clk = 1;
    #(dz_up * 1e9 + 0.2) fb = 1;
    #5 ref_clk = 0; fb = 0;
    #20 fb = 1;
    #(dz_dn * 1e9 + 0.2) ref_clk = 1;
    #5 ref_clk = 0; fb = 0;
    #10;
    $display("mid_up_ns %.4f", (t_up0 < 0.0) ? 0.0 : t_up1 - t_up0);
    $display("mid_dn_ns %.4f", (t_dn0 < 0.0) ? 0.0 : t_dn1 - t_dn0);
    $display("done");
    $finish;
  end
endmodule
