`timescale 1ns/1ps
// model_params: reads the block benches' parameter file (params.txt) for the real-number model.
//
// The file name comes from the plusarg +params=FILE. Format (fixed between the block benches, the
// model and the loop equations): one `name value` a line in SI units, `#` starts a comment. Every key
// below must be there once, with a number (corner: a name); a missing, repeated or garbled key ends
// the run with $fatal (non-zero exit). Keys the block benches add beyond these are ignored.
// The model holds no typed-in figure of a block: every figure of the blocks comes from here or from
// tuning.csv (read by the ring model). The helper's dead zones and pump currents are read up and down
// apart (dz_up, dz_dn, i_fll_up, i_fll_dn), as the block benches measure them: the pfd_dz cell's two
// paths and fll_cp's two mirrors differ (at tt by 7 % in dead zone and 5 % in current). The file's dz
// and i_fll, their means, are not read here. lag_delay and lag_tau (the ring's frequency follows vctrl
// through that delay and pole, the block benches' lag deck) and c_vctrl (the blocks' pins and the wire
// on vctrl, in parallel with the filter's c2, the vctrl_load deck) may be zero, never negative.
// r_vtsw_lo and r_vtsw_hi (vtsw's source resistance at VL and VH, the vtsw decks' operating points) are
// positive; fll_gap_up and fll_gap_dn (the narrowest helper pulse that pfd_dz gives, the helper edge
// deck) are zero or more; t_stop (stopdly's fall with the ring's load, the ring stop deck: the ring runs
// that long after ring_en falls) is zero or more.
// The spread-spectrum mode's keys (the dtc and ph_cmp benches'): dtc_lsb (s per code, the endpoint fit
// over the range in use), dtc_d0 (s, the delay at code 0), dtc_codes (the highest code in use + 1),
// cmp_offset (V, ph_cmp's input-referred offset) and cmp_t (s, its decision time). They are required
// when the DTC's table is given (+dtc=FILE, the model with the DTC in its reference path), and read
// when present otherwise (cmp_offset and cmp_t then 0). The DTC's delays themselves come from its table
// (model/dtc.sv); dtc_lsb, dtc_d0 and dtc_codes are the bench's summary of it, checked for sign here.
module model_params (
  output reg  ready,
  output real vdd, temp, f_ref, vl, vh,
  output real det_slope_500, det_slope_800, det_amp_500, det_amp_800, det_delay, det_offset,
  output real gm1, gm2, i_sat, tau, t_pul, rh, ch, r1, c1, c2, dz_up, dz_dn, i_fll_up, i_fll_dn,
  output real t_vtsw, t_vref, t_bias, t_ring, div_latency, leak_stby, kvco_800,
  output real tau_pw0, tau_pw1, tau_pw2, tau_pw3,
  output real lag_delay, lag_tau, c_vctrl, r_vtsw_lo, r_vtsw_hi, fll_gap_up, fll_gap_dn, t_stop,
  output real dtc_lsb, dtc_d0, dtc_codes, cmp_offset, cmp_t
);
  localparam int NKEYS = 51;
  localparam int NREQ = 45;      // keys 0 .. NREQ-1 always required; the rest with +dtc
  string names [0:NKEYS-1];
  real   vals  [0:NKEYS-1];
  integer seen [0:NKEYS-1];
  string corner;

  initial begin
    names[0] = "corner";        names[1] = "vdd";            names[2] = "temp";
    names[3] = "f_ref";         names[4] = "vl";             names[5] = "vh";
    names[6] = "det_slope_500"; names[7] = "det_slope_800";  names[8] = "det_amp_500";
    names[9] = "det_amp_800";   names[10] = "det_delay";     names[11] = "det_offset";
    names[12] = "gm1";          names[13] = "gm2";           names[14] = "i_sat";
    names[15] = "tau";          names[16] = "t_pul";         names[17] = "rh";
    names[18] = "ch";           names[19] = "r1";            names[20] = "c1";
    names[21] = "c2";           names[22] = "t_vtsw";        names[23] = "t_vref";
    names[24] = "t_bias";       names[25] = "t_ring";        names[26] = "div_latency";
    names[27] = "leak_stby";    names[28] = "kvco_800";      names[29] = "tau_pw0";
    names[30] = "tau_pw1";      names[31] = "tau_pw2";       names[32] = "tau_pw3";
    names[33] = "dz_up";        names[34] = "dz_dn";         names[35] = "i_fll_up";
    names[36] = "i_fll_dn";     names[37] = "lag_delay";     names[38] = "lag_tau";
    names[39] = "c_vctrl";      names[40] = "r_vtsw_lo";     names[41] = "r_vtsw_hi";
    names[42] = "fll_gap_up";   names[43] = "fll_gap_dn";    names[44] = "t_stop";
    names[45] = "dtc_lsb";      names[46] = "dtc_d0";        names[47] = "dtc_codes";
    names[48] = "cmp_offset";   names[49] = "cmp_t";
    names[50] = "";
  end

  // the part of a line before its comment
  function automatic string uncomment(input string s);
    int k;
    string empty;
    empty = "";
    for (k = 0; k < s.len(); k++)
      if (s.substr(k, k) == "#") begin
        if (k == 0) return empty;
        return s.substr(0, k - 1);
      end
    return s;
  endfunction

  initial begin : read
    string file, line, body, name, value, rest;
    integer fd, n, k, found, lineno;
    real x;
    ready = 0;
    for (k = 0; k < NKEYS; k++) begin seen[k] = 0; vals[k] = 0.0; end
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open params file %s", file);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      body = uncomment(line);
      name = ""; value = ""; rest = "";
      n = $sscanf(body, "%s %s %s", name, value, rest);
      if (n <= 0) continue;                        // blank or comment line
      if (n != 2) $fatal(1, "model: %s line %0d: expected `name value`: %s", file, lineno, line);
      found = -1;
      for (k = 0; k < NKEYS - 1; k++) if (names[k] == name) found = k;
      if (found < 0) continue;                     // a key the model does not read
      if (seen[found]) $fatal(1, "model: %s line %0d: key %s given twice", file, lineno, name);
      seen[found] = 1;
      if (found == 0) corner = value;
      else begin
        rest = "";
        n = $sscanf(value, "%g%s", x, rest);
        if (n != 1) $fatal(1, "model: %s line %0d: %s is not a number: %s", file, lineno, name, value);
        vals[found] = x;
      end
    end
    $fclose(fd);
    if ($value$plusargs("dtc=%s", line)) begin
      for (k = 0; k < NKEYS - 1; k++)
        if (!seen[k]) $fatal(1, "model: %s: missing key %s (the DTC's table is given: its keys are required)", file, names[k]);
    end else
      for (k = 0; k < NREQ; k++)
        if (!seen[k]) $fatal(1, "model: %s: missing key %s", file, names[k]);
    vdd = vals[1]; temp = vals[2]; f_ref = vals[3]; vl = vals[4]; vh = vals[5];
    det_slope_500 = vals[6]; det_slope_800 = vals[7]; det_amp_500 = vals[8]; det_amp_800 = vals[9];
    det_delay = vals[10]; det_offset = vals[11]; gm1 = vals[12]; gm2 = vals[13]; i_sat = vals[14];
    tau = vals[15]; t_pul = vals[16]; rh = vals[17]; ch = vals[18]; r1 = vals[19]; c1 = vals[20];
    c2 = vals[21]; t_vtsw = vals[22]; t_vref = vals[23]; t_bias = vals[24]; t_ring = vals[25];
    div_latency = vals[26]; leak_stby = vals[27]; kvco_800 = vals[28]; tau_pw0 = vals[29];
    tau_pw1 = vals[30]; tau_pw2 = vals[31]; tau_pw3 = vals[32];
    dz_up = vals[33]; dz_dn = vals[34]; i_fll_up = vals[35]; i_fll_dn = vals[36];
    lag_delay = vals[37]; lag_tau = vals[38]; c_vctrl = vals[39];
    r_vtsw_lo = vals[40]; r_vtsw_hi = vals[41]; fll_gap_up = vals[42]; fll_gap_dn = vals[43];
    t_stop = vals[44];
    dtc_lsb = vals[45]; dtc_d0 = vals[46]; dtc_codes = vals[47]; cmp_offset = vals[48]; cmp_t = vals[49];
    if ((seen[45] && !(dtc_lsb > 0)) || (seen[46] && !(dtc_d0 > 0)) || (seen[47] && !(dtc_codes >= 2)) ||
        (seen[49] && !(cmp_t >= 0)))
      $fatal(1, "model: %s: a DTC or comparator figure is out of its physical range", file);
    // figures that must be positive for the equations of the blocks to mean anything
    if (!(vdd > 0 && f_ref > 0 && vh > vl && vl > 0 && det_amp_500 > 0 && det_amp_800 > 0 &&
          det_slope_500 > 0 && det_slope_800 > 0 && gm1 > 0 && gm2 > 0 && i_sat > 0 && tau > 0 &&
          t_pul >= 0 && rh > 0 && ch > 0 && r1 > 0 && c1 > 0 && c2 > 0 && dz_up >= 0 && dz_dn >= 0 &&
          i_fll_up > 0 && i_fll_dn > 0 &&
          t_vtsw > 0 && t_vref > 0 && t_bias > 0 && t_ring >= 0 && div_latency > 0 && det_delay >= 0 &&
          lag_delay >= 0 && lag_tau >= 0 && c_vctrl >= 0 && r_vtsw_lo > 0 && r_vtsw_hi > 0 &&
          fll_gap_up >= 0 && fll_gap_dn >= 0 && t_stop >= 0))
      $fatal(1, "model: %s: a figure is out of its physical range (a sign or a zero)", file);
    $display("model: params %s, corner %s, vdd %g V, %g C", file, corner, vdd, temp);
    ready = 1;
  end
endmodule
