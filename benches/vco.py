#!/usr/bin/env python3
"""vco bench: the tuning table of every band of the ring by operating points and a fit of f(vsn),
checked against full transients; the range and overlap figures from it.

The circuit: the ring (three ring_stage and the band_array, cells/ring.spice), VL and VH from vref,
vctrl held at VL or at VH by vtsw as the band search holds it, or fed from a bench source through
RSRC with vtsw open; the ring loaded by isobuf (into the sampler, holding, and the high-pass) and by
ringbuf (into div2 and clkgate), with the wire loads that cells/core.spice estimates. Band bits and
enables come through kit-transistor drivers (benches/lib/drivers.spice) from DC sources.

The method (the designer's): the band array sets the ring's starve lines vsn and vsp from the band
code, the dummy LSB and vctrl, and the ring's frequency is a function of those lines alone at one
corner; vsp follows vsn (the bench prints how closely: within 0.017 mV of one cubic over every row
at tt). So an operating point a row gives vsn, and a few transients give f(vsn):
1. One operating-point deck (one ngspice process; 8 s at tt, 125 C, 45 s at -40 C, where every point
   needs ngspice's gmin stepping, 7 and 14 s at ss_hot): the circuit as below, an `op` at band 0, VL; VL and VH
   printed; then, for each dlsb and level, the sources `alter`ed and a DC sweep of the band code (a
   source whose value is the code, its bits into the drivers by five B sources; each point starts
   from the one before): every code with dlsb 0 at VL, VH and the window's middle, every code with
   dlsb 1 at VL and VH, and the fit's two end points (band 0 at FIT_REACH of the window below VL,
   band 31 with dlsb FIT_REACH above VH), so that the fit's span holds every row.
2. Fit transients: FIT_POINTS rows (the two end points and six rows at the window's middle, never a
   check row, nearest to Chebyshev-Lobatto vsn targets across the span), each its own deck from its
   operating point: ln f a degree-FIT_DEGREE polynomial in vsn (measure/vco_table.py). Each run is
   SETTLE_PERIODS periods of settling and MEASURE_PERIODS measured (6 ns each at least): 12 to 24 ns
   (the ring's frequency rings down after its start as a damped oscillation; those lengths measure it
   within about 0.01 %).
3. The check, on every run: full transients, not fit points, at the range ends (band 0 at VL, band
   31 at VH; they run beside the operating-point deck) and in the 800 MHz band (band_800, the band
   whose window holds 800 MHz with most margin in the table) at VL and VH. The table's f at each is
   compared with the transient's; the bench fails when one misses by more than CHECK_TOL_PCT, and
   prints each point (table, transient, error) as notes. At tt and ss_hot (-40 and 125 C each) and
   at tt's mismatch sample 1 the fit read its own points within 0.005 % rms and the checks within
   0.028 % (signoff sim, 2026-12-20; the bench's whole run took 100 to 160 s of ngspice CPU and 40 to
   100 s of wall time a point, its transients 170 to 190 ns in all, against the 3 x 326 ns of the
   32-code sweeps that the table replaces, before the lock, supply and divider runs).
The table is the fit at each row's vsn (tuning.csv: code, dlsb, vctrl_v, f_hz; vco_table.csv: the
VL and VH rows).

Mismatch: every deck of the table is written by circuit(), with the same kit instances in the same
order; only the sources' values and the bench source's resistance differ. The kit draws each
instance's mismatch as the netlist is expanded, in the netlist's order, from the sample's seed: with
the same instance list two decks draw the same devices, whatever the sources' values, and an added
or moved kit instance shifts every draw after it (docs/failures/loop-bench-mismatch-band-from-another-deck.md
has the runs that showed it). The operating-point deck is one process, whose `alter`s and sweeps
keep its draw. As a guard,
every transient's own operating point (its data at t = 0) must give its row's vsn within SAME_VSN of
the operating-point deck's (0.1 uV at tt), or the bench fails: a deck that drew other devices reads millivolts
apart.

Prints (the specification's figures first):
  f_min_mhz          lowest frequency that some band reaches inside [VL, VH]
  f_max_mhz          highest frequency that some band reaches inside [VL, VH]
  overlap_min_pct    smallest overlap of adjacent bands, f(m, VH) - f(m + 1, VL), and of the dummy-LSB
                     step, f(m, VH) - f(m with dlsb, VL), as a share of band m's span f(m, VH) - f(m, VL)
  band_800           the band whose window holds 800 MHz with most margin
  table_check_worst_pct  the check's largest |error| (the bench fails above CHECK_TOL_PCT)

The ring's gain at the lock point, its supply sensitivity there and the dividers' margin are not
this bench's: `make vco-extras` (mk/vco.mk, VCO_EXTRAS set) runs extras(), the table and then the
lock point (band_800, vctrl from the bench source at LOCK_STEPS around the table's estimate, 5 x 14
ns), the supply steps (3 x 14 ns) and the dividers (the top band at VH into ringbuf, div2 and divn at
N = 16, divn's swallow input swal low, and bench clocks at DIV_FACTORS times the ring's top frequency),
and prints kvco_mhz_per_v,
vctrl_800_v, vdd_sens_mhz_per_v and div_margin_pct; docs/sweeps/vco-extras.md records its run. With
VCO_CURVES set (make vco-curves) the bench writes the table at VCO_CURVE_POINTS levels to
VCO_CURVES/tuning.csv. table() is offered to the block benches (benches/blocks.py).

deck() (a transient that steps the band code, vctrl or the supply segment by segment) and the
segment measures serve the lock and supply runs; figures() gives the range and overlap figures
from a table.

Run by signoff (a command bench): it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. It exits non-zero when a simulation, a measure or the check fails.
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
from sim import ringnet  # noqa: E402  (the ring's netlist for this run: its pairs as one at a corner)
from measure import vco_table  # noqa: E402  (the table's reader, fit and check)

# deck()'s segments (a deck that steps the band code, one code a segment: its default lengths; the
# lock and supply runs give their own, LOCK_SEGMENT): the lengths that the 32-code sweeps had.
SEGMENT = 13e-9        # time a band code is held: codes 0 to 3 (SEGMENT_MID, SEGMENT_FAST above)
SEGMENT_MID = 10.5e-9  # codes 4 to 11
SEGMENT_FAST = 9.5e-9  # codes 12 to 31
SEGMENT_SLOW = 40e-9   # a code whose segment held too few crossings was run again this long (down to 83 MHz)
SETTLE = 6.5e-9        # of which the first part is left to settle. The frequency is taken from the
                       # differential zero crossings of both directions over whole periods (at least
                       # one, three crossings), so a segment's rest holds one period at any phase down
                       # to 1 / (rest / 1.5): 6.5 ns of a slow segment down to 230 MHz (band 0 at VL
                       # ran 256 MHz at the slowest corner, extracted), 4 ns of a middle one down to
                       # 375 MHz (code 4 ran above 400 MHz), 3 ns of a fast one down to 500 MHz (code
                       # 12 ran above 550 MHz). A slower ring was run again with SEGMENT_SLOW.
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


# The ring with VL and VH, vtsw and the loads that the core gives it, in one order: every deck of the
# bench (the tuning table's and the extras') instantiates these lines as they stand, so that at a
# mismatch sample their devices are drawn alike.
LOADED_RING = [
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
             ringnet.ring_include(),     # at a corner the ring's pairs as one (sim/ringnet.py)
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
        *LOADED_RING,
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
    (sim/runner.py: at most three runs of this process at once); returns the waveforms that wrdata
    wrote, by names. Fails on any ngspice error."""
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


# ---------------------------------------------------------------------------------------------
# The tuning table by operating points and a fit of f(vsn) (the designer's method)
# ---------------------------------------------------------------------------------------------

ROPEN = 1e12           # the bench source's resistance while vtsw holds vctrl: the source is off the line
FIT_POINTS = 8         # transients that give f(vsn)
FIT_DEGREE = 5         # ln f a polynomial of this degree in vsn
FIT_REACH = 0.05       # the fit's two end points lie this share of the window below VL (band 0) and above
                       # VH (band 31 with dlsb), so that every row of the table is inside the fit's span
BETWEEN = (0.5,)       # the table's levels between VL and VH, as shares of the window
CHECK_TOL_PCT = 0.3    # the bench fails when the table misses a check transient by more than this
SAME_VSN = 50e-6       # V: a transient's own operating point must give its row's vsn within this, or
                       # the two decks do not hold the same devices (a mismatch sample drawn apart)
SETTLE_PERIODS = 3.5   # a table transient starts from its operating point (the first stage held apart by
MEASURE_PERIODS = 2.5  # .ic), runs SETTLE_PERIODS periods (RUN_MIN at least) and then MEASURE_PERIODS of
RUN_MIN = 6e-9         # whole periods (RUN_MIN at least) are measured. The ring's frequency settles as
                       # a damped ringing: at tt, 125 C, a 30 ns run of band 0 at VL (285.5 MHz) read
                       # +0.047 %, -0.028 %, +0.013 %, -0.009 % against its last 12 ns when measured
                       # from 8, 10, 12, 14 ns; band 31 at VH (1112 MHz) and band 16 between (766 MHz)
                       # within 0.011 % from 6 ns (signoff sim at tt, 2026-12-20, by hand)
F_GUESS = {(0, 0, "vl"): 250e6, (31, 0, "vh"): 1.0e9}   # the range ends' first estimates (the slowest
                       # seen: band 0 at VL 256 MHz, band 31 at VH 952 MHz, ss_hot, -40 C; any ring above
                       # 583 MHz gets the least run, RUN_MIN + RUN_MIN); the fit's
                       # and the 800 MHz band's transients are cut to the frequency that the range ends
                       # give them, log-linear in vsn. A run that proves slower than its cut is run
                       # again, once, for the frequency it measured.
TABLE_PROBES = ("rop", "ron", "xring.vsn", "xring.vsp", "vctrl")


def tag_of(fraction):
    """The row tag of a level: 'vl' and 'vh' (held by vtsw), else 'fF.FFFF', the share of the
    window [VL, VH] that the bench source sets."""
    if fraction == 0.0:
        return "vl"
    if fraction == 1.0:
        return "vh"
    return f"f{fraction:.4f}"


def fraction_of(tag):
    if tag == "vl":
        return 0.0
    if tag == "vh":
        return 1.0
    if not tag.startswith("f"):
        raise MeasureError(f"a row's level is vl, vh or fF.FFFF, not {tag!r}")
    try:
        return float(tag[1:])
    except ValueError:
        raise MeasureError(f"a row's level is vl, vh or fF.FFFF, not {tag!r}") from None


def circuit(vdd, code=0, dlsb=0, tag="vl", level=0.0):
    """The lines of the table's circuit: the vco bench's ring, loads and wire loads (as deck() has
    them), every control from a DC source, band code `code`, dummy LSB `dlsb`; tag 'vl' or 'vh':
    vtsw holds vctrl there and the bench source is off the line (ROPEN); else vctrl from the bench
    source at `level` V through RSRC with vtsw open. Every deck of the table has these same
    instances in this same order, only the sources' values and the bench source's resistance
    differ (so that a mismatch sample draws the same devices in each: the bench's head)."""
    if code not in CODES or dlsb not in (0, 1):
        raise MeasureError(f"no band code {code}, dlsb {dlsb}")
    held = tag in ("vl", "vh")
    lines = [f"* vco bench, tuning table: band {code}, dlsb {dlsb}, vctrl "
             + (f"held at {tag.upper()} by vtsw" if held else f"from the bench source at {level:.6f} V"),
             *headers(), "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "* the band code as a voltage (the operating-point deck sweeps it, code by code), its bits",
             "* from it into the drivers",
             f"Vcode code 0 DC {code}"]
    for k in range(5):
        lines += [f"Bs_b{k} s_b{k} 0 V = {vdd:.6g} * (floor((v(code) + 0.5) / {2 ** k}) - 2 * floor((v(code) + 0.5) / {2 ** (k + 1)}))",
                  f"Xd_b{k} s_b{k} b{k} vdd 0 drv"]
    lines += [f"Vs_dl s_dl 0 DC {dlsb * vdd:.6g}", "Xd_dl s_dl dl vdd 0 drv"]
    lines += [
        f"Vs_vtlo s_vtlo 0 DC {vdd if tag == 'vl' else 0:.6g}",
        f"Rd_vtlo s_vtlo vt_lo {RSTATIC:g}",
        f"Vs_vthi s_vthi 0 DC {vdd if tag == 'vh' else 0:.6g}",
        f"Rd_vthi s_vthi vt_hi {RSTATIC:g}",
        f"Rd_ring hi ring_en {RSTATIC:g}",
        f"Rd_en hi en {RSTATIC:g}",
        f"Rd_smp lo smp {RSTATIC:g}",
        f"Rd_smpb hi smpb {RSTATIC:g}",
        f"Rd_gate lo gate_en {RSTATIC:g}",
        *LOADED_RING,
        f"Vsrc vsrc 0 DC {0.0 if held else level:.6f}",
        f"Rsrc vsrc vctrl {ROPEN if held else RSRC:g}",
        "* the ring's first stage held apart at the transient's operating point (an operating point",
        "* alone ignores it): the ring starts at once",
        ".ic v(xring.r1p)={vdd} v(xring.r1n)=0",
        ".options method=trap minbreak=1e-13",
    ]
    return lines


def op_rows(fractions=BETWEEN, dlsb_tags=("vl", "vh")):
    """The operating-point deck's rows, in its order: (0, 0, 'vl') first (the deck as written),
    then every code at VL, VH and each fraction between (dlsb 0), every code with dlsb 1 at
    dlsb_tags, and the fit's two end points below VL and above VH."""
    for fr in fractions:
        if not 0.0 < fr < 1.0:
            raise MeasureError(f"a level between VL and VH is a share of the window between 0 and 1, not {fr}")
    tags = ["vl", "vh"] + [tag_of(float(fr)) for fr in fractions]
    rows = [(c, 0, t) for t in tags for c in CODES] + [(c, 1, t) for t in dlsb_tags for c in CODES]
    rows += [(0, 0, tag_of(-FIT_REACH)), (CODES[-1], 1, tag_of(1 + FIT_REACH))]
    return list(dict.fromkeys(rows))


def op_groups(rows):
    """rows in runs of consecutive codes that share dlsb and level: [(dlsb, tag, [codes])], in order."""
    groups = []
    for code, dlsb, tag in rows:
        if groups and groups[-1][:2] == (dlsb, tag) and code == groups[-1][2][-1] + 1:
            groups[-1][2].append(code)
        else:
            groups.append((dlsb, tag, [code]))
    return groups


def op_deck(vdd, rows):
    """One deck, one ngspice process: the circuit at band 0, dlsb 0, VL; an operating point, VL and VH
    printed; then, for each run of rows with one dlsb and level (op_groups), the sources altered to
    it and a DC sweep of the band code over its codes (each point starts from the one before), the
    rows written (read_op_rows). Levels between are set from the VL and VH of the first operating
    point. The rows go into their own file (DATAFILE), not the log, where ngspice's notes (gmin
    stepping, say) come between a row's lines."""
    lines = circuit(vdd)
    lines[0] = f"* vco bench, tuning table: the operating point of each of {len(rows)} rows"
    control = [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
               "set appendwrite", "op", "print v(vl) v(vh) > DATAFILE", "let wl = v(vl)", "let wh = v(vh)"]
    fractions = sorted({fraction_of(t) for _, _, t in rows} - {0.0, 1.0})
    names = {}
    for k, fr in enumerate(fractions):
        names[fr] = f"lv{k}"
        control += [f"let lv{k} = wl + {fr!r} * (wh - wl)", f'set lv{k} = "$&lv{k}"']
    state = (0, "vl")
    for dlsb, tag, codes in op_groups(rows):
        if dlsb != state[0]:
            control.append(f"alter vs_dl dc = {dlsb * vdd:.6g}")
        if tag != state[1]:
            control.append(f"alter vs_vtlo dc = {vdd if tag == 'vl' else 0:.6g}")
            control.append(f"alter vs_vthi dc = {vdd if tag == 'vh' else 0:.6g}")
            if tag in ("vl", "vh"):
                control += [f"alter rsrc = {ROPEN:g}", "alter vsrc dc = 0"]
            else:
                control += [f"alter rsrc = {RSRC:g}", f"alter vsrc dc = ${names[fraction_of(tag)]}"]
        state = (dlsb, tag)
        control += [f"dc vcode {codes[0]} {codes[-1]} 1",
                    f"echo opgroup {dlsb} {tag} {codes[0]} {codes[-1]} >> DATAFILE",
                    "wrdata DATAFILE " + " ".join(vco_table.ROW_NAMES),
                    "echo opplot $curplot >> DATAFILE"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_op(folder, vdd, rows, name="vco_table_op"):
    """The operating-point deck run; returns ({(code, dlsb, tag): (vsn, vsp, vctrl)}, {'vl', 'vh'})."""
    try:
        data = runner.run_deck(name, op_deck(vdd, rows), folder)
        with open(data, errors="replace") as handle:
            text = handle.read()
    except (runner.RunError, OSError) as error:
        raise MeasureError(str(error)) from None
    return vco_table.read_op_rows(text, rows)


def run_lengths(f_est):
    """(settle, stop) of a table transient for a ring at about f_est: SETTLE_PERIODS and then
    MEASURE_PERIODS periods, each RUN_MIN at least, the stop on a whole number of steps."""
    if not f_est > 0:
        raise MeasureError(f"a transient's length needs a frequency, not {f_est}")
    settle = max(RUN_MIN, SETTLE_PERIODS / f_est)
    return settle, whole_steps(settle + max(RUN_MIN, MEASURE_PERIODS / f_est))


def tran_deck(vdd, code, dlsb, tag, level, data, stop):
    """A table transient: the circuit at one row, run to stop from its operating point."""
    lines = circuit(vdd, code, dlsb, tag, level) + [
        f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", ".control", "set num_threads=1", "run",
        f"wrdata {data} " + " ".join(f"v({p})" for p in TABLE_PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_frequency(waves, settle):
    """(f, vsn at t = 0) of a table transient: f from whole periods of the differential zero
    crossings after settle (whole_period_frequency), vsn from its operating point."""
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    rising = crossings(t, rop - ron, 0.0, "rise")
    falling = crossings(t, rop - ron, 0.0, "fall")
    f = whole_period_frequency(rising, falling, settle, t[-1])
    tv, vsn = waves["xring.vsn"]
    if tv[0] != 0.0:
        raise MeasureError("the transient's data does not start at its operating point")
    return f, float(vsn[0])


def long_enough(f, settle, stop):
    """True when a run of (settle, stop) held SETTLE_PERIODS and MEASURE_PERIODS of a ring at f."""
    return settle * f >= SETTLE_PERIODS * 0.98 and (stop - settle) * f >= MEASURE_PERIODS * 0.98


def run_row(folder, vdd, key, levels, f_est, prefix="vco_table"):
    """One table transient at row key (code, dlsb, tag), cut for a ring at f_est: (f, vsn at its
    operating point, stop). Run again once, cut for the frequency it measured, when it proves slower;
    fails when that run is still too short."""
    code, dlsb, tag = key
    fr = fraction_of(tag)
    level = 0.0 if tag in ("vl", "vh") else levels["vl"] + fr * (levels["vh"] - levels["vl"])
    name = f"{prefix}_b{code}_d{dlsb}_{tag.replace('-', 'm')}"
    for attempt in range(2):
        settle, stop = run_lengths(f_est)
        waves = simulate(name + ("_again" if attempt else ""),
                         tran_deck(vdd, code, dlsb, tag, level, "DATAFILE", stop), folder, TABLE_PROBES)
        try:
            f, vsn0 = run_frequency(waves, settle)
        except MeasureError:
            if attempt:
                raise
            f_est /= 2             # fewer than three crossings after settling: a much slower ring
            continue
        if long_enough(f, settle, stop):
            return f, vsn0, stop
        f_est = f / 1.05
    raise MeasureError(f"band {code} dlsb {dlsb} {tag}: {f / 1e6:.1f} MHz is too slow for its run of {stop * 1e9:.1f} ns")


def estimate(ends, vsn):
    """f at vsn, log-linear between the two range ends [(vsn, f), (vsn, f)] (a transient's cut)."""
    (x0, f0), (x1, f1) = ends
    if not (x1 != x0 and f0 > 0 and f1 > 0):
        raise MeasureError("the range ends give no estimate of the ring's frequency")
    return float(math.exp(math.log(f0) + (vsn - x0) / (x1 - x0) * (math.log(f1) - math.log(f0))))


def fit_keys(ops):
    """The fit's FIT_POINTS rows: its two end points (below VL, above VH) and, between them, the rows
    at the window's levels between VL and VH (never a check point: the checks are at VL and VH)
    whose vsn are nearest to Chebyshev-Lobatto targets across the span."""
    lo, hi = (0, 0, tag_of(-FIT_REACH)), (CODES[-1], 1, tag_of(1 + FIT_REACH))
    for key in (lo, hi):
        if key not in ops:
            raise MeasureError(f"the operating points lack the fit's end point {key}")
    candidates = {k: v[0] for k, v in ops.items() if k[2] not in ("vl", "vh") and k not in (lo, hi)}
    targets = vco_table.chebyshev_targets(ops[lo][0], ops[hi][0], FIT_POINTS)[1:-1]
    return [lo] + vco_table.pick_nearest(candidates, targets) + [hi]


def table(folder, vdd, levels=BETWEEN, dlsb_tags=("vl", "vh")):
    """The tuning table at this corner by the designer's method. levels: the shares of the window
    between VL and VH at which every code is given besides VL and VH (dlsb 0); dlsb_tags: where the
    dummy-LSB rows are ('vl', 'vh'). Returns a dict:
      rows   [(code, dlsb, vctrl_v, f_hz)], sorted: every row's f from the fit at its vsn
      table  {(code, dlsb, 'vl' | 'vh'): f} (for figures())
      levels {'vl': V, 'vh': V} (vref's, from the operating point)
      fit    the vco_table.Fit; check: [(label, predicted, simulated, error %)], worst: |error| %
      notes  the lines the bench prints: the fit, its points, the check, the devices' agreement
    Raises MeasureError on a failed run or reading, and vco_table.CheckMiss (a MeasureError, whose
    notes are in its .notes) when the table misses a check transient by more than CHECK_TOL_PCT."""
    keys = op_rows(levels, dlsb_tags)
    ends = [(0, 0, "vl"), (CODES[-1], 0, "vh")]

    # The operating points beside the two range ends' check transients (which need no level).
    (ops, window), *end_runs = runner.run_all(
        [lambda: run_op(folder, vdd, keys)] + [lambda k=k: run_row(folder, vdd, k, {}, F_GUESS[k]) for k in ends])
    span = [(ops[k][0], f) for k, (f, _, _) in zip(ends, end_runs)]
    chosen = fit_keys(ops)
    fit_runs = runner.run_all([lambda k=k: run_row(folder, vdd, k, window, estimate(span, ops[k][0]))
                               for k in chosen])
    fit = vco_table.Fit([ops[k][0] for k in chosen], [f for f, _, _ in fit_runs], FIT_DEGREE)
    if not fit.rising():
        raise MeasureError("the fitted f(vsn) does not rise over its whole span: " + fit.note())
    freq = dict(zip(ops, fit([v[0] for v in ops.values()]).tolist()))
    tab = {(c, d, t): freq[(c, d, t)] for c, d, t in ops if t in ("vl", "vh")}
    first = figures(tab, window, dummy=(0, 1, "vl") in tab and all((c, 1, "vl") in tab for c in CODES))
    band = first["band_800"]
    mids = [k for k in ((band, 0, "vl"), (band, 0, "vh")) if k not in ends]
    mid_runs = runner.run_all([lambda k=k: run_row(folder, vdd, k, window, freq[k]) for k in mids])

    # every transient's own operating point against its row's: the same devices
    runs = list(zip(ends + chosen + mids, end_runs + fit_runs + mid_runs))
    apart = max((abs(vsn0 - ops[k][0]), k) for k, (_, vsn0, _) in runs)
    notes = [fit.note(),
             "fit points: " + "; ".join(f"band {c} dlsb {d} {t}: vsn {ops[(c, d, t)][0]:.5f} V, {f / 1e6:.2f} MHz"
                                        f" ({r:+.4f} %)" for ((c, d, t), (f, _, _)), r in
                                        zip(zip(chosen, fit_runs), _residual_in_order(fit, [ops[k][0] for k in chosen]))),
             f"vsn of each transient's own operating point against the table's: {apart[0] * 1e6:.2f} uV at most"
             f" (band {apart[1][0]} dlsb {apart[1][1]} {apart[1][2]}); at most {SAME_VSN * 1e6:g} uV is the same devices",
             _vsp_note(ops),
             f"decks: one operating-point deck of {len(keys)} rows; {len(runs)} transients of "
             f"{min(r[2] for _, r in runs) * 1e9:.1f} to {max(r[2] for _, r in runs) * 1e9:.1f} ns "
             f"({sum(r[2] for _, r in runs) * 1e9:.0f} ns in all)"]
    points = [(f"band {c} at {t.upper()}", freq[(c, d, t)], f)
              for (c, d, t), (f, _, _) in zip(ends + mids, end_runs + mid_runs)]
    miss = None
    try:
        worst, checked = vco_table.check(points, CHECK_TOL_PCT)
    except vco_table.CheckMiss as error:
        miss, checked = error, error.rows
        worst = max(abs(row[3]) for row in checked)
    notes += vco_table.check_notes(checked)
    notes.append(f"check: worst miss {worst:.4f} % of {len(checked)} transients not among the fit's points "
                 f"(the bench fails above {CHECK_TOL_PCT:g} %)")
    if apart[0] > SAME_VSN:
        error = MeasureError(f"a transient's own operating point gives vsn {apart[0] * 1e6:.1f} uV from its row's"
                             f" (band {apart[1][0]} dlsb {apart[1][1]} {apart[1][2]}): its deck does not hold the"
                             " table's devices")
        error.notes = notes
        raise error
    if miss is not None:
        miss.notes = notes
        raise miss
    wanted = {"vl", "vh"} | {tag_of(float(fr)) for fr in levels}
    rows = sorted((c, d, ops[(c, d, t)][2], freq[(c, d, t)]) for c, d, t in ops if t in wanted)
    return {"rows": rows, "table": tab, "levels": window, "fit": fit, "check": checked, "worst": worst,
            "notes": notes, "ops": ops, "band_800": band}


def _residual_in_order(fit, vsn):
    """The fit's residual (%) at each of vsn, in the order given."""
    order = sorted(range(len(vsn)), key=lambda k: vsn[k])
    out = [0.0] * len(vsn)
    for rank, k in enumerate(order):
        out[k] = fit.residual_pct[rank]
    return out


def _vsp_note(ops):
    """How closely vsp follows vsn over the table's rows: the largest departure from a cubic
    through all of them (the fit's premise: the ring's frequency is a function of one line)."""
    vsn = np.array([v[0] for v in ops.values()])
    vsp = np.array([v[1] for v in ops.values()])
    u = (vsn - vsn.mean()) / (np.ptp(vsn) or 1.0)
    spread = np.abs(vsp - np.polyval(np.polyfit(u, vsp, 3), u)).max()
    return (f"vsp against vsn over the {len(ops)} rows: within {spread * 1e3:.4f} mV of one cubic "
            f"(vsn {vsn.min():.4f} to {vsn.max():.4f} V, vsp {vsp.min():.4f} to {vsp.max():.4f} V)")


def write_tuning(path, rows):
    """rows of tuning() as CSV with the header code,dlsb,vctrl_v,f_hz."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "dlsb", "vctrl_v", "f_hz"])
        for code, dlsb, v, f in rows:
            out.writerow([code, dlsb, f"{v:.5f}", f"{f:.6g}"])


def figures(table, levels, target=TARGET, dummy=True, slope=None):
    """The specification's figures and the band for the target, from a table {(code, dlsb, 'vl' |
    'vh'): Hz}; dummy=False for a table without the dummy-LSB steps (their overlaps are then not
    judged). slope: the ring's gain at the lock point in Hz/V (lock_point); without it
    kvco_mhz_per_v is the chord of band_800 across the window and kvco_is_slope is False."""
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
        "Xd_n1 hi n1 vdd 0 drv", "Xd_n0 hi n0 vdd 0 drv", "Xd_swal lo swal vdd 0 drv",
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
        "Xdivn q2 n1 n0 rstb swal fb vdd 0 divn",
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
        "* divn's swallow input low: no swallow (integer mode)",
        "Xd_lo1 lo swal vdd 0 drv",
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
            f"Xdn{k} q{k} n16 n16 rstb swal fb{k} vdd 0 divn",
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
    """The table's ends as CSV: a row a band code, dlsb and window end, with the vctrl held there (VL or
    VH as measured from vref) and the ring frequency."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "dlsb", "end", "vctrl_v", "f_mhz"])
        for (code, dlsb, end), f in sorted(table.items()):
            out.writerow([code, dlsb, end, f"{levels[end]:.4f}", f"{f / 1e6:.4f}"])


def where():
    return (f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
            f"vdd {os.environ.get('SIGNOFF_VDD', '?')} V, mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none'}")


def table_or_notes(folder, vdd, levels=BETWEEN):
    """table(), with its notes printed (as '* ' lines) before a failure is raised."""
    try:
        got = table(folder, vdd, levels)
    except MeasureError as error:
        for line in getattr(error, "notes", []):
            print(f"* {line}")
        raise
    for line in got["notes"]:
        print(f"* {line}")
    return got


def range_figures(got):
    """The specification's figures and the band for 800 MHz from a table() result, and the files."""
    return figures(got["table"], got["levels"])


def curves(out_dir, points):
    """make vco-curves: the table at `points` levels evenly across [VL, VH] (VL and VH included),
    dlsb = 1 at VL and VH, written to out_dir/tuning.csv; prints the range and overlap figures."""
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    if points < 3:
        raise MeasureError(f"the tuning curves take 3 points or more, not {points}")
    print(f"* vco curves at {where()} ({netlist_kind()}): the table at {points} levels")
    got = table_or_notes(folder, vdd, [k / (points - 1) for k in range(1, points - 1)])
    os.makedirs(out_dir, exist_ok=True)
    write_tuning(os.path.join(out_dir, "tuning.csv"), got["rows"])
    fig = range_figures(got)
    print(f"* {len(got['rows'])} rows in {os.path.join(out_dir, 'tuning.csv')}")
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800"):
        print(f"{name} = {fig[name]:.6g}")


def extras(folder, vdd):
    """make vco-extras: the table, then the ring's gain at the lock point, its supply sensitivity
    there and the dividers at the ring's top frequency (lock_point, supply_run, divider_check), from
    the band and frequencies of the table."""
    print(f"* vco extras at {where()} ({netlist_kind()}): the table, then the lock point, supply and dividers")
    got = table_or_notes(folder, vdd)
    tab, levels = got["table"], got["levels"]
    first = range_figures(got)
    band = first["band_800"]
    f_top = max(tab[(c, 0, "vh")] for c in CODES)

    def lock_and_supply():
        v0, slope, points = lock_point(folder, vdd, band, tab, levels)
        return v0, slope, points, supply_run(folder, vdd, band, v0)
    (v0, slope, points, f_sup), (f_ring, f_fb, margin, steps) = runner.run_all(
        [lock_and_supply, lambda: divider_check(folder, vdd, f_top)])
    fig = figures(tab, levels, slope=slope)
    sens = supply_sensitivity(f_sup[0], f_sup[2])
    if not _has_subckt(need("SIGNOFF_NETLIST"), "divn"):
        print("* note: the bench's cell list has no divn; the dividers' runs took build/cells/divn.spice")
    print(f"* band {band}: chord {fig['kvco_chord_mhz_per_v']:.1f} MHz/V across the window; at the lock point "
          + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in points))
    print(f"* supply at {v0:.4f} V: " + ", ".join(f"{vdd + d:.3f} V {f / 1e6:.2f} MHz"
                                                for d, f in zip((-SUPPLY_STEP, 0, SUPPLY_STEP), f_sup)))
    print(f"* dividers: ring top {f_ring / 1e6:.1f} MHz (table {f_top / 1e6:.1f} MHz), fb {f_fb / 1e6:.3f} MHz "
          "(N = 16); bench clocks "
          + ", ".join(f"{k:g} x {f / 1e6:.0f} MHz: fb {o[16] / 1e6:.2f} MHz" for k, f, o in steps))
    fig.update(vctrl_800_v=v0, vdd_sens_mhz_per_v=sens / 1e6, div_margin_pct=margin,
               table_check_worst_pct=got["worst"])
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800", "kvco_mhz_per_v", "vctrl_800_v",
                 "vdd_sens_mhz_per_v", "div_margin_pct", "table_check_worst_pct"):
        print(f"{name} = {fig[name]:.6g}")


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    if os.environ.get("VCO_CURVES"):
        # make vco-curves (mk/vco.mk): the tuning curves instead of the bench's figures
        curves(os.environ["VCO_CURVES"], int(os.environ.get("VCO_CURVE_POINTS", "7")))
        return
    if os.environ.get("VCO_EXTRAS"):
        # make vco-extras (mk/vco.mk): the lock point, supply and dividers after the table
        extras(folder, vdd)
        return
    print(f"* vco bench at {where()} ({netlist_kind()})")
    got = table_or_notes(folder, vdd)
    write_table(os.path.join(folder, "vco_table.csv"), got["table"], got["levels"])
    write_tuning(os.path.join(folder, "tuning.csv"), got["rows"])
    fig = range_figures(got)
    print(f"* worst overlap: {fig['overlap_worst_at']}; VL = {fig['vl']:.4f} V, VH = {fig['vh']:.4f} V")
    fig["table_check_worst_pct"] = got["worst"]
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "band_800", "table_check_worst_pct"):
        print(f"{name} = {fig[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
        print(runner.cpu_note())
    except MeasureError as error:
        print(runner.cpu_note())
        sys.exit(f"vco bench: {error}")
