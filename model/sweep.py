#!/usr/bin/env python3
"""The model's longer sweep (make sweep-model): cold start, relock after standby and the invariants
over a fixed set of cases at every corner, judged case by case, and the record docs/sweeps/model.md.

Each case is model/run.py's coldstart scenario (model/model_tb.sv around rtl/pll_ctrl, Icarus):
pgood, the band search and lock; standby for the case's length; its exit and the relock. With --dtc
(make sweep-model-dtc: the record docs/sweeps/model-dtc.md) each case runs with the DTC in the model's
reference path at its integer-mode code, as the core has it (model/dtc.sv on the DTC's table that the
model bench measured at that corner, dtc.csv in the set's folder; the DTC's and the comparator's keys
from its params.txt); without it, ref_d is the reference itself, as in model/run.py's integer
scenarios (signoff/pending, model_integer_dtc). The cases,
fixed (no case is ever dropped from the record):
  corners   tt, ss_hot, ff_cold, each on its own parameter set (params.txt and tuning.csv)
  N         10, 12, 14, 16
  phases    PHASES reference start phases, k / PHASES of a reference period (k = 0 .. PHASES - 1),
            each with its own fixed seed SEEDS[N] + SEED_STEP k (the ring's start phase and the
            divider's release latency); k = 0 is model/run.py's own cold start at that N
  standby   STANDBY_US: three lengths under the logic's KEPT_MAX (rtl/pll_ctrl.sv; the sub-sampling loop
            alone relocks) and one beyond it (the relock goes through the helper, rtl/stby.sv)
Each case is judged on (a case passes when every item holds):
  cold_start  pgood to the lock flag, at most the specification's cold_start limit
  relock      standby exit to the lock flag, at most the specification's relock limit (both limits
              are read from the locked table of the specification, the max of model.coldstart_us
              and model.relock_us)
  lock_held   the lock flag does not fall from its first rise until standby, nor after the relock
  band_kept   no band or dlsb change from standby entry to the end of the run
  no_search   no band-search step after the exit (no vt_lo or vt_hi rise, no code change)
  wake_path   the helper (fll_en) is enabled between the exit and the relock if and only if the
              standby lasted KEPT_MAX reference periods or more
  no_afc_err  afc_err never raised (every N f_ref lies inside the tuning range)
  no_lor      lor never raised (the reference runs throughout)
  checks      every assertion of the model and of its checks (model/checks.sv: lock only at N f_ref,
              band code held outside the search, the gate closed while the ring is stopped, ...)
              silent: the events file's `end failures=0`
An event that never came within the scenario's time-out (model/run.py's T_MAX_NS) is printed as a
lower bound (> the time-out) and fails; a case whose simulation, events file or parameter set can't
be read fails with that reason, and is never a pass.

Usage:
  python3 model/sweep.py --set tt=DIR --set ss_hot=DIR --set ff_cold=DIR [--folder DIR] [--out FILE]
                         [--jobs 3] [--bench-exit CORNER=RC ...] [--source CORNER=TEXT ...] [--dtc]
Exit 0 when every case passed, 1 when any case failed (after the record is written), 2 when the
sweep can't run at all (no limits, no logic, a build error).
"""
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run  # noqa: E402  (model/run.py: the scenarios' machinery)

CORNERS = ("tt", "ss_hot", "ff_cold")
PHASES = 8
SEED_STEP = 100
STANDBY_US = (0.5, 5.0, 35.0, 70.0)
JOBS = 3                     # Icarus runs at once
LIMITS = os.path.join(ROOT, "signoff", "coreclk.limits.toml")
LOGIC_TOP = os.path.join(ROOT, "rtl", "pll_ctrl.sv")
LIMIT_FIGURES = {"cold_start": "model.coldstart_us", "relock": "model.relock_us"}
ITEMS = ("cold_start", "relock", "lock_held", "band_kept", "no_search", "wake_path", "no_afc_err",
         "no_lor", "checks")
INVARIANTS = ITEMS[2:]


class SweepError(Exception):
    """The sweep can't run at all: exit 2."""


# ---- inputs -------------------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """{'cold_start': us, 'relock': us}: the max of the specification's rows on model.coldstart_us and
    model.relock_us in the locked table (the strictest where two rows give one). Fails on a missing
    file, a missing row or a row with no max."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the specification's limits {path}: {error}")
    got = {}
    for item, figure in LIMIT_FIGURES.items():
        rows = [row for row in table.get("spec", []) if row.get("figure") == figure]
        if not rows:
            raise SweepError(f"{path}: no row on {figure}")
        if any(not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool) for row in rows):
            raise SweepError(f"{path}: a row on {figure} has no numeric max")
        got[item] = float(min(row["max"] for row in rows))
    return got


def cases(corners=CORNERS, phases=PHASES, standby_us=STANDBY_US):
    """The fixed case list, in the record's order."""
    out = []
    for corner in corners:
        for n in run.N_ALL:
            for stby in standby_us:
                for k in range(phases):
                    out.append({"corner": corner, "n": n, "k": k, "phase": k / phases,
                                "seed": run.SEEDS[n] + SEED_STEP * k, "stby_us": stby,
                                "name": f"n{n}_s{stby:g}_p{k}"})
    return out


def check_standby(standby_us, kept_max, t_ref):
    """Each standby length lies clearly on one side of KEPT_MAX (10 % of it apart at least): the wake
    path the logic must take is then known (model/run.py's check)."""
    bound = kept_max * t_ref * 1e6
    try:
        run.check_standby([x * 1e3 for x in standby_us if x < bound], [x * 1e3 for x in standby_us if x >= bound],
                          kept_max, t_ref)
    except run.ModelError as error:
        raise SweepError(str(error)) from None


# ---- measurements of one case (product code, tested in tests/test_sweep_model.py) ----------------

def falls(events, name, after, before=math.inf):
    """Times in (after, before) at which a signal goes from 1 to not 1."""
    return [t for t, n, v in events
            if n == name and v != 1 and after < t < before and run.level_at(events, name, t) == 1]


def meets_max(value, limit):
    """A figure against a max limit: None (an event that never came, or no figure) never meets it."""
    return value is not None and math.isfinite(value) and value <= limit


def pick_worst(results, key):
    """(value, result) of the largest figure `key` over the results, None (never came, not measured)
    counting as the largest; the first such result in order on a tie."""
    if not results:
        raise SweepError(f"no case to take the worst {key} of")
    best = None
    for result in results:
        value = result[key]
        if best is None:
            best = (value, result)
        elif best[0] is not None and (value is None or value > best[0]):
            best = (value, result)
    return best


def error_lines(log_path, limit=4):
    """The first failed assertions' messages in a simulation log (without the source's location)."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError:
        return []
    found = re.findall(r"ERROR: .*?:\d+: (.*)", text)
    return found[:limit]


def judge(events_path, stby_us, limits, kept_max, log_path=None):
    """One case from its events file -> {'cold_us', 'relock_us', 'cold_note', 'relock_note', 'helper',
    'items': {item: bool}, 'reasons': [str]}. A time's note is '' (measured), 'time-out' (the event
    never came) or 'not measured'."""
    got = {"cold_us": None, "relock_us": None, "cold_note": "not measured", "relock_note": "not measured",
           "helper": None, "items": {item: False for item in ITEMS}, "reasons": []}
    reasons = got["reasons"]
    try:
        r = run.parse_events(events_path)
        if r["scenario"] != "coldstart":
            raise run.ModelError(f"{events_path}: scenario {r['scenario']}, not coldstart")
        times = run.coldstart_case(r)
    except run.ModelError as error:
        reasons.append(f"events: {error}")
        return got
    events = r["events"]
    bound = run.T_MAX_NS / 1e3
    timeouts = [v for _, n, v in events if n == "timeout"]
    enter = run.first_time(events, "stby_req", 1, -1.0)
    exit_t = times["exit"]
    if times["cold"] is None:
        got["cold_note"] = "time-out"
        reasons.append(f"cold_start: no lock within {bound:g} us of pgood (a lower bound)")
    else:
        got["cold_us"], got["cold_note"] = times["cold"] * 1e6, ""
    if times["cold"] is not None and exit_t is None:
        reasons.append("relock: no standby exit in the run")
    elif times["cold"] is None:
        reasons.append("relock: not measured (no lock before standby)")
    elif times["relock"] is None:
        got["relock_note"] = "time-out"
        reasons.append(f"relock: no lock within {bound:g} us of the standby exit (a lower bound)")
    else:
        got["relock_us"], got["relock_note"] = times["relock"] * 1e6, ""
    items = got["items"]
    for item, value in (("cold_start", got["cold_us"]), ("relock", got["relock_us"])):
        items[item] = meets_max(value, limits[item])
        if value is not None and not items[item]:
            reasons.append(f"{item}: {value:.3f} us over the specification's {limits[item]:g} us")
    afc = run.rises(events, "afc_err")
    items["no_afc_err"] = not afc
    if afc:
        reasons.append(f"no_afc_err: afc_err raised at {afc[0] * 1e6:.3f} us")
    lor = run.rises(events, "lor")
    items["no_lor"] = not lor
    if lor:
        reasons.append(f"no_lor: lor raised at {lor[0] * 1e6:.3f} us")
    items["checks"] = r["failures"] == 0
    if r["failures"]:
        reasons.append(f"checks: {r['failures']} failed check(s)"
                       + ("".join(f"; {m}" for m in error_lines(log_path)) if log_path else ""))
    if times["cold"] is None or exit_t is None or enter is None:
        reasons.append("invariants after standby not judged (no lock or no standby)")
        return got
    t_lock = run.first_time(events, "pgood", 1, -1.0) + times["cold"]
    t_relock = exit_t + times["relock"] if times["relock"] is not None else math.inf
    early = falls(events, "lock", t_lock, enter)
    late = falls(events, "lock", t_relock) if times["relock"] is not None else []
    items["lock_held"] = not early and not late and times["relock"] is not None
    if early or late:
        reasons.append(f"lock_held: the lock flag fell {len(early) + len(late)} time(s) while it should hold")
    changes = run.code_changes(events, enter)
    items["band_kept"] = changes == 0
    if changes:
        reasons.append(f"band_kept: {changes} band or dlsb change(s) after standby entry")
    items["no_search"] = times["search"] == 0
    if times["search"]:
        reasons.append(f"no_search: {times['search']} search sign(s) after the exit")
    stby_s = exit_t - enter
    long_stby = stby_s >= kept_max * r["t_ref"]
    helper = bool(run.rises(events, "fll_en", exit_t, t_relock))
    got["helper"] = helper
    items["wake_path"] = helper == long_stby
    if not items["wake_path"]:
        reasons.append(f"wake_path: standby {stby_s * 1e6:.3g} us ({'at least' if long_stby else 'under'}"
                       f" KEPT_MAX = {kept_max} periods) relocked {'through' if helper else 'without'} the helper")
    if abs(stby_s * 1e6 - stby_us) > 0.05 * stby_us:
        reasons.append(f"standby lasted {stby_s * 1e6:.3g} us, not the case's {stby_us:g} us")
    if timeouts and not reasons:
        reasons.append("the run recorded a time-out: " + ", ".join(timeouts))
    return got


def passed(result):
    return not result["reasons"] and all(result["items"].values())


def show_time(value, note):
    """A time for the record: 'x.xxx', '> T (time-out)' (a lower bound) or 'not measured'."""
    if value is not None:
        return f"{value:.3f}"
    if note == "time-out":
        return f"> {run.T_MAX_NS / 1e3:g} (time-out)"
    return "not measured"


# ---- running ------------------------------------------------------------------------------------

def load_sets(sets, dtc=False):
    """{corner: (params_path, tuning_path, params, table, None, dtc_path)} or, for a set that can't be
    read, {corner: (.., .., None, None, reason, ..)}: that corner's cases then fail with the reason. With
    dtc, dtc_path is the set's dtc.csv (the DTC's table, read whole) and its params.txt must hold the
    DTC's and the comparator's keys (model/run.py's SSC_KEYS), else the set can't be used; without it,
    dtc_path is None."""
    out = {}
    for corner in CORNERS:
        folder = sets.get(corner)
        if folder is None:
            out[corner] = (None, None, None, None, f"no parameter set given for {corner}", None)
            continue
        params_path = os.path.abspath(os.path.join(folder, "params.txt"))
        tuning_path = os.path.abspath(os.path.join(folder, "tuning.csv"))
        try:
            params = run.read_params(params_path)
            table = run.read_tuning(tuning_path, params)
            if params["corner"] != corner:
                raise run.ModelError(f"{params_path} is of corner {params['corner']}, not {corner}")
            dtc_path = None
            if dtc:
                dtc_path = os.path.abspath(os.path.join(folder, "dtc.csv"))
                run.read_dtc(dtc_path)
                try:
                    run.params_file.read_params(params_path, list(run.SSC_KEYS))
                except run.params_file.ParamsError as error:
                    raise run.ModelError(f"the DTC's keys: {error}")
        except run.ModelError as error:
            out[corner] = (params_path, tuning_path, None, None, f"parameter set: {error}", None)
            continue
        out[corner] = (params_path, tuning_path, params, table, None, dtc_path)
    return out


def run_case(vvp, case, sets, folder, limits, kept_max):
    params_path, tuning_path, params, _, reason, dtc_path = sets[case["corner"]]
    result = dict(case)
    if reason:
        result.update(judge(os.path.join(folder, "none"), case["stby_us"], limits, kept_max))
        result["reasons"] = [reason]
        return result
    sub = os.path.join(folder, case["corner"])
    os.makedirs(sub, exist_ok=True)
    events = os.path.join(sub, case["name"] + ".events")
    if os.path.exists(events):
        os.remove(events)
    args = run.scenario_args(params_path, tuning_path, "coldstart", case["n"], case["seed"], events,
                             stby_ns=f"{case['stby_us'] * 1e3:g}", ref_phase=f"{case['phase']:.6f}",
                             **({"dtc": dtc_path} if dtc_path else {}))
    try:
        run.simulate(vvp, args, sub, case["name"])
    except run.ModelError as error:
        result.update(judge(events, case["stby_us"], limits, kept_max))
        result["reasons"] = [f"simulation: {' '.join(str(error).split())}"] + result["reasons"]
        return result
    result.update(judge(events, case["stby_us"], limits, kept_max, os.path.join(sub, case["name"] + ".log")))
    return result


def sweep(sets, folder, jobs, limits, kept_max, plan):
    """Every case of plan; returns the results in plan's order."""
    folder = os.path.abspath(folder)
    vvp = run.build(folder, "model_tb", rtl=os.path.join(ROOT, "rtl"))
    order = sorted(range(len(plan)), key=lambda i: -plan[i]["stby_us"])   # the longest runs first
    results = [None] * len(plan)
    done = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        jobs_of = {pool.submit(run_case, vvp, plan[i], sets, folder, limits, kept_max): i for i in order}
        for job in concurrent.futures.as_completed(jobs_of):
            i = jobs_of[job]
            results[i] = job.result()
            done += 1
            r = results[i]
            print(f"[{done}/{len(plan)}] {r['corner']} {r['name']}: cold {show_time(r['cold_us'], r['cold_note'])},"
                  f" relock {show_time(r['relock_us'], r['relock_note'])}, {'pass' if passed(r) else 'FAIL'}",
                  flush=True)
    return results


# ---- the record ----------------------------------------------------------------------------------

def where(result):
    return (f"{result['corner']}, N = {result['n']}, phase {result['k']}/{PHASES}, standby {result['stby_us']:g} us")


def plain(text):
    """A reason as the record gives it: paths relative to the project's root."""
    return text.replace(ROOT + os.sep, "")


def report(results, meta, limits, kept_max):
    """docs/sweeps/model.md's text."""
    dtc = meta.get("dtc", False)
    lines = ["# The model's sweep" + (" with the DTC in the reference path" if dtc else "")
             + ": cold start, relock and invariants", "",
             f"<!-- generated by model/sweep.py ({meta['command']}); do not edit by hand -->", "",
             f"Generated by `model/sweep.py` from the run `{meta['command']}` on commit {meta['commit']}"
             f"{meta['tree']}, {meta['date']}; {meta['simulator']}; the sweep took {meta['elapsed']}.",
             "The model is the real-number SystemVerilog model around the real logic (rtl/pll_ctrl), the same",
             "machinery as the model bench's scenarios (model/run.py); every figure here is the model's."]
    if dtc:
        lines += ["The DTC is in the model's reference path, at the integer-mode code that the logic gives it, as the",
                  "core has it: model/dtc.sv on the DTC's table that the model bench measured at each corner (dtc.csv,",
                  "both edges), between the reference and both the pulser and the helper's detector (model/run.py's",
                  "integer scenarios, which the sign-off's rows read, run without it: signoff/pending, model_integer_dtc)."]
    else:
        lines += ["The DTC is left out of the model's reference path (ref_d is the reference itself), as in",
                  "model/run.py's integer scenarios; `make sweep-model-dtc` runs the same cases with it (docs/sweeps/model-dtc.md)."]
    lines += ["", "Parameter sets (params.txt and tuning.csv" + (", and dtc.csv," if dtc else "")
              + " of the block benches at each corner):", ""]
    for corner in CORNERS:
        lines.append(f"- {corner}: {plain(meta['sources'][corner])}")
    lines += ["", f"Cases: at each of the {len(CORNERS)} corners, N = {', '.join(str(n) for n in run.N_ALL)}; "
              f"{PHASES} reference start phases (k/{PHASES} of a reference period, k = 0 to {PHASES - 1}, seed "
              f"SEEDS[N] + {SEED_STEP} k, SEEDS[N] being model/run.py's cold-start seeds "
              f"{', '.join(f'{s}' for s in run.SEEDS.values())}); standby of "
              f"{', '.join(f'{s:g}' for s in STANDBY_US)} us (the logic's KEPT_MAX is {kept_max} reference periods, "
              f"{kept_max * 20e-3:g} us at 50 MHz: a shorter standby relocks on the sub-sampling loop alone, a "
              f"longer one through the helper). {len(results)} cases, one Icarus run each, {meta['jobs']} at once.",
              "",
              f"Limits, the specification's (read from its locked table): cold start (pgood to lock) at most "
              f"{limits['cold_start']:g} us, relock (standby exit to lock) at most {limits['relock']:g} us. "
              "Invariants judged in each case: the lock flag held (from its rise to standby, and after the "
              "relock), no band or dlsb change from standby on, no band-search step after the exit, the wake "
              "path that the standby's length calls for (helper enabled if and only if the standby lasted "
              "KEPT_MAX periods or more), no afc_err, no lor, and every assertion of the model and of its "
              f"checks silent. A time that never came within the scenario's {run.T_MAX_NS / 1e3:g} us time-out is "
              "printed as a lower bound (> the time-out) and fails. The model bench's own relock figure "
              f"(model/run.py, relock_us) is the worst of the standbys of "
              f"{', '.join(f'{ns / 1e3:g}' for ns in run.STANDBYS_NS)} us in turn in one run at each N, phase 0.", ""]
    failed = [r for r in results if not passed(r)]
    lines += [f"Result: {len(results) - len(failed)} of {len(results)} cases passed every item; {len(failed)} failed"
              + (" (listed below)." if failed else "."), ""]
    lines += ["## Worst of each figure", "", "| corner | cold start worst (us) | where | relock worst (us) | where |",
              "|---|---|---|---|---|"]
    for corner in CORNERS + ("all",):
        rows = [r for r in results if corner == "all" or r["corner"] == corner]
        if not rows:
            continue
        cold, at_cold = pick_worst(rows, "cold_us")
        relock, at_relock = pick_worst(rows, "relock_us")
        lines.append(f"| {corner} | {show_time(cold, at_cold['cold_note'])} | {where(at_cold)} "
                     f"| {show_time(relock, at_relock['relock_note'])} | {where(at_relock)} |")
    lines.append("")
    for corner in CORNERS:
        rows = [r for r in results if r["corner"] == corner]
        if not rows:
            continue
        lines += [f"## {corner}", "",
                  f"Worst over the {PHASES} phases of each row, and the count of cases that met each limit and "
                  "held every invariant.", "",
                  "| N | standby (us) | cold start worst (us) | at phase | cold start met | relock worst (us) "
                  "| at phase | relock met | wake path | invariants held | passed |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for n in run.N_ALL:
            for stby in STANDBY_US:
                group = [r for r in rows if r["n"] == n and r["stby_us"] == stby]
                if not group:
                    continue
                cold, at_cold = pick_worst(group, "cold_us")
                relock, at_relock = pick_worst(group, "relock_us")
                helpers = {r["helper"] for r in group}
                path = ", ".join(sorted({"helper" if h else "no helper" if h is False else "not judged"
                                         for h in helpers}))
                held = sum(all(r["items"][item] for item in INVARIANTS) for r in group)
                lines.append(f"| {n} | {stby:g} | {show_time(cold, at_cold['cold_note'])} | {at_cold['k']} "
                             f"| {sum(r['items']['cold_start'] for r in group)}/{len(group)} "
                             f"| {show_time(relock, at_relock['relock_note'])} | {at_relock['k']} "
                             f"| {sum(r['items']['relock'] for r in group)}/{len(group)} | {path} "
                             f"| {held}/{len(group)} | {sum(passed(r) for r in group)}/{len(group)} |")
        lines.append("")
    lines += ["## Failed cases", ""]
    if not failed:
        lines += ["None.", ""]
    else:
        lines += ["| case | cold start (us) | relock (us) | reasons |", "|---|---|---|---|"]
        for r in failed:
            lines.append(f"| {where(r)} | {show_time(r['cold_us'], r['cold_note'])} "
                         f"| {show_time(r['relock_us'], r['relock_note'])} | {plain('; '.join(r['reasons'])).replace('|', '/')} |")
        lines.append("")
    lines += ["## Every case", "",
              "| corner | N | standby (us) | phase | seed | cold start (us) | relock (us) | wake path | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        path = "helper" if r["helper"] else "no helper" if r["helper"] is False else "not judged"
        lines.append(f"| {r['corner']} | {r['n']} | {r['stby_us']:g} | {r['k']}/{PHASES} | {r['seed']} "
                     f"| {show_time(r['cold_us'], r['cold_note'])} | {show_time(r['relock_us'], r['relock_note'])} "
                     f"| {path} | {'pass' if passed(r) else 'FAIL'} |")
    lines.append("")
    return "\n".join(lines)


def git(*args):
    result = subprocess.run(["git"] + list(args), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                            text=True)
    if result.returncode != 0:
        raise SweepError(f"git {' '.join(args)} failed")
    return result.stdout.strip()


def pairs(items, what):
    out = {}
    for item in items or []:
        if "=" not in item:
            raise SweepError(f"{what}: expected CORNER=VALUE, got {item!r}")
        key, value = item.split("=", 1)
        if key not in CORNERS:
            raise SweepError(f"{what}: unknown corner {key!r}")
        out[key] = value
    return out


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--set", action="append", required=True, help="CORNER=FOLDER with params.txt and tuning.csv")
    parser.add_argument("--source", action="append", help="CORNER=TEXT: where that parameter set came from")
    parser.add_argument("--bench-exit", action="append", help="CORNER=RC: the exit status of the model bench that wrote it")
    parser.add_argument("--folder", default=None, help="the runs' folder (default: build/sweep-model/sim, or"
                        " build/sweep-model-dtc/sim with --dtc)")
    parser.add_argument("--out", default=None, help="the record (default: docs/sweeps/model.md, or"
                        " docs/sweeps/model-dtc.md with --dtc)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--command", default=None, help="the command named in the record (default: make sweep-model,"
                        " or make sweep-model-dtc with --dtc)")
    parser.add_argument("--dtc", action="store_true", help="the DTC in the reference path: each set's dtc.csv")
    args = parser.parse_args(argv)
    name = "model-dtc" if args.dtc else "model"
    if args.command is None:
        args.command = f"make sweep-{name}"
    if args.folder is None:
        args.folder = os.path.join(ROOT, "build", f"sweep-{name}", "sim")
    if args.out is None:
        args.out = os.path.join(ROOT, "docs", "sweeps", f"{name}.md")
    if args.jobs < 1:
        raise SweepError("--jobs must be at least 1")
    began = time.monotonic()
    limits = read_limits()
    try:
        kept_max = run.read_kept_max(LOGIC_TOP)
    except run.ModelError as error:
        raise SweepError(str(error)) from None
    check_standby(STANDBY_US, kept_max, 1.0 / 50e6)
    sets = load_sets(pairs(args.set, "--set"), dtc=args.dtc)
    sources = pairs(args.source, "--source")
    exits = pairs(args.bench_exit, "--bench-exit")
    meta = {"command": args.command, "jobs": args.jobs, "sources": {}, "dtc": args.dtc}
    for corner in CORNERS:
        params = sets[corner][2]
        text = sources.get(corner, "given to the sweep")
        if corner in exits:
            text += f"; that model bench exited {exits[corner]} (its rows are the sign-off's to judge, not this sweep's)"
        if params is not None:
            text += f"; params.txt of corner {params['corner']}, {params['vdd']:g} V, {params['temp']:g} C"
        else:
            text += f"; NOT USABLE: {sets[corner][4]} (every case of this corner fails)"
        meta["sources"][corner] = text
    version = subprocess.run(["vvp", "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    meta["simulator"] = version.stdout.splitlines()[0] if version.stdout else "vvp (no version printed)"
    meta["commit"] = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    meta["tree"] = " with uncommitted changes in the working tree" if dirty else ""
    meta["date"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    plan = cases()
    try:
        results = sweep(sets, args.folder, args.jobs, limits, kept_max, plan)
    except run.ModelError as error:
        raise SweepError(str(error))
    meta["elapsed"] = f"{(time.monotonic() - began) / 60:.1f} minutes"
    return write_record(args.out, results, meta, limits, kept_max)


def write_record(path, results, meta, limits, kept_max):
    """Writes the record; 0 when every case passed, else 1."""
    failed = sum(not passed(r) for r in results)
    text = report(results, meta, limits, kept_max)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"* sweep: {len(results) - failed} of {len(results)} cases passed; {failed} failed; record {path}")
    return int(failed > 0)


def cli():
    """main, with a sweep that can't run at all exiting 2."""
    try:
        return main(sys.argv[1:])
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(cli())
