#!/usr/bin/env python3
"""dtc bench: the digital-to-time converter of the spread-spectrum mode (cells/dtc), driven by the
reference through refbuf, loaded by the pulser and the helper's PFD, its code stepped over its range.

The circuit and the code sweep are sim/dtc.py's (its docstring): a 1.8 V (the corner's vdd) 50 MHz
source with 100 ps edges through 50 ohm into refbuf, refbuf's out into the DTC, the DTC's out into the
real pulser and pfd_dz and 20 fF of wire; the code bits and en through kit-transistor drivers, each bit
changing 0.3 ns after a reference rising edge as the logic's flops would; the DTC on a supply of its own.

What a run does depends on what signoff runs it for (run_kind: the run folder's name): at one of the
range row's `at` temperatures, codes 0 and 4095 alone (range_ns); at a mismatch sample, the INL grid alone
(inl_ps: the coarse taps and the fine codes a quarter segment apart, sim/dtc.py inl_codes); at a corner,
every run below (every figure).

Runs at a corner (each its own deck; at most two ngspice runs at once):
1. The sweep at the corner's vdd: the grid of sim/dtc.py sweep_codes() (in each of the four coarse
   segments the fine codes 0, 1, 128, 256, 511, 512, 768, 1022, 1023, and code 4095): every coarse tap,
   both sides of every seam and of the fine MSB's carry, one transient, 37 codes.
2. The supply: codes 0 and 4095 at vdd - 50 mV and at vdd + 50 mV (two decks).
3. The power: the code stepping as in SSC mode at its fastest, 74 codes (about 100 ps at tt) a
   reference period from the integer-mode code 16, eight periods; the DTC's own supply current.

The range in use is 4.0 ns from code 0 (the specification's "range in use, 4.0 ns"; the logic's
integer-mode code 16 lies 16 codes, about 22 ps at tt, above it). The judged edge is the falling one (the
sampling edge); the rising edge's figures are printed as notes.

Prints (the specification's figures, falling edge):
  range_ns        delay at code 4095 less delay at code 0
  lsb_ps          largest |delay step| between adjacent codes that the grid holds inside the range in use
                  (its seams, the fine MSB's carry, codes 0/1 and 1022/1023 of each segment)
  inl_ps          largest deviation of a grid code inside the range in use from the straight line
                  through code 0 and the 4.0 ns point (interpolated between grid codes)
  vdd_ps_per_mv   largest change of the range (code 0 to 4095) per mV, of the two 50 mV supply steps
  power_uw        mean power of the DTC's own supply over the SSC-stepping run's last six periods
and, as notes, the rising edge's figures, the delay at code 0, the endpoint slope (the model's dtc_lsb),
and the delay at codes 16 and 4095.

Cost, measured (signoff sim of a working configuration with this bench, tt, ss_hot and ff_cold at -40 C and 125 C
and tt at 27 C, 2026-12-22, the first cut of cells/dtc): 180 to 225 ngspice CPU-s a run, 125 to 170 s of wall
time at two runs at once. Its figures there: range 4.58 (ff 125 C) to 6.51 ns (ss -40 C), the largest step 14 to
22 ps, the INL 25 to 45 ps (at ss -40 C 189 and 313 ps: codes at the top of the range in use are loaded one period
early there, see the cell's sheet), 0.14 to 0.95 ps/mV (29.9 at ss -40 C, the same cause), 614 to 924 uW; the
mismatch samples were not run.

Run by signoff (a command bench, cell = the DTC and the cells that load and drive it): it reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and $SIGNOFF_TEMP (written into every deck
as .temp, so a run at one of a row's `at` temperatures runs there). It exits non-zero when a simulation
or a measure fails, or when the range in use is not reached (range_ns is printed first, so that its row
still reads the figure).
"""
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import MeasureError, dtc_figures  # noqa: E402
from sim import dtc, runner  # noqa: E402

WIDTH = 2              # this bench's own width: two ngspice runs at once (set in main, not at import)

SUPPLY_STEP = 0.05     # V, each way
SSC_STEP = 74          # codes a period in the power run (100 ps at tt's 1.35 ps a code)
SSC_START = 16         # the integer-mode code
SSC_PERIODS = 8
SSC_JUDGED = 6         # the last periods whose mean power is taken


def need(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"dtc bench: ${name} is not set (run it through signoff)")
    return value


def mean_power(waves, vdd, periods):
    """Mean vdd x I(Vdtc) over the last `periods` whole reference periods of the run."""
    t, i = waves["t"], waves["i_dtc"]
    stop = dtc.T0 + (SSC_PERIODS + 1) * dtc.T_REF
    start = stop - periods * dtc.T_REF
    if t[-1] < stop:
        raise MeasureError("the power run ends before its judged periods")
    import numpy as np
    grid = np.linspace(start, stop, 20001)
    return float(vdd * np.mean(np.interp(grid, t, i)))


def run_kind(folder):
    """What this run of the bench is for, from its run folder's name as signoff makes it: "temp" at one of
    the range row's `at` temperatures (NAME_temp_T: the only row judged there is dtc_range), "sample" at a
    mismatch sample (NAME_sample_K: dtc_inl_mismatch), else "corner" (every row). A name that is neither
    runs the whole bench."""
    name = os.path.basename(os.path.normpath(folder))
    if "_temp_" in name:
        return "temp"
    if "_sample_" in name:
        return "sample"
    return "corner"


def range_only(folder, vdd, temp):
    """At an `at` temperature: the range alone, codes 0 and 4095 (one short deck)."""
    ends, _ = dtc.run_sweep("dtc_range", [0, dtc.CODES - 1], vdd, folder, temp)
    print(f"* dtc bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C, vdd {vdd} V, at one of the"
          f" range row's temperatures: codes 0 and {dtc.CODES - 1} only (the only row judged here is dtc_range)")
    d = {c: (r, f) for c, r, f in ends}
    print(f"* delay at code 0: falling {d[0][1] * 1e9:.4f} ns, rising {d[0][0] * 1e9:.4f} ns; at code"
          f" {dtc.CODES - 1}: falling {d[dtc.CODES - 1][1] * 1e9:.4f} ns, rising {d[dtc.CODES - 1][0] * 1e9:.4f} ns")
    print(f"range_ns = {dtc_figures.delay_range(ends, 'fall') * 1e9:.6g}")


def inl_only(folder, vdd, temp):
    """At a mismatch sample: the INL alone, from the INL grid (the coarse taps and the fine codes a quarter
    of a segment apart: sim/dtc.py inl_codes), one deck."""
    codes = dtc.inl_codes()
    table, _ = dtc.run_sweep("dtc_inl", codes, vdd, folder, temp)
    inl, inl_code = dtc_figures.endpoint_inl(table, "fall")
    fig = {"slope_s": dtc_figures.endpoint_slope(table, "fall"), "inl_s": inl, "inl_code": inl_code}
    print(f"* dtc bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C, vdd {vdd} V, a mismatch sample:"
          f" the INL grid only ({len(codes)} codes; the only row judged here is dtc_inl_mismatch)")
    for c, r, f in table:
        print(f"* code {c:4d}: rise {r * 1e9:.4f} ns, fall {f * 1e9:.4f} ns")
    print(f"* falling edge: endpoint slope {fig['slope_s'] * 1e12:.4f} ps a code; largest INL"
          f" {fig['inl_s'] * 1e12:.3f} ps at code {fig['inl_code']}")
    print(f"inl_ps = {fig['inl_s'] * 1e12:.6g}")


def main():
    runner.set_width(WIDTH)
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    temp = float(need("SIGNOFF_TEMP"))
    kind = run_kind(folder)
    if kind == "temp":
        return range_only(folder, vdd, temp)
    if kind == "sample":
        return inl_only(folder, vdd, temp)
    codes = dtc.sweep_codes()
    ssc = [SSC_START + k * SSC_STEP for k in range(SSC_PERIODS)]
    jobs = [lambda: dtc.run_sweep("dtc_sweep", codes, vdd, folder, temp),
            lambda: dtc.run_sweep("dtc_vdd_low", [0, 4095], vdd - SUPPLY_STEP, folder, temp),
            lambda: dtc.run_sweep("dtc_vdd_high", [0, 4095], vdd + SUPPLY_STEP, folder, temp),
            lambda: dtc.run_sweep("dtc_ssc_power", ssc, vdd, folder, temp)]
    (table, _), (low, _), (high, _), (_, pw) = runner.run_all(jobs)
    print(f"* dtc bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C, vdd {vdd} V: the DTC"
          f" driven through refbuf by a 50 MHz reference, loaded by the pulser, pfd_dz and 20 fF; {len(codes)}"
          f" codes; the falling (sampling) edge judged; the range in use 4.0 ns from code 0")
    fall_range = dtc_figures.delay_range(table, "fall")
    print(f"range_ns = {fall_range * 1e9:.6g}")
    rise_range = dtc_figures.delay_range(table, "rise")
    d = {c: (r, f) for c, r, f in table}
    print(f"* delay at code 0: falling {d[0][1] * 1e9:.4f} ns, rising {d[0][0] * 1e9:.4f} ns;"
          f" at code 4095: falling {d[4095][1] * 1e9:.4f} ns, rising {d[4095][0] * 1e9:.4f} ns;"
          f" rising edge's range {rise_range * 1e9:.4f} ns")
    for c, r, f in table:
        print(f"* code {c:4d}: rise {r * 1e9:.4f} ns, fall {f * 1e9:.4f} ns")
    fig = dtc_figures.figures(table, "fall")
    print(f"* falling edge: endpoint slope (dtc_lsb) {fig['slope_s'] * 1e12:.4f} ps a code, range in use ends at"
          f" code {fig['end_code']:.1f}; largest step {fig['step_s'] * 1e12:.3f} ps (codes {fig['step_code']}"
          f" to {fig['step_code'] + 1}); largest INL {fig['inl_s'] * 1e12:.3f} ps at code {fig['inl_code']}")
    try:
        rfig = dtc_figures.figures(table, "rise")
        print(f"* rising edge (not judged): slope {rfig['slope_s'] * 1e12:.4f} ps a code, largest step"
              f" {rfig['step_s'] * 1e12:.2f} ps (codes {rfig['step_code']} to {rfig['step_code'] + 1}), INL"
              f" {rfig['inl_s'] * 1e12:.2f} ps at code {rfig['inl_code']}")
    except MeasureError as error:
        print(f"* rising edge (not judged): {error}")
    r_low = dtc_figures.delay_range(low, "fall")
    r_high = dtc_figures.delay_range(high, "fall")
    sens = dtc_figures.supply_sensitivity(fall_range, r_low, r_high, SUPPLY_STEP)
    print(f"* supply: range {r_low * 1e9:.4f} ns at {vdd - SUPPLY_STEP:g} V, {fall_range * 1e9:.4f} ns at {vdd:g} V,"
          f" {r_high * 1e9:.4f} ns at {vdd + SUPPLY_STEP:g} V; delay at code 0 {low[0][2] * 1e9:.4f} /"
          f" {d[0][1] * 1e9:.4f} / {high[0][2] * 1e9:.4f} ns")
    power = mean_power(pw, vdd, SSC_JUDGED)
    print(f"* power: codes {ssc[0]} to {ssc[-1]}, {SSC_STEP} a period; mean over the last {SSC_JUDGED} periods")
    print(f"lsb_ps = {fig['step_s'] * 1e12:.6g}")
    print(f"inl_ps = {fig['inl_s'] * 1e12:.6g}")
    print(f"vdd_ps_per_mv = {sens * 1e12 / 1e3:.6g}")
    print(f"power_uw = {power * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except (MeasureError, runner.RunError) as error:
        print(runner.cpu_note())
        sys.exit(f"dtc bench: {error}")
