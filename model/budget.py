#!/usr/bin/env python3
"""The noise budget: integrated rms jitter of the 800 MHz output (N = 16) from 10 kHz to 25 MHz, each
source through its own transfer to the output phase from the loop's equations (model/loop.py).

This is an ESTIMATE from simulated sensitivities and device noise. ngspice devices are silent in
transient, so no transient here carries noise: the ring's noise comes from ngspice .noise of its
devices at frozen points of its cycle, weighted by an impulse sensitivity function measured from
small charge kicks in a noiseless transient; the sampler's from .noise of its network in each phase,
folded by the sampling; the pumps' and the filter's from their formulas; the reference's is assumed.

Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang, Lund
University), sections 3.2.1 (ring and filter noise, high-passed by the loop: equations 29 to 31),
3.2.2 (sampler kT/C folded into the Nyquist band, pump noise, in-band sum: equations 32 to 37),
3.4 (the sampler and high-pass as a periodically time-varying network, equations 41 to 51; the pumps,
equations 52 to 54) and 5.7 (integrated jitter, equation 65).

Sources and their transfers (offset f below half the reference, z = exp(j 2 pi f / f_ref); the
transfers h_* are model/loop.py's sampled-data ones):
  ring       S_ring(f) free-running phase noise x |h_vco|^2, h_vco = 1 - h_ref       (equations 29, 31)
             From the ring's own devices (three stages and the band array, the corner's models,
             the lock band and vctrl of N = 16, the ring loaded as in the vco bench):
             0. one short deck (an operating point and a 1 kHz AC analysis, no transient: a DC
                answer serves): each starve bias line's small-signal conductance G_line, which
                sizes its kick below (q = G_line x BIAS_KICK_VS), so that the sensitivity does
                not hang on the band array's slice count;
             1. two noiseless transients, alike but for the sign of their kicks (+q and -q, so
                that the start-up, the time step and any error of the period cancel in half their
                difference): the cycle's waveforms and the period T0; outp's impulse sensitivity
                h(theta) (rad/C) from KICKS small charge kicks at spread phases, each the lasting
                shift of the ring's zero crossings it causes; and one kick on each starve bias line
                (vsn, vsp), whose shift builds up while the line recovers: its final shift h_dc
                and recovery time tau give the line's sensitivity h_dc / (1 + j 2 pi f tau)
                (h_dc is 2 pi df/dI of a DC current into the line); and the ring's power, its own
                supply's current (three stages and the band array) over the unkicked cycles x vdd;
             2. .noise at POINTS frozen points of the cycle (on Sparse 1.3, ngspice's default
                solver: ngspice-45 has no noise analysis on KLU, which runs the transients): every ring
                node held at its waveform's value there through a noiseless 1 ohm resistor, so that
                the output noise at a node is the short-circuit noise current of the devices into
                it, device by device, white (channel, thermal) and flicker (1/f) parts apart.
                Resistors: ngspice-45 does give the kit's res_high_po its thermal noise in .noise,
                4kT/R at the corner's temperature through the resistor's own transfer to the held
                node (its head and body resistors as vectors onoise_r.<path>.x0.rbody and .rhead,
                with _thermal and _1overf parts, 1/f zero; compared once, in a deck of its own,
                with 4kT/R |H|^2 from an AC analysis with a unit current across RREF at one frozen
                point at tt: 9.04e-23 against 9.06e-23 A^2/Hz into vsn); the budget read only the MOSFETs' onoise.* vectors before, so every
                resistor was left out. Now every resistor of the deck counts, each by its own
                transfer: the band array's RREF (1.9 % of the jitter variance at tt) and RV (0.06 %),
                and any it gains (a low-pass on pr, say) with no change here; vref's divider, the
                isolation buffer's and the high-pass's resistors reach the ring's nodes only through
                the buffer's input and read below 1e-4 % at tt (kept, not left out); the ring stages
                hold no resistor; the sampler's netlist holds none (its noise is its switches'); the
                high-pass's resistors count again, where they matter, in the sampler's VN1 and VN2,
                whose .noise totals always held them. The deck's own holds (1 ohm) and vctrl's
                1 kohm feed are noiseless (noisy=0). A file whose devices do not add up to its total
                output noise (0.5 %) fails;
             3. dphi/dt = h_k(theta) i_k(t) for each node k:
                  white    S_phi = sum_k M_k <h_k^2 S_w,k> / (2 pi f)^2
                  flicker  S_phi = sum_k M_k sum_d <h_k sqrt(S_1/f,d,k(f))>^2 / (2 pi f)^2
                with <> the mean over the cycle and d each device (a bias line's h its
                h_dc / (1 + j 2 pi f tau), the same over the cycle); M = 6 for outp (the six ring
                nodes are shifted copies of one another, so each gives the same mean), 1 for vsn
                and vsp.
  sampler    VN1 on the held nodes (pump 1, and pump 2 through the high-pass): .noise of the
             isolation buffer, sampler and high-pass in track, sampled at the sampling edge and
             held; VN2 at pump 2's input in hold: .noise of the high-pass's resistors with the
             switches open, sampled by the pump window. Each is folded into the Nyquist band, one-
             sided:  P(f) = S(f) + sum_{k >= 1} [S(k f_ref - f) + S(k f_ref + f)]
             (a white spectrum of variance kT/C folds to 2 kT / (C f_ref), equations 32 to 34).
             Transfers: VN1 as the detector's input, h_ref / Kd; VN2 as gm2 f_ref Gc / (1 + L)
             (equations 49 to 51).
  pumps      S_i = 4 k T gamma (tau / Tref) (gm1 + gm2), GAMMA below, into the filter, x |h_i|^2
             (equations 52 to 54)
  filter     R1's thermal noise as a current into vctrl, 4 k T R1 / |R1 + 1 / (j w C1)|^2, x |h_i|^2
             (equation 30)
  reference  N^2 S_ref(f) x |h_ref|^2 (equation 37). The specification gives the reference's
             frequency and levels but not its noise. ASSUMED here, not taken from any datasheet:
             the profile REF_PROFILE below (dBc/Hz at 50 MHz, log-interpolated, flat beyond its
             ends), which is the order of an ordinary 50 MHz crystal oscillator; the reference
             buffer's and the pulser's own noise are left out.
Jitter (equation 65): sigma_t = sqrt(integral of S_phi,out(f) df from 10 kHz to 25 MHz) / (2 pi 800 MHz),
S_phi the one-sided phase spectrum (rad^2/Hz, 2 L(f)).

Contributors by device: each device's part of the ring's spectrum (the sum above is over devices,
white and flicker, so it splits exactly), through |h_vco|^2 and integrated over the band, as a share of
the whole output variance; a device is its cell and instance there, the three ring stages' copies
summed, a cell's instances that the netlist draws in parallel (fingers) summed, the kit's head and
body resistors of one res_high_po summed; the five largest are printed, and all devices' shares add
up to the ring's share (checked). The free ring's L(f) = S_phi / 2 at LF_OFFSETS, and its figure of
merit FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), P the ring's power from step 1.

Left out: the pumps' flicker and their mirrors beyond GAMMA, the held node's noise gathered during
hold through the high-pass, the helper loop (silent inside its dead zone), the divider (outside the
loop), the supply.

Usage: python3 model/budget.py DIR     DIR holds params.txt and tuning.csv of the corner; the decks,
       raw files and phase_noise.csv (the spectra by source, for docs/plots/phase_noise_plot.py) are
       written in DIR. Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and every
       leaf's netlist; needs ring_stage, band_array, vref, isobuf, sampler, hpf, ringbuf, div2,
       clkgate). Prints jitter_ps and each source's share (share_*_pct) as figures, and as notes
       the ring's contributors by device, its L(f) and FoM; exits non-zero when anything fails.
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop as L  # noqa: E402
from sim import runner  # noqa: E402  (the plain ngspice runner, below the benches and the model)
from sim.runner import run_all  # noqa: E402
from sim import ringnet  # noqa: E402  (the ring's netlist for this run: its pairs as one at a corner)

K_B = 1.380649e-23
N_BUDGET = 16                  # 800 MHz, the specification's jitter row
F_LO, F_HI = 10e3, 25e6        # integration band, Hz
GAMMA = 1.0                    # pump channel-noise factor: short lvt channels (L 0.5 um) and the
                               # mirrors behind the degenerated pair; above the long-channel 2/3
REF_PROFILE = ((1e3, -125.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0))   # dBc/Hz at 50 MHz
KICKS = 20                     # kicks on outp, at phases k / KICKS of the cycle (k spread by 7)
KICK_Q = 1e-15                 # C per kick: about 3 % of an output node's charge swing
BIAS_KICK_VS = 1.7e-12         # V s: a kick on a starve bias line (vsn, vsp) carries q = G_line x this,
                               # G_line the line's small-signal conductance measured at the ring's
                               # operating point (line_conductance), so that the charge, as it drains
                               # through the line, moves the line's voltage-time area by 1.7 mV ns
                               # (1.4 mV held for one 800 MHz period) whatever the band array's
                               # stiffness: the ring's lasting shift, 2 pi (df/dV) x this, stays well
                               # above the simulation's ripple (a fixed 1 fC sat inside it at ss_hot
                               # on the 8-slice array) and the line's step stays small (a few mV).
                               # 8.0 fC on vsn at tt on the 8-slice array, the fixed charge it replaces
KICK_WIDTH = 20e-12            # s, triangular current pulse
KICK_SPACING = 3 + 7 / KICKS   # ring periods between kicks on outp
BIAS_WAIT = 60e-9              # s after a kick on a bias line (its recovery is slow), to the next
NOISE_NODES = ("rop", "vsn", "vsp")
BIAS_NODES = ("vsn", "vsp")
MULTIPLICITY = {"rop": 6, "vsn": 1, "vsp": 1}
HELD_NODES = ("rop", "ron", "r1p", "r1n", "r2p", "r2n", "vsn", "vsp")
POINTS = 16                    # frozen points of the cycle for .noise
STEP_CYCLES = 125              # largest transient step: a ring period over this
SETTLE = 12e-9                 # start-up before the first measured cycle
NOISE_FREQS = (1e4, 1e6)       # .noise points for the device spectra (flicker slope from the two)
WHITE_FREQ = 1e6
OFFSETS = np.logspace(math.log10(F_LO), math.log10(F_HI), 400)
LF_OFFSETS = (1e4, 1e5, 1e6, 1e7)   # the free ring's L(f) is given at these offsets, Hz
FOM_OFFSET = 1e6               # and its figure of merit at this one
TOP_DEVICES = 5                # contributors by device printed at each corner


class BudgetError(Exception):
    """A missing or garbled input, a failed simulation, or a measurement that found nothing."""


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BudgetError(f"${name} is not set (the budget runs through signoff's command bench)")
    if not os.path.isfile(value):
        raise BudgetError(f"${name} = {value} is not a file")
    return value


# ---- ngspice -------------------------------------------------------------------------------------

def run_deck(folder, name, text, solver="klu"):
    """Run one deck in folder (sim/runner.py, on `solver`: the .noise decks on 'sparse', since
    ngspice-45 has no noise analysis on KLU); fails on a non-zero exit, an error line, or a
    singular matrix (which the noise runs must not pass through)."""
    try:
        log = runner.run(name, text, folder, solver)
    except runner.RunError as error:
        raise BudgetError(str(error)) from None
    with open(log) as handle:
        singular = [x for x in handle.read().splitlines() if "singular matrix" in x.lower()]
    if singular:
        raise BudgetError(f"ngspice met a singular matrix in {os.path.join(folder, name + '.sp')}: {singular[0]}")
    return log


def read_raw(path, finite=True):
    """An ngspice ASCII raw file as {vector name: array} (real data). Fails on a garbled file, and
    on a value that is not finite unless finite=False (a .noise file, whose unused per-mechanism
    vectors can read nan for a device at zero drain voltage: device_spectra checks the ones it uses)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"can't read {path}: {error}") from None
    try:
        nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(nvar)]
        vstart = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BudgetError(f"{path} is not an ngspice ASCII raw file") from None
    words = " ".join(lines[vstart:]).split()
    if len(words) != npts * (nvar + 1):
        raise BudgetError(f"{path}: {len(words)} values, not {npts} points of {nvar} vectors")
    try:
        data = np.array(words, float).reshape(npts, nvar + 1)[:, 1:]
    except ValueError:
        raise BudgetError(f"{path}: a value is not a number") from None
    if finite and not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_wrdata(path, names):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BudgetError(f"can't read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise BudgetError(f"{path}: not {len(names)} waveforms")
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: a value is not finite")
    return data[:, 0], {n: data[:, 2 * k + 1] for k, n in enumerate(names)}


# ---- the ring's deck ------------------------------------------------------------------------------

def ring_body(path=None):
    """The ring's subcircuit body (cells/ring.spice's unless path: the run's merged ring of
    sim/ringnet.py, say), flattened to the top level with its ports on the deck's nets (the bias
    lines vsn, vsp and the inner stage nodes become top-level nodes)."""
    path = path or os.path.join(ROOT, "cells", "ring.spice")
    with open(path) as handle:
        raw = handle.read().splitlines()
    joined = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    try:
        head = next(k for k, x in enumerate(joined) if x.lower().startswith(".subckt ring "))
        end = next(k for k in range(head, len(joined)) if joined[k].lower().startswith(".ends"))
    except StopIteration:
        raise BudgetError(f"{path} holds no .subckt ring") from None
    ports = joined[head].split()[2:]
    nets = {"vctrl": "vctrl", "band4": "b4", "band3": "b3", "band2": "b2", "band1": "b1", "band0": "b0",
            "dlsb": "dl", "en": "en", "outp": "rop", "outn": "ron", "vdd": "vdd_ring", "vss": "0"}
    if sorted(ports) != sorted(nets):
        raise BudgetError(f"{path}: ring's ports {ports} are not {sorted(nets)}")
    out = []
    for line in joined[head + 1:end]:
        words = line.split()
        out.append(" ".join([words[0]] + [nets.get(w, w) for w in words[1:]]))
    return out


def ring_deck(p, band, vctrl, extra, control, merged=None):
    """The ring at band code `band`, vctrl held, loaded as the vco bench loads it (isolation buffer
    into the holding sampler and the high-pass, ring buffer into div2 and the output gate).
    merged: the path of the run's ring netlist from sim/ringnet.py ring_file (at a corner its pairs
    as one: the transients take it); None: cells/ring.spice's pairs as they are (the .noise decks,
    whose contributors are named by device, keep every cell apart)."""
    vdd = p["vdd"]
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    bits["dl"] = 0
    lines = [f"* budget: the ring at band {band}, vctrl {vctrl:.4f} V",
             f'.include "{need("SIGNOFF_HEADER")}"', f'.include "{need("SIGNOFF_NETLIST")}"',
             f'.include "{ROOT}/benches/lib/drivers.spice"'] + ([f'.include "{merged}"'] if merged else []) + [
             f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "* the ring's own supply (three stages and the band array), for its power",
             f"Vdd_ring vdd_ring 0 {vdd}"]
    lines += [f"Xd_{n} {'hi' if v else 'lo'} {n} vdd 0 drv" for n, v in bits.items()]
    lines += ["Xd_en hi en vdd 0 drv", "Xd_smp lo smp vdd 0 drv", "Xd_smpb hi smpb vdd 0 drv",
              "Xd_gate lo gate_en vdd 0 drv",
              "* vctrl held from a bench source through 1 kohm (noiseless) with the loop filter's 5 pF",
              "* across it, as stiff as the filter at the ring's rate (a source right on the node stalls",
              "* the time step at some kicks)",
              f"Vctrl vctrl_s 0 {vctrl:.5f}", "Rctrl vctrl_s vctrl 1k noisy=0", "Cctrl vctrl 0 5p",
              "Xvref en vl vh vdd 0 vref"]
    lines += ring_body(merged)
    lines += ["Xiso rop ron isop ison en vdd 0 isobuf",
              "Xsmp isop ison smp smpb hsp hsn vdd 0 sampler",
              "Xhpf hsp hsn vl hpp hpn 0 hpf",
              "Xrbuf rop ron ck ckb vdd 0 ringbuf",
              "Xdiv2 ck q2 q2b vdd 0 div2",
              "Xgate ck gate_en gck vdd 0 clkgate",
              "* wire loads as cells/core.spice estimates them",
              "cw_rop rop 0 3f", "cw_ron ron 0 3f", "cw_isop isop 0 2f", "cw_ison ison 0 2f",
              "cw_hsp hsp 0 4f", "cw_hsn hsn 0 4f", "cw_hpp hpp 0 2f", "cw_hpn hpn 0 2f",
              "cw_ck ck 0 6f", "cw_ckb ckb 0 2f", "cw_vl vl 0 15f", "cw_vh vh 0 15f"]
    lines += extra + [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_plan(t_start, period, grid=None):
    """[(node, time of the kick's centre)]: KICKS kicks on outp KICK_SPACING periods apart, then
    one kick on each bias line, BIAS_WAIT apart; and the time the last wait ends. With grid, every
    time is rounded to a whole number of grid steps (the transient's step: a kick's corners then fall
    on its time points, where ngspice's breakpoints otherwise can stall the step)."""
    snap = (lambda x: round(x / grid) * grid) if grid else (lambda x: x)
    plan, t = [], t_start
    for _ in range(KICKS):
        plan.append(("rop", snap(t)))
        t += KICK_SPACING * period
    for node in BIAS_NODES:
        plan.append((node, snap(t)))
        t += BIAS_WAIT
    return plan, t


def kick_charges(conductance):
    """{node: charge of one kick}: KICK_Q on the ring's output, G_line x BIAS_KICK_VS on each bias line,
    from the lines' measured conductances {node: S}; fails on a missing or non-positive one."""
    out = {"rop": KICK_Q}
    for node in BIAS_NODES:
        g = conductance.get(node)
        if g is None or not (g > 0 and math.isfinite(g)):
            raise BudgetError(f"no positive small-signal conductance for the bias line {node}: {g}")
        out[node] = g * BIAS_KICK_VS
    return out


def line_conductance(folder, p, band, vctrl):
    """{node: S}: each bias line's small-signal conductance to ground at the ring's operating point
    (the DC solution of the ring deck, the ring at its balanced point; the line's conductance is
    its diode's, which the ring's state hardly moves): an operating point and an AC analysis at
    1 kHz with a unit current into the line, G = Re(1 / v). One short deck, no transient."""
    extra = [f"Iac_{n} 0 {n} DC 0 AC {1 if k == 0 else 0}" for k, n in enumerate(BIAS_NODES)]
    control = []
    for k, n in enumerate(BIAS_NODES):
        if k:
            control += [f"alter iac_{BIAS_NODES[k - 1]} acmag=0", f"alter iac_{n} acmag=1"]
        control += ["ac lin 1 1e3 1e3", f"let g_{n} = real(1 / v({n}))", f"print g_{n}"]
    log = run_deck(folder, "ring_line", ring_deck(p, band, vctrl, extra, control))
    with open(log) as handle:
        text = handle.read()
    return parse_conductance(text)


def parse_conductance(text):
    """{node: S} from the line deck's log (`g_vsn = 4.7e-03` lines); fails on a missing one."""
    out = {}
    for n in BIAS_NODES:
        found = [x.split("=")[1] for x in text.splitlines() if x.strip().lower().startswith(f"g_{n} =")]
        if len(found) != 1:
            raise BudgetError(f"the line deck printed {len(found)} conductances of {n}, not one")
        try:
            out[n] = float(found[0])
        except ValueError:
            raise BudgetError(f"the line deck's conductance of {n} is not a number: {found[0]!r}") from None
    kick_charges(out)      # every one positive
    return out


def kick_sources(plan, sign, charges):
    """Current sources that put sign x charges[node] into each kicked node at its kicks' times."""
    out = []
    for node in NOISE_NODES:
        peak = sign * 2 * charges[node] / KICK_WIDTH
        pts = ["0 0"]
        for n, t in plan:
            if n == node:
                pts += [f"{t - KICK_WIDTH / 2:.9e} 0", f"{t:.9e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.9e} 0"]
        out.append(f"Ik_{node} 0 {node} PWL({' '.join(pts)})")
    return out


WAVE_NODES = HELD_NODES
RING_SUPPLY = "i_vdd_ring"     # the ring's own supply current (Vdd_ring), A, negative when drawn


def ring_transient(folder, p, band, vctrl, f_guess, sign, charges):
    """The noiseless transient with the kicks of one sign; returns (t, waves, plan). waves holds the
    held nodes' voltages and RING_SUPPLY, the ring's (three stages' and band array's) supply current."""
    period = 1 / f_guess
    step = float(f"{period / STEP_CYCLES:.4g}")
    if KICK_WIDTH / 2 / step != round(KICK_WIDTH / 2 / step):
        step = KICK_WIDTH / 2 / math.ceil(KICK_WIDTH / 2 / step)
    plan, stop = kick_plan(SETTLE + 10 * period, period, step)
    name = f"ring_tran_{'pos' if sign > 0 else 'neg'}"
    data = os.path.join(folder, f"{name}.dat")
    try:
        merged = ringnet.ring_file(folder)     # at a corner the ring's pairs as one: the same waveforms
    except ringnet.RingNetError as error:
        raise BudgetError(str(error)) from None
    text = ring_deck(p, band, vctrl,
                     kick_sources(plan, sign, charges) + [".ic v(r1p)={vdd} v(r1n)=0", ".options method=trap",
                                                          f".tran {step:.6g} {stop:.6g} 0 {step:.6g}"],
                     ["run", f"wrdata {data} " + " ".join(f"v({n})" for n in WAVE_NODES) + " i(vdd_ring)"],
                     merged=merged)
    run_deck(folder, name, text)
    t, waves = read_wrdata(data, WAVE_NODES + (RING_SUPPLY,))
    return t, waves, plan


def crossings(t, y):
    """Rising zero crossings of y, linearly interpolated."""
    idx = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    frac = y[idx] / (y[idx] - y[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def free_period(cross, t_from, t_to):
    """The free-running period from the rising crossings between t_from and t_to."""
    c = np.asarray(cross, float)
    c = c[(c >= t_from) & (c < t_to)]
    if c.size < 5:
        raise BudgetError("fewer than five ring cycles before the first kick")
    return (c[-1] - c[0]) / (c.size - 1)


def kick_lateness(pos, neg):
    """The mean and half the difference of the crossing times of the run kicked with +q and the run
    kicked with -q, crossing by crossing: the mean is the unkicked ring to first order, the half
    difference what the kicks alone did (the start-up, the time step and a wrong period cancel).
    Fails when the runs do not have the same crossings."""
    pos, neg = np.asarray(pos, float), np.asarray(neg, float)
    n = min(pos.size, neg.size)
    if n < 10 or abs(pos.size - neg.size) > 1:
        raise BudgetError(f"the two kicked runs have {pos.size} and {neg.size} crossings")
    d = (pos[:n] - neg[:n]) / 2
    if np.max(np.abs(d)) > 0.25 * np.median(np.diff(pos[:n])):
        raise BudgetError("a kick moved the ring by more than a quarter period: not small")
    return (pos[:n] + neg[:n]) / 2, d


def isf_from_pair(pos, neg, plan, t0):
    """outp's impulse sensitivity (theta, h): each kick's phase in the cycle (rad after a rising
    crossing) and the lasting phase shift per coulomb, from the change of the lateness from the last
    crossing before the kick to the first crossing two periods after it."""
    cross, d = kick_lateness(pos, neg)
    th, hs = [], []
    for node, tk in plan:
        if node != "rop":
            continue
        i0 = np.searchsorted(cross, tk - KICK_WIDTH) - 1
        i1 = np.searchsorted(cross, tk + 2 * t0)
        if i0 < 0 or i1 >= cross.size:
            raise BudgetError(f"no ring crossing around the kick at {tk:.4g} s")
        th.append(2 * math.pi * ((tk - cross[i0]) / t0 % 1.0))
        hs.append(-2 * math.pi * (d[i1] - d[i0]) / t0 / KICK_Q)
    if len(hs) < 8:
        raise BudgetError("fewer than eight kicks on outp")
    return np.array(th), np.array(hs)


def bias_from_pair(pos, neg, plan, t0, charges):
    """{node: (h_dc, tau)} of each bias line: the lasting phase shift per coulomb of its kick, and
    the time constant of its recovery, tau = integral of (1 - shift(t) / final) dt; the final shift
    is the mean over the last ten crossings before the next kick, which must have settled: within 2 %
    of the mean over the ten crossings before them. Means, not the spread of single crossings: the
    time step's interpolation scatters each crossing by some 0.1 ps, a few percent of a small line's
    shift, with no drift in it."""
    cross, d = kick_lateness(pos, neg)
    times = [t for _, t in plan] + [math.inf]
    out = {}
    for k, (node, tk) in enumerate(plan):
        if node not in BIAS_NODES:
            continue
        i0 = np.searchsorted(cross, tk - KICK_WIDTH) - 1
        end = min(times[k + 1], cross[-1] + t0 / 2)
        i1 = np.searchsorted(cross, end) - 1
        if i0 < 0 or i1 - i0 < 20:
            raise BudgetError(f"too few ring crossings after the kick on {node}")
        shift = -2 * math.pi * (d[i0 + 1:i1 + 1] - d[i0]) / t0
        final = float(np.mean(shift[-10:]))
        if final == 0 or abs(final - float(np.mean(shift[-20:-10]))) > 0.02 * abs(final):
            raise BudgetError(f"the kick on {node} has not settled in {BIAS_WAIT:g} s")
        tau = float(np.sum(1 - shift / final) * t0)
        out[node] = (final / charges[node], max(tau, 0.0))
    return out


def periodic_interp(theta, x, values):
    """values(theta) sampled at x (rad), linearly interpolated on the circle."""
    order = np.argsort(x)
    x, v = np.asarray(x)[order], np.asarray(values)[order]
    xx = np.concatenate([x - 2 * math.pi, x, x + 2 * math.pi])
    vv = np.concatenate([v, v, v])
    return np.interp(theta, xx, vv)


# ---- the ring's .noise at frozen points -----------------------------------------------------------

def cycle_points(t, waves, cross, t0, t_from):
    """POINTS frozen points: theta_k = 2 pi k / POINTS after a rising crossing at or after t_from,
    and each held node's voltage there."""
    c = cross[cross >= t_from]
    if c.size < 2:
        raise BudgetError("no whole ring cycle to take the frozen points from")
    theta = 2 * math.pi * np.arange(POINTS) / POINTS
    times = c[0] + theta / (2 * math.pi) * t0
    return theta, {n: np.interp(times, t, waves[n]) for n in HELD_NODES}


def noise_deck_lines(points, folder):
    """Hold sources, and a control block that at each frozen point alters them and runs .noise with
    the output at each node of NOISE_NODES, writing the spectral plot as an ASCII raw file."""
    extra = []
    for n in HELD_NODES:
        extra += [f"Vh_{n} h_{n} 0 DC {points[n][0]:.6f} AC 0", f"Rh_{n} h_{n} {n} 1 noisy=0"]
    control = ["set filetype=ascii"]
    lo, hi = NOISE_FREQS
    for k in range(len(points[HELD_NODES[0]])):
        for n in HELD_NODES:
            control.append(f"alter vh_{n} dc = {points[n][k]:.6f}")
        for node in NOISE_NODES:
            # each plot is dropped once written: the 48 analyses' plots, kept, took 3.4 GB of memory
            # at ff_cold (313 MB dropped, the written files the same)
            control += [f"noise v({node}) vh_{node} lin 2 {lo:g} {hi:g} 1",
                        "setplot previous", f"write {os.path.join(folder, f'nz_{k}_{node}.raw')}", "destroy all"]
    return extra, control


def noise_devices(raw):
    """{device: {"tot": total density, "fl": 1/f density}} (V/sqrt Hz) from a .noise file's onoise
    vectors. ngspice names them two ways: onoise.m.xba.x9.msky130_fd_pr__nfet_01v8 with components
    `.1overf`, `.id`, ... (MOSFETs), and onoise_r.xba.x809.x0.rbody with components `_1overf`,
    `_thermal` (resistors, the kit's res_high_po among them); a vector is a component when another
    vector's name is its name before the last `.` or `_`."""
    names = {}
    for n, v in raw.items():
        if n.startswith(("onoise.", "onoise_")) and n != "onoise_spectrum":
            names[n[len("onoise."):]] = v
    devices = {}
    for name, v in names.items():
        for sep in (".", "_"):
            base, _, comp = name.rpartition(sep)
            if base and base in names:              # a component of device `base`
                if comp == "1overf":
                    devices.setdefault(base, {})["fl"] = v
                break
        else:                                       # a device's total
            devices.setdefault(name, {})["tot"] = v
    return devices


def device_spectra(raw):
    """From one .noise raw file: {device: (flicker PSD at each frequency, white PSD)} in A^2/Hz
    (the held resistor is 1 ohm, so V^2/Hz at the node reads as A^2/Hz into it), and the
    frequencies. A device's white part is its total less its 1/f part. The devices' totals must add
    up to the file's total output noise (within 0.5 %): a device the reading missed fails."""
    freq = raw.get("frequency")
    if freq is None or freq.size != len(NOISE_FREQS):
        raise BudgetError("a .noise file lacks its frequencies")
    total = raw.get("onoise_spectrum", np.array([np.nan]))
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(total)):
        raise BudgetError("a .noise file's frequencies or total output noise are missing or not finite")
    out = {}
    summed = np.zeros_like(freq)
    for dev, d in noise_devices(raw).items():
        tot = d.get("tot")
        if tot is None:
            continue
        tot = tot ** 2
        fl = d["fl"] ** 2 if "fl" in d else np.zeros_like(tot)
        if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(fl))):
            raise BudgetError(f"the noise of {dev} (its total or its 1/f part) is not finite")
        summed = summed + tot
        k_white = int(np.argmin(abs(freq - WHITE_FREQ)))
        out[dev] = (fl, max(float(tot[k_white] - fl[k_white]), 0.0))
    if not out:
        raise BudgetError("a .noise file holds no device contributions")
    if np.any(np.abs(summed - total ** 2) > 5e-3 * total ** 2):
        raise BudgetError(f"the devices' noise adds up to {np.sqrt(summed)} V/sqrt Hz, the file's total is "
                          f"{total} V/sqrt Hz: a device's vector was not read")
    return freq, out


def ring_noise(folder, p, band, vctrl, theta_pts, points):
    """Run the frozen-point .noise; returns {node: (freq, {device: (fl[k][f], white[k])})}."""
    extra, control = noise_deck_lines(points, folder)
    text = ring_deck(p, band, vctrl, extra + [".options method=trap"], control)
    run_deck(folder, "ring_noise", text, solver="sparse")
    out = {}
    for node in NOISE_NODES:
        per = []
        for k in range(len(theta_pts)):
            freq, dev = device_spectra(read_raw(os.path.join(folder, f"nz_{k}_{node}.raw"), finite=False))
            per.append(dev)
        names = sorted(set().union(*[set(d) for d in per]))
        fl = {n: np.array([per[k][n][0] if n in per[k] else np.zeros(len(freq)) for k in range(len(per))])
              for n in names}
        wh = {n: np.array([per[k][n][1] if n in per[k] else 0.0 for k in range(len(per))]) for n in names}
        out[node] = (freq, fl, wh)
    return out


def ring_device_noise(isf, bias, theta_pts, noise, f):
    """Each device's part of the free ring's one-sided phase spectrum, {device: (white, flicker)}
    in rad^2/Hz at offsets f, from outp's impulse sensitivity isf = (theta, h), the bias lines'
    {node: (h_dc, tau)} and the frozen-point spectra (see the head). A bias line's sensitivity at
    offset f is h_dc / (1 + j 2 pi f tau): a charge on it moves the ring's frequency until the line
    recovers. The devices are uncorrelated, and a device's parts at the nodes are added as powers,
    as the ring's sum does, so the devices' parts add up to the ring's spectrum."""
    f = np.asarray(f, float)
    w = (2 * math.pi * f) ** 2
    out = {}
    for node, (freq, fl, wh) in noise.items():
        if node in bias:
            h_dc, tau = bias[node]
            hk = np.full(len(theta_pts), h_dc)
            roll = 1 / (1 + (2 * math.pi * f * tau) ** 2)
        else:
            th, h = isf
            hk = periodic_interp(theta_pts, th, h)
            roll = np.ones_like(f)
        m = MULTIPLICITY[node]
        lf = np.log(freq)
        for dev in set(wh) | set(fl):
            white, flick = out.setdefault(dev, (np.zeros_like(f), np.zeros_like(f)))
            if dev in wh:
                white += m * float(np.mean(hk ** 2 * wh[dev])) * roll / w
            spec = fl.get(dev)
            if spec is None or not np.any(spec > 0):
                continue
            # each frozen point's 1/f spectrum, log-log through its two frequencies
            amp = np.sqrt(np.maximum(spec, 1e-300))           # [point][freq]
            slope = np.log(amp[:, -1] / amp[:, 0]) / (lf[-1] - lf[0])
            at = amp[:, :1] * np.exp(np.outer(slope, np.ones_like(f)) * (np.log(f)[None, :] - lf[0]))
            flick += m * np.mean(hk[:, None] * at, axis=0) ** 2 * roll / w
    return out


def ring_phase_noise(isf, bias, theta_pts, noise, f, by_device=None):
    """The free ring's one-sided phase spectrum S_phi(f), rad^2/Hz, white and flicker parts: the sum
    of ring_device_noise over the devices (by_device, when it has been found already)."""
    f = np.asarray(f, float)
    white, flick = np.zeros_like(f), np.zeros_like(f)
    if by_device is None:
        by_device = ring_device_noise(isf, bias, theta_pts, noise, f)
    for w_d, f_d in by_device.values():
        white += w_d
        flick += f_d
    return white, flick


def ring_lf(f, s_phi, at=LF_OFFSETS):
    """L(f) = S_phi / 2 in dBc/Hz at the offsets `at`, log-log interpolated on (f, s_phi); fails
    when an offset lies outside f or the spectrum is not positive there."""
    f, s_phi = np.asarray(f, float), np.asarray(s_phi, float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise BudgetError("a phase spectrum to read L(f) from needs rising offsets and positive values")
    at = np.asarray(at, float)
    if np.any(at < f[0] * (1 - 1e-9)) or np.any(at > f[-1] * (1 + 1e-9)):
        raise BudgetError(f"L(f) asked at {at} Hz, outside {f[0]:g} to {f[-1]:g} Hz")
    return 10 * np.log10(np.exp(np.interp(np.log(at), np.log(f), np.log(s_phi))) / 2)


def fom_db(l_dbc, f_off, f0, power_w):
    """The oscillator's figure of merit, dB: FoM = L(f) - 20 log10(f0 / f) + 10 log10(P / 1 mW)."""
    if not (f_off > 0 and f0 > 0 and power_w > 0):
        raise BudgetError(f"FoM needs a positive offset, carrier and power (got {f_off}, {f0}, {power_w})")
    return l_dbc - 20 * math.log10(f0 / f_off) + 10 * math.log10(power_w / 1e-3)


def supply_power(t, i_supply, vdd, t_from, t_to):
    """The mean power P = -vdd x mean(i) drawn through a supply source over [t_from, t_to] (whole
    cycles), the trapezoidal mean on the transient's points; ngspice's source current is negative
    when it supplies. Fails when it is not positive or the span holds too few points."""
    t, i_supply = np.asarray(t, float), np.asarray(i_supply, float)
    keep = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(keep) < 10 or not t_to > t_from:
        raise BudgetError("too few transient points to average the ring's supply current")
    tt, ii = t[keep], i_supply[keep]
    mean = float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)) / (tt[-1] - tt[0]))
    if not -mean * vdd > 0:
        raise BudgetError(f"the ring's supply current averages {mean:.4g} A: it draws nothing")
    return -mean * vdd


# ---- contributors by device ------------------------------------------------------------------------

def _joined(text):
    """A netlist's lines with their `+` continuations joined, comments and blank lines dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def deck_cells(text):
    """{top-level instance (lower case): its subcircuit} of a deck's x lines."""
    out = {}
    for line in _joined(text):
        words = line.split()
        if words[0].lower().startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if plain:
                out[words[0].lower()] = plain[-1].lower()
    return out


def netlist_devices(text):
    """{cell: {instance (lower case): (name as written, model, nets, params)}} of every leaf device
    line of a netlist's subcircuits: a line whose model is the kit's (sky130_fd_pr__...), or any
    other element line (its model the last word that is not a parameter)."""
    out, cell = {}, None
    for line in _joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
            out[cell] = {}
        elif head.startswith(".ends"):
            cell = None
        elif cell is not None and not head.startswith("."):
            k = next((i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__")), None)
            if k is None:
                plain = [i for i, w in enumerate(words) if "=" not in w]
                k = plain[-1] if len(plain) > 1 else None
            if k is None:
                continue
            params = {}
            for w in words[k + 1:]:
                if "=" in w:
                    a, _, b = w.partition("=")
                    params[a.lower()] = b
            out[cell][head] = (words[0], words[k].lower(), [x.lower() for x in words[1:k]], params)
    return out


def _describe(model, params):
    short = model.replace("sky130_fd_pr__", "")
    keep = [f"{key}={params[key]}" for key in ("w", "l", "nf", "m", "mult")
            if key in params and not (key in ("m", "mult", "nf") and params[key] in ("1", "1.0"))]
    return " ".join([short] + keep)


def device_groups(devices, cells, netlist):
    """{ngspice device name: (group key, label)}. A device is named by its cell and its instance
    there (m.xba.x9.msky130_fd_pr__nfet_01v8 is band_array's X9, r.xba.x809.x0.rbody the kit's
    body resistor inside band_array's X809); the copies of a cell in the deck (the three ring
    stages) make one group, and so do a cell's instances that the netlist draws in parallel (same
    model, size and nets: fingers or instances of one device). An instance the netlist names
    (XMDN) is called by that name (MDN); one it numbers (X809) by its number and its netlist line
    (band_array X809 (res_high_po_1p41 l=44.6)). A device outside the cells is called by its own
    name in the deck."""
    copies = {}
    for cell in cells.values():
        copies[cell] = copies.get(cell, 0) + 1
    found = {}
    for dev in devices:
        parts = dev.split(".")
        path = parts[1:] if len(parts) > 1 else parts
        if len(path) < 2 or path[0] not in cells:
            found[dev] = (("deck", dev), f"deck {dev}")
            continue
        cell, inst = cells[path[0]], path[1]
        line = netlist.get(cell, {}).get(inst)
        if line is None:
            key, shown = (cell, inst), inst.upper()
        else:
            written, model, nets, params = line
            size = tuple(sorted((k, v) for k, v in params.items() if k in ("w", "l", "nf")))
            if len(nets) == 4 and "fet" in model:
                sig = (model, frozenset((nets[0], nets[2])), nets[1], nets[3], size)
            else:
                sig = (model, frozenset(nets[:2]), tuple(nets[2:]), size)
            key = (cell, sig)
            named = len(written) > 1 and written[0] in "xX" and written[1].isalpha()
            shown = written[1:] if named else f"{written} ({_describe(model, params)})"
        found[dev] = (key, shown)
    # the label of a group: its cell, its instances' names (joined when several) and its copies
    members = {}
    for dev, (key, shown) in found.items():
        members.setdefault(key, set()).add(shown)
    out = {}
    for dev, (key, shown) in found.items():
        if key[0] == "deck":
            out[dev] = (key, shown)
            continue
        cell = key[0]
        names = " + ".join(sorted(members[key]))
        n = copies.get(cell, 1)
        tail = "" if n == 1 else (f" ({n} stages)" if cell == "ring_stage" else f" ({n} copies)")
        out[dev] = (key, f"{cell} {names}{tail}")
    return out


def contributors(f, by_device, weight, total_var, groups, top=TOP_DEVICES):
    """[(label, share of the total variance, flicker part of that share)], largest first, for every
    group of devices: each device's free-ring spectrum (white, flicker) times the loop's weight
    |h_vco|^2, integrated over f, over total_var (every source's output variance). The shares of
    all groups add up to the ring's share. Returns (the top ones, the sum over all groups)."""
    if not total_var > 0:
        raise BudgetError("the total variance for the contributors is not positive")
    var = {}
    for dev, (white, flick) in by_device.items():
        if dev not in groups:
            raise BudgetError(f"device {dev} has no group")
        key, label = groups[dev]
        vw, vf = integrate(f, white * weight), integrate(f, flick * weight)
        a, b, _ = var.get(key, (0.0, 0.0, label))
        var[key] = (a + vw + vf, b + vf, label)
    ranked = sorted(var.values(), key=lambda x: (-x[0], x[2]))
    listed = [(label, v / total_var, (vf / v) if v > 0 else 0.0) for v, vf, label in ranked[:top]]
    return listed, sum(v for v, _, _ in var.values()) / total_var


# ---- the sampler as a periodically time-varying network --------------------------------------------

def sampler_deck(p, mode, folder):
    """isolation buffer, sampler and high-pass; smp held high (track) or low (hold); .noise of the
    held differential voltage (track) or of pump 2's input (hold), 1 kHz to 100 GHz."""
    vdd = p["vdd"]
    track = mode == "track"
    out = "v(hsp,hsn)" if track else "v(hpp,hpn)"
    raw = os.path.join(folder, f"smp_{mode}.raw")
    lines = [f"* budget: the sampler's noise in {mode}", f'.include "{need("SIGNOFF_HEADER")}"',
             f'.include "{need("SIGNOFF_NETLIST")}"', f'.include "{ROOT}/benches/lib/drivers.spice"',
             f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "* the ring's outputs at their common mode (isobuf is AC-coupled at its input)",
             f"Vip ip 0 DC {vdd / 2:.4f} AC 1", f"Vin in 0 DC {vdd / 2:.4f}",
             "Xd_en hi en vdd 0 drv",
             f"Xd_smp {'hi' if track else 'lo'} smp vdd 0 drv",
             f"Xd_smpb {'lo' if track else 'hi'} smpb vdd 0 drv",
             "Xvref en vl vh vdd 0 vref",
             "Xiso ip in isop ison en vdd 0 isobuf",
             "Xsmp isop ison smp smpb hsp hsn vdd 0 sampler",
             "Xhpf hsp hsn vl hpp hpn 0 hpf",
             "cw_isop isop 0 2f", "cw_ison ison 0 2f", "cw_hsp hsp 0 4f", "cw_hsn hsn 0 4f",
             "cw_hpp hpp 0 2f", "cw_hpn hpn 0 2f", "cw_vl vl 0 15f",
             ".control", "set num_threads=1", "set filetype=ascii",
             f"noise {out} vip dec 20 1e3 1e11", "setplot previous", f"write {raw}",
             ".endc", ".end"]
    run_deck(folder, f"smp_{mode}", "\n".join(lines) + "\n", solver="sparse")
    r = read_raw(raw)
    if "frequency" not in r or "onoise_spectrum" not in r:
        raise BudgetError(f"{raw} lacks the output noise spectrum")
    return r["frequency"], r["onoise_spectrum"] ** 2


def fold(freq, spec, f_ref, f):
    """The one-sided spectrum of a noise sampled at f_ref, at offsets f below f_ref / 2:
    S(f) + sum_{k >= 1} [S(k f_ref - f) + S(k f_ref + f)], S log-log interpolated on freq (and 0
    beyond its last point). Fails when the spectrum does not reach well past the reference."""
    freq, spec = np.asarray(freq, float), np.asarray(spec, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(spec < 0):
        raise BudgetError("a noise spectrum needs rising frequencies and no negative density")
    if freq[-1] < 20 * f_ref:
        raise BudgetError("the noise spectrum stops too close to the reference to fold")
    lf, ls = np.log(freq), np.log(np.maximum(spec, 1e-300))

    def at(x):
        x = np.asarray(x, float)
        y = np.exp(np.interp(np.log(np.maximum(x, freq[0])), lf, ls))
        return np.where(x > freq[-1], 0.0, y)

    f = np.asarray(f, float)
    kmax = int(freq[-1] // f_ref)
    k = np.arange(1, kmax + 1)[:, None]
    return at(f) + np.sum(at(k * f_ref - f[None, :]) + at(k * f_ref + f[None, :]), axis=0)


def integrate(f, s):
    """Trapezoidal integral of s over f on log-spaced points."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    return float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f)))


def jitter_s(f, s_phi, f_c):
    """rms jitter, s, of a one-sided phase spectrum s_phi (rad^2/Hz) at carrier f_c (equation 65)."""
    if np.any(np.asarray(s_phi) < 0) or not np.all(np.isfinite(s_phi)):
        raise BudgetError("a phase spectrum is negative or not finite")
    return math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f_c)


def ref_profile(f, profile=REF_PROFILE):
    """The reference's one-sided phase spectrum S_phi = 2 L, rad^2/Hz, from a dBc/Hz profile."""
    fx = np.log([a for a, _ in profile])
    ly = [b for _, b in profile]
    l_dbc = np.interp(np.log(np.asarray(f, float)), fx, ly)
    return 2 * 10 ** (l_dbc / 10)


# ---- the budget ----------------------------------------------------------------------------------

def sources_out(p, tuning, spectra, f=OFFSETS, n=N_BUDGET):
    """Each source's output phase spectrum {name: S_phi,out(f)} at N, from the input spectra
    {'ring': S_phi free ring, 'vn1': folded V^2/Hz, 'vn2': folded V^2/Hz, 'ref': S_phi of the
    reference}; the pumps and the filter come from params."""
    target = n * p["f_ref"]
    _, _, kvco, _ = L.lock_point(tuning, target, p["vl"], p["vh"])
    k_d = L.kd(p, target)
    t = L.transfers(p, f, k_d, kvco)
    kt = K_B * (p["temp"] + 273.15)
    s_cp = 4 * kt * GAMMA * p["tau"] * p["f_ref"] * (p["gm1"] + p["gm2"])
    w = 2 * math.pi * np.asarray(f, float)
    s_r1 = 4 * kt * p["r1"] / np.abs(p["r1"] + 1 / (1j * w * p["c1"])) ** 2
    fwd2 = p["gm2"] * p["f_ref"] * t["gc"] / (1 + t["L"])
    return {
        "ring": spectra["ring"] * np.abs(t["h_vco"]) ** 2,
        "reference": n * n * spectra["ref"] * np.abs(t["h_ref"]) ** 2,
        "sampler": spectra["vn1"] * np.abs(t["h_ref"] / k_d) ** 2 + spectra["vn2"] * np.abs(fwd2) ** 2,
        "pumps": s_cp * np.abs(t["h_i"]) ** 2,
        "filter": s_r1 * np.abs(t["h_i"]) ** 2,
    }, {"kvco": kvco, "kd": k_d, "s_cp": s_cp, "h_vco": t["h_vco"]}


def summary(f, out, f_c):
    """Total jitter and each source's jitter and share of the variance."""
    var = {k: integrate(f, v) for k, v in out.items()}
    total = sum(var.values())
    if not total > 0:
        raise BudgetError("the budget's variance is not positive")
    return {"jitter_s": math.sqrt(total) / (2 * math.pi * f_c),
            "each_s": {k: math.sqrt(v) / (2 * math.pi * f_c) for k, v in var.items()},
            "share": {k: v / total for k, v in var.items()}}


def measure_ring(folder, p, tuning):
    """The ring's sensitivities, its frozen-point noise and its power at the lock point of N."""
    target = N_BUDGET * p["f_ref"]
    band, vctrl, kvco, _ = L.lock_point(tuning, target, p["vl"], p["vh"])
    conductance = line_conductance(folder, p, band, vctrl)
    charges = kick_charges(conductance)
    (t, waves, plan), (tn, wneg, _) = run_all([
        lambda: ring_transient(folder, p, band, vctrl, target, +1, charges),
        lambda: ring_transient(folder, p, band, vctrl, target, -1, charges)])
    pos = crossings(t, waves["rop"] - waves["ron"])
    neg = crossings(tn, wneg["rop"] - wneg["ron"])
    t0 = free_period(pos, SETTLE, plan[0][1] - KICK_WIDTH)
    isf = isf_from_pair(pos, neg, plan, t0)
    bias = bias_from_pair(pos, neg, plan, t0, charges)
    # the ring's power over the whole unkicked cycles before the first kick
    whole = pos[(pos >= SETTLE) & (pos < plan[0][1] - KICK_WIDTH)]
    power = supply_power(t, waves[RING_SUPPLY], p["vdd"], whole[0], whole[-1])
    theta_pts, points = cycle_points(t, waves, pos, t0, SETTLE)
    noise = ring_noise(folder, p, band, vctrl, theta_pts, points)
    cells = deck_cells(ring_deck(p, band, vctrl, [], []))
    return {"isf": isf, "bias": bias, "t0": t0, "theta": theta_pts, "noise": noise, "band": band,
            "vctrl": vctrl, "power": power, "conductance": conductance, "charges": charges, "cells": cells}


def run(folder):
    p, tuning = L.read_dir(folder)
    for key in ("vdd", "temp"):
        if key not in p:
            raise BudgetError(f"params.txt lacks {key}")
    need("SIGNOFF_HEADER")
    with open(need("SIGNOFF_NETLIST")) as handle:
        netlist = netlist_devices(handle.read())
    f = OFFSETS
    # the ring's runs and the sampler's two noise runs side by side (at most three at once)
    ring, (fr, st), (fh, sh) = run_all([
        lambda: measure_ring(folder, p, tuning), lambda: sampler_deck(p, "track", folder),
        lambda: sampler_deck(p, "hold", folder)])
    by_device = ring_device_noise(ring["isf"], ring["bias"], ring["theta"], ring["noise"], f)
    s_w, s_fl = ring_phase_noise(ring["isf"], ring["bias"], ring["theta"], ring["noise"], f, by_device)
    spectra = {"ring": s_w + s_fl, "ref": ref_profile(f), "vn1": fold(fr, st, p["f_ref"], f),
               "vn2": fold(fh, sh, p["f_ref"], f)}
    out, info = sources_out(p, tuning, spectra, f)
    f_c = N_BUDGET * p["f_ref"]
    got = summary(f, out, f_c)
    total_var = sum(integrate(f, v) for v in out.values())
    groups = device_groups(by_device, ring["cells"], netlist)
    top, ring_sum = contributors(f, by_device, np.abs(info["h_vco"]) ** 2, total_var, groups)
    if abs(ring_sum - got["share"]["ring"]) > 1e-9 * max(got["share"]["ring"], 1e-30):
        raise BudgetError(f"the devices' shares add up to {ring_sum:.6g}, the ring's share is "
                          f"{got['share']['ring']:.6g}")
    with open(os.path.join(folder, "phase_noise.csv"), "w") as handle:
        names = list(out)
        handle.write("# phase noise at the output by source, L = S_phi / 2 in dBc/Hz; budget estimate "
                     f"(corner {p.get('corner', '?')}, N = {N_BUDGET})\n")
        handle.write("f_hz," + ",".join(names) + ",total,ring_free\n")
        total = sum(out.values())
        for k in range(f.size):
            row = [out[n][k] for n in names] + [total[k], spectra["ring"][k]]
            handle.write(f"{f[k]:.6g}," + ",".join(f"{10 * math.log10(max(v / 2, 1e-300)):.3f}" for v in row) + "\n")
    k1 = int(np.argmin(abs(f - 1e6)))
    sigma_kt = math.sqrt(integrate(fr, st))
    lf = ring_lf(f, spectra["ring"])
    f0 = 1 / ring["t0"]
    l_fom = float(ring_lf(f, spectra["ring"], [FOM_OFFSET])[0])
    return p, got, {"band": ring["band"], "vctrl": ring["vctrl"], "f0": f0, "kvco": info["kvco"], "kd": info["kd"],
                    "ring_1mhz_dbc": 10 * math.log10(spectra["ring"][k1] / 2),
                    "ring_flicker_share_1mhz": s_fl[k1] / (s_w[k1] + s_fl[k1]),
                    "sigma_track_mv": sigma_kt * 1e3, "isf": ring["isf"], "bias": ring["bias"],
                    "charges": ring["charges"], "conductance": ring["conductance"], "power": ring["power"],
                    "lf": lf, "fom": fom_db(l_fom, FOM_OFFSET, f0, ring["power"]), "top": top,
                    "ring_sum": ring_sum, "groups": len({k for k, _ in groups.values()}), "devices": len(groups)}


def main(argv):
    if len(argv) != 1:
        print("usage: python3 model/budget.py DIR (params.txt and tuning.csv of the corner)", file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[0])
    try:
        p, got, info = run(folder)
    except (BudgetError, L.LoopError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"* noise budget (an estimate from simulated sensitivities and device noise; ngspice devices are "
          f"silent in transient), corner {p.get('corner', '?')}, N = {N_BUDGET}, {F_LO:g} Hz to {F_HI:g} Hz")
    print(f"* ring: band {info['band']}, vctrl {info['vctrl']:.4f} V, free-running {info['f0'] / 1e6:.2f} MHz, "
          f"free-running phase noise {info['ring_1mhz_dbc']:.1f} dBc/Hz at 1 MHz "
          f"({100 * info['ring_flicker_share_1mhz']:.0f} % flicker there)")
    th, h = info["isf"]
    print(f"* isf outp: {h.size} kicks, rms {np.sqrt(np.mean(h ** 2)):.4g} rad/C, mean {np.mean(h):.4g} rad/C")
    for node, (h_dc, tau) in info["bias"].items():
        print(f"* bias line {node}: {h_dc:.4g} rad/C after a kick, recovery {tau * 1e9:.3g} ns (kick "
              f"{info['charges'][node] * 1e15:.3g} fC = {BIAS_KICK_VS:g} V s x the line's measured "
              f"{info['conductance'][node] * 1e3:.4g} mS)")
    print("* free ring L(f) (dBc/Hz, S_phi / 2): " + ", ".join(
        f"{x / 1e6:g} MHz {v:.1f}" for x, v in zip(LF_OFFSETS, info["lf"])))
    print(f"* free ring FoM at {FOM_OFFSET / 1e6:g} MHz: {info['fom']:.1f} dB, with f0 {info['f0'] / 1e6:.2f} MHz and "
          f"P {info['power'] * 1e3:.3f} mW (the whole ring, its stage cells and band arrays, their supply current "
          f"from the unkicked cycles of the ring's transient x vdd)")
    for k, (label, share, flick) in enumerate(info["top"]):
        print(f"* ring contributor {k + 1}: {label}: {100 * share:.2f} % of the jitter variance "
              f"({100 * flick:.0f} % of it flicker)")
    print(f"* ring contributors: {info['devices']} devices in {info['groups']} groups; their shares add up "
          f"to {100 * info['ring_sum']:.4g} %, the ring's share (10 kHz to 25 MHz through h_vco)")
    print(f"* sampler: track-mode held noise {info['sigma_track_mv']:.3f} mV rms differential; "
          f"Kvco {info['kvco'] / 1e6:.1f} MHz/V, Kd {info['kd']:.3f} V/rad")
    print(f"* reference: assumed profile {REF_PROFILE} (dBc/Hz at 50 MHz)")
    for name, share in got["share"].items():
        print(f"* {name}: {got['each_s'][name] * 1e12:.3f} ps rms, {100 * share:.1f} % of the variance")
    print(f"jitter_ps = {got['jitter_s'] * 1e12:.6g}")
    for name, share in got["share"].items():
        print(f"share_{name}_pct = {100 * share:.4g}")
    print(runner.cpu_note("budget"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
