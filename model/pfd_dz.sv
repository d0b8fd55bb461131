`timescale 1ns/1ps
// pfd_dz: the helper's tri-state phase-frequency detector with a dead zone.
// Two flip-flops set by the rising edges of ref (qa) and fb (qb), both cleared when both are set;
// en low holds both in reset (the cell's sheet). The dead zone is soft, as the cell's is: up is high
// from dz_up after qa rises until qa falls, so its pulse is |dt| - dz_up wide and nothing when
// |dt| < dz_up; dn likewise from qb with dz_dn (both from the block bench, which measures the up and
// the down pulses apart). With fb missing, qa stays set and up stays high.
module pfd_dz (
  input  logic ref_clk, fb, en,
  input  real  dz_up, dz_dn,
  output logic up, dn
);
  reg qa, qb, ua, ub;
  integer ga, gb;
  initial begin qa = 0; qb = 0; ua = 0; ub = 0; ga = 0; gb = 0; end
  // The outputs through an inertial 1 ps: a pulse of zero width, where the clearing edge comes in the
  // same time step as the dead zone's end (the helper parks the phase there), never leaves the cell,
  // as none leaves the transistor cell; without it, the order in which the simulator runs the two
  // events decided whether the logic saw a pulse. Every real pulse is 1 ps later, nothing else.
  assign #0.001 up = ua & qa & (en === 1'b1);
  assign #0.001 dn = ub & qb & (en === 1'b1);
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
