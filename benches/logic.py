#!/usr/bin/env python3
"""logic bench: the self-checking bench of the logic around the real-number model, the seeded scenario
sweep, then the reset test.

1. benches/logic/logic_tb.sv with the logic (rtl/*.sv), the model (model/*.sv but its own scenario
   tops) and the committed parameter set tests/cases/model_params_tt/ (params.txt, tuning.csv),
   compiled and run in Icarus Verilog 13 from a fixed seed: 22 deterministic cases. Its last line is
   `failures = N`.
2. The sweep: benches/logic/sweep_tb.sv, the same logic, model and parameter set, one seeded case a
   run (seeds 1 to SWEEP_CASES; its head gives the case, its events and its checks). A case ends in
   `sweep_case seed=S ... failures=K`; a case with K > 0 is a failed case. The runs go SWEEP_WIDTH at a
   time (default 4, the most; LOGIC_SWEEP_WIDTH sets fewer), beside the deterministic run.
   The count: a case takes 16 s of one core on average in Icarus 13 (seeds 1 to 48, two at a time,
   each with a core, beside some twenty other simulations on the machine's eight cores: 853 CPU-s
   for the whole bench, 70 of them the deterministic run), 7 to 36 s each (seeds 1 to 24, timed
   one by one); the long ones are edge cases, whose reference runs up to 1.9 times faster. SWEEP_CASES = 48 cases (seeds 1 to 48) at four at a time is some 3 minutes
   alone, the deterministic run (some 6 minutes with its 22 cases) beside them, within the bench's
   time-out in signoff/coreclk.toml (60 minutes) with room for a quarter of the machine's share in
   CI, where the bench runs twice (the logic fault reruns it): 144 cases would be some 2300
   CPU-seconds each time, beside the loop's closed loops, CI's longest runs. `make sweep-logic` runs
   seeds 1 to 144 (LOGIC_SWEEP_CASES=144); signoff/pending lists the failed seeds of that run. LOGIC_SWEEP_CASES sets
   another count, for a longer run by hand.
3. The logic's reset test, `make reset-test` (Icarus, from an all-unknown start): its line
   `reset_unknowns = N`.
Prints the figures `failures = N` (the deterministic cases' failed checks: the specification's
logic_bench row), `sweep_failures = N` (the count of failed sweep cases; no row of the specification
reads it) and `reset_unknowns = N` (the logic_reset row), each deterministic case's line as a note,
and the sweep's notes: its count of cases, of events in each state, of failed cases with their seeds,
and each failed seed's first failure. Both benches judge every pulse at the model's output gate
(model/checks.sv: gate_runt, gate_cut).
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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt")
SEED = 7
SWEEP_CASES = 48        # the sweep's count of cases in the bench (the head gives why; make sweep-logic: 144)
SWEEP_WIDTH = 4         # Icarus runs at once, at most
CASE_TIMEOUT = 300      # s a sweep case may take (the longest seen: 36 s)
DETERMINISTIC_TIMEOUT = 600   # s for the deterministic run (70 s seen)
SWEEP_STATES = ("before-search", "search", "pull-in", "locked", "standby", "lor", "error", "close")


class BenchError(Exception):
    pass


def run(command, cwd, what, timeout=None):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=timeout)
    except OSError as error:
        raise BenchError(f"{what}: cannot run {command[0]}: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: over its time-out of {timeout} s")
    return result.returncode, result.stdout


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


def check_params(params):
    for path in (os.path.join(params, "params.txt"), os.path.join(params, "tuning.csv")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")


def build(bench, top, folder, rtl=None):
    """Compile bench (a path under the project's root) with the model and the logic; returns the vvp."""
    if not os.path.isfile(os.path.join(ROOT, bench)):
        raise BenchError(f"missing {bench}")
    vvp = os.path.join(os.path.abspath(folder), f"{top}.vvp")
    code, out = run(["iverilog", "-g2012", "-s", top, "-o", vvp, bench] + sources(rtl), ROOT, "iverilog")
    if code != 0:
        raise BenchError(f"iverilog failed on {bench}:\n" + "\n".join(out.splitlines()[-15:]))
    return vvp


def plusargs(params, seed):
    params = os.path.abspath(params)
    return [f"+params={os.path.join(params, 'params.txt')}", f"+tuning={os.path.join(params, 'tuning.csv')}",
            f"+seed={seed}"]


def logic_bench(folder, rtl=None, params=PARAMS, seed=SEED):
    """Build and run logic_tb; returns (failures, case lines, output)."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    check_params(params)
    vvp = build(os.path.join("benches", "logic", "logic_tb.sv"), "logic_tb", folder, rtl)
    return run_logic_tb(vvp, folder, params, seed)


def run_logic_tb(vvp, folder, params=PARAMS, seed=SEED):
    code, out = run(["vvp", "-n", vvp] + plusargs(params, seed), folder, "vvp logic_tb", DETERMINISTIC_TIMEOUT)
    with open(os.path.join(folder, "logic_tb.log"), "w") as handle:
        handle.write(out)
    if code != 0 or "FATAL" in out:
        raise BenchError(f"the logic bench stopped (exit {code}):\n" + "\n".join(out.splitlines()[-10:]))
    cases = [line for line in out.splitlines()
             if line.startswith(("case ", "  FAIL", "clk_out pulses", "model assertion"))]
    return figure(out, "failures"), cases, out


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


def run_case(vvp, folder, seed, params=PARAMS):
    """Run one sweep case; returns its parsed result. Its output goes to sweep_SEED.log in folder."""
    code, out = run(["vvp", "-n", vvp] + plusargs(params, seed), folder, f"sweep seed {seed}", CASE_TIMEOUT)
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
    check_params(PARAMS)
    runs, count = width(), case_count()
    logic_vvp = build(os.path.join("benches", "logic", "logic_tb.sv"), "logic_tb", folder)
    sweep_vvp = build(os.path.join("benches", "logic", "sweep_tb.sv"), "sweep_tb", folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs) as pool:
        det = pool.submit(run_logic_tb, logic_vvp, folder)
        jobs = [pool.submit(run_case, sweep_vvp, folder, seed) for seed in range(1, count + 1)]
        try:
            failures, cases, _ = det.result()
            results = [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    print("* logic bench: rtl/pll_ctrl around the real-number model (Icarus), parameter set"
          f" tests/cases/model_params_tt, seed {SEED}")
    for line in cases:
        print(f"* {line.strip()}")
    sweep_failed, notes = summarise(results)
    for line in notes:
        print(f"* {line}")
    unknowns = reset_test()
    print(f"failures = {failures}")
    print(f"sweep_failures = {sweep_failed}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
