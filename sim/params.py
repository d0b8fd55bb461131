"""The one reader of the block benches' parameter file, params.txt (benches/blocks.py writes it).

A line each, `name value` in SI units; '#' starts a comment. Values are numbers, except the corner's
name (STRINGS). read_params fails on a file that can't be read, a line that does not parse, a name
given twice, a value that is not a finite number, and a missing key among the keys asked for.
"""
import math

# The keys of the parameter file, in the order written. Every one is required.
KEYS = ("corner", "vdd", "temp", "f_ref", "vl", "vh",
        "det_slope_500", "det_slope_800", "det_amp_500", "det_amp_800", "det_delay", "det_offset",
        "gm1", "gm2", "i_sat", "tau", "t_pul", "rh", "ch", "r1", "c1", "c2", "dz", "i_fll",
        "t_vtsw", "t_vref", "t_bias", "t_ring", "div_latency", "leak_stby", "kvco_800",
        "tau_pw0", "tau_pw1", "tau_pw2", "tau_pw3",
        "dz_up", "dz_dn", "i_fll_up", "i_fll_dn",
        "lag_delay", "lag_tau", "c_vctrl", "r_vtsw_lo", "r_vtsw_hi",
        "fll_gap_up", "fll_gap_dn", "t_stop")
# dz and i_fll are the means of the helper's up and down dead zones and pump currents (dz_up, dz_dn,
# i_fll_up, i_fll_dn), kept in the file as its figures of the helper; the model takes the four apart.
# lag_delay and lag_tau: the ring's frequency follows vctrl through exp(-s lag_delay) / (1 + s lag_tau)
# (the band array's V-to-I mirror and the vsn and vsp lines); c_vctrl: the capacitance on vctrl outside
# the loop filter (every block's vctrl pin and the wire), in parallel with the filter's c2.
# r_vtsw_lo and r_vtsw_hi: the source resistance that vtsw holds vctrl through at VL and at VH (its
# gate, its search divider and vref behind them), from operating points. fll_gap_up and fll_gap_dn:
# the narrowest helper pulse, in the dead zone fit's measure |dt| - dz, that pfd_dz's outputs give.
# t_stop: from the logic's ring_en falling to the ring's enable falling, through stopdly with the
# ring's load (the ring stop deck): the ring runs at least that long after ring_en falls.
STRINGS = ("corner",)


class ParamsError(Exception):
    """A parameter file that can't be read or used."""


def read_params(path, keys=KEYS):
    """params.txt as {name: float, or str for the corner}; see the head for what fails."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParamsError(f"can't read {path}: {error}") from None
    out = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ParamsError(f"{path} line {number}: expected `name value`, got {line!r}")
        name, word = words
        if name in out:
            raise ParamsError(f"{path} line {number}: {name} given twice")
        if name in STRINGS:
            out[name] = word
            continue
        try:
            value = float(word)
        except ValueError:
            raise ParamsError(f"{path} line {number}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamsError(f"{path} line {number}: {name} = {word!r} is not finite")
        out[name] = value
    missing = [k for k in keys if k not in out]
    if missing:
        raise ParamsError(f"{path}: missing {', '.join(missing)}")
    return out
