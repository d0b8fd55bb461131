#!/usr/bin/env python3
"""bias bench: the whole analog core (cells/core.spice) in standby, codes kept.

The state: ring_en, fll_en, ss_en, div_rstb, gate_en, vt_lo and vt_hi low; dtc_en low (the logic holds
it low in standby with the ring off: the DTC holds ref_d low and draws only leakage), the DTC's code kept
at the integer-mode code CODE_INT, swal low; the band code held at 31
with dlsb high (every band cell switched in: the most paths that could leak), ndiv and pw1 pw0 at 11 (N = 16);
vctrl left at 0.9 V, about the lock point at 800 MHz, when standby began (an initial condition of
the operating point, on vctrl and on the loop filter's inner node). The reference keeps running at
50 MHz (1.8 V pulse, 100 ps edges, 50 ohm): the logic is clocked by it in standby, so refbuf and
whatever it drives keep switching (the DTC's input, behind which its enable stops the edges, and
ph_cmp's clock). clk_out drives 0.2 pF. Every control comes through a bench driver
(benches/lib/drivers.spice) on a supply of its own, which the figures leave out.

bias_en is what the logic keeps it at in standby. Two options are measured:
  high  (planned): bias and vref stay on, so leaving standby waits for neither;
  low:  every current off; leaving standby waits for bias start-up and vref recovery.

Each block's share: the deck includes cells/core.spice rewritten in the run folder with a supply
source of its own for each block's vdd pin (Vam_NAME vdd_NAME 0 {vdd}, its current the block's: the
core's is their sum, and the deck's own vdd source, which then feeds no block, must carry under 1 %
of it, or the bench fails) and a 0 V source in series with each block's vctrl pin (ammeters;
nothing else changes). The vctrl ammeters say which block's leakage drives vctrl's drift. A 0 V
ammeter in each block's supply, as this bench had before, stopped its runs on KLU at their first
time point ("Timestep too small; initial timepoint", the standby run at ss_hot on the tree of commit
8f4f5a2), as it had stopped the loop bench's closed loops; with a source a block the same deck
found its operating point by dynamic gmin stepping and ran.

Runs, one after another (one ngspice process at a time):
  A  bias_en high for RUN_A: the standby current over the last AVERAGE of it, each block's share,
     and vctrl's drift (a straight-line fit over DRIFT_FROM to the end). Its length: the figure
     is settled once the operating point's start has passed, and the reference periods after it
     are alike but for a ripple of some 0.05 % from one group of periods to the next. 0.3 us,
     averaged over the 10 whole reference periods from 0.1 us, gave 206.94 uA at tt against
     206.83 uA from the last 20 periods of 2 us (+0.05 %; the row's limit is 50 uA), at 75 s of
     ngspice CPU against 411 s. vl and vh still rise after it (vref's share is 0.12 uA above its
     final value at 0.3 us, vl 7 mV below), and over 0.2 us the drift, some uV at most, is a rough
     note: with BIAS_OPTIONS set the run is 2 us long (RUN_A_LONG, averaged over its last 20
     periods, the drift fitted from 0.5 us), as docs/standby.md records it;
  B  bias_en low for RUN_B_LOW, then bias_en rises (as on leaving standby): the standby current
     and drift with bias_en low, then the wake-up: t_bias, the time until the bias block's supply
     current stays within 5 % of its value in run A, and t_vref, the time until vl and vh stay within
     1 % of their values in run A;
  A' at a corner that sits at one end of the temperature range (-40 or 125 C), run A again at the
     other end, same process and supply (leakage, and so the drift, is strongest hot: the ff, 125 C
     point that no corner of the table holds).

Prints (the specification's stretch figure):
  standby_ua   supply current of the analog core in standby with bias_en high (the planned option)
and, as notes, the shares, the current with bias_en low, the wake-up times and vctrl's drift in
each run. The logic (pll_ctrl, standard cells) is not part of this deck: its standby current is not
in the figure.

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. It exits non-zero when a simulation or a measure fails.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError, settle_time  # noqa: E402
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from vco import simulate, netlist_kind  # noqa: E402  (the benches' one ngspice runner)
from sim import runner  # noqa: E402  (the plain ngspice runner)
from sim import ringnet  # noqa: E402  (the ring's netlist for this run: its pairs as one at a corner)
from blocks import CODE_INT, code_nets  # noqa: E402  (the DTC's integer-mode code, as the block decks hold it)

T_REF = 20e-9
VCTRL = 0.9
RUN_A = 0.3e-6            # the sign-off's run: its figure settles by 0.1 us (see above)
AVERAGE = 10 * T_REF      # the standby current is averaged over the last 10 reference periods
DRIFT_FROM = 0.1e-6
RUN_A_LONG = 2.0e-6       # with BIAS_OPTIONS: the drift's run (make standby-options)
AVERAGE_LONG = 20 * T_REF
DRIFT_FROM_LONG = 0.5e-6
RUN_B_LOW = 1.0e-6        # bias_en low this long, then it rises
RUN_B_WAKE = 2.5e-6       # and the run goes on this long after
STEP = 0.5e-9             # largest time step (the reference's edges force smaller ones)
BAND = 31
PROBE_PREFIX = "vam_"     # the blocks' own supply sources
LEAK_PREFIX = "vlk_"      # ammeters in the blocks' vctrl pins


def need(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"bias bench: ${name} is not set (run it through signoff)")
    return value


# ---- the core with a supply source a block -----------------------------------------------------

def probed_core(text, name="core_probed", leak_net="vctrl"):
    """cells/core.spice's subcircuit `core` as `name`, with a supply source of its own for each
    instance's vdd pin (from the pin to ground at {vdd}), and a 0 V source between leak_net and each
    instance's pin on it (None: none).
    Returns (text, [instances on vdd], [instances on leak_net]). Fails when the subcircuit, its vdd
    port, any instance on vdd or on leak_net is missing, or when an instance continues onto another
    line (the rewrite reads one line an instance)."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+core\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError("cells/core.spice holds no single `.subckt core`")
    end = next((k for k in range(start[0], len(lines)) if re.match(r"\.ends", lines[k], re.I)), None)
    if end is None:
        raise MeasureError("cells/core.spice's subcircuit core has no .ends")
    header = [start[0]]
    k = start[0] + 1
    while k < end and lines[k].startswith("+"):
        header.append(k)
        k += 1
    ports = " ".join(lines[j].lstrip("+") for j in header).split()[2:]
    if "vdd" not in ports:
        raise MeasureError("the subcircuit core has no vdd port")
    probes = [("vdd", PROBE_PREFIX)] + ([(leak_net, LEAK_PREFIX)] if leak_net else [])
    found = {net: [] for net, _ in probes}
    out, ammeters = [], []
    for j, line in enumerate(lines[start[0]:end + 1], start[0]):
        if j == start[0]:
            out.append(re.sub(r"(\.subckt\s+)core(\s)", rf"\g<1>{name}\2", line, flags=re.I))
            continue
        if j in header:
            out.append(line)
            continue
        words = line.split()
        if words and words[0][0] in "xX":
            if j + 1 <= end and lines[j + 1].startswith("+"):
                raise MeasureError(f"the instance {words[0]} of core continues on the next line")
            inst = words[0].lower()
            for net, prefix in probes:
                if net in words[1:-1]:
                    pin = f"{net}_{inst}"
                    words = [words[0]] + [pin if w == net else w for w in words[1:-1]] + [words[-1]]
                    found[net].append(inst)
                    ammeters.append(f"{prefix}{inst} {pin} 0 {{vdd}}" if net == "vdd" else f"{prefix}{inst} {net} {pin} 0")
            out.append(" ".join(words))
            continue
        if re.match(r"\.ends", line, re.I):
            out += ["* a supply source a block, and an ammeter (a 0 V source) in each pin on " + str(leak_net)]
            out += ammeters
        out.append(line)
    for net, _ in probes:
        if not found[net]:
            raise MeasureError(f"no instance of core sits on {net}")
    return "\n".join(out) + "\n", found["vdd"], found.get(leak_net, [])


# ---- measurements ------------------------------------------------------------------------------

def mean_over(t, y, start, stop):
    """Time average of y over [start, stop] (trapezoids on the simulated points, the ends
    interpolated)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("an average needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("an average was given a value that is not finite")
    if not stop > start or t[0] > start or t[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:.4g} s to {stop:.4g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    yy = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)) / (stop - start))


def drift(t, y, start, stop):
    """Slope of a straight line fitted to y over [start, stop], in units a second."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("a drift needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("a drift was given a value that is not finite")
    if not stop > start or t[0] > start or t[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:.4g} s to {stop:.4g} s")
    # on an even grid, so that the solver's crowded points at the reference's edges weigh no more
    grid = np.linspace(start, stop, 2001)
    return float(np.polyfit(grid, np.interp(grid, t, y), 1)[0])


def wake_time(t, y, final, tol, start):
    """Time after start until y stays within final * (1 +/- tol); fails when it never does."""
    if not tol > 0 or not final != 0:
        raise MeasureError("a wake-up time needs a non-zero final value and a positive tolerance")
    return settle_time(t, y, final, abs(final) * tol, start)


def shares(waves, names, start, stop):
    """Mean current drawn by each block from its own supply source and by the whole core, their sum
    (A), over [start, stop]. ngspice gives a source's current as the current into its + node: a
    block's source reads negative while it draws. The deck's own vdd source feeds no block: it must
    carry under 1 % of the core's current (else a block is not on a source of its own), and the
    core must draw (a positive sum)."""
    for key in ["i(vdd)"] + [f"i({PROBE_PREFIX}{n})" for n in names]:
        if key not in waves:
            raise MeasureError(f"the run wrote no waveform {key}")
    each = {n: -mean_over(*waves[f"i({PROBE_PREFIX}{n})"], start, stop) for n in names}
    total = sum(each.values())
    if not total > 0:
        raise MeasureError(f"the blocks' sources give {total * 1e6:.3f} uA in all: the core does not draw")
    rest = -mean_over(*waves["i(vdd)"], start, stop)
    if not abs(rest) <= 0.01 * total + 1e-9:
        raise MeasureError(f"the deck's own supply carries {rest * 1e6:.3f} uA beside the blocks' {total * 1e6:.3f} uA:"
                           " a block is not on a source of its own")
    return total, each


# ---- the deck -----------------------------------------------------------------------------------

def deck(folder, names, leaks, bias_en, stop, data, temp=None):
    """bias_en: 'high', 'low', or a time at which it rises from low. names, leaks: the instances
    with an ammeter in their vdd and their vctrl pin. Returns the text and the wrdata columns' names."""
    root = os.getcwd()
    held = {f"b{k}": (BAND >> k) & 1 for k in range(5)}
    held.update(dl=1, n1=1, n0=1, vtlo=0, vthi=0, fll=0, ss=0, ring=0, rstb=0, gate=0, pw1=1, pw0=1, dtc=0, swal=0)
    # the DTC's code kept at CODE_INT: its ones from one driver, its zeros from another (static levels)
    code = code_nets(CODE_INT, "dc1", "dc0")
    held.update({net: int(net == "dc1") for net in sorted(set(code), reverse=True)})
    probes = ["i(vdd)"] + [f"i(v.xcore.{PROBE_PREFIX}{n})" for n in names] + \
             [f"i(v.xcore.{LEAK_PREFIX}{n})" for n in leaks] + \
             ["v(xcore.vctrl)", "v(xcore.vl)", "v(xcore.vh)", "v(bias)"]
    lines = [
        f"* bias bench: the analog core in standby, bias_en {bias_en if isinstance(bias_en, str) else 'rising'}",
        f'.include "{need("SIGNOFF_HEADER")}"',
        f'.include "{need("SIGNOFF_NETLIST")}"',
        ringnet.ring_include(folder),     # at a corner the ring's pairs as one (sim/ringnet.py)
        f'.include "{os.path.join(folder, "core_probed.spice")}"',
        f'.include "{root}/benches/lib/drivers.spice"',
    ] + ([f".temp {temp:g}"] if temp is not None else []) + [
        "Vdd vdd 0 {vdd}",
        "* the drivers have a supply of their own, which the figures leave out",
        "Vdrv vdrv 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
    ]
    for net, level in held.items():
        lines.append(f"Xd_{net} {'hi' if level else 'lo'} {net} vdrv 0 drv")
    if bias_en == "high":
        lines.append("Xd_bias hi bias vdrv 0 drv")
    elif bias_en == "low":
        lines.append("Xd_bias lo bias vdrv 0 drv")
    else:
        lines += [f"Vs_bias s_bias 0 PWL(0 0 {bias_en - 25e-12:.6g} 0 {bias_en + 25e-12:.6g} {{vdd}})",
                  "Xd_bias s_bias bias vdrv 0 drv"]
    lines += [
        "Vref refsrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)",
        "Rref refsrc ref_in 50",
        "Xcore ref_in b4 b3 b2 b1 b0 dl n1 n0 vtlo vthi fll ss ring bias rstb gate pw1 pw0",
        "+ " + " ".join(code) + " dtc swal",
        "+ ref fb fll_up fll_dn cmp clk_out vdd 0 core_probed",
        "Cload clk_out 0 0.2p",
        f".ic v(xcore.vctrl)={VCTRL} v(xcore.xlpf.n1)={VCTRL}",
        ".options method=trap",
        f".tran {STEP / 10:.3g} {stop:.6g} 0 {STEP:.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["i(vdd)"] + [f"i({PROBE_PREFIX}{n})" for n in names] + \
        [f"i({LEAK_PREFIX}{n})" for n in leaks] + ["vctrl", "vl", "vh", "bias_en"]


def other_end(temp):
    """The other end of the specification's temperature range, for a corner at one end; else None."""
    return {-40.0: 125.0, 125.0: -40.0}.get(temp)


def leakage(waves, leaks, start, stop):
    """Mean current (A) that each block drives into vctrl over [start, stop]: the ammeter in its
    vctrl pin reads the current from vctrl into the block, so this is its negative."""
    out = {}
    for n in leaks:
        key = f"i({LEAK_PREFIX}{n})"
        if key not in waves:
            raise MeasureError(f"the run wrote no waveform {key}")
        out[n] = -mean_over(*waves[key], start, stop)
    return out


def run_a(folder, names, leaks, temp=None, long=False):
    """Run A: RUN_A long (the sign-off's), or RUN_A_LONG with long (the options' drift run)."""
    stop, average, start = (RUN_A_LONG, AVERAGE_LONG, DRIFT_FROM_LONG) if long else (RUN_A, AVERAGE, DRIFT_FROM)
    text, cols = deck(folder, names, leaks, "high", stop, "DATAFILE", temp)
    waves = simulate("standby_high" + ("" if temp is None else f"_{temp:g}C"), text, folder, cols)
    total, each = shares(waves, names, stop - average, stop)
    return {"total": total, "each": each,
            "drift": drift(*waves["vctrl"], start, stop), "from": start, "stop": stop,
            "leak": leakage(waves, leaks, start, stop),
            "vctrl": float(waves["vctrl"][1][-1]),
            "vl": mean_over(*waves["vl"], stop - average, stop),
            "vh": mean_over(*waves["vh"], stop - average, stop),
            "bias": each.get("xbias")}


def run_b(folder, names, leaks, steady):
    stop = RUN_B_LOW + RUN_B_WAKE
    text, cols = deck(folder, names, leaks, RUN_B_LOW, stop, "DATAFILE")
    waves = simulate("standby_low_wake", text, folder, cols)
    total, each = shares(waves, names, RUN_B_LOW - AVERAGE, RUN_B_LOW)
    t, i_bias = waves[f"i({PROBE_PREFIX}xbias)"]
    # the bias block's own source reads negative while it draws: its drawn current is the negation
    t_bias = wake_time(t, -i_bias, steady["bias"], 0.05, RUN_B_LOW)
    t_vl = wake_time(*waves["vl"], steady["vl"], 0.01, RUN_B_LOW)
    t_vh = wake_time(*waves["vh"], steady["vh"], 0.01, RUN_B_LOW)
    return {"total": total, "each": each, "drift": drift(*waves["vctrl"], 0.2e-6, RUN_B_LOW),
            "leak": leakage(waves, leaks, 0.2e-6, RUN_B_LOW),
            "t_bias": t_bias, "t_vl": t_vl, "t_vh": t_vh}


def listing(each, scale=1e6, digits=2):
    return ", ".join(f"{n[1:]} {i * scale:.{digits}f}" for n, i in sorted(each.items(), key=lambda x: -abs(x[1])))


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    temp = float(need("SIGNOFF_TEMP"))
    with open(os.path.join(os.getcwd(), "cells", "core.spice")) as handle:
        text, names, leaks = probed_core(handle.read())
    if "xbias" not in names or "xvref" not in names:
        raise MeasureError("core has no instance Xbias or Xvref on vdd")
    with open(os.path.join(folder, "core_probed.spice"), "w") as handle:
        handle.write(text)
    # The other option (bias_en low in standby) and the planned one at the range's other end are a
    # designer's comparison, not a row: they run with BIAS_OPTIONS set (make standby-options), with
    # run A at its long length for the drift, and the sign-off's run takes the planned option alone,
    # at its short length, for its time.
    options = bool(os.environ.get("BIAS_OPTIONS"))
    a = run_a(folder, names, leaks, long=options)
    b = run_b(folder, names, leaks, a) if options else None
    other = other_end(temp) if options else None
    a2 = run_a(folder, names, leaks, other, long=True) if other is not None else None
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"* bias bench at corner {corner}, {temp:g} C, vdd {vdd} V ({netlist_kind()}): the analog core in standby,"
          f" ref_in running at 50 MHz, band {BAND} dlsb 1, N = 16, vctrl {VCTRL} V at entry; dtc_en low, the DTC's"
          f" code {CODE_INT}, swal low")
    print(f"* bias_en high: {a['total'] * 1e6:.2f} uA; by block (uA): {listing(a['each'])}")
    print(f"* bias_en high: vl {a['vl']:.4f} V, vh {a['vh']:.4f} V; vctrl drift {a['drift'] * 1e-3:+.4f} mV/us"
          f" (fit from {a['from'] * 1e6:g} to {a['stop'] * 1e6:g} us), vctrl {a['vctrl']:.4f} V at the end;"
          f" current into vctrl by block (nA, the filter's is its charging): {listing(a['leak'], 1e9, 3)}")
    if b is None:
        print("* bias_en low in standby and the other end of the temperature range: not run here (make"
              " standby-options runs them; docs/standby.md records them)")
    else:
        print(f"* bias_en low: {b['total'] * 1e6:.3f} uA; by block (uA): {listing(b['each'])}")
        print(f"* bias_en low: vctrl drift {b['drift'] * 1e-3:+.4f} mV/us (fit from 0.2 to {RUN_B_LOW * 1e6:g} us);"
              f" current into vctrl by block (nA): {listing(b['leak'], 1e9, 3)}")
        print(f"* wake-up after bias_en rises: bias current within 5 % in {b['t_bias'] * 1e6:.3f} us,"
              f" vl within 1 % in {b['t_vl'] * 1e6:.3f} us, vh within 1 % in {b['t_vh'] * 1e6:.3f} us"
              f" (with bias_en high in standby neither is waited for)")
    if a2 is not None:
        print(f"* the same process and supply at {other:g} C, bias_en high: {a2['total'] * 1e6:.2f} uA;"
              f" vctrl drift {a2['drift'] * 1e-3:+.4f} mV/us; by block (uA): {listing(a2['each'])};"
              f" current into vctrl by block (nA): {listing(a2['leak'], 1e9, 3)}")
    print(f"standby_ua = {a['total'] * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except MeasureError as error:
        sys.exit(f"bias bench: {error}")
