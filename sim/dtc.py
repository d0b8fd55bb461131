"""The DTC's decks and its delay-table sweep, for the dtc bench (benches/dtc.py) and the model's block
benches (benches/blocks.py writes dtc.csv and params dtc_lsb, dtc_d0 from sweep()).

The circuit (deck_lines): the reference, a 1.8 V (the corner's vdd) 50 MHz source with 100 ps edges,
through 50 ohm into refbuf; refbuf's out (net ref, 5 fF of wire) into the DTC's in; the DTC's out (ref_d)
loaded by the real pulser (its ref input; its outputs with the wire loads that benches/blocks.py gives
them) and the real pfd_dz (its ref input; fb held low), and 20 fF of wire. The DTC runs on a supply of
its own (Vdtc), so its power is its own; the rest on Vdd. Its code bits and en come through kit-transistor
drivers (benches/lib/drivers.spice, drv) from PWL sources; each code bit changes TCQ after a reference
rising edge's source crossing, as the logic's flops clocked on ref would (the logic changes its code outputs on
ref rising edges only). The DTC registers the code inside after the falling edge it has delayed, so code
k (applied at rising edge k) delays rising edge k + 1 and falling edge k + 1; the table takes those.

A sweep is one transient: codes[0] is held for two periods first (the registers' power-up state is
flushed), then one code a reference period. Each row is (code, rise_s, fall_s): from the DTC's in 50 %
crossing (net ref, refbuf's out) to its out 50 % crossing, for the rising and the falling edge of the
period that uses the code. Nothing is cached: each call runs its own deck.

Cost, measured (design runs on a prototype netlist of this circuit, tt, 2026-12-22): about 0.2 ngspice CPU-s per ns of
transient at the 20 ps largest step, i.e. about 4 CPU-s a code.
"""
import csv
import os

import numpy as np

from measure import MeasureError, read_wrdata, crossings
from sim import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_REF = 20e-9          # 50 MHz reference
EDGE = 100e-12         # the reference source's edges
T0 = 2e-9              # the reference's first rising edge (its source's 50 % point is T0 + EDGE / 2)
TCQ = 0.3e-9           # code change after the reference source's rising edge: the logic's clock-to-q
                       # (sky130 flop and wire, about 0.3 ns) plus the bench driver's own delay
STEP = 20e-12          # largest time step (10 ps moved the delays by under 0.1 ps on the prototype)
BITS = 12
CODES = 1 << BITS
SEGMENT = 1024         # codes a coarse segment (code11..code10 select the tap pair, code9..0 the fine)


def sweep_codes(segments=4, fine=(0, 1, 128, 256, 511, 512, 768, 1022, 1023)):
    """The bench's code grid: in each coarse segment the fine codes `fine` (its ends, the seams'
    neighbours and the fine MSB's carry), and the top code 4095. Ascending."""
    codes = {CODES - 1}
    for s in range(segments):
        codes.update(s * SEGMENT + f for f in fine)
    return sorted(c for c in codes if 0 <= c < CODES)


def inl_codes(segments=4, fine=(0, 256, 512, 768)):
    """The INL grid: in each coarse segment its tap and the fine codes a quarter segment apart, and the top
    code 4095 (the endpoint fit over the range in use, 4.0 ns from code 0, interpolates between them).
    Ascending. The model's table (benches/blocks.py) and the mismatch samples of the dtc bench use it."""
    return sweep_codes(segments, fine)


def _need(name, value=None):
    value = value or os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run through signoff)")
    return value


def deck_lines(codes, vdd, temp=None, header=None, netlist=None, data="DATAFILE", en_high=True):
    """The sweep's deck (module docstring) as a list of lines; codes: one a period after the first
    period, which holds codes[0] too."""
    header = _need("SIGNOFF_HEADER", header)
    netlist = _need("SIGNOFF_NETLIST", netlist)
    seq = [codes[0]] + list(codes)
    lines = [f"* dtc: the code sweep, {len(codes)} codes, vdd {vdd:g} V",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/benches/lib/drivers.spice"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f"Vdd vdd 0 {vdd:g}", f"Vdtc vdtc 0 {vdd:g}", f"Vdrv vdrv 0 {vdd:g}",
              f"Vref rs 0 PULSE(0 {vdd:g} {T0:.6g} {EDGE:.4g} {EDGE:.4g} {T_REF / 2 - EDGE:.6g} {T_REF:.6g})",
              "Rref rs ref_in 50", "Xrb ref_in ref vdd 0 refbuf", "cw_ref ref 0 5f",
              "Xdtc ref " + " ".join(f"c{b}" for b in reversed(range(BITS))) + " en ref_d vdtc 0 dtc",
              "cw_refd ref_d 0 20f",
              "Xpul ref_d vdd vdd vdd smp smpb pul pulb vdd 0 pulser",
              "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f", "cw_pulb pulb 0 8f",
              "Xpfd ref_d fbl vdd up dn vdd 0 pfd_dz", "Vfbl fbl 0 0", "cw_up up 0 2f", "cw_dn dn 0 2f",
              f"Ven sen 0 {vdd:g}" if en_high else "Ven sen 0 0", "Xden sen en vdrv 0 drv"]
    t_switch = [T0 + EDGE / 2 + k * T_REF + TCQ for k in range(len(seq))]
    for b in range(BITS):
        pts, prev = [], None
        for k, c in enumerate(seq):
            level = f"{vdd:g}" if (c >> b) & 1 else "0"
            if k == 0:
                pts.append(f"0 {level}")
            elif level != prev:
                pts += [f"{t_switch[k]:.6g} {prev}", f"{t_switch[k] + 50e-12:.6g} {level}"]
            prev = level
        lines += [f"Vc{b} s{b} 0 PWL({' '.join(pts)})", f"Xd{b} s{b} c{b} vdrv 0 drv"]
    stop = T0 + (len(seq) + 1.2) * T_REF     # the last code's falling edge and its delay (up to 11 ns)
    stop = np.ceil(stop / STEP) * STEP
    lines += [".options method=trap minbreak=1e-13", f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              ".control", "set num_threads=1", "run",
              f"wrdata {data} v(ref) v(ref_d) i(Vdtc)", ".endc", ".end"]
    return lines


def delays(t, ref, out, codes, vdd):
    """The table rows from one sweep's waveforms: the deck holds codes[0] for its first period too, and a
    code applied at rising edge j delays edges j + 1, so codes[k] delays reference edges k + 2 of each
    direction (edge 0 uses the registers' power-up state, edge 1 codes[0]). Fails when an edge is missing."""
    rr, rf = crossings(t, ref, vdd / 2, "rise"), crossings(t, ref, vdd / 2, "fall")
    orr, orf = crossings(t, out, vdd / 2, "rise"), crossings(t, out, vdd / 2, "fall")
    if rr.size < len(codes) + 2 or rf.size < len(codes) + 2:
        raise MeasureError(f"the reference has {rr.size} rising and {rf.size} falling edges, not {len(codes) + 2}")
    if out.size != t.size:
        raise MeasureError("the output waveform does not match the reference's time points")
    rows = []
    for k, c in enumerate(codes):
        r, f = rr[k + 2], rf[k + 2]
        nr, nf = rr[k + 3] if k + 3 < rr.size else np.inf, rf[k + 3] if k + 3 < rf.size else np.inf
        ro = orr[(orr > r) & (orr < nr)]
        fo = orf[(orf > f) & (orf < nf)]
        if ro.size != 1 or fo.size != 1:
            raise MeasureError(f"code {c}: {ro.size} rising and {fo.size} falling output edges after its"
                               f" reference edges, not one each")
        rows.append((c, float(ro[0] - r), float(fo[0] - f)))
    return rows


def run_sweep(name, codes, vdd, folder, temp=None, header=None, netlist=None):
    """Run one sweep deck; returns (table, waves) with waves = {"t", "ref", "out", "i_dtc"}."""
    header = os.path.abspath(_need("SIGNOFF_HEADER", header))
    netlist = os.path.abspath(_need("SIGNOFF_NETLIST", netlist))
    text = "\n".join(deck_lines(list(codes), vdd, temp, header, netlist)) + "\n"
    folder = os.path.abspath(folder)
    try:
        data = runner.run_deck(name, text, folder)
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    w = read_wrdata(data, ["ref", "out", "i"])
    t, ref = w["ref"]
    _, out = w["out"]
    _, cur = w["i"]
    return delays(t, ref, out, list(codes), vdd), {"t": t, "ref": ref, "out": out, "i_dtc": -cur}


def sweep(folder, vdd, temp=None, codes=None, header=None, netlist=None, name="dtc_sweep"):
    """The DTC's delay table at one corner: [(code, rise_s, fall_s), ...], codes ascending (default
    sweep_codes(): every coarse tap at fine 0 and 1023, its seam neighbours and fine MSB carry, and 4095),
    delays in s from the DTC's in 50 % crossing to its out 50 % crossing, for the rising and the falling
    edge. folder: the caller's run folder; vdd: the corner's supply, V; temp: a temperature in C that
    overrides the header's (None: the header's, i.e. the corner's own); header, netlist: default
    $SIGNOFF_HEADER, $SIGNOFF_NETLIST. One transient, about 4 ngspice CPU-s a code at tt."""
    codes = sorted(codes) if codes is not None else sweep_codes()
    table, _ = run_sweep(name, codes, vdd, folder, temp, header, netlist)
    return table


def write_csv(path, table):
    """Write dtc.csv for the model: a header `code,rise_s,fall_s`, then the rows, codes ascending, SI."""
    from measure.dtc_figures import check_table
    rows = check_table(table)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "rise_s", "fall_s"])
        for c, r, f in rows:
            out.writerow([c, f"{r:.6e}", f"{f:.6e}"])
    return path


def params(table):
    """The model's params from a table: dtc_lsb (s per code, the endpoint slope of the falling edge
    over the range in use, 4.0 ns from code 0), dtc_d0 (s, the falling edge's delay at code 0),
    dtc_codes (highest code in use + 1)."""
    from measure import dtc_figures
    rows = dtc_figures.check_table(table)
    if rows[0][0] != 0:
        raise MeasureError("the table must start at code 0 for dtc_d0")
    end = dtc_figures.in_use(rows, "fall")
    return {"dtc_lsb": dtc_figures.endpoint_slope(rows, "fall"), "dtc_d0": rows[0][2],
            "dtc_codes": int(np.floor(end)) + 1}
