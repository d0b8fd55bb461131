#!/usr/bin/env python3
"""stage bench: what the drawing of ring_stage costs the ring's speed.

The circuit: two rings of three ring_stage cells each, connected straight as cells/ring.spice
connects them (outp, outn of a stage into inp, inn of the next; the last stage's outputs close the
loop), one of the extracted cell ($SIGNOFF_NETLIST) and one of its schematic (build/cells/
ring_stage.spice, copied into $SIGNOFF_DIR under the name ring_stage_sch). Both rings get the same
surroundings, each its own copy:
  - wire loads between the leaves: 4 fF on each of the six ring nodes, 10 fF on vsn and on vsp
    (routing between leaves, not inside a stage, so the same for both). The product's ring
    (cells/ring.spice) has two cells a position, 6 fF on each node and 20 fF on each bias line: per
    cell 3 and 10 fF, and each cell drives one cell's worth of the next position. This bench keeps
    one cell a position with the one-cell ring's loads, which a cell sees within a few fF, since
    what it measures is what the drawing costs one cell;
  - the last stage's next stages, as cells/core.spice wires them: the ring outputs (3 fF each) into
    isobuf, enabled, whose outputs (2 fF each) go into the sampler, holding (its held outputs carry
    their 4 fF), and into ringbuf, whose ck (6 fF) goes into div2 and ckb carries 2 fF; div2's q2
    carries its 2 fF. clkgate (also on ck in the core) and divn (on q2) are left out: they sit
    behind ringbuf and div2, whose input does not see them, and they would double the run time;
  - the bias: the band array's two output diodes and its mirror, copied device for device from
    build/cells/band_array.spice (XMDN, the NMOS diode that makes vsn; XMDM, which copies its
    current into XMDP, the PMOS diode that makes vsp), fed by a reference current (the bench's
    boundary: an ideal current with a 10 Mohm source resistance).
Enables and the sampler's clock levels come through kit-transistor drivers (benches/lib/drivers.spice).

The runs (one ngspice process at a time):
1. The schematic ring alone: a bisection of the reference current, on a log scale, between I_LO
   and I_HI. Both ends are run first and must bracket TARGET (800 MHz); then STEPS midpoints, each
   replacing the end on its side of TARGET.
2. Both rings at the final bracket's (log) midpoint: f_sch and f_ext, from the same run.
A ring's frequency is the mean over the differential (outp - outn) rising zero crossings after
SETTLE (the start-up and the bias lines' settling), at least MIN_CYCLES whole cycles, and each
output alone must run at that frequency (within LOCK_TOL: the two loops held in anti-phase); trap
integration with a largest step of STEP (78 points a cycle at 800 MHz, 50 at 1.25 GHz); a run in
which a ring went round faster than POINTS steps a cycle is made again with a finer step.

Prints (the specification's figure first):
  speed_pct      100 * f_ext / f_sch at the same reference current
  f_sch_mhz      the schematic ring's frequency at that current (800 MHz to the bisection's step)
  f_ext_mhz      the extracted ring's
  iref_ua        that reference current (into the NMOS diode)

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and reads $SIGNOFF_VDD. It exits non-zero when a simulation or a measure fails, when
a ring does not oscillate or its two loops run apart, or when the bisection's ends do not
bracket TARGET.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError, crossings, mean_frequency  # noqa: E402
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from vco import need, simulate  # noqa: E402  (the benches' one ngspice runner)
from sim import runner  # noqa: E402  (the plain ngspice runner)

TARGET = 800e6        # the band's frequency: each ring is starved at the current that puts the
                      # schematic ring here
I_LO = 250e-6         # the bisection's ends (reference current into the NMOS diode); the
I_HI = 600e-6         # schematic ring's 800 MHz took 359 to 395 uA over the corners and
                      # temperatures, and the ends ran it at 543 to 590 and 1108 to 1232 MHz
STEPS = 8             # bisection steps after the two ends: the bracket ends 10^(1/256) wide
SETTLE = 3e-9         # start-up left out of the measurement (in a run at tt, -40 C, each
                      # ring's cycles were within 0.1 % of their final length from the third on)
CYCLES = 8            # the run goes on for CYCLES periods of TARGET after SETTLE
MIN_CYCLES = 3        # fewer whole cycles after SETTLE: the ring does not oscillate
LOCK_TOL = 0.01       # each output alone must run within 1 % of the differential frequency
STEP = 16e-12         # largest time step (50 points a cycle up to 1.25 GHz)
POINTS = 50           # fewest time steps a cycle: a faster ring's run is made again with a
                      # step of 1 / (POINTS_RERUN f)
POINTS_RERUN = 64
R_SRC = 10e6          # the reference current's source resistance
SCH_NAME = "ring_stage_sch"
LOADS = ("isobuf", "sampler", "ringbuf", "div2")
MIRROR = {"XMDN": ("vsn", "vsn", "vss", "vss"), "XMDM": ("vsp", "vsn", "vss", "vss"),
          "XMDP": ("vsp", "vsp", "vdd", "vdd")}


# ---- figure code (tests/test_stage.py) ----------------------------------------------------------

def _cycles(t, y, start, min_cycles, what):
    """Mean frequency of the rising zero crossings of y after start (whole cycles)."""
    rising = crossings(t, y, 0.0, "rise")
    kept = rising[rising >= start]
    if kept.size < min_cycles + 1:
        raise MeasureError(f"the ring does not oscillate: {max(kept.size - 1, 0)} whole cycles of {what}"
                           f" after {start * 1e9:.3g} ns, not {min_cycles}")
    return mean_frequency(kept, start, t[-1])


def ring_frequency(t, vp, vn, start, min_cycles=MIN_CYCLES, tol=LOCK_TOL):
    """Mean frequency of a ring from its two outputs: the rising zero crossings of vp - vn after
    start, whole cycles from the first to the last. Fails with fewer than min_cycles cycles, and
    when either loop on its own (each output's crossings of its own mid level, halfway between
    its extremes after start) runs more than tol away from that: the two loops are not held in
    anti-phase, and the differential crossings count no cycle of either."""
    t, vp, vn = (np.asarray(x, float) for x in (t, vp, vn))
    if not (t.shape == vp.shape == vn.shape) or t.size < 2:
        raise MeasureError("a ring's frequency needs two outputs on the same time points")
    if not np.all(np.isfinite(vp)) or not np.all(np.isfinite(vn)):
        raise MeasureError("a ring output holds a value that is not finite")
    f = _cycles(t, vp - vn, start, min_cycles, "outp - outn")
    after = t >= start
    for name, v in (("outp", vp), ("outn", vn)):
        mid = 0.5 * (v[after].max() + v[after].min())
        f_own = _cycles(t, v - mid, start, min_cycles, name)
        if abs(f_own / f - 1.0) > tol:
            raise MeasureError(f"the ring's two loops run apart: {name} alone at {f_own / 1e6:.1f} MHz,"
                               f" outp - outn at {f / 1e6:.1f} MHz")
    return f


def log_mid(lo, hi):
    """The bisection's midpoint on a log scale."""
    if not (0 < lo < hi and math.isfinite(hi)):
        raise MeasureError(f"a current bracket needs 0 < lo < hi, not {lo!r}, {hi!r}")
    return math.sqrt(lo * hi)


def check_bracket(f_lo, f_hi, target=TARGET):
    """The two ends' frequencies must lie on either side of target, the lower current slower."""
    if not (f_lo < target < f_hi):
        raise MeasureError(f"the current bracket does not hold {target / 1e6:.0f} MHz: "
                           f"{f_lo / 1e6:.1f} MHz at its low end, {f_hi / 1e6:.1f} MHz at its high end")


def bisect(lo, hi, i_mid, f_mid, target=TARGET):
    """The next bracket after a run at i_mid gave f_mid: the frequency rises with the current, so
    a slow midpoint replaces the low end and a fast one the high end."""
    if not (lo < i_mid < hi):
        raise MeasureError(f"{i_mid!r} is not inside the bracket ({lo!r}, {hi!r})")
    if not (math.isfinite(f_mid) and f_mid > 0):
        raise MeasureError(f"a bisection step needs a positive frequency, not {f_mid!r}")
    return (i_mid, hi) if f_mid < target else (lo, i_mid)


def speed_pct(f_ext, f_sch):
    """The extracted ring's frequency as a share of the schematic ring's, in percent."""
    for name, f in (("extracted", f_ext), ("schematic", f_sch)):
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise MeasureError(f"the {name} ring's frequency is not a positive number: {f!r}")
    return 100.0 * f_ext / f_sch


# ---- netlists -----------------------------------------------------------------------------------

def renamed_schematic(source, target, name=SCH_NAME):
    """Copy the schematic netlist of ring_stage into target with its subcircuit renamed."""
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read the schematic {source}: {error} (make cells)") from None
    pattern = re.compile(r"^\.subckt\s+ring_stage(?=\s)", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"{source} does not hold exactly one .subckt ring_stage")
    with open(target, "w") as handle:
        handle.write(pattern.sub(f".subckt {name}", text))


def mirror_lines(band_array, tag):
    """The band array's output diodes and mirror (MIRROR), copied from its netlist with their
    nodes renamed for ring `tag`: vsn -> vsn_TAG, vsp -> vsp_TAG, vss -> 0, vdd -> vdd."""
    try:
        with open(band_array) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {band_array}: {error} (make cells)") from None
    # join continuation lines
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    rename = {"vsn": f"vsn_{tag}", "vsp": f"vsp_{tag}", "vss": "0", "vdd": "vdd"}
    out = []
    for name, nodes in MIRROR.items():
        found = [c for c in cards if c.split()[:1] == [name]]
        if len(found) != 1:
            raise MeasureError(f"{band_array} does not hold exactly one {name}")
        words = found[0].split()
        if tuple(words[1:5]) != nodes:
            raise MeasureError(f"{name} in {band_array} is wired {words[1:5]}, not {list(nodes)}")
        out.append(" ".join([f"{name}_{tag}"] + [rename[n] for n in words[1:5]] + words[5:]))
    return out


def ring_lines(tag, cell, current):
    """One ring of three `cell` stages, its bias and its loads, every node suffixed _TAG."""
    t = tag
    return [
        f"* ring {t}: three {cell} stages",
        f"Iref_{t} 0 vsn_{t} DC {current:.6g}",
        f"Rsrc_{t} vsn_{t} 0 {R_SRC:g}",
        *mirror_lines(os.path.join(os.getcwd(), "build", "cells", "band_array.spice"), t),
        f"Xs1_{t} op_{t} on_{t} r1p_{t} r1n_{t} vsn_{t} vsp_{t} vdd 0 {cell}",
        f"Xs2_{t} r1p_{t} r1n_{t} r2p_{t} r2n_{t} vsn_{t} vsp_{t} vdd 0 {cell}",
        f"Xs3_{t} r2p_{t} r2n_{t} op_{t} on_{t} vsn_{t} vsp_{t} vdd 0 {cell}",
        *[f"cw_{n}_{t} {n}_{t} 0 4f" for n in ("r1p", "r1n", "r2p", "r2n", "op", "on")],
        f"cw_vsn_{t} vsn_{t} 0 10f", f"cw_vsp_{t} vsp_{t} 0 10f",
        # the last stage's next stages, as cells/core.spice wires and loads them
        f"cw_rop_{t} op_{t} 0 3f", f"cw_ron_{t} on_{t} 0 3f",
        f"Xiso_{t} op_{t} on_{t} isop_{t} ison_{t} en vdd 0 isobuf",
        f"cw_isop_{t} isop_{t} 0 2f", f"cw_ison_{t} ison_{t} 0 2f",
        f"Xsmp_{t} isop_{t} ison_{t} smp smpb hsp_{t} hsn_{t} vdd 0 sampler",
        f"cw_hsp_{t} hsp_{t} 0 4f", f"cw_hsn_{t} hsn_{t} 0 4f",
        f"Xrbuf_{t} op_{t} on_{t} ck_{t} ckb_{t} vdd 0 ringbuf",
        f"cw_ck_{t} ck_{t} 0 6f", f"cw_ckb_{t} ckb_{t} 0 2f",
        f"Xdiv2_{t} ck_{t} q2_{t} q2b_{t} vdd 0 div2", f"cw_q2_{t} q2_{t} 0 2f",
    ]


def deck(rings, current, folder, step=STEP):
    """A transient of the rings [(tag, cell), ...], each at the reference current, with a largest
    time step of step; writes the outputs op_TAG, on_TAG of each to DATAFILE."""
    root = os.getcwd()
    stop = SETTLE + CYCLES / TARGET
    lines = [
        "* stage bench: rings of ring_stage, starved by the band array's diodes",
        f'.include "{need("SIGNOFF_HEADER")}"',
        f'.include "{need("SIGNOFF_NETLIST")}"',
        f'.include "{os.path.join(folder, SCH_NAME + ".spice")}"',
        *[f'.include "{os.path.join(root, "build", "cells", c + ".spice")}"' for c in LOADS],
        f'.include "{os.path.join(root, "benches", "lib", "drivers.spice")}"',
        "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        "Xd_en hi en vdd 0 drv", "Xd_smp lo smp vdd 0 drv", "Xd_smpb hi smpb vdd 0 drv",
    ]
    for tag, cell in rings:
        lines += ring_lines(tag, cell, current)
    # the operating point holds the first stage's outputs apart, so that each ring starts at once
    lines += [".ic " + " ".join(f"v(r1p_{t})={{vdd}} v(r1n_{t})=0" for t, _ in rings),
              ".options method=trap",
              f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
              ".control", "set num_threads=1", "run",
              "wrdata DATAFILE " + " ".join(f"v(op_{t}) v(on_{t})" for t, _ in rings),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_for(freqs, step=STEP):
    """None when a run of largest step `step` gave every ring POINTS steps a cycle or more; else
    the step to run it again with."""
    fastest = max(freqs)
    if fastest * step * POINTS <= 1.0:
        return None
    return 1.0 / (POINTS_RERUN * fastest)


def run(name, rings, current, folder):
    """{tag: frequency} of the rings at the reference current (run again with a finer step if a
    ring ran too fast for STEP)."""
    names = [f"{x}_{t}" for t, _ in rings for x in ("op", "on")]
    step = STEP
    for attempt in (0, 1):
        waves = simulate(name, deck(rings, current, folder, step), folder, names)
        out = {}
        for tag, _ in rings:
            t, vp = waves[f"op_{tag}"]
            _, vn = waves[f"on_{tag}"]
            try:
                out[tag] = ring_frequency(t, vp, vn, SETTLE)
            except MeasureError as error:
                raise MeasureError(f"{name}, ring {tag} at {current * 1e6:.2f} uA: {error}") from None
        finer = step_for(out.values(), step)
        if finer is None:
            return out
        step = finer
    raise MeasureError(f"{name}: still fewer than {POINTS} steps a cycle at a step of {step:.3g} s")


def main():
    folder = need("SIGNOFF_DIR")
    renamed_schematic(os.path.join(os.getcwd(), "build", "cells", "ring_stage.spice"),
                      os.path.join(folder, SCH_NAME + ".spice"))
    sch = [("s", SCH_NAME)]
    lo, hi = I_LO, I_HI
    f_lo = run("stage_lo", sch, lo, folder)["s"]
    f_hi = run("stage_hi", sch, hi, folder)["s"]
    print(f"* bracket: {lo * 1e6:.1f} uA {f_lo / 1e6:.1f} MHz, {hi * 1e6:.1f} uA {f_hi / 1e6:.1f} MHz")
    check_bracket(f_lo, f_hi)
    for k in range(STEPS):
        mid = log_mid(lo, hi)
        f_mid = run(f"stage_bisect{k}", sch, mid, folder)["s"]
        print(f"* step {k}: {mid * 1e6:.3f} uA {f_mid / 1e6:.2f} MHz")
        lo, hi = bisect(lo, hi, mid, f_mid)
    current = log_mid(lo, hi)
    got = run("stage_both", [("s", SCH_NAME), ("e", "ring_stage")], current, folder)
    print(f"* stage bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
          f" vdd {need('SIGNOFF_VDD')} V: both rings at {current * 1e6:.3f} uA")
    print(f"speed_pct = {speed_pct(got['e'], got['s']):.6g}")
    print(f"f_sch_mhz = {got['s'] / 1e6:.6g}")
    print(f"f_ext_mhz = {got['e'] / 1e6:.6g}")
    print(f"iref_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except MeasureError as error:
        sys.exit(f"stage bench: {error}")
