#!/usr/bin/env python3
"""bands bench: the band current overlap of the drawn band_array, in the starve current it delivers.

The circuit: the extracted band_array ($SIGNOFF_NETLIST) and, beside it in the same deck, its schematic
(build/cells/band_array.spice, renamed band_array_sch in a copy written into $SIGNOFF_DIR). Each one's
vsn and vsp are loaded by copies of the starve devices of three ring_stage cells, taken from the
ring_stage schematic (build/cells/ring_stage.spice): per stage two NMOS 16/0.3 and one 4.8/0.3 on
vsn, two PMOS 32/0.3 and one 9.6/0.3 on vsp. Their drains are held by the bench, the NMOS ones at
HOLD V above vss and the PMOS ones HOLD V below vdd, and the current is read in those two sources.

Why HOLD = 0.4 V: the ring's starve devices have their sources on the rails and their drains on the
stage's inner rails (vbp, vbl, vtp, vtl). The ring_stage sheet gives those drains about 0.1 V from
the rail on average, touching it each cycle; they are pulled furthest from the rail during the edges,
which the starve current sets. 0.4 V is such an edge-time drain voltage, where the device passes the
current that its gate drive (the band code) sets, near the edge of saturation, rather than the
triode conductance it shows between edges. It was not measured here in a ring.

vctrl comes from the vref schematic (build/cells/vref.spice, en high) in the same deck, through the
project's switch vtsw (build/cells/vtsw.spice) as the band search holds it: vt_lo high for the VL
sweeps, vt_hi high for the VH sweep (an `alter` of their bench levels between the sweeps), so vctrl
sits at the VL or VH that an operating point of vref gives at the corner and temperature. The band
code, en, vt_lo and vt_hi come from bench logic levels through the project's drivers
(benches/lib/drivers.spice `drv`): a source `code` is swept over 0..31 by one DC sweep, and five
behavioural level sources make its bits. Three sweeps in one ngspice run: every code at VL with
dlsb = 0, at VH with dlsb = 0, and at VL with dlsb = 1 (the dummy step).

Prints (the row's figure first):
  overlap_min_pct            the extracted array's smallest overlap of adjacent bands, in the
                             smaller of its two starve currents' overlaps (vsn side, vsp side):
                             (I(m, VH) - I(m+1, VL)) / (I(m, VH) - I(m, VL)) * 100, and the dummy
                             step (I(m, VH) - I(m with dlsb, VL)) / (I(m, VH) - I(m, VL)) * 100,
                             the same pairs as benches/vco.py's figures
  overlap_min_pct_schematic  the same of the schematic
  overlap_worst_band         the band m of the extracted array's worst pair; overlap_worst_dummy is 1
                             when that pair is the dummy step
  ratio_b0_vl, ratio_b31_vh  extracted over schematic vsn-side current at band 0, VL and band 31, VH
  ratio_p_b0_vl, ratio_p_b31_vh  the same on the vsp side
  i_b0_vl_ua, i_b31_vh_ua    the extracted array's vsn-side current there (three stages' worth)
  vl_v, vh_v                 the VL and VH of the run

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. It exits non-zero when a simulation or a measurement fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from measure import MeasureError  # noqa: E402
import vco  # noqa: E402  (its ngspice runner and its environment lookup)
from sim import runner  # noqa: E402  (the plain ngspice runner)

CODES = range(32)
HOLD = 0.4              # V of the starve devices' drains from their rail (see above)
STAGES = 3              # ring_stage cells whose starve devices load the array
TOL_V = 1e-3            # vctrl must be within this of the vref level it is fed from
SIDES = ("n", "p")      # vsn side (NMOS starve current), vsp side (PMOS)


def overlaps(table):
    """Every overlap of a table {(code, dlsb, 'vl' | 'vh'): current} in per cent, as a list of
    (overlap, band m, 1 for the dummy step else 0): band m to m + 1, and band m to m with dlsb,
    each as a share of band m's span I(m, VH) - I(m, VL). Fails on a missing entry, a value that
    is not a finite number, or a band whose current at VH is not above its current at VL."""
    for code in CODES:
        for key in ((code, 0, "vl"), (code, 0, "vh"), (code, 1, "vl")):
            if key not in table:
                raise MeasureError(f"no current for band {key[0]}, dlsb {key[1]}, at {key[2].upper()}")
            if not np.isfinite(table[key]):
                raise MeasureError(f"the current for band {key[0]}, dlsb {key[1]}, at {key[2].upper()} is not a number")
    out = []
    for m in CODES:
        low, high = table[(m, 0, "vl")], table[(m, 0, "vh")]
        span = high - low
        if not span > 0:
            raise MeasureError(f"band {m}: I(VH) {high:.4g} A is not above I(VL) {low:.4g} A")
        if m + 1 in CODES:
            out.append(((high - table[(m + 1, 0, "vl")]) / span * 100.0, m, 0))
        out.append(((high - table[(m, 1, "vl")]) / span * 100.0, m, 1))
    return out


def worst(tables):
    """The smallest overlap over the given tables (the two sides): (overlap, band m, dummy)."""
    return min(min(overlaps(t)) for t in tables)


def starve_loads(ring_stage, vsn, vsp, hold_n, hold_p, tag):
    """Copies of the starve devices of STAGES ring stages, from the ring_stage netlist: each device
    whose gate is vsn or vsp, its drain on the bench's hold node, its gate on the array's line."""
    lines, joined = [], []
    with open(ring_stage) as handle:
        for line in handle:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line.strip())
    found = []
    for line in joined:
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] in ("vsn", "vsp"):
            found.append(words)
    kinds = sorted(w[0] for w in found)
    if sorted(w[2] for w in found).count("vsn") != 3 or sorted(w[2] for w in found).count("vsp") != 3:
        raise MeasureError(f"{ring_stage}: expected three starve devices on each of vsn and vsp, found {kinds}")
    for stage in range(1, STAGES + 1):
        for words in found:
            gate = vsn if words[2] == "vsn" else vsp
            drain = hold_n if words[2] == "vsn" else hold_p
            rest = ["0" if w == "vss" else w for w in words[3:5]] + words[5:]
            lines.append(" ".join([f"{words[0]}_{tag}{stage}", drain, gate] + rest))
    return lines


def deck(vdd, folder):
    root = os.getcwd()
    sch = os.path.join(folder, "band_array_sch.spice")
    with open(os.path.join(root, "build", "cells", "band_array.spice")) as handle:
        text = handle.read()
    if ".subckt band_array " not in text:
        raise MeasureError("build/cells/band_array.spice holds no .subckt band_array (make cells)")
    with open(sch, "w") as handle:
        handle.write(text.replace(".subckt band_array ", ".subckt band_array_sch "))
    ring_stage = os.path.join(root, "build", "cells", "ring_stage.spice")
    lines = ["* bands bench: the band current of the extracted band_array and of its schematic",
             f'.include "{vco.need("SIGNOFF_HEADER")}"',
             f'.include "{vco.need("SIGNOFF_NETLIST")}"',
             f'.include "{sch}"',
             f'.include "{root}/build/cells/vref.spice"',
             f'.include "{root}/build/cells/vtsw.spice"',
             f'.include "{root}/benches/lib/drivers.spice"',
             f"Vdd vdd 0 {vdd}",
             f"Vhi hi 0 {vdd}",
             "Vcode code 0 0",
             "Vsdl s_dl 0 0",
             f"Vslo s_lo 0 {vdd}",
             "Vshi s_hi 0 0"]
    for k in range(5):
        lines.append(f"Bs{k} s_b{k} 0 V = {vdd} * (floor((v(code) + 0.5) / {2 ** k}) - 2 * floor((v(code) + 0.5) / {2 ** (k + 1)}))")
        lines.append(f"Xd_b{k} s_b{k} b{k} vdd 0 drv")
    lines += ["Xd_dl s_dl dl vdd 0 drv",
              "Xd_en hi en vdd 0 drv",
              "Xd_lo s_lo vt_lo vdd 0 drv",
              "Xd_hi s_hi vt_hi vdd 0 drv",
              "Xvref en vl vh vdd 0 vref",
              "Xvtsw vl vh vt_lo vt_hi vctrl vdd 0 vtsw",
              "Xx vctrl b4 b3 b2 b1 b0 dl en vsn_x vsp_x vdd 0 band_array",
              "Xs vctrl b4 b3 b2 b1 b0 dl en vsn_s vsp_s vdd 0 band_array_sch"]
    for tag in ("x", "s"):
        lines += starve_loads(ring_stage, f"vsn_{tag}", f"vsp_{tag}", f"hn_{tag}", f"hp_{tag}", tag)
        lines += [f"Vhn_{tag} hn_{tag} 0 {HOLD}", f"Vhp_{tag} hp_{tag} 0 {vdd - HOLD:.4f}"]
    vectors = []
    for plot in ("dc1", "dc2", "dc3"):
        vectors += [f"{plot}.vhn_x#branch", f"{plot}.vhp_x#branch", f"{plot}.vhn_s#branch",
                    f"{plot}.vhp_s#branch", f"{plot}.v(vctrl)", f"{plot}.v(vl)", f"{plot}.v(vh)"]
    lines += [".control",
              "set num_threads=1",
              "dc vcode 0 31 1",
              "alter vslo = 0",
              f"alter vshi = {vdd}",
              "dc vcode 0 31 1",
              f"alter vslo = {vdd}",
              "alter vshi = 0",
              f"alter vsdl = {vdd}",
              "dc vcode 0 31 1",
              "wrdata DATAFILE " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def tables(waves, vectors):
    """{(side, 'x' | 's'): table} and the levels {'vl': V, 'vh': V} from the three sweeps."""
    runs = (("vl", 0), ("vh", 0), ("vl", 1))
    out = {(side, tag): {} for side in SIDES for tag in ("x", "s")}
    levels = {}
    for index, (hold, dlsb) in enumerate(runs):
        names = vectors[7 * index: 7 * index + 7]
        code, _ = waves[names[0]]
        if len(code) != len(CODES) or not np.allclose(code, list(CODES)):
            raise MeasureError(f"sweep {index + 1} did not give the 32 codes (got {len(code)} points)")
        vctrl = waves[names[4]][1]
        level = waves[names[5] if hold == "vl" else names[6]][1]
        if np.max(np.abs(vctrl - level)) > TOL_V:
            raise MeasureError(f"sweep {index + 1}: vctrl is not at {hold.upper()} ({np.max(np.abs(vctrl - level)):.3g} V off)")
        if dlsb == 0:
            levels[hold] = float(np.mean(level))
        for k, (side, tag) in enumerate((("n", "x"), ("p", "x"), ("n", "s"), ("p", "s"))):
            current = waves[names[k]][1] * (-1.0 if side == "n" else 1.0)
            if np.any(current <= 0):
                raise MeasureError(f"sweep {index + 1}: the {side}-side current of {tag} is not positive")
            for c in CODES:
                out[(side, tag)][(c, dlsb, hold)] = float(current[c])
    if not levels["vh"] > levels["vl"]:
        raise MeasureError(f"VH {levels['vh']:.4g} V is not above VL {levels['vl']:.4g} V")
    return out, levels


def figures(tabs, levels):
    got = {}
    value, band, dummy = worst([tabs[("n", "x")], tabs[("p", "x")]])
    got["overlap_min_pct"] = value
    got["overlap_min_pct_schematic"] = worst([tabs[("n", "s")], tabs[("p", "s")]])[0]
    got["overlap_worst_band"] = band
    got["overlap_worst_dummy"] = dummy
    for side, prefix in (("n", "ratio"), ("p", "ratio_p")):
        x, s = tabs[(side, "x")], tabs[(side, "s")]
        got[f"{prefix}_b0_vl"] = x[(0, 0, "vl")] / s[(0, 0, "vl")]
        got[f"{prefix}_b31_vh"] = x[(31, 0, "vh")] / s[(31, 0, "vh")]
    got["i_b0_vl_ua"] = tabs[("n", "x")][(0, 0, "vl")] * 1e6
    got["i_b31_vh_ua"] = tabs[("n", "x")][(31, 0, "vh")] * 1e6
    got["vl_v"] = levels["vl"]
    got["vh_v"] = levels["vh"]
    return got


def main():
    folder = vco.need("SIGNOFF_DIR")
    vdd = float(vco.need("SIGNOFF_VDD"))
    text, vectors = deck(vdd, folder)
    waves = vco.simulate("bands", text, folder, names=vectors)
    tabs, levels = tables(waves, vectors)
    got = figures(tabs, levels)
    with open(os.path.join(folder, "bands_table.csv"), "w") as out:
        out.write("code,dlsb,vctrl,i_n_x,i_p_x,i_n_s,i_p_s\n")
        for key in sorted(tabs[("n", "x")]):
            out.write(",".join([str(key[0]), str(key[1]), key[2]]
                               + [f"{tabs[(side, tag)][key]:.6g}" for tag in ("x", "s") for side in SIDES]) + "\n")
    print(f"* bands bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
          f" vdd {vdd} V: drains held {HOLD} V from the rails, {STAGES} stages of starve devices a side")
    for name, value in got.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except (MeasureError, OSError) as error:
        sys.exit(f"bands bench: {error}")
