#!/usr/bin/env python3
"""vco bench: tuning of every band of the ring, the ring's gain and supply sensitivity at the lock
point, and the dividers at the ring's highest frequency.

The circuit: the ring (three ring_stage and the band_array, cells/ring.spice), VL and VH from vref,
vctrl held at VL or at VH by vtsw as the band search holds it, or fed from a bench source through
RSRC with vtsw open; the ring loaded by isobuf (into the sampler, holding, and the high-pass) and by
ringbuf (into div2 and clkgate), with the wire loads that cells/core.spice estimates. Band bits,
enables and clocks come through kit-transistor drivers (benches/lib/drivers.spice).

Runs (one thread each; those that don't depend on one another side by side, within the machine-wide
cap of ngspice runs of benches/runner.py: the three sweeps, then the lock point with the supply steps
beside the dividers' two runs):
1. Three transients step the band code every SEGMENT (codes 0 to 3), SEGMENT_MID (4 to 11) or
   SEGMENT_FAST (12 to 31) seconds: at VL
   every code with dlsb = 0, at VL every code with dlsb = 1, and at VH every code with dlsb = 0. The
   frequency of a segment is measured from the differential zero crossings after SETTLE; the codes
   whose segment held fewer than three crossings (a slower ring than these segments were cut for,
   as an extracted one may be) are run again, only they, SEGMENT_SLOW each.
2. Lock point: the band whose window holds 800 MHz with most margin (band_800), vctrl fed from the
   bench source at LOCK_STEPS around the vctrl that the sweep's two ends put at 800 MHz. The vctrl of
   800 MHz is interpolated between the measured points, and the ring's gain is the slope there (the
   derivative of the parabola through the three points nearest it), not the chord across the window.
3. Supply: the same band at that vctrl, vdd stepped by -SUPPLY_STEP, 0, +SUPPLY_STEP (the whole
   bench's supply, the source at vctrl held).
4. Dividers (R6): the top band at VH, where the ring runs fastest, through ringbuf into div2 and divn
   (N = 16); then, for each of DIV_FACTORS, a chain of ringbuf, div2 and divn (N = 16) fed by a
   differential bench sine through RCLK at that many times the ring's top frequency. N = 16 only:
   the counter's logic is the same for every ratio, and each counter costs 180 devices of run time.

Prints (the specification's figures first):
  f_min_mhz          lowest frequency that some band reaches inside [VL, VH]
  f_max_mhz          highest frequency that some band reaches inside [VL, VH]
  overlap_min_pct    smallest overlap of adjacent bands, f(m, VH) - f(m + 1, VL), and of the dummy-LSB
                     step, f(m, VH) - f(m with dlsb, VL), as a share of band m's span f(m, VH) - f(m, VL)
  band_800           the band whose window holds 800 MHz with most margin
  kvco_mhz_per_v     the ring's gain at the lock point: df/dvctrl at 800 MHz in band_800
  vctrl_800_v        the vctrl of 800 MHz in band_800
  vdd_sens_mhz_per_v df/dvdd at the lock point (band_800, vctrl_800_v): (f(+) - f(-)) / (2 SUPPLY_STEP)
  div_margin_pct     how far above the ring's top frequency div2 and divn (N = 16) still divide
                     right: 100 (k - 1) for the largest DIV_FACTORS step k up to which every step
                     divides; 0 when only the ring itself (k = 1) divides right. The bench fails when
                     the dividers do not divide the ring's own top frequency.

tuning(folder, vdd, fractions, dlsb_fractions) is offered to the block benches: every code at each
fraction of the window [VL, VH], as (code, dlsb, vctrl_v, f_hz) rows. With VCO_CURVES set (make
vco-curves, mk/vco.mk) the bench runs tuning() at VCO_CURVE_POINTS levels instead, writes
VCO_CURVES/tuning.csv and prints the range and overlap figures from those runs.

figures() without a slope gives the chord of band_800 across the window as kvco_mhz_per_v (with
kvco_is_slope False): the loop bench takes it as the first step of its secant search.

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. It exits non-zero when a simulation or a measure fails.
"""
import csv
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError, read_wrdata, crossings, mean_frequency  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sim import runner  # noqa: E402  (the plain ngspice runner)

SEGMENT = 13e-9        # time a band code is held: codes 0 to 3 (SEGMENT_MID, SEGMENT_FAST above)
SEGMENT_MID = 10.5e-9  # codes 4 to 11
SEGMENT_FAST = 9.5e-9  # codes 12 to 31
SEGMENT_SLOW = 40e-9   # a code whose segment held too few crossings is run again this long (down to 83 MHz)
SETTLE = 6.5e-9        # of which the first part is left to settle. The frequency is taken from the
                       # differential zero crossings of both directions over whole periods (at least
                       # one, three crossings), so a segment's rest holds one period at any phase down
                       # to 1 / (rest / 1.5): 6.5 ns of a slow segment down to 230 MHz (band 0 at VL
                       # ran 256 MHz at the slowest corner, extracted), 4 ns of a middle one down to
                       # 375 MHz (code 4 ran above 400 MHz), 3 ns of a fast one down to 500 MHz (code
                       # 12 ran above 550 MHz). A slower ring is run again with SEGMENT_SLOW.
                       # Settling: the drawn band array, extracted, settles slowest at ss_hot, 125 C:
                       # after the carry from code 15 to 16 the frequency was 1.2 % off its final
                       # value 4.9 ns after the step, 0.12 % at 6.5 ns and 0.04 % at 7.3 ns
                       # (docs/failures/vco-bench-short-segment.md); at 2.5 ns it was still 9 % off,
                       # which read the overlap 27 % against about 40 %
START = 6.1e-9         # the first segment starts here, once the ring has started and settled (about 6 ns)
TAIL = 0.25e-9        # the run goes on a little past its last segment, and ends on a whole number of
                       # STEPs: runs ending elsewhere stopped ngspice at their end ("timestep too
                       # small" at tstop; docs/failures/vco-bench-breakpoint-timestep.md)
STEP = 16e-12          # largest time step: 78 points a cycle at 800 MHz, 37 at 1.7 GHz
# Every deck sets minbreak = 0.1 ps: without it ngspice stopped at a PWL corner of the vctrl source
# ("timestep too small", step 2e-23 s) in some runs (docs/failures/vco-bench-breakpoint-timestep.md).
CODES = range(32)
TARGET = 800e6
RSRC = 2e3             # source resistance of the bench source that feeds vctrl between VL and VH: with
                       # the V-to-I's gate and the vctrl wire (about 0.28 pF) a 0.55 ns time constant
LOCK_STEPS = (-0.12, -0.06, 0.0, 0.06, 0.12)   # V around the first estimate of the 800 MHz vctrl
LOCK_SEGMENT = 14e-9   # a vctrl or supply level is held this long at the lock point,
LOCK_SETTLE = 6e-9     # the first 6 ns left to settle (11 time constants of RSRC on vctrl; the V-to-I
                       # and the starve lines: about 3 ns)
SUPPLY_STEP = 0.05     # V
DIV_FACTORS = (1.5, 2.0)   # bench clocks into the other divider chains, times the ring's top
DIV_CYCLES = 64        # input cycles of the slowest bench clock in the run (four divided periods at N = 16)
DIV_SETTLE = 16        # input cycles of each clock left to settle
DIV_TOL = 0.01         # a divided frequency within 1 % of f_in / N counts as right
RSTATIC = 1.5e3        # source resistance of a control held for the whole run (the drivers' output, up)
RCLK = 2e3             # source resistance of the bench clock (about a ring stage's output)


def need(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"vco bench: ${name} is not set (run it through signoff)")
    return value


WIRES = """
* wire loads as cells/core.spice estimates them
cw_rop rop 0 3f
cw_ron ron 0 3f
cw_isop isop 0 2f
cw_ison ison 0 2f
cw_vsp vsp 0 4f
cw_vsn vsn 0 4f
cw_hpp hpp 0 2f
cw_hpn hpn 0 2f
cw_vctrl vctrl 0 20f
cw_ck ck 0 6f
cw_ckb ckb 0 2f
cw_vl vl 0 15f
cw_vh vh 0 15f
"""


def bounds(count, segment):
    """[(start, stop)] of `count` segments from START; segment: one length for all, or a list of
    lengths, one a segment."""
    lengths = [segment] * count if np.isscalar(segment) else list(segment)
    if len(lengths) != count or not all(x > 0 for x in lengths):
        raise MeasureError(f"{count} segments need {count} positive lengths")
    edges = START + np.concatenate(([0.0], np.cumsum(lengths)))
    return list(zip(edges[:-1], edges[1:]))


def whole_steps(stop, step=None):
    """stop rounded up to a whole number of time steps (STEP unless step is given)."""
    step = STEP if step is None else step
    return math.ceil(stop / step - 1e-6) * step


def code_segments(sequence):
    """The length of each band code's segment: SEGMENT for the slow codes 0 to 3, SEGMENT_MID for 4 to
    11, SEGMENT_FAST above."""
    return [SEGMENT if code < 4 else SEGMENT_MID if code < 12 else SEGMENT_FAST for code, _ in sequence]


def pwl(levels, scale=1.0, segment=SEGMENT, edge=50e-12):
    """A PWL source text that holds levels[k] * scale through segment k (see bounds), with edges of
    `edge` between segments."""
    points = [(0.0, levels[0])]
    for k, (t, _) in enumerate(bounds(len(levels), segment)[1:], 1):
        if levels[k] != levels[k - 1]:      # a point only where the level moves
            points += [(t, levels[k - 1]), (t + edge, levels[k])]
    if len(points) == 1:
        return f"DC {levels[0] * scale:.5g}"
    return "PWL(" + " ".join(f"{t:.6g} {v * scale:.5g}" for t, v in points) + ")"


def headers(divn=False):
    """The deck's includes. divn=True adds the counter: from $SIGNOFF_NETLIST when the bench's cell
    list holds it, else from the netlist that `make cells` built of the same sheet (a note says so)."""
    root = os.getcwd()
    lines = [f'.include "{need("SIGNOFF_HEADER")}"',
             f'.include "{need("SIGNOFF_NETLIST")}"',
             f'.include "{root}/cells/ring.spice"',
             f'.include "{root}/benches/lib/drivers.spice"']
    if divn and not _has_subckt(need("SIGNOFF_NETLIST"), "divn"):
        built = os.path.join(root, "build", "cells", "divn.spice")
        if not os.path.isfile(built):
            raise MeasureError(f"the bench's netlist has no divn and {built} is not built (make cells)")
        lines.append(f'.include "{built}"')
    return lines


EXTRACTED_NOTE = re.compile(r"^\* (\w+), extracted by ")


def netlist_kind(path=None):
    """What the bench's netlist ($SIGNOFF_NETLIST unless path) holds, for the printed notes:
    'schematic', or 'extracted layout of A, B; schematic of the rest' by the sign-off's own note on
    each cell that it gives from a drawing."""
    path = path or need("SIGNOFF_NETLIST")
    try:
        with open(path) as handle:
            drawn = [m.group(1) for m in map(EXTRACTED_NOTE.match, handle) if m]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not drawn:
        return "schematic"
    return f"extracted layout of {', '.join(drawn)}; schematic of the rest"


def _has_subckt(path, cell):
    try:
        with open(path) as handle:
            return any(line.split()[:2] == [".subckt", cell] for line in handle if line.startswith(".subckt"))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def deck(hold, sequence, vdd, data, vctrl=None, supply=None, segment=None, probes=None):
    """The deck that walks the band code through `sequence` [(code, dlsb), ...], one code a segment.
    hold: 'vl' or 'vh' (vtsw holds vctrl there), or 'src' (vtsw open, vctrl from the bench source
    through RSRC at the levels `vctrl`, one a segment). supply: vdd of each segment (default: vdd
    throughout). segment: see bounds (default: code_segments)."""
    if hold not in ("vl", "vh", "src"):
        raise MeasureError(f"vctrl is held at vl or vh or fed from the source, not {hold!r}")
    if hold == "src" and (vctrl is None or len(vctrl) != len(sequence)):
        raise MeasureError("a deck fed from the source needs one vctrl level a segment")
    if supply is not None and len(supply) != len(sequence):
        raise MeasureError("a stepped supply needs one level a segment")
    bits = {f"b{k}": [(code >> k) & 1 for code, _ in sequence] for k in range(5)}
    bits["dl"] = [dlsb for _, dlsb in sequence]
    segment = code_segments(sequence) if segment is None else segment
    stop = whole_steps(bounds(len(sequence), segment)[-1][1] + TAIL)
    if supply is None:
        lines = ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}"]
    else:
        lines = [f"Vdd vdd 0 {pwl(supply, 1.0, segment, 1e-9)}", "Vhi hi vdd 0"]
    lines = [f"* vco bench: band codes with vctrl {'held at ' + hold.upper() if hold != 'src' else 'from a source'}"] \
        + headers() + lines + ["Vlo lo 0 0"]
    for name, levels in bits.items():
        lines += [f"Vs_{name} s_{name} 0 {pwl(levels, vdd, segment)}", f"Xd_{name} s_{name} {name} vdd 0 drv"]
    # The controls that stay put for the whole run come from the rail through RSTATIC, the output
    # resistance of the drivers that the moving bits use: a held gate output, with no edge to shape.
    lines += [
        f"Rd_ring hi ring_en {RSTATIC:g}",
        f"Rd_en hi en {RSTATIC:g}",
        f"Rd_vtlo {'hi' if hold == 'vl' else 'lo'} vt_lo {RSTATIC:g}",
        f"Rd_vthi {'hi' if hold == 'vh' else 'lo'} vt_hi {RSTATIC:g}",
        f"Rd_smp lo smp {RSTATIC:g}",
        f"Rd_smpb hi smpb {RSTATIC:g}",
        f"Rd_gate lo gate_en {RSTATIC:g}",
        "Xvref en vl vh vdd 0 vref",
        "Xvtsw vl vh vt_lo vt_hi vctrl vdd 0 vtsw",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        "Xiso rop ron isop ison en vdd 0 isobuf",
        "Xsmp isop ison smp smpb vsp vsn vdd 0 sampler",
        "Xhpf vsp vsn vl hpp hpn 0 hpf",
        "Xrbuf rop ron ck ckb vdd 0 ringbuf",
        "Xdiv2 ck q2 q2b vdd 0 div2",
        "Xgate ck gate_en gck vdd 0 clkgate",
        WIRES,
    ]
    if hold == "src":
        lines += [f"Vsrc vsrc 0 {pwl(vctrl, 1.0, segment, 1e-9)}",
                  f"Rsrc vsrc vctrl {RSRC:g}"]
    probes = probes or ["v(rop)", "v(ron)", "v(vctrl)"]
    lines += [
        "* ring_en is high from the start; the operating point holds the first stage apart, so that",
        "* the ring starts at once when the transient releases it",
        ".ic v(xring.r1p)={vdd} v(xring.r1n)=0",
        ".options method=trap minbreak=1e-13",
        f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text, folder, names=("rop", "ron", "vctrl")):
    """Run one deck in folder (DATAFILE in it names its wrdata file) through the benches' runner
    (benches/runner.py: a machine-wide cap of runs at once, and a deck already simulated on the same
    inputs in this build tree taken from there); returns the waveforms that wrdata wrote, by names.
    Fails on any ngspice error."""
    try:
        data = runner.run_deck(name, text, folder, list(names))
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    return read_wrdata(data, list(names))


def whole_period_frequency(rising, falling, start, stop):
    """Frequency from the zero crossings of both directions in [start, stop]: whole periods between
    the first crossing and the last one an even number of crossings later (a half period of each
    direction, so an offset that makes the two half periods unequal does not bias it). Needs three
    crossings (one period)."""
    events = np.sort(np.concatenate((np.asarray(rising, float), np.asarray(falling, float))))
    events = events[(events >= start) & (events <= stop)]
    if events.size < 3:
        raise MeasureError(f"only {events.size} zero crossings between {start:.4g} s and {stop:.4g} s")
    halves = events.size - 1
    halves -= halves % 2
    return halves / 2 / (events[halves] - events[0])


def segment_frequencies(waves, count, segment=SEGMENT, settle=SETTLE, partial=False):
    """Frequency of each segment (see bounds) after its settling time, from whole periods of the
    differential zero crossings (whole_period_frequency). A segment with fewer than three crossings
    fails, or with partial=True gives None."""
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    rising = crossings(t, rop - ron, 0.0, "rise")
    falling = crossings(t, rop - ron, 0.0, "fall")
    out = []
    for a, b in bounds(count, segment):
        try:
            out.append(whole_period_frequency(rising, falling, a + settle, b))
        except MeasureError:
            if not partial:
                raise
            out.append(None)
    return out


def segment_means(waves, name, count, segment=SEGMENT, settle=SETTLE):
    """Mean of a waveform over each segment (see bounds), after its settling time."""
    t, v = waves[name]
    out = []
    for k, (a, b) in enumerate(bounds(count, segment)):
        keep = (t >= a + settle) & (t <= b)
        if not keep.any():
            raise MeasureError(f"no point of {name} in segment {k}")
        out.append(float(v[keep].mean()))
    return out


def window_levels(waves):
    """The held vctrl, averaged over the run after start-up."""
    t, v = waves["vctrl"]
    keep = t > START
    return float(v[keep].mean())


def _held_runs(folder, vdd, plan):
    """plan: {run name: (hold, sequence)}, run side by side; returns {run name: (frequencies, vctrl
    means, run mean)}."""
    def one(name, hold, sequence):
        freqs, volts, waves = _coded_run(folder, vdd, name, hold, sequence)
        return freqs, volts, window_levels(waves)
    names = list(plan)
    got = runner.run_all([lambda n=n: one(n, *plan[n]) for n in names])
    return dict(zip(names, got))


def _coded_run(folder, vdd, name, hold, sequence, level=None):
    """One run of band codes (code_segments), then, for the codes whose segment held fewer than
    three crossings (a ring slower than this bench's segments were cut for, such as an extracted
    one), one run of only those codes with SEGMENT_SLOW each. Returns (frequencies, vctrl means,
    the first run's waves); fails when a code is still too slow."""
    seg = code_segments(sequence)
    vctrl = None if level is None else [level] * len(sequence)
    waves = simulate(f"vco_{name}", deck(hold, sequence, vdd, "DATAFILE", vctrl=vctrl, segment=seg), folder)
    freqs = segment_frequencies(waves, len(sequence), seg, partial=True)
    volts = segment_means(waves, "vctrl", len(sequence), seg)
    slow = [k for k, f in enumerate(freqs) if f is None]
    if slow:
        again = [sequence[k] for k in slow]
        text = deck(hold, again, vdd, "DATAFILE", vctrl=None if level is None else [level] * len(again),
                    segment=SEGMENT_SLOW)
        more = simulate(f"vco_{name}_slow", text, folder)
        for k, f, v in zip(slow, segment_frequencies(more, len(again), SEGMENT_SLOW),
                           segment_means(more, "vctrl", len(again), SEGMENT_SLOW)):
            freqs[k], volts[k] = f, v
    return freqs, volts, waves


def sweep(folder, vdd, dummy=True):
    """{(code, dlsb, 'vl' | 'vh'): Hz} and the held levels {'vl': V, 'vh': V}. The runs go side by
    side (one thread each, within the machine-wide cap of benches/runner.py). dummy=False leaves out
    the dummy-LSB steps."""
    plan = {"vl": ("vl", [(c, 0) for c in CODES]), "vh": ("vh", [(c, 0) for c in CODES])}
    if dummy:
        plan["vl_dlsb"] = ("vl", [(c, 1) for c in CODES])
    table, levels = {}, {}
    for name, (freqs, _, mean) in _held_runs(folder, vdd, plan).items():
        dlsb = 1 if name.endswith("dlsb") else 0
        for code, f in zip(CODES, freqs):
            table[(code, dlsb, name[:2])] = f
        levels.setdefault(name[:2], mean)
    return table, levels


def tuning(folder, vdd, fractions=(0.0, 0.5, 1.0), dlsb_fractions=(0.0, 1.0), levels=None):
    """Every code 0..31 at each fraction of the window [VL, VH], dlsb = 0, and with dlsb = 1 at each
    of dlsb_fractions: a list of (code, dlsb, vctrl_v, f_hz), sorted. Fraction 0 is VL held by vtsw,
    1 is VH held by vtsw; a fraction between is vctrl from the bench source through RSRC, with vtsw
    open and the same loads, at VL + fraction (VH - VL): of levels {'vl': V, 'vh': V} when given (the
    block benches' bias_vref run), side by side with the held runs, else of the VL and VH that the
    held runs measure, after them. vctrl_v is the vctrl measured in the segment."""
    return sorted(row[1:] for row in tagged_tuning(folder, vdd, fractions, dlsb_fractions, levels))


def tagged_tuning(folder, vdd, fractions, dlsb_fractions, levels=None):
    """tuning()'s rows, each with its fraction first: (fraction, code, dlsb, vctrl_v, f_hz)."""
    for fr in list(fractions) + list(dlsb_fractions):
        if not 0.0 <= fr <= 1.0:
            raise MeasureError(f"a fraction of the window is between 0 and 1, not {fr}")
    ends = {0.0: "vl", 1.0: "vh"}
    # The held runs at VL and VH side by side, then the runs from the bench source between them
    # (whose levels those two give) side by side; beside all of these, the dummy-LSB ends asked for.
    held = {"vl": ("vl", [(c, 0) for c in CODES]), "vh": ("vh", [(c, 0) for c in CODES])}
    dummy_ends = {f"{ends[float(fr)]}_dlsb": (ends[float(fr)], [(c, 1) for c in CODES])
                  for fr in dlsb_fractions if float(fr) in ends}
    between = [(fr, dlsb) for dlsb, frs in ((0, fractions), (1, dlsb_fractions)) for fr in frs
               if float(fr) not in ends]

    def source(fr, dlsb, vl, vh):
        suffix = "_dlsb" if dlsb else ""
        return _source_run(folder, vdd, [(c, dlsb) for c in CODES], vl + fr * (vh - vl), f"f{fr:.3f}{suffix}")

    def ends_then_between():
        if levels is not None:
            vl, vh = levels["vl"], levels["vh"]
            if not 0 < vl < vh:
                raise MeasureError(f"the levels given for the runs between are not a window: VL {vl}, VH {vh}")
            return runner.run_all([lambda: _held_runs(folder, vdd, held),
                                   lambda: runner.run_all([lambda fr=fr, d=d: source(fr, d, vl, vh)
                                                           for fr, d in between])])
        runs = _held_runs(folder, vdd, held)
        vl, vh = runs["vl"][2], runs["vh"][2]
        return runs, runner.run_all([lambda fr=fr, d=d: source(fr, d, vl, vh) for fr, d in between])
    (runs, inner), more = runner.run_all([ends_then_between, lambda: _held_runs(folder, vdd, dummy_ends)])
    runs.update(more)
    got = dict(zip(between, inner))
    rows = []

    def add(freqs, volts, dlsb, fr):
        rows.extend((float(fr), c, dlsb, v, f) for c, f, v in zip(CODES, freqs, volts))

    for dlsb, frs in ((0, fractions), (1, dlsb_fractions)):
        for fr in frs:
            if float(fr) in ends:
                freqs, volts, _ = runs[ends[float(fr)] + ("_dlsb" if dlsb else "")]
            else:
                freqs, volts = got[(fr, dlsb)]
            add(freqs, volts, dlsb, fr)
    return rows


def dummy_tuning(folder, vdd, dlsb_fractions=(0.0, 1.0)):
    """The dummy-LSB rows alone: every code with dlsb = 1 held by vtsw at each of dlsb_fractions
    (0: VL, 1: VH), side by side, as (code, 1, vctrl_v, f_hz), sorted; the same runs as
    tagged_tuning's dummy-LSB ends."""
    ends = {0.0: "vl", 1.0: "vh"}
    if not dlsb_fractions or any(float(fr) not in ends for fr in dlsb_fractions):
        raise MeasureError(f"the dummy-LSB rows are held at VL (0) or VH (1), not at {list(dlsb_fractions)}")
    plan = {f"{ends[float(fr)]}_dlsb": (ends[float(fr)], [(c, 1) for c in CODES]) for fr in dlsb_fractions}
    runs = _held_runs(folder, vdd, plan)
    rows = []
    for fr in dlsb_fractions:
        freqs, volts, _ = runs[f"{ends[float(fr)]}_dlsb"]
        rows.extend((c, 1, v, f) for c, f, v in zip(CODES, freqs, volts))
    return sorted(rows)


def _source_run(folder, vdd, sequence, level, name):
    freqs, volts, _ = _coded_run(folder, vdd, name, "src", sequence, level)
    return freqs, volts


def write_tuning(path, rows):
    """rows of tuning() as CSV with the header code,dlsb,vctrl_v,f_hz."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "dlsb", "vctrl_v", "f_hz"])
        for code, dlsb, v, f in rows:
            out.writerow([code, dlsb, f"{v:.5f}", f"{f:.6g}"])


def figures(table, levels, target=TARGET, dummy=True, slope=None):
    """The specification's figures and the band for the target, from a sweep's table; dummy=False
    for a sweep that left out the dummy-LSB steps (their overlaps are then not judged). slope: the
    ring's gain at the lock point in Hz/V (lock_point); without it kvco_mhz_per_v is the chord of
    band_800 across the window (a first guess, as the loop bench's secant search takes it) and
    kvco_is_slope is False."""
    lows = [table[(c, 0, "vl")] for c in CODES]
    highs = [table[(c, 0, "vh")] for c in CODES]
    for c in CODES:
        if not highs[c] > lows[c]:
            raise MeasureError(f"band {c}: f(VH) {highs[c]:.4g} Hz is not above f(VL) {lows[c]:.4g} Hz")
    overlaps = []
    for m in CODES:
        span = highs[m] - lows[m]
        if m + 1 in CODES:
            overlaps.append(((highs[m] - lows[m + 1]) / span * 100, f"band {m} to {m + 1}"))
        if dummy:
            overlaps.append(((highs[m] - table[(m, 1, "vl")]) / span * 100, f"band {m} to {m} with dlsb"))
    worst = min(overlaps)
    inside = [(min(target - lows[c], highs[c] - target), c) for c in CODES]
    margin, band = max(inside)
    if margin <= 0:
        raise MeasureError(f"no band's window holds {target / 1e6:g} MHz")
    swing = levels["vh"] - levels["vl"]
    if not swing > 0:
        raise MeasureError(f"VH {levels['vh']:.4g} V is not above VL {levels['vl']:.4g} V")
    chord = (highs[band] - lows[band]) / swing
    return {
        "f_min_mhz": min(lows) / 1e6,
        "f_max_mhz": max(highs) / 1e6,
        "overlap_min_pct": worst[0],
        "overlap_worst_at": worst[1],
        "band_800": band,
        "kvco_mhz_per_v": (chord if slope is None else slope) / 1e6,
        "kvco_is_slope": slope is not None,
        "kvco_chord_mhz_per_v": chord / 1e6,
        "vl": levels["vl"],
        "vh": levels["vh"],
    }


def lock_slope(volts, freqs, target=TARGET):
    """The vctrl at which f = target and df/dvctrl there, from measured points (any order): the
    target is interpolated between the two neighbouring points that bracket it, and the slope is the
    derivative, at that vctrl, of the parabola through the three points nearest it. The points must
    rise with vctrl and bracket the target."""
    v, f = np.asarray(volts, float), np.asarray(freqs, float)
    if v.shape != f.shape or v.size < 3 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError("the lock point needs three finite (vctrl, f) points or more")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the ring's frequency does not rise with vctrl around the lock point")
    if not f[0] <= target <= f[-1]:
        raise MeasureError(f"the points ({f[0] / 1e6:.1f} to {f[-1] / 1e6:.1f} MHz) do not bracket "
                           f"{target / 1e6:g} MHz")
    v0 = float(np.interp(target, f, v))
    near = np.sort(np.argsort(np.abs(v - v0))[:3])
    a, b, _ = np.polyfit(v[near], f[near], 2)
    return v0, float(2 * a * v0 + b)


def supply_sensitivity(f_low, f_high, step=SUPPLY_STEP):
    """df/dvdd from the frequencies at vdd - step and vdd + step, Hz/V."""
    if not (step > 0 and np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0):
        raise MeasureError("the supply sensitivity needs two positive frequencies and a positive step")
    return (f_high - f_low) / (2 * step)


def divides(f_in, f_out, ratio, tol=DIV_TOL):
    """True when f_out is f_in / ratio within tol (a share)."""
    if not (f_in > 0 and ratio > 0 and np.isfinite(f_out)):
        raise MeasureError("a division check needs a positive input frequency and ratio")
    return abs(f_out * ratio - f_in) <= tol * f_in


def divider_margin(steps):
    """steps: [(factor, f_in, {ratio: f_out}), ...] of the bench clock at factor times the ring's top
    frequency, in any order. Returns 100 (k - 1) for the largest factor k up to which every step, for
    every ratio, divides right; 0 when the lowest factor already fails."""
    if not steps:
        raise MeasureError("no divider step to judge")
    best = 1.0
    for factor, f_in, outs in sorted(steps, key=lambda s: s[0]):
        if not factor > 1 or not outs:
            raise MeasureError(f"a divider step needs a factor above 1 and a divided output: {factor}")
        if all(divides(f_in, f_out, ratio) for ratio, f_out in outs.items()):
            best = factor
        else:
            break
    return (best - 1) * 100


def divided_frequency(t, y, level, start, stop):
    """Mean frequency of a divided clock's rising edges in [start, stop]; 0 when it has fewer than
    three edges there (a divider that stopped)."""
    edges = crossings(t, y, level, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        return 0.0
    return (inside.size - 1) / (inside[-1] - inside[0])


def lock_point(folder, vdd, band, table, levels):
    """(vctrl of 800 MHz, slope Hz/V, [(vctrl, f)]) in band_800 from the bench source at LOCK_STEPS
    around the vctrl that the band's two window ends put at the target."""
    lo, hi = table[(band, 0, "vl")], table[(band, 0, "vh")]
    guess = levels["vl"] + (TARGET - lo) / (hi - lo) * (levels["vh"] - levels["vl"])
    wanted = [guess + d for d in LOCK_STEPS]
    text = deck("src", [(band, 0)] * len(wanted), vdd, "DATAFILE", vctrl=wanted, segment=LOCK_SEGMENT)
    waves = simulate("vco_lock", text, folder)
    freqs = segment_frequencies(waves, len(wanted), LOCK_SEGMENT, LOCK_SETTLE)
    volts = segment_means(waves, "vctrl", len(wanted), LOCK_SEGMENT, LOCK_SETTLE)
    v0, slope = lock_slope(volts, freqs)
    return v0, slope, list(zip(volts, freqs))


def supply_run(folder, vdd, band, v0):
    """Frequencies at vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP, with the bench source at v0 through
    RSRC (vctrl draws no DC current, so vctrl stays at v0 while the supply moves)."""
    supplies = [vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP]
    text = deck("src", [(band, 0)] * 3, vdd, "DATAFILE", vctrl=[v0] * 3, supply=supplies, segment=LOCK_SEGMENT)
    waves = simulate("vco_supply", text, folder)
    return segment_frequencies(waves, 3, LOCK_SEGMENT, LOCK_SETTLE)


def divider_decks(vdd, f_top):
    """Two decks: the ring at its top (band 31, VH) into ringbuf, div2 and divn at N = 16; and the
    bench clocks at DIV_FACTORS x f_top, each into a chain of ringbuf, div2 and divn at N = 16."""
    ring = [
        "* vco bench: the dividers fed by the ring at its top band, vctrl held at VH",
        *headers(divn=True),
        "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        *[f"Xd_b{k} hi b{k} vdd 0 drv" for k in range(5)],
        "Xd_dl lo dl vdd 0 drv",
        "Xd_ring hi ring_en vdd 0 drv", "Xd_en hi en vdd 0 drv",
        "Xd_vtlo lo vt_lo vdd 0 drv", "Xd_vthi hi vt_hi vdd 0 drv",
        "Xd_smp lo smp vdd 0 drv", "Xd_smpb hi smpb vdd 0 drv", "Xd_gate lo gate_en vdd 0 drv",
        "Xd_n1 hi n1 vdd 0 drv", "Xd_n0 hi n0 vdd 0 drv",
        f"Vs_rstb s_rstb 0 PWL(0 0 {START + 4e-9:.6g} 0 {START + 4.05e-9:.6g} {{vdd}})",
        "Xd_rstb s_rstb rstb vdd 0 drv",
        "Xvref en vl vh vdd 0 vref",
        "Xvtsw vl vh vt_lo vt_hi vctrl vdd 0 vtsw",
        "Xring vctrl b4 b3 b2 b1 b0 dl ring_en rop ron vdd 0 ring",
        "Xiso rop ron isop ison en vdd 0 isobuf",
        "Xsmp isop ison smp smpb vsp vsn vdd 0 sampler",
        "Xhpf vsp vsn vl hpp hpn 0 hpf",
        "Xrbuf rop ron ck ckb vdd 0 ringbuf",
        "Xdiv2 ck q2 q2b vdd 0 div2",
        "Xdivn q2 n1 n0 rstb fb vdd 0 divn",
        "Xgate ck gate_en gck vdd 0 clkgate",
        WIRES,
        "cw_q2 q2 0 4f", "cw_fb fb 0 25f",
        ".ic v(xring.r1p)={vdd} v(xring.r1n)=0",
        ".options method=trap minbreak=1e-13",
    ]
    ring_stop = START + 8e-9 + 4 * 16 / f_top     # four divided periods: at least four edges measured
    ring_step = min(STEP, 1 / f_top / 50)
    ring += [f".tran {ring_step:.3g} {ring_stop:.6g} 0 {ring_step:.3g}", ".control", "set num_threads=1", "run",
             "wrdata DATAFILE v(rop) v(ron) v(fb)", ".endc", ".end"]
    # the bench clocks: a differential sine at each factor (no breakpoints), each into its own
    # ringbuf, div2 and divn at N = 16
    stop = START + DIV_CYCLES / (min(DIV_FACTORS) * f_top)
    clk_step = 1 / (max(DIV_FACTORS) * f_top) / 50
    chains = [
        "* vco bench: div2 and divn fed by bench clocks above the ring's top frequency",
        *headers(divn=True),
        "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        f"Vs_rstb s_rstb 0 PWL(0 0 {START / 2:.6g} 0 {START / 2 + 50e-12:.6g} {{vdd}})",
        "Xd_rstb s_rstb rstb vdd 0 drv",
        "Xd_hi1 hi n16 vdd 0 drv",
    ]
    marks, probes = [], []
    for k, factor in enumerate(DIV_FACTORS):
        f_in = factor * f_top
        chains += [
            f"Vcp{k} cp{k} 0 SIN({{vdd / 2}} {{vdd / 2}} {f_in:.6g} 0 0 0)",
            f"Vcn{k} cn{k} 0 SIN({{vdd / 2}} {{vdd / 2}} {f_in:.6g} 0 0 180)",
            f"Rcp{k} cp{k} ip{k} {RCLK:g}", f"Rcn{k} cn{k} in{k} {RCLK:g}",
            f"cw_ip{k} ip{k} 0 7f", f"cw_in{k} in{k} 0 7f",
            f"Xrb{k} ip{k} in{k} ck{k} ckb{k} vdd 0 ringbuf",
            f"Xd2{k} ck{k} q{k} qb{k} vdd 0 div2",
            f"Xdn{k} q{k} n16 n16 rstb fb{k} vdd 0 divn",
            f"cw_ck{k} ck{k} 0 6f", f"cw_q{k} q{k} 0 4f", f"cw_fb{k} fb{k} 0 25f",
        ]
        marks.append((factor, f_in, START + DIV_SETTLE / f_in, stop))
        probes.append(f"v(fb{k})")
    chains += [".options method=trap minbreak=1e-13",
               f".tran {clk_step:.3g} {stop:.6g} 0 {clk_step:.3g}", ".control", "set num_threads=1", "run",
               "wrdata DATAFILE " + " ".join(probes), ".endc", ".end"]
    return "\n".join(ring) + "\n", "\n".join(chains) + "\n", marks, (START + 8e-9, ring_stop)


def divider_check(folder, vdd, f_top):
    """(f_ring, f_fb) of the ring-fed chain at the top band, div_margin_pct of the bench-clock
    chains and their steps. Fails when the ring-fed chain does not divide the ring's top frequency
    by 16."""
    ring_text, chain_text, marks, (a, b) = divider_decks(vdd, f_top)
    waves, chain = runner.run_all([
        lambda: simulate("vco_div_ring", ring_text, folder, ("rop", "ron", "fb")),
        lambda: simulate("vco_div_clock", chain_text, folder, [f"fb{k}" for k in range(len(marks))])])
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    f_ring = mean_frequency(crossings(t, rop - ron, 0.0, "rise"), a, b)
    f_fb = divided_frequency(*waves["fb"], vdd / 2, a, b)
    if not divides(f_ring, f_fb, 16):
        raise MeasureError(f"div2 and divn do not divide the ring's top frequency {f_ring / 1e6:.1f} MHz by 16:"
                           f" fb runs at {f_fb / 1e6:.3f} MHz")
    steps = []
    for k, (factor, f_in, start, stop) in enumerate(marks):
        steps.append((factor, f_in, {16: divided_frequency(*chain[f"fb{k}"], vdd / 2, start, stop)}))
    return f_ring, f_fb, divider_margin(steps), steps


def write_table(path, table, levels):
    """The sweep as CSV: a row a band code, dlsb and window end, with the vctrl held there (VL or
    VH as measured from vref) and the ring frequency."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "dlsb", "end", "vctrl_v", "f_mhz"])
        for (code, dlsb, end), f in sorted(table.items()):
            out.writerow([code, dlsb, end, f"{levels[end]:.4f}", f"{f / 1e6:.4f}"])


def curves(out_dir, points):
    """make vco-curves: tuning() at `points` fractions evenly across [VL, VH], dlsb = 1 at VL and
    VH, written to out_dir/tuning.csv; prints the range and overlap figures from the same runs."""
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    if points < 6:
        raise MeasureError(f"the tuning curves take 6 points or more, not {points}")
    fractions = [k / (points - 1) for k in range(points)]
    tagged = tagged_tuning(folder, vdd, fractions, (0.0, 1.0))
    rows = sorted(row[1:] for row in tagged)
    os.makedirs(out_dir, exist_ok=True)
    write_tuning(os.path.join(out_dir, "tuning.csv"), rows)
    table, volts = {}, {"vl": [], "vh": []}
    for fr, code, dlsb, v, f in tagged:
        if fr in (0.0, 1.0):
            end = "vl" if fr == 0.0 else "vh"
            table[(code, dlsb, end)] = f
            volts[end].append(v)
    got = figures(table, {end: float(np.mean(v)) for end, v in volts.items()})
    print(f"* vco curves at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
          f" vdd {vdd} V: {len(rows)} points in {os.path.join(out_dir, 'tuning.csv')} ({netlist_kind()})")
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800"):
        print(f"{name} = {got[name]:.6g}")


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    if os.environ.get("VCO_CURVES"):
        # make vco-curves (mk/vco.mk): the tuning curves instead of the bench's figures
        curves(os.environ["VCO_CURVES"], int(os.environ.get("VCO_CURVE_POINTS", "7")))
        return
    table, levels = sweep(folder, vdd)
    write_table(os.path.join(folder, "vco_table.csv"), table, levels)
    first = figures(table, levels)
    band = first["band_800"]
    if os.environ.get("SIGNOFF_SEED"):
        # A mismatch sample: its row (band_overlap_mismatch) judges the sweep's overlap alone, so the
        # lock point's slope, the supply steps and the dividers' check (judged at the corners, where
        # no row needs a sample of them) are left out of it, for the sign-off's time.
        print(f"* vco bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
              f" vdd {vdd} V, mismatch seed {os.environ['SIGNOFF_SEED']} ({netlist_kind()}): the sweep alone; the slope at"
              " the lock point, the supply steps and the dividers' check run at the corners, not at a sample")
        print(f"* worst overlap: {first['overlap_worst_at']}; VL = {first['vl']:.4f} V, VH = {first['vh']:.4f} V")
        for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800"):
            print(f"{name} = {first[name]:.6g}")
        return
    f_top = max(table[(c, 0, "vh")] for c in CODES)

    def lock_and_supply():
        v0, slope, points = lock_point(folder, vdd, band, table, levels)
        return v0, slope, points, supply_run(folder, vdd, band, v0)
    (v0, slope, points, f_sup), (f_ring, f_fb, margin, steps) = runner.run_all(
        [lock_and_supply, lambda: divider_check(folder, vdd, f_top)])
    got = figures(table, levels, slope=slope)
    sens = supply_sensitivity(f_sup[0], f_sup[2])
    if not _has_subckt(need("SIGNOFF_NETLIST"), "divn"):
        print("* note: the bench's cell list has no divn; the dividers' runs took build/cells/divn.spice")
    print(f"* vco bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C, vdd {vdd} V, seed {os.environ.get('SIGNOFF_SEED') or 'none'} ({netlist_kind()})")
    print(f"* worst overlap: {got['overlap_worst_at']}; VL = {got['vl']:.4f} V, VH = {got['vh']:.4f} V")
    print(f"* band {band}: chord {got['kvco_chord_mhz_per_v']:.1f} MHz/V across the window; at the lock point "
          + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in points))
    print(f"* supply at {v0:.4f} V: " + ", ".join(f"{vdd + d:.3f} V {f / 1e6:.2f} MHz"
                                                for d, f in zip((-SUPPLY_STEP, 0, SUPPLY_STEP), f_sup)))
    print(f"* dividers: ring top {f_ring / 1e6:.1f} MHz, fb {f_fb / 1e6:.3f} MHz (N = 16); bench clocks "
          + ", ".join(f"{k:g} x {f / 1e6:.0f} MHz: fb {o[16] / 1e6:.2f} MHz" for k, f, o in steps))
    got.update(vctrl_800_v=v0, vdd_sens_mhz_per_v=sens / 1e6, div_margin_pct=margin)
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800", "kvco_mhz_per_v", "vctrl_800_v",
                 "vdd_sens_mhz_per_v", "div_margin_pct"):
        print(f"{name} = {got[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except MeasureError as error:
        sys.exit(f"vco bench: {error}")
