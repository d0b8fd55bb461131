`timescale 1ns/1ps
// fll_cp: the helper's small pump: i_fll_up into vctrl while up is high, i_fll_dn out while dn is
// high (the block bench's two currents, its up and down mirrors measured apart), scaled by the bias
// block's start-up share b; en low stops it. A pump cannot drive its output
// past the rail it draws from: the up current stops with vout at vdd, the down current with vout at
// vss (the mirrors then have no voltage left; without this a long dn, as when the reference goes
// missing, would take the model's vctrl below the rail that no transistor pump can pass).
module fll_cp (
  input  logic up, dn, en,
  input  real  i_fll_up, i_fll_dn, b, vout, vdd,
  output real  iout
);
  real i_up, i_dn;
  always @* begin
    i_up = (up === 1'b1 && vout < vdd) ? 1.0 : 0.0;
    i_dn = (dn === 1'b1 && vout > 0.0) ? 1.0 : 0.0;
    if (en === 1'b1) iout = b * (i_fll_up * i_up - i_fll_dn * i_dn);
    else iout = 0.0;
  end
endmodule
