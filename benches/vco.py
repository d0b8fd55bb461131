#!/usr/bin/env python3
"""vco bench: tuning of every band of the ring, with vctrl held at each end of its window.

The circuit: the ring (three ring_stage and the band_array, cells/ring.spice), VL and VH from vref,
vctrl held at VL or at VH by vtsw as the band search holds it; the ring loaded by isobuf (into the
sampler, holding, and the high-pass) and by ringbuf (into div2 and clkgate), with the wire loads
that cells/core.spice estimates. Band bits, enables and clocks come through kit-transistor drivers
(benches/lib/drivers.spice).

Three transients, one after another, step the band code every SEGMENT seconds: at VL every code
with dlsb = 0, at VL every code with dlsb = 1, and at VH every code with dlsb = 0. The frequency of a
segment is measured from the differential zero crossings after SETTLE.

Prints (the specification's figures):
  f_min_mhz        lowest frequency that some band reaches inside [VL, VH]
  f_max_mhz        highest frequency that some band reaches inside [VL, VH]
  overlap_min_pct  smallest overlap of adjacent bands, f(m, VH) - f(m + 1, VL), and of the dummy-LSB
                   step, f(m, VH) - f(m with dlsb, VL), as a share of band m's span f(m, VH) - f(m, VL)
and, for the loop's numbers, the band whose window holds 800 MHz with most margin and its gain:
  band_800         that band's code
  kvco_mhz_per_v   (f(band, VH) - f(band, VL)) / (VH - VL)

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. It exits non-zero when a simulation or a measure fails.
"""
import csv
import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from measure import MeasureError, read_wrdata, crossings, mean_frequency  # noqa: E402

SEGMENT = 13e-9        # time a band code is held
SETTLE = 4e-9          # of which the first part is left to settle; the 9 ns left hold three whole
                       # cycles down to 333 MHz (band 0 at VL runs near 410 MHz at ss, -40 C; a
                       # 6 ns window held only two edges there, see docs/failures/vco-bench-short-segment.md)
START = 2e-9           # the first segment starts here, after the ring has started
STEP = 16e-12          # largest time step: 78 points a cycle at 800 MHz, 35 at 1.8 GHz
CODES = range(32)
TARGET = 800e6


def need(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"vco bench: ${name} is not set (run it through signoff)")
    return value


WIRES = """
* wire loads as cells/core.spice estimates them
cw_rop rop 0 3f
cw_ron ron 0 3f
cw_isop isop 0 2f
cw_ison ison 0 2f
cw_vsp vsp 0 4f
cw_vsn vsn 0 4f
cw_hpp hpp 0 2f
cw_hpn hpn 0 2f
cw_vctrl vctrl 0 20f
cw_ck ck 0 6f
cw_ckb ckb 0 2f
cw_vl vl 0 15f
cw_vh vh 0 15f
"""


def pwl(levels, vdd):
    """A PWL source text that holds levels[k] (0 or 1) through segment k, 50 ps edges."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = START + k * SEGMENT
        points += [(t, levels[k - 1]), (t + 50e-12, levels[k])]
    return "PWL(" + " ".join(f"{t:.6g} {v * vdd:.4g}" for t, v in points) + ")"


def deck(end, sequence, vdd, data):
    """The deck holding vctrl at `end` ('vl' or 'vh') while the band code walks `sequence`
    [(code, dlsb), ...]."""
    root = os.getcwd()
    bits = {f"b{k}": [(code >> k) & 1 for code, _ in sequence] for k in range(5)}
    bits["dl"] = [dlsb for _, dlsb in sequence]
    stop = START + len(sequence) * SEGMENT
    lines = [
        "* vco bench: tuning of every band with vctrl held at " + end.upper(),
        f'.include "{need("SIGNOFF_HEADER")}"',
        f'.include "{need("SIGNOFF_NETLIST")}"',
        f'.include "{root}/cells/ring.spice"',
        f'.include "{root}/benches/lib/drivers.spice"',
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
    ]
    for name, levels in bits.items():
        lines += [f"Vs_{name} s_{name} 0 {pwl(levels, vdd)}", f"Xd_{name} s_{name} {name} vdd 0 drv"]
    lines += [
        "Xd_ring hi ring_en vdd 0 drv",
        "Xd_en hi en vdd 0 drv",
        f"Xd_vtlo {'hi' if end == 'vl' else 'lo'} vt_lo vdd 0 drv",
        f"Xd_vthi {'hi' if end == 'vh' else 'lo'} vt_hi vdd 0 drv",
        "Xd_smp lo smp vdd 0 drv",
        "Xd_smpb hi smpb vdd 0 drv",
        "Xd_gate lo gate_en vdd 0 drv",
        "Xvref en vl vh vdd 0 vref",
        "Xvtsw vl vh vt_lo vt_hi vctrl vdd 0 vtsw",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        "Xiso rop ron isop ison en vdd 0 isobuf",
        "Xsmp isop ison smp smpb vsp vsn vdd 0 sampler",
        "Xhpf vsp vsn vl hpp hpn 0 hpf",
        "Xrbuf rop ron ck ckb vdd 0 ringbuf",
        "Xdiv2 ck q2 q2b vdd 0 div2",
        "Xgate ck gate_en gck vdd 0 clkgate",
        WIRES,
        "* ring_en is high from the start; the operating point holds the first stage apart, so that",
        "* the ring starts at once when the transient releases it",
        ".ic v(xring.r1p)={vdd} v(xring.r1n)=0",
        ".options method=trap",
        f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data} v(rop) v(ron) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text, folder, names=("rop", "ron", "vctrl")):
    """Run one deck in folder (DATAFILE in it names its wrdata file); returns the waveforms that
    wrdata wrote, by names. Fails on any ngspice error."""
    path = os.path.join(folder, f"{name}.sp")
    data = os.path.join(folder, f"{name}.dat")
    with open(path, "w") as handle:
        handle.write(text.replace("DATAFILE", data))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT, cwd=folder).returncode
    with open(log) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {path}: {bad[:2] or code}; see {log}")
    return read_wrdata(data, list(names))


def segment_frequencies(waves, count):
    """Mean frequency of each segment, after its settling time."""
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    rising = crossings(t, rop - ron, 0.0, "rise")
    out = []
    for k in range(count):
        a = START + k * SEGMENT
        out.append(mean_frequency(rising, a + SETTLE, a + SEGMENT))
    return out


def window_levels(waves):
    """The held vctrl, averaged over the run after start-up."""
    t, v = waves["vctrl"]
    keep = t > START
    return float(v[keep].mean())


def sweep(folder, vdd, dummy=True):
    """{(code, dlsb, 'vl' | 'vh'): Hz} and the held levels {'vl': V, 'vh': V}. The runs go one after
    another, one ngspice process (one thread) at a time: signoff already runs a bench's corners and
    samples side by side. dummy=False leaves out the dummy-LSB steps."""
    plan = {"vl": [(c, 0) for c in CODES], "vh": [(c, 0) for c in CODES]}
    if dummy:
        plan["vl_dlsb"] = [(c, 1) for c in CODES]
    table, levels = {}, {}
    for name, sequence in plan.items():
        waves = simulate(f"vco_{name}", deck(name[:2], sequence, vdd, "DATAFILE"), folder)
        for (code, dlsb), f in zip(sequence, segment_frequencies(waves, len(sequence))):
            table[(code, dlsb, name[:2])] = f
        levels.setdefault(name[:2], window_levels(waves))
    return table, levels


def figures(table, levels, target=TARGET, dummy=True):
    """The specification's figures and the band for the target, from a sweep's table; dummy=False
    for a sweep that left out the dummy-LSB steps (their overlaps are then not judged)."""
    lows = [table[(c, 0, "vl")] for c in CODES]
    highs = [table[(c, 0, "vh")] for c in CODES]
    for c in CODES:
        if not highs[c] > lows[c]:
            raise MeasureError(f"band {c}: f(VH) {highs[c]:.4g} Hz is not above f(VL) {lows[c]:.4g} Hz")
    overlaps = []
    for m in CODES:
        span = highs[m] - lows[m]
        if m + 1 in CODES:
            overlaps.append(((highs[m] - lows[m + 1]) / span * 100, f"band {m} to {m + 1}"))
        if dummy:
            overlaps.append(((highs[m] - table[(m, 1, "vl")]) / span * 100, f"band {m} to {m} with dlsb"))
    worst = min(overlaps)
    inside = [(min(target - lows[c], highs[c] - target), c) for c in CODES]
    margin, band = max(inside)
    if margin <= 0:
        raise MeasureError(f"no band's window holds {target / 1e6:g} MHz")
    swing = levels["vh"] - levels["vl"]
    return {
        "f_min_mhz": min(lows) / 1e6,
        "f_max_mhz": max(highs) / 1e6,
        "overlap_min_pct": worst[0],
        "overlap_worst_at": worst[1],
        "band_800": band,
        "kvco_mhz_per_v": (highs[band] - lows[band]) / swing / 1e6,
        "vl": levels["vl"],
        "vh": levels["vh"],
    }


def write_table(path, table, levels):
    """The sweep as CSV: a row a band code, dlsb and window end, with the vctrl held there (VL or
    VH as measured from vref) and the ring frequency."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "dlsb", "end", "vctrl_v", "f_mhz"])
        for (code, dlsb, end), f in sorted(table.items()):
            out.writerow([code, dlsb, end, f"{levels[end]:.4f}", f"{f / 1e6:.4f}"])


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    table, levels = sweep(folder, vdd)
    write_table(os.path.join(folder, "vco_table.csv"), table, levels)
    got = figures(table, levels)
    print(f"* vco bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C, vdd {vdd} V (schematic)")
    print(f"* worst overlap: {got['overlap_worst_at']}; VL = {got['vl']:.4f} V, VH = {got['vh']:.4f} V")
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800", "kvco_mhz_per_v"):
        print(f"{name} = {got[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vco bench: {error}")
