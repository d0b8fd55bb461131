`timescale 1ns/1ps
// ph_cmp: the clocked comparator on the sampler's held voltage (the specification's spread-spectrum
// page), for the DTC gain's calibration in the logic.
// On each rising edge of ck (the undelayed reference, while the sampler still holds: it tracks again
// only at ref_d's rising edge, the DTC's delay later) out takes v > offset (v = vsp - vsn, the
// detector's held voltage; offset the comparator's own input-referred offset, cmp_offset), cmp_t (its
// decision time) after the edge, and holds it until the next decision. Both figures come from the
// parameter file (the ph_cmp bench's); none is typed in here. Noiseless, as the rest of the model: a
// held voltage exactly at the offset reads 0. For a study of the logic's watch of the sampled phase
// (rtl/phwatch.sv) under noise, +cmp_noise_v=SIGMA adds white Gaussian noise of SIGMA volts rms to v at
// each decision (the held voltage's sampled noise and the comparator's own, lumped; +cmp_noise_seed=S,
// default 1); no bench of the sign-off passes it, and with SIGMA = 0 (the default) nothing is drawn.
module ph_cmp (
  input  real  v,
  input  logic ck,
  input  real  offset, t_dec,
  output logic out
);
  integer gen, nseed;
  real sigma;
  initial begin
    out = 0; gen = 0;
    if (!$value$plusargs("cmp_noise_v=%g", sigma)) sigma = 0.0;
    if (!$value$plusargs("cmp_noise_seed=%d", nseed)) nseed = 1;
  end
  always @(posedge ck) begin : decide
    integer g;
    reg s;
    real vn;
    vn = v;
    if (sigma > 0.0) vn = v + sigma * $dist_normal(nseed, 0, 1000000) * 1e-6;
    s = (vn > offset);
    gen = gen + 1; g = gen;
    #(t_dec * 1e9);
    if (g == gen) out = s;
  end
endmodule
