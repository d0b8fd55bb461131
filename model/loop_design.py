#!/usr/bin/env python3
"""The loop's first-cut numbers: open-loop crossover, phase margin and closed-loop bandwidth of the
dual-path sub-sampling loop, continuous-time, from the gains that the loop decks' heads give.

This is a design calculation, not the specification's model (the real-number model around the logic
is not built yet). Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang
and Liang), section 3.1.2, equation 22, and section 3.4, equations 38 to 40.

  Kpd(s) = Av (Gm1 + Gm2 s RH CH / (1 + s RH CH)) tau / Tref        [A/rad]
  Z(s)   = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
  L(s)   = Kpd(s) Z(s) Kvco / s * exp(-s td)
  H(s)   = L / (1 + L): reference phase (times N) to output phase

Usage: python3 model/loop_design.py [Av_V_per_rad Kvco_MHz_per_V]
"""
import math
import sys

import numpy as np

NUMBERS = dict(Av=0.6, Gm1=20e-6, Gm2=20e-6, tau=1e-9, Tref=20e-9, Kvco_mhz=150.0,
               RH=400e3, CH=100e-15, R1=18e3, C1=5.08e-12, C2=0.33e-12, td=1.5e-9)


def loop(s, n):
    kpd = n["Av"] * (n["Gm1"] + n["Gm2"] * s * n["RH"] * n["CH"] / (1 + s * n["RH"] * n["CH"])) * n["tau"] / n["Tref"]
    c = n["C1"] + n["C2"]
    z = (1 + s * n["R1"] * n["C1"]) / (s * c * (1 + s * n["R1"] * n["C1"] * n["C2"] / c))
    return kpd * z * 2 * math.pi * n["Kvco_mhz"] * 1e6 / s * np.exp(-s * n["td"])


def analyse(n):
    f = np.logspace(4, 8.5, 40000)
    l = loop(2j * np.pi * f, n)
    h = l / (1 + l)
    k = int(np.argmin(abs(abs(l) - 1)))
    below = np.nonzero(abs(h) < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB inside the range")
    return {"crossover_mhz": f[k] / 1e6, "phase_margin_deg": 180 + math.degrees(np.angle(l[k])),
            "bandwidth_mhz": f[below[0]] / 1e6, "peaking_db": 20 * math.log10(abs(h).max())}


def main(argv):
    n = dict(NUMBERS)
    if len(argv) == 2:
        n["Av"], n["Kvco_mhz"] = float(argv[0]), float(argv[1])
    for scale in (0.7, 1.0, 1.4):
        m = dict(n, Gm1=n["Gm1"] * scale, Gm2=n["Gm2"] * scale)
        got = analyse(m)
        print(f"gain x{scale:.1f}: " + ", ".join(f"{k} = {v:.3g}" for k, v in got.items()))


if __name__ == "__main__":
    main(sys.argv[1:])
