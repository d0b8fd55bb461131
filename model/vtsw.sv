`timescale 1ns/1ps
// vtsw: the switches that hold vctrl at VL (vt_lo) or VH (vt_hi) during the band search, with the
// search divider of the cell: while either is high, the cell's own low-resistance divider drives the
// vl and vh nodes (its levels within 2.5 mV of vref's at every corner, the cell's sheet), so the
// levels held are vref's final VL and VH from the moment the switch closes, whatever vref's own
// recovery. The hold is a Thevenin source: the level, through r_sw (r_vtsw_lo at VL, r_vtsw_hi at VH,
// the block bench's operating points: the gate, the search divider and vref behind them) into vctrl;
// lpf solves the filter behind it. Both high at once is a fault of the logic: `both` reports it.
module vtsw (
  input  logic vt_lo, vt_hi,
  input  real  vl, vh, r_lo, r_hi,
  output logic hold, both,
  output real  target, r_sw
);
  assign hold = (vt_lo === 1'b1) || (vt_hi === 1'b1);
  assign both = (vt_lo === 1'b1) && (vt_hi === 1'b1);
  always @* begin
    target = (vt_hi === 1'b1) ? vh : vl;
    r_sw   = (vt_hi === 1'b1) ? r_hi : r_lo;
  end
endmodule
