#!/usr/bin/env python3
"""logic bench: the self-checking bench of the logic around the real-number model, then the reset test.

1. benches/logic/logic_tb.sv with the logic (rtl/*.sv), the model (model/*.sv but its own scenario
   tops) and the committed parameter set tests/cases/model_params_tt/ (params.txt, tuning.csv),
   compiled and run in Icarus Verilog 13 from a fixed seed. Its last line is `failures = N`.
2. The logic's reset test, `make reset-test` (Icarus, from an all-unknown start): its line
   `reset_unknowns = N`.
Prints both figures (the specification's logic_bench and logic_reset rows) and each case's line as a
note. Exits non-zero when either can't run: a missing tool or file, a build error, a run with no
figure line. Run from the project's root; works in $SIGNOFF_DIR when signoff sets it, else
build/logic.
"""
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt")
SEED = 7


class BenchError(Exception):
    pass


def run(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{what}: cannot run {command[0]}: {error}")
    return result.returncode, result.stdout


def figure(text, name):
    """The value of the last `name = INTEGER` line of text; fails when there is none."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"no `{name} = N` line in the output")
    return int(found[-1])


def logic_bench(folder, rtl=None, params=PARAMS, seed=SEED):
    """Build and run logic_tb; returns (failures, case lines, output)."""
    rtl = rtl or os.path.join(ROOT, "rtl")
    params = os.path.abspath(params)
    logic = sorted(glob.glob(os.path.join(os.path.abspath(rtl), "*.sv")))
    if not logic:
        raise BenchError(f"no logic: {rtl} holds no .sv file")
    model = [f for f in sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
             if os.path.basename(f) not in ("model_tb.sv", "step_tb.sv")]
    bench = os.path.join(ROOT, "benches", "logic", "logic_tb.sv")
    for path in (bench, os.path.join(params, "params.txt"), os.path.join(params, "tuning.csv")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "logic_tb.vvp")
    code, out = run(["iverilog", "-g2012", "-s", "logic_tb", "-o", vvp, bench] + model + logic, folder, "iverilog")
    if code != 0:
        raise BenchError("iverilog failed:\n" + "\n".join(out.splitlines()[-15:]))
    code, out = run(["vvp", "-n", vvp, f"+params={os.path.join(params, 'params.txt')}",
                     f"+tuning={os.path.join(params, 'tuning.csv')}", f"+seed={seed}"], folder, "vvp")
    with open(os.path.join(folder, "logic_tb.log"), "w") as handle:
        handle.write(out)
    if code != 0 or "FATAL" in out:
        raise BenchError(f"the logic bench stopped (exit {code}):\n" + "\n".join(out.splitlines()[-10:]))
    cases = [line for line in out.splitlines() if line.startswith(("case ", "  FAIL", "model assertion"))]
    return figure(out, "failures"), cases, out


def reset_test():
    """make reset-test; returns reset_unknowns."""
    code, out = run(["make", "-s", "reset-test"], ROOT, "make reset-test")
    if code != 0:
        raise BenchError(f"make reset-test failed (exit {code}):\n" + "\n".join(out.splitlines()[-10:]))
    return figure(out, "reset_unknowns")


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    failures, cases, _ = logic_bench(folder)
    print("* logic bench: rtl/pll_ctrl around the real-number model (Icarus), parameter set"
          f" tests/cases/model_params_tt, seed {SEED}")
    for line in cases:
        print(f"* {line.strip()}")
    unknowns = reset_test()
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
