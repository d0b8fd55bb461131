#!/usr/bin/env python3
"""Phase noise at the output by source, from a budget run's phase_noise.csv (nothing typed in).

  python3 docs/plots/phase_noise_plot.py BUDGET_FOLDER RUN_NAME [OUT.png]

BUDGET_FOLDER: the folder that `python3 model/budget.py DIR` worked in (its phase_noise.csv, written
by the budget: L(f) = S_phi / 2 in dBc/Hz of each source at the output, their total, and the free-
running ring's). RUN_NAME (the command, the commit and the date of that run) goes into the title.
The plot is a budget ESTIMATE from simulated sensitivities and device noise, and says so.
Default OUT: docs/plots/phase_noise_tt.png. Exits non-zero on a missing or garbled file.
"""
import csv
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = ("ring", "reference", "sampler", "pumps", "filter")


def read(path):
    """{column: array} of phase_noise.csv; fails on a missing column or a value that is not a number."""
    try:
        with open(path, newline="") as handle:
            lines = [x for x in handle if not x.startswith("#")]
    except OSError as error:
        sys.exit(f"phase_noise_plot: can't read {path}: {error}")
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
    return {name: data[:, k] for k, name in enumerate(head)}


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    folder, run = argv[0], argv[1]
    out = argv[2] if len(argv) == 3 else os.path.join(HERE, "phase_noise_tt.png")
    d = read(os.path.join(folder, "phase_noise.csv"))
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
    ax.set_title("phase noise by source at tt, N = 16: budget estimate from simulated sensitivities\n"
                 f"and device noise (not a noise simulation)\nrun: {run}", fontsize=7)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=72)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
