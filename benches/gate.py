#!/usr/bin/env python3
"""gate bench: the output gate (clkgate) and the output buffer (outbuf) under asynchronous enable
toggles swept across the clock period, looking for a runt at clk_out.

The circuit, as cells/core.spice wires it: ringbuf's `out` is ck, into clkgate and div2 (its other
load), with the wire loads that cells/core.spice estimates (ck 6 fF, ckb 2 fF, q2 2 fF, gck 2 fF);
clkgate's gck into outbuf, outbuf into 0.2 pF (the specification's load of clk_out). ringbuf's two
inputs come from two bench drivers (benches/lib/drivers.spice, drv: kit inverters with about 1 to
1.5 kohm of output resistance) fed with complementary 800 MHz clocks of 100 ps edges, so that ck has
ringbuf's own edges and drive; divn, which div2 drives in the core, is left out (div2's q2 carries its
wire load only). gate_en comes through a drv as well, from a PWL source whose edges are placed with
no relation to the clock.

The sweep: gate_en toggles every (GAP + 1 / (2 PHASES)) clock periods, so the rising (enable) edges
walk across the period in PHASES equal steps, and the falling (disable) edges walk across it too,
half a step apart from them: 2 PHASES toggles in one transient. Each enable window is about GAP
periods long, longer than the gate's latency (about 1.5 to 2.5 periods on, 1.1 to 2.1 off), so
every window must give one burst of clk_out pulses; the bench checks that it does (a gate that
never opens or never closes fails the bench rather than passing it).

The measurement (pulse_widths, narrowest): clk_out's crossings of vdd/2 split it into high and low
pulses; each whole pulse's width is the time between its two crossings. A pulse that does not
reach the far rail (90 % of vdd for a high pulse, 10 % for a low one) counts as width zero, and a
dip inside a pulse that leaves its rail (crosses 90 % or 10 %) but does not reach vdd/2 counts as a
pulse of the width between its two crossings of that level: both are runts. The first and the
last part of the waveform (before the first and after the last crossing) are not whole pulses and
are left out, and so are pulses that start before JUDGED, two periods before the first enable edge:
the gate has no reset, so its flip-flops start where the operating point leaves them and may pass a
pulse or two until en, low from the start, has gone through them. Widths are shares of the clock period, measured on ck over the same run.

Prints (the specification's figure):
  min_pulse_pct   narrowest high or low pulse of clk_out, as a share of the clock period, over every
                  toggle of the run at 50 % input duty (the ring's duty); at a corner that sits at one
                  end of the temperature range (-40 or 125 C) a second 50 % run at the other end, same
                  process and supply, is judged too, and the figure is the narrower of the two
and, as notes, the gate's latencies and the clock's measured duty.

The decks and their length: one deck at 50 % input duty at the corner, and one more at the other
end of the temperature range for a corner at one end (1 deck at tt, 2 at ss_hot and at ff_cold).
Each runs to FIRST + ((2 PHASES - 1) (GAP + 1 / (2 PHASES)) + TAIL) periods: 12 ns + 63 x 5.016 x
1.25 ns + 10 ns, about 417 ns, at a largest step of 10 ps (STEP). Why that long: the row asks for at
least 16 enable phases each way and 32 are swept, a phase step of 1/32 of the period (39 ps), so that
a runt window a few tens of ps of enable phase wide is still met; each window of GAP = 5 periods
outlasts the gate's latency on (1.8 to 2.8 periods at tt) and off (1.4 to 2.3) and leaves a burst of
about GAP whole pulses to check between them; FIRST flushes the synchroniser (the gate has no reset),
and TAIL lets the last window close. At tt the deck takes about 80 s of ngspice CPU; the planted
fault gate_latch_phase (the retiming latch on the wrong clock phase) reads 19.17 % there, against
49.28 % without it.

Left out of the sign-off's run: the same sweep at 40 % and 60 % input duty (the high pulses are 40
and 60 % of the period by construction, each given against ck's own narrowest pulse). They gave notes
only, and no row reads them; with GATE_DUTIES set (make gate-duties, mk/gate.mk) the bench runs them
beside the 50 % decks at each temperature and prints them as notes, as it did before.

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. It exits non-zero when a simulation or a measure fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError, crossings  # noqa: E402
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from vco import simulate, netlist_kind  # noqa: E402  (the benches' one ngspice runner)
from sim import runner  # noqa: E402  (the plain ngspice runner)

F_CK = 800e6
T_CK = 1 / F_CK
PHASES = 32            # enable edges of each direction, in equal steps across the period
GAP = 5                # whole clock periods between toggles (plus 1 / (2 PHASES) of a period)
START = 1e-9           # the clock's first edge
FIRST = 12e-9          # the first enable edge: ten clock periods flush the synchroniser first
JUDGED = FIRST - 2 * 1.25e-9   # pulses that start before this are the gate's power-up state, not judged
TAIL = 8               # clock periods after the last toggle
STEP = 10e-12          # largest time step: 125 points a clock period (5 ps moved the figure by 0.02 %)
EDGE = 100e-12         # edges of the bench's sources (the drivers sharpen them)
DUTIES = (0.5,)          # the row's duty: the ring's
EXTRA_DUTIES = (0.4, 0.6)  # notes only: run with GATE_DUTIES set (make gate-duties)
RAIL = 0.1             # a pulse reaches its rail within this share of vdd
BURST_GAP = 1.5        # low time, in periods, that separates two bursts


def need(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"gate bench: ${name} is not set (run it through signoff)")
    return value


# ---- the measurement --------------------------------------------------------------------------

def pulse_widths(t, y, vdd):
    """Every whole pulse of y: a list of (start, width, kind), kind 'high' or 'low', start and
    width in seconds, in time order. Runts: a pulse that does not reach its far rail (within RAIL of
    vdd or of 0) has width 0; a dip inside a pulse that leaves its rail but does not cross vdd/2 is a
    pulse of its own, of the other kind, as wide as the time between its crossings of that rail level."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("a pulse measurement needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("a pulse measurement was given a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("a pulse measurement needs rising time")
    if not vdd > 0:
        raise MeasureError(f"a pulse measurement needs a positive supply, not {vdd}")
    mid, hi, lo = vdd / 2, vdd * (1 - RAIL), vdd * RAIL
    events = sorted([(x, "rise") for x in crossings(t, y, mid, "rise")] +
                    [(x, "fall") for x in crossings(t, y, mid, "fall")])
    out = []
    for (a, how), (b, _) in zip(events, events[1:]):
        kind = "high" if how == "rise" else "low"
        inside = (t > a) & (t < b)
        seg_t, seg_y = t[inside], y[inside]
        far = hi if kind == "high" else lo
        reached = seg_y.size > 0 and (seg_y.max() >= far if kind == "high" else seg_y.min() <= far)
        if not reached:
            out.append((a, 0.0, kind))
            continue
        out.append((a, b - a, kind))
        if seg_y.size < 2:
            continue
        # dips that leave the rail inside this pulse and come back
        leave = crossings(seg_t, seg_y, far, "fall" if kind == "high" else "rise")
        back = crossings(seg_t, seg_y, far, "rise" if kind == "high" else "fall")
        for x in leave:
            later = back[back > x]
            if later.size:
                out.append((x, later[0] - x, "low" if kind == "high" else "high"))
    out.sort()
    return out


def narrowest(pulses, period):
    """The narrowest pulse as (share of the period in %, kind, start)."""
    if not period > 0:
        raise MeasureError(f"a clock period must be positive, not {period}")
    if not pulses:
        raise MeasureError("the output has no whole pulse")
    start, width, kind = min(pulses, key=lambda p: (p[1], p[0]))
    return width / period * 100, kind, start


def bursts(pulses, period):
    """Groups of high pulses separated by low pulses longer than BURST_GAP periods: a list of
    (first rise, last fall, number of high pulses)."""
    out, open_ = [], False
    for start, width, kind in pulses:
        if kind == "low":
            if width > BURST_GAP * period:
                open_ = False
            continue
        if open_:
            out[-1] = (out[-1][0], start + width, out[-1][2] + 1)
        else:
            out.append((start, start + width, 1))
            open_ = True
    return out


def clock_period(t, y, vdd, start, stop):
    """Mean period of y's rising vdd/2 crossings in [start, stop], and its mean high share."""
    rise = crossings(t, y, vdd / 2, "rise")
    fall = crossings(t, y, vdd / 2, "fall")
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 3:
        raise MeasureError(f"the clock has only {rise.size} rising edges in the run")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    highs = []
    for r in rise[:-1]:
        after = fall[fall > r]
        if after.size:
            highs.append(after[0] - r)
    if not highs:
        raise MeasureError("the clock has no falling edge after a rising one")
    return period, float(np.mean(highs)) / period


def phase_gap(times, ck_rises, period):
    """Largest circular gap, as a share of the period, between the phases (after the preceding ck
    rising edge) at which the given edge times fall."""
    ck_rises = np.sort(np.asarray(ck_rises, float))
    times = np.asarray(times, float)
    if times.size < 2:
        raise MeasureError(f"a phase sweep needs two edges or more, not {times.size}")
    j = np.searchsorted(ck_rises, times) - 1
    if np.any(j < 0):
        raise MeasureError("an enable edge comes before the clock's first edge")
    phase = np.sort(((times - ck_rises[j]) / period) % 1.0)
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1.0]]))
    return float(gaps.max())


def toggles():
    """Times of the enable source's edges (their 50 % points): on, off, on, ..., 2 PHASES of them."""
    step = (GAP + 1 / (2 * PHASES)) * T_CK
    return [FIRST + k * step for k in range(2 * PHASES)]


def judge(t, ck, out, en, vdd, edges):
    """Figures of one run: the narrowest pulse, the bursts checked against the enable windows,
    the latencies, and the phases at which gate_en's edges (after its driver) met ck. Fails when a
    window gives no burst or one that does not follow it, or when the edges leave a gap in the
    period wider than 1.5 / PHASES."""
    period, duty = clock_period(t, ck, vdd, START, t[-1])
    ck_rises = crossings(t, ck, vdd / 2, "rise")
    gaps = {}
    for how in ("rise", "fall"):
        seen = crossings(t, en, vdd / 2, how)
        if seen.size != len(edges) // 2:
            raise MeasureError(f"gate_en {how}s {seen.size} times, not {len(edges) // 2}")
        gaps[how] = phase_gap(seen, ck_rises, period)
        if gaps[how] > 1.5 / PHASES:
            raise MeasureError(f"gate_en's {how} edges leave {gaps[how] * 100:.1f} % of the period unswept")
    every = pulse_widths(t, out, vdd)
    pulses = [p for p in every if p[0] >= JUDGED]
    early = sum(1 for p in every if p[0] < JUDGED and p[2] == "high")
    pct, kind, where = narrowest(pulses, period)
    found = bursts(pulses, period)
    ons, offs = edges[0::2], edges[1::2]
    if len(found) != len(ons):
        raise MeasureError(f"{len(ons)} enable windows gave {len(found)} bursts of output pulses")
    lat_on, lat_off = [], []
    for (a, b, n), on, off in zip(found, ons, offs):
        if not (on < a < on + 4 * period and off < b < off + 4 * period):
            raise MeasureError(f"the burst from {a * 1e9:.3f} to {b * 1e9:.3f} ns does not follow the"
                               f" enable window {on * 1e9:.3f} to {off * 1e9:.3f} ns")
        if not GAP - 3 <= n <= GAP + 2:
            raise MeasureError(f"the enable window at {on * 1e9:.3f} ns gave {n} pulses, not about {GAP}")
        lat_on.append((a - on) / period)
        lat_off.append((b - off) / period)
    highs = [p[1] for p in pulses if p[2] == "high"]
    lows = [p[1] for p in pulses if p[2] == "low"]
    return {"min_pulse_pct": pct, "kind": kind, "where": where, "period": period, "duty": duty,
            "high_min_pct": min(highs) / period * 100 if highs else 0.0,
            "low_min_pct": min(lows) / period * 100 if lows else 0.0,
            "bursts": len(found), "early": early, "phase_gap": max(gaps.values()), "lat_on": (min(lat_on), max(lat_on)),
            "lat_off": (min(lat_off), max(lat_off))}


# ---- the deck -----------------------------------------------------------------------------------

def deck(duty, edges, stop, data, temp=None):
    """The bench's deck; temp, when given, overrides the corner header's temperature (a later .temp
    line wins in ngspice)."""
    root = os.getcwd()
    width = duty * T_CK - EDGE
    points = ["0 0"]
    state = 0
    for x in edges:
        state = 1 - state
        a, b = x - EDGE / 2, x + EDGE / 2
        points.append(f"{a:.6g} {'{vdd}' if state == 0 else '0'}")
        points.append(f"{b:.6g} {'{vdd}' if state == 1 else '0'}")
    lines = [
        f"* gate bench: clkgate and outbuf at 800 MHz, {duty * 100:.0f} % input duty, {PHASES} enable phases each way",
        f'.include "{need("SIGNOFF_HEADER")}"',
        f'.include "{need("SIGNOFF_NETLIST")}"',
        f'.include "{root}/benches/lib/drivers.spice"',
    ] + ([f".temp {temp:g}"] if temp is not None else []) + [
        "Vdd vdd 0 {vdd}",
        "* the bench's drivers have a supply of their own",
        "Vdrv vdrv 0 {vdd}",
        f"Vckp s_p 0 PULSE(0 {{vdd}} {START - EDGE / 2:.6g} {EDGE:.4g} {EDGE:.4g} {width:.6g} {T_CK:.6g})",
        f"Vckn s_n 0 PULSE({{vdd}} 0 {START - EDGE / 2:.6g} {EDGE:.4g} {EDGE:.4g} {width:.6g} {T_CK:.6g})",
        "Xd_p s_p rp vdrv 0 drv",
        "Xd_n s_n rn vdrv 0 drv",
        "Ven s_en 0 PWL(" + " ".join(points) + ")",
        "Xd_en s_en gate_en vdrv 0 drv",
        "Xrbuf rp rn ck ckb vdd 0 ringbuf",
        "Xdiv2 ck q2 q2b vdd 0 div2",
        "Xgate ck gate_en gck vdd 0 clkgate",
        "Xobuf gck clk_out vdd 0 outbuf",
        "Cload clk_out 0 0.2p",
        "* wire loads as cells/core.spice estimates them",
        "cw_ck ck 0 6f",
        "cw_ckb ckb 0 2f",
        "cw_q2 q2 0 2f",
        "cw_gck gck 0 2f",
        ".options method=trap",
        f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data} v(ck) v(clk_out) v(gate_en)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, duty, vdd, temp=None):
    edges = toggles()
    stop = edges[-1] + TAIL * T_CK
    name = f"gate_{duty * 100:.0f}" + ("" if temp is None else f"_{temp:g}C")
    waves = simulate(name, deck(duty, edges, stop, "DATAFILE", temp), folder, ["ck", "out", "en"])
    t, ck = waves["ck"]
    _, out = waves["out"]
    _, en = waves["en"]
    return judge(t, ck, out, en, vdd, edges)


def other_end(temp):
    """The other end of the specification's temperature range, for a corner at one end; else None."""
    return {-40.0: 125.0, 125.0: -40.0}.get(temp)


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    temp = float(need("SIGNOFF_TEMP"))
    temps = [temp] + ([other_end(temp)] if other_end(temp) is not None else [])
    duties = DUTIES + (EXTRA_DUTIES if os.environ.get("GATE_DUTIES") else ())
    # every run side by side (one thread each, at most three at once: sim/runner.py)
    plan = [(k, at, duty) for k, at in enumerate(temps) for duty in duties]
    done = runner.run_all([lambda k=k, at=at, duty=duty: run(folder, duty, vdd, None if k == 0 else at)
                           for k, at, duty in plan])
    got = {(at, duty): g for (_, at, duty), g in zip(plan, done)}
    print(f"* gate bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C,"
          f" vdd {vdd} V ({netlist_kind()}): clkgate and outbuf into 0.2 pF, ck from ringbuf at 800 MHz,"
          f" {2 * PHASES} enable toggles a run ({PHASES} phases each way)"
          + (f"; the same process and supply at {temps[1]:g} C too" if len(temps) > 1 else ""))
    if duties == DUTIES:
        print("* 40 % and 60 % input duty: not run here (no row reads them; make gate-duties runs them)")
    for (at, duty), g in got.items():
        print(f"* {at:g} C, input duty {duty * 100:.0f} % (ck {g['duty'] * 100:.1f} %, period {g['period'] * 1e12:.1f} ps):"
              f" {g['bursts']} bursts, widest unswept phase gap {g['phase_gap'] * 100:.1f} % of the period;"
              f" narrowest high {g['high_min_pct']:.2f} %, low {g['low_min_pct']:.2f} % of the period;"
              f" latency on {g['lat_on'][0]:.2f} to {g['lat_on'][1]:.2f},"
              f" off {g['lat_off'][0]:.2f} to {g['lat_off'][1]:.2f} periods; {g['early']} pulses before the"
              f" first enable edge (the gate's power-up state; it has no reset), not judged")
    for (at, duty), g in got.items():
        if duty == DUTIES[0]:
            continue
        ck_min = min(g["duty"], 1 - g["duty"]) * 100
        print(f"* {at:g} C, input duty {duty * 100:.0f} %: narrowest output pulse {g['min_pulse_pct']:.2f} %"
              f" ({g['kind']}) against ck's narrowest {ck_min:.2f} %: {g['min_pulse_pct'] / ck_min * 100:.1f} % of it")
    at, g = min(((at, got[(at, DUTIES[0])]) for at in temps), key=lambda x: x[1]["min_pulse_pct"])
    print(f"* narrowest at 50 % duty: {g['min_pulse_pct']:.2f} %, a {g['kind']} pulse at {g['where'] * 1e9:.3f} ns,"
          f" {at:g} C")
    print(f"min_pulse_pct = {g['min_pulse_pct']:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except MeasureError as error:
        sys.exit(f"gate bench: {error}")
