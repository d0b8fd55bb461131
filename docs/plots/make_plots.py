#!/usr/bin/env python3
"""The committed plots, from the data that the benches' runs wrote (nothing typed in).

  python3 docs/plots/make_plots.py LOOP_RUN_FOLDER RUN_NAME

LOOP_RUN_FOLDER: a loop bench run at the typical corner, 27 C. Its band sweep (vco_table.csv, the
vco bench's sweep without the dummy-LSB steps) -> docs/plots/vco_tt.png; its closed-loop run
(closed.dat) -> docs/plots/lock_tt.png. RUN_NAME (the command, the commit and the date) goes into
each plot's title. `make plots` passes the folder of the last `make loop`.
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


def vco_plot(folder, run):
    rows = list(csv.DictReader(open(os.path.join(folder, "vco_table.csv"))))
    table = {(int(r["code"]), int(r["dlsb"]), r["end"]): (float(r["vctrl_v"]), float(r["f_mhz"])) for r in rows}
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for code in range(32):
        ends = [table[(code, 0, "vl")], table[(code, 0, "vh")]]
        ax.plot([v for v, _ in ends], [f for _, f in ends], lw=0.9)
    ax.axhline(800, color="k", lw=0.6, ls="--")
    ax.axhspan(500, 800, color="0.92", zorder=0)
    ax.set_xlabel("vctrl (V): each band's two measured ends, VL and VH, joined by a line")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"ring tuning at tt, 27 C, 32 bands, schematic\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "vco_tt.png"), dpi=80)


def lock_plot(folder, run):
    w = read_wrdata(os.path.join(folder, "closed.dat"), WAVES)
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
    ax[0].set_title(f"transistor loop locking at N = 16, tt, 27 C, schematic\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "lock_tt.png"), dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    vco_plot(*sys.argv[1:])
    lock_plot(*sys.argv[1:])
