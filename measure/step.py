"""The loop's response to a reference phase step: per-period phase error, 2 % settling, overshoot.

Definitions (the specification's agreement rows, agree_settling and agree_overshoot):
- the phase error of a reference period is the time from its sampling edge (the sampling clock's
  falling edge, where tracking ends) to the ring's nearest differential zero crossing of the
  direction the loop locks on: one value a reference edge, signed (crossing minus edge);
- a reference phase step of `step` seconds (positive: the reference's edges come later from the
  step on) moves every sampling edge from the step on by `step`; the ring's own displacement is
  then d = error + step - error_before, where error_before is the mean error over the periods
  just before the step, and the normalised response r = d / step rises from 0 to 1;
- the first period after the step must show the whole step as error (|r| <= FIRST there): the
  ring has not answered yet, so a record taken with a step of another size or sign fails;
- the final value r_end is the mean of r over the last HOLD periods of the record, which must lie
  within `band` of each other (else the record ends unsettled), and must be within RETURN of 1
  (the loop holds no static phase error: it returns to its lock point). It is the textbook final
  value, so that a drift of the lock point slower than the record (seen on transistors: a few
  tenths of a ps over 25 periods) shifts the band rather than the settling time;
- overshoot_pct = (max r - r_end) / r_end x 100 over the periods after the step (0 when r never
  passes r_end);
- settle_s = time from the first sampling edge after the step until |r - r_end| stays within
  `band` (0.02) for good, with the crossing of the band interpolated linearly between the last
  period outside it and the next one, so the figure is not rounded to whole reference periods.

The same functions take the transistor run's sampling edges and crossings (transistor_errors) or
any other per-period series (the model's), so both sides of the comparison are measured one way.
A response that has not settled by the end of its record, a record that was not settled before
the step, and a missing or garbled input raise MeasureError.
"""
import math

import numpy as np

from .signals import MeasureError, crossings

BAND = 0.02          # the 2 % settling band, a share of the step
HOLD = 3             # periods that must lie inside the band at the end of the record
PRE = 5              # periods before the step whose mean is the level before it
FIRST = 0.25         # the response at the first period after the step lies within this of 0
RETURN = 0.1         # the final value lies within this of 1


def _series(times, errors):
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("a step response needs matching one-dimensional times and errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a step response has a value that is not finite")
    if times.size >= 2 and np.any(np.diff(times) <= 0):
        raise MeasureError("the times of a step response do not rise")
    return times, errors


def transistor_errors(edges, locking):
    """Per-period phase error from a transient: edges are the sampling instants, locking the ring's
    differential zero crossings of the direction the loop locks on. Returns (edges, errors), each
    error the nearest crossing minus its edge."""
    edges = np.asarray(edges, float)
    locking = np.sort(np.asarray(locking, float))
    if edges.size == 0 or locking.size < 2:
        raise MeasureError("a phase error needs sampling edges and two ring crossings or more")
    if locking[0] > edges[0] or locking[-1] < edges[-1]:
        raise MeasureError("the ring's crossings do not span the sampling edges")
    j = np.clip(np.searchsorted(locking, edges), 1, locking.size - 1)
    before, after = locking[j - 1] - edges, locking[j] - edges
    return edges, np.where(np.abs(before) <= np.abs(after), before, after)


def step_response(times, errors, t_step, step, band=BAND, hold=HOLD, pre=PRE):
    """Settling time (s) and overshoot (%) of the response to a reference phase step.

    times: the sampling edges (s), rising; errors: the phase error at each (s); t_step: the time
    from which the edges carry the step (the first edge at or after it is the first one moved);
    step: the step (s), nonzero, either sign. Returns a dict with settle_s, overshoot_pct, the
    normalised response r and its times, and the level before the step.
    """
    times, errors = _series(times, errors)
    if not (math.isfinite(step) and step != 0):
        raise MeasureError("a phase step needs a finite, nonzero size")
    if not 0 < band < 1:
        raise MeasureError("the settling band is a share of the step between 0 and 1")
    before = np.nonzero(times < t_step)[0]
    after = np.nonzero(times >= t_step)[0]
    if before.size < pre:
        raise MeasureError(f"only {before.size} periods before the step; {pre} are needed")
    if after.size < hold + 2:
        raise MeasureError(f"only {after.size} periods after the step; {hold + 2} are needed")
    level = errors[before[-pre:]]
    spread = float(level.max() - level.min())
    if spread > band * abs(step):
        raise MeasureError(f"the phase error was still moving before the step: {spread * 1e12:.3g} ps over its "
                           f"last {pre} periods, more than the {band * 100:g} % band ({band * abs(step) * 1e12:.3g} ps)")
    error_before = float(level.mean())
    t, e = times[after], errors[after]
    r = (e + step - error_before) / step
    # The first period after the step shows the whole step as error (the ring has not answered
    # yet): r starts near 0. A record given with a step of another size or sign starts elsewhere.
    if abs(r[0]) > FIRST:
        raise MeasureError(f"the first period after the step moved the phase error by {(e[0] - error_before) * 1e12:.3g} ps,"
                           f" not by the step's {-step * 1e12:.3g} ps: a step of another size or sign")
    tail = r[-hold:]
    if tail.max() - tail.min() > band:
        raise MeasureError(f"the step response has not settled by the end of the record: its last {hold} periods"
                           f" spread over {(tail.max() - tail.min()) * 100:.3g} % of the step, more than {band * 100:g} %")
    final = float(tail.mean())
    if abs(final - 1) > RETURN:
        raise MeasureError(f"the step response ends at {final:.3f} of the step, not back at the lock point")
    miss = np.abs(r - final) - band
    outside = np.nonzero(miss > 0)[0]
    if outside.size and outside[-1] > r.size - 1 - hold:
        raise MeasureError(f"the step response has not settled within {band * 100:g} % by the end of the record "
                           f"(the last {hold} periods must lie inside)")
    if outside.size == 0:
        settle = 0.0
    else:
        k = outside[-1]
        frac = miss[k] / (miss[k] - miss[k + 1])
        settle = float(t[k] + frac * (t[k + 1] - t[k]) - t[0])
    return {
        "settle_s": settle,
        "overshoot_pct": float(max(r.max() - final, 0.0) / final * 100),
        "final": final,
        "times": t,
        "response": r,
        "error_before": error_before,
        "spread_before": spread,
    }


def transistor_step(waves, vdd, t_step, step, lock_edge="rise", **options):
    """The step response of a transistor run: waves {name: (t, y)} with 'smp', 'rop' and 'ron'.
    The sampling edges are smp's falling crossings of vdd / 2; the locking crossings those of
    rop - ron in the direction lock_edge. Returns step_response's dict."""
    for name in ("smp", "rop", "ron"):
        if name not in waves:
            raise MeasureError(f"the run wrote no waveform {name}")
    t, smp = waves["smp"]
    _, rop = waves["rop"]
    _, ron = waves["ron"]
    edges = crossings(t, smp, vdd / 2, "fall")
    locking = crossings(t, rop - ron, 0.0, lock_edge)
    # the last edge needs a crossing after it
    edges = edges[edges < locking[-1]] if locking.size else edges
    times, errors = transistor_errors(edges, locking)
    return step_response(times, errors, t_step, step, **options)


def agreement(model, transistors):
    """|model - transistors| / transistors in percent, for one figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError("an agreement needs two finite figures")
    if transistors == 0:
        raise MeasureError("an agreement against a zero transistor figure is not defined")
    return abs(model - transistors) / abs(transistors) * 100
