"""The ring's tuning table by operating points: the reader of the operating-point deck's log, the fit
of the ring's frequency against its starve line vsn, and the check of the table against transients.

The band array sets the ring's two starve lines, vsn and vsp, from the band code, the dummy LSB and
vctrl; the ring's frequency is a function of those lines alone (at one corner and supply), and vsp
follows vsn (one line for the other, as the array's mirrors set them). So a DC operating point a
code gives vsn, and a few transients give f(vsn): the table is the fit at each row's vsn.

Functions here take numbers and text, never run a simulator, and raise MeasureError on anything
missing, garbled or out of reach (tests/test_vco_table.py).
"""
import math
import re

import numpy as np

from .signals import MeasureError

# The operating-point deck's rows file (the deck's `print`, `echo` and `wrdata` go there, apart from
# its log, where ngspice's notes can come between them): VL and VH from the first operating point,
# then a block for each DC sweep of the band code, its marker line, the wrdata header and a line a
# code (the swept code, vsn, vsp, vctrl), and the plot that the sweep went into, e.g.
#   v(vl) = 6.0158388191e-01
#   v(vh) = 1.2007915060e+00
#   opgroup 0 vl 0 31
#    v-sweep           v(xring.vsn)      v(xring.vsp)      v(vctrl)
#    0.0000000000e+00  6.9100508383e-01  9.2922691877e-01  6.0158386915e-01
#    ...
#   opplot dc1
LEVEL = re.compile(r"^v\((vl|vh)\) = (\S+)$")
GROUP = re.compile(r"^opgroup ([01]) (\S+) (\d+) (\d+)$")
PLOT = re.compile(r"^opplot (\S+)$")
ROW_NAMES = ("v(xring.vsn)", "v(xring.vsp)", "v(vctrl)")
HEADER = ["v-sweep", *ROW_NAMES]


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {word!r} is not finite")
    return value


def read_op_rows(text, expected=None):
    """The operating-point deck's rows file (its text) -> (rows, levels).

    rows: {(code, dlsb, tag): (vsn, vsp, vctrl)}, from each block `opgroup DLSB TAG FIRST LAST`, its
    wrdata header (v-sweep and the three vectors, in that order), one line for each code FIRST to
    LAST (the swept code and three numbers) and `opplot NAME`; every block's plot must be new (a sweep
    that failed leaves the old plot, whose values would be the last block's). levels: {'vl': V, 'vh':
    V} from the lines `v(vl) = ...` and `v(vh) = ...`, before the blocks. expected: the (code, dlsb,
    tag) keys that must be there (and no others). Fails on a missing, repeated, garbled or
    out-of-order line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    levels, rows, plots = {}, {}, set()
    k = 0
    while k < len(lines) and not lines[k].startswith("opgroup"):
        level = LEVEL.match(lines[k])
        if not level:
            raise MeasureError(f"a line before the rows is not v(vl) or v(vh) = NUMBER: {lines[k]!r}")
        if level.group(1) in levels:
            raise MeasureError(f"the rows file gives {level.group(1)} twice")
        levels[level.group(1)] = _number(level.group(2), level.group(1))
        k += 1
    if set(levels) != {"vl", "vh"}:
        raise MeasureError(f"the rows file does not give VL and VH before its rows (found {sorted(levels)})")
    if not 0 < levels["vl"] < levels["vh"]:
        raise MeasureError(f"VL {levels['vl']:.4g} V and VH {levels['vh']:.4g} V are not a window")
    while k < len(lines):
        group = GROUP.match(lines[k])
        if not group:
            raise MeasureError(f"a line of the rows file is not a block's marker: {lines[k]!r}")
        dlsb, tag, first, last = int(group.group(1)), group.group(2), int(group.group(3)), int(group.group(4))
        if last < first:
            raise MeasureError(f"block {lines[k]!r} sweeps no code")
        k += 1
        if k >= len(lines) or lines[k].split() != HEADER:
            raise MeasureError(f"block {dlsb} {tag}: its header is not {' '.join(HEADER)}")
        for code in range(first, last + 1):
            k += 1
            words = lines[k].split() if k < len(lines) else []
            if len(words) != 4:
                raise MeasureError(f"block {dlsb} {tag}: the line of code {code} is not four numbers: "
                                   f"{lines[k] if k < len(lines) else 'the end of the file'!r}")
            got = [_number(w, f"block {dlsb} {tag} code {code}") for w in words]
            if abs(got[0] - code) > 1e-6:
                raise MeasureError(f"block {dlsb} {tag}: code {code}'s line is of code {got[0]:g}")
            key = (code, dlsb, tag)
            if key in rows:
                raise MeasureError(f"row {key} is in the rows file twice")
            vsn, vsp, vctrl = got[1:]
            if not (vsn > 0 and vsp > 0):
                raise MeasureError(f"row {key}: vsn {vsn:.4g} V, vsp {vsp:.4g} V is not a biased band array")
            rows[key] = (vsn, vsp, vctrl)
        k += 1
        plot = PLOT.match(lines[k]) if k < len(lines) else None
        if not plot:
            raise MeasureError(f"block {dlsb} {tag}: no opplot line after its rows")
        if plot.group(1) in plots:
            raise MeasureError(f"block {dlsb} {tag}: its sweep went into plot {plot.group(1)}, an earlier block's "
                               "(the sweep failed)")
        plots.add(plot.group(1))
        k += 1
    if not rows:
        raise MeasureError("the rows file holds no operating-point row")
    if expected is not None:
        missing = [key for key in expected if key not in rows]
        extra = [key for key in rows if key not in set(expected)]
        if missing or extra:
            raise MeasureError(f"the rows file's rows are not the deck's: missing {missing[:3]}, extra {extra[:3]}")
    return rows, levels


class Fit:
    """ln f as a polynomial of degree `degree` in vsn, from (vsn, f) points (any order), vsn scaled
    to [-1, 1] over the points' span. predict() is defined inside that span only (an end row outside
    it fails: the fit's points are chosen to enclose every row)."""

    def __init__(self, vsn, f, degree=5):
        x, y = np.asarray(vsn, float), np.asarray(f, float)
        if x.shape != y.shape or x.ndim != 1 or x.size < degree + 2:
            raise MeasureError(f"a fit of degree {degree} needs {degree + 2} points or more, with one f a vsn")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(y > 0)):
            raise MeasureError("the fit's points hold a value that is not a positive finite number")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise MeasureError("two of the fit's points have the same vsn")
        if np.any(np.diff(y) <= 0):
            raise MeasureError("the ring's frequency does not rise with vsn across the fit's points")
        self.degree = degree
        self.lo, self.hi = float(x[0]), float(x[-1])
        self.mid, self.half = (self.hi + self.lo) / 2, (self.hi - self.lo) / 2
        self.coef = np.polyfit(self._u(x), np.log(y), degree)
        self.points = list(zip(x.tolist(), y.tolist()))
        fitted = self(x, inside=False)
        self.residual_pct = ((fitted / y - 1) * 100).tolist()

    def _u(self, x):
        return (np.asarray(x, float) - self.mid) / self.half

    def __call__(self, vsn, inside=True):
        x = np.asarray(vsn, float)
        if not np.all(np.isfinite(x)):
            raise MeasureError("a vsn to predict at is not finite")
        if inside and (np.any(x < self.lo - 1e-12) or np.any(x > self.hi + 1e-12)):
            raise MeasureError(f"vsn {float(np.min(x)):.5f} to {float(np.max(x)):.5f} V is outside the fit's "
                               f"points ({self.lo:.5f} to {self.hi:.5f} V)")
        return np.exp(np.polyval(self.coef, self._u(x)))

    def rising(self, samples=400):
        """True when the fitted f rises over the whole span (a fit that bends back would give two
        vsn for one f)."""
        u = np.linspace(-1, 1, samples)
        return bool(np.all(np.diff(np.polyval(self.coef, u)) > 0))

    def note(self):
        rms = math.sqrt(sum(r * r for r in self.residual_pct) / len(self.residual_pct))
        worst = max(self.residual_pct, key=abs)
        return (f"fit: ln f = degree-{self.degree} polynomial in vsn on {len(self.points)} transient points, vsn "
                f"{self.lo:.4f} to {self.hi:.4f} V ({self.points[0][1] / 1e6:.1f} to {self.points[-1][1] / 1e6:.1f} MHz); "
                f"at its own points {rms:.4f} % rms, {worst:+.4f} % at most")


def chebyshev_targets(lo, hi, count):
    """count vsn targets from lo to hi at the Chebyshev-Lobatto nodes (denser towards the ends, where a
    polynomial fit is least held), lo and hi included, rising."""
    if count < 2 or not hi > lo:
        raise MeasureError("targets need two or more points over a span that rises")
    k = np.arange(count)
    return ((lo + hi) / 2 - (hi - lo) / 2 * np.cos(np.pi * k / (count - 1))).tolist()


def pick_nearest(candidates, targets):
    """For each target, the key of the candidate (key: vsn) nearest to it, each candidate once:
    [key, ...] in the order of targets. Fails when there are fewer candidates than targets."""
    free = dict(candidates)
    if len(free) < len(targets):
        raise MeasureError(f"{len(free)} candidates for {len(targets)} fit points")
    chosen = []
    for target in targets:
        key = min(free, key=lambda c: (abs(free[c] - target), str(c)))
        chosen.append(key)
        del free[key]
    return chosen


class CheckMiss(MeasureError):
    """The table missed a check transient by more than the tolerance; rows holds every point, for
    the bench's notes."""

    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows


def check(points, tolerance_pct):
    """points: [(label, predicted Hz, simulated Hz), ...], in any order. Returns (worst |error| %,
    [(label, predicted, simulated, error %)]), error = predicted / simulated - 1. Raises CheckMiss
    (with every row) when a point misses by more than tolerance_pct, and MeasureError when a value is
    missing or not a positive number."""
    if not points:
        raise MeasureError("the check has no point")
    out = []
    for point in points:
        if len(point) != 3:
            raise MeasureError(f"a check point is (label, predicted, simulated), not {point!r}")
        label, predicted, simulated = point
        for value in (predicted, simulated):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value) or not value > 0:
                raise MeasureError(f"check point {label}: {value!r} is not a frequency")
        out.append((label, float(predicted), float(simulated), (predicted / simulated - 1) * 100))
    worst = max(out, key=lambda p: abs(p[3]))
    if not abs(worst[3]) <= tolerance_pct:
        raise CheckMiss(f"the table misses the transient at {worst[0]} by {worst[3]:+.3f} % "
                        f"(predicted {worst[1] / 1e6:.3f} MHz, simulated {worst[2] / 1e6:.3f} MHz), "
                        f"more than {tolerance_pct:g} %", out)
    return abs(worst[3]), out


def check_notes(rows):
    """The check's note lines: each point predicted, simulated, and the table's miss (table over
    transient less 1)."""
    return [f"check {label}: table {p / 1e6:.3f} MHz, transient {s / 1e6:.3f} MHz, miss {e:+.4f} %"
            for label, p, s, e in rows]
