#!/usr/bin/env python3
"""The real-number model's scenarios around the real logic, at one parameter set.

The model (model/*.sv, Icarus Verilog 13) takes every block figure from the block benches' params.txt
and tuning.csv; the logic is rtl/*.sv (pll_ctrl). Each scenario runs from a fixed seed:
  coldstart  at N = 10, 12, 14, 16: power-good to lock (nsel written through the register port in the
             first reference periods after pgood), then standby for STBY_NS and its exit to lock
  lor        at N = 16: once locked, the reference stops for LOR_NS and comes back
  oor        at N = 16, the reference scaled so that N f_ref lies 20 % below the lowest and 20 %
             above the highest frequency of the tuning table (the logic unchanged)
and prints the specification's figures (worst over N where the row says so):
  coldstart_us relock_us lor_periods lor_band_changes standby_search_steps oor_afc_error oor_false_locks
with notes (lines starting with '*'). A figure whose event never came within the scenario's time-out
is printed as that time-out, a lower bound that fails its row, and a note says so. The script exits
non-zero when a scenario can't run (no logic, a build or simulation error, a garbled events file) and
when an assertion of the model or of its checks failed in a scenario (after printing the figures), but
one: a lock flag high off N f_ref (the checks' lock_freq, counted in the events file's false_locks line)
is a figure, not an error: the run never locked validly, so its cold start and relock (or lor_periods)
print as the time-out, which fails their rows.

Also, for the loop bench:
  phase_step(...)   the model's loop from preset codes and voltages (no logic; in a band given, or the
                    band with the most margin), a reference phase step, and the phase error
                    (sampling edge to the ring's locking crossing) against time, 200 periods past it
  band_search(...)  the band code and dlsb that the logic's search picks in the model at N

Usage:
  python3 model/run.py --params P --tuning T [--folder DIR] [--rtl DIR]
  python3 model/run.py step --params P --tuning T [--n 16] [--step-ps 30] [--folder DIR]
  python3 model/run.py band --params P --tuning T [--n 16] [--folder DIR] [--rtl DIR]
"""
import argparse
import concurrent.futures
import glob
import math
import os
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
STBY_NS = 5000.0        # standby length in the relock scenario
LOR_NS = 1000.0         # the reference's absence in the lor scenario
OOR_MARGIN = 0.2        # the targets outside the range: 20 % below the lowest, above the highest
PARALLEL = 2            # simulations at once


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


def simulate(vvp, args, folder, what):
    """Run a compiled top with plusargs; the log goes beside it. A $fatal or a failed assertion is
    found by the caller in the events file's last line and in the log."""
    log = run(["vvp", "-n", vvp] + [f"+{k}={v}" for k, v in args.items()], folder, what)
    with open(os.path.join(folder, what.replace(" ", "_") + ".log"), "w") as handle:
        handle.write(log)
    if "FATAL" in log:
        raise ModelError(f"{what}: the simulation stopped: " + " ".join(log.splitlines()[-3:]))
    return log


# ---- events and figures (product measurements, tested in tests/test_model_run.py) -----------------

def parse_events(path):
    """An events file -> {'scenario', 'n', 't_ref', 'failures', 'false_locks', 'events': [(t, name,
    value)]}. false_locks: the times the checks found the lock flag high off N f_ref (lock_freq), one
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


def run_scenarios(params_path, tuning_path, folder, rtl):
    """Every scenario; returns ({name: parsed events}, params, table)."""
    params_path, tuning_path = os.path.abspath(params_path), os.path.abspath(tuning_path)
    params = read_params(params_path)
    table = read_tuning(tuning_path, params)
    folder = os.path.abspath(folder)
    vvp = build(folder, "model_tb", rtl=rtl)
    f_low, f_high = table_range(table)
    plan = {}
    for n in N_ALL:
        plan[f"coldstart_n{n}"] = scenario_args(params_path, tuning_path, "coldstart", n, SEEDS[n],
                                                os.path.join(folder, f"coldstart_n{n}.events"))
    plan["lor_n16"] = scenario_args(params_path, tuning_path, "lor", 16, SEED_LOR,
                                    os.path.join(folder, "lor_n16.events"))
    for name, f_target, seed in (("oor_low", f_low * (1 - OOR_MARGIN), SEED_OOR_LOW),
                                 ("oor_high", f_high * (1 + OOR_MARGIN), SEED_OOR_HIGH)):
        scale = f_target / (16 * params["f_ref"])
        plan[name] = scenario_args(params_path, tuning_path, "oor", 16, seed,
                                   os.path.join(folder, f"{name}.events"), ref_scale=f"{scale:.9f}")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(simulate, vvp, args, folder, name) for name, args in plan.items()}
        for name, job in jobs.items():
            job.result()
            results[name] = parse_events(plan[name]["events"])
    return results, params, table, (f_low, f_high)


def coldstart_case(run_events):
    """One coldstart run's times (s): {'cold': pgood to lock, 'exit': the standby's exit, 'relock':
    exit to lock, 'search': band-code changes and vt_lo or vt_hi rises after the exit}. cold is None
    when lock never came; relock and search are then None, as they are with no standby exit."""
    events = run_events["events"]
    t_cold = lock_time(run_events, "pgood", 1)
    exit_t = first_time(events, "stby_req", 0, first_time(events, "stby_req", 1, -1.0) or math.inf)
    got = {"cold": t_cold, "exit": exit_t, "relock": None, "search": None}
    if t_cold is None or exit_t is None:
        return got
    got["relock"] = lock_time(run_events, "stby_req", 0)
    got["search"] = code_changes(events, exit_t) + len(rises(events, "vt_lo", exit_t)) \
        + len(rises(events, "vt_hi", exit_t))
    return got


def figures(results):
    """The specification's figures from the scenarios' events, with notes."""
    notes, got = [], {}
    cold, relock, steps = [], [], []
    for n in N_ALL:
        r = results[f"coldstart_n{n}"]
        case = coldstart_case(r)
        t_cold, t_re, search = case["cold"], case["relock"], case["search"]
        if r["false_locks"]:
            notes.append(f"N = {n}: the lock flag was high off N f_ref ({r['false_locks']} of the checks' lock_freq"
                         " failures): no valid lock in the run; its cold start and relock count as never come")
            t_cold, t_re = None, None
        cold.append(t_cold)
        relock.append(t_re)
        steps.append(search)
        if t_cold is None:
            notes.append(f"N = {n}: no lock within {T_MAX_NS / 1e3:g} us of pgood"
                         + ("; afc_err raised" if rises(r["events"], "afc_err") else ""))
            continue
        band = level_at(r["events"], "band", math.inf)
        dlsb = level_at(r["events"], "dlsb", math.inf)
        notes.append(f"N = {n}: cold start {t_cold * 1e6:.3f} us, relock "
                     + (f"{t_re * 1e6:.3f} us" if t_re is not None else "none")
                     + f", band {band} dlsb {dlsb}, search signs after standby {search}")
    bound = T_MAX_NS / 1e3
    got["coldstart_us"] = worst(cold)
    got["relock_us"] = worst(relock)
    tested = [s for s in steps if s is not None]
    got["standby_search_steps"] = max(tested) if tested else None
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
        notes.append(f"lor: the lock flag was high off N f_ref ({r['false_locks']} of the checks' lock_freq failures):"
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
    for name in ("oor_low", "oor_high"):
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


ORDER = ["coldstart_us", "relock_us", "lor_periods", "lor_band_changes", "standby_search_steps",
         "oor_afc_error", "oor_false_locks"]


def main_scenarios(args):
    results, params, table, (f_low, f_high) = run_scenarios(args.params, args.tuning, args.folder, args.rtl)
    got, notes = figures(results)
    print(f"* model (real-number SystemVerilog, Icarus) around rtl/pll_ctrl, parameters {args.params}"
          f" (corner {params['corner']}), tuning table {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz")
    for note in notes:
        print(f"* {note}")
    for name in ORDER:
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
