#!/usr/bin/env python3
"""Block benches: the measurements of every analog block that the model and the loop equations take.

Each block is simulated on its transistor netlist at one corner, loaded by its next stage, with its
clocks and controls from kit-transistor drivers (benches/lib/drivers.spice) and the reference from a
1.8 V source with 100 ps edges through 50 ohm. Decks that do not depend on one another run side by
side, one thread each, at most three at once (sim/runner.py).

Writes $SIGNOFF_DIR/params.txt (a line a figure: `name value`, SI units) and $SIGNOFF_DIR/tuning.csv
(code,dlsb,vctrl_v,f_hz). The keys and their meaning are the model parameter file's; the decks:

  bias_vref  bias_en steps up (bias into the three pumps' diodes, vref loaded by vtsw, the high-pass
             and the pumps' inputs): vl, vh (final), t_bias (latest of the three output currents to
             within 5 % of its final value), t_vref (later of vl and vh to within 1 %).
  tuning     the ring's frequency at every band code (the vco bench's table(): an operating point a
             row, f(vsn) from eight transients, checked against four more): dlsb 0 at VL, at
             the middle of the window and at VH, dlsb 1 at VL and VH. The band for 800 MHz (most margin inside
             its window, as the loop bench presets it) and its vctrl there, kvco_800.
  ring_800   the ring at the band and vctrl for 800 MHz (loaded by isobuf, sampler, high-pass, ringbuf,
             div2, clkgate; div2 into divn into pfd_dz), running from the operating point: its
             frequency, and div_rstb released four times at phases a quarter ring period apart:
             div_latency (mean), div_latency_min, div_latency_max.
  det_800, det_500  the detector: ring -> isobuf -> sampler (smp from refbuf, the DTC and the pulser) ->
             pump 1 and the high-pass -> pump 2, pumps into their own loop filter. The reference
             period is set an eighth of a ring period off a whole number of ring periods (the ring's
             frequency from ring_800 at 800 MHz; at 500 MHz, or the lowest the ring reaches, from
             the tuning table: ring_frequency), so that 9 judged sampling edges sweep 1.1 ring
             periods. Each held vsp - vsn (read mid pump window) against the sampling edge's distance
             from the ring's nearest rising differential zero crossing is fitted: det_amp,
             det_slope, det_delay, det_offset (see fit_detector). det_800 also gives the ring's
             settled swing (ring_swing_v), which ring_start takes.
  ring_start the 800 MHz ring with ring_en stepping up: t_ring (ring_en to the first half cycle of 90 %
             of the settled swing that det_800 gives).
  pulser     refbuf, the DTC and the pulser with its loads, the pulse-width code pw1 pw0 stepped 0 to 3:
             tau_pw0 .. tau_pw3, the pump window at each code (the logic drives pw = nsel). The
             detector and pump decks run the pulser at code 3 (N = 16), their tau.
  pumps      refbuf, DTC, pulser, sampler fed a staircase of differential levels through 1.66 kohm (the
             isolation buffer's output resistance), pump 1 and, through the high-pass, pump 2, the
             helper's pfd_dz (fb from a driver at swept offsets) and fll_cp, every output into the loop
             filter held at the 800 MHz vctrl through its own 0 V ammeter: tau, t_pul, gm1, gm2,
             i_sat (charge around each pump window / (tau v); gm from the small levels), dz_up,
             dz_dn, i_fll_up, i_fll_dn (the helper's up and down pulses apart) and dz, i_fll (their means);
             fb's edges placed for the DTC's delay from a short deck ahead of it (dtc_lead);
             then a short deck with the offsets just past each fitted dead zone: fll_gap_up,
             fll_gap_dn, the narrowest pulse (in the fit's measure) that the detector's outputs give.
  passives   the high-pass's step response loaded by pump 2 (time constant and passband gain), and
             small-signal admittances of the high-pass (one side) and the loop filter: rh, ch, r1, c1, c2.
  vtsw       vctrl on the loop filter held at VH, then switched to VL: t_vtsw; and two operating-point
             decks, vt_lo and then vt_hi held high with a source of 0 and 10 uA into vctrl: r_vtsw_lo,
             r_vtsw_hi (the source resistance that vctrl is held through).
  standby    every enable low but bias_en, vctrl held at the 800 MHz vctrl (and 10 mV either side):
             operating points and the admittance at vctrl: leak_stby, the blocks' current into vctrl
             over the capacitance on it (an operating point in place of a 20 us transient).
  lag        the ring at the 800 MHz band and vctrl with its loads (as ring_800), vctrl from a bench
             source through 50 ohm; two runs of one 40 ns deck, held and with vctrl stepped by 20 mV:
             the stepped ring's phase advance over the held one fitted as a frequency step through a
             delay and a pole: lag_delay, lag_tau (the ring's frequency follows vctrl through
             exp(-s lag_delay) / (1 + s lag_tau): the V-to-I's mirror node, then the vsn and vsp lines
             with their filter caps), lag (their sum, the equivalent lag), lag_kvco (the step's gain).
  vctrl_load every block on vctrl as cells/core.spice wires it (the ring with its loads, both pumps with
             their window closed, the helper's pump silent, vtsw open) at the 800 MHz lock point, each
             pin on a source of its own: an operating point and the pins' admittances (.ac): c_vctrl,
             their capacitance at 10 MHz and core.spice's wire estimate on vctrl (cw_vctrl, read from
             the file), the capacitance on vctrl in parallel with the filter's C2, which the passives
             deck measures on the bare lpf cell; c_vctrl_NAME each pin's, c_vctrl_wire the wire's.
Each deck's length, and why, is said at its function or at its constants.

The reference path. Every deck whose reference reaches the pulser or the helper's PFD (det_800,
det_500, pulser, pumps and the helper's edge deck) has the DTC between refbuf and them, at the
logic's integer-mode code CODE_INT, as cells/core.spice wires it (reference_path): the figures are
those of the blocks behind the DTC, as the core's. The ring decks' divn has its swallow input swal
tied low (no swallow: integer mode).

Conventions (the model's): det_slope > 0 means the held vsp - vsn rises when the sampling edge comes
later than the ring's rising crossing; x = t_sample - t_crossing; the held voltage crosses det_offset
at x = det_delay. gm1, gm2 > 0 mean I_out = -gm (v) into vctrl (vsn above vsp raises vctrl).
gm2 is pump 2's transconductance referred to vsp - vsn through the high-pass's passband gain
(hpf_gain, the divide of CH against pump 2's input capacitance), and ch is the effective capacitance
of the high-pass's pole (time constant / rh), so that I_2 = -gm2 * s rh ch / (1 + s rh ch) * (vsp - vsn).

Run by signoff as a command (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD,
$SIGNOFF_CORNER, $SIGNOFF_TEMP); exits non-zero when a simulation or a measure fails.
"""
import csv
import math
import os
import re
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_wrdata, crossings, mean_frequency, settle_time  # noqa: E402,F401
import vco  # noqa: E402
from sim import runner  # noqa: E402  (decks side by side, at most three at once)
from sim import params as params_file  # noqa: E402  (the parameter file's keys and its one reader)
from sim import ringnet  # noqa: E402  (the ring's netlist for this run: its pairs as one at a corner)
from sim import dtc  # noqa: E402  (the DTC's code sweep, shared with the dtc bench)
from sim import ph_cmp  # noqa: E402  (the comparator's block deck)

_PRINT = threading.Lock()
F_REF = 50e6
T_REF = 1 / F_REF
CODES = range(32)

# The keys of the model parameter file, in the order written. Every one is required.
KEYS = list(params_file.KEYS)
STRINGS = set(params_file.STRINGS)
# What each key is, for the comment after it in params.txt.
UNITS = {"vdd": "V", "temp": "C", "f_ref": "Hz", "vl": "V", "vh": "V", "det_slope_500": "V/s",
         "det_slope_800": "V/s", "det_amp_500": "V", "det_amp_800": "V", "det_delay": "s",
         "det_offset": "V", "gm1": "A/V", "gm2": "A/V", "i_sat": "A", "tau": "s", "t_pul": "s",
         "rh": "ohm", "ch": "F", "r1": "ohm", "c1": "F", "c2": "F", "dz": "s", "i_fll": "A",
         "t_vtsw": "s", "t_vref": "s", "t_bias": "s", "t_ring": "s", "div_latency": "ring periods",
         "leak_stby": "V/s", "kvco_800": "Hz/V", "tau_pw0": "s", "tau_pw1": "s", "tau_pw2": "s",
         "tau_pw3": "s", "dz_up": "s", "dz_dn": "s", "i_fll_up": "A", "i_fll_dn": "A",
         "lag_delay": "s", "lag_tau": "s", "c_vctrl": "F", "r_vtsw_lo": "ohm", "r_vtsw_hi": "ohm",
         "fll_gap_up": "s", "fll_gap_dn": "s", "t_stop": "s", "dtc_lsb": "s per code", "dtc_d0": "s",
         "dtc_codes": "codes", "cmp_offset": "V", "cmp_t": "s"}


# ---------------------------------------------------------------------------------------------
# Figures from waveforms (pure functions; tests/test_blocks.py)
# ---------------------------------------------------------------------------------------------

def _finite(*values):
    for v in values:
        if not (isinstance(v, (int, float, np.floating)) and math.isfinite(v)):
            raise MeasureError(f"a figure is not a finite number: {v!r}")


def final_value(t, y, span):
    """Mean of y over the last `span` seconds; fails if the waveform is shorter."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t[-1] - t[0] < span:
        raise MeasureError("the waveform is shorter than its final window")
    keep = t >= t[-1] - span
    return float(y[keep].mean())


def settled_within(t, y, start, frac, span):
    """Time after start until y stays within frac of its final value (the mean of the last span)."""
    final = final_value(t, y, span)
    if final == 0:
        raise MeasureError("the final value is zero: no relative band")
    return settle_time(t, y, final, abs(frac * final), start), final


def edge_after(t, y, level, edge, after):
    """First crossing of level in direction edge after time `after`."""
    times = crossings(t, y, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.3g} after {after:.4g} s")
    return float(times[0])


def sample_at(t, y, times):
    """y interpolated at each of times (all inside the waveform)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(times, t, y)


def pulses(t, y, level):
    """(start, end) of every high pulse of y through level, the whole pulse inside the waveform."""
    rise = crossings(t, y, level, "rise")
    fall = crossings(t, y, level, "fall")
    out = []
    for r in rise:
        later = fall[fall > r]
        if later.size:
            out.append((float(r), float(later[0])))
    return out


def charge(t, i, start, stop):
    """Integral of i over [start, stop] (trapezoids on the simulator's points plus the two ends)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if not stop > start or t[0] > start or t[-1] < stop:
        raise MeasureError(f"the current does not cover {start:.4g} s to {stop:.4g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)))


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, float) + period / 2) % period - period / 2


def fit_detector(x, v, period, harmonics=3):
    """Fit of the held voltage v against the sampling offset x = t_sample - t_rising_crossing.

    v(x) = v0 + sum_k (a_k sin(k w x) + b_k cos(k w x)), w = 2 pi / period, by least squares.
    Returns {amp: (max - min) / 2 of the fit, delay: the rising zero of the fit's AC part nearest
    to the fundamental's rising zero (in [-period/2, period/2)), offset: v0 (the fit's value there),
    slope: dv/dx of the fit at delay}. Fails on fewer than 2 (2 harmonics + 1) + 2 samples, on
    samples that cover less than 0.8 of a period, on no rising zero, or a fit whose rms residual
    exceeds a tenth of the amplitude.
    """
    x, v = np.asarray(x, float), np.asarray(v, float)
    if x.shape != v.shape or not (period > 0):
        raise MeasureError("the detector fit needs matching offsets and voltages and a period")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(v))):
        raise MeasureError("the detector fit was given a value that is not finite")
    n = 2 * harmonics + 1
    if x.size < n + 2:
        raise MeasureError(f"the detector fit needs {n + 2} samples or more, not {x.size}")
    phase = np.sort(wrap(x, period) / period)
    gaps = np.diff(np.concatenate((phase, [phase[0] + 1])))
    if gaps.max() > 0.2:
        raise MeasureError(f"the samples leave {gaps.max():.2f} of a ring period uncovered")
    w = 2 * np.pi / period

    def basis(xx):
        cols = [np.ones_like(xx)]
        for k in range(1, harmonics + 1):
            cols += [np.sin(k * w * xx), np.cos(k * w * xx)]
        return np.stack(cols, axis=1)

    coef, *_ = np.linalg.lstsq(basis(x), v, rcond=None)
    grid = np.linspace(-period / 2, period / 2, 4001)
    fit = basis(grid) @ coef
    amp = float((fit.max() - fit.min()) / 2)
    resid = float(np.sqrt(np.mean((basis(x) @ coef - v) ** 2)))
    if not amp > 0 or resid > 0.1 * amp:
        raise MeasureError(f"the detector fit does not hold: rms residual {resid:.3g} V, amplitude {amp:.3g} V")
    a1, b1 = coef[1], coef[2]
    d1 = float(wrap(math.atan2(-b1, a1) / w, period))       # the fundamental's rising zero
    ac = fit - coef[0]
    idx = np.nonzero((ac[:-1] < 0) & (ac[1:] >= 0))[0]
    if idx.size == 0:
        raise MeasureError("the fitted detector characteristic has no rising zero")
    zeros = grid[idx] - ac[idx] * (grid[idx + 1] - grid[idx]) / (ac[idx + 1] - ac[idx])
    delay = float(zeros[np.argmin(np.abs(wrap(zeros - d1, period)))])
    deriv = np.zeros(1)
    for k in range(1, harmonics + 1):
        deriv = deriv + k * w * (coef[2 * k - 1] * np.cos(k * w * delay) - coef[2 * k] * np.sin(k * w * delay))
    slope = float(deriv[0])
    return {"amp": amp, "delay": delay, "offset": float(coef[0]), "slope": slope, "residual": resid}


def fit_gm(v, i, limit):
    """Transconductance -dI/dv by least squares over the points with |v| <= limit (at least two of
    each sign). Returns (gm, current at v = 0)."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    keep = np.abs(v) <= limit
    if np.sum(v[keep] > 0) < 2 or np.sum(v[keep] < 0) < 2:
        raise MeasureError(f"a transconductance needs two points of each sign within {limit:.3g} V")
    slope, intercept = np.polyfit(v[keep], i[keep], 1)
    return float(-slope), float(intercept)


def saturation_current(v, i):
    """The smaller magnitude of the current at the most positive and the most negative v; the two
    must have opposite signs."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.size < 2 or not (v.max() > 0 > v.min()):
        raise MeasureError("a saturation current needs inputs of both signs")
    hi, lo = i[np.argmax(v)], i[np.argmin(v)]
    if not hi * lo < 0:
        raise MeasureError("the pump's current does not change sign with its input")
    return float(min(abs(hi), abs(lo)))


def dead_zone(dt, width, min_width=0.15e-9):
    """Dead zone from output pulse widths against the input offset |dt|: a line width = a |dt| - b
    through the pulses wider than min_width (two or more), and dz = b / a, where the line reaches
    zero width. The slope must lie between 0.5 and 1.5."""
    dt, width = np.abs(np.asarray(dt, float)), np.asarray(width, float)
    keep = width > min_width
    if np.sum(keep) < 2:
        raise MeasureError("a dead zone needs two output pulses or more")
    a, c = np.polyfit(dt[keep], width[keep], 1)
    if not 0.5 < a < 1.5:
        raise MeasureError(f"the output width grows {a:.2f} times the offset, not about once")
    dz = -c / a
    resid = width[keep] - (a * dt[keep] + c)
    if np.max(np.abs(resid)) > 0.1e-9:
        raise MeasureError("the output widths do not lie on a line of the offset")
    # no pulse may come from an offset well inside the dead zone
    inner = dt < 0.8 * dz
    if np.any(width[inner] > min_width):
        raise MeasureError("an offset inside the fitted dead zone gave an output pulse")
    return float(dz)


def exp_decay(t, y, start, stop):
    """Fit y = A exp(-(t - start) / tau) over [start, stop] (y one sign throughout). Returns (A, tau)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = (t >= start) & (t <= stop)
    if np.sum(keep) < 5:
        raise MeasureError("an exponential fit needs five points or more")
    yy = y[keep]
    if not (np.all(yy > 0) or np.all(yy < 0)):
        raise MeasureError("the decay changes sign inside the fit window")
    sign = 1.0 if yy[0] > 0 else -1.0
    grid = np.linspace(start, stop, 200)
    g = np.interp(grid, t, y) * sign
    slope, intercept = np.polyfit(grid - start, np.log(g), 1)
    if not slope < 0:
        raise MeasureError("the step response does not decay")
    model = np.exp(intercept + slope * (grid - start))
    if np.max(np.abs(model - g)) > 0.03 * g.max():
        raise MeasureError("the step response is not a single exponential")
    return float(sign * math.exp(intercept)), float(-1 / slope)


def rc_parallel(f, y):
    """R and C of a resistor in parallel with a capacitor from its admittance y at frequencies f:
    R = 1 / Re(y) at the lowest frequency, C = Im(y) / (2 pi f) at the highest."""
    f, y = np.asarray(f, float), np.asarray(y, complex)
    if f.size < 2 or np.any(f <= 0):
        raise MeasureError("an admittance fit needs two positive frequencies or more")
    lo, hi = np.argmin(f), np.argmax(f)
    if not (y[lo].real > 0 and y[hi].imag > 0):
        raise MeasureError("the admittance is not that of a resistor and a capacitor")
    return float(1 / y[lo].real), float(y[hi].imag / (2 * np.pi * f[hi]))


def loop_filter(f, y, f_c2, f_mid):
    """R1, C1, C2 of C2 in parallel with (R1 in series with C1) from the admittance y at f.
    C2 = Im(y) / w at f_c2 (well above the zero, where R1 isolates C1); then at f_mid,
    1 / (y - j w C2) = R1 + 1 / (j w C1)."""
    f, y = np.asarray(f, float), np.asarray(y, complex)

    def at(freq):
        k = np.argmin(np.abs(f - freq))
        if abs(f[k] - freq) > 0.05 * freq:
            raise MeasureError(f"the admittance has no point near {freq:.3g} Hz")
        return f[k], y[k]

    fh, yh = at(f_c2)
    c2 = yh.imag / (2 * np.pi * fh)
    fm, ym = at(f_mid)
    z = 1 / (ym - 1j * 2 * np.pi * fm * c2)
    r1 = z.real
    c1 = -1 / (2 * np.pi * fm * z.imag)
    if not (c2 > 0 and r1 > 0 and c1 > 0):
        raise MeasureError("the admittance is not that of the loop filter's network")
    return float(r1), float(c1), float(c2)


def half_cycle_peaks(t, diff, start, least=10):
    """(times, peaks) of |diff| in each half cycle between its zero crossings after start, each peak
    the vertex of a parabola through the largest point and its two neighbours (so that a coarse time
    step does not read the peak low). Needs `least` half cycles or more."""
    t, diff = np.asarray(t, float), np.asarray(diff, float)
    z = np.sort(np.concatenate((crossings(t, diff, 0.0, "rise"), crossings(t, diff, 0.0, "fall"))))
    z = z[z > start]
    if z.size < least + 1:
        raise MeasureError(f"the ring made fewer than {least} half cycles after its enable")
    mag = np.abs(diff)
    peaks, times = [], []
    for a, b in zip(z[:-1], z[1:]):
        idx = np.nonzero((t >= a) & (t <= b))[0]
        if idx.size == 0:
            continue
        k = idx[np.argmax(mag[idx])]
        tp, yp = t[k], mag[k]
        if idx[0] < k < idx[-1]:
            (t0, t1, t2), (y0, y1, y2) = t[k - 1:k + 2], mag[k - 1:k + 2]
            den = (t0 - t1) * (t0 - t2) * (t1 - t2)
            a2 = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / den
            a1 = (t2 ** 2 * (y0 - y1) + t1 ** 2 * (y2 - y0) + t0 ** 2 * (y1 - y2)) / den
            if a2 < 0:
                tv = -a1 / (2 * a2)
                if t0 <= tv <= t2:
                    tp = tv
                    yp = y1 + a2 * (tv - t1) ** 2 + (2 * a2 * t1 + a1) * (tv - t1)
        peaks.append(float(yp))
        times.append(float(tp))
    return np.array(times), np.array(peaks)


def swing_start(t, diff, start, frac=0.9, final=None):
    """Time after start of the first half-cycle peak of |diff| (half_cycle_peaks) that reaches frac
    of the final swing: `final` where given (the settled ring's, from a run of its own; five half
    cycles or more), else the mean of the last five half-cycle peaks (ten half cycles or more: the
    ring starts slowly, some 85 MHz at tt over its first 70 ns of swing)."""
    times, peaks = half_cycle_peaks(t, diff, start, least=10 if final is None else 5)
    if final is None:
        final = peaks[-5:].mean()
    elif not final > 0:
        raise MeasureError(f"the ring's final swing reads {final!r}")
    hit = np.nonzero(peaks >= frac * final)[0]
    if hit.size == 0:
        raise MeasureError(f"the ring's swing never reached {frac:.0%} of {final:.3f} V")
    return float(times[hit[0]] - start), float(final)


def settled_swing(t, diff, start):
    """The settled ring's differential swing: the mean of its half-cycle peaks after start
    (half_cycle_peaks); fails when they spread by more than 3 % (a ring not settled)."""
    _, peaks = half_cycle_peaks(t, diff, start)
    swing = float(peaks.mean())
    if np.ptp(peaks) > 0.03 * swing:
        raise MeasureError(f"the ring's half-cycle peaks spread from {peaks.min():.3f} to {peaks.max():.3f} V")
    return swing


def drift(t, y, start, stop):
    """Slope dy/dt of a straight line fitted over [start, stop]."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = (t >= start) & (t <= stop)
    if np.sum(keep) < 3:
        raise MeasureError("a drift needs three points or more")
    return float(np.polyfit(t[keep] - start, y[keep], 1)[0])


def window_point(rows, code, dlsb, target):
    """vctrl at which band (code, dlsb) runs at target, linear between its measured points, or None."""
    pts = sorted((v, f) for c, d, v, f in rows if c == code and d == dlsb)
    for (v0, f0), (v1, f1) in zip(pts[:-1], pts[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) / (f1 - f0) * (v1 - v0), (f1 - f0) / (v1 - v0)
    return None


def band_for(rows, target):
    """The dlsb-0 band whose measured window holds target with the most margin:
    (code, vctrl there, slope df/dvctrl there). Fails if no window holds it."""
    best = None
    for code in CODES:
        pts = [f for c, d, v, f in rows if c == code and d == 0]
        if not pts:
            raise MeasureError(f"the tuning table has no band {code}")
        margin = min(target - min(pts), max(pts) - target)
        hit = window_point(rows, code, 0, target)
        if hit and margin > 0 and (best is None or margin > best[0]):
            best = (margin, code, hit[0], hit[1])
    if best is None:
        raise MeasureError(f"no band's window holds {target / 1e6:g} MHz")
    return best[1], best[2], best[3]


def check_rows(rows):
    """The tuning table's rule: every code with dlsb 0 at three vctrl or more (VL, VH, between), with
    dlsb 1 at two or more; frequencies and voltages positive and finite."""
    if not rows:
        raise MeasureError("the tuning table is empty")
    for row in rows:
        if len(row) != 4:
            raise MeasureError(f"a tuning row has {len(row)} fields, not 4")
        code, dlsb, v, f = row
        if code not in CODES or dlsb not in (0, 1):
            raise MeasureError(f"a tuning row names code {code}, dlsb {dlsb}")
        _finite(float(v), float(f))
        if not (v > 0 and f > 0):
            raise MeasureError("a tuning row holds a voltage or frequency that is not positive")
    for code in CODES:
        for dlsb, need in ((0, 3), (1, 2)):
            got = {round(float(v), 6) for c, d, v, f in rows if c == code and d == dlsb}
            if len(got) < need:
                raise MeasureError(f"band {code}, dlsb {dlsb}: {len(got)} vctrl points, not {need}")


def write(folder, params, rows, notes=()):
    """params.txt and tuning.csv in folder. Every key of KEYS must be in params (a number, the corner
    a string); keys beyond them are written after them. rows: (code, dlsb, vctrl_v, f_hz)."""
    missing = [k for k in KEYS if k not in params]
    if missing:
        raise MeasureError(f"params lack {', '.join(missing)}")
    for k, v in params.items():
        if k in STRINGS:
            if not isinstance(v, str) or not v or any(c.isspace() for c in v):
                raise MeasureError(f"{k} is not a one-word name: {v!r}")
        else:
            _finite(v)
    check_rows(rows)
    lines = ["# coreclk block parameters: written by benches/blocks.py from transistor-level block benches",
             "# (ngspice; the netlists the sign-off gives: the leaves' schematics, and the drawn blocks' extracted",
             "# layouts where they are drawn) at one corner. `name value`, SI units; # starts a comment."]
    lines += [f"# {n}" for n in notes]
    extra = [k for k in params if k not in KEYS]
    for k in KEYS + extra:
        v = params[k]
        text = v if k in STRINGS else f"{float(v):.6g}"
        unit = UNITS.get(k)
        lines.append(f"{k} {text}" + (f"    # {unit}" if unit else ""))
    with open(os.path.join(folder, "params.txt"), "w") as out:
        out.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["code", "dlsb", "vctrl_v", "f_hz"])
        for code, dlsb, v, f in sorted(rows):
            w.writerow([code, dlsb, f"{v:.5f}", f"{f:.6e}"])


def read_params(path):
    """params.txt back as {name: float or str} (sim/params.py, the one reader); fails on a garbled
    line or a missing key."""
    try:
        return params_file.read_params(path)
    except params_file.ParamsError as error:
        raise MeasureError(str(error)) from None


def read_rows(path):
    """tuning.csv back as rows (code, dlsb, vctrl_v, f_hz); fails on a wrong header or a garbled row,
    and on a table that breaks the tuning table's rule."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not lines or lines[0] != ["code", "dlsb", "vctrl_v", "f_hz"]:
        raise MeasureError(f"{path}: the header is not code,dlsb,vctrl_v,f_hz")
    rows = []
    for number, row in enumerate(lines[1:], 2):
        try:
            rows.append((int(row[0]), int(row[1]), float(row[2]), float(row[3])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: line {number} is not a tuning row") from None
    check_rows(rows)
    return rows


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run it through signoff)")
    return value


def head(title):
    return [f"* block bench: {title}",
            f'.include "{need("SIGNOFF_HEADER")}"',
            f'.include "{need("SIGNOFF_NETLIST")}"',
            ringnet.ring_include(),     # at a corner the ring's pairs as one (sim/ringnet.py)
            f'.include "{ROOT}/benches/lib/drivers.spice"',
            "Vdd vdd 0 {vdd}",
            "Vhi hi 0 {vdd}",
            "Vlo lo 0 0"]


def tail(step, stop, probes, ic=(), options=""):
    lines = []
    if ic:
        lines.append(".ic " + " ".join(ic))
    # minbreak: breakpoints closer than 0.1 ps merged (ngspice otherwise stalls at some of them)
    lines += [".options method=trap minbreak=1e-13" + (" " + options if options else ""),
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "set num_threads=1", "run",
              "wrdata DATAFILE " + " ".join(probes), ".endc", ".end"]
    return lines


def held(name, level, node=None):
    """A control held high (1) or low (0) through a driver."""
    return f"Xd_{name} {'hi' if level else 'lo'} {node or name} vdd 0 drv"


def stepped(name, t0, rising=True, node=None):
    """A control that steps at t0 (50 ps edge), through a driver."""
    a, b = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [f"Vs_{name} g_{name} 0 PWL(0 {a} {t0:.6g} {a} {t0 + 50e-12:.6g} {b})",
            f"Rs_{name} g_{name} s_{name} 50",
            f"Xd_{name} s_{name} {node or name} vdd 0 drv"]


def band_bits(code, dlsb=0):
    lines = [held(f"b{k}", (code >> k) & 1) for k in range(5)]
    return lines + [held("dl", dlsb)]


def probe_names(probes):
    return [p[2:-1] if p.startswith("v(") else p for p in probes]


def run(name, lines, folder, probes):
    start = time.time()
    waves = vco.simulate(name, "\n".join(lines) + "\n", folder, probe_names(probes))
    with _PRINT:   # decks run side by side: one whole line at a time
        sys.stderr.write(f"blocks: {name} {time.time() - start:.0f} s\n")
        sys.stderr.flush()
    return waves


# The ring's loads and their next stages, with the wire loads that cells/core.spice estimates: as the
# vco bench has them, the isolation buffer's outputs on the sampler and the high-pass.
RING_LOADS = [
    "Xiso rop ron isop ison ring_en vdd 0 isobuf",
    "Xrbuf rop ron ck ckb vdd 0 ringbuf",
    "Xdiv2 ck q2 q2b vdd 0 div2",
    "Xgate ck gate_en gck vdd 0 clkgate",
    "cw_rop rop 0 3f", "cw_ron ron 0 3f", "cw_isop isop 0 2f", "cw_ison ison 0 2f",
    "cw_ck ck 0 6f", "cw_ckb ckb 0 2f", "cw_q2 q2 0 2f",
]
# stopdly between the logic's ring_en (ring_en_l) and the ring's and isobuf's enable (ring_en), with the
# core's wire estimate on its output (cells/core.spice: ring_en_d there)
STOPDLY = ["Xdly ring_en_l ring_en vdd 0 stopdly", "cw_ring_en ring_en 0 6f"]
DETECTOR = [
    "Xsmp isop ison smp smpb vsp vsn vdd 0 sampler",
    "Xhpf vsp vsn vl hpp hpn 0 hpf",
    "cw_vsp vsp 0 4f", "cw_vsn vsn 0 4f", "cw_hpp hpp 0 2f", "cw_hpn hpn 0 2f",
    "cw_vl vl 0 15f", "cw_vh vh 0 15f",
]


# The DTC in the reference path, as cells/core.spice wires it: refbuf -> dtc -> the pulser and pfd_dz.
# The specification's spread-spectrum page keeps the DTC there in integer mode at a fixed code, the
# logic's integer-mode code CODE_INT (its dcode outputs at zero spread), so that every block figure
# that the pulser or the helper's PFD gives is taken behind it, as in the core. Its code pins are tied
# to the rails, as these decks tie the pulser's static pw1 pw0; its enable comes through a driver, as
# the other enables do. In these decks the net `ref` is the DTC's output (the core's ref_d), the
# reference that the pulser and pfd_dz take and from whose edges the figures are measured (tau, t_pul,
# the pump windows, the helper's offsets and dead zones), and ref_u is refbuf's output (the core's
# ref), with the core's wire estimates on each (20 fF on ref, 15 fF on ref_d there).
CODE_INT = 16          # the logic's integer-mode DTC code: a few LSBs above 0, room below for the spread's
                       # dither and calibration (the logic's parameter CODE_INT)
DTC_BITS = 12          # code11..code0, code11 the MSB


def code_nets(code=CODE_INT, high="hi", low="lo"):
    """The nets on the DTC's code11..code0 pins (MSB first) for `code`: `high` on each 1, `low` on each 0.
    A code outside the DTC's bits fails."""
    if not (isinstance(code, int) and 0 <= code < 2 ** DTC_BITS):
        raise MeasureError(f"the DTC's code is 0 to {2 ** DTC_BITS - 1}, not {code!r}")
    return [high if (code >> k) & 1 else low for k in range(DTC_BITS - 1, -1, -1)]


def reference_path():
    """refbuf into the DTC at CODE_INT (enabled through a driver), the DTC's output on `ref`, with the
    core's wire estimates: the lines of every block deck whose reference reaches the pulser or pfd_dz."""
    return [held("dtc", 1, "dtc_en"),
            "Xrefbuf ref_in ref_u vdd 0 refbuf", "cw_ref_u ref_u 0 20f",
            "Xdtc ref_u " + " ".join(code_nets()) + " dtc_en ref vdd 0 dtc", "cw_ref ref 0 15f"]


# The helper's decks place fb's edges against the reference's source edges, and the DTC delays the
# reference at pfd_dz by its own delay (some 3.4 ns at CODE_INT at tt, more at ss_hot): fb's source
# edges come that much later, so that the offsets at the detector's inputs are those that the decks had
# before the DTC stood in the path (their figures take the offsets measured there, fb against ref, the
# DTC's output). The pumps deck places them by the DTC's delay from a short deck of its own ahead of it
# (deck_dtc_lead: refbuf, the DTC and its loads, two reference periods); the helper's edge deck, whose
# offsets must land within some 0.1 ns of the fitted dead zones, by the delay measured in the pumps run.
# Each takes the delay of the edges after the first falling one: the DTC loads its code after its own
# output's falling edge, so its first rising edge takes the code that the operating point left.
LEAD_STOP = 2 * T_REF + 10e-9   # deck_dtc_lead's length: two reference periods from 5 ns and the second
                                # rising edge's delay after them
# The decks' lengths after the reference's last edge (DET_TAIL, PW_TAIL, PUMP_TAIL) grow by DTC_TAIL, the
# DTC's delay at CODE_INT at its slowest corner and some margin: the pulser's windows come that much later.
DTC_TAIL = 5e-9


def dtc_delay(w, vdd, after=0.0):
    """The DTC's mean delay of the rising edge in a block run: each rising edge of ref_u (vdd/2) after
    `after` to the first rising edge of ref after it. Fails on a run without both, or with a ref_u edge
    that ref does not follow within half a reference period."""
    for name in ("ref_u", "ref"):
        if name not in w:
            raise MeasureError(f"the run wrote no waveform {name}")
    t, a = w["ref_u"]
    _, b = w["ref"]
    ins, outs = crossings(t, a, vdd / 2, "rise"), crossings(t, b, vdd / 2, "rise")
    ins = ins[ins > after]
    if ins.size == 0:
        raise MeasureError("the DTC's input never rose in the run")
    gaps = []
    for e in ins:
        later = outs[outs > e]
        if later.size == 0 and e + T_REF / 2 > t[-1]:
            continue
        if later.size == 0 or later[0] - e > T_REF / 2:
            raise MeasureError(f"the DTC's output did not follow its input's rising edge at {e * 1e9:.2f} ns")
        gaps.append(later[0] - e)
    if not gaps:
        raise MeasureError("no rising edge of the DTC's input was followed by its output in the run")
    return float(np.mean(gaps))


def deck_dtc_lead(vdd, t0=5e-9):
    """refbuf and the DTC at CODE_INT with the pumps deck's loads on its output (the pulser, pfd_dz with
    its enable and fb low, the wire estimates): two reference periods, for the DTC's delay of the
    second rising edge (the pumps deck's placement of fb)."""
    lines = head("the DTC's delay of the reference at CODE_INT, for the helper's offsets") + [
        held("ss", 1, "ss_en"),
        f"Vref refsrc 0 PULSE(0 {{vdd}} {t0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
        "Rref refsrc ref_in 50",
        *reference_path(),
        "Xpul ref ss_en hi hi smp smpb pul pulb vdd 0 pulser",
        "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f", "cw_pulb pulb 0 8f",
        "Xpfd ref lo lo up dn vdd 0 pfd_dz",
    ]
    probes = ["v(ref_u)", "v(ref)"]
    return lines + tail(PUMP_STEP, t0 + LEAD_STOP, probes), probes


def measure_dtc_lead(folder, vdd, t0=5e-9):
    """The DTC's delay of the reference's rising edge after its first period (deck_dtc_lead)."""
    lines, probes = deck_dtc_lead(vdd, t0)
    return dtc_delay(run("dtc_lead", lines, folder, probes), vdd, after=t0 + T_REF / 2)


BIAS_STOP = 2e-6       # bias_vref's run: the later of t_bias and t_vref is 0.43 to 1.2 us after the step
                       # at the corners (vref's the slower), so 2 us leaves 0.7 us or more of settled
                       # tail before the last 200 ns that give the final values (4 us before: the
                       # figures at tt moved by less than 0.01 %)


def deck_bias(vdd, t0=100e-9, stop=BIAS_STOP):
    lines = head("bias_en step: bias into the pumps' diodes, vref into vtsw and the high-pass") + [
        *stepped("bias", t0, node="bias_en"),
        held("ss", 1, "ss_en"), held("fll", 1, "fll_en"), held("l", 0, "lo_d"), held("h", 1, "hi_d"),
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Vi1 ib1 ib1p 0", "Vi2 ib2 ib2p 0", "Vi3 ib3 ib3p 0",
        "Xvref bias_en vl vh vdd 0 vref",
        "Xvtsw vl vh lo_d lo_d vctrl vdd 0 vtsw",
        "Xlpf vctrl 0 lpf",
        "* the pumps' inputs: zero differential at VL (pump 1) and behind the high-pass (pump 2)",
        "Xhpf vl vl vl hpp hpn 0 hpf",
        "Xcp1 vl vl lo_d hi_d ss_en ib1p vctrl vdd 0 sscp",
        "Xcp2 hpp hpn lo_d hi_d ss_en ib2p vctrl vdd 0 sscp",
        "Xfcp lo_d lo_d fll_en ib3p vctrl vdd 0 fll_cp",
        "cw_vl vl 0 15f", "cw_vh vh 0 15f", "cw_vctrl vctrl 0 20f",
    ]
    probes = ["v(bias_en)", "i(vi1)", "i(vi2)", "i(vi3)", "v(vl)", "v(vh)"]
    return lines + tail(2e-9, stop, probes, ic=["v(vctrl)=0.9", "v(xlpf.n1)=0.9"]), probes, t0


def measure_bias(folder, vdd):
    lines, probes, t0 = deck_bias(vdd)
    w = run("bias_vref", lines, folder, probes)
    t, en = w["bias_en"]
    t_en = edge_after(t, en, vdd / 2, "rise", 0.0)
    t_bias, currents = 0.0, []
    for name in ("i(vi1)", "i(vi2)", "i(vi3)"):
        ts, i = w[name]
        got, final = settled_within(ts, i, t_en, 0.05, 200e-9)
        if not final > 1e-6:
            raise MeasureError(f"{name}: the bias gives {final:.3g} A, not a current")
        t_bias = max(t_bias, got)
        currents.append(final)
    t_vref, levels = 0.0, {}
    for name in ("vl", "vh"):
        ts, v = w[name]
        got, final = settled_within(ts, v, t_en, 0.01, 200e-9)
        t_vref = max(t_vref, got)
        levels[name] = final
    if not 0 < levels["vl"] < levels["vh"] < vdd:
        raise MeasureError(f"vref gives VL {levels['vl']:.3f} V, VH {levels['vh']:.3f} V")
    return {"vl": levels["vl"], "vh": levels["vh"], "t_bias": t_bias, "t_vref": t_vref,
            "i_bias1": currents[0], "i_bias2": currents[1], "i_bias3": currents[2]}


# --- tuning -----------------------------------------------------------------------------------

def tuning(folder, vdd):
    """(rows, notes) of the vco bench's tuning table at this corner (vco.table: one operating point a
    row, f(vsn) fitted to transients, checked against full transients at the range ends and the 800
    MHz band, which fails on a miss over vco.CHECK_TOL_PCT): rows (code, dlsb, vctrl, f), every code
    with dlsb 0 at VL, the window's middle and VH, and with dlsb 1 at VL and VH; notes: the table's
    fit and check."""
    got = vco.table(folder, vdd)
    notes = [f"tuning table (vco.table): {line}" for line in got["notes"]]
    return [tuple(r) for r in got["rows"]], notes


def dummy_rows(rows):
    """The dummy-LSB rows (code, 1, vctrl, f) of a table's rows (tuning): every code with dlsb 1 at
    VL and VH."""
    out = [tuple(r) for r in rows if r[1] == 1]
    if len(out) != 2 * len(CODES):
        raise MeasureError(f"the tuning table has {len(out)} dummy-LSB rows, not {2 * len(CODES)}")
    return out


# --- ring: start, period, divider latency -------------------------------------------------------

def ring_circuit(title, code, gate):
    """The ring decks' circuit: the ring at band code on the loop filter, vref, its loads and next
    stages (RING_LOADS, DETECTOR, divn into pfd_dz), the controls held as the search leaves them;
    gate: the lines that drive gate_en. The caller drives ring_en (or ring_en_l through STOPDLY) and
    rstb."""
    return head(title) + [
        *band_bits(code),
        held("bias", 1, "bias_en"), held("ss", 1, "ss_en"), *gate,
        held("smp", 0, "smp"), held("smpb", 1, "smpb"), held("n1", 1, "n1"), held("n0", 1, "n0"),
        held("fll", 0, "fll_en"), held("r", 0, "ref"),
        "Xvref bias_en vl vh vdd 0 vref",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        "Xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f",
        *RING_LOADS, *DETECTOR,
        "Xdivn q2 n1 n0 rstb lo fb vdd 0 divn",
        "Xpfd ref fb fll_en up dn vdd 0 pfd_dz", "cw_fb fb 0 20f",
    ]


def deck_ring(vdd, code, vctrl, releases, stop, step, start=False):
    """The ring at band code and vctrl (held by the loop filter) with its loads. start: ring_en steps
    up at 0.1 ns; otherwise ring_en is high from the operating point, which holds the first stage
    apart (as the vco bench starts it), and div_rstb is released at each of releases (or held low)."""
    title = f"ring at band {code}, vctrl {vctrl:.4f} V: " + ("ring_en step" if start else "divider releases")
    lines = ring_circuit(title, code, [held("gate", 0, "gate_en")])
    ic = [f"v(vctrl)={vctrl:.5f}", f"v(xlpf.n1)={vctrl:.5f}"]
    if start:
        # the logic's ring_en (ring_en_l) reaches the ring and isobuf through stopdly, as in the core:
        # t_ring counts from the logic's pin
        lines += [*stepped("ring", 0.1e-9, node="ring_en_l"), *STOPDLY, held("rst", 0, "rstb"),
                  "* ngspice's devices are silent: the start that device noise gives the ring comes here from",
                  "* 1 fF of coupling from the enable line to one ring output (an asymmetry of the wiring)",
                  "Ckick ring_en rop 1f"]
        probes = ["v(ring_en_l)", "v(rop)", "v(ron)"]
    else:
        lines.append(held("ring", 1, "ring_en"))
        ic += ["v(xring.r1p)={vdd}", "v(xring.r1n)=0"]
        if releases:
            (a, b), period = releases[0], releases[1][0] - releases[0][0]
            lines += [f"Vs_rst g_rst 0 PULSE(0 {{vdd}} {a:.6g} 100p 100p {b - a - 100e-12:.6g} {period:.6g})",
                      "Rs_rst g_rst s_rst 50", "Xd_rst s_rst rstb vdd 0 drv"]
        else:
            lines.append(held("rst", 0, "rstb"))
        probes = ["v(rop)", "v(ron)", "v(rstb)", "v(fb)"]
    return lines + tail(step, stop, probes, ic=ic), probes


START_STOP = 300e-9    # the ring_en step's run: the ring reached 90 % of its swing 59 to 74 ns after
                       # ring_en at the corners with the 1x reference (most of it the band array's
                       # reference starting); with the reference at four times the current it reaches
                       # 1.35 V by 70 ns at tt and its full 1.73 V only near 190 ns (the reference's x
                       # settling), so 200 ns stopped the run on the rise; the final swing
                       # that sets the 90 % is this run's own last five half cycles. A run of 110 ns
                       # with the final swing taken from det_800's ring (another deck) failed at a
                       # mismatch sample, where each deck draws its devices afresh: its last half
                       # cycles held 1.539 V against det_800's 1.732 V (docs/failures/blocks-ring-start-slow-mode.md)
START_STEP = 50e-12    # 25 points a cycle at 800 MHz (the peaks refined by half_cycle_peaks): the
                       # figure is a half cycle's time in a start that takes some 60 half cycles
START_MARGIN = 10e-9   # the 90 % peak must come this long before the run's end
RUN_STEP = 15e-12      # the divider run (at 20 ps the trapezoidal steps stalled at a breakpoint; the
                       # releases inside det_800's run at 20 ps took 324 s of CPU at tt against some
                       # 275 s for the two runs apart)
FIRST_RELEASE = 30e-9  # the ring started from the operating point settles in about 20 ns
RELEASE_HIGH = 11e-9   # div_rstb high: the first fb edge comes 4.3 to 6.3 ring periods (5.4 to 7.8 ns at
                       # 800 MHz) after the release; 11 ns holds it with 3 ns to spare (16 ns before)
RELEASE_LOW = 4e-9     # high + low: 15 ns, 12 whole periods at 800 MHz, so that the quarter period added
                       # to each spacing walks the releases across the ring's phase in quarters
FREQ_WINDOW = 45e-9    # ring_800: its frequency over the run's last 45 ns, through the releases
SWING_FROM = 20e-9     # det_800's settled swing: the ring's half-cycle peaks from here to the run's end


def run_ring_start(folder, vdd, code, vctrl):
    """The ring_en step's run (START_STOP, START_STEP); its waveforms, for start_figures."""
    lines, probes = deck_ring(vdd, code, vctrl, [], START_STOP, START_STEP, start=True)
    return run("ring_start", lines, folder, probes)


def start_figures(w, vdd, stop, final=None):
    """t_ring: ring_en (vdd/2) to the first half cycle of 90 % of the final differential swing.
    final: the settled ring's swing from a run of its own; the 90 % peak must then come START_MARGIN
    or more before the run's end, and the run's last five half-cycle peaks must hold 90 % of it on
    average. Without final, the swing of the run's own last five half cycles, and the 90 % peak
    30 ns or more before the run's end."""
    t, en = w["ring_en_l"]
    _, rop = w["rop"]
    _, ron = w["ron"]
    t_on = edge_after(t, en, vdd / 2, "rise", 0.0)
    t_ring, swing = swing_start(t, rop - ron, t_on, final=final)
    margin = 30e-9 if final is None else START_MARGIN
    if t_on + t_ring > stop - margin:
        raise MeasureError(f"the ring reached its swing only {t_ring * 1e9:.1f} ns after ring_en")
    if final is not None:
        _, peaks = half_cycle_peaks(t, rop - ron, t_on, least=5)
        if not peaks[-5:].mean() >= 0.9 * final:
            raise MeasureError(f"the ring's last half cycles hold {peaks[-5:].mean():.3f} V, under 90 % of "
                               f"its settled {final:.3f} V")
    return {"t_ring": t_ring, "swing": swing}


def divider_releases(period):
    """The four div_rstb windows (release, reset) of ring_800: from FIRST_RELEASE, each RELEASE_HIGH
    long, spaced RELEASE_HIGH + RELEASE_LOW and a quarter of the ring's period."""
    if not period > 0:
        raise MeasureError(f"the divider's releases need a ring period, not {period!r}")
    out = []
    for j in range(4):
        a = FIRST_RELEASE + j * (RELEASE_HIGH + RELEASE_LOW + period / 4)
        out.append((a, a + RELEASE_HIGH))
    return out


STOP_AT = 20e-9       # the stop deck: the ring settled from its operating point (about 20 ns), then the
                      # logic's ring_en and gate_en step down together, as pgood's fall takes them
STOP_END = 60e-9      # stopdly's fall (8 to 17 ns at the corners, by hand) and the ring's own stop after
                      # its enable (2 to 9 ns) inside the run, with some 15 ns to spare


def deck_ring_stop(vdd, code, vctrl):
    """The ring at band code and vctrl running from its operating point, its clock into the output
    gate with gate_en high; at STOP_AT the logic's ring_en (through stopdly) and gate_en step down
    together (pgood's fall clears both on one instant)."""
    title = f"ring at band {code}, vctrl {vctrl:.4f} V: ring_en and gate_en stepped down together"
    lines = ring_circuit(title, code, stepped("gate", STOP_AT, rising=False, node="gate_en")) + [
        held("rst", 0, "rstb"), *STOPDLY, *stepped("ring", STOP_AT, rising=False, node="ring_en_l")]
    ic = [f"v(vctrl)={vctrl:.5f}", f"v(xlpf.n1)={vctrl:.5f}", "v(xring.r1p)={vdd}", "v(xring.r1n)=0"]
    probes = ["v(ring_en_l)", "v(ring_en)", "v(ck)", "v(gck)"]
    return lines + tail(RUN_STEP, STOP_END, probes, ic=ic), probes


def stop_figures(w, vdd, at=STOP_AT):
    """t_stop: the logic's ring_en (ring_en_l) falling through vdd/2 to the ring's enable (ring_en) doing
    so after `at`, stopdly's fall with the ring's load. And the gate's last pulses, for a note: the
    pulses of gck that rise after the step against ck's half period before it (median of its last
    five high phases), and whether gck ends low. A missing waveform, or an enable that never falls,
    is an error."""
    for name in ("ring_en_l", "ring_en", "ck", "gck"):
        if name not in w:
            raise MeasureError(f"the stop run wrote no waveform {name}")
    t, en_l = w["ring_en_l"]
    _, en = w["ring_en"]
    _, ck = w["ck"]
    _, gck = w["gck"]
    t_l = edge_after(t, en_l, vdd / 2, "fall", at - 1e-9)
    t_e = edge_after(t, en, vdd / 2, "fall", t_l)
    before = [b - a for a, b in pulses(t, ck, vdd / 2) if b < t_l][-5:]
    if len(before) < 3:
        raise MeasureError("the stop run's ring gave under three whole cycles before the step")
    half = float(np.median(before))
    after = [(a - t_l, b - a) for a, b in pulses(t, gck, vdd / 2) if a > t_l]
    return {"t_stop": t_e - t_l, "half_period": half, "gate_pulses": after,
            "gck_low_at_end": bool(np.asarray(gck, float)[-1] < vdd / 2)}


def measure_ring_stop(folder, vdd, code, vctrl):
    """t_stop (stop_figures) from the stop deck at band code and vctrl, and its note."""
    lines, probes = deck_ring_stop(vdd, code, vctrl)
    fig = stop_figures(run("ring_stop", lines, folder, probes), vdd)
    widths = ", ".join(f"{1e12 * wd:.0f} ps at +{1e9 * a:.2f} ns" for a, wd in fig["gate_pulses"]) or "none"
    note = (f"ring_stop (band {code}, vctrl {vctrl:.4f} V): stopdly's fall with the ring's load t_stop "
            f"{1e9 * fig['t_stop']:.2f} ns; gck pulses after ring_en and gate_en fell together: {widths} "
            f"(ck's half period {1e12 * fig['half_period']:.0f} ps); gck "
            + ("low" if fig["gck_low_at_end"] else "HIGH") + " at the run's end")
    return {"t_stop": fig["t_stop"]}, note


def measure_ring(folder, vdd, code, vctrl, name="ring_800"):
    """The ring's frequency and the divider's latency after four releases of div_rstb a quarter ring
    period apart in phase (divider_releases at 800 MHz). Length FIRST_RELEASE + 3 (RELEASE_HIGH +
    RELEASE_LOW + a quarter period) + RELEASE_HIGH + 0.5 ns, about 87 ns: the four releases that give
    the latency's mean and spread; the frequency, which sets det_800's reference period, over the last
    FREQ_WINDOW."""
    releases = divider_releases(1.25e-9)
    stop = releases[-1][1] + 0.5e-9
    lines, probes = deck_ring(vdd, code, vctrl, releases, stop, RUN_STEP)
    w = run(name, lines, folder, probes)
    return ring_figures(w, vdd, releases, stop)


def ring_figures(w, vdd, releases, stop, window=FREQ_WINDOW):
    """The ring's frequency over the run's last `window` and, with releases, the first fb edge after
    each div_rstb release in ring periods."""
    t, rop = w["rop"]
    _, ron = w["ron"]
    f = mean_frequency(crossings(t, rop - ron, 0.0, "rise"), stop - window, stop)
    out = {"f": f}
    if releases:
        _, rst = w["rstb"]
        _, fb = w["fb"]
        lat = divider_latency(t, rst, fb, f, releases, vdd)
        out.update(div_latency=float(np.mean(lat)), div_latency_min=float(min(lat)),
                   div_latency_max=float(max(lat)))
    return out


def divider_latency(t, rst, fb, f, releases, vdd):
    """For each (release, reset) window: the first fb rising edge after div_rstb rises (both at vdd/2),
    in periods of f; an fb edge that comes before the release or none before the reset fails."""
    lat = []
    for a, b in releases:
        t_rel = edge_after(t, rst, vdd / 2, "rise", a - 1e-9)
        if t_rel > b:
            raise MeasureError("div_rstb did not rise inside its release window")
        t_fb = edge_after(t, fb, vdd / 2, "rise", t_rel)
        if t_fb > b:
            raise MeasureError("the divider gave no edge before its next reset")
        lat.append((t_fb - t_rel) * f)
    return lat


def ring_frequency(rows, code, vctrl):
    """The ring's frequency at band code (dlsb 0) and vctrl from the tuning table: ln f a quadratic in
    vctrl through the band's three rows (VL, the window's middle, VH); vctrl must lie between them.
    It sets the detector's reference period before its run (band_for places vctrl by straight lines
    between the rows; at tt the quadratic read 800 MHz's ring 0.034 % high and 500 MHz's 0.012 % low
    against their runs)."""
    pts = sorted((float(v), float(f)) for c, d, v, f in rows if c == code and d == 0)
    if len(pts) < 3:
        raise MeasureError(f"the tuning table has {len(pts)} rows of band {code}, not 3")
    v, f = np.array(pts).T
    if not (np.all(f > 0) and v[0] <= vctrl <= v[-1]):
        raise MeasureError(f"vctrl {vctrl:.4f} V lies outside band {code}'s rows ({v[0]:.4f} to {v[-1]:.4f} V)")
    pick = [0, int(np.argmin(np.abs(v - (v[0] + v[-1]) / 2))), len(v) - 1]
    if len(set(pick)) < 3:
        raise MeasureError(f"band {code}'s rows give no point between VL and VH")
    coef = np.polyfit(v[pick], np.log(f[pick]), 2)
    return float(np.exp(np.polyval(coef, vctrl)))


# --- detector ---------------------------------------------------------------------------------

DET_SAMPLES = 9        # the detector's length: DET_SKIP + DET_SAMPLES reference periods, to the last
DET_SKIP = 1           # sampling edge's pump window (DET_TAIL after its reference's falling edge), about
                       # 197 ns: the fit's 7 coefficients (3 harmonics) need 9 samples or more and cover
                       # of the ring period in gaps of 0.2 or less; 9 at 1/8 give 8 phases and a repeat
                       # (the first sample, from the hold nodes' start, is not judged). 10 judged edges
                       # and 227 ns before: on that run's waveforms at tt the first 9 gave det_slope
                       # within 0.05 %, det_delay within 0.1 ps
DET_STEP = 1 / 8       # of a ring period, from one sampling edge to the next: 9 edges span 1.1 ring
                       # periods
DET_TAIL = 4e-9 + DTC_TAIL   # the run ends this long after the last reference falling edge (the sampling
                       # edge comes about 0.4 ns after it and its pump window ends about 1.8 ns after it at
                       # tt, before the DTC stood in the path; the DTC delays both by its own delay)
DET_POINTS = 50        # the largest time step: a ring period over this (the tools' notes: trap, 50 steps a
DET_MAX_STEP = 20e-12  # cycle), and DET_MAX_STEP at most
DET_CM = 0.55          # start of the hold nodes (floating in hold at the operating point): near the
                       # isolation buffer's output common mode, so that the high-pass starts settled


def deck_detector(vdd, code, vctrl, v_pump, t_ref, t0, stop, step):
    """The ring at band code and vctrl with its loads and the detector on it (module docstring)."""
    lines = head(f"detector at band {code}, vctrl {vctrl:.4f} V, reference period {t_ref * 1e9:.5f} ns") + [
        *band_bits(code),
        held("ring", 1, "ring_en"), held("bias", 1, "bias_en"), held("ss", 1, "ss_en"),
        held("gate", 0, "gate_en"),
        f"Vref refsrc 0 PULSE(0 {{vdd}} {t0:.6g} 100p 100p {t_ref / 2 - 100e-12:.6g} {t_ref:.6g})",
        "Rref refsrc ref_in 50",
        *reference_path(),
        "Xpul ref ss_en hi hi smp smpb pul pulb vdd 0 pulser",
        "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f", "cw_pulb pulb 0 8f",
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Xvref bias_en vl vh vdd 0 vref",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        "Xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f",
        *RING_LOADS, *DETECTOR,
        "* the pumps drive a loop filter of their own, so that the ring's vctrl stays where it was set",
        "Xcp1 vsp vsn pul pulb ss_en ib1 vpump vdd 0 sscp",
        "Xcp2 hpp hpn pul pulb ss_en ib2 vpump vdd 0 sscp",
        "Xfcp lo lo lo ib3 vpump vdd 0 fll_cp",
        "Xlpfp vpump 0 lpf", "cw_vpump vpump 0 20f",
    ]
    probes = ["v(smp)", "v(pul)", "v(rop)", "v(ron)", "v(vsp)", "v(vsn)"]
    ic = [f"v(vctrl)={vctrl:.5f}", f"v(xlpf.n1)={vctrl:.5f}", f"v(vpump)={v_pump:.5f}",
          f"v(xlpfp.n1)={v_pump:.5f}", "v(xring.r1p)={vdd}", "v(xring.r1n)=0",
          f"v(vsp)={DET_CM:.3f}", f"v(vsn)={DET_CM:.3f}"]
    return lines + tail(step, stop, probes, ic=ic), probes


def detector_points(w, vdd, skip):
    """(x, v, period, common mode, pulse windows) from a detector run: x = each sampling edge (smp
    falling) less the nearest rising differential crossing of the ring, v = vsp - vsn at the middle
    of the pump window that follows it."""
    t, smp = w["smp"]
    _, pul = w["pul"]
    _, rop = w["rop"]
    _, ron = w["ron"]
    _, vsp = w["vsp"]
    _, vsn = w["vsn"]
    rising = crossings(t, rop - ron, 0.0, "rise")
    edges = crossings(t, smp, vdd / 2, "fall")[skip:]
    windows = pulses(t, pul, vdd / 2)
    x, v, mids = [], [], []
    for e in edges:
        after = [p for p in windows if p[0] > e]
        if not after or after[0][0] - e > 3e-9:
            continue
        mid = (after[0][0] + after[0][1]) / 2
        j = np.argmin(np.abs(rising - e))
        x.append(e - rising[j])
        mids.append(mid)
    if len(mids) < 3:
        raise MeasureError("the detector run has fewer than three sampled pump windows")
    v = sample_at(t, vsp - vsn, mids)
    cm = float(np.mean(sample_at(t, (vsp + vsn) / 2, mids)))
    period = 1 / mean_frequency(rising, rising[0], rising[-1])
    return np.array(x), v, period, cm


def detector_timing(f_ring, t0=5e-9):
    """(reference period, stop, largest step) of a detector run on a ring at about f_ring: the period
    a whole number of ring periods and DET_STEP (nearest to T_REF), the stop DET_TAIL after the last
    judged edge's reference falling edge, the step a ring period over DET_POINTS (DET_MAX_STEP at most)."""
    if not f_ring > 0:
        raise MeasureError(f"the detector's run needs the ring's frequency, not {f_ring!r}")
    period = 1 / f_ring
    t_ref = (round(T_REF / period) + DET_STEP) * period
    stop = t0 + (DET_SKIP + DET_SAMPLES - 1) * t_ref + t_ref / 2 + DET_TAIL
    return t_ref, stop, min(DET_MAX_STEP, period / DET_POINTS)


def sample_gap(x, period):
    """The widest gap, as a share of the ring period, that the sampling offsets x leave on the
    ring's cycle (fit_detector asks for 0.2 at most)."""
    x = np.asarray(x, float)
    if x.size == 0 or not period > 0:
        raise MeasureError("a detector run's coverage needs its offsets and the ring's period")
    phase = np.sort(wrap(x, period) / period)
    return float(np.max(np.diff(np.concatenate((phase, [phase[0] + 1])))))


DET_GAP = 0.2          # the widest gap on the ring's cycle that fit_detector takes


def measure_detector(folder, vdd, code, vctrl, f_est, v_pump, name):
    """The detector at band code and vctrl, its reference period set from f_est (ring_800's run at
    800 MHz, the table's ring_frequency at 500 MHz). Where the run's own ring ran far enough from
    f_est that its sampling edges leave more than DET_GAP of the ring's cycle uncovered (at a
    mismatch sample, where each deck draws its devices afresh, the detector deck's ring ran 796.1 MHz
    against ring_800's: the edges stepped 0.03 of a period, not DET_STEP), the deck is run once more,
    its reference period set from that run's own ring (the same deck but for the reference source:
    the same devices, drawn alike). Returns the fit (fit_detector) and f (the run's ring), cm, t_ref,
    swing (the ring's settled swing after SWING_FROM) and runs (1 or 2)."""
    t0 = 5e-9
    runs = 0
    for f_ref_from in (f_est, None):
        f_set = f_ref_from if f_ref_from is not None else 1 / period_run
        t_ref, stop, step = detector_timing(f_set, t0)
        lines, probes = deck_detector(vdd, code, vctrl, v_pump, t_ref, t0, stop, step)
        w = run(name if runs == 0 else f"{name}_again", lines, folder, probes)
        runs += 1
        x, v, period_run, cm = detector_points(w, vdd, DET_SKIP)
        if sample_gap(x, period_run) <= DET_GAP:
            break
    got = fit_detector(x, v, period_run)
    got.update(f=1 / period_run, cm=cm, t_ref=t_ref, samples=int(x.size), runs=runs)
    t, rop = w["rop"]
    _, ron = w["ron"]
    got["swing"] = settled_swing(t, rop - ron, SWING_FROM)
    return got


# --- the pulser's window at each pulse-width code -----------------------------------------------

PW_PERIODS = 1         # reference periods at each code, and the first PW_SKIP of them not judged: each
PW_SKIP = 0            # code's change comes a quarter period after a reference rising edge, ahead of
                       # the falling edge that starts its window, so the first window is the new code's
                       # (at tt, 2 periods a code before: the first and second window of each code
                       # within 0.02 ps); 4 periods, the run ending PW_TAIL after the last reference's
                       # falling edge, about 79 ns (167 ns before)
PW_TAIL = 4e-9 + DTC_TAIL    # the last window ends about 1.9 ns after its reference's falling edge at tt
                       # and about 2.8 ns at ss_hot (pump window 1.76 ns at code 3), before the DTC stood
                       # in the path (it delays the window by its own delay); 3 ns left 0.2 ns there, and
                       # cut the 2.1 ns window of a pulser with 1.5 times its caps (tried)


def deck_pulser(vdd, cm, t0):
    """refbuf, the DTC and the pulser as the core wires them, loaded by the sampler, the high-pass and both
    pumps (pul, pulb), the pulse-width code pw1 pw0 stepped 0, 1, 2, 3 through bench drivers, PW_PERIODS
    reference periods each, each change a quarter period after a reference rising edge (the hold
    phase has not begun: the next window is the new code's)."""
    count = 4 * PW_PERIODS
    stop = t0 + (count - 1) * T_REF + T_REF / 2 + PW_TAIL
    src = {"pw1": ["0 0"], "pw0": ["0 0"]}
    for code in range(1, 4):
        tc = t0 + code * PW_PERIODS * T_REF + T_REF / 4
        for bit, name in ((1, "pw1"), (0, "pw0")):
            old, new = ((code - 1) >> bit) & 1, (code >> bit) & 1
            src[name] += [f"{tc:.6g} {'{vdd}' if old else 0}", f"{tc + 50e-12:.6g} {'{vdd}' if new else 0}"]
    lines = head("pulser: the pump window at each pulse-width code") + [
        held("bias", 1, "bias_en"), held("ss", 1, "ss_en"),
        *[x for name in ("pw1", "pw0") for x in (f"Vs_{name} s_{name} 0 PWL({' '.join(src[name])})",
                                                 f"Xd_{name} s_{name} {name} vdd 0 drv")],
        f"Vref refsrc 0 PULSE(0 {{vdd}} {t0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
        "Rref refsrc ref_in 50",
        *reference_path(),
        "Xpul ref ss_en pw1 pw0 smp smpb pul pulb vdd 0 pulser",
        "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f", "cw_pulb pulb 0 8f",
        f"Vcm cms 0 {cm:.4f}", f"Rsp cms isop {ISO_R}", f"Rsn cms ison {ISO_R}",
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Xvref bias_en vl vh vdd 0 vref",
        *DETECTOR,
        "Xcp1 vsp vsn pul pulb ss_en ib1 vctrl vdd 0 sscp",
        "Xcp2 hpp hpn pul pulb ss_en ib2 vctrl vdd 0 sscp",
        "Xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f",
    ]
    probes = ["v(ref)", "v(pul)"]
    ic = [f"v(vsp)={cm:.4f}", f"v(vsn)={cm:.4f}"]
    return lines + tail(PUMP_STEP, stop, probes, ic=ic), probes


def pulser_windows(w, vdd, t0, periods=PW_PERIODS, skip=PW_SKIP):
    """tau_pw0..3: the mean width of pul's windows (vdd/2) in each code's reference periods but the
    first `skip`; a code with a missing or extra window fails."""
    if not 0 <= skip < periods:
        raise MeasureError(f"a code's {periods} periods leave none judged after {skip}")
    t, pul = w["pul"]
    windows = pulses(t, pul, vdd / 2)
    out = {}
    for code in range(4):
        lo = t0 + (code * periods + skip) * T_REF
        hi = t0 + (code + 1) * periods * T_REF
        inside = [b - a for a, b in windows if lo <= a < hi]
        if len(inside) != periods - skip:
            raise MeasureError(f"pulser code {code}: {len(inside)} pump windows in its judged periods, "
                               f"not {periods - skip}")
        out[f"tau_pw{code}"] = float(np.mean(inside))
    return out


def measure_pulser(folder, vdd, cm):
    t0 = 5e-9
    lines, probes = deck_pulser(vdd, cm, t0)
    w = run("pulser", lines, folder, probes)
    return pulser_windows(w, vdd, t0)


# --- pumps and the helper loop ------------------------------------------------------------------

# The pump run's length: one reference period for each level of the staircase and, in the same
# periods, each offset of the helper's divided clock: 14 periods, to PUMP_TAIL after the last
# reference edge, about 282 ns (16 whole periods, 325 ns, before: the two last, with zero levels and
# offsets, gave no figure; the 14 here are the same stimulus, so the same figures). gm1 and gm2 come from
# the six small levels after two at zero, i_sat from the largest of each sign (after the 0.6 V
# levels); the dead zone from the offsets inside it (0.5 and 1.0 ns: no pulse) and the four of each
# sign around and beyond it (1.5 to 6 ns), i_fll from the largest. 20 periods before, with 0.2 and
# 0.4 V levels and 2.5 and 4 ns offsets that no figure needed. At tt (vctrl 0.87 V) tau, t_pul,
# gm1, gm2, dz and i_fll moved by less than 0.05 % (dz_dn 0.07 %); i_sat read 1.1 % higher, since
# the filter's C2 takes each large window's charge and vctrl stood 35 and 17 mV from its start at
# the 0.8 V windows, against 54 and 26 mV after the longer staircase: the saturated current falls as
# vctrl leaves its start, so the shorter run's figure is the nearer to the pump's at that vctrl.
PUMP_LEVELS = [0, 0, 0.01, -0.01, 0.02, -0.02, 0.04, -0.04, 0.6, -0.6, 0.8, -0.8, 0, 0]
PUMP_SMALL = next(k for k, v in enumerate(PUMP_LEVELS) if abs(v) > 0.05)   # periods before a large level
FLL_OFFSETS = [0, 0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0, 3.0, -3.0, 6.0, -6.0]
PUMP_TAIL = 18e-9 + DTC_TAIL  # after the last reference edge: its pump window (about 10.8 to 11.8 ns after
                       # it at tt before the DTC, which delays it by its own delay) and the 4 ns after that
                       # which its charge takes, and the helper's 9 ns
ISO_R = "1.66k"
PUMP_STEP = 20e-12     # largest time step (40 ps moved t_pul by 2 %, gm1 by 1 %)       # the isolation buffer's output resistance (its load resistors R4, R5)


def deck_pumps(vdd, v_lock, cm, t0, lead=0.0):
    """The pumps and the helper's detector (module docstring); fb's edges come `lead` (the DTC's delay)
    after the offsets FLL_OFFSETS from the reference source's edges."""
    count = len(PUMP_LEVELS)
    stop = t0 + (count - 1) * T_REF + PUMP_TAIL
    p, n = [f"0 {cm:.4f}"], [f"0 {cm:.4f}"]
    for k, lev in enumerate(PUMP_LEVELS):
        tc = t0 + k * T_REF - 4e-9              # during the hold, after the last pump window
        prev = PUMP_LEVELS[k - 1] if k else 0
        if tc > 0:
            p += [f"{tc:.6g} {cm + prev / 2:.4f}", f"{tc + 100e-12:.6g} {cm + lev / 2:.4f}"]
            n += [f"{tc:.6g} {cm - prev / 2:.4f}", f"{tc + 100e-12:.6g} {cm - lev / 2:.4f}"]
    fb = ["0 0"]
    for k, dt in enumerate(FLL_OFFSETS):
        a = t0 + k * T_REF + dt * 1e-9 + lead
        fb += [f"{a:.6g} 0", f"{a + 100e-12:.6g} {{vdd}}", f"{a + 6e-9:.6g} {{vdd}}", f"{a + 6.1e-9:.6g} 0"]
    lines = head("pumps, pulser and the helper's detector and pump, into the loop filter") + [
        held("bias", 1, "bias_en"), held("ss", 1, "ss_en"),
        *stepped("fll", 2e-9, node="fll_en"),
        f"Vref refsrc 0 PULSE(0 {{vdd}} {t0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
        "Rref refsrc ref_in 50",
        *reference_path(),
        "Xpul ref ss_en hi hi smp smpb pul pulb vdd 0 pulser",
        "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f", "cw_pulb pulb 0 8f",
        f"Vinp srcp 0 PWL({' '.join(p)})", f"Vinn srcn 0 PWL({' '.join(n)})",
        f"Rsp srcp isop {ISO_R}", f"Rsn srcn ison {ISO_R}",
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Xvref bias_en vl vh vdd 0 vref",
        *DETECTOR,
        "Xcp1 vsp vsn pul pulb ss_en ib1 o1 vdd 0 sscp",
        "Xcp2 hpp hpn pul pulb ss_en ib2 o2 vdd 0 sscp",
        f"Vs_fb s_fb 0 PWL({' '.join(fb)})", "Xd_fb s_fb fb vdd 0 drv", "cw_fb fb 0 20f",
        "Xpfd ref fb fll_en up dn vdd 0 pfd_dz",
        "Xfcp up dn fll_en ib3 o3 vdd 0 fll_cp",
        "Vm1 o1 vctrl 0", "Vm2 o2 vctrl 0", "Vm3 o3 vctrl 0",
        "Xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f",
    ]
    probes = ["v(ref)", "v(fb)", "v(smp)", "v(pul)", "v(up)", "v(dn)", "v(vsp)", "v(vsn)", "v(hpp)",
              "v(hpn)", "i(vm1)", "i(vm2)", "i(vm3)", "v(vctrl)", "v(ref_u)"]
    # the hold nodes start at the inputs' common mode: in hold at the operating point they float, and
    # a start elsewhere steps the high-pass, whose outputs (pump 2's common mode) would then settle
    # for some 300 ns (its time constant is 47 to 62 ns) through the small-signal points
    ic = [f"v(vctrl)={v_lock:.5f}", f"v(xlpf.n1)={v_lock:.5f}", f"v(vsp)={cm:.4f}", f"v(vsn)={cm:.4f}"]
    return lines + tail(PUMP_STEP, stop, probes, ic=ic), probes


def measure_pumps(folder, vdd, v_lock, cm, lead, edge=True):
    """The pumps deck's figures and, with edge, the helper's dead-zone edge (its own deck after it, fb
    placed for the pumps deck's DTC delay). lead: the DTC's delay that places fb in the pumps deck
    (measure_dtc_lead, which the caller runs ahead of it)."""
    t0 = 5e-9
    lines, probes = deck_pumps(vdd, v_lock, cm, t0, lead)
    w = run("pumps", lines, folder, probes)
    out = pump_figures(w, vdd, len(PUMP_LEVELS), PUMP_SMALL)
    out.update(helper_figures(w, vdd, len(FLL_OFFSETS)))
    if edge:
        lead = dtc_delay(w, vdd, after=t0 + T_REF / 2)
        out.update(measure_helper_edge(folder, vdd, v_lock, out["dz_up"], out["dz_dn"], lead))
    return out


# The helper's dead zone's edge. The pumps deck fits each dead zone as the line of the output width
# against the offset through the pulses wider than 0.15 ns; near that line's zero the cell's output
# (a NAND3 and an inverter) does not reach vdd/2 at all: at tt, by hand, offsets 0.1 ns past the fitted
# dead zone gave a 0.07 V bump and no pulse, 0.15 ns past it a 110 ps pulse with 0.2 fC at the pump's
# output. The logic (pulse_catch) and the pump see no pulse there. This deck sets the offsets past each
# fitted dead zone, HELPER_EDGE_STEPS apart, and finds the narrowest pulse, in the fit's measure
# (|dt| - dz), that crosses vdd/2: the model drops narrower ones (fll_gap_up, fll_gap_dn).
HELPER_EDGE_STEPS = [0.02e-9 + 0.03e-9 * k for k in range(13)]   # 0.02 to 0.38 ns past the dead zone
HELPER_EDGE_LOAD = "10f"   # each output: the logic's pulse_catch flop (a clock pin, about 2 fF) and its wire


def deck_helper_edge(vdd, v_lock, dz_up, dz_dn, t0=5e-9, lead=0.0):
    """pfd_dz and fll_cp (into vctrl held at v_lock through an ammeter), ref through refbuf and the DTC from a 50 ohm
    source, fb through a driver: one reference period for each offset, first fb HELPER_EDGE_STEPS past
    dz_up after the reference (up pulses), then the same ahead of it past dz_dn (dn pulses); fb's
    edges come `lead` (the DTC's delay) later than those offsets from the reference source's edges."""
    offsets = [dz_up + e for e in HELPER_EDGE_STEPS] + [-(dz_dn + e) for e in HELPER_EDGE_STEPS]
    # the first reference edge, once fll_en is up, meets an fb edge at no offset (inside both dead
    # zones): else its qa would stay set until the next fb edge, a whole period of up in the first window
    a = t0 + lead
    fb = ["0 0", f"{a:.6g} 0", f"{a + 100e-12:.6g} {{vdd}}", f"{a + 6e-9:.6g} {{vdd}}", f"{a + 6.1e-9:.6g} 0"]
    for k, dt in enumerate(offsets):
        a = t0 + (k + 1) * T_REF + dt + lead
        fb += [f"{a:.6g} 0", f"{a + 100e-12:.6g} {{vdd}}", f"{a + 6e-9:.6g} {{vdd}}", f"{a + 6.1e-9:.6g} 0"]
    stop = t0 + (len(offsets) + 1) * T_REF
    lines = head("the helper's detector at the edges of its dead zones") + [
        held("bias", 1, "bias_en"), *stepped("fll", 2e-9, node="fll_en"),
        f"Vref refsrc 0 PULSE(0 {{vdd}} {t0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
        "Rref refsrc ref_in 50",
        *reference_path(),
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        f"Vs_fb s_fb 0 PWL({' '.join(fb)})", "Xd_fb s_fb fb vdd 0 drv", "cw_fb fb 0 20f",
        "Xpfd ref fb fll_en up dn vdd 0 pfd_dz",
        f"cw_up up 0 {HELPER_EDGE_LOAD}", f"cw_dn dn 0 {HELPER_EDGE_LOAD}",
        "Xfcp up dn fll_en ib3 o3 vdd 0 fll_cp",
        "Vm3 o3 vctrl 0", f"Vhold vctrl 0 {v_lock:.5f}",
    ]
    probes = ["v(ref)", "v(fb)", "v(up)", "v(dn)"]
    return lines + tail(PUMP_STEP, stop, probes), probes, offsets


def edge_gap(excess, crossed):
    """The narrowest pulse that leaves the detector, in the dead zone fit's measure: excess are the
    offsets past the fitted dead zone, crossed whether the output crossed vdd/2 there. The result is the
    midpoint between the largest excess with no pulse and the smallest with one; every excess above it
    must give a pulse and every one below none. Needs one of each."""
    excess, crossed = np.asarray(excess, float), np.asarray(crossed, bool)
    if excess.size != crossed.size or excess.size < 2 or not np.all(np.isfinite(excess)):
        raise MeasureError("the dead zone's edge needs two offsets or more, each with its outcome")
    order = np.argsort(excess)
    excess, crossed = excess[order], crossed[order]
    if not crossed.any() or crossed.all():
        raise MeasureError("the dead zone's edge lies outside the offsets tried "
                           f"({excess[0] * 1e12:.0f} to {excess[-1] * 1e12:.0f} ps past it)")
    first = int(np.argmax(crossed))
    if not crossed[first:].all():
        raise MeasureError("the detector's output pulses at one offset and not at a larger one")
    return float((excess[first - 1] + excess[first]) / 2)


def measure_helper_edge(folder, vdd, v_lock, dz_up, dz_dn, lead=0.0):
    lines, probes, offsets = deck_helper_edge(vdd, v_lock, dz_up, dz_dn, lead=lead)
    w = run("helper_edge", lines, folder, probes)
    t, ref = w["ref"]
    _, fbw = w["fb"]
    refs = crossings(t, ref, vdd / 2, "rise")
    fbs = crossings(t, fbw, vdd / 2, "rise")
    if refs.size < len(offsets) + 1:
        raise MeasureError(f"only {refs.size} reference edges in the helper's edge run")
    out = {}
    n = len(HELPER_EDGE_STEPS)
    for key, name, dz, part in (("fll_gap_up", "up", dz_up, slice(0, n)),
                                ("fll_gap_dn", "dn", dz_dn, slice(n, 2 * n))):
        _, y = w[name]
        excess, seen = [], []
        for k in range(len(offsets))[part]:
            r = refs[k + 1]
            # the offset at the detector's inputs (the drivers' delays differ), as the pumps deck takes it
            excess.append(abs(fb_offset(refs, fbs, k + 1, "helper edge run, ")) - dz)
            window = (t > r - 9e-9) & (t < r + 9e-9)
            seen.append(bool(np.any(y[window] > vdd / 2)))
        out[key] = edge_gap(excess, seen)
    return out


def pump_figures(w, vdd, periods, small):
    """tau, t_pul, gm1, gm2_cell, i_sat from the pump run's waveforms: each reference period's pump
    window (pul high, vdd/2), the held vsp - vsn and hpp - hpn at its middle, and the charge of each
    pump's ammeter from 1 ns before the window to 4 ns after it (the staircase's steps 4 ns before the
    next reference edge couple a little charge into the pumps' outputs; the loop's held input has no
    such step). gm from the first `small` periods only (the small levels, before any large one: after
    a saturating level pump 2's high-pass input still holds part of it for several periods)."""
    t, ref = w["ref"]
    _, smp = w["smp"]
    _, pul = w["pul"]
    refs = crossings(t, ref, vdd / 2, "rise")
    if refs.size < periods - 1:
        raise MeasureError(f"only {refs.size} reference edges in the pump run")
    windows = pulses(t, pul, vdd / 2)
    falls = crossings(t, smp, vdd / 2, "fall")
    taus, tpuls, v1, v2, q1, q2 = [], [], [], [], [], []
    _, vsp = w["vsp"]
    _, vsn = w["vsn"]
    _, hpp = w["hpp"]
    _, hpn = w["hpn"]
    ti1, i1 = w["i(vm1)"]
    _, i2 = w["i(vm2)"]
    for r in refs:
        win = [p for p in windows if r < p[0] < r + T_REF - 2e-9]
        if not win and r + T_REF > t[-1]:
            break
        fall = falls[(falls > r) & (falls < r + T_REF)]
        if len(win) != 1 or fall.size != 1:
            raise MeasureError(f"reference edge at {r:.4g} s: {len(win)} pump windows, {fall.size} sampling edges")
        a, b = win[0]
        lo, hi = a - 1e-9, b + 4e-9
        if hi > t[-1]:
            break
        taus.append(b - a)
        tpuls.append(a - fall[0])
        mid = (a + b) / 2
        v1.append(float(sample_at(t, vsp - vsn, [mid])[0]))
        v2.append(float(sample_at(t, hpp - hpn, [mid])[0]))
        q1.append(charge(ti1, i1, lo, hi))
        q2.append(charge(ti1, i2, lo, hi))
    tau = float(np.mean(taus))
    v1, v2 = np.array(v1), np.array(v2)
    c1, c2 = np.array(q1) / tau, np.array(q2) / tau
    if len(v1) < small:
        raise MeasureError(f"the pump run gave {len(v1)} pump windows, fewer than its {small} small levels")
    gm1, off1 = fit_gm(v1[:small], c1[:small], 0.05)
    gm2_cell, off2 = fit_gm(v2[:small], c2[:small], 0.05)
    i_sat = saturation_current(v1, c1)
    return {"tau": tau, "t_pul": float(np.mean(tpuls)), "gm1": gm1, "gm2_cell": gm2_cell,
            "i_sat": i_sat, "pump1_offset": off1, "pump2_offset": off2, "tau_spread": float(np.ptp(taus))}


def fb_offset(refs, fbs, k, what):
    """The divided clock's edge against reference edge k (fb - ref, s): the one fb edge within 8 ns of
    it; none or more than one fails."""
    r = refs[k]
    near = fbs[np.abs(fbs - r) < 8e-9]
    if near.size != 1:
        raise MeasureError(f"{what}reference edge {k}: {near.size} divided-clock edges near it")
    return float(near[0] - r)


def helper_figures(w, vdd, periods):
    """dz, i_fll from the pump run's waveforms: the up and dn pulse widths (vdd/2) around each
    reference edge against the measured offset of the divided clock's edge (fb - ref), and the helper
    pump's charge around the edge over the width of its longest pulse of each sign."""
    t, ref = w["ref"]
    _, fb = w["fb"]
    _, up = w["up"]
    _, dn = w["dn"]
    ti1, i3 = w["i(vm3)"]
    refs = crossings(t, ref, vdd / 2, "rise")
    ups, dns = pulses(t, up, vdd / 2), pulses(t, dn, vdd / 2)
    fbs = crossings(t, fb, vdd / 2, "rise")
    dts, wu, wd, qf = [], [], [], []
    for k in range(1, periods):
        if k >= refs.size:
            break
        r = refs[k]
        dt = fb_offset(refs, fbs, k, "")
        u = [b - a for a, b in ups if r - 9e-9 < a < r + 9e-9]
        d = [b - a for a, b in dns if r - 9e-9 < a < r + 9e-9]
        if len(u) > 1 or len(d) > 1:
            raise MeasureError(f"reference edge {k}: more than one up or dn pulse")
        dts.append(dt)
        wu.append(u[0] if u else 0.0)
        wd.append(d[0] if d else 0.0)
        qf.append(charge(ti1, i3, r - 9e-9, r + 9e-9))
    dts, wu, wd, qf = map(np.array, (dts, wu, wd, qf))
    ref_ahead, ref_behind = dts > 0, dts < 0
    if np.any(wd[ref_ahead] > 0.15e-9) or np.any(wu[ref_behind] > 0.15e-9):
        raise MeasureError("the helper's detector pulses on the wrong output for the offset's sign")
    dz_up = dead_zone(dts[ref_ahead], wu[ref_ahead])
    dz_dn = dead_zone(dts[ref_behind], wd[ref_behind])
    big_u = np.argmax(np.where(ref_ahead, wu, 0))
    big_d = np.argmax(np.where(ref_behind, wd, 0))
    i_up = qf[big_u] / wu[big_u]
    i_dn = -qf[big_d] / wd[big_d]
    if not (i_up > 0 and i_dn > 0):
        raise MeasureError(f"the helper's pump current has the wrong sign: up {i_up:.3g} A, dn {i_dn:.3g} A")
    return {"dz": (dz_up + dz_dn) / 2, "dz_up": dz_up, "dz_dn": dz_dn,
            "i_fll": (i_up + i_dn) / 2, "i_fll_up": i_up, "i_fll_dn": i_dn}


# --- passives -----------------------------------------------------------------------------------

HP_STEP = 0.05
AC_FREQS = (1e3, 1e5, 1e6, 10 ** 8.5)     # points of a 10-a-decade sweep from 1 kHz


def deck_passives(vdd, cm, v_lock, t0, stop):
    lines = head("high-pass step into pump 2; admittances of the high-pass and the loop filter") + [
        held("bias", 1, "bias_en"), held("ss", 1, "ss_en"), held("l", 0, "lo_d"), held("h", 1, "hi_d"),
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Xvref bias_en vl vh vdd 0 vref", "cw_vl vl 0 15f", "cw_vh vh 0 15f",
        f"Vsp srcp 0 PWL(0 {cm:.4f} {t0:.6g} {cm:.4f} {t0 + 100e-12:.6g} {cm + HP_STEP / 2:.4f})",
        f"Vsn srcn 0 PWL(0 {cm:.4f} {t0:.6g} {cm:.4f} {t0 + 100e-12:.6g} {cm - HP_STEP / 2:.4f})",
        "Rsp srcp vsp 50", "Rsn srcn vsn 50",
        "Xhpf vsp vsn vl hpp hpn 0 hpf", "cw_hpp hpp 0 2f", "cw_hpn hpn 0 2f",
        "Xcp2 hpp hpn lo_d hi_d ss_en ib2 o2 vdd 0 sscp",
        "Xlpf2 o2 0 lpf",
        "Xfcp lo_d lo_d lo_d ib3 o2 vdd 0 fll_cp",
        "Xcp1 vl vl lo_d hi_d lo_d ib1 o2 vdd 0 sscp",
        "* small-signal fixtures: one side of a second high-pass driven at its output with the",
        "* other terminals at AC ground, and a loop filter driven at vctrl",
        f"Vth hout 0 DC {cm:.4f} AC 1", f"Vcm hcm 0 DC {cm:.4f}",
        "Xhpfac 0 0 hcm hout hout2 0 hpf",
        f"Vtl lv 0 DC {v_lock:.4f} AC 1", "Xlpfac lv 0 lpf",
    ]
    probes = ["v(vsp)", "v(vsn)", "v(hpp)", "v(hpn)"]
    ic = [f"v(o2)={v_lock:.5f}", f"v(xlpf2.n1)={v_lock:.5f}"]
    lines += [".ic " + " ".join(ic), ".options method=trap minbreak=1e-13",
              ".control", "set num_threads=1",
              f"tran {0.2e-9:.4g} {stop:.6g} 0 {0.5e-9:.4g}",
              "wrdata DATAFILE " + " ".join(probes),
              "ac dec 10 1k 1g",
              "let yh = -i(vth)", "let yl = -i(vtl)",
              "wrdata DATAFILE.ac real(yh) imag(yh) real(yl) imag(yl)",
              ".endc", ".end"]
    return lines, probes


HP_FIT = 120e-9        # the high-pass's step is fitted over t0 + 1 ns to t0 + HP_FIT (about two of its
                       # time constants, 47 to 62 ns)
HP_STOP = 130e-9       # the step's run ends 5 ns after the fit's window (300 ns before); the admittances
                       # are small-signal (.ac), at no cost in time


def measure_passives(folder, vdd, cm, v_lock):
    t0, stop = 5e-9, HP_STOP
    lines, probes = deck_passives(vdd, cm, v_lock, t0, stop)
    w = run("passives", lines, folder, probes)
    t, vsp = w["vsp"]
    _, vsn = w["vsn"]
    _, hpp = w["hpp"]
    _, hpn = w["hpn"]
    step = float(sample_at(t, vsp - vsn, [t0 + 2e-9])[0] - sample_at(t, vsp - vsn, [t0 - 1e-9])[0])
    if not step > 0.5 * HP_STEP:
        raise MeasureError(f"the high-pass's input stepped by {step:.3g} V only")
    y = hpp - hpn
    y = y - float(sample_at(t, y, [t0 - 1e-9])[0])
    amp, tau_h = exp_decay(t, y, t0 + 1e-9, t0 + HP_FIT)
    gain = amp * math.exp(1e-9 / tau_h) / step     # extrapolated back to the step
    ac = read_wrdata(os.path.join(folder, "passives.dat.ac"), ["yhr", "yhi", "ylr", "yli"])
    freq = ac["yhr"][0]
    pick = [int(np.argmin(np.abs(freq - f0))) for f0 in AC_FREQS]
    f = freq[pick]
    if not np.allclose(f, AC_FREQS, rtol=1e-3):
        raise MeasureError("the small-signal run did not give the frequencies asked for")
    yh = ac["yhr"][1][pick] + 1j * ac["yhi"][1][pick]
    yl = ac["ylr"][1][pick] + 1j * ac["yli"][1][pick]
    rh, ch_mim = rc_parallel(f[:3], yh[:3])
    r1, c1, c2 = loop_filter(f, yl, AC_FREQS[-1], 1e6)
    return {"rh": rh, "ch": tau_h / rh, "ch_mim": ch_mim, "hpf_gain": gain, "hpf_tau": tau_h,
            "r1": r1, "c1": c1, "c2": c2}


# --- vtsw and standby -----------------------------------------------------------------------------

def switch_circuit(code, title):
    """vctrl on the loop filter with the pumps, the helper's pump and the ring (stopped) on it; every
    enable low except bias_en; vt_lo and vt_hi left to the caller."""
    return head(title) + [
        *band_bits(code),
        held("bias", 1, "bias_en"), held("ss", 0, "ss_en"), held("fll", 0, "fll_en"),
        held("ring", 0, "ring_en"), held("l", 0, "lo_d"), held("h", 1, "hi_d"),
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Xvref bias_en vl vh vdd 0 vref", "cw_vl vl 0 15f", "cw_vh vh 0 15f",
        "Xvtsw vl vh vt_lo vt_hi vctrl vdd 0 vtsw",
        "Xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        "cw_rop rop 0 3f", "cw_ron ron 0 3f",
        "* the pumps' inputs: zero differential at VL (pump 1) and behind the high-pass (pump 2)",
        "Xhpf vl vl vl hpp hpn 0 hpf",
        "Xcp1 vl vl lo_d hi_d ss_en ib1 vctrl vdd 0 sscp",
        "Xcp2 hpp hpn lo_d hi_d ss_en ib2 vctrl vdd 0 sscp",
        "Xfcp lo_d lo_d fll_en ib3 vctrl vdd 0 fll_cp",
    ]


def deck_switch(vdd, code, t0, stop):
    """vtsw: vt_hi high, then at t0 vt_hi low and vt_lo high; vctrl follows on the loop filter."""
    lines = switch_circuit(code, "vctrl on the loop filter: vtsw from VH to VL") + [
        *stepped("vtlo", t0, True, "vt_lo"), *stepped("vthi", t0, False, "vt_hi")]
    probes = ["v(vt_lo)", "v(vctrl)", "v(vl)"]
    return lines + tail(VTSW_STEP, stop, probes), probes


STANDBY_SPAN = 0.01    # the standby deck's sweep of the held vctrl: v_lock and 10 mV either side
STANDBY_F = (1e3, 1e4)  # the admittance's frequencies (a decade apart): the lowest, far below the filter's
                        # zero (about 550 kHz), where Im(y) / w is the whole capacitance on vctrl (C1 + C2
                        # and the blocks' pins)


def deck_standby(vdd, code, v_lock):
    """Standby, both vtsw switches open: vctrl held by a source at v_lock (and 10 mV either side), an
    operating point at each (.dc) for the current that the blocks drive into vctrl, and the admittance
    at vctrl (.ac) for the capacitance that current would charge. The tolerances resolve currents of a
    few pA (abstol 1e-15)."""
    lo, hi = v_lock - STANDBY_SPAN, v_lock + STANDBY_SPAN
    lines = switch_circuit(code, "vctrl held in standby: its leakage current and capacitance") + [
        held("vtlo", 0, "vt_lo"), held("vthi", 0, "vt_hi"),
        f"Vhold vctrl 0 DC {v_lock:.5f} AC 1",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control", "set num_threads=1",
        f"dc vhold {lo:.5f} {hi + STANDBY_SPAN / 100:.5f} {STANDBY_SPAN:.5f}",
        "wrdata DATAFILE i(vhold)",
        f"ac dec 1 {STANDBY_F[0]:.4g} {STANDBY_F[1]:.4g}",
        "let y = -i(vhold)",
        "wrdata DATAFILE.ac real(y) imag(y)",
        ".endc", ".end"]
    return lines, ["i(vhold)"]


def standby_drift(v, i, f, y, v_lock):
    """leak_stby (V/s): the current that the blocks drive into vctrl while it is held at v_lock (i, the
    held source's current, read at the sweep point nearest v_lock, which must lie within 0.1 mV),
    over the capacitance on vctrl, Im(y) / (2 pi f) at the lowest frequency (y, the admittance into
    the network). Positive: vctrl would rise. Also the capacitance and the current's slope dI/dv."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    f, y = np.asarray(f, float), np.asarray(y, complex)
    if v.size < 2 or v.shape != i.shape or f.size < 1 or f.shape != y.shape:
        raise MeasureError("the standby run gave no sweep of the held vctrl or no admittance")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(y.real)) and np.all(np.isfinite(y.imag))):
        raise MeasureError("the standby run gave a value that is not finite")
    k = int(np.argmin(np.abs(v - v_lock)))
    if abs(v[k] - v_lock) > 1e-4:
        raise MeasureError(f"the standby sweep has no point at vctrl {v_lock:.4f} V")
    lo = int(np.argmin(f))
    if not f[lo] > 0:
        raise MeasureError("the standby admittance needs a positive frequency")
    cap = float(y[lo].imag / (2 * np.pi * f[lo]))
    if not cap > 0:
        raise MeasureError(f"the capacitance on vctrl reads {cap:.3g} F, not a capacitance")
    slope = float(np.polyfit(v, i, 1)[0])
    return {"leak_stby": float(i[k]) / cap, "stby_cap": cap, "stby_leak_a": float(i[k]),
            "stby_leak_slope": slope}


VTSW_STOP = 1.5e-6     # vtsw's run: with its search divider (about 1.3 kohm at vctrl) vctrl starts some
                       # 7 % of C1's distance from VL and settles with (R1 + 1.3 kohm) C1, 0.3 to 0.4 us:
                       # VL's 1 % band after about 0.6 us at tt and 0.85 us at ss_hot (reasoned from the
                       # operating points in the cell's sheet), and the figure needs it to stay there to
                       # the end. Before the divider it took 2.5 us at tt (vref's 21.7 kohm), 3 us of run
VTSW_STEP = 4e-9       # largest step: some 400 steps over the run (1 ns before the search divider)
VTSW_R_TEST = 10e-6    # A: the test current into vctrl of the source-resistance decks: at 1.3 kohm 13 mV,
                       # small against the gates' overdrive (0.6 V at VH), large against the solver's error


def deck_vtsw_r(vdd, code, high):
    """vtsw holding vctrl at VL (high False: vt_lo high) or at VH (high True: vt_hi high), on the
    switch circuit, with a DC source of 0 and VTSW_R_TEST into vctrl: two operating points (.dc)."""
    side = "vh" if high else "vl"
    lines = switch_circuit(code, f"vctrl held at {side.upper()}: vtsw's source resistance") + [
        held("vtlo", 0 if high else 1, "vt_lo"), held("vthi", 1 if high else 0, "vt_hi"),
        "Itest 0 vctrl DC 0",
        ".control", "set num_threads=1",
        f"dc itest 0 {VTSW_R_TEST * 1.001:.6g} {VTSW_R_TEST:.6g}",
        "wrdata DATAFILE v(vctrl)",
        ".endc", ".end"]
    return lines, ["v(vctrl)"]


def source_resistance(i, v):
    """The resistance that a node is held through: the slope dv/di of its voltage against the current
    driven into it (two operating points or more). Must be positive and finite."""
    i, v = np.asarray(i, float), np.asarray(v, float)
    if i.size < 2 or i.shape != v.shape or np.ptp(i) <= 0:
        raise MeasureError("a source resistance needs two operating points at different currents")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(v))):
        raise MeasureError("the source-resistance run gave a value that is not finite")
    r = float(np.polyfit(i, v, 1)[0])
    if not r > 0:
        raise MeasureError(f"the held node reads {r:.3g} ohm: it falls as current flows in, not a source resistance")
    return r


def measure_vtsw(folder, vdd, code):
    t0, stop = 20e-9, VTSW_STOP
    lines, probes = deck_switch(vdd, code, t0, stop)
    w = run("vtsw", lines, folder, probes)
    t, lo = w["vt_lo"]
    _, vc = w["vctrl"]
    _, vl = w["vl"]
    t_sw = edge_after(t, lo, vdd / 2, "rise", 0.0)
    start = float(sample_at(t, vc, [t_sw])[0])
    final_vl = final_value(t, vl, 100e-9)
    if not start > final_vl + 0.2:
        raise MeasureError(f"vctrl started at {start:.3f} V, not at VH")
    t_vtsw = settle_time(t, vc, final_vl, 0.01 * final_vl, t_sw)
    out = {"t_vtsw": t_vtsw}
    for key, high in (("r_vtsw_lo", False), ("r_vtsw_hi", True)):
        lines, probes = deck_vtsw_r(vdd, code, high)
        w = run(f"vtsw_r_{'hi' if high else 'lo'}", lines, folder, probes)
        i, v = w["vctrl"]
        out[key] = source_resistance(i, v)
    return out


def measure_standby(folder, vdd, code, v_lock):
    """leak_stby from operating points and the admittance at vctrl (deck_standby): a DC answer in
    place of the 20 us transient whose drift it gave before (the leakage is the blocks' DC current
    into vctrl; the drift is that current over the capacitance on it)."""
    lines, probes = deck_standby(vdd, code, v_lock)
    w = run("standby", lines, folder, probes)
    v, i = w["i(vhold)"]
    ac = read_wrdata(os.path.join(folder, "standby.dat.ac"), ["yr", "yi"])
    return standby_drift(v, i, ac["yr"][0], ac["yr"][1] + 1j * ac["yi"][1], v_lock)


# --- the ring's frequency against vctrl in time: its lag ------------------------------------------

LAG_DV = 0.02          # V: vctrl's step, small against the window (0.6 V): at tt the ring moves 3.4 MHz
                       # (0.4 %) and runs ahead of the held ring by 0.08 of a cycle 30 ns after the step
LAG_AT = 10e-9         # the step, 10 ns after the ring starts from its operating point: the held run takes
                       # out the ring's own settling, common to both runs (at tt a step at 20 ns, with 40 ns
                       # after it, gave the same delay and pole within 20 ps; one at 5 ns the same lag,
                       # 3.765 ns, split 10 ps apart)
LAG_AFTER = 30e-9      # the record after the step: 8 equivalent lags, the pole's tail e^-11 of its start.
                       # At tt the fit over 20 ns after the step read the lag 0.03 ns longer (3.79 ns), over
                       # 30 and 40 ns 3.76 ns. The deck's length: LAG_AT + LAG_AFTER, 40 ns, twice (held and
                       # stepped): 21 and 22 s of CPU at tt (the ring's pairs as one; a largest step of 25 ps
                       # in place of RUN_STEP gave the same figures to 1 ps and saved no CPU)
LAG_EDGE = 50e-12      # the step's edge, a ramp: the fit's origin is its middle
LAG_R = 50             # ohm, the bench source's resistance into the ring's vctrl pin: with the pin's 0.17 pF
                       # (vctrl_load) 8.5 ps, which stays in the figures (0.2 % of the lag)
LAG_BEFORE = 2e-9      # the fit takes the crossings from this long before the step (an advance of zero there)
LAG_SAME = 0.05e-12    # s: the held and the stepped runs' crossings agree this closely before the step
LAG_RESIDUAL = 0.01    # the fit's rms residual, a share of the largest advance, at most (0.0003 at tt)
LAG_GRID = (6e-9, 10e-9, 20e-12)   # the fit's search: delay 0 to 6 ns, pole 0 to 10 ns, in 20 ps, then
                       # refined around the best in 1 ps


def deck_lag(vdd, code, vctrl, dv, at, stop, step):
    """The ring at band code with its loads (as deck_ring: isobuf into the sampler and the high-pass,
    ringbuf into div2 and clkgate, div2 into divn, held in reset), ring_en high from the operating
    point with the first stage held apart, vctrl from a bench source through LAG_R that steps by dv at
    `at` (a LAG_EDGE ramp; dv = 0 gives the held run: the same deck, the same breakpoints, so the two
    runs take the same time steps before the step and, at a mismatch sample, draw the same devices)."""
    lines = head(f"ring at band {code}: vctrl {vctrl:.4f} V stepped by {dv * 1e3:.1f} mV at {at * 1e9:.1f} ns") + [
        *band_bits(code),
        held("bias", 1, "bias_en"), held("ss", 1, "ss_en"), held("gate", 0, "gate_en"),
        held("smp", 0, "smp"), held("smpb", 1, "smpb"), held("n1", 1, "n1"), held("n0", 1, "n0"),
        held("fll", 0, "fll_en"), held("r", 0, "ref"), held("ring", 1, "ring_en"), held("rst", 0, "rstb"),
        "Xvref bias_en vl vh vdd 0 vref",
        f"Vlag lsrc 0 PWL(0 {vctrl:.5f} {at:.6g} {vctrl:.5f} {at + LAG_EDGE:.6g} {vctrl + dv:.5f})",
        f"Rlag lsrc vctrl {LAG_R}",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        *RING_LOADS, *DETECTOR,
        "Xdivn q2 n1 n0 rstb lo fb vdd 0 divn",
        "Xpfd ref fb fll_en up dn vdd 0 pfd_dz", "cw_fb fb 0 20f",
    ]
    probes = ["v(rop)", "v(ron)"]
    return lines + tail(RUN_STEP, stop, probes, ic=["v(xring.r1p)={vdd}", "v(xring.r1n)=0"]), probes


def lag_shape(x, delay, tau):
    """The phase (cycles) that a frequency step of 1 Hz at x = 0 gathers by x (s) through a delay and a
    pole: 0 until the delay, then u - tau (1 - exp(-u / tau)), u = x - delay (tau = 0: the delay
    alone). Broadcasts over its arguments."""
    x, delay, tau = (np.asarray(a, float) for a in (x, delay, tau))
    u = np.maximum(x - delay, 0.0)
    safe = np.where(tau > 0, tau, 1.0)
    return np.where(tau > 0, u + safe * np.expm1(-u / safe), u)


def fit_lag(x, advance, grid=LAG_GRID):
    """advance (cycles) at x (s after the step) fitted as df lag_shape(x, delay, tau) by least squares:
    df by linear least squares at each (delay, tau) of a grid (delay 0 to grid[0], tau 0 to grid[1],
    in grid[2]), the best refined in 1 ps around it. Returns {delay, tau, lag: delay + tau (the
    equivalent lag, what a unit frequency step loses in phase against an instant one), df (Hz),
    residual: the rms misfit over the largest |advance|}. Fails on fewer than 10 points, on points
    that do not cover the step (none before it), on a best fit at the grid's outer edge, and on a
    misfit above LAG_RESIDUAL."""
    x, advance = np.asarray(x, float), np.asarray(advance, float)
    if x.shape != advance.shape or x.ndim != 1 or x.size < 10:
        raise MeasureError("the lag's fit needs ten crossings or more, with an advance at each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(advance))):
        raise MeasureError("the lag's fit was given a value that is not finite")
    if not (x.min() < 0 < x.max()):
        raise MeasureError("the lag's crossings do not cover the step")
    span = float(np.max(np.abs(advance)))
    if not span > 0:
        raise MeasureError("the stepped ring never led the held one: vctrl's step moved no frequency")

    def best_of(delays, taus):
        shape = lag_shape(x[None, None, :], delays[:, None, None], taus[None, :, None])
        norm = np.sum(shape * shape, axis=2)
        df = np.sum(shape * advance, axis=2) / np.where(norm > 0, norm, np.inf)
        err = np.sum((advance - df[:, :, None] * shape) ** 2, axis=2)
        i, j = np.unravel_index(np.argmin(err), err.shape)
        return delays[i], taus[j], df[i, j], err[i, j], (i, j), err.shape

    d_max, t_max, coarse = grid
    delay, tau, _, _, (i, j), (ni, nj) = best_of(np.arange(0.0, d_max + coarse / 2, coarse),
                                                 np.arange(0.0, t_max + coarse / 2, coarse))
    if i == ni - 1 or j == nj - 1:
        raise MeasureError(f"the lag's best fit lies at the search's edge (delay {delay * 1e9:.2f} ns, pole "
                           f"{tau * 1e9:.2f} ns)")
    fine = np.arange(-coarse, coarse + 0.5e-12, 1e-12)
    delay, tau, df, err, _, _ = best_of(np.maximum(delay + fine, 0.0), np.maximum(tau + fine, 0.0))
    residual = math.sqrt(err / x.size) / span
    if residual > LAG_RESIDUAL:
        raise MeasureError(f"the advance is not a frequency step through a delay and a pole: rms misfit "
                           f"{residual:.2%} of its largest value")
    return {"delay": float(delay), "tau": float(tau), "lag": float(delay + tau), "df": float(df),
            "residual": float(residual)}


def lag_advance(held, stepped, at, before=LAG_BEFORE):
    """(x, advance) from the rising differential crossings of the held and the stepped run (one deck:
    the same crossings before the step, within LAG_SAME, or it fails): for each pair of k-th
    crossings from `before` ahead of the step on, x the stepped crossing's time less the step's `at`
    and advance the stepped ring's phase advance over the held one there, in cycles: the held ring reaches
    the same phase (t_held - t_stepped) later, so the advance is (t_held - t_stepped) f_held (f_held over
    the held crossings' intervals there)."""
    held, stepped = np.asarray(held, float), np.asarray(stepped, float)
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(stepped))):
        raise MeasureError("a crossing of the lag's runs is not a finite time")
    n = min(held.size, stepped.size)
    if n < 12:
        raise MeasureError("the lag's runs gave fewer than twelve crossings")
    held, stepped = held[:n], stepped[:n]
    pre = held < at
    if np.sum(pre) < 2:
        raise MeasureError("the lag's runs have no crossing before the step")
    if np.max(np.abs(held[pre] - stepped[pre])) > LAG_SAME:
        raise MeasureError("the held and the stepped run differ before the step: not the same deck")
    f_held = np.interp(held, (held[1:] + held[:-1]) / 2, 1 / np.diff(held))
    keep = stepped >= at - before
    return stepped[keep] - at, (held[keep] - stepped[keep]) * f_held[keep]


def frequency_lag(held, stepped, at, dv):
    """The ring's frequency against vctrl in time from the two runs' rising crossings (lag_advance,
    fit_lag): {lag_delay, lag_tau, lag (their sum), lag_kvco: df / dv, the ring's gain over the step,
    lag_residual}. A frequency that falls with vctrl (lag_kvco not positive) fails."""
    if not dv != 0:
        raise MeasureError("the lag needs a step of vctrl")
    got = fit_lag(*lag_advance(held, stepped, at))
    kvco = got["df"] / dv
    if not kvco > 0:
        raise MeasureError(f"the ring's frequency moved {got['df'] / 1e6:.3g} MHz for a vctrl step of "
                           f"{dv * 1e3:.3g} mV: it does not rise with vctrl")
    return {"lag_delay": got["delay"], "lag_tau": got["tau"], "lag": got["lag"], "lag_kvco": kvco,
            "lag_residual": got["residual"]}


def measure_lag(folder, vdd, code, vctrl):
    """lag_delay and lag_tau at band code and vctrl (deck_lag: the held and the stepped run side by
    side; frequency_lag)."""
    stop = LAG_AT + LAG_AFTER

    def one(dv, name):
        lines, probes = deck_lag(vdd, code, vctrl, dv, LAG_AT, stop, RUN_STEP)
        w = run(name, lines, folder, probes)
        t, rop = w["rop"]
        _, ron = w["ron"]
        return crossings(t, rop - ron, 0.0, "rise")

    held, stepped = runner.run_all([lambda: one(0.0, "lag_held"), lambda: one(LAG_DV, "lag_step")])
    return frequency_lag(held, stepped, LAG_AT + LAG_EDGE / 2, LAG_DV)


# --- the capacitance on vctrl outside the loop filter ---------------------------------------------

CORE = os.path.join(ROOT, "cells", "core.spice")
# the deck's blocks on vctrl: (name in the figures, cell, its instance line with the pin on node y_NAME)
VCTRL_PINS = (
    ("ring", "ring", "Xring y_ring b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring"),
    ("sscp1", "sscp", "Xcp1 vsp vsn pul pulb ss_en ib1 y_sscp1 vdd 0 sscp"),
    ("sscp2", "sscp", "Xcp2 hpp hpn pul pulb ss_en ib2 y_sscp2 vdd 0 sscp"),
    ("fll_cp", "fll_cp", "Xfcp up dn fll_en ib3 y_fll_cp vdd 0 fll_cp"),
    ("vtsw", "vtsw", "Xvtsw vl vh vt_lo vt_hi y_vtsw vdd 0 vtsw"),
)
FILTER_CELL = "lpf"    # the loop filter, whose C2 the passives deck measures: not a pin of the load
LOAD_F = 10e6          # the pins' capacitance is read here: above the loop's crossover (3 to 5 MHz), below
                       # the V-to-I's mirror node (-3 dB near 70 MHz); at tt the pins read 244.8 fF at
                       # 1 MHz, 245.7 fF at 10 MHz, 264.5 fF at 100 MHz (the pumps' 21 to 33 fF)
LOAD_FREQS = (1e5, 1e9)   # the .ac sweep, 10 points a decade
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "mil": 25.4e-6}


def spice_number(word):
    """A SPICE value: a number with an optional scale factor (t g meg k m u n p f mil, any case) and
    letters after it that SPICE ignores (20fF, 20f, 2e-14). Fails on anything else."""
    got = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not got:
        raise MeasureError(f"{word!r} is not a SPICE value")
    return float(got.group(1)) * _SCALE.get(got.group(2), 1.0)


def subckt_lines(path, name):
    """The element lines of subcircuit `name` in a SPICE file, each as its words (continuation lines
    joined, comment lines and $ comments dropped). Fails when the file or the subcircuit is missing."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    try:
        _, body = ringnet.subckt("\n".join(line.split("$", 1)[0].rstrip() for line in text), name)
    except ringnet.RingNetError as error:
        raise MeasureError(f"{path}: {error}") from None
    return [line.split() for line in body]


def vctrl_cells(lines, node="vctrl"):
    """The cells of the subcircuit instances (X lines) that have `node` among their nodes, sorted."""
    return sorted(w[-1].lower() for w in lines if w[0][:1].lower() == "x" and node in (x.lower() for x in w[1:-1]))


def wire_load(lines, node="vctrl"):
    """The wire-load estimate on `node` (cw_* capacitors from it to the subcircuit's ground): their sum
    and their names. Fails when there is none."""
    found = [(w[0], spice_number(w[3])) for w in lines
             if w[0].lower().startswith("cw_") and len(w) >= 4 and node in (w[1].lower(), w[2].lower())]
    if not found:
        raise MeasureError(f"no wire load cw_* on {node}")
    return sum(c for _, c in found), [n for n, _ in found]


def deck_vctrl_load(vdd, code, v_lock):
    """Every block on vctrl as cells/core.spice wires it, at the 800 MHz lock point, each vctrl pin on
    a source of its own at v_lock (VCTRL_PINS): band code, ring_en, bias_en, ss_en and fll_en high,
    vt_lo and vt_hi low (vtsw open), the sampler tracking (smp high), the pumps' window closed (pul
    low, as 95 % of a reference period), the helper's up and dn low (silent in its dead zone); the
    ring with its loads (the ring's stages sit at their operating point, which leaves the band array,
    the only part on vctrl, at its own). An operating point (vsn and vsp written) and the pins'
    admittances from LOAD_FREQS[0] to LOAD_FREQS[1], 10 points a decade: 4.4 s of CPU at tt, no
    transient (the pins are small-signal loads at a DC point)."""
    pins = [name for name, _, _ in VCTRL_PINS]
    lines = head("the blocks' vctrl pins at the 800 MHz lock point: their admittances") + [
        *band_bits(code),
        held("bias", 1, "bias_en"), held("ss", 1, "ss_en"), held("fll", 1, "fll_en"),
        held("ring", 1, "ring_en"), held("gate", 0, "gate_en"),
        held("vtlo", 0, "vt_lo"), held("vthi", 0, "vt_hi"),
        held("smp", 1, "smp"), held("smpb", 0, "smpb"), held("pul", 0, "pul"), held("pulb", 1, "pulb"),
        held("up", 0, "up"), held("dn", 0, "dn"),
        "Xbias bias_en ib1 ib2 ib3 vdd 0 bias",
        "Xvref bias_en vl vh vdd 0 vref",
        *[line for _, _, line in VCTRL_PINS],
        *RING_LOADS, *DETECTOR,
        *[f"Vy_{p} y_{p} 0 DC {v_lock:.5f} AC 1" for p in pins],
        ".control", "set num_threads=1",
        "op", "wrdata DATAFILE v(xring.vsn) v(xring.vsp)",
        f"ac dec 10 {LOAD_FREQS[0]:.4g} {LOAD_FREQS[1]:.4g}",
        *[f"let y_{p} = -i(vy_{p})" for p in pins],
        "wrdata DATAFILE.ac " + " ".join(f"real(y_{p}) imag(y_{p})" for p in pins),
        ".endc", ".end"]
    return lines, ["v(xring.vsn)", "v(xring.vsp)"]


def pin_capacitance(f, y, f_at=LOAD_F):
    """Im(y) / (2 pi f) at the sweep's point nearest f_at (within 5 %): a pin's capacitance. Fails on
    a value that is not finite or a capacitance that is not positive."""
    f, y = np.asarray(f, float), np.asarray(y, complex)
    if f.size == 0 or f.shape != y.shape or not np.all(np.isfinite(f)) or not np.all(np.isfinite(y)):
        raise MeasureError("a pin's admittance is missing or not finite")
    k = int(np.argmin(np.abs(f - f_at)))
    if abs(f[k] - f_at) > 0.05 * f_at:
        raise MeasureError(f"the admittance has no point near {f_at:.3g} Hz")
    c = float(y[k].imag / (2 * np.pi * f[k]))
    if not c > 0:
        raise MeasureError(f"a pin's admittance at {f[k]:.3g} Hz is not a capacitance ({c:.3g} F)")
    return c


def measure_vctrl_load(folder, vdd, code, v_lock, core=CORE):
    """c_vctrl: the capacitance on vctrl outside the loop filter, the sum of every block's vctrl pin
    (deck_vctrl_load, pin_capacitance) and core.spice's wire estimate on vctrl (cw_vctrl, read from
    the file). The deck's blocks must be core.spice's blocks on vctrl but the filter, or it fails.
    Also each pin's (c_vctrl_NAME) and the wire's (c_vctrl_wire)."""
    lines = subckt_lines(core, "core")
    want = sorted(c for c in vctrl_cells(lines) if c != FILTER_CELL)
    have = sorted(cell for _, cell, _ in VCTRL_PINS)
    if want != have:
        raise MeasureError(f"the blocks on vctrl in {os.path.basename(core)} ({', '.join(want)}) are not the vctrl "
                           f"load deck's ({', '.join(have)})")
    wire, _ = wire_load(lines)
    deck, probes = deck_vctrl_load(vdd, code, v_lock)
    run("vctrl_load", deck, folder, probes)
    pins = [name for name, _, _ in VCTRL_PINS]
    ac = read_wrdata(os.path.join(folder, "vctrl_load.dat.ac"), [f"{p}{x}" for p in pins for x in ("r", "i")])
    out = {}
    for p in pins:
        f, yr = ac[f"{p}r"]
        out[f"c_vctrl_{p}"] = pin_capacitance(f, yr + 1j * ac[f"{p}i"][1])
    out["c_vctrl_wire"] = wire
    out["c_vctrl"] = sum(out[f"c_vctrl_{p}"] for p in pins) + wire
    return out


# ---------------------------------------------------------------------------------------------

CONVENTIONS = (
    "x = t_sample - t_crossing (the ring's rising differential zero crossing); the held vsp - vsn crosses "
    "det_offset at x = det_delay with slope det_slope > 0",
    "pump current into vctrl: -gm1 (vsp - vsn) and -gm2 * s rh ch / (1 + s rh ch) (vsp - vsn) while pul is "
    "high; gm2 = gm2_cell * hpf_gain (the high-pass's passband gain onto pump 2's input), ch = its time "
    "constant / rh",
    "det_amp_* and det_slope_* are of the differential held voltage; dz and i_fll are the means of dz_up, dz_dn "
    "and of i_fll_up, i_fll_dn",
    "the ring's frequency follows vctrl through exp(-s lag_delay) / (1 + s lag_tau); c_vctrl lies on vctrl in "
    "parallel with the loop filter's c2 (the bare lpf cell's); the keys after c_vctrl are extra",
)


SKIPPABLE = ("det_500", "ring_start", "ring_stop", "helper_edge")
LOCK_ONLY = frozenset(SKIPPABLE)
STEP_16 = frozenset(("ring_stop", "helper_edge"))


def measure(folder, vdd, lock_only=False, ssc=False, skip=frozenset()):
    """Every block figure at the corner that $SIGNOFF_HEADER sets. Returns the parameter dict (the
    KEYS and the extra keys), with the tuning rows under 'rows' and notes under 'notes'.

    skip: decks of SKIPPABLE that are not run, for the loop bench, whose model runs read fewer keys
    than the model bench's scenarios; the keys they would give are then written from figures that
    move nothing that bench takes, and the notes say so:
      det_500      det_*_500 from det_800 (the detector acts only once the band search has ended, at
                   N = 16 near 800 MHz, where the model reads det_*_800)
      ring_start   t_ring = 0 (the logic waits its fixed start-up before the search, longer than the
                   ring's start at any corner, 175 to 214 ns against 0.72 us)
      ring_stop    t_stop = 0 (the ring's stop in standby, which no run of the loop bench enters)
      helper_edge  fll_gap_up = fll_gap_dn = 0 (the helper's dead-zone edge acts only once the helper
                   runs, after the search; the loop bench's model step starts inside its dead zone)
    lock_only (LOCK_ONLY, all four): the loop bench at a mismatch sample, whose run has no phase step
    and whose band search ends at N = 16 (benches/loop.py): det_500 and ring_start cost 199 and 150
    CPU-s at tt of the whole run of commit 5f6a4a4. The parameter file is then the band search's
    only: params.txt's head says so, and no figure of the model is taken from it. STEP_16 (ring_stop
    and helper_edge): the loop bench at a corner at N = 16, whose model step reads neither: on the
    block figures of the loop bench at each corner of the run of commit 94ae4e9 (.ci/run on a clean
    clone, 2026-12-24), the model's phase step with t_stop and fll_gap_* at 0 gave the same record,
    sampling edge for sampling edge (settling 738.401 / 883.455 / 603.784 ns, overshoot 13.804 /
    13.653 / 15.451 % at tt / ss_hot / ff_cold), and the band search the same band and dlsb (15, 20
    and 11, dlsb 0), as with the measured keys; det_*_500 from det_800 moved the step's settling at
    tt by 8 ps, so det_500 runs there.

    The decks that don't depend on one another run side by side (runner.run_all; each ngspice run
    takes one of the bench's slots): first bias_vref and the DTC's lead deck beside the tuning table
    (vco.table: its operating-point deck and transients, every row with dlsb 0 and 1); then, from the
    band and vctrl of 800 MHz, the 800 MHz chain (det_800, then pumps with the helper's edge after
    them, passives and pulser at det_800's common mode), ring_800, det_500 (each detector at the
    table's ring frequency: ring_800's run is no longer on the chain's path), ring_start, vtsw,
    standby, lag (its held and stepped runs side by side) and vctrl_load. The table and the 800 MHz
    chain are the longest path through these decks: the chain's runs take a slot that frees before
    the others' (runner.ahead).

    ssc: the spread-spectrum mode's blocks too (the model bench; the loop bench's model runs need neither):
    the DTC's delay table on the INL grid (sim/dtc.py sweep and inl_codes: the DTC alone, driven through
    refbuf, loaded by the pulser and pfd_dz; its rows come back under 'dtc_rows', for dtc.csv, and its
    dtc_lsb, dtc_d0 and dtc_codes go into the parameters) and the comparator ph_cmp on the sampler's held
    voltage (sim/ph_cmp.py: cmp_offset, cmp_t)."""
    p = {"corner": need("SIGNOFF_CORNER"), "vdd": float(vdd), "temp": float(need("SIGNOFF_TEMP")),
         "f_ref": F_REF}
    notes = list(CONVENTIONS)
    # bias_vref beside the tuning table (its operating points and transients take their VL and VH
    # from vref in their own decks)
    # (and the DTC's lead, which the pumps deck takes: it needs nothing else, and the pumps come on the
    # block decks' longest path)
    bias, (rows, table_notes), lead = runner.run_all([lambda: measure_bias(folder, vdd), lambda: tuning(folder, vdd),
                                                      lambda: measure_dtc_lead(folder, vdd)])
    notes += table_notes
    rows1 = dummy_rows(rows)
    rows = [r for r in rows if r[1] == 0]
    p.update(bias)
    band, v_lock, k800 = band_for(rows, 800e6)
    p.update(band_800=band, vctrl_800=v_lock, kvco_800=k800)
    try:
        band_lo, v_lo, _ = band_for(rows, 500e6)
        f_lo_target = 500e6
    except MeasureError:
        lowest = min((f, v, c) for c, d, v, f in rows if d == 0)
        band_lo, v_lo, f_lo_target = lowest[2], lowest[1], lowest[0]
        notes.append(f"no band reaches 500 MHz inside [VL, VH] at this corner: det_*_500 are measured at the "
                     f"lowest frequency the ring reaches there, {f_lo_target / 1e6:.1f} MHz (det_f_500)")
    f_lo = ring_frequency(rows, band_lo, v_lo)
    f_hi = ring_frequency(rows, band, v_lock)

    skip = LOCK_ONLY if lock_only else frozenset(skip)
    if not skip <= LOCK_ONLY:
        raise MeasureError(f"blocks: no deck {', '.join(sorted(skip - LOCK_ONLY))} to leave out (only "
                           f"{', '.join(SKIPPABLE)})")

    def chain_800():
        d8 = measure_detector(folder, vdd, band, v_lock, f_hi, v_lock, "det_800")
        pumps, passive, pulser = runner.run_all([lambda: measure_pumps(folder, vdd, v_lock, d8["cm"], lead,
                                                                       edge="helper_edge" not in skip),
                                                 lambda: measure_passives(folder, vdd, d8["cm"], v_lock),
                                                 lambda: measure_pulser(folder, vdd, d8["cm"])])
        return d8, pumps, passive, pulser

    # the 800 MHz chain is the block decks' longest path: its runs take a free slot first (runner.ahead)
    jobs = {"chain_800": runner.ahead(chain_800),
            "ring_800": lambda: measure_ring(folder, vdd, band, v_lock),
            "det_500": lambda: measure_detector(folder, vdd, band_lo, v_lo, f_lo, v_lock, "det_500"),
            "ring_start": lambda: run_ring_start(folder, vdd, band, v_lock),
            "ring_stop": lambda: measure_ring_stop(folder, vdd, band_lo, v_lo),
            "vtsw": lambda: measure_vtsw(folder, vdd, band),
            "standby": lambda: measure_standby(folder, vdd, band, v_lock),
            "lag": lambda: measure_lag(folder, vdd, band, v_lock),
            "vctrl_load": lambda: measure_vctrl_load(folder, vdd, band, v_lock)}
    for name in skip & {"det_500", "ring_start", "ring_stop"}:
        del jobs[name]
    if ssc:
        jobs["dtc_table"] = lambda: dtc.sweep(folder, vdd, codes=dtc.inl_codes(), name="dtc_table")
        jobs["ph_cmp"] = lambda: ph_cmp.measure_ph_cmp(folder, vdd)
    got = dict(zip(jobs, runner.run_all(list(jobs.values()))))
    if ssc:
        p.update(dtc.params(got["dtc_table"]))
        p["dtc_rows"] = got["dtc_table"]
        p["cmp_offset"], p["cmp_t"] = got["ph_cmp"]["cmp_offset"], got["ph_cmp"]["cmp_t"]
        notes.extend(got["ph_cmp"]["notes"])
        notes.append(f"dtc_table: the DTC's delay at {len(got['dtc_table'])} codes of the INL grid (sim/dtc.py"
                     f" inl_codes), written to dtc.csv; dtc_lsb, dtc_d0, dtc_codes from it")
    (d8, pumps, passive, pulser), ring, vtsw, standby = (got[k] for k in ("chain_800", "ring_800", "vtsw", "standby"))
    stand_in = []
    if "det_500" in skip:
        d5 = {"slope": d8["slope"], "amp": d8["amp"], "f": d8["f"], "delay": d8["delay"], "offset": d8["offset"]}
        stand_in.append("det_*_500 written from det_800")
    else:
        d5 = got["det_500"]
        notes.append(f"det_500's reference period from the table's ring frequency, {f_lo / 1e6:.3f} MHz, against "
                     f"{d5['f'] / 1e6:.3f} MHz in its run")
    if "ring_start" in skip:
        begin = {"t_ring": 0.0}
        stand_in.append("t_ring as 0")
    else:
        begin = start_figures(got["ring_start"], vdd, START_STOP)
    if "ring_stop" in skip:
        p["t_stop"] = 0.0
        stand_in.append("t_stop as 0")
    else:
        stop, stop_note = got["ring_stop"]
        p.update(stop)
        notes.append(stop_note)
    if "helper_edge" in skip:
        # the helper's dead-zone edge acts only once the helper runs, after the search. Not run at a
        # sample: each deck draws its devices apart, so the DTC that places fb in the edge deck (the pumps
        # deck's) is not the edge deck's own, and at tt's samples of a whole run of CI their delays
        # differed by some 120 ps, which put every offset tried past the edge
        p["fll_gap_up"] = p["fll_gap_dn"] = 0.0
        stand_in.append("fll_gap_up and fll_gap_dn as 0")
    if lock_only:
        notes.append("lock_only (the loop bench at a mismatch sample): det_500, ring_start, ring_stop and the helper"
                     " edge deck not run; " + ", ".join(stand_in) + ", for the band search at N = 16 alone (none"
                     " moves the band it ends on); no model figure is taken from this file")
    elif skip:
        notes.append("the loop bench at a corner at N = 16: " + " and ".join(sorted(skip)) + " not run; "
                     + ", ".join(stand_in) + ": neither the band search nor the model's phase step at N = 16 reads"
                     " them (blocks.measure STEP_16)")
    rows = sorted(rows + rows1)
    check_rows(rows)
    notes.append(f"det_800's reference period from the table's ring frequency, {f_hi / 1e6:.3f} MHz, against "
                 f"{d8['f'] / 1e6:.3f} MHz in its run and {ring['f'] / 1e6:.3f} MHz in ring_800's")
    p.update(div_latency=ring["div_latency"], div_latency_min=ring["div_latency_min"],
             div_latency_max=ring["div_latency_max"])
    p.update(t_ring=begin["t_ring"])
    if "swing" in begin:
        p["ring_swing_v"] = begin["swing"]
    p.update(det_slope_800=d8["slope"], det_amp_800=d8["amp"], det_slope_500=d5["slope"],
             det_amp_500=d5["amp"], det_delay=d8["delay"], det_offset=d8["offset"],
             det_f_800=d8["f"], det_f_500=d5["f"], det_delay_500=d5["delay"], det_offset_500=d5["offset"],
             det_cm=d8["cm"])
    for tag, fit in (("det_800", d8), ("det_500", d5)):
        if fit.get("runs", 1) > 1:
            notes.append(f"{tag}: its first run's sampling edges left more than {DET_GAP:g} of the ring's cycle"
                         f" uncovered (its ring ran off the frequency its reference period was set from); run"
                         f" again with the reference period set from that run's ring, {fit['f'] / 1e6:.3f} MHz")
    p.update(pumps)
    p.update(passive)
    p["gm2"] = pumps["gm2_cell"] * passive["hpf_gain"]
    p.update(pulser)
    p.update(vtsw)
    p.update(standby)
    p.update(got["lag"])
    p.update(got["vctrl_load"])
    p["rows"] = rows
    p["notes"] = notes
    return p


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    got = measure(folder, vdd)
    rows, notes = got.pop("rows"), got.pop("notes")
    write(folder, got, rows, notes)
    print(f"* block benches at corner {got['corner']}, {got['temp']:g} C, vdd {vdd} V ({vco.netlist_kind()})")
    for n in notes:
        print(f"* {n}")
    for k in KEYS[3:]:
        print(f"{k} = {got[k]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"blocks bench: {error}")
