#!/usr/bin/env python3
"""The loop's linear equations: open-loop gain, phase margin and closed-loop bandwidth of the
dual-path sub-sampling loop at each divide ratio N, from the block benches' measured figures.

Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang, Lund
University), section 3.1.1 (equation 19: the detector gain is the sampled slope times the pump's gm),
section 3.1.2 (equation 22: the pulser scales it by tau / Tref; the factor 2 of differential sampling),
section 3.2 (equations 27 and 28: open and closed loop) and section 3.4 (equations 38 to 40: the
high-pass's added zero and pole).

Inputs (a folder that holds the block benches' files, see read_params and read_tuning):
  params.txt    det_slope_500 det_slope_800  held differential voltage per second of timing error, V/s
                det_delay t_pul tau          detector path delay, sampling edge to pul, pump window, s
                gm1 gm2                      pump transconductances while pul is high, A/V
                rh ch r1 c1 c2               high-pass and loop-filter values, ohm and F
                c_vctrl                      capacitance on vctrl outside the filter (the blocks' pins
                                             and the wire), in parallel with C2, F
                lag_delay lag_tau            the ring's frequency follows vctrl through
                                             exp(-s lag_delay) / (1 + s lag_tau), s
                f_ref vl vh                  reference, tuning window
  tuning.csv    ring frequency f_hz against vctrl_v for every band code

The equations, as they read in the thesis (continuous time):
  Kd(f)     = det_slope(f) / (2 pi f)                       V per rad of ring phase; det_slope is the
                                                            differential held slope, so it holds the
                                                            thesis' 2 A of equation 22
  HP(s)     = s RH CH / (1 + s RH CH)
  Kpd(s)    = Kd (gm1 + gm2 HP(s)) tau / Tref               A/rad              (equation 38)
  Z(s)      = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))       (the filter, lpf; C2
                                                            here and below is the filter's c2 and the
                                                            blocks' c_vctrl beside it)
  P(s)      = exp(-s lag_delay) / (1 + s lag_tau)           the ring's frequency against its vctrl
                                                            (the band array's V-to-I mirror and its vsn
                                                            and vsp lines)
  A(s)      = Kpd(s) Z(s) P(s) 2 pi Kvco / s                open loop          (equation 27, with P)
  G(s)      = A / (1 + A)                                   N x reference phase to output (equation 28)
  f_ZF = gm1 / (2 pi (gm1 + gm2) RH CH), f_PF = 1 / (2 pi RH CH)               (equations 39, 40)

The loop is sampled: the detector takes one sample of the ring's phase error a reference period, and
the pumps deliver it as a current pulse of width tau, t0 = det_delay + t_pul after the sampling edge.
With a crossover near 6 % of the reference the continuous-time A(s) reads the phase margin about ten
degrees high, so the figures come from the exact sampled-data (z-domain) loop:
  e[n]      the ring's phase error at sampling edge n (ring radians, N x the reference's phase taken off)
  v[n]      = Kd e[n]                                       the held differential voltage
  pump 1    current gm1 v[n] for tau
  pump 2    current gm2 y[n] for tau, y[n] the high-pass output averaged over the window. The high-pass
            is fed from the sampler's hold nodes, which hold v[n] only in hold (a share HOLD of the
            period from the sampling edge) and track the ring in the rest, whose differential mean over
            whole ring cycles is zero. Per period, with x the voltage across CH (x[n] at the edge):
              y[n] = w (v[n] - x[n]),  x[n+1] = a x[n] + qt (1 - qh) v[n]
              w = exp(-t_pul / RH CH) (RH CH / tau) (1 - exp(-tau / RH CH))
              qh = exp(-HOLD Tref / RH CH), qt = exp(-(1 - HOLD) Tref / RH CH), a = qh qt
            so  HPd(z) = w (z - qt) / (z - a). With HOLD = 1 this is the sampled high-pass
            w (z - 1) / (z - a), whose DC gain is zero; with the sampler's HOLD = 0.5 its DC gain is
            (1 - qt) / (1 - a), about 0.56 for RH CH = 2 Tref: the tracking half of the period
            leaves the second path with a gain at DC, and the added zero and pole move closer together.
  Kdd(z)    = Kd (gm1 + gm2 HPd(z))                         pulse current per rad of sampled error
  F(s)      = Z(s) P(s) 2 pi Kvco / s                       output phase per ampere into the filter
  Gc(s)     = exp(-s t0) (1 - exp(-s tau)) / s F(s)         output phase for a current pulse of 1 A
  Gp(z)     = sum over n >= 1 of the response Gc sampled at n Tref, z^-n  (= (1/T) sum_k Gc(s + j k ws))
            The delay of P joins t0: the pulse's effect starts t1 = t0 + lag_delay after the sampling
            edge (t1 + tau must lie inside the period). The rest, Z(s) 2 pi Kvco / (s (1 + s lag_tau)),
            in partial fractions: K0 p2 (1 + s R1 C1) / (s^2 (s + p2) (1 + s TL))
              = K0 / s^2 + K0 (B - TL) / s + C2' / (s + p2) + C3 / (s + p3),
            K0 = 2 pi Kvco / (C1 + C2), p2 = 1 / T2 = (C1 + C2) / (R1 C1 C2), B = R1 C1^2 / (C1 + C2),
            TL = lag_tau, p3 = 1 / TL, C2' = -K0 B T2 / (T2 - TL), C3 = K0 TL (TL - R1 C1) / (TL - T2)
            (no C3 term where TL = 0). Each term's pulse response sampled at n T (n >= 1), summed:
              1 / s^2:     tau T z / (z - 1)^2 - tau (t1 + tau / 2) / (z - 1)
              1 / s:       tau / (z - 1)
              1 / (s + p): (exp(-p (T - t1 - tau)) - exp(-p (T - t1))) / (p (z - exp(-p T)))
            so that, with TL = 0 and lag_delay = 0,
            Gp(z) = K0 [tau T z / (z - 1)^2 + (tau (B - t0) - tau^2 / 2) / (z - 1)
                        - (B / p2) (exp(p2 tau) - 1) exp(p2 t0) b / (z - b)],  b = exp(-p2 T)
  L(z)      = Kdd(z) Gp(z)                                  the sampled open loop
  H(jw)     = Kdd(z) Gc(jw) / T / (1 + L(z)), z = exp(jw T)  N x reference phase to output phase (its
            baseband part); the -3 dB bandwidth is where |H| falls to 1/sqrt 2.
  phase margin = 180 deg + arg L(exp(jw T)) where |L| = 1, searched below half the reference.

Kvco at each N: the band (dlsb 0) whose tuning curve holds N f_ref with most margin inside [f(VL),
f(VH)], vctrl interpolated on that band's measured points, Kvco the slope of the quadratic through
the three measured points nearest that vctrl (the chord where a band has only two).

Left out: the held node's droop into the high-pass during hold (the sampler's hold capacitor and CH
share charge through RH; the design review measured 0.2 to 0.5 % over the pump window), the pump's
saturation (large errors only), the helper loop (silent inside its dead zone).

Usage: python3 model/loop.py DIR   prints bw_min_mhz bw_max_mhz pm_min_deg and notes for each N;
       exits non-zero when an input is missing or garbled or a figure can't be found (an N that
       no band holds included).
       python3 model/loop.py DIR --gain-for BW_MHZ   the factor on both pumps' gain (through tau)
       that puts each N's bandwidth at BW_MHZ, with the margin there (the pw field's design).
"""
import cmath
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError  # noqa: E402  (the benches' step measure, for step_figures)
from measure.step import step_response  # noqa: E402
from sim import params as params_file  # noqa: E402  (the one reader of params.txt)

N_VALUES = (10, 12, 14, 16)
# Share of the reference period in which the sampler holds, from the sampling edge (smp falling) to
# the next track edge (smp rising): the pulser tracks while ref is high, and the reference's duty is
# 50 % (the specification's 50 MHz CMOS reference, as the benches drive it).
HOLD = 0.5
# The keys of params.txt that these equations read (a missing one fails).
KEYS = ("f_ref", "vl", "vh", "det_slope_500", "det_slope_800", "det_delay", "gm1", "gm2", "tau",
        "t_pul", "rh", "ch", "r1", "c1", "c2", "tau_pw0", "tau_pw1", "tau_pw2", "tau_pw3",
        "lag_delay", "lag_tau", "c_vctrl")
# The keys that may be zero (a figure that may be absent), never negative: the rest must be positive.
ZERO_KEYS = ("det_delay", "lag_delay", "lag_tau", "c_vctrl")
STRING_KEYS = ("corner",)
TUNING_HEADER = ["code", "dlsb", "vctrl_v", "f_hz"]
CODES = range(32)
END_TOLERANCE = 0.01       # V: a tuning point this close to VL or VH is taken as that end


class LoopError(Exception):
    """An input that is missing or garbled, or a loop whose figure can't be found."""


# ---- inputs ----------------------------------------------------------------------------------------

def read_params(path, keys=KEYS):
    """params.txt as {name: value}, by sim/params.py (the one reader: a line each, `name value`, '#'
    starts a comment; floats except the corner's name; fails on a line that does not parse, a
    repeated name, a value that is not a finite number, or a missing key among keys), then the
    equations' own rules: every key positive (those of ZERO_KEYS not negative), vh above vl."""
    try:
        out = params_file.read_params(path, keys)
    except params_file.ParamsError as error:
        raise LoopError(str(error)) from None
    missing = [k for k in keys if k not in out]
    if missing:
        raise LoopError(f"{path}: missing {', '.join(missing)}")
    for k in keys:
        if k not in STRING_KEYS and k not in ZERO_KEYS and not out[k] > 0:
            raise LoopError(f"{path}: {k} = {out[k]} must be positive")
    for k in ZERO_KEYS:
        if out.get(k, 0) < 0:
            raise LoopError(f"{path}: {k} = {out[k]} is negative")
    if "vl" in out and "vh" in out and not out["vh"] > out["vl"]:
        raise LoopError(f"{path}: vh {out['vh']} is not above vl {out['vl']}")
    return out


def read_tuning(path, vl, vh):
    """tuning.csv as {(code, dlsb): [(vctrl_v, f_hz), ...] sorted by vctrl}. Fails on a wrong
    header, a row that does not parse, a code outside 0..31, a dlsb other than 0 or 1, a repeated
    point, a frequency that does not rise with vctrl, or a band without the points the interface
    asks for: dlsb 0 at VL, at VH and at least one point between; dlsb 1 at VL and VH."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise LoopError(f"can't read {path}: {error}") from None
    if not rows or [w.strip() for w in rows[0]] != TUNING_HEADER:
        raise LoopError(f"{path}: the header is not {','.join(TUNING_HEADER)}")
    table = {}
    for number, row in enumerate(rows[1:], 2):
        if not row or all(not w.strip() for w in row):
            continue
        if len(row) != 4:
            raise LoopError(f"{path} line {number}: {len(row)} fields, not 4")
        try:
            code, dlsb = int(row[0]), int(row[1])
            v, f = float(row[2]), float(row[3])
        except ValueError:
            raise LoopError(f"{path} line {number}: {row!r} does not parse") from None
        if code not in CODES or dlsb not in (0, 1):
            raise LoopError(f"{path} line {number}: code {code}, dlsb {dlsb} out of range")
        if not (math.isfinite(v) and math.isfinite(f) and f > 0):
            raise LoopError(f"{path} line {number}: {row!r} is not a finite positive frequency")
        table.setdefault((code, dlsb), []).append((v, f))
    for key, points in table.items():
        points.sort()
        vs = [p[0] for p in points]
        if len(set(vs)) != len(vs):
            raise LoopError(f"{path}: band {key} has two points at one vctrl")
        if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
            raise LoopError(f"{path}: band {key}: the frequency does not rise with vctrl")
    for code in CODES:
        for dlsb in (0, 1):
            points = table.get((code, dlsb), [])
            has_vl = any(abs(v - vl) <= END_TOLERANCE for v, _ in points)
            has_vh = any(abs(v - vh) <= END_TOLERANCE for v, _ in points)
            if not (has_vl and has_vh):
                raise LoopError(f"{path}: code {code} dlsb {dlsb} lacks its point at VL or at VH")
            if dlsb == 0 and not any(vl + END_TOLERANCE < v < vh - END_TOLERANCE for v, _ in points):
                raise LoopError(f"{path}: code {code} dlsb 0 has no point between VL and VH")
    return table


def read_dir(folder):
    """params and tuning of a folder of the block benches' files."""
    params = read_params(os.path.join(folder, "params.txt"))
    tuning = read_tuning(os.path.join(folder, "tuning.csv"), params["vl"], params["vh"])
    return params, tuning


# ---- the lock point of each N ----------------------------------------------------------------------

def end_frequency(points, level):
    """A band's frequency at the window end `level` (the measured point within END_TOLERANCE)."""
    near = min(points, key=lambda p: abs(p[0] - level))
    if abs(near[0] - level) > END_TOLERANCE:
        raise LoopError(f"no point at vctrl {level} V")
    return near[1]


def slope_at(points, v):
    """df/dvctrl at v: the slope of the quadratic through the three measured points nearest v (the
    chord of the two where there are only two)."""
    near = sorted(sorted(points, key=lambda p: abs(p[0] - v))[:3])
    if len(near) == 2:
        (v0, f0), (v1, f1) = near
        return (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1), (v2, f2) = near
    return (f0 * (2 * v - v1 - v2) / ((v0 - v1) * (v0 - v2))
            + f1 * (2 * v - v0 - v2) / ((v1 - v0) * (v1 - v2))
            + f2 * (2 * v - v0 - v1) / ((v2 - v0) * (v2 - v1)))


def lock_point(tuning, target, vl, vh):
    """(code, vctrl, kvco_hz_per_v, margin_hz) of the dlsb-0 band that holds target with most
    margin inside [f(VL), f(VH)]. Fails when no band holds it."""
    best = None
    for code in CODES:
        points = tuning[(code, 0)]
        lo, hi = end_frequency(points, vl), end_frequency(points, vh)
        margin = min(target - lo, hi - target)
        if best is None or margin > best[1]:
            best = (code, margin)
    code, margin = best
    if margin <= 0:
        raise LoopError(f"no band's window holds {target / 1e6:.4g} MHz")
    points = [p for p in tuning[(code, 0)] if vl - END_TOLERANCE <= p[0] <= vh + END_TOLERANCE]
    vs = [p[0] for p in points]
    fs = [p[1] for p in points]
    v = float(np.interp(target, fs, vs))
    return code, v, slope_at(points, v), margin


# ---- the equations ---------------------------------------------------------------------------------

def det_slope(p, f):
    """The sampled slope at ring frequency f, V/s: linear in f between the 500 and 800 MHz figures."""
    return p["det_slope_500"] + (p["det_slope_800"] - p["det_slope_500"]) * (f - 500e6) / 300e6


def kd(p, f):
    """Detector gain, V per rad of ring phase: det_slope / (2 pi f)."""
    return det_slope(p, f) / (2 * math.pi * f)


def hp_ct(p, s):
    """The high-pass, continuous time: s RH CH / (1 + s RH CH)."""
    return s * p["rh"] * p["ch"] / (1 + s * p["rh"] * p["ch"])


def kpd_ct(p, s, k_d):
    """Equation 38: Kd (gm1 + gm2 HP(s)) tau / Tref, A/rad."""
    return k_d * (p["gm1"] + p["gm2"] * hp_ct(p, s)) * p["tau"] * p["f_ref"]


def c2_all(p):
    """The capacitance across vctrl beside the R1-C1 branch: the filter's C2 and the blocks' pins and
    wire on vctrl (c_vctrl)."""
    return p["c2"] + p["c_vctrl"]


def z_lf(p, s):
    """The impedance on vctrl: C1 + R1 in series, C2 and c_vctrl across."""
    r1, c1, c2 = p["r1"], p["c1"], c2_all(p)
    ct = c1 + c2
    return (1 + s * r1 * c1) / (s * ct * (1 + s * r1 * c1 * c2 / ct))


def lag(p, s):
    """The ring's frequency against its vctrl: exp(-s lag_delay) / (1 + s lag_tau)."""
    return np.exp(-s * p["lag_delay"]) / (1 + s * p["lag_tau"])


def a_ct(p, s, k_d, kvco):
    """Equation 27, continuous time, with the ring's lag: Kpd(s) Z(s) P(s) 2 pi Kvco / s."""
    return kpd_ct(p, s, k_d) * f_lf(p, s, kvco)


def zero_pole(p):
    """Equations 39 and 40: the high-pass path's added zero and pole, Hz."""
    fp = 1 / (2 * math.pi * p["rh"] * p["ch"])
    return fp * p["gm1"] / (p["gm1"] + p["gm2"]), fp


def t0(p):
    """Sampled phase to the start of the pump pulse: the detector path's delay and the pulser's."""
    return p["det_delay"] + p["t_pul"]


def hp_d(p, z, hold=HOLD):
    """The high-pass as the second pump sees it, sampled: w (z - qt) / (z - a) (see the head)."""
    th, tau, tref = p["rh"] * p["ch"], p["tau"], 1 / p["f_ref"]
    w = math.exp(-p["t_pul"] / th) * th / tau * (1 - math.exp(-tau / th))
    qh, qt = math.exp(-hold * tref / th), math.exp(-(1 - hold) * tref / th)
    return w * (z - qt) / (z - qh * qt)


def kdd(p, z, k_d, hold=HOLD):
    """Pulse current per rad of sampled phase error: Kd (gm1 + gm2 HPd(z))."""
    return k_d * (p["gm1"] + p["gm2"] * hp_d(p, z, hold))


def f_lf(p, s, kvco):
    """Output phase per ampere into the filter: Z(s) P(s) 2 pi Kvco / s."""
    return z_lf(p, s) * lag(p, s) * 2 * math.pi * kvco / s


def gc(p, s, kvco):
    """Output phase for a current pulse of 1 A, width tau, t0 after the sampling edge."""
    return np.exp(-s * t0(p)) * (1 - np.exp(-s * p["tau"])) / s * f_lf(p, s, kvco)


def gp_d(p, z, kvco):
    """The pulse response Gc sampled at the sampling edges, as a z-transform (closed form, head: the
    ring's lag delay joins t0, its pole a partial fraction of its own)."""
    r1, c1, c2, tau, tref = p["r1"], p["c1"], c2_all(p), p["tau"], 1 / p["f_ref"]
    ct = c1 + c2
    k0 = 2 * math.pi * kvco / ct
    t2 = r1 * c1 * c2 / ct
    big_b = r1 * c1 * c1 / ct
    tl = p["lag_tau"]
    start = t0(p) + p["lag_delay"]
    if start <= 0 or start + tau >= tref:
        raise LoopError(f"the pump pulse and the ring's lag ({start:.3g} s + {tau:.3g} s) do not fit in a "
                        f"reference period")
    if tl < 0 or abs(tl - t2) <= 1e-9 * t2:
        raise LoopError(f"the ring's lag pole ({tl:.3g} s) is negative or the filter's own ({t2:.3g} s)")
    terms = [(1 / t2, -k0 * big_b * t2 / (t2 - tl))]
    if tl > 0:
        terms.append((1 / tl, k0 * tl * (tl - r1 * c1) / (tl - t2)))
    out = (k0 * (tau * tref * z / (z - 1) ** 2 - tau * (start + tau / 2) / (z - 1))
           + k0 * (big_b - tl) * tau / (z - 1))
    for pole, residue in terms:
        out = out + residue * (math.exp(-pole * (tref - start - tau)) - math.exp(-pole * (tref - start))) / (
            pole * (z - math.exp(-pole * tref)))
    return out


def l_d(p, z, k_d, kvco, hold=HOLD):
    """The sampled open loop: Kdd(z) Gp(z)."""
    return kdd(p, z, k_d, hold) * gp_d(p, z, kvco)


def transfers(p, f, k_d, kvco, hold=HOLD):
    """At offsets f (Hz, below half the reference): the open loop L, and the baseband transfers to
    the output phase of N x the reference phase (h_ref), of the ring's own phase (h_vco = 1 - h_ref)
    and of a current into the filter (h_i, A to rad: F / (1 + L)), each as complex arrays."""
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    z = np.exp(s / p["f_ref"])
    loop = l_d(p, z, k_d, kvco, hold)
    forward = kdd(p, z, k_d, hold) * gc(p, s, kvco) * p["f_ref"]
    h_ref = forward / (1 + loop)
    return {"L": loop, "h_ref": h_ref, "h_vco": 1 - h_ref, "h_i": f_lf(p, s, kvco) / (1 + loop),
            "kdd": kdd(p, z, k_d, hold), "gc": gc(p, s, kvco)}


def margin_and_bandwidth(p, k_d, kvco, hold=HOLD, sampled=True):
    """{crossover_hz, pm_deg, bw_hz, peaking_db} of one loop. sampled=False gives the continuous-time
    figures of equations 27 and 28 (for comparison). Fails when the loop has no crossover or its
    closed loop does not fall 3 dB below half the reference."""
    f = np.logspace(3, math.log10(0.4999 * p["f_ref"]), 6000)
    s = 2j * np.pi * f
    if sampled:
        t = transfers(p, f, k_d, kvco, hold)
        loop, h = t["L"], t["h_ref"]
    else:
        loop = a_ct(p, s, k_d, kvco) * np.exp(-s * t0(p))
        h = loop / (1 + loop)
    mag = np.abs(loop)
    cross = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if mag[0] < 1 or cross.size == 0:
        raise LoopError("the open loop has no unity-gain crossover below half the reference")
    k = cross[0]
    fc = _interp_log(f, mag, k, 1.0)
    phase = np.unwrap(np.angle(loop))
    # the type-II loop starts at -180 degrees; count the phase from there
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    ph = np.interp(math.log(fc), np.log(f[k:k + 2]), phase[k:k + 2])
    pm = 180 + math.degrees(ph)
    hm = np.abs(h)
    below = np.nonzero(hm < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the closed loop does not fall 3 dB below half the reference")
    j = below[0] - 1
    bw = _interp_log(f, hm, j, 1 / math.sqrt(2))
    return {"crossover_hz": fc, "pm_deg": pm, "bw_hz": bw, "peaking_db": 20 * math.log10(hm.max())}


def _interp_log(f, y, k, level):
    """The frequency between f[k] and f[k+1] at which y passes level (log f, log y interpolation)."""
    a, b = math.log(y[k]), math.log(y[k + 1])
    x = (math.log(level) - a) / (b - a)
    return math.exp(math.log(f[k]) + x * (math.log(f[k + 1]) - math.log(f[k])))


def at_n(p, n):
    """The parameters at N: the pump window tau is the pulser's at the pulse-width code that the logic
    drives at N (pw = nsel: 0, 1, 2, 3 for N = 10, 12, 14, 16), which scales the pumps' gain with N."""
    return dict(p, tau=p[f"tau_pw{(n - 10) // 2}"])


def analyse_one(p, tuning, n, hold=HOLD):
    """N's lock point, Kd, Kvco and the sampled loop's figures (and the continuous ones), with the
    pump window of N's pulse-width code."""
    p = at_n(p, n)
    target = n * p["f_ref"]
    code, vctrl, kvco, margin = lock_point(tuning, target, p["vl"], p["vh"])
    if not kvco > 0:
        raise LoopError(f"N = {n}: the tuning slope at the lock point is {kvco:.3g} Hz/V")
    k_d = kd(p, target)
    got = margin_and_bandwidth(p, k_d, kvco, hold)
    ct = margin_and_bandwidth(p, k_d, kvco, hold, sampled=False)
    return dict(got, f_hz=target, band=code, vctrl=vctrl, kvco=kvco, window_margin_hz=margin,
                kd=k_d, pm_ct_deg=ct["pm_deg"], bw_ct_hz=ct["bw_hz"])


def analyse(p, tuning, n_values=N_VALUES, hold=HOLD):
    """({N: figures} for each N that could be analysed, {N: reason} for each that could not)."""
    out, failed = {}, {}
    for n in n_values:
        try:
            out[n] = analyse_one(p, tuning, n, hold)
        except LoopError as error:
            failed[n] = str(error)
    return out, failed


def sampled_step(l_of_z, periods, points=8192):
    """The closed loop's response to a unit reference phase step, once a reference period: r[k] at
    the k-th sampling edge after the step (k = 0: the first edge that the step moved, where the loop
    has not answered yet), k < periods. It is the step response of L / (1 + L), its impulse response
    found by the inverse transform of its values on the unit circle (points of them, half a bin off
    z = 1, where a type-II L has its double pole; the half bin is undone on the result)."""
    if not (isinstance(periods, int) and 0 < periods < points // 4):
        raise LoopError(f"a sampled step needs 0 < periods < {points // 4}, not {periods!r}")
    w = 2 * math.pi * (np.arange(points) + 0.5) / points
    loop_gain = np.array([l_of_z(complex(math.cos(x), math.sin(x))) for x in w])
    if not np.all(np.isfinite(loop_gain)):
        raise LoopError("the sampled loop gain is not finite on the unit circle")
    closed = loop_gain / (1 + loop_gain)
    k = np.arange(points)
    impulse = (np.fft.ifft(closed) * np.exp(1j * math.pi * k / points)).real
    return np.cumsum(impulse)[:periods]


STEP = 60e-12              # the reference phase step of the agreement rows (the loop bench's), s


def step_figures(p, tuning, n, records=(25, 75), hold=HOLD, step=STEP):
    """The sampled loop's reference phase step at N, measured as the benches measure it
    (measure.step.step_response, the level before the step and the final value from the record
    itself) over records of each length in records (reference periods after the step):
    {periods: (settle_s, overshoot_pct)}, or {periods: reason} where the record does not settle."""
    p = at_n(p, n)
    target = n * p["f_ref"]
    _, _, kvco, _ = lock_point(tuning, target, p["vl"], p["vh"])
    k_d = kd(p, target)
    tref = 1 / p["f_ref"]
    response = sampled_step(lambda z: l_d(p, z, k_d, kvco, hold), max(records))
    pre = 10
    out = {}
    for periods in records:
        times = np.arange(-pre, periods) * tref
        errors = np.concatenate([np.zeros(pre), step * (response[:periods] - 1)])
        try:
            got = step_response(times, errors, -tref / 4, step)
            out[periods] = (got["settle_s"], got["overshoot_pct"])
        except MeasureError as error:
            out[periods] = str(error)
    return out


def figures(per_n):
    """The specification's figures over N."""
    return {"bw_min_mhz": min(r["bw_hz"] for r in per_n.values()) / 1e6,
            "bw_max_mhz": max(r["bw_hz"] for r in per_n.values()) / 1e6,
            "pm_min_deg": min(r["pm_deg"] for r in per_n.values())}


def scaled(p, gain):
    """params with both pumps' gain scaled by `gain` through the pump window tau (the pulser's knob)."""
    return dict(p, tau=p["tau"] * gain)


def gain_for_bandwidth(p, tuning, n, bw_target, hold=HOLD):
    """The factor on tau (both pumps' gain) that puts N's closed-loop bandwidth at bw_target, Hz,
    found by bisection on log gain; and the loop's figures there."""
    p = at_n(p, n)
    target = n * p["f_ref"]
    _, _, kvco, _ = lock_point(tuning, target, p["vl"], p["vh"])
    k_d = kd(p, target)
    lo, hi = math.log(0.05), math.log(20)
    for _ in range(60):
        mid = (lo + hi) / 2
        try:
            bw = margin_and_bandwidth(scaled(p, math.exp(mid)), k_d, kvco, hold)["bw_hz"]
        except LoopError:
            bw = math.inf
        if bw > bw_target:
            hi = mid
        else:
            lo = mid
    gain = math.exp((lo + hi) / 2)
    return gain, margin_and_bandwidth(scaled(p, gain), k_d, kvco, hold)


def main_gain(folder, bw_mhz):
    """For each N that a band holds: the factor on both pumps' gain (through tau) that puts the
    closed-loop bandwidth at bw_mhz, and the margin there."""
    try:
        p, tuning = read_dir(folder)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"* pump gain for a {bw_mhz:g} MHz bandwidth, corner {p.get('corner', '?')}, from {folder}")
    status = 0
    for n in N_VALUES:
        try:
            gain, r = gain_for_bandwidth(p, tuning, n, bw_mhz * 1e6)
        except LoopError as error:
            print(f"* N = {n}: not analysed: {error}")
            status = 1
            continue
        print(f"gain_n{n} = {gain:.4g}   # tau {at_n(p, n)['tau'] * gain * 1e9:.3f} ns: margin {r['pm_deg']:.1f} deg, "
              f"crossover {r['crossover_hz'] / 1e6:.3f} MHz, peaking {r['peaking_db']:.2f} dB")
    return status


def main(argv):
    if len(argv) == 3 and argv[1] == "--gain-for":
        return main_gain(argv[0], float(argv[2]))
    if len(argv) != 1:
        print("usage: python3 model/loop.py DIR [--gain-for BW_MHZ] (DIR holds params.txt and tuning.csv)",
              file=sys.stderr)
        return 2
    try:
        p, tuning = read_dir(argv[0])
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    per_n, failed = analyse(p, tuning)
    fz, fp = zero_pole(p)
    print(f"* loop equations (sampled-data), corner {p.get('corner', '?')}, from {argv[0]}")
    print(f"* high-pass path (equations 39, 40): f_ZF = {fz / 1e6:.3g} MHz, f_PF = {fp / 1e6:.3g} MHz; "
          f"sampled with hold share {HOLD}: the second path's gain {abs(hp_d(p, 1.0)):.3f} at DC, "
          f"{abs(hp_d(p, -1.0)):.3f} at half the reference")
    print(f"* the ring's frequency follows vctrl {p['lag_delay'] * 1e9:.3f} ns late through a {p['lag_tau'] * 1e9:.3f} ns"
          f" pole; C2 {p['c2'] * 1e12:.3f} pF and {p['c_vctrl'] * 1e12:.3f} pF of the blocks' pins and wire on vctrl")
    for n, r in per_n.items():
        print(f"* N = {n}: {r['f_hz'] / 1e6:.0f} MHz band {r['band']} vctrl {r['vctrl']:.3f} V "
              f"Kvco {r['kvco'] / 1e6:.1f} MHz/V Kd {r['kd']:.3f} V/rad: bandwidth {r['bw_hz'] / 1e6:.3f} MHz, "
              f"crossover {r['crossover_hz'] / 1e6:.3f} MHz, margin {r['pm_deg']:.1f} deg, "
              f"peaking {r['peaking_db']:.2f} dB (continuous time: {r['bw_ct_hz'] / 1e6:.3f} MHz, "
              f"{r['pm_ct_deg']:.1f} deg)")
    for n, reason in failed.items():
        print(f"* N = {n}: not analysed: {reason}")
    if 16 in per_n:
        # the agreement rows' step, on these equations, over the transistor bench's record after the
        # step (25 periods) and a record three times as long: a slow tail moves the final value
        for periods, got in step_figures(p, tuning, 16).items():
            said = (f"settle {got[0] * 1e9:.0f} ns, overshoot {got[1]:.2f} %" if isinstance(got, tuple)
                    else f"not measured: {got}")
            print(f"* N = 16: the sampled loop's {STEP * 1e12:.0f} ps reference phase step over {periods} periods"
                  f" after it: {said}")
    if failed:
        print(f"loop: the figures need every N of {N_VALUES}; N = {', '.join(map(str, failed))} failed",
              file=sys.stderr)
        return 1
    for name, value in figures(per_n).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
