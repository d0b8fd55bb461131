`timescale 1ns/1ps
// dtc: the digital-to-time converter between refbuf and both the pulser and the helper's PFD (the
// specification's spread-spectrum page): ref_d = the reference delayed by d(code).
//
// The delay per code comes from the DTC's measured table only (+dtc=FILE, the dtc block bench's
// dtc.csv): a header line, then rows `code,rise_s,fall_s` (the delay from in's 50 % crossing to
// out's, rising and falling edges apart) or `code,delay_s` (the same for both), codes strictly
// ascending from 0; between rows the delay is interpolated linearly, and a code beyond the last row
// is refused (the run ends with $fatal: a code outside the table is outside the DTC's range). No
// figure of the DTC is typed in here. Without +dtc the block is left out: ref_d = the reference
// (the model of integer mode as it was before the DTC, and the logic bench's runs).
// The code register: loaded on out's own falling edge (the interface: the code is loaded after the
// falling edge it has delayed), so a code applies to the next rising edge of out (the helper's PFD) and
// the next falling edge (the sampling edge). Before its first load the register takes the code input.
// en low: out held low (standby), the register kept.
// Also out: d_rise, the delay (s) that the last rising edge of out carried, for the benches.
module dtc (
  input  logic        in,
  input  logic [11:0] code,
  input  logic        en,
  output logic        out,
  output real         d_rise,
  output integer      used        // 1 when the table was given (the block is in the path)
);
  localparam int MAXR = 4097;
  integer nrow;
  integer rc [0:MAXR-1];
  real    rr [0:MAXR-1];
  real    rf [0:MAXR-1];
  reg [11:0] creg;
  reg        loaded, outr;

  initial begin : load
    string file, line, rest;
    integer fd, n, c, lineno;
    real a, b;
    nrow = 0; used = 0; loaded = 0; outr = 0; d_rise = 0.0;
    if ($value$plusargs("dtc=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "model: cannot open the DTC table %s", file);
      line = "";
      n = $fgets(line, fd);
      if (n == 0) $fatal(1, "model: %s is empty", file);
      rest = "";
      n = $sscanf(line, "%s", rest);
      if (rest != "code,rise_s,fall_s" && rest != "code,delay_s")
        $fatal(1, "model: %s: header is not code,rise_s,fall_s or code,delay_s: %s", file, line);
      lineno = 1;
      while (!$feof(fd)) begin
        line = "";
        n = $fgets(line, fd);
        if (n == 0) break;
        lineno++;
        rest = "";
        n = $sscanf(line, "%s", rest);
        if (n <= 0) continue;
        rest = "";
        n = $sscanf(line, "%d,%g,%g%s", c, a, b, rest);
        if (n == 2) b = a;
        else if (n != 3) $fatal(1, "model: %s line %0d is not code,rise_s,fall_s: %s", file, lineno, line);
        if (nrow >= MAXR || c < 0 || c > 4095 || (nrow == 0 && c != 0) || (nrow > 0 && c <= rc[nrow - 1]))
          $fatal(1, "model: %s line %0d: codes must run from 0 upwards, within 0..4095: %s", file, lineno, line);
        if (!(a > 0.0) || !(b > 0.0)) $fatal(1, "model: %s line %0d: a delay must be positive: %s", file, lineno, line);
        rc[nrow] = c; rr[nrow] = a; rf[nrow] = b; nrow = nrow + 1;
      end
      $fclose(fd);
      if (nrow < 2) $fatal(1, "model: %s: fewer than two rows", file);
      used = 1;
    end
  end

  // the delay of a code on one edge (0: rising, 1: falling), interpolated between the table's rows
  function automatic real delay(input integer c, input integer fall);
    integer k;
    real a;
    if (c > rc[nrow - 1]) $fatal(1, "model: DTC code %0d beyond the table's last code %0d", c, rc[nrow - 1]);
    k = 0;
    while (k < nrow - 2 && c > rc[k + 1]) k++;
    a = (c - rc[k]) * 1.0 / (rc[k + 1] - rc[k]);
    if (fall) return rf[k] + a * (rf[k + 1] - rf[k]);
    return rr[k] + a * (rr[k + 1] - rr[k]);
  endfunction

  function automatic integer code_now();
    if (loaded) return creg;
    if ((^code) === 1'bx) return 0;
    return code;
  endfunction

  assign out = used ? (outr & (en === 1'b1)) : in;

  always @(posedge in) if (used && en === 1'b1) begin
    d_rise = delay(code_now(), 0);
    outr <= #(d_rise * 1e9) 1'b1;
  end
  always @(negedge in) if (used && en === 1'b1) outr <= #(delay(code_now(), 1) * 1e9) 1'b0;
  // the code register, on out's own falling edge
  always @(negedge out) if (used) begin creg = code; loaded = 1; end
endmodule
