#!/usr/bin/env python3
"""Swap the behavioural blocks of the loop deck for their transistor cells, a step at a time.

Step k of STEPS runs benches/behavioural/loop.sp with the blocks of steps 1..k taken from their
transistor netlists (build/cells/NAME.spice, from `make cells`) and the rest behavioural, at the
typical corner (tt, 27 C), from the operating point rather than the behavioural deck's uic start. Each step is its own run folder under build/swap/, one ngspice process
(one thread) each, JOBS at a time. The last step, the ring itself, is the loop bench
(benches/loop.py), whose preset comes from the transistor ring's own sweep.

Each step prints the loop's figures over the last 20 reference periods (measure/loop_figures.py) and
whether it held lock by the specification's bars (its rows lock_typical_freq and lock_typical_phase). The table goes to
build/swap/results.md; `make swaps` runs this script.
"""
import os
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from measure import MeasureError, read_wrdata  # noqa: E402
from measure.loop_figures import WAVES, loop_figures  # noqa: E402

STEPS = [
    ("the passives", ["lpf", "hpf"]),
    ("references", ["vref", "vtsw"]),
    ("bias", ["bias"]),
    ("reference and output buffers", ["refbuf", "outbuf"]),
    ("dividers and the gate", ["div2", "divn", "clkgate"]),
    ("helper loop", ["pfd_dz", "fll_cp"]),
    ("pumps", ["sscp"]),
    ("pulser and sampler", ["pulser", "sampler"]),
    ("isolation and ring buffers", ["isobuf", "ringbuf"]),
]
JOBS = int(os.environ.get("SWAP_JOBS", "4"))
# the specification's bars for a locked loop (its rows lock_typical_freq and lock_typical_phase)
with open(os.path.join(ROOT, "signoff", "coreclk.limits.toml"), "rb") as _limits:
    BARS = {row["name"]: row.get("max") for row in tomllib.load(_limits)["spec"]}
FREQ_BAR, PHASE_BAR = BARS["lock_typical_freq"], BARS["lock_typical_phase"]


def deck(k):
    """The loop deck with the blocks of steps 1..k as transistors."""
    text = open(os.path.join(ROOT, "benches", "behavioural", "loop.sp")).read()
    swapped = [name for _, names in STEPS[:k] for name in names]
    out, edited = [], set()
    for line in text.split("\n"):
        word = line.split()
        if len(word) == 2 and word[0] == ".include" and word[1].endswith(".sp"):
            name = word[1][:-3]
            if name in swapped:
                line = f".include {ROOT}/build/cells/{name}.spice"
            else:
                line = f".include {ROOT}/benches/behavioural/{word[1]}"
        elif len(word) == 2 and word[0] == ".include":
            line = f".include {ROOT}/benches/behavioural/{word[1]}"
        elif word[:1] == ["Vrst"] and "divn" in swapped:
            # the transistor dividers give their first edge about 5.8 ns after div_rstb rises (the
            # behavioural ones 0.2 ns): release them earlier, so that the first divided edge still
            # comes near the first reference edge, inside the helper's dead zone
            line = "Vrst rstsrc 0 PWL(0 0 13.2n 0 13.3n {vdd})"
            edited.add("divn")
        elif word[:1] == ["+"] and word[1:3] == ["hi_en", "hi_en"] and "pfd_dz" in swapped:
            # fll_en rises with div_rstb, as the sequencer will drive it: with fll_en high from the
            # start, the operating point left the transistor detector's up flip-flop set, and its
            # 21 ns up pulse before the first edges threw vctrl 180 mV high
            line = "+ hi_rst" + line.split("hi_en", 1)[1]
            edited.add("pfd_dz")
        elif word[:1] == [".ic"] and "ringbuf" in swapped:
            # the transistor isolation and ring buffers load the behavioural ring more than their
            # behavioural views: at the deck's 0.905 V it ran at 788 MHz, not 801.5 MHz (the first
            # run of this step; 146 MHz/V there). The preset that restores the deck's 1.5 MHz offset:
            preset = "v(xcore.vctrl)=0.905 v(xcore.xlpf.n1)=0.905"
            if preset in line:
                line = line.replace(preset, "v(xcore.vctrl)=0.997 v(xcore.xlpf.n1)=0.997")
                edited.add("ringbuf")
        elif word[:1] == [".tran"]:
            # no uic: the transistor bias, references and filter start from their operating point;
            # 20 ps steps for the larger circuit, 1.4 us (lock, then the 20 periods measured); the
            # default solver, since KLU stopped the step with the transistor buffers at t = 0
            line = ".tran 20p 1.4u 0 20p"
        out.append(line)
    # each edit above is made on a line of loop.sp as it is written now: fail if one found no line
    missing = {"divn", "pfd_dz", "ringbuf"} & set(swapped) - edited
    if missing:
        sys.exit(f"swap: loop.sp has changed; no line took the edit for {', '.join(sorted(missing))}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("swap: PDK_ROOT is not set")
    out.insert(1, f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt")
    return "\n".join(out), swapped


def main():
    base = os.path.join(ROOT, "build", "swap")
    running, rows = [], []
    for k in range(1, len(STEPS) + 1):
        folder = os.path.join(base, f"step{k}")
        os.makedirs(folder, exist_ok=True)
        text, swapped = deck(k)
        with open(os.path.join(folder, "loop.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(folder, "loop.log"), "w")
        running.append((k, folder, swapped, subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder,
                                                             stdout=log, stderr=subprocess.STDOUT), log))
        while len([r for r in running if r[3].poll() is None]) >= JOBS:
            running[[r[3].poll() is None for r in running].index(True)][3].wait()
    for k, folder, swapped, process, log in running:
        code = process.wait()
        log.close()
        try:
            if code:
                raise MeasureError(f"ngspice exited with {code}")
            got = loop_figures(read_wrdata(os.path.join(folder, "loop.dat"), WAVES), 1.8, 16, 50e6)
            held = got["freq_err_ppm"] <= FREQ_BAR and got["phase_pp_ps"] <= PHASE_BAR
            rows.append(f"| {k} | {STEPS[k - 1][0]}: {', '.join(STEPS[k - 1][1])} | {got['freq_err_ppm']:.3g} |"
                        f" {got['phase_pp_ps']:.3g} | {'locked' if held else 'NOT locked'} |")
        except MeasureError as error:
            rows.append(f"| {k} | {STEPS[k - 1][0]}: {', '.join(STEPS[k - 1][1])} | - | - | failed: {error} |")
    tree = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    when = time.strftime("%Y-%m-%d", time.gmtime())
    table = ["# The swap record: the loop deck with its behavioural blocks swapped for transistors",
             "",
             f"Generated by benches/behavioural/swap.py (`make swaps`), tree {tree}, {when}: typical corner,",
             "27 C, schematic leaves, 1.4 us a step; figures over the last 20 reference periods. A step is",
             f"locked when freq_err_ppm <= {FREQ_BAR:g} and phase_pp_ps <= {PHASE_BAR:g} (the specification's lock rows).",
             "",
             "| step | swapped to transistors (cumulative) | freq_err_ppm | phase_pp_ps | result |",
             "|---|---|---|---|---|"] + rows
    with open(os.path.join(base, "results.md"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    main()
