"""The loop's response to a reference phase step: per-period phase error, 2 % settling, overshoot.

Definitions (the specification's agreement rows, agree_settling and agree_overshoot):
- the phase error of a reference period is the time from its sampling edge (the sampling clock's
  falling edge, where tracking ends) to the ring's nearest differential zero crossing of the
  direction the loop locks on: one value a reference edge, signed (crossing minus edge);
- a reference phase step of `step` seconds (positive: the reference's edges come later from the
  step on) moves every sampling edge from the step on by `step`; the ring's own displacement is
  then d = error + step - error_before, where error_before is the mean error over the PRE periods
  just before the step (the lock point before the step), and the normalised response r = d / step
  rises from 0 to 1;
- the first period after the step must show the whole step as error (|r| <= FIRST there): the
  ring has not answered yet, so a record taken with a step of another size or sign fails;
- the record is the first `periods` periods from the first moved sampling edge on (both sides of a
  comparison are cut to the same length; a record shorter than that fails);
- the final value is the lock point before the step, r = 1, on both sides of a comparison: the loop
  holds no static phase error, so it returns there. The record's last HOLD periods must lie within
  `band` of it (else the record ends unsettled, and fails). A final value taken from the record's own
  tail would sit on the loop's slow tail wherever the record is shorter than the settling, and two
  records of different length would then be measured about different values;
- overshoot_pct = (max r - 1) x 100 over the record (0 when r never passes 1);
- settle_s = time from the first sampling edge after the step until |r - 1| stays within `band`
  (0.02) for good, with the crossing of the band interpolated linearly between the last period
  outside it and the next one, so the figure is not rounded to whole reference periods.

The same functions take the transistor run's sampling edges and crossings (transistor_errors) or
any other per-period series (the model's), so both sides of the comparison are measured one way.
A response that has not settled by the end of its record, a record that was not settled before
the step, a record shorter than asked, and a missing or garbled input raise MeasureError.

paired_step measures the transistors' step as the difference of two runs of one deck from one preset:
a held run (no step) and a stepped run (the step from t_step on). Before the step the two are the
same run; after it, their per-period difference is the loop's answer to the step alone, with
whatever the preset leaves settling (its own slow tail) common to both and taken out. Its final
value is the step's own: the loop holds no static phase error, so the difference returns to 0 and r
to 1. The two runs must agree before the step (to AGREE_BEFORE), else it fails.

record_periods gives the length of the record from the model's settling (a margin, the periods
after it, a floor and a cap).
"""
import math

import numpy as np

from .signals import MeasureError, crossings

BAND = 0.02          # the 2 % settling band, a share of the step
HOLD = 3             # periods that must lie inside the band at the end of the record
PRE = 5              # periods before the step whose mean is the level before it
FIRST = 0.25         # the response at the first period after the step lies within this of 0
MARGIN = 0.25        # record_periods: the model's settling, 25 % more. The agreement row passes where
                     # |model - transistors| <= 20 % of the transistors', that is where the transistors
                     # settle within model / 0.8 = 1.25 x the model's; a record that long measures
                     # every transistor settling that the row can pass, and no shorter record does
FLOOR = 25           # record_periods: at least this many periods after the step
CAP = 90             # record_periods: at most this many (1.8 us of the whole-core closed loop, about 50
                     # minutes of one ngspice run at 1.7 CPU-seconds a nanosecond)
AGREE_BEFORE = 0.05e-12  # paired_step: the held and the stepped runs' phase errors agree this closely
                     # before the step (one deck, the same time points: they are the same run there)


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


def step_response(times, errors, t_step, step, band=BAND, hold=HOLD, pre=PRE, periods=None):
    """Settling time (s) and overshoot (%) of the response to a reference phase step.

    times: the sampling edges (s), rising; errors: the phase error at each (s); t_step: the time
    from which the edges carry the step (the first edge at or after it is the first one moved);
    step: the step (s), nonzero, either sign; periods: the record's length in periods after the
    step (None: every period given). Returns a dict with settle_s, overshoot_pct, the normalised
    response r and its times, the level before the step, its spread and the record's length.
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
    if periods is not None:
        if not (isinstance(periods, int) and periods >= hold + 2):
            raise MeasureError(f"a record of {periods!r} periods: it needs a whole number of {hold + 2} or more")
        if after.size < periods:
            raise MeasureError(f"the record holds {after.size} periods after the step, fewer than the {periods} asked")
        after = after[:periods]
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
    miss = np.abs(r - 1) - band
    outside = np.nonzero(miss > 0)[0]
    if outside.size and outside[-1] > r.size - 1 - hold:
        raise MeasureError(f"the step response has not settled within {band * 100:g} % of the lock point before the"
                           f" step by the end of its {r.size}-period record (its last {hold} periods must lie inside;"
                           f" it ends at {r[-1]:.3f} of the step)")
    if outside.size == 0:
        settle = 0.0
    else:
        k = outside[-1]
        frac = miss[k] / (miss[k] - miss[k + 1])
        settle = float(t[k] + frac * (t[k + 1] - t[k]) - t[0])
    return {
        "settle_s": settle,
        "overshoot_pct": float(max(r.max() - 1, 0.0) * 100),
        "final": float(r[-hold:].mean()),
        "times": t,
        "response": r,
        "error_before": error_before,
        "spread_before": spread,
        "periods": int(r.size),
    }


def record_periods(settle_s, t_ref, window, margin=MARGIN, floor=FLOOR, cap=CAP):
    """The step record's length in reference periods, from the model's settling time settle_s: the
    settling with `margin` more (a share), rounded up, then `window` periods (those that must lie
    settled at the record's end: HOLD for a paired step), at least `floor` and at most `cap`.
    Returns (periods, capped): capped is True where the cap cut the length (the record may then end
    unsettled)."""
    for name, value in (("settling time", settle_s), ("reference period", t_ref), ("margin", margin)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasureError(f"a record length needs a finite, non-negative {name}, not {value!r}")
    if not t_ref > 0:
        raise MeasureError("a record length needs a positive reference period")
    if not (isinstance(window, int) and window >= 1 and isinstance(floor, int) and isinstance(cap, int)
            and 0 < floor <= cap and window < cap):
        raise MeasureError("a record length needs whole periods: 1 <= window < cap and 0 < floor <= cap")
    want = math.ceil(settle_s * (1 + margin) / t_ref - 1e-9) + window
    return min(max(want, floor), cap), want > cap


def agreement(model, transistors):
    """|model - transistors| / transistors in percent, for one figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError("an agreement needs two finite figures")
    if transistors == 0:
        raise MeasureError("an agreement against a zero transistor figure is not defined")
    return abs(model - transistors) / abs(transistors) * 100


def _run_errors(waves, vdd, lock_edge, which=""):
    """A transistor run's (sampling edges, per-period phase errors): smp's falling crossings of
    vdd / 2 against the locking crossings of rop - ron (lock_edge), each edge with a crossing after
    it. which: the run's name for the message of a missing waveform."""
    for name in ("smp", "rop", "ron"):
        if name not in waves:
            raise MeasureError(f"the {which + ' ' if which else ''}run wrote no waveform {name}")
    t, smp = waves["smp"]
    _, rop = waves["rop"]
    _, ron = waves["ron"]
    edges = crossings(t, smp, vdd / 2, "fall")
    locking = crossings(t, rop - ron, 0.0, lock_edge)
    # the last edge needs a crossing after it
    edges = edges[edges < locking[-1]] if locking.size else edges
    return transistor_errors(edges, locking)


def paired_step(held, stepped, vdd, t_step, step, lock_edge="rise", agree=AGREE_BEFORE, **options):
    """The step response of a pair of transistor runs of one deck (waves {name: (t, y)} with 'smp',
    'rop' and 'ron' each): `held` with no step, `stepped` with the reference's edges moved by `step`
    from t_step on. Each run's per-period phase error is taken by _run_errors; the two
    are paired period by period (the k-th sampling edge of each), and their difference, stepped
    minus held, is the step's response alone (step_response on it, about its level before the step,
    which is 0). The runs must hold the same count of sampling edges, and agree within `agree`
    before the step, else this fails. Returns step_response's dict, with 'held_moved', the held run's
    own phase error's spread over the record (what the difference took out)."""
    times_h, errors_h = _run_errors(held, vdd, lock_edge, "held")
    times_s, errors_s = _run_errors(stepped, vdd, lock_edge, "stepped")
    n = min(times_h.size, times_s.size)
    if abs(times_h.size - times_s.size) > 1:
        raise MeasureError(f"the held run has {times_h.size} sampling edges and the stepped run {times_s.size}:"
                           f" not one deck's pair")
    times_h, errors_h, times_s, errors_s = times_h[:n], errors_h[:n], times_s[:n], errors_s[:n]
    before = times_s < t_step
    if np.count_nonzero(before) != np.count_nonzero(times_h < t_step):
        raise MeasureError("the held and the stepped runs have different counts of sampling edges before the step")
    if before.any():
        apart = float(np.max(np.abs(np.concatenate((times_s[before] - times_h[before],
                                                    errors_s[before] - errors_h[before])))))
        if apart > agree:
            raise MeasureError(f"the held and the stepped runs differ by {apart * 1e12:.3g} ps before the step"
                               f" (more than {agree * 1e12:.3g} ps): not one deck's pair")
    got = step_response(times_s, errors_s - errors_h, t_step, step, **options)
    after = np.nonzero(times_h >= t_step)[0][:got["periods"]]
    got["held_moved"] = float(np.ptp(errors_h[after])) if after.size else 0.0
    return got

