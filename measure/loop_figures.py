"""The locked loop's figures from one transient: frequency error, phase spread, power, spur.

Definitions (the specification's locked rows):
- freq_err_ppm: mean ring frequency over the last `periods` reference periods (of the run, or
  before the time `before`: the loop bench takes the periods just before its phase step), from the
  ring's differential zero crossings, against N x f_ref.
- phase_pp_ps: over the same periods, peak-to-peak spread of the time from each sampling edge
  (the sampling clock's falling edge: track ends) to the ring's differential zero crossing.
- power_mw: mean supply power over the same periods.
- spur_dbc: largest sideband at k x f_ref (k = 1..3) around the carrier of clk_out, same window.
"""
import numpy as np

from .signals import (MeasureError, crossings, mean_frequency, freq_error_ppm, phase_spread,
                      average_power, spur_dbc)

# The waveforms that a closed-loop run writes, in its wrdata order: the loop bench, the behavioural
# loop deck and the swap decks all write these, and the figures and plots read them.
WAVES = ["smp", "rop", "ron", "vctrl", "clk_out", "i(vdd)", "ref", "fb", "fll_up", "fll_dn"]


def loop_figures(waves, vdd, n_div, f_ref, periods=20, supply="i(vdd)", before=None):
    """waves: {name: (t, y)} with 'smp', 'rop', 'ron', 'clk_out' and the supply current (into the
    source, as ngspice gives it: negative while the circuit draws). before: a time; the window is
    then the last `periods` periods whose sampling edges come before it (None: the run's last)."""
    for name in ("smp", "rop", "ron", "clk_out", supply):
        if name not in waves:
            raise MeasureError(f"the run wrote no waveform {name}")
    t, smp = waves["smp"]
    _, rop = waves["rop"]
    _, ron = waves["ron"]
    diff = rop - ron
    edges = crossings(t, smp, vdd / 2, "fall")
    if before is not None:
        edges = edges[edges < before]
    if edges.size < periods + 2:
        raise MeasureError(f"only {edges.size} sampling edges; {periods + 2} are needed")
    last = edges[-(periods + 1):]          # periods + 1 edges bound `periods` periods
    start, stop = last[0], last[-1]
    rising, falling = crossings(t, diff, 0.0, "rise"), crossings(t, diff, 0.0, "fall")
    f = mean_frequency(rising, start, stop)
    spread, offsets = phase_spread(last, rising, falling)
    ts, i = waves[supply]
    power = average_power(ts, -i, vdd, start, stop)
    tc, clk = waves["clk_out"]
    spur, where = spur_dbc(tc, clk, n_div * f_ref, f_ref, start, stop)
    return {
        "freq_err_ppm": freq_error_ppm(f, n_div * f_ref),
        "phase_pp_ps": spread * 1e12,
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "ring_mhz": f / 1e6,
        "phase_offset_ps": float(np.mean(offsets)) * 1e12,
        "spur_offset_mhz": where / 1e6,
        "window": (start, stop),
    }
