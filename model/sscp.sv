`timescale 1ns/1ps
// sscp: a sub-sampling charge pump (used twice: pump 1 on vsp - vsn, pump 2 on the high-pass).
//
// While pul and en are high the pump drives iout = -i_sat b tanh(gm v / i_sat) into vctrl: gm (A/V)
// small-signal, limited at i_sat (block bench figures); the sign is the cell's, vsn above vsp pushes
// current out (a ring late at its rising crossing is sampled with v < 0 and raises vctrl). b is the
// bias block's start-up share (0..1). Otherwise no current. (Standby leakage: see lpf.)
module sscp (
  input  real  v, gm, i_sat, b,
  input  logic pul, en,
  output real  iout
);
  initial iout = 0.0;
  always @(v or gm or i_sat or b or pul or en) begin
    if (pul === 1'b1 && en === 1'b1 && i_sat > 0.0)
      iout = -i_sat * b * $tanh(gm * v / i_sat);
    else
      iout = 0.0;
  end
endmodule
