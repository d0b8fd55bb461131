`timescale 1ns/1ps
// pfd_dz: the helper's tri-state phase-frequency detector with a dead zone.
// Two flip-flops set by the rising edges of ref (qa) and fb (qb), both cleared when both are set;
// en low holds both in reset (the cell's sheet). The dead zone is soft, as the cell's is: up is high
// from dz_up after qa rises until qa falls, so its pulse is |dt| - dz_up wide and nothing when
// |dt| < dz_up; dn likewise from qb with dz_dn (both from the block bench, which measures the up and
// the down pulses apart). With fb missing, qa stays set and up stays high.
// The edge of the dead zone: the cell's output gate gives no pulse at all below some width (the block
// bench's helper edge deck: gap_up, gap_dn, the narrowest pulse in the measure |dt| - dz that crosses
// vdd/2; about 0.1 ns at tt), so neither the logic nor the helper's pump sees one. The outputs pass
// through an inertial delay of that gap (at least 1 ps): a pulse narrower than it never leaves the
// cell, a wider one leaves whole, that much later. The 1 ps floor keeps the earlier reason: a pulse of
// zero width, where the clearing edge comes in the same time step as the dead zone's end, never leaves,
// whatever the order in which the simulator runs the two events. Before the gap the model passed every
// pulse down to 1 ps, and a helper parked its phase a few ps outside the dead zone for microseconds
// (its pull-in's last approach), where the transistor cell is already silent.
module pfd_dz (
  input  logic ref_clk, fb, en,
  input  real  dz_up, dz_dn, gap_up, gap_dn,
  output logic up, dn
);
  reg qa, qb, ua, ub, up_o, dn_o;
  integer ga, gb, gu, gd;
  wire up_raw = ua & qa & (en === 1'b1);
  wire dn_raw = ub & qb & (en === 1'b1);
  initial begin qa = 0; qb = 0; ua = 0; ub = 0; ga = 0; gb = 0; up_o = 0; dn_o = 0; gu = 0; gd = 0; end
  assign up = up_o;
  assign dn = dn_o;
  // the inertial delay: each change of the raw output is taken once it has held for the gap
  always @(up_raw) begin : iu
    integer g;
    gu = gu + 1; g = gu;
    #((gap_up > 0.001e-9 ? gap_up : 0.001e-9) * 1e9);
    if (g == gu) up_o = up_raw;
  end
  always @(dn_raw) begin : id
    integer g;
    gd = gd + 1; g = gd;
    #((gap_dn > 0.001e-9 ? gap_dn : 0.001e-9) * 1e9);
    if (g == gd) dn_o = dn_raw;
  end
  always @(posedge ref_clk) if (en === 1'b1) begin
    qa = 1;
    if (qb) begin qa = 0; qb = 0; end
  end
  always @(posedge fb) if (en === 1'b1) begin
    qb = 1;
    if (qa) begin qa = 0; qb = 0; end
  end
  always @(en) if (en !== 1'b1) begin qa = 0; qb = 0; end
  always @(posedge qa) begin : da
    integer g;
    ga = ga + 1; g = ga;
    #(dz_up * 1e9);
    if (qa && g == ga) ua = 1;
  end
  always @(negedge qa) begin ga = ga + 1; ua = 0; end
  always @(posedge qb) begin : db
    integer g;
    gb = gb + 1; g = gb;
    #(dz_dn * 1e9);
    if (qb && g == gb) ub = 1;
  end
  always @(negedge qb) begin gb = gb + 1; ub = 0; end
endmodule
