#!/usr/bin/env python3
"""loop bench: the whole transistor loop at N = 16, started in the logic's order near this corner's
own lock point, settled, given a reference phase step and held until the step has settled.

N. The sign-off runs the loop at N = 16 (800 MHz). The longer sweep `make sweep-n` runs it at N =
10, 12, 14 and 16 (500 to 800 MHz) through $CORECLK_LOOP_N, which the sign-off never sets (unset:
16; any value but 10, 12, 14 or 16 fails the bench). Everything that depends on N follows it: the
divider's ndiv1..0 pins (nsel = N / 2 - 5), the pulser's pw1..0 code (equal to nsel, as the logic's
register block sets it: the logic's page, CTRL), the target N x 50 MHz of the presets and of the lock
figures, the model's band search and its phase step at N. The phase step runs at every N. At N = 16
the core's deck text is the same as before N became a parameter, but for the DTC's pins and the
reference path's DTC (tests/cases/loop_n16.md lists what they added).

Every analog block is its transistor cell (cells/core.spice over the leaves), the DTC in the reference
path at the logic's integer-mode code (CODE_INT, the specification's spread-spectrum page: in integer
mode the DTC stays there at a fixed code). The controls that the logic drives (band, dlsb, ndiv, vt_lo,
vt_hi, the enables, the DTC's code and enable, divn's swal) come through kit-transistor drivers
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

How the run is set up, all from this bench's own simulations at this corner (or sample):
0. The block benches (benches/blocks.py) write the model's parameter set (params.txt, tuning.csv)
   under blocks/ (block_parameters). At a mismatch sample they run at the sample, as every deck of
   this bench does. At a corner at N = 16 the ring's stop and the helper's dead-zone edge are not
   run (blocks.measure STEP_16: neither the band search nor the model's step at N = 16 reads them).
1. The band: loop_band(), the band and dlsb that the model's band search ends on at N (the real
   logic, rtl/, around the block models on that parameter set), as the specification takes the spur:
   after the band search, with no trim. A first vctrl by interpolation in the tuning rows.
2. At a corner, the model's phase step (model/run.py phase_step, from preset codes in that band, no
   logic, on the same parameter set), run first over a long record (200 periods after the step); its
   2 % settling time about the lock point before the step sets the transistor record's length
   (measure.step.record_periods: the model's settling and 25 % more, then HOLD periods, at least 25
   and at most 90 periods).
3. Short open-loop runs of the whole core (reference held low, helper off, the divider released and
   ss_en raised at the sequence's times) refine vctrl in rounds (preset: two runs side by side,
   then one a round at the root of the line through them) until the ring runs within PRESET_PPM of
   N x 50 MHz once ss_en is high, and give the times of the ring's zero crossings and of the
   divided clock's edges at that vctrl. Beside them, a short run of the reference path (refbuf, the
   DTC at CODE_INT and the pulser as in the core, with the PFD and ph_cmp on their references) gives
   the delay from the reference's falling edge to the sampling edge (smp falling), and the DTC's
   delay of the rising edge that the helper's PFD takes (ref to ref_d), each of the run's second
   period (the DTC loads its code after its first falling edge). They start after the band search,
   in its band: the presets' runs started early, in the tuning rows' band and the one above beside
   the block benches' other decks, went unused where the band search ended elsewhere and slowed the
   block benches' own path, and were dropped.
4. The lock offset, where the loop will settle: the time from the ring's locking crossing to the
   sampling edge at which the pumps' net charge a period is zero (lock_offset): the detector's held
   voltage crosses det_offset at det_delay with slope det_slope (the block benches' detector fit),
   and the pumps' charge balances at the held voltage (pump1_offset + pump2_offset) / (gm1 + gm2
   HPd(1)), HPd(1) the high-pass's sampled DC share (model/loop.py hp_d). At a mismatch sample the
   figures are the sample's own block benches' (whose decks draw their devices apart from the core's
   deck, so the prediction is rougher there: a sample has no step, and its lock window comes
   SETTLE_PERIODS after the start). A detector run of the sample's own on the core's deck stood
   here before (250 ns of the whole core); its prediction missed the locked offset by 9.5 ps at a
   sample of a whole run of CI, no closer than the block benches' figures, and it was dropped.
5. The reference is placed so that its rising edges fall on the divided clock's edges (as the open-
   loop run gives them after the release at RSTB) less the DTC's rising delay, so that the delayed
   reference ref_d meets the divided clock at the helper's PFD as the reference met it before the
   DTC stood in the path, moved by at most half a ring period so that the
   first sampling edge after fll_en rises lands PHASE_ERROR later than the lock offset after a locking
   zero crossing of the open-loop run: a phase error inside the detector's range, with the divided
   clock inside the helper's dead zone.
6. The closed loop, at every corner a pair of runs of one deck from the same preset, side by side:
   the held run (no step) and the stepped run, whose reference's edges move PHASE_STEP later for good
   STEP_AFTER periods after the first sampling edge after fll_en; both run the record (step 2's
   length) after that. The lock figures, the power and the spur are taken over the held run's last
   WINDOW periods, the spur only where those meet the lock rows' bars (LOCK_PPM, LOCK_PS: the loop
   has locked there). At a mismatch sample there is one run and no step (the agreement rows are the
   corners'): SETTLE_PERIODS, then the WINDOW periods of the lock figures, and the spur on the same
   bars; a sample's block benches run only the decks that its lock run needs (no det_500, no
   ring_start: blocks.measure lock_only) and it runs no model step.
7. The transistors' step is the stepped run less the held run, period by period
   (measure.step.paired_step): before the step the two are one run; after it the difference is the
   loop's answer to the step alone. The preset's own settling is common to both and drops out: the
   preset vctrl is the open-loop runs', about 80 ppm off the closed loop's at tt (0.4 mV on C1),
   which the loop takes in over some 60 periods on its slow integral path, and in a whole run of CI
   that tail (3 to 4 ps over the record, 11 % of the step at tt) kept a single run's record from
   settling about its lock point before the step at every corner
   (docs/failures/agreement-step-record-length.md). At a corner the model's step (step 2's run,
   from an exact lock) is cut to the transistor record's length, and both are measured by
   measure/step.py about their lock points before the step.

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
  ss_en              high from the start too: the sub-sampling loop's pulser and pumps preset
                     running, so that the loop closes at the reference's first sampling edge. The
                     pumps' enable, raised in the run, has a start-up of its own (25 to 30 ns of
                     their bias settling) that kicked the loop about 20 ps off its lock point
                     (docs/failures/loop-bench-pump-enable-start-kick.md); that start-up is the
                     model's (cold start), as the helper's pull-in is
  fll_en             raised EN_AFTER_RELEASE after the release: after the divider's second edge and
                     midway to its third, so that the helper's detector arms with no edge pending
                     and its first comparison is the true one (a reference edge and a divided edge
                     within the dead zone of each other)
  gate_en            GATE_PERIODS reference periods after fll_en (the output gate opens last)
  vt_lo, vt_hi       low throughout (the band search is over)
  dtc_en             high from the start, as ring_en (the logic holds it high whenever ring_en is)
  code11..code0      the DTC's integer-mode code CODE_INT throughout (its ones from one driver, its
                     zeros from another: static levels)
  swal               low throughout (no swallow in integer mode); cmp, ph_cmp's output to the logic,
                     carries the core's wire estimate to the logic and nothing else, as fll_up and
                     fll_dn do

The phase step's size: PHASE_STEP = 120 ps, 9.6 % of the 1.25 ns ring period (35 degrees, 0.60 rad),
inside the detector's range of a quarter period (312 ps) either side, and far inside the helper's
dead zone (1.1 ns at ff_cold), so that the helper stays silent and the step is the sub-sampling
loop's alone. Chosen for the transistors' own scatter, which a smaller step lets decide the 2 %
settling. The two runs of the pair are one run before the step, but after it their per-period
difference carries about +-1 to 2 ps of its own at ff_cold that is not the loop's smooth answer,
whatever the step's size (its cause is not found; the likeliest is numerical: once the two rings
have parted, ngspice's time points, 25 ps apart at most, fall differently on their crossings; the
held run alone scatters by about 0.4 ps from period to period in its lock window). Measured by hand at ff_cold on this bench's own preset
and decks (the held run and stepped runs of 60, 90 and 120 ps, 64 periods after the step, with the
sign-off's .spiceinit; docs/sweeps/agree.md): 60 ps did not settle within the 41-period record and
settled at 788 ns within 50, where its 2 % band (1.2 ps) met the scatter (0.987 to 1.019 of the step
after 40 periods); 90 ps settled at 599.5 ns, 120 ps at 582.5 ns, both within 41 periods, the
120 ps response inside 1.5 % from the 35th period on. The model on the same block figures gave
597 / 606 ns at 60 / 120 ps, and its first periods after a 120 ps step (0.185, 0.431, 0.660, 0.841
of the step) lie on the transistors' (0.197, 0.427, 0.652, 0.846). The cost of the size: at 0.60 rad
the sampled sine gives 94 % of its small-signal slope, and at ff_cold (det_amp 0.74 V) the first
period's held voltage, 0.42 V, is near the pumps' limit (i_sat / gm1 = 0.46 V), where the tanh that the
model's pump follows gives about four fifths of the linear current: the first few periods of the
response are large-signal on both sides, alike (the model's detector and pumps carry the same sine
and tanh from the block figures), and the loop is linear again once the error has fallen to half.
A 30 ps step, the first size, was decided by the scatter at ff_cold (its 0.6 ps band): in a run of
`make agree` on commit 5f6a4a4 (the pair at every corner) the ff_cold response stood at 1.025 of the
step after its record's 41 periods and was not measured.

The closed loop's length: 57 ns of sequence, STEP_AFTER (5) periods, then the record: the model's
settling and 25 % (measure.step.MARGIN: the agreement row passes only where the transistors settle
within 1.25 times the model's, so a record that long measures every transistor settling that the row
can pass), then the HOLD (3) periods that must lie settled at its end, at least 25 and at most 90
periods. In the whole run of commit c1c6e9e the model settled in 738.8 ns at tt (a 53-period record:
two runs of 1.22 us side by side), and in 838.4 ns at ss_hot. The record is not cut for the
transistors' sake: at every corner measured so far they settled sooner than the model (638.4 against
738.8 ns at tt, 782.9 against 838.4 ns at ss_hot), and a transistor settling past the record fails
the row as unmeasured, with the record's last periods printed.

Prints: freq_err_ppm, phase_pp_ps, power_mw and spur_dbc (over the last WINDOW periods of the run,
at a corner the held run),
and at a corner with the step settle_err_pct and overshoot_err_pct = |model - transistors| / transistors of the
step's 2 % settling time and peak overshoot; as notes the transistors' step_settle_ns and
step_overshoot_pct and their per-period response, the model's two figures and record, the preset
band, dlsb and vctrl, the predicted, placed, first and locked offsets, each control's time, the
ring's gain, the helper's first pulse, the bench's elapsed times (block benches, band search,
presets, closed loop) and the closed loop's simulated time, wall and CPU seconds.
"""
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from measure import MeasureError, crossings, mean_frequency, read_wrdata  # noqa: E402
from measure.loop_figures import WAVES, loop_figures  # noqa: E402
from measure.step import (HOLD, agreement, paired_step, record_periods, step_response,  # noqa: E402
                          transistor_errors)
import vco  # noqa: E402  (netlist_kind only: what the netlist holds, for the notes)
from sim import runner  # noqa: E402  (the plain ngspice runner)
from sim import ringnet  # noqa: E402  (the ring's netlist for this run: its pairs as one at a corner)
import power  # noqa: E402  (benches/power.py: the core with a supply meter a block)
from blocks import CODE_INT, code_nets  # noqa: E402  (the DTC's integer-mode code, as the block decks hold it)

F_REF = 50e6
T_REF = 1 / F_REF
N_ENV = "CORECLK_LOOP_N"   # the divide ratio of a longer sweep (unset: 16, the sign-off's)
N_ALL = (10, 12, 14, 16)
N_DIV = 16                # set from $CORECLK_LOOP_N by main (set_n)
TARGET = N_DIV * F_REF
PRESET_PPM = 20           # the preset vctrl puts the open-loop ring this close to TARGET (800 MHz at
                          # N = 16): a frequency error of 20 ppm slips 0.4 ps a period, and the loop's
                          # answer to it (about 1 ps at its peak at tt) must be gone within a sample's
                          # SETTLE_PERIODS; 300 ppm (6 ps a period) left it tens of ps
PRESET_SLACK = 60         # ppm: the closest open-loop run is taken within this when none reached PRESET_PPM
SECANT_DV = 2e-3          # V: a sample's presets take the slope of their last two runs only where these lie this
                          # far apart or more; closer, their frequencies differ by less than the open-loop
                          # frequency's own error over its 25 ns (tens of ppm: at sample 3 of the whole run of
                          # commit 8eb77a9 two runs 0.7 mV apart read 94 MHz/V against the 166 of the runs
                          # 26 mV apart, and the next run landed at -63 ppm), and the last slope stands
PRESET_RUNS = 2           # open-loop runs a band at most at a corner: the rows' vctrl, then one step by the rows' slope
PRESET_RUNS_SAMPLE = 4    # at a mismatch sample, whose loop deck's ring draws its own mismatch apart from the
                          # tuning decks': more runs where the last still misses, each at the root of the line
                          # through the last two. In the whole run of commit 02ba8ee, sample 2's ring ran
                          # 9.24 MHz (1.15 %) off its rows at their vctrl, and its gain was 170 MHz/V against
                          # the rows' 161 MHz/V: one step by the rows' slope left it 625 ppm off, and the bench
                          # failed; a third run on that sample's deck, by hand, read +53 ppm (the ring's own
                          # curvature over the 57 mV of the first step), inside PRESET_SLACK but not PRESET_PPM
PHASE_ERROR = 2e-12       # the start's phase error: the first sampling edge after fll_en comes this
                          # much later than the predicted lock offset. The specification starts the
                          # closed loop with a phase error and runs it until that has settled. At a
                          # corner the held run carries it as the stepped run does, and it drops out of
                          # the step; at a sample it must be gone within SETTLE_PERIODS, before the lock
                          # window (the prediction's own error was 0.5 to 4 ps against the locked
                          # offsets of the whole run of commit 1bbb167)
STEP = 25e-12             # largest time step: 50 points a ring cycle at 800 MHz
# The sequence (source times; the drivers add their own delay).
RSTB = 20e-9              # release of div_rstb
EN_AFTER_RELEASE = 37e-9  # fll_en, after the release: the divider's second edge comes 25.4
                          # to 28.2 ns after it at 800 MHz, its third 20 ns later
GATE_PERIODS = 2          # gate_en, reference periods after fll_en
STEP_AFTER = 5            # at a corner with the step: reference periods from the first sampling edge after fll_en to
                          # the step (the step's level before it is taken over measure.step.PRE = 5
                          # periods; in the pair's difference it is 0, the two runs being one there)
SETTLE_PERIODS = 10       # at a sample: reference periods from the first sampling edge after fll_en to
                          # the lock window. ss_en is high from the operating point on, as
                          # bias_en and ring_en are: raised in the run, the pumps' own start-up (25 to
                          # 30 ns of their bias settling) kicked the loop about 20 ps off its lock point,
                          # which 10 periods did not take out (docs/failures/loop-bench-pump-enable-start-kick.md)
ON = "on"                 # a control of core_deck held high from the operating point on
WINDOW = 20               # the lock figures' reference periods: the last of the run
PHASE_STEP = 120e-12      # the reference phase step (the reference's edges come later by this): the
                          # module's head says why this size
MODEL_AFTER = 4e-6        # the model's record after the step (200 periods), from which the transistor
                          # record's length is taken
LOCK_PPM = 50             # the lock rows' bars (the specification's lock_freq and lock_phase): a sample
LOCK_PS = 10              # whose window misses them prints no spur
OPEN_TAIL = 30e-9         # an open-loop run lasts to ss_en plus this
# The crossing direction of rop - ron on which the loop locks. isobuf and the sampler pass the ring's
# outp to vsp without inversion; a pump's output current is -Gm (vsp - vsn) while pul is high. A ring
# that is late at a rising crossing is sampled with vsp < vsn, so the pumps raise vctrl and speed it
# up: the rising crossings are the stable ones. The detector's path (isobuf and the sampler's
# tracking) sees each crossing about 0.2 to 0.25 of a ring period late (the block benches' det_delay),
# which is where the loop settles.
LOCK_EDGE = "rise"
T_EN = RSTB + EN_AFTER_RELEASE       # fll_en (source time)
T_GATE = T_EN + GATE_PERIODS * T_REF  # gate_en
OPEN_STOP = T_EN + OPEN_TAIL
EDGE = 100e-12            # the reference source's rise and fall time
HIGH = 9.9e-9             # the reference source's flat top: 50 % duty with EDGE


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run it through signoff)")
    return value


def simulate(name, text, folder, names):
    """Run one deck in folder through sim/runner.py (DATAFILE in it names its wrdata file); returns
    the waveforms that wrdata wrote, by names. Fails on any ngspice error."""
    try:
        data = runner.run_deck(name, text, folder, list(names))
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    return read_wrdata(data, list(names))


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
        ringnet.ring_include(),     # at a corner the ring's pairs as one (sim/ringnet.py)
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


def core_deck(title, band, vctrl, ref, stop, times, data, probes, dlsb=0, metered=None, length=None):
    """The whole core with vctrl preset (an initial condition of the operating point) and the
    controls stepped at `times` {control: source time, None (held low) or ON (high from the
    operating point on)}; the rest held.
    ref: the reference source text. metered: the text of benches/power.py's core_metered (the core
    with a supply source a block), which the deck then holds and instantiates in place of core.
    length: the deck's length and why, a comment line after its title (None: none)."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    n1, n0 = nsel_bits(N_DIV)
    held = dict(bits, dl=int(dlsb), n1=n1, n0=n0, vtlo=0, vthi=0, bias=1, ring=1, pw1=n1, pw0=n0, dtc=1, swal=0)
    # the DTC's code at CODE_INT, static: its ones from one driver and its zeros from another (the levels
    # of a driver a bit, with 40 more MOS in every deck of the whole core)
    code = code_nets(CODE_INT, "dc1", "dc0")
    held.update({net: int(net == "dc1") for net in sorted(set(code), reverse=True)})
    lines = [f"* loop bench: {title}"] + ([f"* its length: {length}"] if length else []) + header_lines() + [
        "Vdd vdd 0 {vdd}",
        "* the drivers have a supply of their own, which the power figure leaves out",
        "Vdrv vdrv 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
    ]
    for name, level in held.items():
        lines.append(f"Xd_{name} {'hi' if level else 'lo'} {name} vdrv 0 drv")
    for name in ("rstb", "fll", "ss", "gate"):
        if times.get(name) == ON:       # high from the operating point on, as bias_en and ring_en
            lines.append(f"Xd_{name} hi {name} vdrv 0 drv")
            continue
        lines += [f"Vs_{name} s_{name} 0 {step_source(times.get(name))}",
                  f"Xd_{name} s_{name} {name} vdrv 0 drv"]
    lines += [
        f"Vref refsrc 0 {ref}",
        "Rref refsrc ref_in 50",
        "Xcore ref_in b4 b3 b2 b1 b0 dl n1 n0 vtlo vthi fll ss ring bias rstb gate pw1 pw0",
        "+ " + " ".join(code) + " dtc swal",
        "+ ref fb fll_up fll_dn cmp clk_out vdd 0 " + ("core_metered" if metered else "core"),
        "Cload clk_out 0 0.2p",
        f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlpf.n1)={vctrl:.6f}",
        "* the operating point holds the first ring stage apart; the ring starts when the transient releases it",
        ".ic v(xcore.xring.r1p)={vdd} v(xcore.xring.r1n)=0",
    ] + ([metered] if metered else []) + [
        "* only the probed vectors are kept (the run's memory grows with every node's record otherwise)",
        ".save " + " ".join(probes),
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




SUPPLY = "i(vdd)"          # the core's supply current in WAVES: here the sum of the blocks' sources
CLOSED_PROBES = {"smp": "v(xcore.smp)", "rop": "v(xcore.rop)", "ron": "v(xcore.ron)", "vctrl": "v(xcore.vctrl)",
                 "clk_out": "v(clk_out)", "ref": "v(ref)", "fb": "v(fb)", "fll_up": "v(fll_up)",
                 "fll_dn": "v(fll_dn)"}


def with_supply(waves, meters):
    """waves with SUPPLY, the core's supply current, as the sum of every block's supply source
    (benches/power.py core_current: negative while the core draws, as one source's would be)."""
    waves = dict(waves)
    waves[SUPPLY] = power.core_current(waves, meters)
    return waves


STEP_PROBES = ["v(xcore.smp)", "v(xcore.rop)", "v(xcore.ron)", "v(xcore.vctrl)"]
STEP_NAMES = ["smp", "rop", "ron", "vctrl"]
OPEN_PROBES = ["v(xcore.rop)", "v(xcore.ron)", "v(fb)", "v(xcore.vctrl)"]
OPEN_NAMES = ["rop", "ron", "fb", "vctrl"]


def open_run(folder, k, band, dlsb, vctrl, vdd):
    """Open loop: the reference held low, the helper off; ss_en high from the operating point and the
    divider released at RSTB, as in the closed-loop run. Ring frequency from T_EN on, and the
    waveforms."""
    times = {"rstb": RSTB, "ss": ON, "gate": T_GATE if T_GATE < OPEN_STOP else None}
    text = core_deck(f"open-loop run {k}", band, vctrl, "0", OPEN_STOP, times, "DATAFILE", OPEN_PROBES, dlsb,
                     length=f"{OPEN_STOP * 1e9:.0f} ns, to fll_en's time and OPEN_TAIL after it: the divided clock's first"
                     f" edges after the release at {RSTB * 1e9:.0f} ns place the reference, and the ring's frequency"
                     f" over the last {(OPEN_STOP - T_EN - 5e-9) * 1e9:.0f} ns sets the preset")
    waves = simulate(f"open{k}", text, folder, OPEN_NAMES)
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    f = mean_frequency(crossings(t, rop - ron, 0.0, "rise"), T_EN + 5e-9, OPEN_STOP)
    return f, waves


REFPATH_T0 = 10e-9        # the reference path's deck: its source's first rising edge
REFPATH_EDGE = 1          # the period (from 0) whose edges it measures: the DTC loads its code after its own
                          # output's falling edge, so the first period's edges take the code that the
                          # operating point left in its register, and the second's take CODE_INT


def sampling_delay(folder, vdd):
    """The reference path as the core wires it (refbuf, the DTC at CODE_INT, the pulser at pw = nsel, the
    sampler, the PFD and ph_cmp on their references, the core's wire loads): (delay, dtc_rise), delay
    from the reference's falling edge (50 % at the source) to smp falling, and dtc_rise from ref rising
    to ref_d rising (50 %, the DTC's own delay of the edge that the helper's PFD takes), both of period
    REFPATH_EDGE."""
    root = os.getcwd()
    rise = REFPATH_T0 + REFPATH_EDGE * T_REF
    fall = rise + EDGE + HIGH + EDGE / 2
    pw = ["hi" if bit else "lo" for bit in nsel_bits(N_DIV)]     # the pulser's pw1 pw0 = nsel
    code = code_nets(CODE_INT)                                   # tied to the rails, as pw1 pw0 are
    stop = REFPATH_T0 + (REFPATH_EDGE + 1) * T_REF + 10e-9
    text = "\n".join([
        "* loop bench: the reference path's delay",
        f"* its length: {stop * 1e9:.0f} ns: two reference periods from the first edge at {REFPATH_T0 * 1e9:.0f} ns, the first"
        " loading the DTC's code, to the second's falling edge and the sampling edge after it"] + header_lines()[:2] + [
        f'.include "{root}/benches/lib/drivers.spice"',
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {REFPATH_T0 * 1e9:g}n 100p 100p 9.9n 20n)",
        "Rref refsrc ref_in 50",
        "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        "Xd_ss hi ss vdd 0 drv",
        "Xd_dtc hi dtc vdd 0 drv",
        "Xrefbuf ref_in ref vdd 0 refbuf",
        f"Xdtc ref {' '.join(code)} dtc ref_d vdd 0 dtc",
        f"Xpul ref_d ss {pw[0]} {pw[1]} smp smpb pul pulb vdd 0 pulser",
        "Vcm cm 0 0.55",
        "Xsmp cm cm smp smpb vsp vsn vdd 0 sampler",
        "* the PFD (fb and its enable low) and ph_cmp load ref_d and ref as in the core",
        "Xpfd ref_d lo lo up dn vdd 0 pfd_dz",
        "Xcmp vsp vsn ref cmp vdd 0 ph_cmp",
        "cw_ref ref 0 20f", "cw_ref_d ref_d 0 15f", "cw_smp smp 0 4f", "cw_smpb smpb 0 4f", "cw_pul pul 0 8f",
        "cw_pulb pulb 0 8f", "cw_cmp cmp 0 20f",
        "Cpul pul 0 20f", "Cpulb pulb 0 20f",
        ".options method=trap",
        f".tran 5p {stop * 1e9:g}n 0 5p",
        ".control", "set num_threads=1", "run", "wrdata DATAFILE v(smp) v(ref) v(ref_d)", ".endc", ".end"]) + "\n"
    waves = simulate("refpath", text, folder, ["smp", "ref", "ref_d"])
    t, smp = waves["smp"]
    falls = crossings(t, smp, vdd / 2, "fall")
    after = falls[falls > fall - 1e-9]
    if after.size == 0:
        raise MeasureError("smp never fell after the reference did")
    ref_up = crossings(t, waves["ref"][1], vdd / 2, "rise")
    ref_d_up = crossings(t, waves["ref_d"][1], vdd / 2, "rise")
    ref_up = ref_up[ref_up > rise - 1e-9]
    if ref_up.size == 0:
        raise MeasureError("refbuf's output never rose in the reference path's measured period")
    ref_d_up = ref_d_up[ref_d_up > ref_up[0]]
    if ref_d_up.size == 0 or not ref_d_up[0] < fall:
        raise MeasureError("the DTC's output did not rise after its input in the reference path's measured period")
    return after[0] - fall, ref_d_up[0] - ref_up[0]


def lock_offset(figures):
    """The lock offset that the block figures predict (s): the time from the ring's locking crossing
    to the sampling edge at which the pumps' net charge a period is zero. The held voltage is
    det_offset + det_slope (x - det_delay) near the lock (the detector fit's convention, x = t_sample -
    t_crossing); pump 1 gives -gm1 v + pump1_offset and pump 2 -gm2 HPd(1) v + pump2_offset a window
    on average (HPd(1): the sampled high-pass's DC share, model/loop.py hp_d; gm2 is referred through
    the high-pass's passband gain), so the charge balances at v_lock = (pump1_offset + pump2_offset)
    / (gm1 + gm2 HPd(1)) and x_lock = det_delay + (v_lock - det_offset) / det_slope. The helper's pump
    (off inside its dead zone) and the loop filter's leak are left out (their charge a period is well
    under the pumps' offsets). Returns {'x_lock', 'v_lock', 'from_offset', 'from_pumps'} (s, V, s, s)."""
    from model.loop import hp_d
    need_keys = ("det_delay", "det_offset", "det_slope_800", "gm1", "gm2", "pump1_offset", "pump2_offset",
                 "rh", "ch", "tau", "t_pul", "f_ref")
    missing = [k for k in need_keys if k not in figures]
    if missing:
        raise MeasureError(f"the lock offset needs the block figures {', '.join(missing)}")
    values = {k: float(figures[k]) for k in need_keys}
    if not all(math.isfinite(v) for v in values.values()):
        raise MeasureError("a block figure of the lock offset is not finite")
    slope = values["det_slope_800"]
    if not slope > 0:
        raise MeasureError(f"the detector's slope is {slope:.3g} V/s: the lock offset needs a rising characteristic")
    share = abs(hp_d(values, 1.0))
    gain = values["gm1"] + values["gm2"] * share
    if not gain > 0:
        raise MeasureError("the pumps' gain at DC is not positive")
    v_lock = (values["pump1_offset"] + values["pump2_offset"]) / gain
    from_offset = -values["det_offset"] / slope
    from_pumps = v_lock / slope
    return {"x_lock": values["det_delay"] + from_offset + from_pumps, "v_lock": v_lock,
            "from_offset": from_offset, "from_pumps": from_pumps}


def block_parameters(folder, vdd, lock_only=False):
    """The block benches at this corner (benches/blocks.py, on the same $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST), written to folder/blocks: {'params': params.txt, 'tuning': tuning.csv,
    'figures': the parameter dict, 'rows': the tuning rows (code, dlsb, vctrl_v, f_hz)}. The model
    takes its band search and its phase step from them. lock_only (a mismatch sample): the decks
    that a lock run needs, no det_500, ring_start, ring_stop or helper edge; at a corner at N = 16,
    no ring_stop or helper edge, which neither the band search nor the model's step reads
    (blocks.measure STEP_16; it says what stands in their keys). At N = 10 to 14 (make sweep-n)
    every deck runs."""
    import blocks
    sub = os.path.join(folder, "blocks")
    os.makedirs(sub, exist_ok=True)
    skip = blocks.STEP_16 if N_DIV == 16 and not lock_only else frozenset()
    got = blocks.measure(sub, vdd, lock_only=lock_only, skip=skip)
    rows, notes = got.pop("rows"), got.pop("notes")
    blocks.write(sub, got, rows, notes)
    return {"params": os.path.join(sub, "params.txt"), "tuning": os.path.join(sub, "tuning.csv"),
            "figures": got, "rows": rows}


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
    corrected once by the tuning table's slope. Returns (vctrl, waves, f, runs, slope, band).

    At most PRESET_RUNS open-loop runs a band at a corner, one after the other: the first at the
    tuning rows' vctrl for TARGET; where that ring misses TARGET by PRESET_PPM or more (the core's
    loads and its divider are not the tuning decks', and the open-loop ring ran 0.1 to 0.5 % off the
    rows), the second at the first's vctrl moved by the miss over the rows' slope at that point (the
    ring's gain is the table's to a few per cent, so one step leaves some tens of ppm; five runs in
    rounds before took 631 CPU-s at tt in the whole run of commit 5f6a4a4). At a mismatch sample
    (band_moves > 0) up to PRESET_RUNS_SAMPLE: each further run moved by the miss over the slope of
    the line through the last two runs, the loop deck's own ring's (a sample's ring runs up to some
    1 % off its rows, and one step by the rows' slope can leave hundreds of ppm), where those two lie
    SECANT_DV apart or more; closer, over the last such slope. The closer run is taken where it is
    within PRESET_SLACK of the target (the open-loop frequency reads some tens of ppm of its own over
    its 25 ns), else the bench fails. The closed loop takes the taken run's vctrl and waveforms; at a
    corner the phase step's pair takes out what the preset leaves (its slow tail is common to both).

    band_moves: at a mismatch sample the band comes from the band search on the block benches'
    tuning rows at the sample, whose decks draw their own mismatch, so the loop deck's ring may not
    reach the target inside that band's window [VL, VH] (at a sample of commit 32f3b27's whole run,
    with the band from another deck, the secant asked for 1.43 V, above VH = 1.20 V). Then, up to
    band_moves times, the next band up (vctrl above VH) or down (below VL) is taken, as the logic's
    search would end on the band whose window holds the target, and the runs start again there (its
    tuning rows' vctrl, or the window's middle where the rows do not reach the target) with the slope
    they had; the bench prints the move. At the corners (band_moves = 0) the band is the model's band
    search's, kept as it is: a vctrl outside the window fails the bench.
    """
    vl, vh = measured["figures"]["vl"], measured["figures"]["vh"]
    try:
        v, slope = tuning_point(measured["rows"], band, dlsb)
    except MeasureError:
        if not band_moves:
            raise
        v, slope = (vl + vh) / 2, None
    if slope is None:
        slope = 150e6          # Hz/V, the ring's gain at tt, only for a band that the rows do not reach
    if not slope > 0:
        raise MeasureError("the tuning rows' frequency does not rise with vctrl")
    most = PRESET_RUNS_SAMPLE if band_moves else PRESET_RUNS
    runs, best, in_band, last = 0, None, 0, None
    while True:
        f, waves = open_run(folder, runs, band, dlsb, v, vdd)
        runs += 1
        in_band += 1
        if best is None or abs(f - TARGET) < abs(best[2] - TARGET):
            best = (v, waves, f)
        if abs(f - TARGET) / TARGET * 1e6 < PRESET_PPM:
            return v, waves, f, runs, slope, band
        if last is not None and abs(v - last[0]) >= SECANT_DV and (f - last[1]) / (v - last[0]) > 0:
            step_slope = (f - last[1]) / (v - last[0])       # the loop deck's own ring's, from its last two runs
        elif last is None:
            step_slope = slope                               # the rows' slope for the first step in a band
        last = (v, f)
        v_next = v + (TARGET - f) / step_slope
        if band_moves and not vl <= v_next <= vh and 0 <= band + (1 if v_next > vh else -1) <= 31:
            band += 1 if v_next > vh else -1
            band_moves -= 1
            try:
                v, moved_slope = tuning_point(measured["rows"], band, dlsb)
                slope = moved_slope if moved_slope > 0 else slope
            except MeasureError:
                v = (vl + vh) / 2
            best, in_band, last = None, 0, None
            continue
        if not vl - 0.2 < v_next < vh + 0.2:
            raise MeasureError(f"the preset vctrl left the window: {v_next:.3f} V")
        if in_band >= most:
            break
        v = v_next
    if abs(best[2] - TARGET) / TARGET * 1e6 < PRESET_SLACK:
        return best[0], best[1], best[2], runs, slope, band
    raise MeasureError(f"the open-loop ring stayed {abs(best[2] - TARGET) / TARGET * 1e6:.0f} ppm off"
                       f" {TARGET / 1e6:g} MHz after {in_band} runs in band {band}")


def sampling_split(t0, k_step, delay):
    """The time that splits the sampling edges into those before the phase step and those after it:
    halfway between the sampling edge of the last unmoved reference edge (period k_step - 1) and that
    of the first moved one (period k_step), each `EDGE + HIGH + EDGE / 2 + delay` after its
    reference edge's rise (place_reference's lag). It follows the reference path's delay: with the
    DTC's 4.6 ns at ss_hot the last unmoved sampling edge lies after the source time of the step
    (t0 + k_step T_REF - T_REF / 4), and a split there took it for the first moved one."""
    return t0 + k_step * T_REF + EDGE + HIGH + EDGE / 2 + delay - T_REF / 2


def place_reference(waves, delay, vdd, x_first, dtc_rise=0.0):
    """The reference's first rising edge (start of its ramp, t0): on the divided clock's first edge
    after the release less dtc_rise (the DTC's delay of the rising edge, so that its output ref_d, the
    helper's PFD's reference, comes where the reference's edge came before the DTC stood in the path),
    less whole reference periods, moved by at most half a ring period so that the first sampling edge
    after fll_en (T_EN) comes x_first (s) after a locking crossing of the open-loop run (the lock offset
    and the phase error). delay: the reference's falling edge (50 % at the source) to smp falling,
    through refbuf, the DTC and the pulser. Returns (t0, k_first), k_first the reference period of that
    first sampling edge."""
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
    if not 0 <= x_first < period:
        raise MeasureError(f"the first sample's offset {x_first * 1e12:.1f} ps is not within one ring period")
    nominal = after[0] - dtc_rise
    nominal -= math.floor(nominal / T_REF) * T_REF
    # the sampling edge comes 'delay' after the source's falling edge (50 %), EDGE + HIGH + EDGE / 2
    # after the start of its rise
    lag = EDGE + HIGH + EDGE / 2 + delay
    k_first = math.ceil((T_EN - nominal - lag) / T_REF)
    wanted = nominal + k_first * T_REF + lag
    near = lock[(lock > wanted - period - x_first) & (lock < wanted + period)]
    if near.size == 0 or t[-1] < wanted + period:
        raise MeasureError("the open-loop run does not reach the first sampling edge after fll_en")
    # the locking crossing that the first sampling edge comes x_first after, with the reference edge
    # nearest the divided clock's (the crossing nearest `wanted` itself left it up to 0.64 of a
    # period away, past the half period, at N = 10 at tt)
    crossing = near[abs(near + x_first - wanted).argmin()]
    t0 = crossing + x_first - lag - k_first * T_REF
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



def model_step(folder, measured, band, dlsb):
    """The model's response to the same reference phase step at this corner, over a long record:
    model/run.py phase_step (the model's loop from preset codes in the transistor loop's band, no
    logic) on the block benches' parameter set `measured`, MODEL_AFTER after the step. Returns the
    run's {'times', 'errors', 't_step', ...} and its measure over the whole record (step_response)."""
    from model.run import ModelError, phase_step
    try:
        got = phase_step(measured["params"], measured["tuning"], os.path.join(folder, "model_step"), N_DIV,
                         PHASE_STEP, after_s=MODEL_AFTER, band=band, dlsb=dlsb)
    except ModelError as error:
        raise MeasureError(f"the model's phase step failed: {error}") from None
    whole = step_response(got["times"], got["errors"], got["t_step"], PHASE_STEP)
    return got, whole


def first_offset(waves, vdd, after):
    """The closed loop's first sampling edge after `after` and its offset (crossing minus edge, s)
    from the nearest locking crossing."""
    t, smp = waves["smp"]
    _, rop = waves["rop"]
    _, ron = waves["ron"]
    edges = crossings(t, smp, vdd / 2, "fall")
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("no sampling edge after fll_en in the closed loop")
    _, errors = transistor_errors(edges[:1], crossings(t, rop - ron, 0.0, LOCK_EDGE))
    return float(edges[0]), float(errors[0])


def spur_gate(got):
    """Whether the lock window's spur is the specification's (the loop locked there): the window
    meets the lock rows' bars (|freq_err_ppm| <= LOCK_PPM, phase_pp_ps <= LOCK_PS). Returns (ok, the
    reasons it is not)."""
    try:
        ppm, pp = float(got["freq_err_ppm"]), float(got["phase_pp_ps"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the lock window's figures lack freq_err_ppm or phase_pp_ps") from None
    if not (math.isfinite(ppm) and math.isfinite(pp)):
        raise MeasureError("a lock figure of the window is not finite")
    why = []
    if not (abs(ppm) <= LOCK_PPM and pp <= LOCK_PS):
        why.append(f"it misses the lock rows' bars ({LOCK_PPM} ppm, {LOCK_PS} ps): {ppm:.3g} ppm, {pp:.3g} ps")
    return not why, why


def spur_line(got):
    """Print the lock window's spur where the window has locked (spur_gate: the lock rows' bars), else
    a note of why it is not the specification's figure."""
    ok, why = spur_gate(got)
    if ok:
        print(f"spur_dbc = {got['spur_dbc']:.6g}")
    else:
        print(f"* spur_dbc not printed: the lock window has not locked: {'; '.join(why)} (its spur would be"
              f" {got['spur_dbc']:.4g} dBc)")


def stage(text, folder=None):
    """A line of the bench's progress: printed as a note, and appended to progress.txt in the run's
    folder (signoff gives the bench's output only at its end; `make loop` follows this file)."""
    line = f"* stage ({runner.wall_seconds():.0f} s): {text}"
    print(line, flush=True)
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if folder:
        with open(os.path.join(folder, "progress.txt"), "a") as handle:
            handle.write(line + "\n")


def cpu_now():
    return runner.cpu_seconds()[0]


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    set_n(loop_n())
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    stepped_here = not sample      # the phase step's pair at every corner; a sample has one lock run
    began = time.monotonic()
    stage(f"loop bench at {corner}{', mismatch sample ' + os.environ['SIGNOFF_SEED'] if sample else ''}, N = {N_DIV};"
          f" expected (a quiet machine, at a corner): block decks some 5 minutes, band search and model step"
          f" 1, presets 3, the closed loops' pair some 25 (their simulated ns below)", folder)
    # 0, 1: the block benches (at a sample, at the sample, and only the decks that a lock run's
    # figures need: blocks.measure lock_only) and the model's band search. Either failing fails the
    # bench: the spur is the specification's only after the band search.
    stage("block decks: started", folder)
    measured = block_parameters(folder, vdd, lock_only=sample)
    blocks_s = time.monotonic() - began
    stage(f"block decks: done in {blocks_s:.0f} s; band search in the model: started", folder)
    band, dlsb = loop_band(folder, measured)
    search_s = time.monotonic() - began - blocks_s
    stage(f"band search: band {band}, dlsb {dlsb}, {search_s:.0f} s", folder)
    figures = measured["figures"]
    # 2: the model's step first, at a corner, over its long record: the transistor record's length
    mark = time.monotonic()
    model, model_note, periods, capped = None, None, None, False
    if stepped_here:
        try:
            model = model_step(folder, measured, band, dlsb)
            periods, capped = record_periods(model[1]["settle_s"], T_REF, HOLD)
        except MeasureError as error:
            model_note = str(error)
            periods, capped = record_periods(0.0, T_REF, HOLD, floor=90), False
    model_s = time.monotonic() - mark
    if stepped_here:
        stage(f"the model's phase step: {model_s:.0f} s; the record {periods} periods after the step", folder)
    # 3: the presets (at most PRESET_RUNS open-loop runs a band) beside the reference path's run
    stage("presets (open-loop runs) and the reference path: started", folder)
    mark = time.monotonic()
    (vctrl, waves, f_open, runs, kvco, band_run), (delay, dtc_rise) = runner.run_all([
        lambda: preset(folder, vdd, measured, band, dlsb, band_moves=2 if sample else 0),
        lambda: sampling_delay(folder, vdd)])
    searched, band = band, band_run
    # 4: the lock offset from the block figures (at a sample, the sample's own block benches')
    offset = lock_offset(figures)
    offset_source = (f"the block benches' det_delay {figures['det_delay'] * 1e12:.1f} ps, det_offset"
                     f" {figures['det_offset'] * 1e3:.3f} mV over det_slope {figures['det_slope_800'] / 1e9:.3f} V/ns"
                     f" ({offset['from_offset'] * 1e12:+.2f} ps), the pumps' offsets"
                     f" ({offset['v_lock'] * 1e3:+.3f} mV held, {offset['from_pumps'] * 1e12:+.2f} ps)")
    x_first = offset["x_lock"] + PHASE_ERROR
    t0, k_first = place_reference(waves, delay, vdd, x_first, dtc_rise)
    presets_s = time.monotonic() - mark
    # 5, 6: the closed loop. Periods from k_first: at a sample SETTLE_PERIODS to settle, then the
    # lock window. At a corner, a pair of runs of one deck from the same preset (run side by side):
    # the held run, with no step, and the stepped run, whose reference's edges move by PHASE_STEP
    # from period k_step = k_first + STEP_AFTER on; both hold `periods` periods after it (k_step ..
    # k_step + periods - 1). The held run's last WINDOW periods are the lock window.
    k_step = k_first + (STEP_AFTER if stepped_here else SETTLE_PERIODS)
    t_step = t0 + k_step * T_REF - T_REF / 4
    t_split = sampling_split(t0, k_step, delay)
    stop = t0 + (k_step + (periods if stepped_here else WINDOW)) * T_REF + (PHASE_STEP if stepped_here else 0)
    times = {"rstb": RSTB, "fll": T_EN, "ss": ON, "gate": T_GATE}
    # every block from a supply source of its own (benches/power.py): the power by block over the lock
    # window, and the core's supply current as their sum (the deck's own vdd source feeds no block)
    metered, meters = power.metered_core(power.core_text())
    names = [w for w in WAVES if w != SUPPLY]
    probes = [CLOSED_PROBES[w] for w in names] + list(meters.values())
    title = f"closed loop at N = {N_DIV}, started in the sequencer's order"
    if stepped_here:
        length = (f"{stop * 1e9:.1f} ns: the sequence and {k_step} reference periods to the step, then the record of"
                  f" {periods} periods ({'the cap' if capped else 'the model step settling and its margin, then HOLD periods'};"
                  f" measure.step.record_periods), the lock window its last {WINDOW}")
    else:
        length = (f"{stop * 1e9:.1f} ns: the sequence and {k_step} reference periods to settle (SETTLE_PERIODS from the"
                  f" first sampling edge after fll_en), then the lock window of {WINDOW} periods")
    text = core_deck(title + (", held (no step)" if stepped_here else ""), band, vctrl, reference_source(t0, stop), stop,
                     times, "DATAFILE", probes, dlsb, metered, length=length)
    jobs = [lambda: with_supply(simulate("closed", text, folder, names + list(meters.values())), meters)]
    if stepped_here:
        # the same deck but for the reference's edges from the step on (and the wrdata list)
        stepped_text = core_deck(title + ", with a reference phase step", band, vctrl,
                                 reference_source(t0, stop, t_step, PHASE_STEP), stop, times, "DATAFILE",
                                 STEP_PROBES, dlsb, metered, length=length)
        jobs.append(lambda: simulate("stepped", stepped_text, folder, STEP_NAMES))
    stage(f"presets: {runs} open-loop runs, {presets_s:.0f} s; the closed loop"
          + (f"s (held and stepped, side by side): {2 * stop * 1e9:.0f} ns" if stepped_here else f": {stop * 1e9:.0f} ns")
          + " of the whole core simulated: started", folder)
    mark, cpu0 = time.monotonic(), cpu_now()
    closed, *stepped = runner.run_all(jobs)
    closed_s, closed_cpu = time.monotonic() - mark, cpu_now() - cpu0
    stage(f"closed loops: done in {closed_s:.0f} s, {closed_cpu:.0f} s of ngspice CPU", folder)
    given, pair, first = check_sequence(closed, vdd, RSTB, T_EN)
    t_first, e_first = first_offset(closed, vdd, T_EN)
    got = loop_figures(closed, vdd, N_DIV, F_REF, periods=WINDOW)
    by_block = power.block_power(closed, meters, vdd, *got["window"])

    print(f"* loop bench at corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, vdd {vdd} V, seed"
          f" {os.environ.get('SIGNOFF_SEED') or 'none'} ({vco.netlist_kind()})")
    n1, n0 = nsel_bits(N_DIV)
    print(f"* N = {N_DIV} ({'$' + N_ENV if N_ENV in os.environ else 'the default'}): ndiv1..0 and pw1..0 = {n1}{n0},"
          f" target {TARGET / 1e6:g} MHz")
    if sample:
        print("* a mismatch sample: the block benches and the band search are this bench's own runs at the sample;"
              " no phase step (the agreement rows are judged at the corners)")
    print(f"* preset: band {band}, dlsb {dlsb} (the model's band search on the block benches' parameters"
          + (f"; moved from its band {searched}, whose window did not hold the target on the loop deck's own ring"
             if band != searched else "")
          + f"), vctrl {vctrl:.4f} V (open loop {f_open / 1e6:.4f} MHz with ss_en high,"
          f" {(f_open - TARGET) / TARGET * 1e6:+.1f} ppm, {runs} open-loop runs); sampling delay {delay * 1e12:.0f} ps"
          f" (refbuf, the DTC at code {CODE_INT} and the pulser); the DTC's rising delay {dtc_rise * 1e12:.0f} ps"
          f" (the reference placed that much earlier, so that ref_d meets the divided clock)")
    print(f"* lock offset (crossing minus sampling edge) predicted {-offset['x_lock'] * 1e12:.1f} ps from {offset_source};"
          f" placed {-x_first * 1e12:.1f} ps (a phase error of {PHASE_ERROR * 1e12:.0f} ps, the sampling edge later);"
          f" the closed loop's first sample after fll_en {e_first * 1e12:.1f} ps at {t_first * 1e9:.2f} ns;"
          f" locked (mean over the lock window) {got['phase_offset_ps']:.1f} ps,"
          f" {got['phase_offset_ps'] + x_first * 1e12:+.1f} ps from the placed offset,"
          f" {got['phase_offset_ps'] + offset['x_lock'] * 1e12:+.1f} ps from the predicted one")
    print(f"* sequence (source times): bias_en, ring_en, ss_en high from 0; reference's first edge {t0 * 1e9:.3f} ns;"
          f" div_rstb {RSTB * 1e9:.3f} ns; fll_en {T_EN * 1e9:.3f} ns (after {given} divided edges;"
          f" the next divided edge {pair * 1e9:+.3f} ns from the next reference edge, ref, the DTC's input);"
          f" gate_en {T_GATE * 1e9:.3f} ns; dtc_en high and the DTC's code {CODE_INT} from 0, swal low;"
          f" vt_lo, vt_hi low")
    if first is None:
        print("* the helper gave no pulse after fll_en")
    else:
        print(f"* the helper's first pulse after fll_en: {first[0]} at {first[2] * 1e9:.3f} ns, {first[1] * 1e12:.0f} ps wide")
    print(f"* ring gain there {kvco / 1e6:.1f} MHz/V (tuning rows); lock window {got['window'][0] * 1e9:.1f}"
          f" to {got['window'][1] * 1e9:.1f} ns (the run's last {WINDOW} periods)")
    print(f"* power by block over the lock window (each block from a supply source of its own): their sum"
          f" {sum(by_block.values()) * 1e3:.4f} mW, power_mw (the core's supply current, the sources' sum)"
          f" {got['power_mw']:.4f} mW")
    for name in ("freq_err_ppm", "phase_pp_ps", "power_mw"):
        print(f"{name} = {got[name]:.6g}")
    for block, watts in by_block.items():
        print(f"power_{block}_mw = {watts * 1e3:.6g}")

    def elapsed():
        simulated = stop * 1e9 * (2 if stepped_here else 1)
        print(f"* elapsed: block benches {blocks_s:.0f} s, band search {search_s:.0f} s, model step {model_s:.0f} s,"
              f" presets {presets_s:.0f} s, closed loop {closed_s:.0f} s ({STEP * 1e12:.0f} ps step)")
        print(f"* closed loop: {simulated:.0f} ns simulated" + (f" (two runs of {stop * 1e9:.0f} ns,"
              " side by side)" if stepped_here else "") + f", {closed_s:.0f} s wall, {closed_cpu:.0f} s ngspice CPU"
              f" ({closed_cpu / simulated:.2f} CPU-s per ns)")

    if not stepped_here:
        spur_line(got)
        elapsed()
        return
    # 7: the step, stepped run minus held run. A failure to measure it (the pair apart before the
    # step, or unsettled at the end of the record) leaves the agreement figures unprinted, so their
    # rows fail as unmeasured, and says why.
    spur_line(got)
    print(f"* per-period phase error of the held run from 5 periods before the step (ps): {step_record(closed, vdd, t_split)}")
    print(f"* per-period phase error of the stepped run from 5 periods before the step (ps):"
          f" {step_record(stepped[0], vdd, t_split)}")
    try:
        step = paired_step(closed, stepped[0], vdd, t_split, PHASE_STEP, LOCK_EDGE, periods=periods)
    except MeasureError as error:
        print(f"* phase step {PHASE_STEP * 1e12:.0f} ps at {t_step * 1e9:.3f} ns: not measured: {error}")
        elapsed()
        return
    print(f"* phase step {PHASE_STEP * 1e12:.0f} ps at {t_step * 1e9:.3f} ns (reference period {k_step}; the sampling"
          f" edges split at {t_split * 1e9:.3f} ns), measured as"
          f" the stepped run less the held run; the held run's own phase error moved {step['held_moved'] * 1e12:.2f} ps"
          f" over the record (the preset's settling, common to both and taken out); record {periods} periods after"
          f" the step ({'the cap' if capped else 'from the model'}), both runs to {stop * 1e9:.1f} ns")
    print(f"* step_settle_ns = {step['settle_s'] * 1e9:.6g}")
    print(f"* step_overshoot_pct = {step['overshoot_pct']:.6g}")
    print("* response (ns after the first moved sampling edge: share of the step): "
          + " ".join(f"{(t - step['times'][0]) * 1e9:.0f}:{r:.3f}" for t, r in zip(step["times"], step["response"])))
    elapsed()
    if model is None:
        print(f"* the model's phase step: not measured: {model_note}; the record took the cap, {periods} periods")
        return
    run, whole = model
    try:
        cut = step_response(run["times"], run["errors"], run["t_step"], PHASE_STEP, periods=periods)
    except MeasureError as error:
        print(f"* the model's phase step over the transistor record's {periods} periods: not measured: {error}")
        return
    print(f"* model (the same step in band {run['band']}, dlsb {run['dlsb']}, vctrl {run['vctrl']:.4f} V, on the block"
          f" benches' parameters at this corner): over {whole['periods']} periods settle {whole['settle_s'] * 1e9:.4g} ns,"
          f" overshoot {whole['overshoot_pct']:.4g} %; over the transistor record's {periods} periods settle"
          f" {cut['settle_s'] * 1e9:.4g} ns, overshoot {cut['overshoot_pct']:.4g} %")
    print("* model response over the record: " + " ".join(f"{r:.3f}" for r in cut["response"]))
    for name, key in (("settle_err_pct", "settle_s"), ("overshoot_err_pct", "overshoot_pct")):
        try:
            print(f"{name} = {agreement(cut[key], step[key]):.6g}")
        except MeasureError as error:      # a zero transistor figure: the row stays unmeasured, and says why
            print(f"* {name} not printed: {error}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop bench: {error}")
