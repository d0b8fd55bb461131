#!/usr/bin/env python3
"""iso bench: how much of the isolation buffer's output slope at the zero crossing the drawing keeps.

The slope of isobuf's differential output at its zero crossings is the sampled detector's gain; the
row (iso_slope) is the extracted buffer's slope as a share of its schematic's, both in the same
surroundings.

The circuit, twice in one deck (one copy with the extracted isobuf from $SIGNOFF_NETLIST, one with
the schematic build/cells/isobuf.spice, renamed isobuf_sch in a copy written into $SIGNOFF_DIR):
- Drive: the ring itself, not a stand-in. Three schematic ring_stage cells connected as in
  cells/ring.spice (outputs of one stage into the next, the last back into the first), with the
  one-cell ring's wire loads (the product's ring has two cells a position: its edges into the buffer
  are somewhat steeper than this ring's; the row is the extracted buffer's slope against its
  schematic's, both driven alike), starved by the bench's own mirror: an ideal reference current into copies of the
  band array's output diodes XMDN, XMDM, XMDP and its filter capacitors XCFN, XCFP (as in
  build/cells/band_array.spice). Each buffer has its own identical ring, and each ring's current is
  set so that it runs at 800 MHz at the corner with its own buffer on it (see below). ringbuf (the
  schematic) is on the ring's outputs as in cells/core.spice, its outputs with the core's wire loads
  (6 fF on ck, 2 fF on ckb). div2 and clkgate, which hang on ck behind ringbuf's two inverters, are
  left out: in a 16 ns profile of this deck at tt (schematic and extracted copies, 2026-12-19) they
  moved the rings' frequency by less than 0.01 % and cost half the deck's time.
- Load, as cells/core.spice has it: the core's wire loads (3 fF on rop/ron, 2 fF on isop/ison); the
  sampler schematic, smp/smpb from 50 MHz bench clocks (100 ps edges, 50 ohm) through the project's
  drivers (benches/lib/drivers.spice drv), tracking half of each period; its vsp/vsn into the
  high-pass (its common mode vcm from a bench level standing for VL, vdd / 3 as vref makes it,
  through 10 kohm) and into the first pump, the sscp schematic; the high-pass's outputs into the
  second pump. The pumps run from ideal 20 uA references into their ib pins (the bias block's
  share), enabled, their pump window held shut (pul low, pulb high, through drivers: the pumps'
  inputs load vsp/vsn all the same, and the sampler holds while a window would be open), their
  outputs into a level at vdd / 2 through 16 kohm (the loop filter's series resistor).
- isobuf's enable and the pumps' through drivers, held high.

Runs (one ngspice process at a time, one thread each), a fixed count:
1. sweep: both rings' reference current ramps down from I_HIGH to I_LOW over SWEEP_RAMP; the
   frequency of each cycle against the current at its middle gives, for each ring, the current of
   800 MHz and df/dI there.
2. trim: both rings held at those currents for TRIM_STOP; each ring's frequency is measured after
   TRIM_SETTLE, and one secant step from the sweep's df/dI corrects its current.
3. measure: both rings held at the corrected currents for MEASURE_STOP; after SETTLE (the coupling
   capacitors' bias and the ring's start), over one whole sampling period (MEASURE_SPAN, which holds
   a track and a hold phase), each buffer's differential output v(isop) - v(ison) gives its slope at
   every zero crossing (the derivative, at the crossing, of a cubic fitted over +-FIT_FRACTION of a
   ring period), averaged over the rising crossings and over the falling ones, and those two means
   averaged. The crossings within SAMPLE_GUARD of an edge of the sampling clock are left out: there
   the sampler's switches kick the outputs (charge injection and clock feed-through, the kick-back
   that the buffer is there to keep off the ring), and a crossing inside a kick reads up to twice
   the slope, or half, by the chance of where the ring's phase falls against the clock. Each ring
   must run within F_TOL of 800 MHz here, or the bench fails.

What the figure holds (the whole run of signoff/isobuf.toml on layout commit fd2b21a, 2026-12-19,
data of build/signoff/isobuf/spec/iso): the extracted buffer loads its ring more (5 to 6 % more
reference current for 800 MHz, and the ring's own differential slope at its crossings 6 to 7 % lower
than with the schematic's buffer), and its gates pass on less of that slope (probed at ss_hot,
-40 C: 0.81 of the ring's slope at the gates against 0.87, from the drawn capacitance on ga/gb
against the 38 fF coupling capacitors; 12 % less slope at the gates in all). The pair switches
hard (each gate swings about 1.4 V), so the output's slope at the crossing follows the tail current
and the output's load more than the gates' slope, and slope_pct ranged 92 to 103 % over the corners
and temperature ends. The extracted transistors carry no nrd/nrs, where the schematic's carry 0.29/W
squares on source and drain: that alone puts up to 1.5 % more current through the extracted buffer
(operating point at ss_hot, -40 C: outputs at 0.4249 V extracted, 0.4188 V schematic, 0.4248 V for
the schematic with its nrd/nrs taken out), which the figure includes.

Time: about 100 s a corner and temperature with one thread (the sweep 35 ns, the trim 12 ns, the
measuring run 35.5 ns, with the two copies in each deck).

Prints:
  slope_pct        100 * (extracted slope) / (schematic slope)
  slope_ext_v_ns   the extracted buffer's mean slope at its crossings, V/ns
  slope_sch_v_ns   the schematic buffer's, V/ns
  f_ring_ext_mhz   the frequency of the ring driving the extracted buffer, in the measuring run
  f_ring_sch_mhz   the same for the schematic's
  i_ring_ext_ua, i_ring_sch_ua   the reference currents the trim gave
and, as comments, the rising and falling slopes apart, the crossings used and left out, and each
output's swing and common mode.

Run by signoff (a command bench): it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_VDD, and exits non-zero when a simulation or a measurement fails.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, crossings, mean_frequency  # noqa: E402
import vco  # noqa: E402
from sim import runner  # noqa: E402  (the plain ngspice runner)

TARGET = 800e6
F_TOL = 0.005          # each ring within 0.5 % of 800 MHz in the measuring run
F_SMP = 50e6           # sampling clock
I_HIGH = 0.9e-3        # the sweep's reference current, from ...
I_LOW = 0.15e-3        # ... down to (800 MHz took 361 to 381 uA at tt, 27 C)
SWEEP_START = 5e-9     # the ramp starts once the ring runs (it starts within about 3 ns at I_HIGH)
SWEEP_RAMP = 30e-9
SWEEP_NEAR = 0.15      # the sweep's cycles within 15 % of 800 MHz give the line through them
TRIM_SETTLE = 6e-9
TRIM_STOP = 12e-9
SETTLE = 15e-9         # the coupling network (about 2.5 ns) and the ring's start: slopes settled
                       # within 0.3 % by 12 ns at tt
MEASURE_SPAN = 20e-9   # one whole sampling period: as long tracking as holding
MEASURE_STOP = SETTLE + MEASURE_SPAN + 0.5e-9
SAMPLE_GUARD = 0.8e-9  # crossings this close to a sampling clock edge are left out (see above): at tt
                       # a crossing 0.1 ns after an edge read twice the slope, one 0.7 ns after it 3 to 8 % low
STEP = 16e-12          # largest time step: 78 points a cycle at 800 MHz
FIT_FRACTION = 0.1     # the slope's cubic is fitted over +-0.1 of a ring period round each crossing
COPIES = {"ext": "isobuf", "sch": "isobuf_sch"}
NEXT_CELLS = ("ring_stage", "ringbuf", "sampler", "hpf", "sscp")

# the band array's output diodes and filter capacitors (build/cells/band_array.spice)
MIRROR = """\
XMDN_{k} bn_{k} bn_{k} 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' \
as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' \
nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDM_{k} bp_{k} bn_{k} 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' \
as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' \
nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDP_{k} bp_{k} bp_{k} vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=64 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' \
as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' \
nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCFN_{k} bn_{k} 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XCFP_{k} vdd bp_{k} sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
"""

# one copy: ring, its loads, the buffer under test and its loads; {k} names the copy
COPY = """\
* ---- copy {k}: {cell}
Iref_{k} vdd bn_{k} {iref}
{mirror}\
xs1_{k} rop_{k} ron_{k} r1p_{k} r1n_{k} bn_{k} bp_{k} vdd 0 ring_stage
xs2_{k} r1p_{k} r1n_{k} r2p_{k} r2n_{k} bn_{k} bp_{k} vdd 0 ring_stage
xs3_{k} r2p_{k} r2n_{k} rop_{k} ron_{k} bn_{k} bp_{k} vdd 0 ring_stage
* the ring's wire loads (cells/ring.spice) and the core's on rop/ron (cells/core.spice)
cr1p_{k} r1p_{k} 0 4f
cr1n_{k} r1n_{k} 0 4f
cr2p_{k} r2p_{k} 0 4f
cr2n_{k} r2n_{k} 0 4f
crop_{k} rop_{k} 0 4f
cron_{k} ron_{k} 0 4f
cbn_{k} bn_{k} 0 10f
cbp_{k} bp_{k} 0 10f
cw_rop_{k} rop_{k} 0 3f
cw_ron_{k} ron_{k} 0 3f
* ringbuf on the ring as in the core, with the core's wire loads on its outputs
Xrbuf_{k} rop_{k} ron_{k} ck_{k} ckb_{k} vdd 0 ringbuf
cw_ck_{k} ck_{k} 0 6f
cw_ckb_{k} ckb_{k} 0 2f
* the buffer under test
Xiso_{k} rop_{k} ron_{k} isop_{k} ison_{k} en vdd 0 {cell}
cw_isop_{k} isop_{k} 0 2f
cw_ison_{k} ison_{k} 0 2f
* the sampler, its clocks through their own drivers
Xd_smp_{k} smp_src smp_{k} vdd 0 drv
Xd_smpb_{k} smpb_src smpb_{k} vdd 0 drv
cw_smp_{k} smp_{k} 0 4f
cw_smpb_{k} smpb_{k} 0 4f
Xsmp_{k} isop_{k} ison_{k} smp_{k} smpb_{k} vsp_{k} vsn_{k} vdd 0 sampler
cw_vsp_{k} vsp_{k} 0 4f
cw_vsn_{k} vsn_{k} 0 4f
* the high-pass, its common mode from the bench's VL
Rvl_{k} vl_src vl_{k} 10k
cw_vl_{k} vl_{k} 0 15f
Xhpf_{k} vsp_{k} vsn_{k} vl_{k} hpp_{k} hpn_{k} 0 hpf
cw_hpp_{k} hpp_{k} 0 2f
cw_hpn_{k} hpn_{k} 0 2f
* both pumps, window shut, into the level that stands for vctrl
Iib1_{k} vdd ib1_{k} 20u
Iib2_{k} vdd ib2_{k} 20u
Xcp1_{k} vsp_{k} vsn_{k} pul pulb ss_en ib1_{k} po_{k} vdd 0 sscp
Xcp2_{k} hpp_{k} hpn_{k} pul pulb ss_en ib2_{k} po_{k} vdd 0 sscp
Rpo_{k} po_{k} vctl 16k
cw_po_{k} po_{k} 0 20f
"""


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run it through signoff)")
    return value


# ---------------------------------------------------------------------------------------------
# Figures from waveforms (pure functions; tests/test_iso.py)
# ---------------------------------------------------------------------------------------------

def crossing_slopes(t, y, edge, half):
    """The slope dy/dt at each zero crossing of y of one direction (edge: rise or fall): the
    derivative at the crossing of a cubic least-squares fit to the points within +-half of it.
    Crossings whose window runs off the data are left out. Returns (times, slopes)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not half > 0:
        raise MeasureError(f"the fit's half-window must be positive, not {half}")
    times = crossings(t, y, 0.0, edge)
    out_t, out_s = [], []
    for tc in times:
        if tc - half < t[0] or tc + half > t[-1]:
            continue
        keep = (t >= tc - half) & (t <= tc + half)
        if np.count_nonzero(keep) < 6:
            raise MeasureError(f"only {np.count_nonzero(keep)} points within {half:.3g} s of the crossing at "
                               f"{tc:.6g} s: too few for the slope's fit")
        x = (t[keep] - tc) / half
        coef = np.polyfit(x, y[keep], 3)
        out_t.append(tc)
        out_s.append(coef[2] / half)       # d/dt of the cubic at x = 0
    return np.array(out_t), np.array(out_s)


def mean_slope(t, y, start, stop, half, least=3, avoid=(), guard=0.0):
    """Mean slope of y at its zero crossings within [start, stop], leaving out those within guard
    of any time in avoid (the sampling clock's edges): (mean of the rising crossings' slopes, mean
    of the falling crossings' |slope|, the mean of those two, {edge: (crossings used, left out)}).
    Each direction needs at least `least` crossings, every rising slope positive and every falling
    one negative."""
    if not stop > start:
        raise MeasureError("the measuring window is empty")
    if guard < 0:
        raise MeasureError("the guard round the clock edges can't be negative")
    avoid = np.asarray(avoid, float)
    means, counts = [], {}
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        times, slopes = crossing_slopes(t, y, edge, half)
        inside = (times >= start) & (times <= stop)
        if avoid.size:
            near = np.min(np.abs(times[:, None] - avoid[None, :]), axis=1) <= guard
        else:
            near = np.zeros(times.size, bool)
        use = slopes[inside & ~near]
        counts[edge] = (int(use.size), int(np.count_nonzero(inside & near)))
        if use.size < least:
            raise MeasureError(f"only {use.size} {edge} crossings between {start:.4g} s and {stop:.4g} s"
                               " away from the clock edges")
        if not np.all(np.isfinite(use)) or np.any(sign * use <= 0):
            raise MeasureError(f"a {edge} crossing's slope has the wrong sign or is not finite")
        means.append(float(np.mean(sign * use)))
    return means[0], means[1], 0.5 * (means[0] + means[1]), counts


def slope_pct(ext, sch):
    """100 * ext / sch: the extracted slope as a share of the schematic's."""
    if not (np.isfinite(ext) and np.isfinite(sch) and ext > 0 and sch > 0):
        raise MeasureError(f"the slopes must be positive and finite: extracted {ext}, schematic {sch}")
    return 100.0 * ext / sch


def swing(t, y, start, stop):
    """Peak-to-peak of y within [start, stop]."""
    keep = (np.asarray(t) >= start) & (np.asarray(t) <= stop)
    if not keep.any():
        raise MeasureError("no point in the window")
    v = np.asarray(y)[keep]
    return float(v.max() - v.min())


def sweep_current(t, d, current, target=TARGET, start=0.0, near=SWEEP_NEAR):
    """From a sweep: each cycle's frequency (rising crossings of d after start) against the reference
    current at the cycle's middle (current: a function of time). Returns (the current of `target`,
    df/dI there), from a straight line through the cycles within `near` (a share) of the target on
    either side. The cycles must pass the target."""
    edges = crossings(t, d, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasureError(f"the sweep has only {edges.size} cycles")
    f = 1.0 / np.diff(edges)
    i = np.array([current(x) for x in 0.5 * (edges[1:] + edges[:-1])])
    if not (f.min() < target < f.max()):
        raise MeasureError(f"the sweep ({f.min() / 1e6:.1f} to {f.max() / 1e6:.1f} MHz) does not pass "
                           f"{target / 1e6:g} MHz")
    close = np.abs(f / target - 1) <= near
    if np.count_nonzero(close) < 3:
        raise MeasureError(f"fewer than three cycles of the sweep within {near * 100:g} % of the target")
    slope, icept = np.polyfit(i[close], f[close], 1)
    if not slope > 0:
        raise MeasureError("the ring's frequency does not rise with its current")
    return (target - icept) / slope, slope


def trimmed(i_now, f_now, slope, target=TARGET):
    """One secant step: the current that moves f_now to the target along df/dI = slope."""
    if not (i_now > 0 and f_now > 0 and slope > 0):
        raise MeasureError("a trim step needs a positive current, frequency and slope")
    out = i_now + (target - f_now) / slope
    if not out > 0:
        raise MeasureError(f"the trim step gives a current of {out:.4g} A")
    return out


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def schematic_copy(folder):
    """build/cells/isobuf.spice with its subcircuit renamed isobuf_sch, written into folder."""
    src = os.path.join(ROOT, "build", "cells", "isobuf.spice")
    try:
        with open(src) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {src} (make cells): {error}") from None
    heads = [n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", "isobuf"]]
    if len(heads) != 1:
        raise MeasureError(f"{src} holds {len(heads)} .subckt isobuf lines, not one")
    words = lines[heads[0]].split()
    words[1] = COPIES["sch"]
    lines[heads[0]] = " ".join(words)
    path = os.path.join(folder, "isobuf_sch.spice")
    with open(path, "w") as handle:
        handle.write("* isobuf's schematic (build/cells/isobuf.spice), renamed for the iso bench\n")
        handle.write("\n".join(lines) + "\n")
    return path


def includes(folder):
    netlist = need("SIGNOFF_NETLIST")
    if not vco._has_subckt(netlist, "isobuf"):
        raise MeasureError(f"{netlist} has no subcircuit isobuf")
    lines = [f'.include "{need("SIGNOFF_HEADER")}"', f'.include "{netlist}"',
             f'.include "{schematic_copy(folder)}"', f'.include "{ROOT}/benches/lib/drivers.spice"']
    for cell in NEXT_CELLS:
        path = os.path.join(ROOT, "build", "cells", f"{cell}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is not built (make cells)")
        lines.append(f'.include "{path}"')
    return lines


def deck(folder, title, irefs, stop, probes):
    """The deck of both copies; irefs: {copy: the reference current's source text}."""
    t_smp = 1 / F_SMP
    lines = [f"* iso bench: {title}", *includes(folder),
             "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "* 50 MHz sampling clocks: smp tracks in the first half of each period",
             f"Vsmp smp_g 0 PULSE(0 {{vdd}} 0 100p 100p {t_smp / 2 - 100e-12:.6g} {t_smp:.6g})",
             f"Vsmpb smpb_g 0 PULSE({{vdd}} 0 0 100p 100p {t_smp / 2 - 100e-12:.6g} {t_smp:.6g})",
             "Rsmp smp_g smp_src 50", "Rsmpb smpb_g smpb_src 50",
             "Xd_en hi en vdd 0 drv", "Xd_ss hi ss_en vdd 0 drv",
             "Xd_pul lo pul vdd 0 drv", "Xd_pulb hi pulb vdd 0 drv",
             "Vvl vl_src 0 {vdd / 3}", "Vctl vctl_g 0 {vdd / 2}", "Rctl vctl_g vctl 100"]
    ic = []
    for k, cell in COPIES.items():
        lines.append(COPY.format(k=k, cell=cell, iref=irefs[k], mirror=MIRROR.format(k=k)))
        ic += [f"v(r1p_{k})={{vdd}}", f"v(r1n_{k})=0"]
    lines += ["* the first stage held apart at the operating point, so that each ring starts at once",
              ".ic " + " ".join(ic),
              ".options method=trap minbreak=1e-13",
              f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              ".control", "set num_threads=1", "run",
              "wrdata DATAFILE " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_probes():
    return [f"{n}_{k}" for k in COPIES for n in ("rop", "ron")]


def sweep(folder):
    """Run 1: the reference currents ramped down; returns {copy: (current of 800 MHz, df/dI)}."""
    t0, t1 = SWEEP_START, SWEEP_START + SWEEP_RAMP
    src = f"PWL(0 {I_HIGH:.6g} {t0:.6g} {I_HIGH:.6g} {t1:.6g} {I_LOW:.6g})"
    probes = ring_probes()
    waves = vco.simulate("iso_sweep", deck(folder, "the reference currents ramped", {k: src for k in COPIES},
                                           t1, probes), folder, probes)

    def current(x):
        return float(np.interp(x, [t0, t1], [I_HIGH, I_LOW]))

    out = {}
    for k in COPIES:
        t, p = waves[f"rop_{k}"]
        _, n = waves[f"ron_{k}"]
        out[k] = sweep_current(t, p - n, current, start=t0)
    return out


def held(folder, name, currents, stop, probes):
    texts = {k: f"DC {currents[k]:.6g}" for k in COPIES}
    title = "reference currents " + ", ".join(f"{k} {currents[k] * 1e6:.2f} uA" for k in COPIES)
    return vco.simulate(name, deck(folder, title, texts, stop, probes), folder, probes)


def ring_frequency(waves, k, start, stop):
    t, p = waves[f"rop_{k}"]
    _, n = waves[f"ron_{k}"]
    return mean_frequency(crossings(t, p - n, 0.0, "rise"), start, stop)


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    first = sweep(folder)
    currents = {k: first[k][0] for k in COPIES}
    waves = held(folder, "iso_trim", currents, TRIM_STOP, ring_probes())
    f_trim = {k: ring_frequency(waves, k, TRIM_SETTLE, TRIM_STOP) for k in COPIES}
    currents = {k: trimmed(currents[k], f_trim[k], first[k][1]) for k in COPIES}
    probes = ring_probes() + [f"{n}_{k}" for k in COPIES for n in ("isop", "ison")]
    waves = held(folder, "iso_measure", currents, MEASURE_STOP, probes)
    a, b = SETTLE, SETTLE + MEASURE_SPAN
    edges = np.arange(0.0, MEASURE_STOP + 1e-12, 0.5 / F_SMP)     # smp and smpb switch together
    got = {}
    for k in COPIES:
        f = ring_frequency(waves, k, a, b)
        if abs(f / TARGET - 1) > F_TOL:
            raise MeasureError(f"the ring of copy {k} runs at {f / 1e6:.2f} MHz after its trim, more than "
                               f"{F_TOL * 100:g} % off {TARGET / 1e6:g} MHz")
        t, p = waves[f"isop_{k}"]
        _, n = waves[f"ison_{k}"]
        rise, fall, mean, counts = mean_slope(t, p - n, a, b, FIT_FRACTION / f, avoid=edges, guard=SAMPLE_GUARD)
        keep = (t >= a) & (t <= b)
        got[k] = dict(f=f, rise=rise, fall=fall, mean=mean, counts=counts, swing=swing(t, p - n, a, b),
                      cm=float(np.mean(((p + n) / 2)[keep])))
    print(f"* iso bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
          f" vdd {vdd} V: ext = the extracted isobuf ($SIGNOFF_NETLIST), sch = its schematic; slopes over"
          f" {a * 1e9:g} to {b * 1e9:g} ns")
    for k in COPIES:
        g = got[k]
        used = ", ".join(f"{e} {u} used, {o} left out by the clock edges" for e, (u, o) in g["counts"].items())
        print(f"* {k}: sweep {first[k][0] * 1e6:.2f} uA for 800 MHz ({first[k][1] / 1e12:.3f} MHz/uA), trim run "
              f"{f_trim[k] / 1e6:.2f} MHz; measured at {currents[k] * 1e6:.2f} uA: ring {g['f'] / 1e6:.2f} MHz, "
              f"slope rising {g['rise'] / 1e9:.4f} falling {g['fall'] / 1e9:.4f} V/ns ({used}), differential swing "
              f"{g['swing']:.4f} V pk-pk, output common mode {g['cm']:.4f} V")
    print(f"slope_pct = {slope_pct(got['ext']['mean'], got['sch']['mean']):.4f}")
    print(f"slope_ext_v_ns = {got['ext']['mean'] / 1e9:.5f}")
    print(f"slope_sch_v_ns = {got['sch']['mean'] / 1e9:.5f}")
    print(f"f_ring_ext_mhz = {got['ext']['f'] / 1e6:.3f}")
    print(f"f_ring_sch_mhz = {got['sch']['f'] / 1e6:.3f}")
    print(f"i_ring_ext_ua = {currents['ext'] * 1e6:.3f}")
    print(f"i_ring_sch_ua = {currents['sch'] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except MeasureError as error:
        sys.exit(f"iso bench: {error}")
