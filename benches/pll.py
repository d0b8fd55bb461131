#!/usr/bin/env python3
"""The model bench and the loop bench: one script, two benches of signoff/coreclk.toml.

  python3 benches/pll.py model    block benches, the real-number model around the logic, the loop's
                                  equations and the noise budget, at the corner signoff gives
  python3 benches/pll.py loop     the block benches (its own runs of the model bench's decks at the same
                                  corner or sample: benches share no results), the band search of
                                  the real logic in the model, the model's phase step (whose settling
                                  sets the transistor record's length), then the whole transistor
                                  loop at N = 16 from that band, started at the corner's own lock
                                  offset, with its reference phase step held until it has settled,
                                  and both steps measured over records of the same length:
                                  benches/loop.py's main (its head says what a mismatch sample does
                                  instead; $CORECLK_LOOP_N, which the sign-off never sets, runs it
                                  at N = 10, 12 or 14: make sweep-n)

Both read $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_CORNER and
$SIGNOFF_TEMP, work in $SIGNOFF_DIR, and exit non-zero when any part fails: a simulation, a measure,
a missing figure or an unparsed line of a part's output.

The model bench's parts, each a program of its own run on the parameter file that the block benches
wrote at this corner (params.txt and tuning.csv in $SIGNOFF_DIR):
  benches/blocks.py   every block's figure for the model (transistor netlists, ngspice)
  model/run.py        the model's scenarios around rtl/pll_ctrl: coldstart_us relock_us lor_periods
                      lor_band_changes standby_search_steps oor_afc_error oor_false_locks, and the
                      spread-spectrum mode's (with the DTC's table from the block benches, dtc.csv):
                      ssc_spread_err_pct ssc_fmax_ppm ssc_fmod_khz ssc_track_ps ssc_lock_events
                      ssc_lor_periods ssc_cal_pct emi_120k_db emi_1m_db
  model/loop.py       the loop's equations: bw_min_mhz bw_max_mhz pm_min_deg
  model/budget.py     the noise budget: jitter_ps, and in the spread-spectrum mode jitter_ssc_ps and
                      jitter_ssc_added_ps (with the model's calibration residual, ssc_cal_pct: it runs
                      its decks beside model/run.py and reads that figure on its standard input once
                      model/run.py has printed it)
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from measure import MeasureError  # noqa: E402
import blocks  # noqa: E402
from sim import runner  # noqa: E402  (the plain ngspice runner)

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
# the note that a part running ngspice prints at its end (sim/runner.py cpu_note)
CPU_NOTE = re.compile(r"^\* ngspice CPU of this [a-z ]+: ([0-9.]+) s in ([0-9]+) runs \(wall time [0-9]+ s(; [^)]*)?\)$")

# The figures each part must print (the specification's), by part.
MODEL_FIGURES = {
    "model/run.py": ["coldstart_us", "relock_us", "lor_periods", "lor_band_changes", "standby_search_steps",
                     "oor_afc_error", "oor_false_locks", "ssc_lor_periods"],
    "model/loop.py": ["bw_min_mhz", "bw_max_mhz", "pm_min_deg"],
    "model/budget.py": ["jitter_ps", "jitter_ssc_ps", "jitter_ssc_added_ps"],
}
# The spread-spectrum figures of model/run.py that a run may leave out when the mode's run does not let
# them be measured (model/run.py ssc_figures: its note says why); their rows then read "not measured".
MODEL_SSC_OPTIONAL = ["ssc_spread_err_pct", "ssc_fmax_ppm", "ssc_fmod_khz", "ssc_track_ps", "ssc_lock_events",
                      "ssc_cal_pct", "emi_120k_db", "emi_1m_db"]


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run it through signoff)")
    return value


def parse_figures(text, wanted, part):
    """The `name = value` lines of a part's output, as {name: float}. Lines starting with '*' are
    notes; any other line that is neither blank nor a figure is an error, as is a missing wanted
    figure, a repeated one or one that is not a finite number."""
    got = {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith("*"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"{part}: unparsed line {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{part}: {name} is not a number: {value!r}") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise MeasureError(f"{part}: {name} is not finite")
        if name in got:
            raise MeasureError(f"{part}: {name} printed twice")
        got[name] = number
    missing = [name for name in wanted if name not in got]
    if missing:
        raise MeasureError(f"{part}: no figure {', '.join(missing)}")
    return got


def part_cpu(text, part):
    """(CPU seconds, runs) from the ngspice CPU note that a part printed; fails when there is none or
    more than one."""
    found = [CPU_NOTE.match(line.strip()) for line in text.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise MeasureError(f"{part}: {len(found)} ngspice CPU notes in its output, not one")
    return float(found[0].group(1)), int(found[0].group(2))


def run_part(part, args, folder):
    """Run one part (python3 PART ARGS) in the project's root; its output goes to PART.log in folder.
    Returns (stdout, seconds). Fails when the part exits non-zero."""
    began = time.monotonic()
    log = os.path.join(folder, os.path.basename(part).replace(".py", ".log"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, part)] + args, cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise MeasureError(f"{part} failed (exit {result.returncode}): {tail}; see {log}")
    return result.stdout, time.monotonic() - began


def start_part(part, args, folder):
    """Start one part (python3 PART ARGS) in the project's root, its standard input a pipe that
    finish_part writes to; its output goes to PART.log in folder. Returns the handle for finish_part."""
    log = os.path.join(folder, os.path.basename(part).replace(".py", ".log"))
    handle = open(log, "w")
    try:
        proc = subprocess.Popen([sys.executable, os.path.join(ROOT, part)] + args, cwd=ROOT, stdin=subprocess.PIPE,
                                stdout=handle, stderr=subprocess.STDOUT, text=True)
    except OSError:
        handle.close()
        raise
    return {"part": part, "log": log, "handle": handle, "proc": proc, "began": time.monotonic()}


def finish_part(started, line):
    """Send `line` to a started part's standard input, wait for it and return (stdout, seconds) as
    run_part does. Fails when the part exits non-zero (its input refused or a run of its own failed)."""
    proc = started["proc"]
    try:
        proc.communicate(line + "\n")
    finally:
        started["handle"].close()
    with open(started["log"]) as handle:
        out = handle.read()
    if proc.returncode != 0:
        tail = " | ".join(out.strip().splitlines()[-3:])
        raise MeasureError(f"{started['part']} failed (exit {proc.returncode}): {tail}; see {started['log']}")
    return out, time.monotonic() - started["began"]


def stop_part(started):
    """End a started part that is no longer wanted (another part failed): it is killed and waited for."""
    proc = started["proc"]
    if proc.poll() is None:
        proc.kill()
    proc.wait()
    started["handle"].close()


def measure_blocks(folder, vdd):
    """The block benches at this corner, the spread-spectrum mode's blocks included: writes params.txt,
    tuning.csv and dtc.csv (the DTC's delay table) in folder."""
    began = time.monotonic()
    got = blocks.measure(folder, vdd, ssc=True)
    rows, notes, dtc_rows = got.pop("rows"), got.pop("notes"), got.pop("dtc_rows")
    blocks.write(folder, got, rows, notes)
    blocks.dtc.write_csv(os.path.join(folder, "dtc.csv"), dtc_rows)
    for note in notes:
        print(f"* blocks: {note}")
    return got, time.monotonic() - began


def bench_model(folder, vdd):
    params, t_blocks = measure_blocks(folder, vdd)
    files = ["--params", os.path.join(folder, "params.txt"), "--tuning", os.path.join(folder, "tuning.csv"),
             "--dtc", os.path.join(folder, "dtc.csv")]
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    parts = [("model/run.py", files + ["--folder", model_dir]),
             ("model/loop.py", [folder])]
    times = [f"blocks {t_blocks:.0f} s"]
    figures = {}
    # the model's scenarios and the loop's equations read the same parameter files and nothing of each
    # other: side by side; beside them the budget, whose decks read only the block figures: it waits
    # for the model's calibration residual (ssc_cal_pct) on its standard input once its decks have
    # run, and without it (a run that measured none: `none`) takes the calibration row's bound, and
    # says so
    budget = start_part("model/budget.py", [folder, "--ssc-cal-pct-on-stdin"], folder)
    try:
        results = runner.run_all([lambda part=part, args=args: run_part(part, args, folder) for part, args in parts])
        cal = parse_figures(results[0][0], MODEL_FIGURES["model/run.py"], "model/run.py").get("ssc_cal_pct")
    except BaseException:
        stop_part(budget)
        raise
    parts.append(("model/budget.py", [folder, "--ssc-cal-pct-on-stdin"]))
    results.append(finish_part(budget, "none" if cal is None else f"{cal:.6g}"))
    for (part, args), (out, seconds) in zip(parts, results):
        times.append(f"{os.path.basename(part)} {seconds:.0f} s")
        for line in out.splitlines():
            if line.startswith("*"):
                print(f"* {os.path.basename(part)}: {line[1:].strip()}")
        got = parse_figures(out, MODEL_FIGURES[part], part)
        if part == "model/run.py":
            for name in MODEL_SSC_OPTIONAL:
                if name not in got:
                    print(f"* model bench: {name} not measured (model/run.py's notes say why): its row reads"
                          " not measured")
        twice = sorted(set(got) & set(figures))
        if twice:
            raise MeasureError(f"{part}: figure {', '.join(twice)} printed by another part too")
        figures.update(got)
    print(f"* model bench at corner {params['corner']}, {params['temp']:g} C, vdd {vdd} V: the model's parameters"
          f" from the block benches on {blocks.vco.netlist_kind()}; elapsed {', '.join(times)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    own, own_runs = runner.cpu_seconds()
    budget, budget_runs = part_cpu(results[2][0], "model/budget.py")
    print(f"* ngspice CPU of this bench: {own + budget:.1f} s in {own_runs + budget_runs} runs (wall time"
          f" {runner.wall_seconds():.0f} s; block benches {own:.1f} s in {own_runs}, budget {budget:.1f} s in"
          f" {budget_runs})")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        raise MeasureError("usage: python3 benches/pll.py model | loop")
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    if argv[0] == "model":
        bench_model(folder, vdd)
    else:
        import loop  # noqa: E402  (benches/loop.py: the block benches, the band search, the transistor loop)
        loop.main()
        print(runner.cpu_note())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        # the reason on stdout as well, as the bench's last line (its log, command.log, keeps stdout)
        print(f"* pll bench error: {error}", flush=True)
        sys.exit(f"pll bench: {error}")
