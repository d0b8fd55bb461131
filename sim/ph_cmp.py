"""The ph_cmp block deck: the clocked comparator on the sampler's held voltage, and its figures.

measure_ph_cmp(folder, vdd) runs the comparator at the corner that $SIGNOFF_HEADER gives and returns
{"cmp_offset": V, "cmp_t": s, "notes": [...], ...}: the keys of the model parameter file that the
model's parameter file requires with a DTC table (ph_cmp: cmp_offset, the comparator's own input-referred
offset at this corner, nominal devices; cmp_t, its decision time) and the figures behind the notes.

Conventions. out = 1 when vsp - vsn > cmp_offset at ck's rising edge (the model's comparator). cmp_t
is from ck (refbuf's output) rising through vdd/2 to out crossing vdd/2, at 1 mV of overdrive either
side of the offset, the slower of out's rising and falling edges (both are notes).

Two decks, in this order:
  ph_cmp_cm   an operating point of isobuf (ring_en high), unloaded at DC: its output common mode,
              the level that the sampler holds (R4 I_tail / 2). At tt it gives 0.5636 V against
              the block benches' det_cm, 0.5504 V, the held common mode of the detector run with
              the ring swinging: 13 mV apart, which the comparator's offset does not see (its
              input pair has 0.7 V of headroom to the tail).
  ph_cmp      one transient of edges_count() reference periods (15: about 289 ns, 17 to 27 CPU-s):
              * the reference: a 1.8 V source with 100 ps edges through 50 ohm into refbuf, whose out
                (ref, with the core's 20 fF wire estimate and the logic's flop clock pin) is ck.
              * the sampling clock: the DTC stands between refbuf and the pulser in the core; here
                a second reference source, D0 later, through a refbuf of its own (ref_d), drives the
                pulser (pulse-width code 3). So the sampler tracks again D0 after ck rises, as in
                the core at the DTC's delay d0.
              * two copies of the detector front end, each as the core wires it (pulser, sampler,
                high-pass on VL from vref, pump 1 and pump 2 with their bias and a loop filter of their
                own, the core's wire estimates on vsp, vsn, hpp, hpn, smp, smpb, pul, pulb). Copy A's
                vsp, vsn feed the comparator; copy B has none. Both samplers' inputs are fed from the
                same bench sources through 1.66 kohm each (the isolation buffer's output resistance,
                its load resistors), at the common mode of ph_cmp_cm.
              * out loaded by a kit logic flop (sky130_fd_sc_hd__dfxtp_1, its D pin; clocked by ref
                as the logic samples cmp) and 20 fF of wire.
              The differential source is a bench DAC: a capacitor that a bench current steps after each
              decision, up when out is 0 and down when it is 1, by 8 mV, 5 mV, ... 0.12 mV (a
              bisection in one transient, radix 1.6: STEPS), then held; then OD_SIGNS cycles at +-1 mV from it,
              where in each hold before the comparing edge the source swings DISTURB the other way, so
              that when the sampler tracks again, D0 after ck, its input has to move by 0.6 V against
              the decision (the detector's held amplitude at 800 MHz): a decision that the track could
              still turn would show as a wrong bit.

Figures from the transient (pure functions below; tests/test_ph_cmp.py):
  cmp_offset  the held vsp - vsn just before each ck edge (HELD_LEAD before its crossing) against the
              bit that out holds VALID after it: midway between the highest held level read 0 and the
              lowest read 1 (bracket); fails unless every 0 lies below every 1.
  cmp_t       the +-1 mV cycles: ck crossing to out's crossing, where out toggles.
  notes       kick-back: copy A less copy B (the comparator's own disturbance) of vsp - vsn and of the
              common mode at the middle of each pump window (what the pumps integrate); and the raw step of
              copy A's held vsp - vsn and common mode across ck's rising edge, in the hold (it does
              not reach the pumps: the sampler tracks again before the next sampling edge); the
              comparator's supply current over the toggling cycles; the flop's Q against out.
Every measure fails (MeasureError) on a missing event; a run that fails raises it too.
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from measure import MeasureError, read_wrdata, crossings  # noqa: E402
from sim import runner  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
T0 = 5e-9              # the reference's first rising edge (source time)
D0 = 0.5e-9            # the sampling clock's reference after ck's: the DTC's delay at its integer-mode
                       # code stands here (the sampler tracks again at ref_d rising, d0
                       # after ref's); 0.5 ns is below what a DTC of a mux tree and a coarse tap gives
ISO_R = "1.66k"        # the isolation buffer's output resistance (its load resistors R4, R5)
RADIX = 1.6            # the bisection's steps shrink by this, not 2: the held level is not the source's
                       # (the high-pass behind the hold node relaxes for the 10 ns of hold and pulls the
                       # floating hold node some 8 to 20 % of the last step back, tt), and a radix below 2
                       # leaves each step the later steps' redundancy (1 / (RADIX - 1) - 1 = 0.67 of it)
STEPS = [8e-3 / RADIX ** k for k in range(10)]   # the bisection's steps, after decisions 1 .. 10: it
                       # reaches +-21 mV of its start (8 mV / (1 - 1 / RADIX)) and ends on 0.12 mV steps
DAC_START = -0.3e-3    # the DAC's level before the first step (off zero: a nominal comparator balanced
                       # at exactly zero input would decide late, and only the first decision sees it)
OD = 1e-3              # the overdrive of the timing cycles
OD_SIGNS = [1, -1, 1, -1]
TRACK_AFTER = 0.15e-9  # smp rises (the sampler tracks again) about this long after ref_d's source edge
DISTURB_FOR = 0.65e-9  # the swing against the decision lasts this long as the sampler tracks it, then
                       # as long the other way (a swing of one sign only left the high-pass's
                       # capacitor charged and the next cycles' levels 2 mV off, tt)
DISTURB = 0.6          # the differential swing against the decision, while the sampler holds, so
                       # that the track that starts D0 after ck pulls the held node across by this
FIRST = 1              # ck edge 0 compares the operating point's held level: not judged
STOP_AFTER = 4e-9      # the run ends this long after the last ck edge
VALID = 2e-9           # out is read this long after each ck crossing (its design: valid within 2 ns)
HELD_LEAD = 150e-12    # the held level is read this long before ck's crossing (ck's edge starts
                       # some 30 ps before it; the comparator's tail is off until then)
TRACK_LEAD = 50e-12    # the held level after ck's edge is read this long before smp rises through vdd/2
WINDOW = (3e-9, 5e-9)  # the DAC's update, after each judged ck crossing (source time, from T0 + k T)
CDAC = 1e-12           # the bench DAC's capacitor
STEP = 100e-12         # the largest time step (the decisions' edges take the smaller steps that trap's
                       # error control asks). By hand at tt on an earlier form of this deck (the same
                       # circuit, a one-sided swing): offset -0.0153 mV at 100 ps against -0.0127 mV at
                       # 50 ps, decision 741 against 756 ps, kick-back to the pumps 0.046 against
                       # 0.054 mV; 16.7 against 27.1 CPU-s
WIRE = "20f"           # out's wire to the logic
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def edges_count():
    """The number of ck rising edges in the run: edge 0 (not judged), the bisection's len(STEPS) + 1
    decisions, and the timing cycles but the first (whose held level the last step set)."""
    return FIRST + len(STEPS) + len(OD_SIGNS)


# ---------------------------------------------------------------------------------------------
# Figures from waveforms (pure functions; tests/test_ph_cmp.py)
# ---------------------------------------------------------------------------------------------

def sample_at(t, y, times):
    """y interpolated at each of times (all inside the waveform)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    times = np.asarray(times, float)
    if t.size < 2 or t.shape != y.shape:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(times, t, y)


def ck_edges(t, ck, vdd, count):
    """The rising crossings of ck through vdd/2; fails unless there are exactly count."""
    rise = crossings(t, ck, vdd / 2, "rise")
    if rise.size != count:
        raise MeasureError(f"ck rose {rise.size} times, not {count}")
    return rise


def decisions(t, out, vdd, edges, valid=VALID):
    """The bit that out holds after each ck edge: read `valid` after the edge, and out must stay
    within 10 % of that rail from then until the next edge (or the run's end). Fails on a level
    between the rails or a bit that moves while it should be held."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    bits = []
    for k, e in enumerate(edges):
        start = e + valid
        stop = edges[k + 1] if k + 1 < len(edges) else t[-1]
        if start > t[-1] or stop <= start:
            raise MeasureError(f"the run ends before ck edge {k}'s bit is valid")
        level = float(sample_at(t, out, [start])[0])
        inside = out[(t >= start) & (t <= stop)]
        if level > 0.9 * vdd and inside.min() > 0.9 * vdd:
            bits.append(1)
        elif level < 0.1 * vdd and inside.max() < 0.1 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"out is not held at a rail from {valid * 1e9:.1f} ns after ck edge {k} "
                               f"to the next ({level:.3f} V at first, {inside.min():.3f} to {inside.max():.3f} V)")
    return np.array(bits, int)


OVERLAP = 20e-6        # a level read 0 may lie this far above one read 1 (the bisection's last levels
                       # come within microvolts of the threshold, where the run's own accuracy and the
                       # decision's memory of the one before decide: 2 uV at tt mismatch sample 3)


def bracket(held, bits, overlap=OVERLAP):
    """The comparator's input-referred offset from (held level, bit) pairs: midway between the highest
    level read 0 and the lowest read 1. Fails without both bits, or where a 0 lies more than `overlap`
    above a 1 (the bits are then not one threshold's). Returns (offset, half width of the bracket,
    or of the overlap)."""
    held, bits = np.asarray(held, float), np.asarray(bits)
    if held.size == 0 or held.shape != bits.shape:
        raise MeasureError("the offset needs a held level for every bit")
    if not np.all(np.isfinite(held)) or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a held level is not a number or a bit is not 0 or 1")
    zeros, ones = held[bits == 0], held[bits == 1]
    if zeros.size == 0 or ones.size == 0:
        raise MeasureError(f"the bits are all {int(bits[0])}: no threshold inside the levels tried")
    lo, hi = float(zeros.max()), float(ones.min())
    if lo > hi + overlap:
        raise MeasureError(f"a level read 0 ({lo * 1e3:.4f} mV) lies above one read 1 ({hi * 1e3:.4f} mV)")
    return (lo + hi) / 2, abs(hi - lo) / 2


def toggle_delays(t, out, vdd, edges, bits, previous):
    """(rise delays, fall delays): for each edge whose bit differs from the one before it (previous:
    the bit before the first edge), ck's crossing to out's first crossing of vdd/2 in that direction
    after it, before the next edge. Fails where such a crossing is missing."""
    rise, fall = [], []
    before = previous
    for k, e in enumerate(edges):
        if bits[k] != before:
            kind = "rise" if bits[k] == 1 else "fall"
            times = crossings(t, out, vdd / 2, kind)
            limit = edges[k + 1] if k + 1 < len(edges) else np.inf
            times = times[(times > e) & (times < limit)]
            if times.size == 0:
                raise MeasureError(f"out's bit changed at ck edge {k} but out did not cross vdd/2 ({kind})")
            (rise if kind == "rise" else fall).append(float(times[0] - e))
        before = bits[k]
    return np.array(rise), np.array(fall)


def pump_mids(t, pul, vdd):
    """The middle of each whole pump window (pul high through vdd/2)."""
    up = crossings(t, pul, vdd / 2, "rise")
    down = crossings(t, pul, vdd / 2, "fall")
    mids = []
    for r in up:
        later = down[down > r]
        if later.size:
            mids.append((r + later[0]) / 2)
    if not mids:
        raise MeasureError("no whole pump window in the run")
    return np.array(mids)


def kickback(t, a_p, a_n, b_p, b_n, times):
    """At each of times: (differential, common mode) of copy A less copy B: (a_p - a_n) - (b_p - b_n)
    and (a_p + a_n)/2 - (b_p + b_n)/2."""
    ap, an, bp, bn = (sample_at(t, y, times) for y in (a_p, a_n, b_p, b_n))
    return (ap - an) - (bp - bn), (ap + an) / 2 - (bp + bn) / 2


def mean_current(t, i, start, stop):
    """The mean of i over [start, stop] (trapezoids on a fine grid); fails outside the waveform."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if not stop > start or t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasureError(f"the current does not cover {start:.4g} s to {stop:.4g} s")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, t, i)))


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run it through signoff)")
    return value


def flop_subckt():
    """The kit's logic flop (the one that the logic's synthesis maps to), as its SPICE text."""
    path = os.path.join(need("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read the kit's logic cells: {error}") from None
    found = re.search(rf"^\.subckt {FLOP} .*?^\.ends", text, re.S | re.M)
    if not found:
        raise MeasureError(f"the kit's logic cells hold no {FLOP}")
    return found.group(0)


def head(title):
    return [f"* ph_cmp block deck: {title}",
            f'.include "{need("SIGNOFF_HEADER")}"',
            f'.include "{need("SIGNOFF_NETLIST")}"',
            f'.include "{ROOT}/benches/lib/drivers.spice"']


def deck_cm(vdd):
    """isobuf's operating point with ring_en high: its output common mode (the held level)."""
    lines = head("isobuf's output common mode (the level the sampler holds)") + [
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vin rin 0 {vdd/2}",
        "Xiso rin rin outp outn en vdd 0 isobuf",
        ".control", "set num_threads=1", "op",
        "let cm = (v(outp) + v(outn)) / 2",
        "echo cmdata $&cm", "wrdata DATAFILE cm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cm(log):
    """The common mode that deck_cm's run echoed (its log line `cmdata VALUE`)."""
    try:
        with open(log, errors="replace") as handle:
            found = [line.split()[1] for line in handle if line.startswith("cmdata ")]
    except OSError as error:
        raise MeasureError(f"can't read {log}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} common-mode lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: the common mode {found[0]!r} is not a number") from None
    if not 0.1 < value < 1.5:
        raise MeasureError(f"isobuf's output common mode {value:.4f} V is not a held level")
    return value


def pwl(points):
    """A PWL source's list; a point at the time of the one before it is dropped (the same level)."""
    kept = []
    for t, v in points:
        if kept and t <= kept[-1][0]:
            if t < kept[-1][0] or v != kept[-1][1]:
                raise MeasureError(f"the bench's PWL points go back in time or jump at {t:.6g} s")
            continue
        kept.append((t, v))
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in kept) + ")"


def source_times():
    """(edge times, update windows, overdrive PWL points) of the bench's sources, in source time."""
    n = edges_count()
    edges = [T0 + k * T_REF for k in range(n)]
    amp = [(0, 0)]
    for k, step in enumerate(STEPS, FIRST):
        a = edges[k] + WINDOW[0]
        w = WINDOW[1] - WINDOW[0]
        amp += [(a, 0), (a + 100e-12, step), (a + w - 100e-12, step), (a + w, 0)]
    od = [(0, 0)]
    last = FIRST + len(STEPS) - 1          # the edge after which the last step is made
    level = 0.0
    t_from = edges[last] + WINDOW[1] + 0.5e-9
    for j, sign in enumerate(OD_SIGNS):
        k = last + 1 + j                    # the edge that compares this overdrive
        sample = edges[k - 1] + T_REF / 2 + D0   # the sampling edge (source time) that holds it
        od += [(t_from, level), (t_from + 100e-12, sign * OD)]
        level = sign * OD
        a = sample + 1.5e-9                 # in the hold: the held node does not see it yet
        b = edges[k] + D0 + TRACK_AFTER + DISTURB_FOR   # the swing against the decision, as tracked
        c = b + DISTURB_FOR                 # then as long the other way: the high-pass's charge is
        od += [(a, level), (a + 100e-12, -sign * DISTURB),     # left where it was, so the next
               (b, -sign * DISTURB), (b + 100e-12, sign * DISTURB), (c, sign * DISTURB)]   # level holds
        t_from = c
        level = sign * DISTURB
    od += [(t_from + 100e-12, 0)]
    return edges, amp, od


def front_end(tag, src_p, src_n):
    """One copy of the detector's front end as cells/core.spice wires it (pulser from ref_d, sampler,
    high-pass, both pumps with a bias of their own into a loop filter of their own), the sampler's
    inputs from the bench sources through ISO_R. Its hold nodes: vsp_TAG, vsn_TAG."""
    t = tag
    return [
        f"Xpul_{t} ref_d ss_en hi hi smp_{t} smpb_{t} pul_{t} pulb_{t} vdd 0 pulser",
        f"cw_smp_{t} smp_{t} 0 4f", f"cw_smpb_{t} smpb_{t} 0 4f",
        f"cw_pul_{t} pul_{t} 0 8f", f"cw_pulb_{t} pulb_{t} 0 8f",
        f"Rsp_{t} {src_p} isop_{t} {ISO_R}", f"Rsn_{t} {src_n} ison_{t} {ISO_R}",
        f"Xsmp_{t} isop_{t} ison_{t} smp_{t} smpb_{t} vsp_{t} vsn_{t} vdd 0 sampler",
        f"Xhpf_{t} vsp_{t} vsn_{t} vl hpp_{t} hpn_{t} 0 hpf",
        f"cw_vsp_{t} vsp_{t} 0 4f", f"cw_vsn_{t} vsn_{t} 0 4f",
        f"cw_hpp_{t} hpp_{t} 0 2f", f"cw_hpn_{t} hpn_{t} 0 2f",
        f"Xbias_{t} bias_en ib1_{t} ib2_{t} ib3_{t} vdd 0 bias",
        f"Xcp1_{t} vsp_{t} vsn_{t} pul_{t} pulb_{t} ss_en ib1_{t} vc_{t} vdd 0 sscp",
        f"Xcp2_{t} hpp_{t} hpn_{t} pul_{t} pulb_{t} ss_en ib2_{t} vc_{t} vdd 0 sscp",
        f"Xfcp_{t} lo lo lo ib3_{t} vc_{t} vdd 0 fll_cp",
        f"Xlpf_{t} vc_{t} 0 lpf", f"cw_vc_{t} vc_{t} 0 20f",
    ]


def deck_ph_cmp(vdd, cm, vctrl=0.868, step=STEP):
    """The comparator's transient (module docstring); returns (text, probes)."""
    edges, amp, od = source_times()
    stop = edges[-1] + STOP_AFTER
    lines = head(f"bisection and +-{OD * 1e3:.0f} mV timing at input common mode {cm:.4f} V") + [
        "* the comparator first among the kit's instances, on a supply of its own (its current)",
        "Xcmp vsp_a vsn_a ref cout vddc 0 ph_cmp",
        "Vddc vddc 0 {vdd}",
        "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        "Xd_ss hi ss_en vdd 0 drv", "Xd_bias hi bias_en vdd 0 drv",
        "* its load: the logic's flop (D; clocked by ref, as the logic samples cmp) and the wire",
        f"Xff ref cout 0 0 vdd vdd q {FLOP}", f"cw_out cout 0 {WIRE}",
        "* the reference (ck) and the sampling clock's reference D0 later, each through refbuf",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {T0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
        "Rref refsrc ref_in 50", "Xrefbuf ref_in ref vdd 0 refbuf", "cw_ref ref 0 20f",
        f"Vrefd refdsrc 0 PULSE(0 {{vdd}} {T0 + D0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
        "Rrefd refdsrc refd_in 50", "Xrefbufd refd_in ref_d vdd 0 refbuf", "cw_refd ref_d 0 20f",
        "Xvref bias_en vl vh vdd 0 vref", "cw_vl vl 0 15f", "cw_vh vh 0 15f",
        *front_end("a", "srcp", "srcn"),
        *front_end("b", "srcp_b", "srcn_b"),
        "* the bench DAC: a bisection on out, then the timing cycles' overdrive and swing (od)",
        f"Vds dacs 0 {DAC_START:.6g}", "Rdac dacs dac 1e12", f"Cdac dac 0 {CDAC:.6g}",
        f"Vamp amp 0 {pwl(amp)}",
        f"Bdac 0 dac I = {CDAC / (WINDOW[1] - WINDOW[0]):.6g} * v(amp) * (v(cout) > {vdd / 2:.6g} ? -1 : 1)",
        f"Vod od 0 {pwl(od)}",
        f"Bsp srcp 0 V = {cm:.6g} + 0.5 * (v(dac) + v(od))",
        f"Bsn srcn 0 V = {cm:.6g} - 0.5 * (v(dac) + v(od))",
        "* copy B's inputs: the same levels from sources of their own (one behavioural source driving both",
        "* copies' 1.66 kohm inputs stopped KLU at the first time point, Timestep too small, at tt)",
        f"Bspb srcp_b 0 V = {cm:.6g} + 0.5 * (v(dac) + v(od))",
        f"Bsnb srcn_b 0 V = {cm:.6g} - 0.5 * (v(dac) + v(od))",
        flop_subckt(),
    ]
    probes = ["v(ref)", "v(cout)", "v(q)", "v(vsp_a)", "v(vsn_a)", "v(vsp_b)", "v(vsn_b)", "v(pul_a)",
              "v(smp_a)", "v(dac)", "i(vddc)"]
    # the hold nodes start where the DAC starts (the first sample holds that level, not a step of it)
    ic = [f"v(vsp_a)={cm + DAC_START / 2:.6f}", f"v(vsn_a)={cm - DAC_START / 2:.6f}",
          f"v(vsp_b)={cm + DAC_START / 2:.6f}", f"v(vsn_b)={cm - DAC_START / 2:.6f}", f"v(vc_a)={vctrl:.4f}", f"v(xlpf_a.n1)={vctrl:.4f}",
          f"v(vc_b)={vctrl:.4f}", f"v(xlpf_b.n1)={vctrl:.4f}", "v(cout)=0", f"v(dac)={DAC_START:.6g}"]
    lines += [".ic " + " ".join(ic),
              ".options method=trap minbreak=1e-13",
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "set num_threads=1", "run",
              "wrdata DATAFILE " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def names(probes):
    return [p[2:-1] if p.startswith("v(") else p for p in probes]


# ---------------------------------------------------------------------------------------------
# The figures of one run
# ---------------------------------------------------------------------------------------------

def figures(w, vdd):
    """cmp_offset, cmp_t and the notes' figures from the transient's waveforms w ({name: (t, y)})."""
    t, ck = w["ref"]
    _, out = w["cout"]
    _, q = w["q"]
    _, ap = w["vsp_a"]
    _, an = w["vsn_a"]
    _, bp = w["vsp_b"]
    _, bn = w["vsn_b"]
    _, pul = w["pul_a"]
    _, i_sup = w["i(vddc)"]
    n = edges_count()
    edges = ck_edges(t, ck, vdd, n)
    # edge 0 compares the operating point's hold level (the DAC's start): not judged, and not asked to
    # decide within VALID (at a sample whose offset lies near the start it need not)
    bits = np.concatenate(([-1], decisions(t, out, vdd, edges[FIRST:])))
    held = sample_at(t, ap - an, edges - HELD_LEAD)
    judged = slice(FIRST, FIRST + len(STEPS))              # the bisection's decisions
    offset, half = bracket(held[judged], bits[judged])
    od_bits = bits[FIRST + len(STEPS):]                     # the first timing cycle's edge onwards
    od_held = held[FIRST + len(STEPS):] - offset
    expect = (od_held > 0).astype(int)
    if od_bits.size != len(OD_SIGNS) or np.any(od_bits != expect):
        raise MeasureError(f"at +-{OD * 1e3:.0f} mV the bits were {od_bits.tolist()}, the held levels asked "
                           f"{expect.tolist()} ({np.round(od_held * 1e3, 3).tolist()} mV from the offset)")
    if np.min(np.abs(od_held)) < 0.5 * OD:
        raise MeasureError(f"the timing cycles' overdrive fell to {np.min(np.abs(od_held)) * 1e3:.3f} mV")
    rise, fall = toggle_delays(t, out, vdd, edges[FIRST + len(STEPS):], od_bits, bits[FIRST + len(STEPS) - 1])
    if rise.size == 0 or fall.size == 0:
        raise MeasureError("the timing cycles gave no rising or no falling decision")
    # kick-back: the middle of each pump window after the first sampling edge
    mids = pump_mids(t, pul, vdd)
    mids = mids[mids > edges[FIRST]]
    kd, kc = kickback(t, ap, an, bp, bn, mids)
    # the raw step across ck's rising edge, in the hold (copy A): to just before the sampler tracks again
    before = edges[FIRST:] - HELD_LEAD
    _, smp = w["smp_a"]
    track = crossings(t, smp, vdd / 2, "rise")
    after = []
    for e in edges[FIRST:]:
        later = track[track > e]
        if later.size == 0 or later[0] - e > T_REF / 2:
            raise MeasureError("the sampler did not track again within half a period of a ck edge")
        after.append(later[0] - TRACK_LEAD)
    after = np.array(after)
    step_d = sample_at(t, ap - an, after) - sample_at(t, ap - an, before)
    step_c = sample_at(t, (ap + an) / 2, after) - sample_at(t, (ap + an) / 2, before)
    # supply: the timing cycles' whole periods, where out toggles every period
    start = edges[FIRST + len(STEPS) + 1] - 1e-9
    stop = edges[-1] - 1e-9
    current = -mean_current(t, i_sup, start, stop)
    # the logic's flop: Q after each ck edge is the bit of the edge before
    q_bits = []
    for k in range(FIRST + 1, n):
        level = float(sample_at(t, q, [edges[k] + VALID])[0])
        q_bits.append(1 if level > vdd / 2 else 0)
    q_ok = bool(np.all(np.array(q_bits) == bits[FIRST:n - 1]))
    return {
        "cmp_offset": offset, "cmp_offset_halfwidth": half,
        "cmp_t": float(max(rise.mean(), fall.mean())), "cmp_t_rise": float(rise.mean()),
        "cmp_t_fall": float(fall.mean()),
        "kick_pump_diff_max": float(np.max(np.abs(kd))), "kick_pump_cm_max": float(np.max(np.abs(kc))),
        "kick_ck_diff_max": float(np.max(np.abs(step_d))), "kick_ck_lead": float(np.min(after - edges[FIRST:])), "kick_ck_cm_mean": float(np.mean(step_c)),
        "i_cmp": current, "flop_ok": q_ok, "od_levels": od_held, "bits": bits, "held": held,
    }


def notes(got, vdd, cm):
    """The note lines of a run's figures."""
    return [
        f"ph_cmp: input common mode {cm:.4f} V (isobuf's operating point); offset {got['cmp_offset'] * 1e3:.4f} mV "
        f"(+-{got['cmp_offset_halfwidth'] * 1e3:.4f} mV bracket, out = 1 above it)",
        f"ph_cmp: decision at 1 mV overdrive (ck to out, vdd/2): rise {got['cmp_t_rise'] * 1e12:.0f} ps, "
        f"fall {got['cmp_t_fall'] * 1e12:.0f} ps, with the sampler tracking again {D0 * 1e9:.2f} ns after ck "
        f"and {DISTURB:.1f} V against the decision; every bit right",
        f"ph_cmp: kick-back reaching the pumps (copy with less copy without the comparator, mid pump window): "
        f"{got['kick_pump_diff_max'] * 1e3:.4f} mV differential, {got['kick_pump_cm_max'] * 1e3:.4f} mV common mode at most",
        f"ph_cmp: kick-back in the hold across ck's rising edge: {got['kick_ck_diff_max'] * 1e3:.3f} mV differential at "
        f"most, {got['kick_ck_cm_mean'] * 1e3:.2f} mV common mode (wiped by the next track, before the next sampling edge)",
        f"ph_cmp: supply current {got['i_cmp'] * 1e6:.2f} uA ({got['i_cmp'] * vdd * 1e6:.2f} uW) at 50 MHz, "
        f"out toggling every period; logic flop's Q {'follows' if got['flop_ok'] else 'DOES NOT follow'} out",
    ]


def measure_ph_cmp(folder, vdd):
    """The comparator at the corner of $SIGNOFF_HEADER (module docstring). Returns {"cmp_offset",
    "cmp_t", "notes", "cm", and the figures of figures()}. Raises MeasureError on any failure."""
    try:
        log = runner.run("ph_cmp_cm", deck_cm(vdd).replace("DATAFILE", os.path.join(folder, "ph_cmp_cm.dat")), folder)
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    cm = read_cm(log)
    text, probes = deck_ph_cmp(vdd, cm)
    try:
        data = runner.run_deck("ph_cmp", text, folder)
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    got = figures(read_wrdata(data, names(probes)), vdd)
    if not got["flop_ok"]:
        raise MeasureError("the logic's flop did not capture out's bits")
    got["cm"] = cm
    got["notes"] = notes(got, vdd, cm)
    return got
