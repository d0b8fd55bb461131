#!/usr/bin/env python3
"""The longer sweeps' tables (mk/sweep-loop.mk), from the runs' own logs.

  python3 benches/sweep_tables.py n DIR OUT [--stopped REASON] [--note TEXT] [--commit TEXT]
      the loop bench at N = 10, 12, 14, 16: DIR/nN/spec/loop/tt/command.log (a `signoff sim
      ... loop --corner tt --samples 0 --out DIR/nN` run each) -> OUT (docs/sweeps/n.md)
  python3 benches/sweep_tables.py mismatch DIR OUT [--samples K] [--jobs J] [--stopped REASON] [--note TEXT]
      [--commit TEXT]
      mismatch samples at tt, seeds 1 to K: DIR/vco/spec/vco/tt_sample_S/command.log and
      DIR/loop/spec/loop/tt_sample_S/command.log (`signoff sim ... vco|loop --corner tt --samples K
      --out DIR/vco|loop`) -> OUT (docs/sweeps/mismatch.md)
  python3 benches/sweep_tables.py mismatch-vco DIR OUT [--samples K] [--jobs J] [...]
      the vco part alone, with each sample's worst adjacent pair -> OUT (docs/sweeps/mismatch-vco.md)

A case is a row: its figures (the bench's printed `name = value` lines), each against the limit of
the specification's row that judges that figure (read from the locked limits file, by row name),
pass or FAIL; or the bench's own error line; or "not run" and why. No case is dropped. A figure that
is missing reads "not measured", one whose line is garbled (not one finite number, or printed twice)
reads "garbled", and either fails its case; a missing log fails its case as not run. --stopped
REASON: the cases whose log stops with neither a figure nor an error line (runs stopped while they
ran) and the cases with no log read "not run: REASON"; --note TEXT: a sentence on how the run was
made, under the table's head. Under the table: the worst value of every
figure (the largest against a maximum, the smallest against a minimum) and the count of cases.

Exit 0 when every case passed, 1 when any failed or did not run (the table is written first), 2
when the table can't be made (a limits row missing, say).
"""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "coreclk.limits.toml")
N_ALL = (10, 12, 14, 16)

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FIGURE_LIKE = re.compile(r"^([a-z][a-z0-9_]*)\s*=")
PROGRESS = re.compile(r"^blocks: \S+ \d+ s$")     # the block benches' progress lines (their stderr)
PRESET = re.compile(r"^\* preset: band (\d+), dlsb (\d+)")
NOT_MEASURED = re.compile(r"^\* (.*not measured.*)$")

# (figure, the specification's row that judges it), by table part
N_FIGURES = [("freq_err_ppm", "lock_freq"), ("phase_pp_ps", "lock_phase"), ("power_mw", "power"),
             ("spur_dbc", "ref_spur"), ("settle_err_pct", "agree_settling"),
             ("overshoot_err_pct", "agree_overshoot")]
VCO_FIGURES = [("overlap_min_pct", "band_overlap_mismatch"), ("f_min_mhz", "range_low"),
               ("f_max_mhz", "range_high")]
LOOP_FIGURES = [("freq_err_ppm", "lock_freq"), ("phase_pp_ps", "lock_phase"), ("spur_dbc", "ref_spur_mismatch")]


class SweepError(Exception):
    """The table can't be made: a limits row or its limit missing, a bad argument."""


def read_limits(path=LIMITS):
    """{row name: (kind 'min' or 'max', bar, unit)} of every row of the locked limits file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the specification's limits: {error}") from None
    rows = {}
    for row in data.get("spec", []):
        has_min, has_max = "min" in row, "max" in row
        if has_min == has_max:
            continue
        kind = "min" if has_min else "max"
        rows[row["name"]] = (kind, float(row[kind]), row.get("unit", ""))
    return rows


def limit_of(limits, row):
    if row not in limits:
        raise SweepError(f"the specification has no row {row} with one limit")
    return limits[row]


def passes(value, kind, bar):
    """A value against a limit: at least bar (kind 'min') or at most bar ('max')."""
    if kind == "min":
        return value >= bar
    if kind == "max":
        return value <= bar
    raise SweepError(f"a limit is 'min' or 'max', not {kind!r}")


def worst(values, kind):
    """(case, value) of the worst of [(case, value)]: the largest against a maximum, the smallest
    against a minimum; the first of equal ones. None for no values."""
    if kind not in ("min", "max"):
        raise SweepError(f"a limit is 'min' or 'max', not {kind!r}")
    best = None
    for case, value in values:
        if best is None or (value > best[1] if kind == "max" else value < best[1]):
            best = (case, value)
    return best


def parse_log(path):
    """A bench's command.log -> {'figures': {name: float}, 'garbled': {name: line}, 'error': the last
    line that is neither a note ('*'), a figure nor a progress line, or None, 'band': (band, dlsb) or
    None, 'not_measured': [note lines]}. None when there is no such file."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        return None
    got = {"figures": {}, "garbled": {}, "error": None, "band": None, "not_measured": []}
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("*"):
            if (match := PRESET.match(line)):
                got["band"] = (int(match[1]), int(match[2]))
            if (match := NOT_MEASURED.match(line)):
                got["not_measured"].append(match[1])
            continue
        if PROGRESS.match(line):
            continue
        match = FIGURE.match(line)
        like = FIGURE_LIKE.match(line)
        if match or like:
            name = (match or like)[1]
            try:
                value = float(match[2]) if match else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                got["garbled"][name] = line
            elif name in got["figures"] or name in got["garbled"]:
                got["figures"].pop(name, None)
                got["garbled"][name] = f"{name} printed twice"
            else:
                got["figures"][name] = value
            continue
        got["error"] = line
    return got


def judge_case(log, wanted, limits, stopped=None, where=""):
    """One case: {'state': 'pass' | 'fail' | 'not run', 'reason': text, 'cells': {figure: text},
    'values': {figure: float}, 'band': (band, dlsb) or None}. wanted: [(figure, row)]."""
    blank = {figure: "" for figure, _ in wanted}
    if log is None:
        why = stopped or f"no log ({where}): the run did not start"
        return {"state": "not run", "reason": f"not run: {why}", "cells": blank, "values": {}, "band": None}
    if log["error"] is not None:
        return {"state": "fail", "reason": f"failed: {log['error']}", "cells": blank, "values": {},
                "band": log["band"]}
    if not any(figure in log["figures"] or figure in log["garbled"] for figure, _ in wanted):
        if stopped:
            return {"state": "not run", "reason": f"not run: {stopped} (its log stops mid-run)", "cells": blank,
                    "values": {}, "band": log["band"]}
        return {"state": "fail", "reason": "failed: the log ends with no figure and no error line (the run did not"
                " finish)", "cells": blank, "values": {}, "band": log["band"]}
    cells, values, bad = {}, {}, []
    for figure, row in wanted:
        kind, bar, _ = limit_of(limits, row)
        if figure in log["garbled"]:
            cells[figure] = "garbled"
            bad.append(f"{figure} garbled ({log['garbled'][figure]!r})")
        elif figure not in log["figures"]:
            cells[figure] = "not measured"
            bad.append(f"{figure} not measured")
        else:
            value = log["figures"][figure]
            values[figure] = value
            ok = passes(value, kind, bar)
            cells[figure] = f"{value:.4g} {'pass' if ok else 'FAIL'}"
            if not ok:
                bad.append(f"{figure} {value:.4g} against {'at least' if kind == 'min' else 'at most'} {bar:g}")
    if not bad:
        return {"state": "pass", "reason": "pass", "cells": cells, "values": values, "band": log["band"]}
    reason = "fail: " + "; ".join(bad)
    if any("not measured" in b for b in bad) and log["not_measured"]:
        reason += " (" + "; ".join(log["not_measured"]) + ")"
    return {"state": "fail", "reason": reason, "cells": cells, "values": values, "band": log["band"]}


def limit_text(limits, row):
    kind, bar, unit = limit_of(limits, row)
    return f"{'at least' if kind == 'min' else 'at most'} {bar:g} {unit}".strip()


def worst_cells(cases, wanted, limits):
    """{figure: 'value (case) pass|FAIL'} over [(label, judged)]."""
    cells = {}
    for figure, row in wanted:
        kind, bar, _ = limit_of(limits, row)
        got = worst([(label, judged["values"][figure]) for label, judged in cases if figure in judged["values"]], kind)
        cells[figure] = "none measured" if got is None else \
            f"{got[1]:.4g} ({got[0]}) {'pass' if passes(got[1], kind, bar) else 'FAIL'}"
    return cells


def run_name(logs, commit=None):
    """Commit and dates: the commit the runs were made on (commit: as given, by the make target at its
    start; None: the working tree's now, and whether it has changes), the logs' last-written span."""
    def git(*args):
        try:
            return subprocess.run(["git", *args], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                                  text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            return None
    if commit is None:
        commit = git("rev-parse", "--short", "HEAD") or "unknown (no git)"
        dirty = git("status", "--porcelain", "--untracked-files=no")
        commit += " with uncommitted changes in the working tree" if dirty else ""
    times = sorted(os.path.getmtime(path) for path in logs if os.path.exists(path))
    utc = datetime.timezone.utc

    def stamp(t):
        return datetime.datetime.fromtimestamp(t, utc).strftime("%Y-%m-%d %H:%M UTC")
    span = f"{stamp(times[0])} to {stamp(times[-1])}" if times else "no log was written"
    return commit, span, stamp(datetime.datetime.now(utc).timestamp())


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c).replace("|", "/") for c in row) + " |" for row in rows]
    return lines


def summary(cases):
    count = {state: sum(1 for _, j in cases if j["state"] == state) for state in ("pass", "fail", "not run")}
    return (f"{len(cases)} cases: {count['pass']} passed, {count['fail']} failed, {count['not run']} not run.")


def n_log(folder, n):
    return os.path.join(folder, f"n{n}", "spec", "loop", "tt", "command.log")


def table_n(folder, limits, stopped=None, note=None, commit=None):
    """The N sweep's text and whether every case passed."""
    cases, logs = [], []
    for n in N_ALL:
        path = n_log(folder, n)
        logs.append(path)
        cases.append((f"N = {n}", judge_case(parse_log(path), N_FIGURES, limits, stopped,
                                             os.path.relpath(path, ROOT))))
    commit, span, now = run_name(logs, commit)
    head = ["N", "ring (MHz)", "band, dlsb"] + [f"{f} ({limit_text(limits, r)})" for f, r in N_FIGURES] + ["state"]
    rows = []
    for (label, j), n in zip(cases, N_ALL):
        band = f"{j['band'][0]}, {j['band'][1]}" if j["band"] else ""
        rows.append([n, n * 50, band] + [j["cells"][f] for f, _ in N_FIGURES] + [j["reason"]])
    w = worst_cells(cases, N_FIGURES, limits)
    rows.append(["worst", "", ""] + [w[f] for f, _ in N_FIGURES] + [summary(cases)])
    text = [
        "<!-- generated by benches/sweep_tables.py from the runs' logs (make sweep-n); do not edit by hand -->",
        "# The transistor loop at N = 10, 12, 14 and 16",
        "",
        f"Run: `make sweep-n` on commit {commit}; the runs' logs were last written {span}; this table was"
        f" written {now} by benches/sweep_tables.py. Each case is `CORECLK_LOOP_N=N signoff sim"
        " signoff/coreclk.toml loop --corner tt --samples 0 -j 1 --out build/sweep-n/nN`, the four side by side:"
        " the loop bench at the typical corner (the drawn blocks' extracted layout, the schematic of the rest),"
        " locked at N x 50 MHz from the band and dlsb that the logic's band search picks in the model at that N"
        " (the block benches' parameters at tt), with the divider's ndiv1..0 and the pulser's pw1..0 at nsel ="
        " N / 2 - 5, then the 30 ps reference phase step on the transistors and in the model at the same N.",
        "",
    ] + ([note, ""] if note else []) + [
        "Each figure against the limit of the specification's row that judges it (lock_freq, lock_phase, power,"
        " ref_spur, agree_settling, agree_overshoot). The specification states the lock rows at N = 16 and the"
        " power row locked at 800 MHz; at N = 10, 12 and 14 the same bars are applied as a check, not as a row of"
        " the sign-off. A figure that the run did not print reads \"not measured\" and fails its case.",
        "",
    ] + table(head, rows) + [""]
    return "\n".join(text), all(j["state"] == "pass" for _, j in cases)


def sample_log(folder, bench, seed):
    return os.path.join(folder, bench, "spec", bench, f"tt_sample_{seed}", "command.log")


def table_mismatch(folder, limits, samples, stopped=None, jobs=8, note=None, commit=None):
    """The mismatch sweep's text and whether every case passed."""
    if samples < 1:
        raise SweepError(f"--samples is 1 or more, not {samples}")
    vco_cases, loop_cases, logs, rows = [], [], [], []
    for seed in range(1, samples + 1):
        paths = [sample_log(folder, "vco", seed), sample_log(folder, "loop", seed)]
        logs += paths
        v = judge_case(parse_log(paths[0]), VCO_FIGURES, limits, stopped, os.path.relpath(paths[0], ROOT))
        lo = judge_case(parse_log(paths[1]), LOOP_FIGURES, limits, stopped, os.path.relpath(paths[1], ROOT))
        vco_cases.append((f"seed {seed}", v))
        loop_cases.append((f"seed {seed}", lo))
        band = f"{lo['band'][0]}, {lo['band'][1]}" if lo["band"] else ""
        rows.append([seed] + [v["cells"][f] for f, _ in VCO_FIGURES] + [v["reason"], band]
                    + [lo["cells"][f] for f, _ in LOOP_FIGURES] + [lo["reason"]])
    wv = worst_cells(vco_cases, VCO_FIGURES, limits)
    wl = worst_cells(loop_cases, LOOP_FIGURES, limits)
    rows.append(["worst"] + [wv[f] for f, _ in VCO_FIGURES] + ["vco: " + summary(vco_cases), ""]
                + [wl[f] for f, _ in LOOP_FIGURES] + ["loop: " + summary(loop_cases)])
    head = (["seed"] + [f"vco {f} ({limit_text(limits, r)})" for f, r in VCO_FIGURES] + ["vco state", "loop band, dlsb"]
            + [f"loop {f} ({limit_text(limits, r)})" for f, r in LOOP_FIGURES] + ["loop state"])
    commit, span, now = run_name(logs, commit)
    text = [
        "<!-- generated by benches/sweep_tables.py from the runs' logs (make sweep-mismatch); do not edit by hand -->",
        f"# Mismatch at the typical corner: {samples} samples",
        "",
        f"Run: `make sweep-mismatch` on commit {commit}; the runs' logs were last written {span}; this table was"
        f" written {now} by benches/sweep_tables.py. The runs: `signoff sim signoff/coreclk.toml vco --corner tt"
        f" --samples {samples} -j {jobs} --out build/sweep-mismatch/vco` and the same for the loop bench"
        " (`--out build/sweep-mismatch/loop`): signoff's fixed draw (--seed 0), sample seeds 1 to"
        f" {samples}, each deck of a sample drawing the devices' mismatch from its seed. The vco bench gives the"
        " band overlap (the dummy-LSB step included), f_min and f_max inside [VL, VH], from its tuning table; the"
        " loop bench at a sample runs its own block benches, takes its band from the logic's band search in the"
        " model on that sample's own tuning table, and locks at N = 16 there, with no phase step.",
        "",
    ] + ([note, ""] if note else []) + [
        "Each figure against the limit of the specification's row that judges it: band_overlap_mismatch and"
        " ref_spur_mismatch are the specification's mismatch rows; range_low and range_high (stated at the"
        " temperature ends) and lock_freq and lock_phase (stated at the corners) are applied to each sample as a"
        " check, not as rows of the sign-off. A figure that the run did not print reads \"not measured\" and fails"
        " its case.",
        "",
    ] + table(head, rows) + [""]
    everything = [j for _, j in vco_cases + loop_cases]
    return "\n".join(text), all(j["state"] == "pass" for j in everything)


WORST_PAIR = re.compile(r"^\* worst overlap: (band \d+ to \d+(?: with dlsb)?);")


def worst_pair(path):
    """The vco bench's note of its worst adjacent pair ("band 15 to 16"), or "" when its log has none."""
    if not os.path.isfile(path):
        return ""
    with open(path, errors="replace") as handle:
        for line in handle:
            match = WORST_PAIR.match(line.strip())
            if match:
                return match.group(1)
    return ""


def table_mismatch_vco(folder, limits, samples, stopped=None, jobs=8, note=None, commit=None):
    """The vco part of the mismatch sweep alone (make sweep-mismatch-vco): its text and whether every
    case passed."""
    if samples < 1:
        raise SweepError(f"--samples is 1 or more, not {samples}")
    cases, logs, rows = [], [], []
    for seed in range(1, samples + 1):
        path = sample_log(folder, "vco", seed)
        logs.append(path)
        v = judge_case(parse_log(path), VCO_FIGURES, limits, stopped, os.path.relpath(path, ROOT))
        cases.append((f"seed {seed}", v))
        rows.append([seed] + [v["cells"][f] for f, _ in VCO_FIGURES] + [worst_pair(path), v["reason"]])
    wv = worst_cells(cases, VCO_FIGURES, limits)
    rows.append(["worst"] + [wv[f] for f, _ in VCO_FIGURES] + ["", summary(cases)])
    head = (["seed"] + [f"{f} ({limit_text(limits, r)})" for f, r in VCO_FIGURES] + ["worst pair", "state"])
    commit, span, now = run_name(logs, commit)
    text = [
        "<!-- generated by benches/sweep_tables.py from the runs' logs (make sweep-mismatch-vco); do not edit by hand -->",
        f"# Mismatch at the typical corner, the vco bench: {samples} samples",
        "",
        f"Run: `make sweep-mismatch-vco` on commit {commit}; the runs' logs were last written {span}; this table"
        f" was written {now} by benches/sweep_tables.py. The run: `signoff sim signoff/coreclk.toml vco --corner tt"
        f" --samples {samples} -j {jobs} --out build/sweep-mismatch/vco`: signoff's fixed draw (--seed 0), sample"
        f" seeds 1 to {samples}, each deck of a sample drawing the devices' mismatch from its seed. The vco bench"
        " gives the band overlap (the dummy-LSB step included), f_min and f_max inside [VL, VH], from its tuning"
        " table, and names its worst adjacent pair.",
        "",
    ] + ([note, ""] if note else []) + [
        "Each figure against the limit of the specification's row that judges it: band_overlap_mismatch is the"
        " specification's mismatch row; range_low and range_high (stated at the temperature ends) are applied to"
        " each sample as a check, not as rows of the sign-off. A figure that the run did not print reads \"not"
        " measured\" and fails its case.",
        "",
    ] + table(head, rows) + [""]
    return "\n".join(text), all(j["state"] == "pass" for _, j in cases)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["n", "mismatch", "mismatch-vco"])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=8, help="the -j of the mismatch runs (for the table's head)")
    parser.add_argument("--commit", help="the commit the runs were made on (default: the tree's now)")
    parser.add_argument("--note", help="a sentence on how this run was made, put under the table's head")
    parser.add_argument("--stopped", help="why the runs that did not finish were stopped")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    limits = read_limits(args.limits)
    if args.what == "n":
        text, ok = table_n(args.folder, limits, args.stopped, args.note, args.commit)
    elif args.what == "mismatch-vco":
        text, ok = table_mismatch_vco(args.folder, limits, args.samples, args.stopped, args.jobs, args.note,
                                      args.commit)
    else:
        text, ok = table_mismatch(args.folder, limits, args.samples, args.stopped, args.jobs, args.note, args.commit)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {args.out}: {'every case passed' if ok else 'a case failed or did not run'}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"sweep_tables: {error}", file=sys.stderr)
        sys.exit(2)
