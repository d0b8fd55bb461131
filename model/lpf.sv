`timescale 1ns/1ps
// lpf: the passive second-order loop filter on vctrl: C2 from vctrl to vss, in parallel with R1 in
// series with C1 (r1, c1, c2 as the block bench measures them on the bare lpf cell), fed by the sum of
// the pump currents. c_pin, the capacitance of the other blocks' vctrl pins and of the wire (the block
// benches' c_vctrl), lies across vctrl with C2: the filter's C2 here is c2 + c_pin.
//
// With the current i constant over an update interval h the solution is exact: the charge
// Q = C1 v1 + C2 vctrl grows by i h, and d = vctrl - v1 relaxes to i tau / C2 with
// tau = R1 C1 C2 / (C1 + C2). Updates come on every change of the current and on the solver's tick.
// vtsw: while it holds (hold = 1), a source at target through r_sw drives vctrl (the pumps are off in the
// search, so their current is left out then). C1 charges through R1 + r_sw with tau1 = (R1 + r_sw) C1,
// exact for v1; vctrl stands at target + (v1 - target) r_sw / (R1 + r_sw), the quasi-static divider, since
// the pole of C2 behind r_sw and R1 in parallel (about 1.3 kohm and 1.6 pF at tt: 2 ns) is some 150 times
// faster than tau1 (0.3 to 0.4 us).
// Standby leakage: while leak_on (both sub-sampling pumps and the helper pump off) vctrl and v1 drift
// at leak_stby V/s (the block bench's figure). The leak and the pumps' charge stop at the rails: vctrl
// and v1 are held inside [0, vdd] (neither drives its node past the supply).
// vctrl starts at vinit (plusarg +vctrl0=V, default 0: an uncharged filter).
module lpf (
  input  real  i, r1, c1, c2, c_pin, leak_stby, vdd,
  input  logic hold, leak_on,
  input  real  target, r_sw,
  input  logic tick,
  output real  vctrl, v1
);
  real i_held, tgt_held, rsw_held, t_last;
  reg  hold_held, leak_held;
  initial begin
    real v0;
    if (!$value$plusargs("vctrl0=%g", v0)) v0 = 0.0;
    vctrl = v0; v1 = v0; i_held = 0.0; t_last = 0.0; hold_held = 0; leak_held = 0;
    tgt_held = 0.0; rsw_held = 1.0;
  end
  always @(i or hold or leak_on or target or r_sw or tick) begin
    real now, h, c, q, d, tau, dinf, k, vc, vv, c2t;
    now = $realtime * 1e-9;
    h = now - t_last;
    c2t = c2 + c_pin;
    if (h > 0.0 && c1 > 0.0 && c2 > 0.0) begin
      if (hold_held === 1'b1) begin
        k = $exp(-h / ((r1 + rsw_held) * c1));
        v1 = tgt_held + (v1 - tgt_held) * k;
        vctrl = tgt_held + (v1 - tgt_held) * rsw_held / (r1 + rsw_held);
      end else begin
        c = c1 + c2t;
        q = c1 * v1 + c2t * vctrl + i_held * h;
        d = vctrl - v1;
        tau = r1 * c1 * c2t / c;
        dinf = i_held * tau / c2t;
        d = dinf + (d - dinf) * $exp(-h / tau);
        vc = (q + c1 * d) / c;
        vv = vc - d;
        if (leak_held === 1'b1) begin
          vc = vc + leak_stby * h; vv = vv + leak_stby * h;
        end
        // neither a pump nor the leak drives its node past the supply: the current that would take
        // vctrl over a rail is not delivered (the pump's output devices leave saturation there; the
        // cells' own limit lies some tenths of a volt inside the rails, where the ring's frequency is
        // held at its window's end anyway), so vctrl, and C1's node behind R1, stop at the rail
        if (vc > vdd) vc = vdd;
        if (vc < 0.0) vc = 0.0;
        if (vv > vdd) vv = vdd;
        if (vv < 0.0) vv = 0.0;
        vctrl = vc; v1 = vv;
      end
    end
    t_last = now;
    i_held = i; hold_held = hold; leak_held = leak_on; tgt_held = target; rsw_held = r_sw;   // positive: model_params refuses r_vtsw_lo, r_vtsw_hi <= 0
  end
endmodule
