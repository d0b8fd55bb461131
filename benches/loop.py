#!/usr/bin/env python3
"""loop bench: the whole transistor loop at N = 16, locked from preset codes and voltages.

Every analog block is its transistor cell (cells/core.spice over the leaves); no logic acts during
the run: the controls that the logic drives (band, dlsb, ndiv, vt_lo, vt_hi and the enables) are
held at fixed levels through kit-transistor drivers on a supply of their own, which the power figure
leaves out. The reference comes from a 1.8 V pulse with 100 ps edges through 50 ohm; clk_out drives
0.2 pF. Both pumps (pump 2 through the high-pass) and the helper loop, with its dead zone, are on.

The loop's numbers, at the typical corner, and where they come from. Reference thesis: A Low Power
Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang, Lund University), section 3.1.2
(equation 22: the pump gain with the pulser) and section 3.4 (equations 38 to 40: the high-pass's
added zero and pole). Block figures from the block benches at tt, 27 C (schematic):
  sampled slope  Av = 0.52 V/rad of ring phase (isobuf into the sampler; the sampler's fitted
                 detector characteristic); the equations' 2 A is this slope
  Gm1 = Gm2      pump transconductance while pul is high, the same cell twice, ib = 20 uA
  tau = 1.0 ns   pump window, Tref = 20 ns
  Kvco           measured here by the vco sweep at this corner (printed as kvco_mhz_per_v)
  RH = 400 kohm, CH = 100 fF: f_PF = 4.0 MHz, f_ZF = f_PF Gm1 / (Gm1 + Gm2) = 2.0 MHz
  R1 = 18 kohm, C1 = 5.08 pF, C2 = 0.33 pF (lpf)
  Kpd(s) = Av (Gm1 + Gm2 s RH CH / (1 + s RH CH)) tau / Tref, L(s) = Kpd(s) Z(s) Kvco / s.

How the run is set up, all from simulations at this corner:
1. The vco sweep (benches/vco.py) gives the band whose window [VL, VH] holds 800 MHz with the most
   margin, and a first vctrl by interpolation between its two ends.
2. Short open-loop runs of the whole core (reference held low, helper pump off, divider released)
   refine vctrl by the secant method until the ring runs within PRESET_PPM of 800 MHz, and give the
   times of the ring's zero crossings and of the divided clock's edges at that vctrl.
3. A short run of the reference path (refbuf and pulser as in the core) gives the delay from the
   reference's falling edge to the sampling edge (smp falling).
4. The reference is then placed so that its first rising edge falls near the divided clock's first
   edge after its release (inside the helper's dead zone) and its first sampling edge lands
   PHASE_ERROR of a ring period away from a locking zero crossing: a phase error inside the
   detector's range.
5. The closed-loop run lasts RUN_PERIODS reference periods; the figures come from the last 20.

Prints: freq_err_ppm, phase_pp_ps, power_mw, spur_dbc (the specification's figures), and the preset
band, vctrl and phase error, the ring's gain, and the mean phase offset, as notes.
"""
import math
import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from measure import MeasureError, crossings, mean_frequency  # noqa: E402
from measure.loop_figures import WAVES, loop_figures  # noqa: E402
import vco  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 16
TARGET = N_DIV * F_REF
PRESET_PPM = 300          # the preset vctrl puts the open-loop ring this close to 800 MHz
PHASE_ERROR = 0.12        # of a ring period, from the locking crossing (43 degrees)
RUN_PERIODS = 35          # closed-loop reference periods in the main run
RSTB = 20e-9              # div_rstb rises (open-loop runs and the main run alike)
OPEN_STOP = 70e-9         # length of an open-loop run
STEP = 20e-12             # largest time step: 62 points a ring cycle at 800 MHz
# The crossing direction of rop - ron on which the loop locks. isobuf and the sampler pass the ring's
# outp to vsp without inversion; a pump's output current is -Gm (vsp - vsn) while pul is high. A ring
# that is late at a rising crossing is sampled with vsp < vsn, so the pumps raise vctrl and speed it
# up: the rising crossings are the stable ones. The detector's path (isobuf and the sampler's
# tracking) sees each crossing about 0.2 to 0.25 of a ring period late (block benches: 176 ps and
# 34 degrees at 800 MHz), so the error it starts from is PHASE_ERROR less that: about -0.1 of a
# period, inside its range of a quarter period either side.
LOCK_EDGE = "rise"


def need(name):
    return vco.need(name)


def header_lines():
    root = os.getcwd()
    return [
        f'.include "{need("SIGNOFF_HEADER")}"',
        f'.include "{need("SIGNOFF_NETLIST")}"',
        f'.include "{root}/cells/ring.spice"',
        f'.include "{root}/cells/core.spice"',
        f'.include "{root}/benches/lib/drivers.spice"',
    ]


def core_deck(title, band, vctrl, ref, stop, fll, data, probes):
    """The whole core with its controls held, vctrl preset (an initial condition of the operating
    point) and div_rstb rising at RSTB. ref: the reference source text."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    held = dict(bits, dl=0, n1=1, n0=1, vtlo=0, vthi=0, fll=int(fll), ss=1, bias=1, gate=1)
    lines = [f"* loop bench: {title}"] + header_lines() + [
        "Vdd vdd 0 {vdd}",
        "* the drivers have a supply of their own, which the power figure leaves out",
        "Vdrv vdrv 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
    ]
    for name, level in held.items():
        lines.append(f"Xd_{name} {'hi' if level else 'lo'} {name} vdrv 0 drv")
    lines += [
        "Xd_ring hi ring vdrv 0 drv",
        f"Vs_rst s_rst 0 PWL(0 0 {RSTB:.4g} 0 {RSTB + 50e-12:.4g} {{vdd}})",
        "Xd_rst s_rst rstb vdrv 0 drv",
        f"Vref refsrc 0 {ref}",
        "Rref refsrc ref_in 50",
        "Xcore ref_in b4 b3 b2 b1 b0 dl n1 n0 vtlo vthi fll ss ring bias rstb gate",
        "+ ref fb fll_up fll_dn clk_out vdd 0 core",
        "Cload clk_out 0 0.2p",
        f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlpf.n1)={vctrl:.6f}",
        "* the operating point holds the first ring stage apart; the ring starts when the transient releases it",
        ".ic v(xcore.xring.r1p)={vdd} v(xcore.xring.r1n)=0",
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


def open_run(folder, k, band, vctrl, vdd):
    """Open loop: the reference held low, the helper pump off. Ring frequency over its last 40 ns,
    and the waveforms."""
    text = core_deck(f"open-loop run {k}", band, vctrl, "0", OPEN_STOP, False, "DATAFILE", OPEN_PROBES)
    waves = vco.simulate(f"open{k}", text, folder, OPEN_NAMES)
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    f = mean_frequency(crossings(t, rop - ron, 0.0, "rise"), OPEN_STOP - 40e-9, OPEN_STOP)
    return f, waves


def sampling_delay(folder, vdd):
    """Delay from the reference's falling edge (50 % at the source) to smp falling, through refbuf
    and the pulser as the core wires them (the sampler and the wire loads on smp and smpb)."""
    root = os.getcwd()
    fall = 10e-9 + 100e-12 + 9.9e-9 + 50e-12
    text = "\n".join([
        "* loop bench: the reference path's delay"] + header_lines()[:2] + [
        f'.include "{root}/benches/lib/drivers.spice"',
        "Vdd vdd 0 {vdd}",
        "Vref refsrc 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)",
        "Rref refsrc ref_in 50",
        "Vhi hi 0 {vdd}",
        "Xd_ss hi ss vdd 0 drv",
        "Xrefbuf ref_in ref vdd 0 refbuf",
        "Xpul ref ss smp smpb pul pulb vdd 0 pulser",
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


def preset(folder, vdd):
    """Band, vctrl and the open-loop waveforms at that vctrl, from the vco sweep and open-loop runs."""
    table, levels = vco.sweep(folder, vdd, dummy=False)
    vco.write_table(os.path.join(folder, "vco_table.csv"), table, levels)
    got = vco.figures(table, levels, TARGET, dummy=False)
    band = got["band_800"]
    lo, hi = table[(band, 0, "vl")], table[(band, 0, "vh")]
    v = [levels["vl"] + (TARGET - lo) / (hi - lo) * (levels["vh"] - levels["vl"])]
    f = []
    for k in range(5):
        fk, waves = open_run(folder, k, band, v[-1], vdd)
        f.append(fk)
        if abs(fk - TARGET) / TARGET * 1e6 < PRESET_PPM:
            return band, v[-1], waves, got, fk
        if k == 0:
            slope = got["kvco_mhz_per_v"] * 1e6
        else:
            slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
        if not slope > 0:
            raise MeasureError("the ring's frequency does not rise with vctrl in the open-loop runs")
        v.append(v[-1] + (TARGET - fk) / slope)
        if not levels["vl"] - 0.2 < v[-1] < levels["vh"] + 0.2:
            raise MeasureError(f"the preset vctrl left the window: {v[-1]:.3f} V")
    raise MeasureError(f"the open-loop ring stayed {abs(f[-1] - TARGET) / TARGET * 1e6:.0f} ppm off 800 MHz")


def place_reference(waves, delay, vdd):
    """Time of the first reference rising edge (10 % point at the source), from the open-loop run:
    near the divided clock's first edge, with the first sampling edge PHASE_ERROR of a period after a locking
    crossing."""
    t, rop = waves["rop"]
    _, ron = waves["ron"]
    _, fb = waves["fb"]
    # The first divided-clock edge after the divider's release: a later one would leave that first
    # edge without a reference edge near it, and the helper's pump would answer it with a pulse of
    # a whole reference period (see docs/failures/loop-bench-first-divided-edge.md).
    edges = crossings(t, fb, vdd / 2, "rise")
    edges = edges[edges > RSTB]
    if edges.size == 0:
        raise MeasureError("the divided clock has no edge after its release in the open-loop run")
    lock = crossings(t, rop - ron, 0.0, LOCK_EDGE)
    period = 1 / TARGET
    fb0 = edges[0]
    # the sampling edge comes 'delay' after the source's falling edge, which is 10.05 ns after its
    # rising edge's 10 % point plus 50 ps: t_sample = t_rise + 10.05 ns + delay
    wanted = fb0 + 10.05e-9 + delay
    near = lock[(lock > wanted - period) & (lock < wanted + period)]
    if near.size == 0 or t[-1] < wanted + period:
        raise MeasureError("the open-loop run does not reach the first sampling edge")
    crossing = near[abs(near - wanted).argmin()]
    t_sample = crossing + PHASE_ERROR * period
    return t_sample - 10.05e-9 - delay


def main():
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    band, vctrl, waves, sweep, f_open = preset(folder, vdd)
    delay = sampling_delay(folder, vdd)
    t_ref = place_reference(waves, delay, vdd)
    stop = t_ref + RUN_PERIODS * T_REF
    ref = f"PULSE(0 {{vdd}} {t_ref:.6g} 100p 100p 9.9n 20n)"
    probes = ["v(xcore.smp)", "v(xcore.rop)", "v(xcore.ron)", "v(xcore.vctrl)", "v(clk_out)", "i(vdd)",
              "v(ref)", "v(fb)", "v(fll_up)", "v(fll_dn)"]
    text = core_deck("closed loop at N = 16", band, vctrl, ref, stop, True, "DATAFILE", probes)
    closed = vco.simulate("closed", text, folder, WAVES)
    got = loop_figures(closed, vdd, N_DIV, F_REF)
    print(f"* loop bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
          f" vdd {vdd} V, seed {os.environ.get('SIGNOFF_SEED') or 'none'} (schematic)")
    print(f"* preset: band {band}, vctrl {vctrl:.4f} V (open loop {f_open / 1e6:.4f} MHz),"
          f" first sample {PHASE_ERROR * 360:.0f} degrees from the lock point; sampling delay {delay * 1e12:.0f} ps")
    print(f"* ring gain at that band {sweep['kvco_mhz_per_v']:.1f} MHz/V; window {got['window'][0] * 1e9:.1f}"
          f" to {got['window'][1] * 1e9:.1f} ns; mean offset sampling edge to crossing {got['phase_offset_ps']:.1f} ps")
    for name in ("freq_err_ppm", "phase_pp_ps", "power_mw", "spur_dbc"):
        print(f"{name} = {got[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop bench: {error}")
