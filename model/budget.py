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
  dtc        the DTC's own noise, a timing error at each sampling instant (its falling edge is the
             sampling edge), x |h_ref|^2 as the output's timing: counted in both modes, since the
             reference path holds the DTC in integer mode too, at its integer-mode code CODE_INT
             (measure_dtc, below); so jitter_ps holds it.
  reference  N^2 S_ref(f) x |h_ref|^2 (equation 37). The specification gives the reference's
             frequency and levels but not its noise. ASSUMED here, not taken from any datasheet:
             the profile REF_PROFILE below (dBc/Hz at 50 MHz, log-interpolated, flat beyond its
             ends), which is the order of an ordinary 50 MHz crystal oscillator; the reference
             buffer's and the pulser's own noise are left out.
Jitter (equation 65): sigma_t = sqrt(integral of S_phi,out(f) df from 10 kHz to 25 MHz) / (2 pi 800 MHz),
S_phi the one-sided phase spectrum (rad^2/Hz, 2 L(f)).

The DTC's own noise (measure_dtc), at CODE_INT and at the span's top code: a scout transient of
the DTC as the core wires it (refbuf from a 50 ohm source into its in; its out loaded by the pulser
and pfd_dz) gives every net's waveform through its sampling edge; the nets that swing rail to rail
there and cross vdd / 2 inside it, and of those the ones on the edge's path (back from the output
through devices that may conduct: a tap the code does not select reaches the output only through
switches held off), are frozen at DTC_PER_NODE points from where each leaves its rail to its
crossing, every swinging net held at its waveform's value (1 ohm, silent), the still nets (bias
lines, stack nodes) left to the circuit, so that their devices' noise reaches the held nets; the
.noise of each path net's short-circuit current, device by device (Sparse), and its charging current
at its crossing I (the hold's current at that operating point) give its crossing's shift for a
charge q, q / I, taken to pass one to one to the output:
    white per edge  sum_k sum_j (S_w / 2) dt / I_k^2     flicker  sum_k (sum_j sqrt(S_1/f) dt)^2 / I_k^2
(dtc_noise_combine). This is the frozen-point method of the ring with the impulse sensitivity of a
path net taken as 1 / I_k instead of from kicks: an ESTIMATE (a charge late in a net's travel, past
where the next stage has decided, counts fully; the still nets' slow noise is read at 1 MHz and
10 kHz as the ring's devices are). Checked once against charge kicks (a +q / -q pair of transients
at a 1 ps step, 2026-12-22) on a six-net inverter chain with one current-starved stage, at tt: the
starved net's 1 / I within 1 % of its kicks (3.0e5 s/C), the fast nets' within a factor of 2, mostly
above; kicks on every net cost a transient of one reference period a kick, far beyond this. The white part is 2 sigma^2 / f_ref one-sided at the output's
sampling, the flicker part its own spectrum.

The spread-spectrum mode (the specification's spread-spectrum page; the architecture study, section
2.5): jitter_ssc_ps, 10 kHz to 25 MHz at 800 MHz against the ideal profile, its tracking term (the
loop's steady lag behind the profile) excluded as the row defines it, is the integer budget in
quadrature with the SSC terms; jitter_ssc_added_ps is those terms alone. Each is the DTC's error at
the sampling instants through |h_ref|^2:
  quantisation  the DTC's LSB (params.txt dtc_lsb) after a first-order sigma-delta: two-sided PSD
                (LSB^2 / 12) / f_ref |2 sin(pi f / f_ref)|^2
  inl           the measured table (dtc.csv beside params.txt, `code,rise_s,fall_s`, the falling
                edge read) against its endpoint line over the span in use at N = 16: from CODE_INT
                to the code where the delay has risen by two ring periods (2.5 ns), which the
                logic's gain calibration makes its wrap; swept by the profile's phase (a 0.5 %
                triangle at f_ref / 1600, the delay growing by delta(k) / f_ref a period): the
                periodic sequence of one modulation period (it repeats: 80 ns is 32 spans), its
                DFT's lines through |h_ref(f_line)|^2
  calibration   a gain residual eps: the sawtooth eps x span x phase (peak-to-peak eps x span at the
                wrap rate), the same way; eps is the model's SSC run's ssc_cal_pct where the caller
                gives it (--ssc-cal-pct, or a line on the standard input once every deck has run:
                --ssc-cal-pct-on-stdin), else the ssc_calibration row's limit (the locked limits
                file) as a bound; the output says which
  dtc_span      the DTC's noise over the span (the mean of its two ends', its path longer at the top)
                beyond the integer-mode code's, which jitter_ps holds already
The INL and the calibration's sawtooth are added as powers (the residual's sign is not known).

Contributors by device: each device's part of the ring's spectrum (the sum above is over devices,
white and flicker, so it splits exactly), through |h_vco|^2 and integrated over the band, as a share of
the whole output variance; a device is its cell and instance there, the three ring stages' copies
summed, a cell's instances that the netlist draws in parallel (fingers) summed, the kit's head and
body resistors of one res_high_po summed; the five largest are printed, and all devices' shares add
up to the ring's share (checked). The ring's reading at outp stands for the six ring nodes (M = 6):
the three p-side nodes, and by the ring's differential symmetry the three n-side ones, where each
device's part is its mirror's at outp (X13 for X2, X1 for X8 in the extracted stage; MSNn for MSNp
in the schematic): each stage device of the reading gives half of its six copies to itself and half
to its mirror on the stage's other side (stage_mirror: matched from the stage's netlist by its side
ports), a device shared by both sides (the latch's tails) keeps all six; the total is unchanged, and
the list names both sides' starve devices apart (before, the p side's name stood for both). Devices
outside the stages that reach outp (the buffers' inputs, the band arrays through their lines) are
counted as the reading stands, six copies: their shares are below 1e-4 % at tt. Kept, with their
reasons, from the review of the budget at ss_hot (both make the budget pessimistic, about 5 % there
together): the six copies of outp's reading (the output nodes' sensitivity is 4 to 8 % above the
inner nodes': reading them would need kicks and .noise on every node, a ring transient about twice
as long), and the reference branch's white noise held flat above 1 MHz (it falls to about half by
10 MHz: reading it would need a third .noise frequency and a white spectrum per device). The free ring's L(f) = S_phi / 2 at LF_OFFSETS, and its figure of
merit FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), P the ring's power from step 1.

Left out: the pumps' flicker and their mirrors beyond GAMMA, the held node's noise gathered during
hold through the high-pass, the helper loop (silent inside its dead zone), the divider (outside the
loop), the supply, the reference buffer's own noise (the DTC's decks hold its output), the
comparator of the gain calibration (it decides, it does not time an edge).

Usage: python3 model/budget.py DIR [--ssc-cal-pct PCT | --ssc-cal-pct-on-stdin]
       With --ssc-cal-pct-on-stdin it reads one line, PCT or `none`, from its standard input once
       every deck has run (benches/pll.py runs it so beside model/run.py). DIR holds params.txt (with dtc_lsb), tuning.csv and dtc.csv of the corner; the decks,
       raw files and phase_noise.csv (the spectra by source, for docs/plots/phase_noise_plot.py) are
       written in DIR. Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and every
       leaf's netlist; needs ring_stage, band_array, vref, isobuf, sampler, hpf, ringbuf, div2,
       clkgate, refbuf, dtc, pulser, pfd_dz). Prints jitter_ps, jitter_ssc_ps, jitter_ssc_added_ps
       and each source's share (share_*_pct) as figures, and as notes the ring's and the DTC's
       contributors by device, the SSC terms by name, the ring's L(f) and FoM; exits non-zero when
       anything fails (a missing or garbled dtc.csv or dtc_lsb before any simulation).
"""
import csv
import math
import os
import sys
import re
import tomllib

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
MIRROR_NODE = "rop"            # the node whose reading stands for both sides (ring_device_noise)
# A stage cell's two sides, by its ports: outp's reading names the p side's devices, and the n side's
# are found from them by these pairs (stage_mirror), so that the contributors name both sides' devices.
SIDE_PORTS = {"ring_stage": (("inp", "inn"), ("outp", "outn"))}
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
# The spread-spectrum mode (the specification's spread-spectrum page; the architecture study, section 2.5)
CODE_INT = 16                  # the DTC's integer-mode code: the logic's CODE_INT, where SSC starts and ends
SSC_SPREAD = 0.005             # 0.5 % down-spread
SSC_STEPS = 800                # reference periods down and as many up: f_ref / 1600
WRAP_RING_PERIODS = 2          # the DTC wraps by two ring periods, the divider's swallow (divn less one)
DTC_FILE = "dtc.csv"           # the DTC's measured table, beside params.txt (its block bench writes it)
DTC_HEADER = ["code", "rise_s", "fall_s"]
DTC_HEADER_ONE = ["code", "delay_s"]
LIMITS_FILE = os.path.join(ROOT, "signoff", "coreclk.limits.toml")
CAL_ROW = "ssc_calibration"    # the row whose limit bounds the gain residual when no figure is given
# The DTC's own noise (measure_dtc): frozen-point .noise along its sampling edge
DTC_BITS = 12                  # code11 .. code0
DTC_T0 = 1e-9                  # s, the reference's first rise in the DTC's decks
DTC_SCOUT_PERIODS = 3          # reference periods of the scout run; its last falling edge is the one read
DTC_STEP = 5e-12               # s, the scout transient's largest step
DTC_LEAD = 0.2e-9              # s before the input's falling crossing, where the edge's window opens
DTC_TAIL = 0.2e-9              # s after the output's, where it closes (the last stage's travel)
DTC_SWING = 0.8                # a net swings in the edge when it travels this share of vdd or more there
DTC_PER_NODE = 3               # frozen points on each net of the path, from its rail to its crossing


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


# ngspice's notes and warnings go to its stderr, unbuffered; while the runner wrote both streams into one
# log, one could fall inside a printed line: "i(vhNote: Starting dynamic gmin stepping" and, some notes
# later, "_dtc_zo) = 1.4652818622e-05" (the lpf fault's model bench at tt in the whole run of commit
# f91afba, where the line went unread and the bench stopped). sim/runner.py now writes stderr to a file
# of its own; the notes are still taken out here, so that a log written the old way (and the tests'
# copy of that one) reads whole. Each such note runs to its own line break.
STDERR_NOTE = re.compile(r"(?:Note|Warning): [^\n]*\n")


def without_notes(text):
    """The log's text with every ngspice note and warning taken out, wherever it fell, so that a printed
    line that one split is whole again."""
    return STDERR_NOTE.sub("", text)


def parse_conductance(text):
    """{node: S} from the line deck's log (`g_vsn = 4.7e-03` lines); fails on a missing one."""
    text = without_notes(text)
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


def ring_device_noise(isf, bias, theta_pts, noise, f, mirror=None):
    """Each device's part of the free ring's one-sided phase spectrum, {device: (white, flicker)}
    in rad^2/Hz at offsets f, from outp's impulse sensitivity isf = (theta, h), the bias lines'
    {node: (h_dc, tau)} and the frozen-point spectra (see the head). A bias line's sensitivity at
    offset f is h_dc / (1 + j 2 pi f tau): a charge on it moves the ring's frequency until the line
    recovers. The devices are uncorrelated, and a device's parts at the nodes are added as powers,
    as the ring's sum does, so the devices' parts add up to the ring's spectrum.
    mirror: {device: its mirror on the stage's other side} (stage_mirror_names): outp's reading
    stands for the three p-side nodes and, by the ring's differential symmetry, the three n-side
    ones, where each device's part is its mirror's at outp; so a device of the reading at outp
    gives half of its M = 6 copies to itself and half to its mirror (all six where it is its own
    mirror: a device shared by both sides). The sum over the devices is the same."""
    f = np.asarray(f, float)
    w = (2 * math.pi * f) ** 2
    mirror = mirror or {}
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
        for dev in sorted(set(wh) | set(fl)):
            twin = mirror.get(dev, dev) if node == MIRROR_NODE else dev
            # (name, copies): the device and its mirror share the reading's copies
            shares = [(dev, m)] if twin == dev else [(dev, m / 2), (twin, m / 2)]
            parts = [(name, k, out.setdefault(name, (np.zeros_like(f), np.zeros_like(f)))) for name, k in shares]
            if dev in wh:
                one = float(np.mean(hk ** 2 * wh[dev])) * roll / w
                for _, k, (white, _) in parts:
                    white += k * one
            spec = fl.get(dev)
            if spec is None or not np.any(spec > 0):
                continue
            # each frozen point's 1/f spectrum, log-log through its two frequencies
            amp = np.sqrt(np.maximum(spec, 1e-300))           # [point][freq]
            slope = np.log(amp[:, -1] / amp[:, 0]) / (lf[-1] - lf[0])
            at = amp[:, :1] * np.exp(np.outer(slope, np.ones_like(f)) * (np.log(f)[None, :] - lf[0]))
            one = np.mean(hk[:, None] * at, axis=0) ** 2 * roll / w
            for _, k, (_, flick) in parts:
                flick += k * one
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


def netlist_ports(text):
    """{cell: [its ports, lower case]} of a netlist's .subckt lines."""
    out = {}
    for line in _joined(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            out[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return out


def _orders(model, nets):
    """The orders in which a device's nets may be matched: a MOSFET's drain and source either way."""
    if len(nets) == 4 and "fet" in model:
        return [list(nets), [nets[2], nets[1], nets[0], nets[3]]]
    return [list(nets)]


def stage_mirror(devices, ports, pairs):
    """{instance: its mirror instance} of a cell drawn as two sides: the mirror of a device is the
    device of the same model and size whose nets are its own with each port of `pairs` swapped for
    its partner (inp for inn, outp for outn), every other port kept, and each internal net for one
    internal net (found as the devices are matched, an internal net's image fixed by the first
    device that binds it, vbp for vbn, say). A device shared by both sides (on a net of both, a
    latch's tail) is its own mirror. Capacitors are left out: they are silent in .noise. Matched where one candidate alone fits, until all are; fails
    when a device has no mirror or more than one fits at the end."""
    net = {}
    for a, b in pairs:
        if a not in ports or b not in ports:
            raise BudgetError(f"the side ports {a}, {b} are not ports of the cell ({ports})")
        net[a], net[b] = b, a
    for q in ports:
        net.setdefault(q, q)
    # capacitors are silent in .noise (and an extraction's wire capacitances need not be symmetric)
    devices = {k: v for k, v in devices.items() if not (k.startswith("c") or "cap" in v[1])}
    size = {k: (v[1], tuple(sorted((a, b) for a, b in v[3].items() if a in ("w", "l", "nf", "m", "mult"))))
            for k, v in devices.items()}
    mirror = {}
    while len(mirror) < len(devices):
        progress = False
        for k in sorted(devices):
            if k in mirror:
                continue
            nets = devices[k][2]
            found = {}
            for k2 in sorted(devices):
                if size[k2] != size[k] or (k2 in mirror and mirror[k2] != k):
                    continue
                for order in _orders(devices[k2][1], devices[k2][2]):
                    if len(order) != len(nets):
                        continue
                    bind, ok = {}, True
                    for a, b in zip(nets, order):
                        want = net.get(a, bind.get(a))
                        if want is None:
                            if net.get(b, bind.get(b, a)) != a:
                                ok = False
                                break
                            bind[a], bind[b] = b, a
                        elif want != b:
                            ok = False
                            break
                    if ok:
                        found.setdefault(k2, bind)
                        break
            if len(found) == 1:
                (k2, bind), = found.items()
                mirror[k], mirror[k2] = k2, k
                net.update(bind)
                progress = True
        if not progress:
            left = sorted(set(devices) - set(mirror))
            raise BudgetError(f"no single mirror for {', '.join(left)} across the sides {pairs}")
    return mirror


def stage_mirror_names(names, cells, netlist_text):
    """{ngspice device name: the name of its mirror} for the devices of `names` that lie in a cell
    of SIDE_PORTS (m.xs3.x2.msky130_fd_pr__nfet_01v8 -> m.xs3.x13.msky130_fd_pr__nfet_01v8 where
    X13 is X2's mirror in ring_stage); devices of other cells are left out (their reading is not
    split). Fails when such a cell's netlist is missing or its sides do not match."""
    netlist, ports = netlist_devices(netlist_text), netlist_ports(netlist_text)
    maps, out = {}, {}
    for dev in names:
        parts = dev.split(".")
        if len(parts) < 3 or parts[1] not in cells or cells[parts[1]] not in SIDE_PORTS:
            continue
        cell = cells[parts[1]]
        if cell not in maps:
            if cell not in netlist or cell not in ports:
                raise BudgetError(f"the netlist holds no subcircuit {cell}")
            maps[cell] = stage_mirror(netlist[cell], ports[cell], SIDE_PORTS[cell])
        twin = maps[cell].get(parts[2])
        if twin is None:
            raise BudgetError(f"{dev}: {cell} has no instance {parts[2]}")
        out[dev] = ".".join(parts[:2] + [twin] + parts[3:])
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


# ---- the spread-spectrum mode: the DTC's errors at the sampling instants, through h_ref --------------

def read_dtc_table(path):
    """The DTC's measured delay table (codes, rise_s, fall_s) as arrays, from a CSV whose header is
    `code,rise_s,fall_s` (or `code,delay_s`, one delay for both edges): the delay from the DTC's in
    50 % crossing to its out 50 % crossing, s, at each code. Fails on a file that can't be read, a
    wrong header, a row that does not parse, a code that is not a whole number, codes that do not
    rise, a delay that is not a finite positive number, or fewer than two rows."""
    try:
        with open(path, newline="") as handle:
            rows = [r for r in csv.reader(handle) if r and any(w.strip() for w in r)]
    except OSError as error:
        raise BudgetError(f"can't read the DTC table {path}: {error}") from None
    if not rows:
        raise BudgetError(f"{path}: empty")
    head = [w.strip() for w in rows[0]]
    if head not in (DTC_HEADER, DTC_HEADER_ONE):
        raise BudgetError(f"{path}: the header is {','.join(head)}, not {','.join(DTC_HEADER)} "
                          f"(or {','.join(DTC_HEADER_ONE)})")
    codes, rise, fall = [], [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(head):
            raise BudgetError(f"{path} line {number}: {len(row)} fields, not {len(head)}")
        try:
            code = int(row[0])
            values = [float(w) for w in row[1:]]
        except ValueError:
            raise BudgetError(f"{path} line {number}: {row!r} does not parse") from None
        if code < 0 or not all(math.isfinite(v) and v > 0 for v in values):
            raise BudgetError(f"{path} line {number}: a negative code or a delay that is not a finite "
                              f"positive number: {row!r}")
        codes.append(code)
        rise.append(values[0])
        fall.append(values[-1])
    if len(codes) < 2:
        raise BudgetError(f"{path}: fewer than two codes")
    codes = np.array(codes, float)
    if np.any(np.diff(codes) <= 0):
        raise BudgetError(f"{path}: the codes do not rise")
    return codes, np.array(rise), np.array(fall)


def dtc_lsb(p):
    """The DTC's step, s per code (params.txt's dtc_lsb, the DTC bench's endpoint-fit slope over the
    range in use). Fails when it is missing or outside 1 fs to 100 ps (a unit slipped)."""
    lsb = p.get("dtc_lsb")
    if lsb is None:
        raise BudgetError("params.txt lacks dtc_lsb (the DTC's step, s per code, from its block bench)")
    if not (isinstance(lsb, float) and 1e-15 <= lsb <= 1e-10):
        raise BudgetError(f"params.txt: dtc_lsb = {lsb!r} is not a step of 1 fs to 100 ps, in s")
    return lsb


def wrap_span(p, n=N_BUDGET):
    """The span the DTC's delay sweeps before it wraps: WRAP_RING_PERIODS ring periods at N, s."""
    return WRAP_RING_PERIODS / (n * p["f_ref"])


def dtc_span(codes, delay, t_wrap, code_int=CODE_INT):
    """(c_hi, d0): the code, interpolated linearly between the table's rows, at which the delay has
    risen by t_wrap above its value d0 at code_int. Fails when code_int lies outside the table, the
    delay does not rise over the span, or the table does not reach t_wrap above code_int."""
    codes, delay = np.asarray(codes, float), np.asarray(delay, float)
    if not codes[0] <= code_int <= codes[-1]:
        raise BudgetError(f"the DTC table ({codes[0]:g} to {codes[-1]:g}) does not hold the integer-mode "
                          f"code {code_int}")
    d0 = float(np.interp(code_int, codes, delay))
    x = np.concatenate([[code_int], codes[codes > code_int]])
    y = np.interp(x, codes, delay) - d0
    above = np.nonzero(y >= t_wrap)[0]
    if above.size == 0:
        raise BudgetError(f"the DTC table rises {y[-1] * 1e9:.4g} ns above code {code_int}, short of the "
                          f"span {t_wrap * 1e9:.4g} ns")
    k = int(above[0])
    if np.any(np.diff(y[:k + 1]) <= 0):
        raise BudgetError(f"the DTC's delay does not rise with the code over the span above {code_int}")
    c_hi = x[k - 1] + (t_wrap - y[k - 1]) / (y[k] - y[k - 1]) * (x[k] - x[k - 1])
    return float(c_hi), d0


def dtc_inl(codes, delay, phase, c_lo, c_hi):
    """The table's deviation from its endpoint line over [c_lo, c_hi], s, at the fractional phases
    `phase` (0 to 1) of the span: the code c_lo + phase (c_hi - c_lo), the delay interpolated
    linearly between rows, less the line through the delays at c_lo and c_hi."""
    phase = np.asarray(phase, float)
    d_lo, d_hi = np.interp([c_lo, c_hi], codes, delay)
    return np.interp(c_lo + phase * (c_hi - c_lo), codes, delay) - d_lo - phase * (d_hi - d_lo)


def ssc_phase(t_wrap, f_ref, spread=SSC_SPREAD, steps=SSC_STEPS):
    """The profile's phase over one modulation period, in fractions of the span (0 to 1, wrapped),
    at each of its 2 x steps reference periods: the spread rises by spread / steps a period to
    `spread` and falls back (the triangle), and the DTC's delay grows by spread(k) / f_ref in period
    k (the ring's N cycles then fill a period that long longer). Fails when the delay of one
    modulation period is not a whole number of spans (the sequence would not repeat)."""
    k = np.arange(2 * steps)
    delta = spread * np.where(k < steps, k, 2 * steps - k) / steps
    lag = np.concatenate([[0.0], np.cumsum(delta)[:-1]]) / f_ref / t_wrap
    total = float(np.sum(delta)) / f_ref / t_wrap
    if abs(total - round(total)) > 1e-9 * max(total, 1):
        raise BudgetError(f"a modulation period's delay is {total:.6g} spans, not a whole number")
    return lag - np.floor(lag)


def line_power(e, f_ref):
    """(frequencies, one-sided power of each line) of a periodic sequence e (one period, sampled at
    f_ref): the DFT's lines at m f_ref / M, 0 < m <= M / 2, each 2 |E_m|^2 (|E_m|^2 at m = M / 2),
    E_m = (1 / M) sum_k e_k exp(-j 2 pi m k / M): the sequence's variance about its mean."""
    e = np.asarray(e, float)
    size = e.size
    if size < 4 or not np.all(np.isfinite(e)):
        raise BudgetError("a periodic error sequence needs four or more finite samples")
    spec = np.fft.rfft(e) / size
    power = 2 * np.abs(spec) ** 2
    if size % 2 == 0:
        power[-1] /= 2
    m = np.arange(spec.size)
    return (m * f_ref / size)[1:], power[1:]


def lines_variance(freq, power, weight, f_lo=F_LO, f_hi=F_HI):
    """The variance of lines (freq, power) in the band [f_lo, f_hi], each weighted by weight(f)."""
    freq, power = np.asarray(freq, float), np.asarray(power, float)
    keep = (freq >= f_lo * (1 - 1e-12)) & (freq <= f_hi * (1 + 1e-12))
    if not np.any(keep):
        return 0.0
    return float(np.sum(power[keep] * np.asarray(weight(freq[keep]), float)))


def sd1_timing_psd(f, lsb, f_ref):
    """One-sided PSD, s^2/Hz, of a first-order sigma-delta's quantisation error as a timing error at
    the sampling instants: twice the two-sided (LSB^2 / 12) / f_ref |2 sin(pi f / f_ref)|^2."""
    return 2 * (lsb * lsb / 12) / f_ref * (2 * np.sin(np.pi * np.asarray(f, float) / f_ref)) ** 2


def white_timing_psd(f, sigma, f_ref):
    """One-sided PSD, s^2/Hz, of a white timing error of sigma rms at each sampling instant."""
    return np.full(np.asarray(f, float).shape, 2 * sigma * sigma / f_ref)


def limit_of(row, key="max", path=None):
    """A row's bar from the locked limits file (signoff/coreclk.limits.toml): its `key`."""
    path = path or LIMITS_FILE
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"can't read the limits file {path}: {error}") from None
    found = [s for s in data.get("spec", []) if s.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get(key), (int, float)):
        raise BudgetError(f"{path}: no single row {row} with a number `{key}`")
    return float(found[0][key])


def gain_residual(cal_pct=None, path=None):
    """(eps, where it came from): the DTC gain calibration's residual error, a fraction: the model's
    SSC run's figure (ssc_cal_pct, %) where the caller gives it, else the ssc_calibration row's
    limit as a bound."""
    if cal_pct is not None:
        if not (math.isfinite(cal_pct) and 0 <= cal_pct < 100):
            raise BudgetError(f"the gain residual {cal_pct!r} % is not a percentage")
        return cal_pct / 100, f"the model's SSC run's figure ssc_cal_pct = {cal_pct:g} %"
    bound = limit_of(CAL_ROW, path=path)
    return bound / 100, f"the {CAL_ROW} row's limit {bound:g} % as a bound (no figure of the model's SSC run given)"


def h_ref2_of(p, tuning, n=N_BUDGET):
    """|h_ref(f)|^2 at N as a function of offsets f (model/loop.py's sampled-data transfer): a timing
    error at the sampling instants reaches the output's timing through h_ref."""
    target = n * p["f_ref"]
    _, _, kvco, _ = L.lock_point(tuning, target, p["vl"], p["vh"])
    k_d = L.kd(p, target)
    return lambda f: np.abs(L.transfers(p, np.asarray(f, float), k_d, kvco)["h_ref"]) ** 2


def ssc_terms(p, h_ref2, codes, fall, lsb, eps, n=N_BUDGET, f=OFFSETS):
    """The spread-spectrum mode's own errors of the DTC, each as the output's timing variance (s^2)
    in the band F_LO to F_HI, and their figures: quantisation (lsb after the first-order
    sigma-delta, integrated on f through |h_ref|^2), INL (the falling edge's table `fall`, endpoint
    fit over the span from CODE_INT, swept by the profile's phase) and the gain residual (eps: a
    sawtooth of peak-to-peak eps x span at the wrap rate), the last two as the lines of the
    periodic sequence of one modulation period through |h_ref(f_line)|^2. h_ref2(f) gives
    |h_ref|^2 at any offsets."""
    f_ref = p["f_ref"]
    t_wrap = wrap_span(p, n)
    c_hi, d0 = dtc_span(codes, fall, t_wrap)
    phase = ssc_phase(t_wrap, f_ref)
    inl_seq = dtc_inl(codes, fall, phase, CODE_INT, c_hi)
    cal_seq = eps * t_wrap * phase
    fq = np.asarray(f, float)
    var = {"quantisation": integrate(fq, sd1_timing_psd(fq, lsb, f_ref) * h_ref2(fq)),
           "inl": lines_variance(*line_power(inl_seq, f_ref), h_ref2),
           "calibration": lines_variance(*line_power(cal_seq, f_ref), h_ref2)}
    inside = (codes > CODE_INT) & (codes < c_hi)
    grid = np.concatenate([[0.0], (codes[inside] - CODE_INT) / (c_hi - CODE_INT), [1.0]])
    inl_rows = dtc_inl(codes, fall, grid, CODE_INT, c_hi)
    return var, {"t_wrap": t_wrap, "c_hi": c_hi, "d0": d0, "inl_peak": float(np.max(np.abs(inl_rows))),
                 "inl_rms_seq": float(np.std(inl_seq)), "codes_in_span": int(np.count_nonzero(inside)),
                 "lsb_fit": t_wrap / (c_hi - CODE_INT)}


# ---- the DTC's own noise: kicks and frozen points along its sampling edge ---------------------------

def _subckts(text):
    """{cell (lower case): (ports, body lines)} of a netlist's subcircuits, continuations joined."""
    out, cell = {}, None
    for line in _joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
            out[cell] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head.startswith(".ends"):
            cell = None
        elif cell is not None:
            out[cell][1].append(line)
    return out


def _element_nets(words, subckts):
    """(the number of net words after the name, the subcircuit it instantiates or None) of one element
    line: an X line's nets run to its model (a kit device) or its subcircuit; C, R, L and D have two,
    M four. Fails on another element."""
    kind = words[0][0].lower()
    if kind == "x":
        k = next((i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__")), None)
        if k is not None:
            return k - 1, None
        plain = [i for i, w in enumerate(words) if "=" not in w]
        if len(plain) < 2 or words[plain[-1]].lower() not in subckts:
            raise BudgetError(f"the DTC's line {' '.join(words)!r} names no kit device or subcircuit")
        return plain[-1] - 1, words[plain[-1]].lower()
    if kind in "crld":
        return 2, None
    if kind == "m":
        return 4, None
    raise BudgetError(f"the DTC holds an element the budget does not read: {' '.join(words)!r}")


def flatten_cell(text, cell, ports):
    """The subcircuit `cell` of a netlist flattened into a deck's top level: its ports on the deck's
    nets ports {port: net}, each internal net named CELL_path_net, each element renamed to keep its
    letter (XM12 -> Xdtc_XM12; a nested instance's elements Xdtc_Xtap3_XM1), subcircuits defined in
    the netlist expanded in place, the kit's devices left as they are. Returns (lines, the internal
    nets, {ngspice device path head (xdtc_xm12): the device's name in the cell (XM12, Xtap3.XM1)})."""
    subckts = _subckts(text)
    if cell not in subckts:
        raise BudgetError(f"the netlist holds no subcircuit {cell}")
    lines, nets, names = [], set(), {}

    def expand(name, mapping, path, shown):
        own_ports, body = subckts[name]
        for line in body:
            words = line.split()
            if words[0].startswith("."):
                continue
            count, child = _element_nets(words, subckts)
            mapped = []
            for w in words[1:1 + count]:
                low = w.lower()
                if low in mapping:
                    mapped.append(mapping[low])
                elif low == "0":
                    mapped.append("0")
                else:
                    net = f"{path}_{low}"
                    nets.add(net)
                    mapped.append(net)
            label = f"{shown}.{words[0]}" if shown else words[0]
            if child is not None:
                child_ports = subckts[child][0]
                if len(child_ports) != len(mapped):
                    raise BudgetError(f"{words[0]}: {len(mapped)} nets for {child}'s {len(child_ports)} ports")
                expand(child, dict(zip(child_ports, mapped)), f"{path}_{words[0].lower()}", label)
                continue
            inst = f"{words[0][0]}{path}_{words[0]}"
            names[inst.lower()] = label
            lines.append(" ".join([inst] + mapped + words[1 + count:]))

    cell_ports = subckts[cell][0]
    if sorted(cell_ports) != sorted(ports):
        raise BudgetError(f"{cell}'s ports {cell_ports} are not {sorted(ports)}")
    expand(cell, {q: ports[q] for q in cell_ports}, cell, "")
    return lines, sorted(nets), names


def dtc_ports():
    """The DTC's ports on the budget deck's nets: in from refbuf (din), the code pins on their
    drivers' nets (dc11 .. dc0), the enable (den), the output (dout), the supplies."""
    out = {"in": "din", "en": "den", "out": "dout", "vdd": "vdd", "vss": "0"}
    out.update({f"code{k}": f"dc{k}" for k in range(DTC_BITS)})
    return out


def dtc_deck(p, code, body, extra, control, ref="pulse", title=""):
    """The DTC as the core wires it, at `code` (its pins on drivers from the rails) and enabled
    (through a driver): the reference from a 1.8 V source with 100 ps edges through 50 ohm into
    refbuf, refbuf's output into the DTC's in, the DTC's out loaded by the pulser's and pfd_dz's
    reference inputs (the core's wire estimates, 20 fF on ref and 15 fF on ref_d); the DTC flattened
    (body: flatten_cell's lines) so that its internal nets can be held. ref: 'pulse' (50 MHz, its
    first rise at DTC_T0), or 'high' (the reference held high: the DTC's state before its falling
    edge, whose control lines' noise the sampling edge samples)."""
    if not (isinstance(code, int) and 0 <= code < 2 ** DTC_BITS):
        raise BudgetError(f"the DTC's code is 0 to {2 ** DTC_BITS - 1}, not {code!r}")
    vdd, t_ref = p["vdd"], 1 / p["f_ref"]
    if ref not in ("pulse", "high"):
        raise BudgetError(f"the DTC deck's reference is 'pulse' or 'high', not {ref!r}")
    src = (f"Vref refsrc 0 PULSE(0 {vdd} {DTC_T0:.6g} 100p 100p {t_ref / 2 - 100e-12:.6g} {t_ref:.6g})"
           if ref == "pulse" else f"Vref refsrc 0 {vdd}")
    lines = [f"* budget: the DTC at code {code}{title}", f'.include "{need("SIGNOFF_HEADER")}"',
             f'.include "{need("SIGNOFF_NETLIST")}"', f'.include "{ROOT}/benches/lib/drivers.spice"',
             f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0", src, "Rref refsrc ref_in 50",
             "Xrefbuf ref_in din vdd 0 refbuf", "cw_din din 0 20f", "Xd_en hi den vdd 0 drv"]
    lines += [f"Xd_c{k} {'hi' if (code >> k) & 1 else 'lo'} dc{k} vdd 0 drv" for k in range(DTC_BITS)]
    lines += body
    lines += ["cw_dout dout 0 15f",
              "* the DTC's loads: the pulser's and the helper PFD's reference inputs",
              "Xpul dout hi lo lo smp smpb pul pulb vdd 0 pulser",
              "Xpfd dout lo lo up dn vdd 0 pfd_dz"]
    lines += extra + [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def falling_crossings(t, y, level):
    """Falling crossings of y through level, linearly interpolated."""
    idx = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    frac = (y[idx] - level) / (y[idx] - y[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def fet_lines(lines):
    """[(drain, gate, source, model)] of the MOSFETs among flattened kit-device lines."""
    out = []
    for line in lines:
        words = line.split()
        model = next((w.lower() for w in words if w.lower().startswith("sky130_fd_pr__")), "")
        if words[0][0] in "xX" and "fet" in model and len(words) > 4:
            out.append((words[1], words[2], words[3], model))
    return out


def dtc_path(fets, moving, levels, vdd, end="dout"):
    """The nets on the sampling edge's path to `end`: from it backwards, through every MOSFET whose
    channel touches a net of the path and that may conduct (its gate moves, or it sits still at the
    level that turns the device on: an nfet's above vdd / 2, a pfet's below), to its gate and its
    channel's other net where they move. A tap the code does not select reaches the output only
    through switches held off, so it is not on the path. levels: {still net: its voltage}."""
    path, todo = {end}, [end]
    while todo:
        net = todo.pop()
        for d, g, s, model in fets:
            if net not in (d, s):
                continue
            if g not in moving:
                level = levels.get(g)
                if level is None or (level < vdd / 2 if "nfet" in model else level > vdd / 2):
                    continue
            for other in (g, s if net == d else d):
                if other in moving and other not in path:
                    path.add(other)
                    todo.append(other)
    return path


def dtc_edge_plan(t, waves, vdd, f_ref, nets):
    """From the scout transient's waveforms: the sampling edge of its last period (din's last falling
    crossing t_in to dout's next one, t_out) and the nets that swing in it: {net: (t_rail, t50,
    times)} for each net that travels DTC_SWING x vdd or more over the last period (a driven node,
    not a stack's inner node) and crosses vdd / 2 inside [t_in - DTC_LEAD, t_out + DTC_TAIL]: t50
    that crossing, t_rail where its travel from its level at the window's opening to t50, extended
    straight from its 10 % point, leaves that level, and DTC_PER_NODE frozen times evenly inside
    [t_rail, t50]."""
    half = vdd / 2
    tin = falling_crossings(t, waves["din"], half)
    tout = falling_crossings(t, waves["dout"], half)
    if tin.size < 1 or tout.size < 1:
        raise BudgetError("the DTC's scout run has no falling edge at its input or its output")
    t_in = float(tin[-1])
    later = tout[tout > t_in]
    if later.size == 0 or later[0] - t_in > 0.5 / f_ref:
        raise BudgetError("the DTC's output does not fall within half a period of its input's last fall")
    t_out = float(later[0])
    period = t >= t[-1] - 1 / f_ref
    keep = (t >= t_in - DTC_LEAD) & (t <= t_out + DTC_TAIL)
    if np.count_nonzero(keep) < 10:
        raise BudgetError("too few time points in the DTC's edge")
    tw = t[keep]
    swing = {}
    for net in nets:
        if np.ptp(waves[net][period]) < DTC_SWING * vdd:
            continue
        y = waves[net][keep]
        start = float(y[0])
        cross = np.nonzero((y[:-1] - half) * (y[1:] - half) < 0)[0]
        if cross.size == 0 or abs(start - half) < 0.1 * vdd:
            continue
        i = int(cross[0])
        t50 = float(tw[i] + (half - y[i]) / (y[i + 1] - y[i]) * (tw[i + 1] - tw[i]))
        go = (y[:i + 2] - start) / (half - start)          # 0 at the opening, 1 at the crossing
        i10 = int(np.argmax(go >= 0.2))                      # 10 % of the way to the far rail
        t10 = float(tw[i10])
        t_rail = max(t10 - max(t50 - t10, 1e-13) / 4, float(tw[0]))
        times = t_rail + (np.arange(DTC_PER_NODE) + 0.5) / DTC_PER_NODE * (t50 - t_rail)
        swing[net] = (t_rail, t50, times)
    if "dout" not in swing:
        raise BudgetError("the DTC's output does not swing in its own edge")
    return t_in, t_out, swing


def dtc_frozen_lines(points, hold_nets, folder, tag):
    """Hold sources on every net of hold_nets, and a control block that, for each frozen point
    (time, {net: voltage}, [nets to read]) in time order, alters the holds that moved (by 0.1 mV or
    more), prints each read net's hold current at that operating point, and runs .noise with the
    output at each net to read (its own hold as the input), each written as nz_TAG_K_NET.raw.
    Returns (lines, control, [(k, net, path)])."""
    first = points[0][1]
    extra = []
    for net in hold_nets:
        extra += [f"Vh_{net} h_{net} 0 DC {first[net]:.6f} AC 0", f"Rh_{net} h_{net} {net} 1 noisy=0"]
    control, files, now = ["set filetype=ascii"], [], dict(first)
    lo, hi = NOISE_FREQS
    for k, (_, values, read) in enumerate(points):
        for net in hold_nets:
            if abs(values[net] - now[net]) >= 1e-4:
                control.append(f"alter vh_{net} dc = {values[net]:.6f}")
                now[net] = values[net]
        control += ["op"] + [f"print i(vh_{net})" for net in read] + ["destroy all"]
        for net in read:
            path = os.path.join(folder, f"nz_{tag}_{k}_{net}.raw")
            control += [f"noise v({net}) vh_{net} lin 2 {lo:g} {hi:g} 1", "setplot previous",
                        f"write {path}", "destroy all"]
            files.append((k, net, path))
    return extra, control, files


HOLD_LINE = re.compile(r"i\(vh_([a-z0-9_]+)\)[ \t]*=[ \t]*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)"
                       r"[ \t]*(?=\n|$|i\(vh_)")


def parse_hold_currents(text, reads):
    """[{net: A}] in order, from a frozen-point deck's log: its `i(vh_net) = value` lines, one for
    each net of each point's reads (reads: [[nets], ...]). Fails on a missing or garbled one. The
    notes of ngspice are taken out first (without_notes); a value then ends at a line break, at the
    log's end or where the next print begins (a note that fell at a line's end took that line's break
    with it, as seen at ff_cold: "... = -7.952e-05Note: Starting dynamic gmin stepping")."""
    text = without_notes(text).lower()
    found = []
    for start in [m.start() for m in re.finditer(r"i\(vh_", text)]:
        got = HOLD_LINE.match(text, start)
        if not got:
            line = text[start:].split("\n", 1)[0]
            raise BudgetError(f"a hold current is not a number: {line!r}")
        found.append((got.group(1), float(got.group(2))))
    want = [net for read in reads for net in read]
    if [n for n, _ in found] != [n.lower() for n in want]:
        raise BudgetError(f"the frozen-point deck printed {len(found)} hold currents, not the {len(want)} asked for")
    out, k = [], 0
    for read in reads:
        out.append({net: found[k + j][1] for j, net in enumerate(read)})
        k += len(read)
    return out


def dtc_own(devices, names):
    """The DTC's own devices among a .noise file's ({ngspice device: ...}): those whose path head
    (m.xdtc_xm12.m... -> xdtc_xm12) is one of flatten_cell's names; {device: its label}."""
    out = {}
    for dev in devices:
        parts = dev.split(".")
        if len(parts) > 1 and parts[1] in names:
            out[dev] = "dtc " + names[parts[1]]
    return out


def dtc_noise_combine(swing, path, current, frozen, f):
    """The DTC's timing error at its sampling edge, by device: {label: (white variance per edge,
    s^2; flicker PSD on f, s^2/Hz one-sided)}. For each net k of the path: its crossing moves by a
    charge q on it by q / I_k, I_k its charging current at its crossing (current[net], the hold's
    current there), and the move passes one to one down the path to the output; a device's noise
    current S(t) into it (frozen[(net, time)]: {label: (1/f PSD at NOISE_FREQS, white PSD)}, A^2/Hz
    one-sided, the net held at the edge's waveform) counts from where the net leaves its rail to its
    crossing, [t_rail, t50] in DTC_PER_NODE equal parts dt:
        white    var = sum_k sum_j (S_w / 2) dt / I_k^2        (a white current's charge over dt)
        flicker  S(f) = sum_k (sum_j sqrt(S_1/f(f)) dt)^2 / I_k^2  (one device's slow current,
                                                               coherent along the edge)"""
    f = np.asarray(f, float)
    lf = np.log(np.asarray(NOISE_FREQS, float))
    out = {}
    for net in sorted(path):
        t_rail, t50, times = swing[net]
        i_k = current[net]
        if not (math.isfinite(i_k) and abs(i_k) > 0):
            raise BudgetError(f"the DTC's net {net} has no charging current at its crossing")
        dt = (t50 - t_rail) / len(times)
        amp = {}
        for tj in times:
            for label, (fl, white) in frozen[(net, float(tj))].items():
                slot = out.setdefault(label, [0.0, np.zeros_like(f)])
                slot[0] += white / 2 * dt / i_k ** 2
                if np.any(fl > 0):
                    a = np.sqrt(np.maximum(fl, 1e-300))
                    slope = math.log(a[-1] / a[0]) / (lf[-1] - lf[0])
                    amp[label] = amp.get(label, 0) + dt * a[0] * np.exp(slope * (np.log(f) - lf[0]))
        for label, a in amp.items():
            out[label][1] += a * a / i_k ** 2
    return {k: (v[0], v[1]) for k, v in out.items()}


def dtc_timing_psd(by_device, f_ref):
    """The DTC's one-sided timing PSD, s^2/Hz, on OFFSETS: each device's white variance per edge as
    2 var / f_ref plus its flicker; the total and {label: the same by device}."""
    each = {k: 2 * w / f_ref + fl for k, (w, fl) in by_device.items()}
    total = np.zeros(OFFSETS.shape)
    for v in each.values():
        total = total + v
    return total, each


def measure_dtc(folder, p, code, netlist_text, tag):
    """The DTC's own noise at `code`: (by_device as dtc_noise_combine gives it, figures). Decks: a
    scout transient (every net of the DTC through DTC_SCOUT_PERIODS reference periods; KLU) and the
    frozen-point deck (an operating point and a .noise at each frozen point; Sparse)."""
    body, nets, names = flatten_cell(netlist_text, "dtc", dtc_ports())
    fets = fet_lines(body)
    ports = ["din", "dout", "den"] + [f"dc{k}" for k in range(DTC_BITS)]
    hold_all = ports + nets
    t_ref = 1 / p["f_ref"]
    stop = DTC_T0 + DTC_SCOUT_PERIODS * t_ref
    data = os.path.join(folder, f"dtc_{tag}_scout.dat")
    run_deck(folder, f"dtc_{tag}_scout", dtc_deck(
        p, code, body, [".options method=trap", f".tran {DTC_STEP:.4g} {stop:.6g} 0 {DTC_STEP:.4g}"],
        ["run", f"wrdata {data} " + " ".join(f"v({n})" for n in hold_all)], title=", scout"))
    t, waves = read_wrdata(data, tuple(hold_all))
    t_in, t_out, swing = dtc_edge_plan(t, waves, p["vdd"], p["f_ref"], ["dout"] + nets)
    levels = {n: float(np.interp(t_in, t, waves[n])) for n in hold_all if n not in swing}
    path = dtc_path(fets, set(swing), levels, p["vdd"])
    # frozen points: each net of the path at its times and at its crossing (its charging current);
    # the nets that swing held at the scout's values there, the still ones left to the circuit
    held = ["din"] + sorted(swing)
    points = []
    for net in sorted(path):
        for tj in list(swing[net][2]) + [swing[net][1]]:
            points.append((float(tj), {n: float(np.interp(tj, t, waves[n])) for n in held}, [net]))
    points.sort(key=lambda x: x[0])
    extra, ctl, files = dtc_frozen_lines(points, held, folder, tag)
    log = run_deck(folder, f"dtc_{tag}_noise", dtc_deck(p, code, body, extra, ctl, title=", frozen points"),
                   solver="sparse")
    with open(log) as handle:
        currents = parse_hold_currents(handle.read(), [r for _, _, r in points])
    frozen, current = {}, {}
    for k, net, raw_path in files:
        tk = points[k][0]
        if tk == swing[net][1]:
            current[net] = currents[k][net]
            continue
        freq, devs = device_spectra(read_raw(raw_path, finite=False))
        own = dtc_own(devs, names)
        frozen[(net, tk)] = {own[d]: devs[d] for d in own}
    by_device = dtc_noise_combine(swing, path, current, frozen, OFFSETS)
    return by_device, {"delay": t_out - t_in, "swing": len(swing), "path": len(path), "points": len(points),
                       "code": code}


# ---- the budget ----------------------------------------------------------------------------------

def sources_out(p, tuning, spectra, f=OFFSETS, n=N_BUDGET):
    """Each source's output phase spectrum {name: S_phi,out(f)} at N, from the input spectra
    {'ring': S_phi free ring, 'vn1': folded V^2/Hz, 'vn2': folded V^2/Hz, 'ref': S_phi of the
    reference, 'dtc': the DTC's one-sided timing PSD at the sampling instants, s^2/Hz}; the pumps
    and the filter come from params."""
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
        # the DTC's timing error at the sampling instants (s^2/Hz), as the output's phase at f_c
        "dtc": (2 * math.pi * target) ** 2 * spectra["dtc"] * np.abs(t["h_ref"]) ** 2,
    }, {"kvco": kvco, "kd": k_d, "s_cp": s_cp, "h_vco": t["h_vco"], "h_ref": t["h_ref"]}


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


def ssc_inputs(folder, p, cal_pct=None, later=False):
    """The spread-spectrum mode's inputs, read before any run: the DTC's step (params.txt dtc_lsb),
    its measured table (dtc.csv beside params.txt), the gain residual (given, or the row's bound;
    later: not yet, see read_cal_line) and the span's codes at N = 16. Fails on any that is missing
    or garbled."""
    lsb = dtc_lsb(p)
    codes, rise, fall = read_dtc_table(os.path.join(folder, DTC_FILE))
    eps, eps_said = (None, None) if later else gain_residual(cal_pct)
    c_hi, _ = dtc_span(codes, fall, wrap_span(p))
    return {"lsb": lsb, "codes": codes, "rise": rise, "fall": fall, "eps": eps, "eps_said": eps_said,
            "code_top": int(math.floor(c_hi))}


def read_cal_line(stream):
    """The gain residual that the caller sends on `stream` once the model's SSC run is done (the model
    bench runs this budget beside model/run.py, whose ssc_cal_pct it takes: benches/pll.py): one
    line, a percentage, or `none` where the run measured no residual (the row's bound then stands).
    Returns the percentage or None. An empty stream, a blank line or anything else fails."""
    line = stream.readline()
    text = line.strip()
    if not text:
        raise BudgetError("no gain residual came on the standard input (a line with a percentage or `none`)")
    if text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"the gain residual on the standard input is not a number or `none`: {text!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"the gain residual on the standard input is not finite: {text!r}")
    return value


def run(folder, cal_pct=None, cal_later=None):
    """The budget at the corner of folder. cal_pct: the model's gain residual (%), None for the row's
    bound; cal_later: instead, a callable that gives it (or None) once every deck has run."""
    p, tuning = L.read_dir(folder)
    for key in ("vdd", "temp"):
        if key not in p:
            raise BudgetError(f"params.txt lacks {key}")
    ssc = ssc_inputs(folder, p, cal_pct, later=cal_later is not None)
    need("SIGNOFF_HEADER")
    with open(need("SIGNOFF_NETLIST")) as handle:
        netlist_text = handle.read()
    netlist = netlist_devices(netlist_text)
    f = OFFSETS
    # the ring's runs, the sampler's two noise runs and the DTC's at its integer-mode code and at the
    # top of the span side by side (at most three ngspice runs at once)
    ring, (fr, st), (fh, sh), dtc_int, dtc_top = run_all([
        lambda: measure_ring(folder, p, tuning), lambda: sampler_deck(p, "track", folder),
        lambda: sampler_deck(p, "hold", folder),
        lambda: measure_dtc(folder, p, CODE_INT, netlist_text, f"c{CODE_INT}"),
        lambda: measure_dtc(folder, p, ssc["code_top"], netlist_text, f"c{ssc['code_top']}")])
    if cal_later is not None:
        ssc["eps"], ssc["eps_said"] = gain_residual(cal_later())
    rop_devices = set(ring["noise"][MIRROR_NODE][1]) | set(ring["noise"][MIRROR_NODE][2])
    mirror = stage_mirror_names(sorted(rop_devices), ring["cells"], netlist_text)
    by_device = ring_device_noise(ring["isf"], ring["bias"], ring["theta"], ring["noise"], f, mirror)
    s_w, s_fl = ring_phase_noise(ring["isf"], ring["bias"], ring["theta"], ring["noise"], f, by_device)
    s_dtc, dtc_each = dtc_timing_psd(dtc_int[0], p["f_ref"])
    s_top, _ = dtc_timing_psd(dtc_top[0], p["f_ref"])
    spectra = {"ring": s_w + s_fl, "ref": ref_profile(f), "vn1": fold(fr, st, p["f_ref"], f),
               "vn2": fold(fh, sh, p["f_ref"], f), "dtc": s_dtc}
    out, info = sources_out(p, tuning, spectra, f)
    f_c = N_BUDGET * p["f_ref"]
    got = summary(f, out, f_c)
    # the spread-spectrum mode: the DTC's own errors, each a timing variance at the output
    h2 = np.abs(info["h_ref"]) ** 2
    h2_of = h_ref2_of(p, tuning)
    if not np.allclose(h2_of(f), h2, rtol=1e-9):
        raise BudgetError("the two readings of h_ref disagree")
    ssc_var, ssc_info = ssc_terms(p, h2_of, ssc["codes"], ssc["fall"], ssc["lsb"], ssc["eps"])
    # the DTC's noise over the span: the mean of its two ends' (its path grows with the code) beyond
    # the integer-mode code's, which the integer figure holds already
    ssc_var["dtc_span"] = 0.5 * integrate(f, (s_top - s_dtc) * h2)
    w_c = (2 * math.pi * f_c) ** 2
    int_var = sum(integrate(f, v) for v in out.values())
    added_var = sum(ssc_var.values())
    if not int_var + w_c * added_var > 0:
        raise BudgetError("the SSC budget's variance is not positive")
    got["jitter_ssc_s"] = math.sqrt(int_var + w_c * added_var) / (2 * math.pi * f_c)
    got["jitter_ssc_added_s"] = math.sqrt(max(added_var, 0.0))
    got["ssc_each_s"] = {k: math.copysign(math.sqrt(abs(v)), v) for k, v in ssc_var.items()}
    dtc_dev = sorted(((math.sqrt(integrate(f, v * h2)), k) for k, v in dtc_each.items()), reverse=True)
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
                    "ring_sum": ring_sum, "groups": len({k for k, _ in groups.values()}), "devices": len(groups),
                    "ssc": dict(ssc, **ssc_info), "dtc_int": dtc_int[1], "dtc_top": dtc_top[1],
                    "dtc_sigma_s": math.sqrt(sum(w for w, _ in dtc_int[0].values())),
                    "dtc_sigma_top_s": math.sqrt(sum(w for w, _ in dtc_top[0].values())),
                    "dtc_dev": dtc_dev}


USAGE = ("usage: python3 model/budget.py DIR [--ssc-cal-pct PCT | --ssc-cal-pct-on-stdin]   (DIR: params.txt, "
         "tuning.csv and dtc.csv of the corner; PCT: the model's SSC run's gain residual ssc_cal_pct, else the "
         "row's bound; on stdin: one line, PCT or `none`, read once every deck has run)")


def main(argv):
    args = list(argv)
    cal_pct = None
    if "--ssc-cal-pct" in args:
        k = args.index("--ssc-cal-pct")
        try:
            cal_pct = float(args[k + 1])
        except (IndexError, ValueError):
            print(USAGE, file=sys.stderr)
            return 2
        del args[k:k + 2]
    cal_later = None
    if "--ssc-cal-pct-on-stdin" in args:
        if cal_pct is not None:
            print(USAGE, file=sys.stderr)
            return 2
        args.remove("--ssc-cal-pct-on-stdin")
        cal_later = lambda: read_cal_line(sys.stdin)  # noqa: E731
    if len(args) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    folder = os.path.abspath(args[0])
    try:
        p, got, info = run(folder, cal_pct, cal_later)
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
    d16, dtop, s = info["dtc_int"], info["dtc_top"], info["ssc"]
    print(f"* dtc (in both modes: the reference path holds it in integer mode too, at code {CODE_INT}): "
          f"{info['dtc_sigma_s'] * 1e12:.3f} ps rms white per sampling edge at code {CODE_INT} (delay "
          f"{d16['delay'] * 1e9:.3f} ns, {d16['path']} nets on the edge's path, {d16['points']} frozen points), "
          f"{info['dtc_sigma_top_s'] * 1e12:.3f} ps at code {dtop['code']}, the span's top (delay "
          f"{dtop['delay'] * 1e9:.3f} ns); at the output through h_ref {got['each_s']['dtc'] * 1e12:.3f} ps")
    for k, (j, label) in enumerate(info["dtc_dev"][:TOP_DEVICES]):
        print(f"* dtc contributor {k + 1}: {label}: {j * 1e12:.3f} ps rms at the output at code {CODE_INT}")
    print(f"* ssc (N = {N_BUDGET}, 0.5 % triangle at f_ref / {2 * SSC_STEPS}, the DTC's span "
          f"{s['t_wrap'] * 1e9:.4g} ns = codes {CODE_INT} to {s['c_hi']:.1f} of its table's falling edge, "
          f"{s['lsb_fit'] * 1e12:.3f} ps a code there; against the ideal profile, the tracking term excluded):")
    each = got["ssc_each_s"]
    print(f"*   quantisation: {each['quantisation'] * 1e12:.3f} ps (dtc_lsb {s['lsb'] * 1e12:.3f} ps after a "
          f"first-order sigma-delta)")
    print(f"*   inl: {each['inl'] * 1e12:.3f} ps (the table's falling edge against its endpoint line over the span: "
          f"{s['inl_peak'] * 1e12:.3f} ps peak, {s['inl_rms_seq'] * 1e12:.3f} ps rms along the profile)")
    print(f"*   calibration: {each['calibration'] * 1e12:.3f} ps (gain residual {100 * s['eps']:.3g} %: "
          f"{s['eps_said']})")
    print(f"*   dtc noise over the span: {each['dtc_span'] * 1e12:.3f} ps (the mean of codes {CODE_INT} and "
          f"{dtop['code']} beyond code {CODE_INT}'s; a negative figure is a quieter span)")
    if sum(math.copysign(v * v, v) for v in each.values()) < 0:
        print("* ssc: the terms add up below zero (the span's DTC noise below code 16's by more than the rest): "
              "jitter_ssc_added_ps reads 0 and jitter_ssc_ps below jitter_ps")
    print(f"jitter_ps = {got['jitter_s'] * 1e12:.6g}")
    print(f"jitter_ssc_ps = {got['jitter_ssc_s'] * 1e12:.6g}")
    print(f"jitter_ssc_added_ps = {got['jitter_ssc_added_s'] * 1e12:.6g}")
    for name, share in got["share"].items():
        print(f"share_{name}_pct = {100 * share:.4g}")
    print(runner.cpu_note("budget"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
