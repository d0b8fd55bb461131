`timescale 1ns/1ps
// fll_cp: the helper's small pump: i_fll (block bench) into vctrl while up is high, out while dn is
// high, scaled by the bias block's start-up share b; en low stops it.
module fll_cp (
  input  logic up, dn, en,
  input  real  i_fll, b,
  output real  iout
);
  always @* begin
    if (en === 1'b1) iout = b * i_fll * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0));
    else iout = 0.0;
  end
endmodule
