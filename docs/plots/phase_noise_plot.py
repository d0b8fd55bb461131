#!/usr/bin/env python3
"""Phase noise at the output by source, from a budget run's phase_noise.csv (nothing typed in).

  python3 docs/plots/phase_noise_plot.py BUDGET_FOLDER RUN_NAME [--corner CORNER] [OUT.png]

BUDGET_FOLDER: the folder that `python3 model/budget.py DIR` worked in (its phase_noise.csv, written
by the budget: L(f) = S_phi / 2 in dBc/Hz of each source at the output, their total, and the free-
running ring's). RUN_NAME (the command, the commit and the date of that run) goes into the title.
The corner is read from the csv's head (`corner tt`); --corner gives it where the head lacks it, and
fails when the head names another. The plot is a budget ESTIMATE from simulated sensitivities and
device noise, and says so. Default OUT: docs/plots/phase_noise_<corner>.png (tt, ss_hot, ff_cold:
one plot a corner). Exits non-zero on a missing or garbled file or a corner that can't be told.
"""
import csv
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = ("ring", "reference", "sampler", "pumps", "filter")


CORNER = re.compile(r"\(corner ([A-Za-z0-9_]+)[,)]")


def read(path):
    """({column: array}, the corner its head names or None) of phase_noise.csv; fails on a missing
    column or a value that is not a number."""
    try:
        with open(path, newline="") as handle:
            text = handle.readlines()
    except OSError as error:
        sys.exit(f"phase_noise_plot: can't read {path}: {error}")
    lines = [x for x in text if not x.startswith("#")]
    named = {m.group(1) for x in text if x.startswith("#") for m in [CORNER.search(x)] if m}
    if len(named) > 1:
        sys.exit(f"phase_noise_plot: {path}'s head names corners {sorted(named)}")
    corner = named.pop() if named and "?" not in named else None
    rows = list(csv.reader(lines))
    if not rows:
        sys.exit(f"phase_noise_plot: {path} is empty")
    head = rows[0]
    need = ("f_hz",) + SOURCES + ("total", "ring_free")
    missing = [n for n in need if n not in head]
    if missing:
        sys.exit(f"phase_noise_plot: {path} lacks {', '.join(missing)}")
    try:
        data = np.array(rows[1:], float)
    except ValueError:
        sys.exit(f"phase_noise_plot: {path}: a value is not a number")
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        sys.exit(f"phase_noise_plot: {path}: not a table of finite numbers")
    return {name: data[:, k] for k, name in enumerate(head)}, corner


def main(argv):
    args = list(argv)
    given = None
    if "--corner" in args:
        k = args.index("--corner")
        if k + 1 >= len(args):
            sys.exit(__doc__)
        given = args[k + 1]
        del args[k:k + 2]
    if len(args) not in (2, 3):
        sys.exit(__doc__)
    folder, run = args[0], args[1]
    d, corner = read(os.path.join(folder, "phase_noise.csv"))
    if corner and given and corner != given:
        sys.exit(f"phase_noise_plot: the csv is of corner {corner}, not {given}")
    corner = corner or given
    if not corner or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        sys.exit("phase_noise_plot: the csv's head names no corner: give --corner")
    out = args[2] if len(args) == 3 else os.path.join(HERE, f"phase_noise_{corner}.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    f = d["f_hz"]
    ax.semilogx(f, d["ring_free"], color="0.6", ls=":", lw=1.0, label="ring, free-running")
    for name in SOURCES:
        ax.semilogx(f, d[name], lw=1.0, label=name)
    ax.semilogx(f, d["total"], color="k", lw=1.6, label="total")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(max(min(d["total"].min(), d["ring_free"].min()) - 60, -180), d["ring_free"].max() + 5)
    ax.grid(True, which="both", lw=0.3)
    ax.set_xlabel("offset from 800 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"phase noise by source at {corner}, N = 16: budget estimate from simulated sensitivities\n"
                 f"and device noise (not a noise simulation)\nrun: {run}", fontsize=7)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=72)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
