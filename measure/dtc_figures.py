"""The DTC's figures from its delay table: range, largest step, endpoint-fit INL over the range in use,
supply sensitivity, and the endpoint slope that the model takes as dtc_lsb.

A delay table is a list of (code, rise_s, fall_s) rows in seconds, codes ascending integers (0 to 4095),
each delay from the DTC's input 50 % crossing to its output's 50 % crossing for that edge. `edge` picks
the column: "fall" (the sampling edge, the one the rows judge) or "rise".

The range in use: SPAN (4.0 ns) of delay from code 0 (the specification's "range in use, 4.0 ns"). Its
end code is where the table's delay, linearly interpolated between rows, first reaches d(0) + SPAN; the
INL is the largest deviation of a table row inside it from the straight line through (0, d(0)) and that
end point; the largest step is the largest |d(k + 1) - d(k)| over pairs of adjacent codes that the table
holds inside it. Every function raises MeasureError on a missing, garbled or too short table.
"""
import math

from measure.signals import MeasureError

SPAN = 4.0e-9          # the range in use, s, from code 0
EDGES = {"rise": 1, "fall": 2}


def check_table(table):
    """The table as a list of (int code, float rise, float fall), checked: two rows or more, codes
    ascending and distinct non-negative integers, delays finite and positive."""
    if table is None:
        raise MeasureError("no delay table")
    rows = []
    for row in table:
        if len(row) != 3:
            raise MeasureError(f"a delay table row has {len(row)} fields, not 3 (code, rise_s, fall_s)")
        code, rise, fall = row
        if isinstance(code, float) and not code.is_integer():
            raise MeasureError(f"code {code} is not an integer")
        try:
            code, rise, fall = int(code), float(rise), float(fall)
        except (TypeError, ValueError):
            raise MeasureError(f"a delay table row is not numbers: {row!r}") from None
        if code < 0:
            raise MeasureError(f"code {code} is negative")
        for value in (rise, fall):
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"code {code}: delay {value!r} is not a finite positive time")
        rows.append((code, rise, fall))
    if len(rows) < 2:
        raise MeasureError(f"a delay table needs two rows or more, not {len(rows)}")
    codes = [r[0] for r in rows]
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise MeasureError("the delay table's codes are not strictly ascending")
    return rows


def column(table, edge):
    if edge not in EDGES:
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    rows = check_table(table)
    return [r[0] for r in rows], [r[EDGES[edge]] for r in rows]


def delay_range(table, edge="fall"):
    """Delay at the highest code less delay at the lowest code, s (the row dtc_range: lowest to highest)."""
    codes, d = column(table, edge)
    return d[-1] - d[0]


def in_use(table, edge="fall", span=SPAN):
    """(end code, a float, interpolated) of the range in use: where the delay first reaches d(0) + span.
    The table must start at code 0 and reach the span."""
    codes, d = column(table, edge)
    if codes[0] != 0:
        raise MeasureError(f"the range in use starts at code 0; the table starts at {codes[0]}")
    target = d[0] + span
    for (c0, d0), (c1, d1) in zip(zip(codes, d), zip(codes[1:], d[1:])):
        if d1 >= target:
            if d1 == d0:
                return float(c1)
            return c0 + (target - d0) / (d1 - d0) * (c1 - c0)
    raise MeasureError(f"the delay spans {(d[-1] - d[0]) * 1e9:.3f} ns over the table, short of the "
                       f"{span * 1e9:.2f} ns range in use")


def endpoint_slope(table, edge="fall", span=SPAN):
    """The endpoint-fit slope over the range in use, s per code (the model's dtc_lsb)."""
    return span / in_use(table, edge, span)


def endpoint_inl(table, edge="fall", span=SPAN):
    """(largest |deviation| in s, its code) of the table rows inside the range in use from the straight
    line through (0, d(0)) and (end code, d(0) + span)."""
    codes, d = column(table, edge)
    end = in_use(table, edge, span)
    slope = span / end
    worst, where = -1.0, None
    for c, v in zip(codes, d):
        if c > end:
            break
        dev = abs(v - (d[0] + slope * c))
        if dev > worst:
            worst, where = dev, c
    return worst, where


def largest_step(table, edge="fall", span=SPAN):
    """(largest |d(k+1) - d(k)| in s, k) over the adjacent code pairs that the table holds inside the
    range in use. Fails when the table holds no adjacent pair there."""
    codes, d = column(table, edge)
    end = in_use(table, edge, span)
    worst, where = -1.0, None
    for (c0, d0), (c1, d1) in zip(zip(codes, d), zip(codes[1:], d[1:])):
        if c1 > end:
            break
        if c1 == c0 + 1 and abs(d1 - d0) > worst:
            worst, where = abs(d1 - d0), c0
    if where is None:
        raise MeasureError("the table holds no pair of adjacent codes inside the range in use")
    return worst, where


def supply_sensitivity(range_nominal, range_low, range_high, step):
    """Largest change of the full-range delay per volt of supply, of the two steps (low: vdd - step,
    high: vdd + step), in s/V. Ranges in s, step in V."""
    values = (range_nominal, range_low, range_high)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise MeasureError(f"supply sensitivity needs three finite positive ranges, not {values!r}")
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"supply step {step!r} is not a positive voltage")
    return max(abs(range_low - range_nominal), abs(range_high - range_nominal)) / step


def figures(table, edge="fall", span=SPAN):
    """The dict of one edge's figures from one table (SI units): range_s, end_code, slope_s, inl_s,
    inl_code, step_s, step_code."""
    inl, inl_code = endpoint_inl(table, edge, span)
    step, step_code = largest_step(table, edge, span)
    return {"range_s": delay_range(table, edge), "end_code": in_use(table, edge, span),
            "slope_s": endpoint_slope(table, edge, span), "inl_s": inl, "inl_code": inl_code,
            "step_s": step, "step_code": step_code}
