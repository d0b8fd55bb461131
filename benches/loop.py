#!/usr/bin/env python3
"""loop bench: the whole transistor loop at N = 16, started in the logic's order, locked, then given
a reference phase step.

N. The sign-off runs the loop at N = 16 (800 MHz). The longer sweep `make sweep-n` runs it at N =
10, 12, 14 and 16 (500 to 800 MHz) through $CORECLK_LOOP_N, which the sign-off never sets (unset:
16; any value but 10, 12, 14 or 16 fails the bench). Everything that depends on N follows it: the
divider's ndiv1..0 pins (nsel = N / 2 - 5), the pulser's pw1..0 code (equal to nsel, as the logic's
register block sets it: the logic's page, CTRL), the target N x 50 MHz of the presets and of the lock
figures, the model's band search and its phase step at N. The phase step runs at every N. At N = 16
every deck is the same text as before N became a parameter.

Every analog block is its transistor cell (cells/core.spice over the leaves). The controls that the
logic drives (band, dlsb, ndiv, vt_lo, vt_hi and the enables) come through kit-transistor drivers
(benches/lib/drivers.spice) on a supply of their own, which the power figure leaves out; they step
in the order of the logic's start-up sequencer (SEQUENCE below), each at a time that the bench
prints. The reference comes from a 1.8 V source with 100 ps edges through 50 ohm; clk_out drives
0.2 pF. Both pumps (pump 2 through the high-pass) and the helper loop, with its dead zone, are on
once the sequence has enabled them.

The loop's numbers, at the typical corner, and where they come from. Reference thesis: A Low Power
Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang, Lund University), section 3.1.2
(equation 22: the pump gain with the pulser) and section 3.4 (equations 38 to 40: the high-pass's
added zero and pole). Block figures from the block benches at tt, 27 C, on the drawn blocks'
extracted netlists (the first whole run on them, `.ci/run` on commit a0ad992, 2026-12-19):
  sampled slope  det_slope 3.11 V/ns at 800 MHz (isobuf into the sampler; the fitted detector
                 characteristic), 0.62 V/rad of ring phase; the equations' 2 A is this slope
  Gm1, Gm2       pump 1 19.9 uS, pump 2 16.8 uS referred through the high-pass's passband gain, while
                 pul is high; ib = 20 uA each
  tau = 1.03 ns  pump window at N = 16 (0.64, 0.77, 0.89 ns at N = 10, 12, 14), Tref = 20 ns
  Kvco           149 MHz/V at the 800 MHz lock point (band 16; the loop bench prints its own)
  RH = 400 kohm, CH = 117 fF (the high-pass's pole at 3.4 MHz)
  R1 = 16.0 kohm, C1 = 18.0 pF, C2 = 1.2 pF (lpf)
  Kpd(s) = Av (Gm1 + Gm2 s RH CH / (1 + s RH CH)) tau / Tref, L(s) = Kpd(s) Z(s) Kvco / s.
The model bench's loop equations (model/loop.py) on that run's figures gave 2.29 to 3.44 MHz of
bandwidth and at least 66 degrees of margin over N at tt.

How the run is set up, all from simulations at this corner:
0. With MODEL_JOINED: the block benches (benches/blocks.py) at this corner write the model's
   parameter set (params.txt, tuning.csv) under blocks/ (block_parameters).
1. The band. With MODEL_JOINED: loop_band(), the band and dlsb that the model's band search ends on
   at N = 16 (the real logic, rtl/, around the block models on that parameter set), as the
   specification takes the spur: after the band search, with no trim. Without it (today, for the
   bench's time): sweep_band(), the vco sweep's band whose window [VL, VH] holds 800 MHz with the
   most margin, dlsb 0. A first vctrl by interpolation in the tuning rows.
2. Short open-loop runs of the whole core (reference held low, helper off, the divider released and
   ss_en raised at the sequence's times) refine vctrl by the secant method until the ring runs within
   PRESET_PPM of 800 MHz once ss_en is high, and give the times of the ring's zero crossings and of
   the divided clock's edges at that vctrl.
3. A short run of the reference path (refbuf and pulser as in the core) gives the delay from the
   reference's falling edge to the sampling edge (smp falling).
   At a corner, 2 and 3 are first started in early/ as soon as the block benches' tuning rows are
   in, in the band whose window holds 800 MHz with the most margin (EarlyPresets), beside the block
   benches' other decks; when the band search ends on that band, the presets' decks are the same
   decks and the runner takes them from those runs.
4. The reference is placed so that its rising edges fall on the divided clock's edges (as the open-
   loop run gives them after the release at RSTB), moved by at most half a ring period so that the
   first sampling edge after ss_en rises lands PHASE_ERROR of a ring period after a locking zero
   crossing: a phase error inside the detector's range, with the divided clock inside the helper's
   dead zone.
5. The closed-loop run: the sequence, PULL_PERIODS reference periods to settle, the lock window
   (WINDOW periods, the lock figures), then the reference's edges move PHASE_STEP later for good,
   and STEP_PERIODS more periods give the step response (measure/step.py).

The start-up order (SEQUENCE), as the logic's sequencer drives it:
  bias_en, ring_en   high from the start (the operating point: bias and ring preset running)
  div_rstb           released at RSTB, timed so that the divided clock's first edge falls on a
                     reference edge: the divider's phase is part of the preset. The sequencer
                     releases it on a reference edge, and the divider's latency (5.4 to 8.2 ns at
                     800 MHz) then leaves the divided clock 5 to 8 ns behind the reference, far
                     outside the helper's dead zone: the helper's pull-in from there took more than
                     1 us on transistors at tt and swung through the dead zone
                     (docs/failures/loop-bench-release-on-reference-edge.md), longer than this bench
                     can run; that pull-in is the model's (cold start)
  fll_en, ss_en      raised together EN_AFTER_RELEASE after the release: after the divider's second
                     edge and midway to its third, so that the helper's detector arms with no edge
                     pending and its first comparison is the true one (a reference edge and a
                     divided edge within the dead zone of each other)
  gate_en            GATE_PERIODS reference periods after ss_en (the output gate opens last)
  vt_lo, vt_hi       low throughout (the band search is over)

The phase step's size: PHASE_STEP = 30 ps, 2.4 % of the 1.25 ns ring period (8.6 degrees, 0.15 rad),
well inside the detector's range of a quarter period either side. Small: the sampled sine is linear
to 0.4 % there (sin x / x at 0.15 rad) and the held voltage moves by about Av x 0.15 rad = 0.08 V, a
fifth of the pumps' linear +-0.4 V, so the response is the loop's small-signal one that the model is
compared on. Large enough: its 2 % settling band (0.6 ps) stays well above the locked loop's own
drift (0.09 ps over the 5 periods before the step at tt) and the crossings' interpolation error at
a 25 ps time step.

6. With MODEL_JOINED: the model's loop (model/run.py phase_step, from preset codes, no logic) on the
   same parameter set takes the same step (model_step); both responses are measured by
   measure/step.py.

Prints: freq_err_ppm, phase_pp_ps, power_mw, spur_dbc (over the WINDOW periods before the step),
and with MODEL_JOINED settle_err_pct and overshoot_err_pct = |model - transistors| / transistors of
the step's 2 % settling time and peak overshoot; as notes
the transistors' step_settle_ns and step_overshoot_pct and their per-period response, the model's
two figures, the preset band, dlsb, vctrl and phase error, each control's time, the ring's gain, the
helper's first pulse, and the bench's elapsed time split (block benches, band search, presets,
closed loop).
"""
import math
import os
import sys
import threading
import time

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from measure import MeasureError, crossings, mean_frequency  # noqa: E402
from measure.loop_figures import WAVES, loop_figures  # noqa: E402
from measure.step import agreement, step_response, transistor_errors, transistor_step  # noqa: E402
import vco  # noqa: E402
from sim import runner  # noqa: E402  (the plain ngspice runner)
import power  # noqa: E402  (benches/power.py: the core with a supply meter a block)

F_REF = 50e6
T_REF = 1 / F_REF
N_ENV = "CORECLK_LOOP_N"   # the divide ratio of a longer sweep (unset: 16, the sign-off's)
N_ALL = (10, 12, 14, 16)
N_DIV = 16                # set from $CORECLK_LOOP_N by main (set_n)
TARGET = N_DIV * F_REF
PRESET_PPM = 300          # the preset vctrl puts the open-loop ring this close to TARGET (800 MHz at N = 16)
PHASE_ERROR = 0.14        # of a ring period, from the locking crossing (50 degrees): about 20 ps from
                          # where the loop settles at tt (its sampling edge 0.155 of a period after
                          # the crossing), so that the pull-in is short
STEP = 25e-12             # largest time step: 50 points a ring cycle at 800 MHz
# The sequence (source times; the drivers add their own delay).
RSTB = 20e-9              # release of div_rstb
EN_AFTER_RELEASE = 37e-9  # fll_en and ss_en, after the release: the divider's second edge comes 25.4
                          # to 28.2 ns after it at 800 MHz, its third 20 ns later
GATE_PERIODS = 2          # gate_en, reference periods after ss_en
PULL_PERIODS = 15         # reference periods from ss_en to the start of the lock window: at tt in
                          # band 3 the phase error was within 1 ps of its final value 9 periods after
                          # ss_en, but in band 11 (the merged band array) still 1.2 ps from it over
                          # the 5 periods before a step 30 periods after ss_en
WINDOW = 20               # the lock figures' reference periods, just before the step
PHASE_STEP = 30e-12       # the reference phase step (the reference's edges come later by this)
STEP_PERIODS = 25         # reference periods after the step
OPEN_TAIL = 30e-9         # an open-loop run lasts to ss_en plus this
# The model in this bench: the block benches at the corner (the model bench's own decks, simulated once
# for both by benches/runner.py),
# the model's band search and its phase step (seconds). They run at each corner (MODEL_JOINED), where
# the agreement rows are judged and the spur is taken in the band that the model's search ends on. At a
# mismatch sample (SIGNOFF_SEED set) they are left out, for the sign-off's time: each deck of a sample
# draws the devices' mismatch afresh, so neither the block benches' ring nor the vco sweep's is the
# loop deck's ring (docs/failures/loop-bench-mismatch-band-from-another-deck.md), and the sample's
# row (ref_spur_mismatch) judges the spur alone. A sample then runs in the vco sweep's band, with no
# phase step, and says so.
MODEL_JOINED = True
# The crossing direction of rop - ron on which the loop locks. isobuf and the sampler pass the ring's
# outp to vsp without inversion; a pump's output current is -Gm (vsp - vsn) while pul is high. A ring
# that is late at a rising crossing is sampled with vsp < vsn, so the pumps raise vctrl and speed it
# up: the rising crossings are the stable ones. The detector's path (isobuf and the sampler's
# tracking) sees each crossing about 0.2 to 0.25 of a ring period late (block benches: 176 ps and
# 34 degrees at 800 MHz), so the error it starts from is PHASE_ERROR less that: about -0.1 of a
# period, inside its range of a quarter period either side.
LOCK_EDGE = "rise"
T_EN = RSTB + EN_AFTER_RELEASE       # fll_en and ss_en (source time)
T_GATE = T_EN + GATE_PERIODS * T_REF  # gate_en
OPEN_STOP = T_EN + OPEN_TAIL
EDGE = 100e-12            # the reference source's rise and fall time
HIGH = 9.9e-9             # the reference source's flat top: 50 % duty with EDGE


def need(name):
    return vco.need(name)


def loop_n(environ=None):
    """The divide ratio N from $CORECLK_LOOP_N: 16 when it is unset; 10, 12, 14 or 16 as written
    (digits only); any other value, an empty one included, fails."""
    text = (os.environ if environ is None else environ).get(N_ENV)
    if text is None:
        return 16
    if text not in tuple(str(n) for n in N_ALL):
        raise MeasureError(f"${N_ENV} is {text!r}: the loop bench runs at N = 10, 12, 14 or 16 only")
    return int(text)


def set_n(n):
    """Run the bench at N: the divide ratio and the target frequency N x F_REF."""
    global N_DIV, TARGET
    if n not in N_ALL:
        raise MeasureError(f"N = {n!r}: the loop bench runs at N = 10, 12, 14 or 16 only")
    N_DIV, TARGET = n, n * F_REF


def nsel_bits(n):
    """(ndiv1, ndiv0) = nsel = N / 2 - 5 (N = 10, 12, 14, 16 -> 0 to 3); the pulser's pw1..0 follow
    nsel, as the logic's register block sets pw to nsel on a write of CTRL without pw_keep."""
    if n not in N_ALL:
        raise MeasureError(f"N = {n!r}: nsel is defined for N = 10, 12, 14 or 16 only")
    code = n // 2 - 5
    return (code >> 1) & 1, code & 1


def header_lines():
    root = os.getcwd()
    return [
        f'.include "{need("SIGNOFF_HEADER")}"',
        f'.include "{need("SIGNOFF_NETLIST")}"',
        f'.include "{root}/cells/ring.spice"',
        f'.include "{root}/cells/core.spice"',
        f'.include "{root}/benches/lib/drivers.spice"',
    ]


def step_source(t_rise, vdd_text="{vdd}"):
    """A PWL text low until t_rise, then high for good, 50 ps edge (None: low throughout)."""
    if t_rise is None:
        return "0"
    return f"PWL(0 0 {t_rise:.6g} 0 {t_rise + 50e-12:.6g} {vdd_text})"


def reference_source(t0, stop, t_step=None, shift=0.0):
    """The reference: rising edges (start of the EDGE ramp) at t0 + k T_REF, each period high for
    EDGE + HIGH; from period k with t0 + k T_REF >= t_step on, every edge comes `shift` later.
    Low before t0."""
    points = [(0.0, 0)]
    k = 0
    while True:
        rise = t0 + k * T_REF
        if t_step is not None and rise >= t_step:
            rise += shift
        if rise > stop:
            break
        fall = rise + EDGE + HIGH
        points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
        k += 1
    return "PWL(" + " ".join(f"{t:.9g} {'{vdd}' if v else 0}" for t, v in points) + ")"


def core_deck(title, band, vctrl, ref, stop, times, data, probes, dlsb=0, metered=None):
    """The whole core with vctrl preset (an initial condition of the operating point) and the
    controls stepped at `times` {control: source time or None (held low)}; the rest held.
    ref: the reference source text. metered: the text of benches/power.py's core_metered (the core
    with a supply meter a block), which the deck then holds and instantiates in place of core."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    n1, n0 = nsel_bits(N_DIV)
    held = dict(bits, dl=int(dlsb), n1=n1, n0=n0, vtlo=0, vthi=0, bias=1, ring=1, pw1=n1, pw0=n0)
    lines = [f"* loop bench: {title}"] + header_lines() + [
        "Vdd vdd 0 {vdd}",
        "* the drivers have a supply of their own, which the power figure leaves out",
        "Vdrv vdrv 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
    ]
    for name, level in held.items():
        lines.append(f"Xd_{name} {'hi' if level else 'lo'} {name} vdrv 0 drv")
    for name in ("rstb", "fll", "ss", "gate"):
        lines += [f"Vs_{name} s_{name} 0 {step_source(times.get(name))}",
                  f"Xd_{name} s_{name} {name} vdrv 0 drv"]
    lines += [
        f"Vref refsrc 0 {ref}",
        "Rref refsrc ref_in 50",
        "Xcore ref_in b4 b3 b2 b1 b0 dl n1 n0 vtlo vthi fll ss ring bias rstb gate pw1 pw0",
        "+ ref fb fll_up fll_dn clk_out vdd 0 " + ("core_metered" if metered else "core"),
        "Cload clk_out 0 0.2p",
        f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlpf.n1)={vctrl:.6f}",
        "* the operating point holds the first ring stage apart; the ring starts when the transient releases it",
        ".ic v(xcore.xring.r1p)={vdd} v(xcore.xring.r1n)=0",
    ] + ([metered] if metered else []) + [
        ".options method=trap",
        f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


OPEN_PROBES = ["v(xcore.rop)", "v(xcore.ron)", "v(fb)", "v(xcore.vctrl)"]
OPEN_NAMES = ["rop", "ron", "fb", "vctrl"]


def open_run(folder, k, band, dlsb, vctrl, vdd):
    """Open loop: the reference held low, the helper off; the divider released at RSTB and ss_en
    raised at T_EN as in the closed-loop run. Ring frequency once ss_en is high, and the waveforms."""
    times = {"rstb": RSTB, "ss": T_EN, "gate": T_GATE if T_GATE < OPEN_STOP else None}
    text = core_deck(f"open-loop run {k}", band, vctrl, "0", OPEN_STOP, times, "DATAFILE", OPEN_PROBES, dlsb)
    waves = vco.simulate(f"open{k}", text, folder, OPEN_NAMES)
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    f = mean_frequency(crossings(t, rop - ron, 0.0, "rise"), T_EN + 5e-9, OPEN_STOP)
    return f, waves


def sampling_delay(folder, vdd):
    """Delay from the reference's falling edge (50 % at the source) to smp falling, through refbuf
    and the pulser as the core wires them (the sampler and the wire loads on smp and smpb)."""
    root = os.getcwd()
    fall = 10e-9 + EDGE + HIGH + EDGE / 2
    pw = ["hi" if bit else "lo" for bit in nsel_bits(N_DIV)]     # the pulser's pw1 pw0 = nsel
    text = "\n".join([
        "* loop bench: the reference path's delay"] + header_lines()[:2] + [
        f'.include "{root}/benches/lib/drivers.spice"',
        "Vdd vdd 0 {vdd}",
        "Vref refsrc 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)",
        "Rref refsrc ref_in 50",
        "Vhi hi 0 {vdd}"] + (["Vlo lo 0 0"] if "lo" in pw else []) + [
        "Xd_ss hi ss vdd 0 drv",
        "Xrefbuf ref_in ref vdd 0 refbuf",
        f"Xpul ref ss {pw[0]} {pw[1]} smp smpb pul pulb vdd 0 pulser",
        "Vcm cm 0 0.55",
        "Xsmp cm cm smp smpb vsp vsn vdd 0 sampler",
        "cw_ref ref 0 20f", "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f", "cw_pulb pulb 0 8f",
        "Cpul pul 0 20f", "Cpulb pulb 0 20f",
        ".options method=trap",
        ".tran 5p 40n 0 5p",
        ".control", "set num_threads=1", "run", "wrdata DATAFILE v(smp)", ".endc", ".end"]) + "\n"
    waves = vco.simulate("refpath", text, folder, ["smp"])
    t, smp = waves["smp"]
    falls = crossings(t, smp, vdd / 2, "fall")
    after = falls[falls > fall - 1e-9]
    if after.size == 0:
        raise MeasureError("smp never fell after the reference did")
    return after[0] - fall


def block_parameters(folder, vdd, after_tuning=None):
    """The block benches at this corner (benches/blocks.py, on the same $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST), written to folder/blocks: {'params': params.txt, 'tuning': tuning.csv,
    'figures': the parameter dict, 'rows': the tuning rows (code, dlsb, vctrl_v, f_hz)}. The model
    takes its band search and its phase step from them."""
    import blocks
    sub = os.path.join(folder, "blocks")
    os.makedirs(sub, exist_ok=True)
    got = blocks.measure(sub, vdd, after_tuning)
    rows, notes = got.pop("rows"), got.pop("notes")
    blocks.write(sub, got, rows, notes)
    return {"params": os.path.join(sub, "params.txt"), "tuning": os.path.join(sub, "tuning.csv"),
            "figures": got, "rows": rows}


class EarlyPresets:
    """The presets' open-loop runs and the reference path's run, started in folder/early as soon as
    the block benches' tuning rows are in (blocks.measure's after_tuning), in the band whose window
    holds TARGET with the most margin there (blocks.band_for, dlsb 0), beside the block benches'
    other decks. The band search needs every block figure and comes after them; when it ends on the
    same band with dlsb 0, the presets' decks in the bench's folder are the same decks (the same
    band, the same tuning rows, so the same secant), which benches/runner.py takes from these runs
    (its key leaves the folder out) instead of simulating them again; else the presets run in the
    band search's band and these runs are not used. They run at the bench's own priority, behind
    the block benches' longest path."""

    def __init__(self, folder, vdd):
        self.folder, self.vdd = os.path.join(folder, "early"), vdd
        self.band, self.error, self.thread = None, None, None

    def start(self, rows, bias):
        import blocks
        try:
            self.band = blocks.band_for(rows, TARGET)[0]
        except MeasureError:
            return      # no band's window holds TARGET: the block benches say so themselves
        measured = {"rows": rows, "figures": {"vl": bias["vl"], "vh": bias["vh"]}}
        os.makedirs(self.folder, exist_ok=True)

        def job():
            try:
                runner.run_all([lambda: preset(self.folder, self.vdd, measured, self.band, 0),
                                lambda: sampling_delay(self.folder, self.vdd)])
            except Exception as error:      # any failure: the note must not call these runs used
                self.error = f"{type(error).__name__}: {error}"
        self.thread = threading.Thread(target=job, daemon=True)
        self.thread.start()

    def note(self, band, dlsb, searched=True):
        """What became of the early runs, once the presets are in (in band, dlsb: the band search's
        when searched): a note line."""
        if self.thread is None:
            return "presets: not started early (the tuning rows gave no band)"
        self.thread.join()
        if self.error:
            return f"presets: the early runs in band {self.band} failed ({self.error}); run in the bench's folder"
        if not searched:
            return f"presets: the early runs in band {self.band} were not used: the band search did not run"
        if (band, dlsb) == (self.band, 0):
            return (f"presets: started after the tuning runs in band {self.band} (the tuning rows' band for"
                    f" {TARGET / 1e6:g} MHz), beside the other block decks; the band search gave the same band,"
                    f" and the presets' decks were these")
        return (f"presets: the early runs in band {self.band} (the tuning rows' band for {TARGET / 1e6:g} MHz)"
                f" were not used: the band search gave band {band}, dlsb {dlsb}")


def sweep_band(folder, vdd):
    """Without the block benches' parameter set: the vco sweep's band whose window [VL, VH] holds
    800 MHz with the most margin (benches/vco.py at this corner, no dummy-LSB steps), dlsb 0, and
    the sweep as tuning rows for the preset. Returns (band, dlsb, {'rows', 'figures'})."""
    table, levels = vco.sweep(folder, vdd, dummy=False)
    vco.write_table(os.path.join(folder, "vco_table.csv"), table, levels)
    got = vco.figures(table, levels, TARGET, dummy=False)
    rows = [(code, dlsb, levels[end], f) for (code, dlsb, end), f in table.items()]
    return got["band_800"], 0, {"rows": rows, "figures": {"vl": levels["vl"], "vh": levels["vh"]}}


def loop_band(folder, measured):
    """The band code and dlsb the loop runs in: those that the model's band search ends on at N_DIV
    (model/run.py band_search: the real logic, rtl/, around the block models on the block benches'
    parameter set `measured` from this corner), as the specification takes the spur: after the band
    search, with no trim."""
    from model.run import ModelError, band_search
    try:
        band, dlsb = band_search(measured["params"], measured["tuning"], os.path.join(folder, "model_band"), N_DIV)
    except ModelError as error:
        raise MeasureError(f"the model's band search failed: {error}") from None
    return int(band), int(dlsb)


def tuning_point(rows, band, dlsb, target=None):
    """vctrl where the tuning rows of (band, dlsb) reach target (None: TARGET, N x F_REF), by linear
    interpolation between the two measured points around it, and the slope there (Hz/V)."""
    target = TARGET if target is None else target
    points = sorted((v, f) for c, d, v, f in rows if c == band and d == dlsb)
    if len(points) < 2:
        raise MeasureError(f"the tuning table has fewer than two points of band {band}, dlsb {dlsb}")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) / (f1 - f0) * (v1 - v0), (f1 - f0) / (v1 - v0)
    raise MeasureError(f"band {band}, dlsb {dlsb} does not reach {target / 1e6:g} MHz inside its measured window"
                       f" ({points[0][1] / 1e6:.1f} to {points[-1][1] / 1e6:.1f} MHz)")


def preset(folder, vdd, measured, band, dlsb, band_moves=0):
    """vctrl and the open-loop waveforms at it: a first vctrl from the block benches' tuning rows,
    refined by open-loop runs (secant) until the ring runs within PRESET_PPM of TARGET. Returns
    (vctrl, waves, f, runs, slope, band).

    band_moves: at a mismatch sample the band comes from the vco sweep, whose deck draws its own
    mismatch, so the loop deck's ring may not reach 800 MHz inside that band's window [VL, VH]
    (at a sample of commit 32f3b27's whole run the secant asked for 1.43 V, above VH = 1.20 V). Then,
    up to band_moves times, the next band up (vctrl above VH) or down (below VL) is taken, as the
    logic's search would end on the band whose window holds the target, and the secant starts again
    from the middle of the window with the slope it had. At the corners (band_moves = 0) the band is
    the model's band search's, kept as it is: a vctrl outside the window fails the bench."""
    vl, vh = measured["figures"]["vl"], measured["figures"]["vh"]
    try:
        v0, slope = tuning_point(measured["rows"], band, dlsb)
    except MeasureError:
        if not band_moves:
            raise
        v0, slope = (vl + vh) / 2, None
    v, f = [v0], []
    runs = 0
    for k in range(5 + 3 * band_moves):
        fk, waves = open_run(folder, runs, band, dlsb, v[-1], vdd)
        runs += 1
        f.append(fk)
        if abs(fk - TARGET) / TARGET * 1e6 < PRESET_PPM:
            return v[-1], waves, fk, runs, slope, band
        if len(f) > 1:
            slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
        if slope is None:
            slope = 150e6      # Hz/V, the ring's gain at tt, only for the first step in a band moved to
        if not slope > 0:
            raise MeasureError("the ring's frequency does not rise with vctrl in the open-loop runs")
        v.append(v[-1] + (TARGET - fk) / slope)
        if band_moves and not vl <= v[-1] <= vh and 0 <= band + (1 if v[-1] > vh else -1) <= 31:
            band += 1 if v[-1] > vh else -1
            band_moves -= 1
            v, f = [(vl + vh) / 2], []
            continue
        if not vl - 0.2 < v[-1] < vh + 0.2:
            raise MeasureError(f"the preset vctrl left the window: {v[-1]:.3f} V")
    raise MeasureError(f"the open-loop ring stayed {abs(f[-1] - TARGET) / TARGET * 1e6:.0f} ppm off"
                       f" {TARGET / 1e6:g} MHz")


def place_reference(waves, delay, vdd):
    """The reference's first rising edge (start of its ramp, t0): on the divided clock's first edge
    after the release, less whole reference periods, moved by at most half a ring period so that the
    first sampling edge with ss_en high comes PHASE_ERROR of a period after a locking crossing of
    the open-loop run. Returns (t0, k_first), k_first the reference period of that first sampling
    edge."""
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    _, fb = waves["fb"]
    edges = crossings(t, fb, vdd / 2, "rise")
    after = edges[edges > RSTB]
    if after.size < 2 or not after[1] < T_EN:
        raise MeasureError("the divided clock gave fewer than two edges between its release and ss_en"
                           " in the open-loop run")
    lock = crossings(t, rop - ron, 0.0, LOCK_EDGE)
    period = 1 / TARGET
    nominal = after[0] - math.floor(after[0] / T_REF) * T_REF
    # the sampling edge comes 'delay' after the source's falling edge (50 %), EDGE + HIGH + EDGE / 2
    # after the start of its rise
    lag = EDGE + HIGH + EDGE / 2 + delay
    k_first = math.ceil((T_EN - nominal - lag) / T_REF)
    wanted = nominal + k_first * T_REF + lag
    near = lock[(lock > wanted - period) & (lock < wanted + period)]
    if near.size == 0 or t[-1] < wanted + period:
        raise MeasureError("the open-loop run does not reach the first sampling edge with ss_en high")
    # the locking crossing that the first sampling edge comes PHASE_ERROR of a period after, with the
    # reference edge nearest the divided clock's (the crossing nearest `wanted` itself left it up to
    # 0.64 of a period away, past the half period, at N = 10 at tt)
    crossing = near[abs(near + PHASE_ERROR * period - wanted).argmin()]
    t0 = crossing + PHASE_ERROR * period - lag - k_first * T_REF
    if abs(t0 - nominal) > period / 2 + 1e-12:
        raise MeasureError("the placed reference edge is more than half a ring period from the divided clock's")
    if t0 < 1e-9:             # the source's first edge after t = 0, a whole period later
        t0, k_first = t0 + T_REF, k_first - 1
    return t0, k_first


def check_sequence(waves, vdd, t_rel, t_en):
    """The run's own record of the sequence: the divider gave two edges or more between its release
    and fll_en, and the first reference edge and divided edge after fll_en are a pair (less than
    half a reference period apart), so that the helper's first comparison is the true one.
    Returns that count, the pair's offset (fb - ref, s) and the helper's first pulse after fll_en
    as (name, width in s, time) or None."""
    t, ref = waves["ref"]
    _, fb = waves["fb"]
    fb_edges = crossings(t, fb, vdd / 2, "rise")
    ref_edges = crossings(t, ref, vdd / 2, "rise")
    given = fb_edges[(fb_edges > t_rel) & (fb_edges < t_en)]
    if given.size < 2:
        raise MeasureError(f"the divider gave {given.size} edges between its release and fll_en; two are needed")
    next_ref = ref_edges[ref_edges > t_en]
    next_fb = fb_edges[fb_edges > t_en]
    if next_ref.size == 0 or next_fb.size == 0 or not abs(next_fb[0] - next_ref[0]) < T_REF / 2:
        raise MeasureError("after fll_en the helper's detector's first two edges were not a reference edge"
                           " and its divided edge")
    first = None
    for name in ("fll_up", "fll_dn"):
        tt, y = waves[name]
        rise = crossings(tt, y, vdd / 2, "rise")
        fall = crossings(tt, y, vdd / 2, "fall")
        rise = rise[rise > t_en]
        if rise.size:
            ends = fall[fall > rise[0]]
            width = (ends[0] if ends.size else tt[-1]) - rise[0]
            if first is None or rise[0] < first[2]:
                first = (name, width, rise[0])
    return given.size, next_fb[0] - next_ref[0], first


def step_record(waves, vdd, t_step):
    """The per-period phase error from a few periods before the step to the end, as text."""
    t, smp = waves["smp"]
    _, rop = waves["rop"]
    _, ron = waves["ron"]
    edges = crossings(t, smp, vdd / 2, "fall")
    locking = crossings(t, rop - ron, 0.0, LOCK_EDGE)
    edges = edges[(edges > t_step - 5 * T_REF) & (edges < locking[-1])]
    _, errors = transistor_errors(edges, locking)
    return " ".join(f"{e * 1e12:.1f}" for e in errors)


def model_step(folder, measured):
    """The model's response to the same reference phase step at this corner: (settle_s,
    overshoot_pct), from model/run.py phase_step (the model's loop from preset codes, no logic) on
    the block benches' parameter set `measured`, measured by measure.step.step_response as the
    transistor step is."""
    from model.run import ModelError, phase_step
    try:
        got = phase_step(measured["params"], measured["tuning"], os.path.join(folder, "model_step"), N_DIV, PHASE_STEP)
    except ModelError as error:
        raise MeasureError(f"the model's phase step failed: {error}") from None
    response = step_response(got["times"], got["errors"], got["t_step"], PHASE_STEP)
    return response["settle_s"], response["overshoot_pct"]


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    set_n(loop_n())
    began = time.monotonic()
    # The block benches and the model's band search. If either fails, the loop still runs (its lock
    # figures are from preset codes), in the vco sweep's band: the spur, which the specification
    # takes after the band search, and the agreement figures are then not printed, and a note says why.
    measured, missing, swept, early = None, None, None, None
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        if not MODEL_JOINED:
            raise MeasureError("not joined (MODEL_JOINED)")
        if sample:
            raise MeasureError("a mismatch sample: the model is run at the corners only")
        early = EarlyPresets(folder, vdd)
        measured = block_parameters(folder, vdd, early.start)
        blocks_s = time.monotonic() - began
        band, dlsb = loop_band(folder, measured)
        source = "the model's band search on the block benches' parameters"
    except MeasureError as error:
        measured, missing = None, str(error)
        blocks_s = time.monotonic() - began
        band, dlsb, swept = sweep_band(folder, vdd)
        source = "the vco sweep's, not the band search's"
    model_s = time.monotonic() - began - blocks_s
    band_swept = band
    # the presets' open-loop runs (one after another) beside the reference path's run; these and the
    # closed loop are the bench's longest path, queued one step ahead of its other runs
    (vctrl, waves, f_open, runs, kvco, band), delay = runner.run_all([
        lambda: preset(folder, vdd, measured or swept, band, dlsb,
                       band_moves=2 if measured is None and sample else 0),
        lambda: sampling_delay(folder, vdd)])
    t0, k_first = place_reference(waves, delay, vdd)
    t_rel = RSTB
    presets = time.monotonic() - began - blocks_s - model_s
    early_note = early.note(band, dlsb, measured is not None) if early is not None else None
    # the first sampling edge with ss_en high is in period k_first; the lock window's WINDOW periods
    # end with period k_step - 1, and from period k_step on the reference's edges come PHASE_STEP later
    k_step = k_first + PULL_PERIODS + WINDOW
    t_step = t0 + k_step * T_REF - T_REF / 4
    if sample:
        # no phase step at a sample: the run ends one period after the lock window
        stop = t0 + (k_step + 1) * T_REF
        ref = reference_source(t0, stop)
    else:
        stop = t0 + (k_step + STEP_PERIODS) * T_REF + PHASE_STEP
        ref = reference_source(t0, stop, t_step, PHASE_STEP)
    times = {"rstb": t_rel, "fll": T_EN, "ss": T_EN, "gate": T_GATE}
    probes = ["v(xcore.smp)", "v(xcore.rop)", "v(xcore.ron)", "v(xcore.vctrl)", "v(clk_out)", "i(vdd)",
              "v(ref)", "v(fb)", "v(fll_up)", "v(fll_dn)"]
    # every block's supply metered (benches/power.py), for the power by block over the lock window
    metered, meters = power.metered_core(power.core_text())
    probes += list(meters.values())
    text = core_deck(f"closed loop at N = {N_DIV}, started in the sequencer's order"
                     + ("" if sample else ", with a reference phase step"),
                     band, vctrl, ref, stop, times, "DATAFILE", probes, dlsb, metered)
    began = time.monotonic()
    closed = vco.simulate("closed", text, folder, list(WAVES) + list(meters.values()))
    closed_s = time.monotonic() - began
    given, pair, first = check_sequence(closed, vdd, t_rel, T_EN)
    got = loop_figures(closed, vdd, N_DIV, F_REF, periods=WINDOW, before=t_step)
    by_block = power.block_power(closed, meters, vdd, *got["window"])
    print(f"* loop bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
          f" vdd {vdd} V, seed {os.environ.get('SIGNOFF_SEED') or 'none'} ({vco.netlist_kind()})")
    n1, n0 = nsel_bits(N_DIV)
    print(f"* N = {N_DIV} ({'$' + N_ENV if N_ENV in os.environ else 'the default'}): ndiv1..0 and pw1..0 = {n1}{n0},"
          f" target {TARGET / 1e6:g} MHz")
    if measured is None and sample:
        print("* a mismatch sample: the block benches and the model run at the corners only; the band is the vco"
              " sweep's (its deck's ring, not the loop deck's, as every deck of a sample draws its own mismatch),"
              " the spur is taken in it, and there is no phase step")
    elif measured is None and MODEL_JOINED:
        print(f"* the block benches or the model's band search failed: {missing}; the loop runs in the vco sweep's"
              " band, and spur_dbc, settle_err_pct and overshoot_err_pct are not printed")
    elif measured is None:
        print("* the block benches and the model are not run in this bench (MODEL_JOINED is False): the band is the"
              " vco sweep's, not the band search's, the spur is taken in it, and no settle_err_pct or"
              " overshoot_err_pct is printed")
    moved = "" if band == band_swept else (f"; moved from the vco sweep's band {band_swept}, whose window"
                                           f" did not hold {TARGET / 1e6:g} MHz on this deck's own ring")
    print(f"* preset: band {band}, dlsb {dlsb} ({source}{moved}),"
          f" vctrl {vctrl:.4f} V (open loop {f_open / 1e6:.4f} MHz"
          f" with ss_en high, {runs} open-loop runs), first sample with ss_en high {PHASE_ERROR * 360:.0f} degrees"
          f" from the lock point; sampling delay {delay * 1e12:.0f} ps")
    print(f"* sequence (source times): bias_en, ring_en high from 0; reference's first edge {t0 * 1e9:.3f} ns;"
          f" div_rstb {t_rel * 1e9:.3f} ns; fll_en and ss_en {T_EN * 1e9:.3f} ns (after {given} divided edges;"
          f" the next divided edge {pair * 1e9:+.3f} ns from the next reference edge); gate_en {T_GATE * 1e9:.3f} ns;"
          f" vt_lo, vt_hi low")
    if first is None:
        print("* the helper gave no pulse after fll_en")
    else:
        print(f"* the helper's first pulse after fll_en: {first[0]} at {first[2] * 1e9:.3f} ns, {first[1] * 1e12:.0f} ps wide")
    print(f"* ring gain there {kvco / 1e6:.1f} MHz/V (tuning rows); lock window {got['window'][0] * 1e9:.1f}"
          f" to {got['window'][1] * 1e9:.1f} ns; mean offset sampling edge to crossing {got['phase_offset_ps']:.1f} ps")
    if early_note:
        print(f"* {early_note}")
    print(f"* elapsed: block benches {blocks_s:.0f} s, the band ({source}) {model_s:.0f} s,"
          f" presets {presets:.0f} s, closed loop {closed_s:.0f} s ({STEP * 1e12:.0f} ps step)")
    spur = measured is not None or not MODEL_JOINED or sample
    print(f"* power by block over the lock window (each block's supply metered): their sum"
          f" {sum(by_block.values()) * 1e3:.4f} mW, the core's supply {got['power_mw']:.4f} mW")
    for name in ("freq_err_ppm", "phase_pp_ps", "power_mw") + (("spur_dbc",) if spur else ()):
        print(f"{name} = {got[name]:.6g}")
    for block, watts in by_block.items():
        print(f"power_{block}_mw = {watts * 1e3:.6g}")
    if not spur:
        print(f"* spur in the vco sweep's band (not the specification's figure): {got['spur_dbc']:.6g} dBc")
    if sample:
        return
    # The step response. Its failure to measure (unsettled before or after the step) leaves the
    # agreement figures unprinted, so their rows fail as unmeasured, and says why; the lock figures
    # above are measured before the step and stand.
    try:
        step = transistor_step(closed, vdd, t_step, PHASE_STEP, LOCK_EDGE)
    except MeasureError as error:
        print(f"* phase step {PHASE_STEP * 1e12:.0f} ps at {t_step * 1e9:.3f} ns: not measured: {error}")
        print(f"* per-period phase error after the step (ps): {step_record(closed, vdd, t_step)}")
        return
    print(f"* phase step {PHASE_STEP * 1e12:.0f} ps at {t_step * 1e9:.3f} ns (reference period {k_step});"
          f" spread before it {step['spread_before'] * 1e12:.3f} ps over its last periods; run to {stop * 1e9:.1f} ns")
    print(f"* step_settle_ns = {step['settle_s'] * 1e9:.6g}")
    print(f"* step_overshoot_pct = {step['overshoot_pct']:.6g}")
    print("* response (ns after the first moved sampling edge: share of the step): "
          + " ".join(f"{(t - step['times'][0]) * 1e9:.0f}:{r:.3f}" for t, r in zip(step["times"], step["response"])))
    # The model's side: a failure to run or measure it leaves the agreement figures unprinted (their
    # rows fail as unmeasured) and says why.
    if measured is None:
        return
    try:
        model = model_step(folder, measured)
    except MeasureError as error:
        print(f"* the model's phase step: not measured: {error}")
        return
    print(f"* model (the same step, block benches' parameters at this corner): settle {model[0] * 1e9:.4g} ns,"
          f" overshoot {model[1]:.4g} %")
    print(f"settle_err_pct = {agreement(model[0], step['settle_s']):.6g}")
    print(f"overshoot_err_pct = {agreement(model[1], step['overshoot_pct']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop bench: {error}")
