`timescale 1ns/1ps
// vtsw: the switches that hold vctrl at VL (vt_lo) or VH (vt_hi) during the band search.
// Its settling t_vtsw (block bench: vctrl on the loop filter from VH to within 1 % of VL) sets the
// time constant of a first-order hold: tau_sw = t_vtsw / ln((VH - VL) / (0.01 VL)), with VL and VH as
// vref gives them now. Both high at once is a fault of the logic: `both` reports it.
module vtsw (
  input  logic vt_lo, vt_hi,
  input  real  vl, vh, t_vtsw, vl_final, vh_final,
  output logic hold, both,
  output real  target, tau_sw
);
  assign hold = (vt_lo === 1'b1) || (vt_hi === 1'b1);
  assign both = (vt_lo === 1'b1) && (vt_hi === 1'b1);
  always @* begin
    target = (vt_hi === 1'b1) ? vh : vl;
    tau_sw = (vh_final > vl_final && vl_final > 0.0) ?
             t_vtsw / $ln((vh_final - vl_final) / (0.01 * vl_final)) : t_vtsw;
  end
endmodule
