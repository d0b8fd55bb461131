"""Crossing times, mean frequency, phase spread, power and reference spur of simulated waveforms.

Conventions: times in seconds, voltages in volts, currents in amperes, as ngspice writes them.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A measurement that found nothing to measure, or was given something it can't read."""


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, as {name: (t, y)} in the order that names gives.

    wrdata writes, for each vector, a time column and a value column, side by side. The file must
    hold exactly len(names) such pairs on every row, all numbers, with time rising.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    if rows[0] and not _is_number(rows[0][0]):
        rows = rows[1:]      # a header line written by `set wr_vecnames`
    width = 2 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path}: row {number} has {len(row)} columns, not {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    out = {}
    for k, name in enumerate(names):
        t, y = data[:, 2 * k], data[:, 2 * k + 1]
        if np.any(np.diff(t) < 0):
            raise MeasureError(f"{path}: time falls in the column of {name}")
        out[name] = (t, y)
    return out


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def crossings(t, y, level=0.0, edge="rise"):
    """Times, linearly interpolated, at which y crosses level going up (rise) or down (fall)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    d = y - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def mean_frequency(times, start, stop):
    """Mean frequency of the events in times (one a cycle) that fall in [start, stop]:
    whole cycles between the first and the last event, over the time between them."""
    times = np.asarray(times, float)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} cycle edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def freq_error_ppm(frequency, target):
    """|f - target| / target in parts per million."""
    if not (target > 0 and math.isfinite(frequency)):
        raise MeasureError("a frequency error needs a finite frequency and a positive target")
    return abs(frequency - target) / target * 1e6


def phase_spread(edges, rising, falling):
    """Peak-to-peak spread of the time from each sampling edge to the ring's differential zero crossing.

    edges: the sampling instants. rising, falling: the ring's differential zero crossings of each
    direction. The loop locks onto crossings of one direction; the one taken is the direction whose
    nearest crossing lies closest to the last edge. Each edge's offset is signed (crossing minus edge),
    from the nearest crossing of that direction, so a lock that sits on the crossing gives offsets on
    both sides of zero without wrapping. Returns (spread, offsets).
    """
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError(f"a phase spread needs two sampling edges or more, not {edges.size}")
    sets = [np.sort(np.asarray(x, float)) for x in (rising, falling)]
    if any(s.size == 0 for s in sets):
        raise MeasureError("the ring has no differential zero crossing of one direction")

    def offsets(times):
        j = np.clip(np.searchsorted(times, edges), 1, times.size - 1)
        before, after = times[j - 1] - edges, times[j] - edges
        return np.where(np.abs(before) <= np.abs(after), before, after)

    for s in sets:
        if s[0] > edges[0] or s[-1] < edges[-1]:
            raise MeasureError("the ring's crossings do not span the sampling edges")
    chosen = min((offsets(s) for s in sets), key=lambda o: abs(o[-1]))
    return float(chosen.max() - chosen.min()), chosen


def average_power(t, current, vdd, start, stop):
    """Mean of vdd * current over [start, stop] (trapezoids). current: into the circuit from the supply."""
    t, i = np.asarray(t, float), np.asarray(current, float)
    if not (stop > start) or t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasureError(f"the supply current does not cover {start:.4g} s to {stop:.4g} s")
    grid = np.linspace(start, stop, 20001)
    return float(vdd * np.mean(np.interp(grid, t, i)))


def _tone(t, y, f, start, stop, points):
    """Amplitude of the tone at f in y over [start, stop]: a Blackman-Harris windowed projection."""
    grid = np.linspace(start, stop, points, endpoint=False)
    v = np.interp(grid, t, y)
    v = v - v.mean()
    n = np.arange(points)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    w = (a[0] - a[1] * np.cos(2 * np.pi * n / points) + a[2] * np.cos(4 * np.pi * n / points)
         - a[3] * np.cos(6 * np.pi * n / points))
    return abs(np.sum(v * w * np.exp(-2j * np.pi * f * grid))) * 2 / np.sum(w)


def spur_dbc(t, y, carrier, offset, start, stop, harmonics=3):
    """Largest sideband at carrier +/- k offset (k = 1 .. harmonics), in dB below the carrier.

    The window [start, stop] should hold a whole number of offset periods. Returns (dbc, where),
    where is the signed offset in Hz of the largest sideband.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t[0] > start or t[-1] < stop or not stop > start:
        raise MeasureError(f"the waveform does not cover {start:.4g} s to {stop:.4g} s")
    span = stop - start
    if span * offset < 4:
        raise MeasureError("a spur needs a window of at least four offset periods")
    points = int(2 ** math.ceil(math.log2(span * carrier * 16)))
    c = _tone(t, y, carrier, start, stop, points)
    if c <= 0:
        raise MeasureError("no carrier")
    worst = None
    for k in range(1, harmonics + 1):
        for sign in (-1, 1):
            s = _tone(t, y, carrier + sign * k * offset, start, stop, points)
            level = 20 * math.log10(max(s, 1e-300) / c)
            if worst is None or level > worst[0]:
                worst = (level, sign * k * offset)
    return worst


def settle_time(t, y, final, band, start):
    """Time after start until y stays within final +/- band for good."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = t >= start
    t, y = t[keep], y[keep]
    if t.size < 2:
        raise MeasureError("no samples after the start")
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasureError("the signal has not settled by the end of the run")
    return float(t[outside[-1] + 1] - start)
