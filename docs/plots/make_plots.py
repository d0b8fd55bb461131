#!/usr/bin/env python3
"""The committed plots, from the data that the benches' runs wrote (nothing typed in).

  python3 docs/plots/make_plots.py LOOP_RUN_FOLDER RUN_NAME
  python3 docs/plots/make_plots.py --vco EXTRACTED_CSV SCHEMATIC_CSV RUN_NAME

LOOP_RUN_FOLDER: a loop bench run at the typical corner, 27 C; its closed-loop run (closed.dat) ->
docs/plots/lock_tt.png. `make plots` passes the folder of the last `make loop`.
EXTRACTED_CSV, SCHEMATIC_CSV: the tuning curves of `make vco-curves` at tt on the drawn blocks'
extracted netlists (build/vco_curves/tuning.csv) and of `make vco-curves-schematic` on the schematics
(build/vco_curves_sch/tuning.csv), every band code at six or more levels across [VL, VH] ->
docs/plots/vco_tt.png, the two side by side on the same axes; `make vco-plot` passes them.
RUN_NAME (the command, the commit and the date) goes into each plot's title.
"""
import csv
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())
from measure import read_wrdata, crossings, phase_spread  # noqa: E402
from measure.loop_figures import WAVES  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def tuning_curves(path):
    """{code: [(vctrl V, f MHz), ...]} of dlsb = 0 from a tuning file; every code 0..31 at six levels
    or more, else the plot stops."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"code", "dlsb", "vctrl_v", "f_hz"}:
        sys.exit(f"{path}: not a tuning file (header code,dlsb,vctrl_v,f_hz)")
    curves = {}
    for r in rows:
        if int(r["dlsb"]) == 0:
            curves.setdefault(int(r["code"]), []).append((float(r["vctrl_v"]), float(r["f_hz"]) / 1e6))
    if sorted(curves) != list(range(32)) or min(len(p) for p in curves.values()) < 6:
        sys.exit(f"{path}: the plot needs every code 0..31 at six vctrl levels or more")
    return curves


def vco_plot(extracted, schematic, run):
    """The 32 bands as curves of frequency against vctrl (dlsb = 0), every measured point: the
    extracted ring (left) beside the schematic's (right), on the same axes."""
    panels = [("extracted layout (ring_stage, band_array, isobuf drawn)", tuning_curves(extracted)),
              ("schematic", tuning_curves(schematic))]
    fig, axes = plt.subplots(1, 2, figsize=(9.6, 4.2), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.95, 32))
    for ax, (label, curves) in zip(axes, panels):
        for code in range(32):
            points = sorted(curves[code])
            ax.plot([v for v, _ in points], [f for _, f in points], lw=0.9, marker=".", ms=2.5,
                    color=colours[code])
        ax.axhline(800, color="k", lw=0.6, ls="--")
        ax.axhspan(500, 800, color="0.92", zorder=0)
        ax.set_xlabel("vctrl (V), across the window [VL, VH]")
        ax.set_title(label, fontsize=8)
        ax.text(0.01, 0.98, "band 31 (top) to band 0 (bottom); grey: 500 to 800 MHz", transform=ax.transAxes,
                fontsize=7, va="top")
    axes[0].set_ylabel("ring frequency (MHz)")
    fig.suptitle(f"ring tuning at tt, 27 C, 32 bands\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "vco_tt.png"), dpi=80)


def lock_plot(folder, run):
    # the closed loop writes the loop's waveforms but the core's supply (the sum of the blocks'), then
    # each block's supply source (benches/power.py)
    sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
    import power
    _, meters = power.metered_core(power.core_text())
    w = read_wrdata(os.path.join(folder, "closed.dat"), [x for x in WAVES if x != "i(vdd)"] + list(meters.values()))
    t, smp = w["smp"]
    _, rop = w["rop"]
    _, ron = w["ron"]
    _, vctrl = w["vctrl"]
    edges = crossings(t, smp, 0.9, "fall")
    # the same offsets as the loop bench's phase_pp_ps: each sampling edge to the nearest ring
    # crossing of the direction the loop locks on
    _, offset = phase_spread(edges, crossings(t, rop - ron, 0.0, "rise"), crossings(t, rop - ron, 0.0, "fall"))
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
    ax[0].plot(t * 1e9, vctrl, lw=0.6)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].plot(edges * 1e9, offset * 1e12, ".", ms=3)
    ax[1].set_ylabel("sampling edge to ring\nzero crossing (ps)")
    ax[1].set_xlabel("time (ns)")
    # the netlists as the loop bench's own note names them (the drawn blocks extracted, or none)
    kind = "schematic"
    log = os.path.join(folder, "command.log")
    if os.path.isfile(log) and "extracted" in open(log).read().split("seed", 1)[-1].split("\n", 1)[0]:
        kind = "drawn blocks extracted, schematic of the rest"
    ax[0].set_title(f"transistor loop locking at N = 16, tt, 27 C, {kind}\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "lock_tt.png"), dpi=80)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--vco":
        vco_plot(*sys.argv[2:])
    elif len(sys.argv) == 3:
        lock_plot(*sys.argv[1:])
    else:
        sys.exit(__doc__)
