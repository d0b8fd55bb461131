#!/usr/bin/env python3
"""The 800 MHz fundamental's spectrum with and without SSC, 120 kHz RBW, from a model run's record.

  python3 docs/plots/ssc_spectrum_plot.py EXCESS_PHASE_FILE RUN_NAME [OUT.png]

EXCESS_PHASE_FILE: the ring's excess phase that model/run.py's SSC scenario at N = 16 writes
(ssc_n16_excess_phase.txt in its folder: a `#` head naming its rate, then one value in rad a line over
whole modulation periods). RUN_NAME (the command, commit and date of that run) goes into the title.
The readings are measure/emi.py's (rbw_spectrum: the power within a Gaussian RBW, -3 dB width, at each
centre, against the unmodulated carrier's peak); the unmodulated clock is the same record's carrier with
its phase held at zero. Default OUT: docs/plots/ssc_spectrum.png. Exits non-zero on a missing or
garbled file.
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))
from measure import MeasureError, emi  # noqa: E402

RATE = re.compile(r"at ([0-9.eE+]+) Hz")
F0 = 800e6
RBW = 120e3


def read(path):
    """(phase in rad, its sampling rate in Hz) of an excess phase file; fails on a missing rate or a
    value that is not a number."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("#") or not RATE.search(lines[0]):
        raise MeasureError(f"{path}: no head line naming the sampling rate")
    fs = float(RATE.search(lines[0]).group(1))
    try:
        phase = np.array([float(x) for x in lines[1:] if x.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number")
    return phase, fs


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    phase, fs = read(argv[0])
    out = argv[2] if len(argv) == 3 else os.path.join(HERE, "ssc_spectrum.png")
    f, db = emi.rbw_spectrum(phase, fs, RBW)
    f0, db0 = emi.rbw_spectrum(np.zeros_like(phase), fs, RBW)
    keep, keep0 = np.abs(f) < 8e6, np.abs(f0) < 8e6
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.plot((F0 + f0[keep0]) / 1e6, db0[keep0], color="0.5", lw=1, label="unmodulated")
    ax.plot((F0 + f[keep]) / 1e6, db[keep], color="C0", lw=1,
            label=f"SSC, 0.5 % down at 31.25 kHz: peak {-emi.peak_reduction_db(phase, fs, RBW):.2f} dB")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power in a 120 kHz RBW (dB)")
    ax.set_ylim(-40, 3)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"800 MHz fundamental, 120 kHz Gaussian RBW (-3 dB width), model's output phase\n{argv[1]}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        sys.exit(f"ssc_spectrum_plot: {error}")
