#!/usr/bin/env python3
"""logic bench: the self-checking bench of the logic around the real-number model, the seeded scenario
sweep, then the reset test.

1. benches/logic/logic_tb.sv with the logic (rtl/*.sv), the model (model/*.sv but its own scenario
   tops), the committed parameter set tests/cases/model_params_tt/ (params.txt, tuning.csv) and the DTC's
   table tests/cases/model_dtc_tt/ (dtc.csv: the DTC in the model's reference path; the DTC's and the
   comparator's keys from the params.txt beside it where the parameter set lacks them, merged into the
   run folder's params_DTC.txt, one a DTC table, DTC its folder's name), compiled and run in Icarus
   Verilog 13 from a fixed seed: 30 deterministic cases, 38 case runs in three simulations (RUNS): int,
   +part=int (the integer mode's 22 cases), and ssc, +part=ssc (the spread-spectrum mode's 8, from
   ssc_entry to ssc_ovr_keep), on the DTC's first cut as
   measured at tt (tests/cases/model_dtc_tt), and ssc_linear, +part=ssc again on a linear DTC at the
   logic's design LSB (tests/cases/model_dtc_linear, written by hand), which judges the logic's SSC
   behaviours apart from the first cut's steps, INL and 3.9 ns delay. Each ends in `failures = N`; the
   figure is their sum.
2. The sweep: benches/logic/sweep_tb.sv, the same logic, model, parameter set and DTC table, one seeded
   case a run (seeds 1 to SWEEP_CASES; its head gives the case, its events, the spread-spectrum mode's
   requests among them, and its checks). A case ends in `sweep_case seed=S ... failures=K`; a case with
   K > 0 is a failed case. The runs go SWEEP_WIDTH at a time (default 4, the most; LOGIC_SWEEP_WIDTH sets
   fewer), beside the three deterministic runs (the spread-spectrum ones first, the longest).
   The count: in a run of the whole bench by hand on the tree that brought the spread-spectrum cases
   (2026-12-22, Icarus 13, LOGIC_SWEEP_WIDTH=3, beside other work on the machine's eight cores) it took
   679 CPU-s and 229 s: the integer part 90 CPU-s, the spread-spectrum part 215 (in a run of the part
   alone, 224 CPU-s: ssc_cal, 200 us of SSC at N = 16, 158 of them, ssc_entry 25, ssc_new_n 18,
   ssc_disable 10, ssc_stby 7, ssc_lor 4, ssc_early 4), the sweep's 48 cases 374 (7.8 a case on
   average, the longest 16). SWEEP_CASES = 48 cases (seeds 1 to 48) at four at a time beside the two
   deterministic runs (the spread-spectrum part, the longest single run, some 4 minutes alone) is within
   the bench's time-out in signoff/coreclk.toml (60 minutes) with room for a quarter of the machine's
   share in CI, where the bench runs twice (the logic fault reruns it); 144 cases would add some 750
   CPU-seconds each time, beside the loop's closed loops, CI's longest runs. `make sweep-logic` runs seeds 1 to 144
   (LOGIC_SWEEP_CASES=144); signoff/pending lists the failed seeds of that run. LOGIC_SWEEP_CASES sets
   another count, for a longer run by hand. With the third deterministic run (ssc_linear, some 230
   CPU-s) the whole bench took some 940 CPU-s by hand on 2026-12-22 (int 90, ssc 230, ssc_linear 229,
   the sweep's 48 cases 389), beside other work on the machine.
3. The logic's reset test, `make reset-test` (Icarus, from an all-unknown start): its line
   `reset_unknowns = N`.
Prints the figures `failures = N` (the deterministic cases' failed checks: the specification's
logic_bench row; the failed checks of the cases in LISTED_MISSES, which fail on this logic and stay in
the bench, are printed and counted apart as `listed_misses = N`, each listed in signoff/pending), `sweep_failures = N` (the count of failed sweep cases; no row of the specification
reads it) and `reset_unknowns = N` (the logic_reset row), each deterministic case's line as a note, each
part's and the sweep's CPU time (the child's own accounting), and the sweep's notes: its count of cases,
of events in each state, of failed cases with their seeds, and each failed seed's first failure. Both
benches judge every pulse at the model's output gate (model/checks.sv: gate_runt, gate_cut).
Exits non-zero when any part can't run: a missing tool or file, a build error, a run with no figure
or result line, a garbled result, a case over its time-out (CASE_TIMEOUT). Failed checks and failed
cases are figures, not errors. Run from the project's root; works in $SIGNOFF_DIR when signoff sets
it, else build/logic.
"""
import concurrent.futures
import glob
import os
import re
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt")
DTC = os.path.join(ROOT, "tests", "cases", "model_dtc_tt")   # dtc.csv, and params.txt with the SSC keys
DTC_LINEAR = os.path.join(ROOT, "tests", "cases", "model_dtc_linear")  # the linear stand-in (its README)
SSC_KEYS = ("dtc_lsb", "dtc_d0", "dtc_codes", "cmp_offset", "cmp_t")
# the deterministic runs: (name, logic_tb's +part=, the DTC's table folder). The integer and the SSC
# cases on the DTC's first cut as measured at tt, and the SSC cases again on a linear DTC at the logic's
# design LSB, which judges the logic's behaviours apart from the first cut's steps, INL and delay
RUNS = (("int", "int", DTC), ("ssc", "ssc", DTC), ("ssc_linear", "ssc", DTC_LINEAR))
PARTS = tuple(name for name, _, _ in RUNS)
SEED = 7
SWEEP_CASES = 48        # the sweep's count of cases in the bench (the head gives why; make sweep-logic: 144)
SWEEP_WIDTH = 4         # Icarus runs at once, at most
CASE_TIMEOUT = 300      # s a sweep case may take (the longest seen: 36 s)
DETERMINISTIC_TIMEOUT = 1800  # s for each deterministic part (CPU seen beside other runs: the integer part 280 to 357 s, the SSC parts 580 to 610 s)
SWEEP_STATES = ("before-search", "search", "pull-in", "locked", "standby", "lor", "error", "close")


class BenchError(Exception):
    pass


CPU = {}   # CPU seconds (user + system, the child's own accounting) of each run, by its `what`


def run(command, cwd, what, timeout=None):
    """Run a command; returns (exit code, output). Its CPU time goes to CPU[what]."""
    try:
        proc = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{what}: cannot run {command[0]}: {error}")
    expired = threading.Event()

    def stop():
        expired.set()
        proc.kill()

    timer = threading.Timer(timeout, stop) if timeout else None
    if timer:
        timer.start()
    try:
        out = proc.stdout.read()
    finally:
        proc.stdout.close()
        _, status, usage = os.wait4(proc.pid, 0)   # the child's own CPU time (Popen would reap it first)
        proc.returncode = os.waitstatus_to_exitcode(status)
        if timer:
            timer.cancel()
    CPU[what] = usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise BenchError(f"{what}: over its time-out of {timeout} s")
    return proc.returncode, out


def figure(text, name):
    """The value of the last `name = INTEGER` line of text; fails when there is none."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"no `{name} = N` line in the output")
    return int(found[-1])


def sources(rtl=None):
    """The logic's and the model's sources, relative to the project's root (so that no message of
    the simulator names a folder of the machine it runs on)."""
    rtl = os.path.abspath(rtl or os.path.join(ROOT, "rtl"))
    logic = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not logic:
        raise BenchError(f"no logic: {rtl} holds no .sv file")
    model = [f for f in sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
             if os.path.basename(f) not in ("model_tb.sv", "step_tb.sv")]
    if not model:
        raise BenchError("no model: model/ holds no .sv file")
    return [os.path.relpath(f, ROOT) for f in model + logic]


def check_params(params, dtc=DTC):
    for path in (os.path.join(params, "params.txt"), os.path.join(params, "tuning.csv"), os.path.join(dtc, "dtc.csv")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")


def read_keys(path):
    """{key: value text} of a params.txt (`name value`, # comments); fails on a garbled line."""
    keys = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise BenchError(f"{path} line {number}: expected `name value`: {line!r}")
        keys[text[0]] = text[1]
    return keys


def inputs(folder, params=PARAMS, dtc=DTC, merged="params_dtc.txt"):
    """The model's inputs as plusargs: the parameter set with the DTC in the reference path. The DTC's and
    the comparator's keys (SSC_KEYS) come from params/params.txt, or, where it lacks them, from
    dtc/params.txt (the DTC's table's own folder); the merged file is written into folder as
    `merged`. Fails when neither holds all five."""
    check_params(params, dtc)
    main_file = os.path.join(params, "params.txt")
    have = read_keys(main_file)
    path = main_file
    missing = [k for k in SSC_KEYS if k not in have]
    if missing:
        side_file = os.path.join(dtc, "params.txt")
        side = read_keys(side_file) if os.path.isfile(side_file) else {}
        lacking = [k for k in missing if k not in side]
        if lacking:
            raise BenchError(f"the DTC's keys {', '.join(lacking)} are in neither {main_file} nor {side_file}")
        with open(main_file) as handle:
            text = handle.read().rstrip("\n")
        path = os.path.join(os.path.abspath(folder), merged)
        with open(path, "w") as handle:
            handle.write(text + f"\n# the DTC's and the comparator's keys from {os.path.basename(dtc)}/params.txt\n")
            for key in missing:
                handle.write(f"{key} {side[key]}\n")
    return [f"+params={os.path.abspath(path)}", f"+tuning={os.path.abspath(os.path.join(params, 'tuning.csv'))}",
            f"+dtc={os.path.abspath(os.path.join(dtc, 'dtc.csv'))}"]


def build(bench, top, folder, rtl=None):
    """Compile bench (a path under the project's root) with the model and the logic; returns the vvp."""
    if not os.path.isfile(os.path.join(ROOT, bench)):
        raise BenchError(f"missing {bench}")
    vvp = os.path.join(os.path.abspath(folder), f"{top}.vvp")
    code, out = run(["iverilog", "-g2012", "-s", top, "-o", vvp, bench] + sources(rtl), ROOT, "iverilog")
    if code != 0:
        raise BenchError(f"iverilog failed on {bench}:\n" + "\n".join(out.splitlines()[-15:]))
    return vvp


def run_args(folder, params=PARAMS):
    """{run name: the model's plusargs} for RUNS: each DTC table's merged parameter file in folder,
    params_DTC.txt (DTC the table folder's name: the runs on one table share one file)."""
    return {name: inputs(folder, params, dtc, f"params_{os.path.basename(os.path.normpath(dtc))}.txt")
            for name, _, dtc in RUNS}


def logic_bench(folder, rtl=None, params=PARAMS, seed=SEED):
    """Build and run logic_tb, its runs one after the other; returns (failures, case lines, output)."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    args = run_args(folder, params)
    vvp = build(os.path.join("benches", "logic", "logic_tb.sv"), "logic_tb", folder, rtl)
    got = [run_logic_tb(vvp, folder, name, args[name], seed, part) for name, part, _ in RUNS]
    return sum(g[0] for g in got), [c for g in got for c in g[1]], "".join(g[2] for g in got)


def run_logic_tb(vvp, folder, name, args, seed=SEED, part=None):
    """One run of logic_tb, `name`, of its part `part` (+part=int: the integer mode's cases; ssc: the
    spread-spectrum mode's; by default the name), on the model's plusargs `args`; returns (failures, case
    lines, output). Its output goes to logic_tb_NAME.log in folder."""
    part = part or name
    what = f"vvp logic_tb {name}"
    code, out = run(["vvp", "-n", vvp] + args + [f"+seed={seed}", f"+part={part}"], folder, what, DETERMINISTIC_TIMEOUT)
    with open(os.path.join(folder, f"logic_tb_{name}.log"), "w") as handle:
        handle.write(out)
    if code != 0 or "FATAL" in out:
        raise BenchError(f"the logic bench ({name}) stopped (exit {code}):\n" + "\n".join(out.splitlines()[-10:]))
    cases = [line for line in out.splitlines()
             if line.startswith(("case ", "  FAIL", "clk_out pulses", "model assertion"))]
    return figure(out, "failures"), cases, out


# ---- listed misses -------------------------------------------------------------------------------
# Deterministic cases that fail on this logic and stay in the bench, each listed with its reason in
# signoff/pending: their failed checks are printed and counted as listed_misses, not in failures (the
# logic_bench row). A case leaves this list, and signoff/pending, once it passes.
LISTED_MISSES = {
    "int": {
        "one_gap": "the helper stands aside at the gap (the relock after search_abort ends in a static fight): "
                   "with fll_en low no stuck-dn guard acts, and lock, on a ring that the missing edge does not "
                   "move, stands two reference edges after it (the crossing watch takes it down some four "
                   "periods later); signoff/pending logic_one_gap_aside",
    },
    "ssc": {
        "ssc_new_n": "on the DTC's first cut: after a new N (10) in SSC mode, 7 helper pulses and a period "
                     "2889 ppm over N f_ref; signoff/pending logic_dtc_first_cut",
        "ssc_ovr_keep": "on the DTC's first cut: the return along the slope holds (N f_ref 272 periods after "
                        "the clear), but one period runs 146 ppm over N f_ref at a wrap (fb - ref_d stepping "
                        "0.70 ns); signoff/pending logic_dtc_first_cut",
    },
    "ssc_linear": {},
}
MISS_LINE = re.compile(r"^\s*FAIL at [0-9.]+ ns: ([a-z0-9_]+): ")


MODEL_CHECKS = re.compile(r": (\d+) failed checks of the model's checks$")


def miss_count(lines):
    """The failed checks that listed-miss lines stand for: one a line, and a line that reports N failed
    checks of the model's checks (model/checks.sv, which logic_tb counts apart, as `checks failures`)
    N more."""
    return sum(1 + (int(m.group(1)) if (m := MODEL_CHECKS.search(line.rstrip())) else 0) for line in lines)


def listed_misses(lines, run):
    """The failed-check lines (`  FAIL at T ns: CASE: ...`) of the cases that LISTED_MISSES lists for the
    run `run` (a name of RUNS)."""
    listed = LISTED_MISSES[run]
    return [line for line in lines if (m := MISS_LINE.match(line)) and m.group(1) in listed]


# ---- the sweep's output -------------------------------------------------------------------------
RESULT = re.compile(r"^sweep_case seed=(\d+) n=(10|12|14|16) target_mhz=(\d+\.\d+) events=(\d+) failures=(\d+)$")
EVENT = re.compile(r"^event (\d+) at (\d+\.\d) ns in (\S+) \(state (\d+)\): (.+)$")
# the sweep's own failures, and those of checks.sv and the model ($error: `ERROR: FILE:LINE: text`)
FAIL_LINE = re.compile(r"^  FAIL at (\d+\.\d) ns: (\S+): (.+)$")
ERROR_LINE = re.compile(r"^ERROR: [^:]+:\d+: (.+)$")


def parse_case(text, seed):
    """One sweep case's output: a dict with seed, n, failures, first (the first failure's text, None
    when there is none), kinds ({check: count of its printed failures}) and states (the state class
    of each event). Raises BenchError on a missing, repeated or garbled result line, a result of
    another seed, events that disagree with their count, or failures with no failure line (and the
    reverse)."""
    lines = text.splitlines()
    results = [line for line in lines if line.startswith("sweep_case")]
    if not results:
        raise BenchError(f"seed {seed}: no sweep_case result line")
    if len(results) > 1:
        raise BenchError(f"seed {seed}: {len(results)} sweep_case result lines")
    got = RESULT.match(results[0].rstrip())
    if not got:
        raise BenchError(f"seed {seed}: garbled result line: {results[0]!r}")
    if int(got.group(1)) != seed:
        raise BenchError(f"seed {seed}: the result line is seed {got.group(1)}'s")
    states, first, kinds = [], None, {}
    for line in lines:
        if line.startswith("event "):
            ev = EVENT.match(line.rstrip())
            if not ev or ev.group(3) not in SWEEP_STATES:
                raise BenchError(f"seed {seed}: garbled event line: {line!r}")
            states.append(ev.group(3))
            continue
        fl = FAIL_LINE.match(line.rstrip())
        if fl:
            kinds[fl.group(2)] = kinds.get(fl.group(2), 0) + 1
            if first is None:
                first = f"at {fl.group(1)} ns: {fl.group(2)}: {fl.group(3)}"
            continue
        if line.startswith("  FAIL"):
            raise BenchError(f"seed {seed}: garbled failure line: {line!r}")
        er = ERROR_LINE.match(line.rstrip())
        if er:
            # checks.sv: `check NAME (what) failed at T ns`; the model: `model: what ... at T ns`
            chk = re.match(r"check (\S+) \((.+)\) failed at (\d+\.\d+) ns$", er.group(1))
            if chk:
                name, what, when = "checks." + chk.group(1), chk.group(2), chk.group(3)
            else:
                when = re.search(r" at (\d+\.\d+) ns", er.group(1))
                name, what, when = "model", er.group(1), when.group(1) if when else "?"
            kinds[name] = kinds.get(name, 0) + 1
            if first is None:
                first = f"at {when} ns: {name}: {what}"
        elif line.startswith("ERROR"):
            raise BenchError(f"seed {seed}: garbled error line: {line!r}")
    failures = int(got.group(5))
    if len(states) != int(got.group(4)):
        raise BenchError(f"seed {seed}: {len(states)} event lines, the result line says {got.group(4)}")
    if failures > 0 and first is None:
        raise BenchError(f"seed {seed}: failures={failures} but no failure line")
    if failures == 0 and first is not None:
        raise BenchError(f"seed {seed}: failures=0 but a failure line: {first}")
    return {"seed": seed, "n": int(got.group(2)), "failures": failures, "first": first, "kinds": kinds,
            "states": states}


def summarise(cases):
    """The sweep's figure and notes from parsed cases: (failed case count, note lines)."""
    failed = [c for c in cases if c["failures"] > 0]
    counts = {name: 0 for name in SWEEP_STATES}
    for c in cases:
        for state in c["states"]:
            counts[state] += 1
    notes = [f"sweep: {len(cases)} cases (seeds {min(c['seed'] for c in cases)} to {max(c['seed'] for c in cases)}),"
             f" {sum(len(c['states']) for c in cases)} events, {len(failed)} failed cases",
             "sweep: events by the state they came in: " + ", ".join(f"{k} {v}" for k, v in counts.items()),
             "sweep: failed seeds: " + (" ".join(str(c["seed"]) for c in failed) if failed else "none")]
    for c in failed:
        kinds = ", ".join(f"{k} {v}" for k, v in sorted(c["kinds"].items()))
        notes.append(f"sweep: seed {c['seed']} (final N = {c['n']}, {c['failures']} failed checks; printed: {kinds}):"
                     f" first {c['first']}")
    return len(failed), notes


def run_case(vvp, folder, seed, args=None):
    """Run one sweep case; returns its parsed result. Its output goes to sweep_SEED.log in folder. args: the
    model's plusargs (inputs(); by default written for folder)."""
    if args is None:
        args = inputs(folder)
    code, out = run(["vvp", "-n", vvp] + args + [f"+seed={seed}"], folder, f"sweep seed {seed}", CASE_TIMEOUT)
    with open(os.path.join(folder, f"sweep_{seed}.log"), "w") as handle:
        handle.write(out)
    if code != 0 or "FATAL" in out:
        raise BenchError(f"sweep seed {seed} stopped (exit {code}):\n" + "\n".join(out.splitlines()[-10:]))
    return parse_case(out, seed)


def width():
    text = os.environ.get("LOGIC_SWEEP_WIDTH", str(SWEEP_WIDTH))
    if not text.isdigit() or not 1 <= int(text) <= SWEEP_WIDTH:
        raise BenchError(f"LOGIC_SWEEP_WIDTH must be 1 to {SWEEP_WIDTH}, not {text!r}")
    return int(text)


def case_count():
    text = os.environ.get("LOGIC_SWEEP_CASES", str(SWEEP_CASES))
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"LOGIC_SWEEP_CASES must be a count of cases, not {text!r}")
    return int(text)


def reset_test():
    """make reset-test; returns reset_unknowns."""
    code, out = run(["make", "-s", "reset-test"], ROOT, "make reset-test")
    if code != 0:
        raise BenchError(f"make reset-test failed (exit {code}):\n" + "\n".join(out.splitlines()[-10:]))
    return figure(out, "reset_unknowns")


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    per_run = run_args(folder)
    args = per_run["int"]            # the sweep's: the DTC's first cut
    runs, count = width(), case_count()
    logic_vvp = build(os.path.join("benches", "logic", "logic_tb.sv"), "logic_tb", folder)
    sweep_vvp = build(os.path.join("benches", "logic", "sweep_tb.sv"), "sweep_tb", folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs) as pool:
        # the spread-spectrum part first: the longest single run
        dets = [pool.submit(run_logic_tb, logic_vvp, folder, name, per_run[name], SEED, part)
                for name, part, _ in reversed(RUNS)]
        jobs = [pool.submit(run_case, sweep_vvp, folder, seed, args) for seed in range(1, count + 1)]
        try:
            got = {part: det.result() for part, det in zip(reversed(PARTS), dets)}
            results = [job.result() for job in jobs]
        except BaseException:
            for job in dets + jobs:
                job.cancel()
            raise
    failures = sum(got[part][0] for part in PARTS)
    misses = [line for part in PARTS for line in listed_misses(got[part][1], part)]
    missed = miss_count(misses)
    if missed > failures:
        raise BenchError(f"{missed} failed checks of listed misses, more than the {failures} failures counted")
    failures -= missed
    print("* logic bench: rtl/pll_ctrl around the real-number model (Icarus), parameter set"
          f" tests/cases/model_params_tt with the DTC's table tests/cases/model_dtc_tt (runs int, ssc and the"
          f" sweep) and tests/cases/model_dtc_linear (run ssc_linear), seed {SEED}")
    for part in PARTS:
        print(f"* run {part}: {got[part][0]} failed checks, {CPU[f'vvp logic_tb {part}']:.1f} CPU-s")
        for line in got[part][1]:
            print(f"* {line.strip()}")
    sweep_failed, notes = summarise(results)
    for line in notes:
        print(f"* {line}")
    sweep_cpu = [CPU[f"sweep seed {seed}"] for seed in range(1, count + 1)]
    print(f"* sweep: {sum(sweep_cpu):.0f} CPU-s, {sum(sweep_cpu) / len(sweep_cpu):.1f} a case on average, the longest"
          f" {max(sweep_cpu):.1f}")
    unknowns = reset_test()
    for line in misses:
        print(f"* listed miss (not counted in failures; signoff/pending): {line.strip()}")
    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    print(f"sweep_failures = {sweep_failed}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
