#!/usr/bin/env python3
"""The real-number model's scenarios around the real logic, at one parameter set.

The model (model/*.sv, Icarus Verilog 13) takes every block figure from the block benches' params.txt
and tuning.csv; the logic is rtl/*.sv (pll_ctrl). Each scenario runs from a fixed seed:
  coldstart  at N = 10, 12, 14, 16: power-good to lock (nsel written through the register port in the
             first reference periods after pgood), then the standbys of STANDBYS_NS in turn, each with its
             exit to lock: three within the logic's KEPT_MAX (the relock on the sub-sampling loop alone) and
             one beyond it (the relock through the helper); the relock row takes the worst of the four
  lor        at N = 16: once locked, the reference stops for LOR_NS and comes back
  oor        at N = 16, the reference scaled so that N f_ref lies 20 %, 1 % and 0.5 % below the lowest
             and as far above the highest frequency of the tuning table (the logic unchanged): far
             outside, where the search itself decides, and just outside, where the ring stands at its
             band's end short of the target (the model's ring holds the table's end frequencies outside
             VL..VH) and only the pull-in's bound and the lock flag's own frequency check decide
and prints the specification's figures (worst over N where the row says so):
  coldstart_us relock_us lor_periods lor_band_changes standby_search_steps oor_afc_error oor_false_locks
With --dtc FILE (the DTC's measured table, dtc.csv: the model with the DTC in its reference path) the
spread-spectrum scenarios run too, each from a fixed seed:
  ssc        at N = 10 and 16: a cold start to lock, then CTRL[7] (ssc_en) written, SSC_NS of the mode
             (the logic's gain word read SSC_G_NS after the write), then ssc_en cleared and SSC_OFF_NS more
  ssc_lor    at N = 16: the reference stops for LOR_NS once the profile has run SSC_LOR_NS, and returns
and print
  ssc_spread_err_pct ssc_fmax_ppm ssc_fmod_khz ssc_track_ps ssc_lock_events ssc_lor_periods ssc_cal_pct
  emi_120k_db emi_1m_db
(docs/logic.md, "Spread-spectrum mode", gives each one's definition; the functions below too), with the
quasi-peak reading and each scenario's CPU time as notes. The SSC keys of the parameter file (dtc_lsb,
dtc_d0, dtc_codes, cmp_offset, cmp_t) come from --params, or, where it lacks them, from the params.txt
beside the DTC's table (as in tests/cases/model_dtc_tt/, the first cut at tt); the merged file goes to
the run folder.
with notes (lines starting with '*'). A figure whose event never came within the scenario's time-out
is printed as that time-out, a lower bound that fails its row, and a note says so. The script exits
non-zero when a scenario can't run (no logic, a build or simulation error, a garbled events file) and
when an assertion of the model or of its checks failed in a scenario (after printing the figures), but
one: a lock flag high off N f_ref (the checks' lock_freq, over a period, and lock_win, over the lock window;
counted in the events file's false_locks line)
is a figure, not an error: the run never locked validly, so its cold start and relock (or lor_periods)
print as the time-out, which fails their rows.

Also, for the loop bench:
  phase_step(...)   the model's loop from preset codes and voltages (no logic; in a band given, or the
                    band with the most margin), a reference phase step, and the phase error
                    (sampling edge to the ring's locking crossing) against time, 200 periods past it
  band_search(...)  the band code and dlsb that the logic's search picks in the model at N

Usage:
  python3 model/run.py --params P --tuning T [--dtc D] [--folder DIR] [--rtl DIR]
  python3 model/run.py step --params P --tuning T [--n 16] [--step-ps 30] [--folder DIR]
  python3 model/run.py band --params P --tuning T [--n 16] [--folder DIR] [--rtl DIR]
"""
import argparse
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sim import params as params_file  # noqa: E402  (the one reader of params.txt)
MODEL = os.path.join(ROOT, "model")

KEYS = list(params_file.KEYS)   # every key of the parameter file (sim/params.py)
TUNING_HEADER = "code,dlsb,vctrl_v,f_hz"
N_ALL = (10, 12, 14, 16)
SEEDS = {10: 11, 12: 12, 14: 13, 16: 14}   # fixed seed of each N's cold start
SEED_LOR, SEED_OOR_LOW, SEED_OOR_HIGH, SEED_STEP = 21, 31, 32, 41
T_MAX_NS = 20000.0      # a scenario waits this long for lock (or afc_err) before it records a time-out
STANDBYS_NS = (5000.0, 10000.0, 35000.0, 70000.0)   # the coldstart scenario's standbys, in turn: the
                        # first STANDBYS_WITHIN under the logic's KEPT_MAX (60 us), the rest over it (each
                        # 10 us of standby costs some 7 s of Icarus CPU a run: the model of 2026-12-25 at tt)
STANDBYS_WITHIN = 3
STBY_NS = STANDBYS_NS[0]
LOR_NS = 1000.0         # the reference's absence in the lor scenario
OOR_MARGINS = (0.2, 0.01, 0.005)   # the targets outside the range: this far below the lowest, above the highest
PARALLEL = 3            # simulations at once: the two SSC runs (some 430 CPU-s each at tt of the run of
                        # commit 94ae4e9) start first, the other scenarios share the third (some 280 CPU-s in
                        # all there; some 490 with the coldstart scenario's four standbys, by hand at tt on
                        # the committed set, 2026-12-25)
# the spread-spectrum scenarios
SSC_KEYS = ("dtc_lsb", "dtc_d0", "dtc_codes", "cmp_offset", "cmp_t")
SSC_SEEDS = {10: 11, 16: 14}
SEED_SSC_LOR = 21
SSC_NS = 210000.0       # the mode's run: over six modulation periods (32 us each), the gain read at SSC_G_NS
SSC_G_NS = 200000.0     # the calibration row's time after the mode's request
SSC_OFF_NS = 20000.0    # after ssc_en is cleared: the return to zero spread takes at most 800 periods
SSC_LOR_NS = 15000.0    # the profile's run before the reference stops in the ssc_lor scenario
CODE_INT = 16           # the logic's integer-mode code (pll_ctrl's CODE_INT)
D_STEP = 105            # the logic's delta step a period, in units of 2^-24 (ssc's D_STEP)
SPREAD = 0.005          # the profile's bottom, 0.50 % down
PROFILE_DEPTH = 0.9 * SPREAD   # the least depth of the logic's profile over which the tracking is measured
M_PERIOD = 1600         # reference periods a modulation period
EMI_PERIODS = 4         # modulation periods in the EMI record
EMI_RATE = 4            # its points a reference period (model_tb +emi_record)


class ModelError(Exception):
    """A scenario or an input that can't be used: the script exits non-zero."""


# ---- inputs ---------------------------------------------------------------------------------------

def read_params(path):
    """params.txt -> {key: float} ('corner': str), by sim/params.py, the one reader. Fails on a
    missing, repeated or garbled key."""
    try:
        return params_file.read_params(path, KEYS)
    except params_file.ParamsError as error:
        raise ModelError(str(error)) from None


def read_tuning(path, params):
    """tuning.csv -> {(code, dlsb): [(vctrl, f), ...] sorted}. Every code 0..31 with dlsb 0 at VL, at VH
    and between, dlsb 1 at VL and VH (within 5 % of the window of params' vl and vh)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read tuning table {path}: {error}")
    if not lines or lines[0].strip() != TUNING_HEADER:
        raise ModelError(f"{path}: header is not {TUNING_HEADER}")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        cells = line.split(",")
        try:
            code, dlsb, v, f = int(cells[0]), int(cells[1]), float(cells[2]), float(cells[3])
        except (ValueError, IndexError):
            raise ModelError(f"{path} line {number}: not code,dlsb,vctrl_v,f_hz: {line!r}")
        if len(cells) != 4 or not 0 <= code <= 31 or dlsb not in (0, 1) or not f > 0 or not math.isfinite(v):
            raise ModelError(f"{path} line {number}: out of range: {line!r}")
        table.setdefault((code, dlsb), []).append((v, f))
    tolerance = 0.05 * (params["vh"] - params["vl"])
    for code in range(32):
        for dlsb in (0, 1):
            points = sorted(table.get((code, dlsb), []))
            table[(code, dlsb)] = points
            volts = [v for v, _ in points]
            if len(set(volts)) != len(volts):
                raise ModelError(f"{path}: code {code} dlsb {dlsb} has a vctrl twice")
            need = 3 if dlsb == 0 else 2
            if len(points) < need:
                raise ModelError(f"{path}: code {code} dlsb {dlsb} has {len(points)} points (needs {need})")
            if abs(volts[0] - params["vl"]) > tolerance or abs(volts[-1] - params["vh"]) > tolerance:
                raise ModelError(f"{path}: code {code} dlsb {dlsb} does not span VL to VH")
    return table


def row_f(points, v):
    """Piecewise-linear f(v) through points, held at the end points' f outside them (as the ring model
    does: no figure of the ring beyond its measured window)."""
    if v <= points[0][0]:
        return points[0][1]
    if v >= points[-1][0]:
        return points[-1][1]
    k = 0
    while k < len(points) - 2 and v > points[k + 1][0]:
        k += 1
    (v0, f0), (v1, f1) = points[k], points[k + 1]
    return f0 + (v - v0) / (v1 - v0) * (f1 - f0)


def preset(table, params, target):
    """(band, vctrl) for a preset loop at target: the band whose [VL, VH] window holds the target with
    the most margin (as the vco bench picks it), and the vctrl where its curve meets the target."""
    best = None
    for code in range(32):
        points = table[(code, 0)]
        lo, hi = row_f(points, params["vl"]), row_f(points, params["vh"])
        margin = min(target - lo, hi - target)
        if best is None or margin > best[0]:
            best = (margin, code)
    margin, band = best
    if margin <= 0:
        raise ModelError(f"no band's window holds {target / 1e6:.1f} MHz")
    lo, hi = params["vl"], params["vh"]
    points = table[(band, 0)]
    for _ in range(60):
        mid = (lo + hi) / 2
        if row_f(points, mid) < target:
            lo = mid
        else:
            hi = mid
    return band, (lo + hi) / 2


def table_range(table):
    """Lowest and highest frequency in the tuning table."""
    every = [f for points in table.values() for _, f in points]
    return min(every), max(every)


# ---- building and running ----------------------------------------------------------------------

def run(command, cwd, what):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise ModelError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def model_sources(top):
    """The model's sources for a top: model_tb needs the logic, step_tb does not."""
    files = sorted(glob.glob(os.path.join(MODEL, "*.sv")))
    others = {"model_tb": "step_tb.sv", "step_tb": "model_tb.sv"}
    return [f for f in files if os.path.basename(f) != others.get(top, "")]


def build(folder, top, rtl=None, extra=()):
    """Compile a top with Icarus; the logic's sources from rtl (every .sv there) when given."""
    os.makedirs(folder, exist_ok=True)
    sources = model_sources(top) + list(extra)
    if rtl is not None:
        logic = sorted(glob.glob(os.path.join(os.path.abspath(rtl), "*.sv")))
        if not logic:
            raise ModelError(f"no logic: {rtl} holds no .sv file (pll_ctrl)")
        sources += logic
    out = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions", "-s", top, "-o", out]
        + sources, folder, f"iverilog ({top})")
    return out


CPU = {}   # CPU seconds of each simulation run by simulate(), by its name


def simulate(vvp, args, folder, what):
    """Run a compiled top with plusargs; the log goes beside it. A $fatal or a failed assertion is
    found by the caller in the events file's last line and in the log. Its CPU time (user + system, from
    the child's own accounting) goes to CPU[what]."""
    command = ["vvp", "-n", vvp] + [f"+{k}={v}" for k, v in args.items()]
    try:
        proc = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError(f"{what}: cannot run vvp: {error}")
    log = proc.stdout.read()
    proc.stdout.close()
    _, status, usage = os.wait4(proc.pid, 0)       # the child's own CPU time (Popen would reap it first)
    proc.returncode = os.waitstatus_to_exitcode(status)
    CPU[what] = usage.ru_utime + usage.ru_stime
    if proc.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise ModelError(f"{what} failed (exit {proc.returncode}):\n{tail}")
    with open(os.path.join(folder, what.replace(" ", "_") + ".log"), "w") as handle:
        handle.write(log)
    if "FATAL" in log:
        raise ModelError(f"{what}: the simulation stopped: " + " ".join(log.splitlines()[-3:]))
    return log


# ---- events and figures (product measurements, tested in tests/test_model_run.py) -----------------

FLOAT_EVENTS = ("ssc_g",)     # events whose value is a real number (the logic's gain word, codes)


def parse_events(path):
    """An events file -> {'scenario', 'n', 't_ref', 'failures', 'false_locks', 'events': [(t, name,
    value)]}. false_locks: the times the checks found the lock flag high off N f_ref (lock_freq, lock_win), one
    of the failures' kinds. Fails when a line is garbled, or the `false_locks K` line or the closing
    `end failures=N` line is missing."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read events {path}: {error}")
    out = {"events": [], "failures": None}
    for number, line in enumerate(lines, 1):
        cells = line.split()
        if not cells:
            continue
        if out["failures"] is not None:
            raise ModelError(f"{path} line {number}: a line after the end line")
        try:
            t = float(cells[0])
            if len(cells) == 2 and cells[1].startswith("end"):
                raise ValueError
            if len(cells) == 3 and cells[1] == "end" and cells[2].startswith("failures="):
                out["failures"] = int(cells[2].split("=", 1)[1])
                continue
            if len(cells) != 3:
                raise ValueError
            name, value = cells[1], cells[2]
            if name == "scenario":
                out["scenario"] = value
            elif name == "n":
                out["n"] = int(value)
            elif name == "t_ref":
                out["t_ref"] = float(value)
                if not out["t_ref"] > 0:
                    raise ValueError
            elif name == "false_locks":
                out["false_locks"] = int(value)
                if out["false_locks"] < 0:
                    raise ValueError
            elif name in ("mark", "timeout"):
                out["events"].append((t, name, value))
            elif name in FLOAT_EVENTS:
                out["events"].append((t, name, float(value)))
            else:
                out["events"].append((t, name, int(value)))
        except ValueError:
            raise ModelError(f"{path} line {number}: garbled: {line!r}")
    if out["failures"] is None:
        raise ModelError(f"{path}: no end line (the run did not finish)")
    for key in ("scenario", "n", "t_ref", "false_locks"):
        if key not in out:
            raise ModelError(f"{path}: no {key} line")
    if out["false_locks"] and not out["failures"]:
        raise ModelError(f"{path}: false locks counted with no failure")
    return out


def first_time(events, name, value, after):
    """Time of the first event name == value strictly after `after` (None if none)."""
    for t, n, v in events:
        if n == name and v == value and t > after:
            return t
    return None


def level_at(events, name, t):
    """The value of a signal just before time t (None before its first event)."""
    value = None
    for te, n, v in events:
        if te >= t:
            break
        if n == name:
            value = v
    return value


def rises(events, name, after=-1.0, before=math.inf):
    """Times at which a signal goes from not 1 to 1 in (after, before)."""
    out, previous = [], None
    for t, n, v in events:
        if n != name:
            continue
        if v == 1 and previous != 1 and after < t < before:
            out.append(t)
        previous = v
    return out


def code_changes(events, after, before=math.inf):
    """Changes of the band code or dlsb in (after, before): each band or dlsb event whose value differs
    from that signal's value before it."""
    count, now = 0, {}
    for t, n, v in events:
        if n not in ("band", "dlsb"):
            continue
        if after < t < before and n in now and now[n] != v:
            count += 1
        now[n] = v
    return count


def lock_time(run_events, start_name, start_value, after=-1.0):
    """Time from the first start_name == start_value event after `after` to the first lock rise after
    it (s), or None when there is no such start or no lock after it."""
    events = run_events["events"]
    start = first_time(events, start_name, start_value, after)
    if start is None:
        raise ModelError(f"no {start_name} = {start_value} event in the run")
    locked = [t for t in rises(events, "lock") if t >= start]
    return (locked[0] - start) if locked else None


def lor_periods(run_events):
    """Reference periods from the first missing reference edge until lock is low and lor high (both)."""
    events = run_events["events"]
    missing = first_time(events, "ref_missing", 1, -1.0)
    if missing is None:
        raise ModelError("the lor run has no missing reference edge")
    if level_at(events, "lock", missing) != 1:
        raise ModelError("the lor run was not locked when the reference stopped")
    low = first_time(events, "lock", 0, missing) if level_at(events, "lock", missing + 1e-15) == 1 else missing
    high = first_time(events, "lor", 1, missing - 1e-15)
    if low is None or high is None:
        return None
    return (max(low, high) - missing) / run_events["t_ref"]


def worst(values):
    """The largest of the values, None (an event that never came) counting as the largest."""
    if not values:
        raise ModelError("no value to take the worst of")
    if any(v is None for v in values):
        return None
    return max(values)


# ---- scenarios ---------------------------------------------------------------------------------

def scenario_args(params_path, tuning_path, scenario, n, seed, events, **extra):
    args = {"params": params_path, "tuning": tuning_path, "scenario": scenario, "n": n, "seed": seed,
            "events": events, "t_max_ns": T_MAX_NS, "stby_ns": STBY_NS, "lor_ns": LOR_NS}
    args.update(extra)
    return args


def ssc_params(params_path, dtc_path, folder):
    """The parameter file for the SSC scenarios: --params as it is when it holds the SSC keys, else
    --params with the SSC keys of the params.txt beside the DTC's table appended, written into the run
    folder. Returns (path, {key: value} of the SSC keys). Fails when neither holds all five."""
    try:
        return params_path, params_file.read_params(params_path, KEYS + list(SSC_KEYS))
    except params_file.ParamsError:
        pass
    side = os.path.join(os.path.dirname(os.path.abspath(dtc_path)), "params.txt")
    try:
        extra = params_file.read_params(side, list(SSC_KEYS))
    except params_file.ParamsError as error:
        raise ModelError(f"the SSC keys {', '.join(SSC_KEYS)} are in neither {params_path} nor {side}: {error}")
    os.makedirs(folder, exist_ok=True)
    merged = os.path.join(folder, "params_ssc.txt")
    with open(params_path) as handle:
        text = handle.read()
    with open(merged, "w") as handle:
        handle.write(text.rstrip("\n") + f"\n# the SSC keys from {os.path.basename(os.path.dirname(side))}/params.txt\n")
        for key in SSC_KEYS:
            handle.write(f"{key} {extra[key]:.9g}\n")
    return merged, params_file.read_params(merged, KEYS + list(SSC_KEYS))


def run_scenarios(params_path, tuning_path, folder, rtl, dtc_path=None):
    """Every scenario; returns ({name: parsed events}, params, table)."""
    params_path, tuning_path = os.path.abspath(params_path), os.path.abspath(tuning_path)
    params = read_params(params_path)
    table = read_tuning(tuning_path, params)
    folder = os.path.abspath(folder)
    vvp = build(folder, "model_tb", rtl=rtl)
    f_low, f_high = table_range(table)
    plan = {}
    if dtc_path is not None:
        dtc_path = os.path.abspath(dtc_path)
        read_dtc(dtc_path)
        p_ssc, _ = ssc_params(params_path, dtc_path, folder)
        for n in (10, 16):
            plan[f"ssc_n{n}"] = scenario_args(
                p_ssc, tuning_path, "ssc", n, SSC_SEEDS[n], os.path.join(folder, f"ssc_n{n}.events"),
                dtc=dtc_path, record=os.path.join(folder, f"ssc_n{n}.record"), ssc_ns=SSC_NS, ssc_g_ns=SSC_G_NS,
                ssc_off_ns=SSC_OFF_NS, **({"emi_record": os.path.join(folder, "ssc_n16.emi")} if n == 16 else {}))
        plan["ssc_lor_n16"] = scenario_args(
            p_ssc, tuning_path, "ssc_lor", 16, SEED_SSC_LOR, os.path.join(folder, "ssc_lor_n16.events"),
            dtc=dtc_path, record=os.path.join(folder, "ssc_lor_n16.record"), ssc_lor_ns=SSC_LOR_NS)
    check_standby(STANDBYS_NS[:STANDBYS_WITHIN], STANDBYS_NS[STANDBYS_WITHIN:],
                  read_kept_max(os.path.join(rtl, "pll_ctrl.sv")), 1.0 / params["f_ref"])
    for n in N_ALL:
        plan[f"coldstart_n{n}"] = scenario_args(params_path, tuning_path, "coldstart", n, SEEDS[n],
                                                os.path.join(folder, f"coldstart_n{n}.events"),
                                                **standby_args())
    plan["lor_n16"] = scenario_args(params_path, tuning_path, "lor", 16, SEED_LOR,
                                    os.path.join(folder, "lor_n16.events"))
    for name, f_target, seed in oor_targets(f_low, f_high):
        scale = f_target / (16 * params["f_ref"])
        # the logic's bounds count reference periods: a slower reference gets as many periods of wait
        plan[name] = scenario_args(params_path, tuning_path, "oor", 16, seed,
                                   os.path.join(folder, f"{name}.events"), ref_scale=f"{scale:.9f}",
                                   t_max_ns=T_MAX_NS / min(scale, 1.0))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(simulate, vvp, args, folder, name) for name, args in plan.items()}
        for name, job in jobs.items():
            job.result()
            results[name] = parse_events(plan[name]["events"])
    return results, params, table, (f_low, f_high)


def standby_args(lengths=STANDBYS_NS):
    """model_tb's plusargs for the coldstart scenario's standbys in turn (stby_ns, then stby2_ns to
    stby4_ns)."""
    if not 1 <= len(lengths) <= 4 or any(ns <= 0 for ns in lengths):
        raise ModelError(f"the coldstart scenario takes one to four standbys of a positive length, not {lengths}")
    names = ("stby_ns", "stby2_ns", "stby3_ns", "stby4_ns")
    return {name: f"{ns:g}" for name, ns in zip(names, lengths)}


def read_kept_max(path):
    """KEPT_MAX (reference periods: the longest standby whose relock is the sub-sampling loop's alone)
    as the logic's top sets it."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the logic {path}: {error}")
    found = re.findall(r"parameter\s+int\s+KEPT_MAX\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise ModelError(f"{path}: no single KEPT_MAX parameter")
    return int(found[0])


def check_standby(within_ns, beyond_ns, kept_max, t_ref):
    """Each standby length (ns) lies on its side of KEPT_MAX, 10 % of it apart at least: within_ns
    below, beyond_ns above, so that the relock path each one takes is known."""
    bound = kept_max * t_ref * 1e9
    for ns in within_ns:
        if ns > 0.9 * bound:
            raise ModelError(f"standby {ns / 1e3:g} us is not clearly under KEPT_MAX ({kept_max} periods, {bound / 1e3:g} us)")
    for ns in beyond_ns:
        if ns < 1.1 * bound:
            raise ModelError(f"standby {ns / 1e3:g} us is not clearly over KEPT_MAX ({kept_max} periods, {bound / 1e3:g} us)")


def oor_name(side, margin):
    """The out-of-range scenario's name: oor_low or oor_high, and its margin in tenths of a per cent
    for a margin other than the far one (oor_high_p5 for 0.5 % above the table's top)."""
    return f"oor_{side}" if margin == OOR_MARGINS[0] else f"oor_{side}_p{round(margin * 1000)}"


OOR_NAMES = [oor_name(side, margin) for margin in OOR_MARGINS for side in ("low", "high")]


def oor_targets(f_low, f_high):
    """(name, N f_ref, seed) of each out-of-range scenario: each margin of OOR_MARGINS below f_low and
    above f_high, the low side on SEED_OOR_LOW and the high side on SEED_OOR_HIGH."""
    out = []
    for margin in OOR_MARGINS:
        out.append((oor_name("low", margin), f_low * (1 - margin), SEED_OOR_LOW))
        out.append((oor_name("high", margin), f_high * (1 + margin), SEED_OOR_HIGH))
    return out


def standby_spans(events):
    """[(entry, exit)] of each standby request (stby_req high, then low), in order; one still held at
    the run's end has exit None."""
    out, entry, level = [], None, 0
    for t, n, v in events:
        if n != "stby_req" or v == level:
            continue
        if v == 1:
            entry = t
        else:
            out.append((entry, t))
        level = v
    if level == 1:
        out.append((entry, None))
    return out


def coldstart_case(run_events):
    """One coldstart run's times (s): {'cold': pgood to lock, 'exit': the first standby's exit,
    'relock': exit to lock, 'relocks': [exit to lock, or None where lock did not come before the next
    standby's entry or the run's end] for every standby in order, 'search': band-code changes and vt_lo
    or vt_hi rises after the first exit}. cold is None when lock never came; relock, relocks and search
    are then None, as they are with no standby exit."""
    events = run_events["events"]
    t_cold = lock_time(run_events, "pgood", 1)
    spans = standby_spans(events)
    exit_t = spans[0][1] if spans else None
    got = {"cold": t_cold, "exit": exit_t, "relock": None, "relocks": None, "search": None}
    if t_cold is None or exit_t is None:
        return got
    relocks = []
    for k, (_, t_exit) in enumerate(spans):
        if t_exit is None:
            relocks.append(None)
            continue
        t_next = spans[k + 1][0] if k + 1 < len(spans) else math.inf
        locked = rises(events, "lock", t_exit, t_next)
        relocks.append(locked[0] - t_exit if locked else None)
    got["relock"], got["relocks"] = relocks[0], relocks
    got["search"] = code_changes(events, exit_t) + len(rises(events, "vt_lo", exit_t)) \
        + len(rises(events, "vt_hi", exit_t))
    return got


def figures(results):
    """The specification's figures from the scenarios' events, with notes."""
    notes, got = [], {}
    cold, relock, steps = [], [], []
    lengths = STANDBYS_NS
    within, beyond = [], []   # each N's worst relock after the standbys under KEPT_MAX, and over it
    for n in N_ALL:
        r = results[f"coldstart_n{n}"]
        case = coldstart_case(r)
        t_cold, search = case["cold"], case["search"]
        relocks = case["relocks"] or [None] * len(lengths)
        if case["relocks"] is not None and len(relocks) != len(lengths):
            raise ModelError(f"coldstart_n{n}: {len(relocks)} standbys in the run, not the scenario's {len(lengths)}")
        if r["false_locks"]:
            notes.append(f"N = {n}: the lock flag was high off N f_ref ({r['false_locks']} of the checks' lock_freq and lock_win"
                         " failures): no valid lock in the run; its cold start and relocks count as never come")
            t_cold, relocks = None, [None] * len(lengths)
        t_re = worst(relocks)
        cold.append(t_cold)
        relock.append(t_re)
        within.append(worst(relocks[:STANDBYS_WITHIN]))
        beyond.append(worst(relocks[STANDBYS_WITHIN:]) if len(relocks) > STANDBYS_WITHIN else None)
        steps.append(search)
        if t_cold is None:
            notes.append(f"N = {n}: no lock within {T_MAX_NS / 1e3:g} us of pgood"
                         + ("; afc_err raised" if rises(r["events"], "afc_err") else ""))
            continue
        band = level_at(r["events"], "band", math.inf)
        dlsb = level_at(r["events"], "dlsb", math.inf)
        shown = ", ".join(f"{v * 1e6:.3f} us" if v is not None else "none" for v in relocks)
        notes.append(f"N = {n}: cold start {t_cold * 1e6:.3f} us, relock after standbys of "
                     + " and ".join(f"{x / 1e3:g}" for x in lengths) + f" us: {shown}, band {band} dlsb {dlsb},"
                     f" search signs after standby {search}")
    bound = T_MAX_NS / 1e3
    got["coldstart_us"] = worst(cold)
    got["relock_us"] = worst(relock)
    tested = [s for s in steps if s is not None]
    got["standby_search_steps"] = max(tested) if tested else None
    for side, values, length in (("under", within, lengths[:STANDBYS_WITHIN]), ("over", beyond, lengths[STANDBYS_WITHIN:])):
        if not length:
            continue
        t = worst(values)
        notes.append(f"relock_us after the standbys {side} the logic's KEPT_MAX ("
                     + ", ".join(f"{x / 1e3:g}" for x in length) + " us): worst over N "
                     + ("none (a relock never came)" if t is None else f"{t * 1e6:.3f} us"))
    for name, values in (("coldstart_us", cold), ("relock_us", relock)):
        seen = [(v, n) for v, n in zip(values, N_ALL) if v is not None]
        if seen and len(seen) < len(values):
            v, n = max(seen)
            notes.append(f"{name}: worst over the N that locked {v * 1e6:.3f} us (N = {n}); not every N locked")
    if got["coldstart_us"] is None:
        notes.append(f"coldstart_us: a cold start never locked; printed as the {bound:g} us time-out (a lower bound)")
        got["coldstart_us"] = bound
    else:
        got["coldstart_us"] *= 1e6
    if got["relock_us"] is None:
        notes.append(f"relock_us: a relock never came; printed as the {bound:g} us time-out (a lower bound)")
        got["relock_us"] = bound
    else:
        got["relock_us"] *= 1e6
    if got["standby_search_steps"] is None:
        notes.append("standby_search_steps: no run reached standby locked; printed as 1 (not shown met)")
        got["standby_search_steps"] = 1
    r = results["lor_n16"]
    missing = first_time(r["events"], "ref_missing", 1, -1.0)
    if r["false_locks"]:
        notes.append(f"lor: the lock flag was high off N f_ref ({r['false_locks']} of the checks' lock_freq and lock_win failures):"
                     " the run was not validly locked; lor_periods printed as the time-out")
        got["lor_periods"] = T_MAX_NS * 1e-9 / r["t_ref"]
        got["lor_band_changes"] = 0
        notes.append("lor_band_changes: not measured (no valid lock); printed as 0 only beside a failing lor_periods")
    elif missing is None or level_at(r["events"], "lock", missing) != 1:
        notes.append("lor: the run was not locked when the reference stopped; lor_periods printed as the time-out")
        got["lor_periods"] = T_MAX_NS * 1e-9 / r["t_ref"]
        got["lor_band_changes"] = 0
        notes.append("lor_band_changes: not measured (no lock); printed as 0 only beside a failing lor_periods")
    else:
        periods = lor_periods(r)
        back = first_time(r["events"], "ref_back", 1, missing)
        got["lor_periods"] = periods if periods is not None else T_MAX_NS * 1e-9 / r["t_ref"]
        if periods is None:
            notes.append("lor_periods: lock never fell or lor never rose; printed as the time-out")
        got["lor_band_changes"] = code_changes(r["events"], missing, back if back is not None else math.inf)
        t_back = lock_time(r, "ref_back", 1) if back is not None else None
        notes.append("lor: relock after the reference's return "
                     + (f"{t_back * 1e6:.3f} us" if t_back is not None else "none"))
    flags, locks = [], 0
    for name in OOR_NAMES:
        if name not in results:
            raise ModelError(f"no {name} scenario among the results")
        r = results[name]
        ev = r["events"]
        raised = bool(rises(ev, "afc_err")) and level_at(ev, "afc_err", math.inf) == 1
        flags.append(1 if raised else 0)
        locks += len(rises(ev, "lock"))
        notes.append(f"{name}: target {16 / r['t_ref'] / 1e6:.1f} MHz, afc_err {'raised' if raised else 'not raised'},"
                     f" lock rises {len(rises(ev, 'lock'))}")
    got["oor_afc_error"] = min(flags)
    got["oor_false_locks"] = locks
    failed = {name: r["failures"] for name, r in results.items() if r["failures"]}
    if failed:
        notes.append("failed checks of the model and the logic: " + ", ".join(f"{k} {v}" for k, v in failed.items()))
    # a false lock is a figure now (the runs' lock-based figures above fail their rows); every other kind
    # of failure stays an error of the run (the checks count each kind once a run)
    got["check_failures"] = sum(r["failures"] - (1 if r["false_locks"] else 0) for r in results.values())
    return got, notes


# ---- the spread-spectrum mode's figures (product measurements, tested in tests/test_model_ssc.py) ----

DTC_HEADERS = ("code,rise_s,fall_s", "code,delay_s")


def read_dtc(path):
    """The DTC's table (dtc.csv) -> [(code, rise_s, fall_s)], codes strictly rising from 0, delays
    positive (`code,delay_s` rows serve both edges), as model/dtc.sv reads it. Fails otherwise."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the DTC table {path}: {error}")
    if not lines or lines[0].strip() not in DTC_HEADERS:
        raise ModelError(f"{path}: header is not {' or '.join(DTC_HEADERS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        cells = line.split(",")
        try:
            code = int(cells[0])
            rise = float(cells[1])
            fall = float(cells[2]) if len(cells) == 3 else rise
            if len(cells) not in (2, 3):
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"{path} line {number}: not code,rise_s,fall_s: {line!r}")
        if not (rise > 0 and fall > 0 and math.isfinite(rise) and math.isfinite(fall)) or not 0 <= code <= 4095:
            raise ModelError(f"{path} line {number}: out of range: {line!r}")
        if (not rows and code != 0) or (rows and code <= rows[-1][0]):
            raise ModelError(f"{path} line {number}: codes must rise from 0: {line!r}")
        rows.append((code, rise, fall))
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    return rows


def dtc_delay(table, code, edge=2):
    """The DTC's delay (s) at a code, real-valued, interpolated linearly between rows as the model
    does; edge 1: rising, 2: falling (the sampling edge)."""
    if not table[0][0] <= code <= table[-1][0]:
        raise ModelError(f"code {code} outside the DTC table's {table[0][0]} .. {table[-1][0]}")
    k = 0
    while k < len(table) - 2 and code > table[k + 1][0]:
        k += 1
    (c0, *d0), (c1, *d1) = table[k], table[k + 1]
    a = (code - c0) / (c1 - c0)
    return d0[edge - 1] + a * (d1[edge - 1] - d0[edge - 1])


def true_gain(table, n, f_ref, low):
    """The DTC's gain that the logic's word should hold: the codes g (real) for which the falling
    edge's delay from code `low` to `low + g` is one wrap span, 2 / (N f_ref). Bisection; fails when
    the table's range above `low` is shorter than a span."""
    span = 2.0 / (n * f_ref)
    lo, hi = 0.0, float(table[-1][0] - low)
    if hi <= 0 or dtc_delay(table, low + hi) - dtc_delay(table, low) < span:
        raise ModelError(f"the DTC table spans less than {span * 1e9:.3f} ns above code {low}")
    for _ in range(80):
        mid = (lo + hi) / 2
        if dtc_delay(table, low + mid) - dtc_delay(table, low) < span:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def read_record(path):
    """An SSC scenario's record (model_tb +record): one row a falling reference edge, `t_s
    phase_cycles f_hz dm dcode dfb_ns` -> dict of lists. Fails when it is missing, garbled, short or
    its times do not rise."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read the record {path}: {error}")
    out = {k: [] for k in ("t", "phase", "f", "dm", "code", "dfb")}
    for number, line in enumerate(lines, 1):
        cells = line.split()
        try:
            if len(cells) != 6:
                raise ValueError
            values = [float(c) for c in cells]
        except ValueError:
            raise ModelError(f"{path} line {number}: garbled: {line!r}")
        if not all(math.isfinite(v) for v in values):
            raise ModelError(f"{path} line {number}: not finite: {line!r}")
        for key, value in zip(out, values):
            out[key].append(value)
    if len(out["t"]) < 3 or any(b <= a for a, b in zip(out["t"], out["t"][1:])):
        raise ModelError(f"{path}: fewer than three rows, or times that do not rise")
    return out


def rows_between(record, t_from, t_to):
    """Indices of the record's rows with t_from <= t <= t_to."""
    return [k for k, t in enumerate(record["t"]) if t_from <= t <= t_to]


def period_freqs(record, rows):
    """The ring's mean frequency over each reference period between consecutive rows in `rows`
    (Hz): (phase[k + 1] - phase[k]) / (t[k + 1] - t[k])."""
    t, ph = record["t"], record["phase"]
    return [(ph[k + 1] - ph[k]) / (t[k + 1] - t[k]) for k in rows[:-1]]


def spread_and_fmax(freqs, n, f_ref):
    """(down-spread, highest excess): (N f_ref - min f) / (N f_ref) and (max f - N f_ref) / (N f_ref)
    over the reference-period mean frequencies freqs."""
    if not freqs:
        raise ModelError("no reference period to measure the spread over")
    f0 = n * f_ref
    return (f0 - min(freqs)) / f0, (max(freqs) - f0) / f0


SMOOTH_PERIODS = 32    # the modulation rate's moving mean: 1/50 of the profile's 1600 periods


def moving_mean(times, values, width):
    """The centred moving mean of `values` over `width` samples, with the mean of their times: (times,
    values), width - 1 samples shorter. Fails when the record is shorter than the width."""
    if width < 1 or len(values) < width or len(times) != len(values):
        raise ModelError(f"a record of {len(values)} samples cannot take a moving mean of {width}")
    def mean_of(xs):
        sums = [0.0]
        for x in xs:
            sums.append(sums[-1] + x)
        return [(sums[k + width] - sums[k]) / width for k in range(len(xs) - width + 1)]
    return mean_of(times), mean_of(values)


def modulation_rate(times, freqs, hysteresis=0.2, smooth=SMOOTH_PERIODS):
    """The modulation rate (Hz) of a frequency record: the mean interval between its downward passages
    through the middle of its range, on the record's moving mean over `smooth` reference periods (a
    DTC's steps and INL move single periods' frequencies by hundreds of ppm, 10 to 25 % of the swing,
    around the profile: on the raw record such excursions near the middle counted as passages, 36.4 kHz
    read for a 31.25 kHz profile in the model at tt, N = 10), with a hysteresis of `hysteresis` of the
    range about it, so that a wrap's blip or a step cannot count twice; needs three passages (two whole
    periods)."""
    if len(freqs) < 3:
        raise ModelError("the frequency record is too short for a modulation rate")
    times, freqs = moving_mean(times, freqs, smooth)
    lo, hi = min(freqs), max(freqs)
    if not hi > lo:
        raise ModelError("the frequency record does not move: no modulation")
    mid, band = (lo + hi) / 2, hysteresis * (hi - lo) / 2
    passages, armed = [], False
    for k, f in enumerate(freqs):
        if f > mid + band:
            armed = True
        elif armed and f < mid - band:
            passages.append(times[k])
            armed = False
    if len(passages) < 3:
        raise ModelError(f"the frequency record passes its middle downwards {len(passages)} time(s), fewer than 3")
    return (len(passages) - 1) / (passages[-1] - passages[0])


def ideal_lag(record, rows, n, d_step_scale=2.0 ** -24):
    """The ideal profile's lag (ring cycles) at each row of `rows` (from the first, 0): a ring locked to
    reference edges delayed by the logic's delta sequence, delta = dm 2^-24, runs N / (1 + delta) cycles a
    reference period. The delta that the logic's accumulator took at rising edge k (the record's row k)
    reaches the DTC's output edges two periods on (code register, then the DTC's own register), so it
    sets the ring's frequency between rows k + 1 and k + 2."""
    lag, out = 0.0, [0.0]
    dm = record["dm"]
    for i, k in enumerate(rows[1:], 1):
        j = rows[i - 1] - 1                # the row whose delta governs the period (rows[i-1], rows[i])
        delta = dm[j] * d_step_scale if j >= 0 else 0.0
        lag += n * delta / (1 + delta)
        out.append(lag)
    return out


def tracking_error(record, rows, n, f_ref):
    """The ring's phase against the ideal profile's at each row (s), and the profile's fitted delay tau
    (s): e = (phase - N f_ref t + ideal lag) / (N f_ref), less a least-squares fit a + tau x, x = the
    ideal profile's frequency offset N f_ref delta / (1 + delta) over N f_ref. The fit takes out the
    profile's time origin: the ring follows the logic's profile through its pipeline and the DTC's mean
    delay (a constant tau, some 2 to 5 ns), so a ring that follows it exactly leads the undelayed profile
    by tau delta; the loop's tracking error (a square wave flipping at the triangle's corners), the
    DTC's gain error and quantisation stay. The peak |e| is the tracking figure. Fails when the logic's
    profile over the rows does not reach PROFILE_DEPTH (a mode that stopped, or never ran its triangle,
    has nothing to track, and a flat ring would otherwise read a tracking of zero)."""
    dm = record["dm"]
    deepest = max((dm[k - 1] if k >= 1 else 0) for k in rows) * 2.0 ** -24 if rows else 0.0
    if deepest < PROFILE_DEPTH:
        raise ModelError(f"the logic's profile over these rows reaches only {deepest * 100:.4f} % (its bottom"
                         f" {SPREAD * 100:.2f} %): there is no spread profile to track")
    lag = ideal_lag(record, rows, n)
    f0 = n * f_ref
    raw, xs = [], []
    for i, k in enumerate(rows):
        raw.append((record["phase"][k] - f0 * record["t"][k] + lag[i] - record["phase"][rows[0]]
                    + f0 * record["t"][rows[0]]) / f0)
        delta = dm[k - 1] * 2.0 ** -24 if k >= 1 else 0.0
        xs.append(delta / (1 + delta))
    count = len(raw)
    if count < 3:
        raise ModelError("fewer than three rows to measure the tracking over")
    mx, my = sum(xs) / count, sum(raw) / count
    sxx = sum((x - mx) ** 2 for x in xs)
    tau = sum((x - mx) * (y - my) for x, y in zip(xs, raw)) / sxx if sxx > 0 else 0.0
    return [y - my - tau * (x - mx) for x, y in zip(xs, raw)], tau


def lock_events(run_events, t_from, t_to):
    """Lock drops, helper pulses, cycle slips and AFC errors in (t_from, t_to): lock falls, helper_pulse
    events, slip events, afc_err rises."""
    ev = run_events["events"]
    drops = sum(1 for t, name, v in ev if name == "lock" and v == 0 and t_from < t < t_to)
    pulses = sum(1 for t, name, v in ev if name == "helper_pulse" and t_from < t < t_to)
    slips = sum(1 for t, name, v in ev if name == "slip" and t_from < t < t_to)
    afc = len(rises(ev, "afc_err", t_from, t_to))
    return {"lock_drops": drops, "helper_pulses": pulses, "slips": slips, "afc_errors": afc}


def ssc_times(run_events):
    """(ssc_enable mark, first ssc_on rise after it, ssc_disable mark or None, the end line's time)."""
    ev = run_events["events"]
    enable = first_time(ev, "mark", "ssc_enable", -1.0)
    if enable is None:
        raise ModelError("the SSC run has no ssc_enable mark")
    on = first_time(ev, "ssc_on", 1, enable)
    disable = first_time(ev, "mark", "ssc_disable", enable)
    end = max(t for t, _, _ in ev)
    return enable, on, disable, end


def ssc_held(run_events, on, end):
    """How long (s) the mode ran from its first ssc_on rise `on` (None: 0) until ssc_on fell or ssc_err
    rose, whichever came first, or `end`."""
    if on is None:
        return 0.0
    ev = run_events["events"]
    stops = [t for t, name, v in ev if t > on and ((name == "ssc_on" and v == 0) or (name == "ssc_err" and v == 1))]
    return min(stops + [end]) - on


def read_phase_record(path):
    """The EMI record (model_tb +emi_record): `t_s phase_cycles` rows, four a reference period ->
    (times, phases). Fails when missing, garbled, short or not rising."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read the EMI record {path}: {error}")
    times, phases = [], []
    for number, line in enumerate(lines, 1):
        cells = line.split()
        try:
            if len(cells) != 2:
                raise ValueError
            t, ph = float(cells[0]), float(cells[1])
        except ValueError:
            raise ModelError(f"{path} line {number}: garbled: {line!r}")
        times.append(t)
        phases.append(ph)
    if len(times) < 3 or any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError(f"{path}: fewer than three rows, or times that do not rise")
    return times, phases


def emi_figures(times, phases, n, f_ref, fs):
    """(120 kHz, 1 MHz, quasi-peak) peak reductions (dB) of the fundamental, measure/emi.py on the
    ring's excess phase over the record (whole modulation periods), sampled at fs."""
    from measure import emi
    from measure.signals import MeasureError
    try:
        phase = emi.excess_phase(times, phases, n * f_ref, fs)
        return (emi.peak_reduction_db(phase, fs, 120e3), emi.peak_reduction_db(phase, fs, 1e6),
                emi.quasi_peak_reduction_db(phase, fs, 120e3), phase)
    except MeasureError as error:
        raise ModelError(f"EMI: {error}")


def ssc_figures(results, folder, dtc_table, f_ref):
    """The SSC rows' figures from the SSC scenarios' events and records, with notes. A figure that a run
    does not let be measured (the profile never started, a record too short for it, no gain word) is left
    out, and a note says why: its row then reads "not measured" and fails, and the rest are still printed
    (a mode that does not run must not hide the integer mode's figures). The worst of N = 10 and N = 16
    is printed only where both were measured."""
    got, notes = {}, []
    each = {name: {} for name in ("ssc_spread_err_pct", "ssc_fmax_ppm", "ssc_fmod_khz", "ssc_track_ps",
                                  "ssc_lock_events", "ssc_cal_pct")}

    def measured(name, n, compute):
        try:
            each[name][n] = compute()
        except ModelError as error:
            notes.append(f"ssc N = {n}: {name} not measured: {error}")

    for n in (10, 16):
        r = results[f"ssc_n{n}"]
        rec = read_record(os.path.join(folder, f"ssc_n{n}.record"))
        enable, on, disable, end = ssc_times(r)
        counts = lock_events(r, enable, end)
        checks = r["failures"]
        notes.append(f"ssc N = {n}: events " + ", ".join(f"{k} {v}" for k, v in counts.items())
                     + f", failed checks of the model {checks}, from the request to the end ({(end - enable) * 1e6:.0f} us)")
        held = ssc_held(r, on, end)
        if held >= 2 * M_PERIOD / f_ref:
            each["ssc_lock_events"][n] = sum(counts.values()) + checks
        else:
            notes.append(f"ssc N = {n}: ssc_lock_events not measured: the mode ran {held * 1e6:.2f} us without"
                         f" ssc_err, under the row's two modulation periods ({2 * M_PERIOD / f_ref * 1e6:.0f} us)")
        if on is None:
            notes.append(f"ssc N = {n}: the profile never started (no ssc_on after the request): its spread, rate,"
                         " tracking and gain are not measured")
            continue
        t_stop = disable if disable is not None else end
        rows = rows_between(rec, enable, end)
        ramp = rows_between(rec, on, t_stop)

        def spread_pair():
            spread, high = spread_and_fmax(period_freqs(rec, rows), n, f_ref)
            s_ramp, h_ramp = spread_and_fmax(period_freqs(rec, ramp), n, f_ref)
            notes.append(f"ssc N = {n}: request {enable * 1e6:.2f} us, profile from {on * 1e6:.2f} us (the start-up"
                         f" estimate before it), down-spread {spread * 100:.4f} %, highest {high * 1e6:.1f} ppm over N"
                         f" f_ref from the request to the end; over the profile alone {s_ramp * 100:.4f} %,"
                         f" {h_ramp * 1e6:.1f} ppm")
            return spread, high
        try:
            spread, high = spread_pair()
            each["ssc_spread_err_pct"][n] = abs(spread * 100 - 0.5)
            each["ssc_fmax_ppm"][n] = high * 1e6
        except ModelError as error:
            notes.append(f"ssc N = {n}: ssc_spread_err_pct and ssc_fmax_ppm not measured: {error}")
        measured("ssc_fmod_khz", n, lambda: modulation_rate([rec["t"][k] for k in ramp[:-1]], period_freqs(rec, ramp)))

        def track():
            after = rows_between(rec, on + M_PERIOD / f_ref, t_stop)
            err, tau = tracking_error(rec, after, n, f_ref)
            peak = max(abs(e) for e in err) * 1e12
            notes.append(f"ssc N = {n}: tracking {peak:.2f} ps peak over {len(after)} periods after the first"
                         f" modulation period (the profile's fitted delay {tau * 1e9:.3f} ns)")
            return peak
        measured("ssc_track_ps", n, track)

        def gain():
            g_word = [v for t, name, v in r["events"] if name == "ssc_g"]
            if not g_word:
                raise ModelError(f"ssc_n{n}: no ssc_g line")
            g_true = true_gain(dtc_table, n, f_ref, CODE_INT)
            err = abs(g_word[0] / g_true - 1) * 100
            notes.append(f"ssc N = {n}: gain word {g_word[0]:.4f} codes against the table's {g_true:.4f} ({err:.3f} %)"
                         f" {SSC_G_NS / 1e3:g} us after the request (the codes from CODE_INT over one span)")
            return err
        measured("ssc_cal_pct", n, gain)
        if n == 16:
            try:
                times, phases = read_phase_record(os.path.join(folder, "ssc_n16.emi"))
                start = on + M_PERIOD / f_ref
                first = next((k for k, t in enumerate(times) if t >= start), None)
                need = EMI_PERIODS * M_PERIOD * EMI_RATE + 1
                if first is None or len(times) - first < need or times[first + need - 1] > t_stop:
                    raise ModelError(f"ssc_n16: the EMI record holds fewer than {EMI_PERIODS} modulation periods of"
                                     " the profile after its first")
                times, phases = times[first:first + need], phases[first:first + need]
                fs = EMI_RATE * f_ref
                e120, e1m, eqp, phase = emi_figures(times, phases, n, f_ref, fs)
                with open(os.path.join(folder, "ssc_n16_excess_phase.txt"), "w") as handle:
                    handle.write(f"# the ring's excess phase (rad) at {fs:.6g} Hz, {EMI_PERIODS} modulation periods"
                                 f" from {times[0] * 1e6:.3f} us (N = 16)\n")
                    handle.write("\n".join(f"{x:.9g}" for x in phase) + "\n")
                got["emi_120k_db"], got["emi_1m_db"] = e120, e1m
                notes.append(f"emi N = 16: quasi-peak reduction (CISPR band C/D, 120 kHz) {eqp:.2f} dB; power within"
                             f" a Gaussian RBW (-3 dB width), maximised over its centre: 120 kHz {e120:.2f} dB, 1 MHz"
                             f" {e1m:.2f} dB")
            except ModelError as error:
                notes.append(f"ssc N = 16: emi_120k_db and emi_1m_db not measured: {error}")
    for name, by_n in each.items():
        if sorted(by_n) != [10, 16]:
            notes.append(f"{name}: not printed (measured at N = {', '.join(map(str, sorted(by_n))) or 'neither'}; the"
                         " row takes the worst of N = 10 and N = 16)")
            continue
        if name == "ssc_fmod_khz":
            got[name] = max(by_n.values(), key=lambda f: abs(f - 31.25e3)) / 1e3
            notes.append("ssc_fmod_khz: " + ", ".join(f"{by_n[k] / 1e3:.4f} kHz" for k in (10, 16)) + " at N = 10, 16"
                         " (the one farther from 31.25 kHz printed)")
        else:
            got[name] = max(by_n.values())
    r = results["ssc_lor_n16"]
    missing = first_time(r["events"], "ref_missing", 1, -1.0)
    if missing is None or level_at(r["events"], "lock", missing) != 1 or level_at(r["events"], "ssc_on", missing) != 1:
        notes.append("ssc_lor: not locked in SSC when the reference stopped; ssc_lor_periods printed as the time-out")
        got["ssc_lor_periods"] = T_MAX_NS * 1e-9 * f_ref
    else:
        periods = lor_periods(r)
        got["ssc_lor_periods"] = periods if periods is not None else T_MAX_NS * 1e-9 * f_ref
        back = first_time(r["events"], "ref_back", 1, missing)
        again = first_time(r["events"], "ssc_on", 1, back) if back is not None else None
        relock = lock_time(r, "ref_back", 1) if back is not None else None
        notes.append("ssc_lor: relock in integer mode "
                     + (f"{relock * 1e6:.3f} us" if relock is not None else "none") + " after the return; the profile again "
                     + (f"{(again - back) * 1e6:.2f} us after it" if again is not None else "never")
                     + f"; band changes while missing {code_changes(r['events'], missing, back or math.inf)}")
    return got, notes


SSC_ORDER = ["ssc_spread_err_pct", "ssc_fmax_ppm", "ssc_fmod_khz", "ssc_track_ps", "ssc_lock_events",
             "ssc_lor_periods", "ssc_cal_pct", "emi_120k_db", "emi_1m_db"]


ORDER = ["coldstart_us", "relock_us", "lor_periods", "lor_band_changes", "standby_search_steps",
         "oor_afc_error", "oor_false_locks"]


def main_scenarios(args):
    results, params, table, (f_low, f_high) = run_scenarios(args.params, args.tuning, args.folder, args.rtl,
                                                            args.dtc)
    got, notes = figures({k: v for k, v in results.items() if not k.startswith("ssc")})
    order = list(ORDER)
    if args.dtc:
        ssc_got, ssc_notes = ssc_figures(results, args.folder, read_dtc(args.dtc), read_params(args.params)["f_ref"])
        got.update(ssc_got)
        notes += ssc_notes
        order += SSC_ORDER
        # the SSC runs' failed checks are counted in ssc_lock_events (ssc_figures), not as the run's errors;
        # the loss-of-reference scenario's (a lock flag off N f_ref in the relock after the reference's
        # return, the integer mode's lock-settle class) are printed as a note: its row times the loss of
        # reference, which they do not touch, and signoff/pending lists the relock's false lock
        lor_checks = results["ssc_lor_n16"]["failures"]
        if lor_checks:
            notes.append(f"ssc_lor: the model's checks failed {lor_checks} time(s) in that run (see its log: a lock"
                         " flag off N f_ref in the relock after the return is the lock-settle class); ssc_lor_periods"
                         " times the loss of reference before it")
    for name in sorted(CPU):
        notes.append(f"cpu {name}: {CPU[name]:.1f} s")
    print(f"* model (real-number SystemVerilog, Icarus) around rtl/pll_ctrl, parameters {args.params}"
          f" (corner {params['corner']}), tuning table {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz")
    for note in notes:
        print(f"* {note}")
    for name in order:
        if name not in got and name in SSC_ORDER:
            continue            # not measured: its note says why, and its row reads "not measured"
        value = got[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if got["check_failures"]:
        print(f"* the model's and the checks' assertions failed {got['check_failures']} time(s): see the logs in {args.folder}")
        print("* a failed assertion fails the run: exit 1")
        return 1
    return 0


# ---- phase step and band search for the loop bench -----------------------------------------------

def band_vctrl(table, params, band, dlsb, target):
    """vctrl where the tuning curve of (band, dlsb) meets target inside [VL, VH] (bisection on the
    piecewise-linear curve); fails when its window does not hold the target."""
    points = table.get((band, dlsb))
    if not points:
        raise ModelError(f"the tuning table has no band {band}, dlsb {dlsb}")
    lo, hi = params["vl"], params["vh"]
    if not row_f(points, lo) <= target <= row_f(points, hi):
        raise ModelError(f"band {band}, dlsb {dlsb} does not hold {target / 1e6:.1f} MHz inside [VL, VH]")
    for _ in range(60):
        mid = (lo + hi) / 2
        if row_f(points, mid) < target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def phase_step(params_path, tuning_path, folder, n=16, step_s=30e-12, settle_s=2e-6, after_s=4e-6,
               seed=SEED_STEP, phase0=0.1, band=None, dlsb=0):
    """The model's loop at N from preset codes and vctrl, no logic; after settle_s the reference's
    edges move by step_s (positive: later), and the run goes on after_s past it. The band: `band`
    and `dlsb` where given (the loop bench passes the band that the transistor loop runs in), else
    the band the vco bench would pick (the most margin, dlsb 0). after_s is long enough for the
    model to settle at every corner (4 us: 200 reference periods; at ss_hot the model still moved
    75 periods after the step), so that the loop bench can take its transistor record's length
    from the model's settling and then cut the model's record to that length.
    Returns {'band', 'dlsb', 'vctrl', 't_step', 'times', 'errors'}: one value a sampling edge, the
    error (s) being the ring's nearest locking crossing minus the sampling edge (the loop bench's
    convention), t_step a time between the last sampling edge before the step and the first one it
    moved. The result feeds measure.step.step_response(times, errors, t_step, step_s) as the
    transistor step does."""
    params_path, tuning_path = os.path.abspath(params_path), os.path.abspath(tuning_path)
    params = read_params(params_path)
    table = read_tuning(tuning_path, params)
    target = n * params["f_ref"]
    if band is None:
        band, vctrl = preset(table, params, target)
        dlsb = 0
    else:
        vctrl = band_vctrl(table, params, int(band), int(dlsb), target)
    folder = os.path.abspath(folder)
    vvp = build(folder, "step_tb")
    out = os.path.join(folder, f"step_n{n}.txt")
    simulate(vvp, {"params": params_path, "tuning": tuning_path, "n": n, "band": band, "dlsb": dlsb,
                   "vctrl0": f"{vctrl:.6f}", "step_ps": f"{step_s * 1e12:.6g}", "t_step_ns": f"{settle_s * 1e9:.6g}",
                   "t_end_ns": f"{(settle_s + after_s) * 1e9:.6g}", "out": out, "seed": seed,
                   "phase0": phase0}, folder, f"step n{n}")
    got = read_step(out)
    got.update(band=band, dlsb=dlsb, vctrl=vctrl)
    return got


def read_step(path):
    """A step run's output -> {'t_step', 'times', 'errors'} (errors: crossing minus sampling edge)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read the step run's output {path}: {error}")
    if len(lines) < 2 or not lines[-1].startswith("end failures=") or not lines[-2].startswith("step "):
        raise ModelError(f"{path}: the step run did not finish")
    try:
        failures = int(lines[-1].split("=", 1)[1])
        t_step = float(lines[-2].split()[1])
        rows = [tuple(float(x) for x in line.split()) for line in lines[:-2]]
    except (ValueError, IndexError):
        raise ModelError(f"{path}: garbled")
    if failures:
        raise ModelError(f"{path}: the model's assertions failed {failures} time(s) in the step run")
    if t_step < 0 or any(len(r) != 4 for r in rows):
        raise ModelError(f"{path}: garbled (no step time, or a short row)")
    times = [r[0] for r in rows]
    errors = [-r[1] for r in rows]
    if sum(t < t_step for t in times) < 10 or sum(t > t_step for t in times) < 10:
        raise ModelError(f"{path}: too few sampling edges around the step")
    return {"t_step": t_step, "times": times, "errors": errors}


def band_search(params_path, tuning_path, folder, n=16, rtl=None):
    """(band, dlsb) that the logic's band search picks in the model at N, read at the first lock."""
    params_path, tuning_path = os.path.abspath(params_path), os.path.abspath(tuning_path)
    params = read_params(params_path)
    read_tuning(tuning_path, params)
    folder = os.path.abspath(folder)
    vvp = build(folder, "model_tb", rtl=rtl or os.path.join(ROOT, "rtl"))
    events = os.path.join(folder, f"band_n{n}.events")
    simulate(vvp, scenario_args(params_path, tuning_path, "coldstart", n, SEEDS[n], events), folder, f"band n{n}")
    r = parse_events(events)
    locked = rises(r["events"], "lock")
    if not locked:
        raise ModelError(f"the model did not lock at N = {n}: no band to give")
    return level_at(r["events"], "band", locked[0]), level_at(r["events"], "dlsb", locked[0])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", nargs="?", default="scenarios", choices=["scenarios", "step", "band"])
    parser.add_argument("--params", required=True)
    parser.add_argument("--tuning", required=True)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"))
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    parser.add_argument("--dtc", default=None, help="the DTC's table (dtc.csv): run the SSC scenarios too")
    parser.add_argument("--n", type=int, default=16, choices=N_ALL)
    parser.add_argument("--step-ps", type=float, default=30.0)
    args = parser.parse_args(argv)
    if args.what == "scenarios":
        return main_scenarios(args)
    if args.what == "band":
        band, dlsb = band_search(args.params, args.tuning, args.folder, args.n, args.rtl)
        print(f"band = {band}\ndlsb = {dlsb}")
        return 0
    got = phase_step(args.params, args.tuning, args.folder, args.n, args.step_ps * 1e-12)
    print(f"* model phase step {args.step_ps:g} ps at N = {args.n}: preset band {got['band']},"
          f" vctrl {got['vctrl']:.4f} V; columns: time from the step (ns), crossing minus sampling edge (ps)")
    k = max(i for i, t in enumerate(got["times"]) if t < got["t_step"])
    for t, err in list(zip(got["times"], got["errors"]))[k - 4:]:
        print(f"{(t - got['t_step']) * 1e9:.3f} {err * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        sys.exit(f"model: {error}")
