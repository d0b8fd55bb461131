#!/usr/bin/env python3
"""Writes the README's table of results, and the datasheet's generated parts, from a sign-off run.

  python3 docs/results.py RUN_FOLDER RUN_NAME

RUN_FOLDER: a `signoff run` output folder (build/signoff/coreclk), whose spec/values.csv holds every
value that each row was judged on. RUN_NAME: how the README names that run (command, commit, date).
Every row of the locked limits file gets a line: its limit, its worst figure and where (or that it
was not measured), the figure's source, and its state in signoff/pending. The README's table (between
its two RESULTS markers) is the short form, a line a row (source: model, or transistors with their
netlist; state: met, pending, or UNMET; the reasons stay in signoff/pending); the datasheet's gives
the whole source and the pending row's reason.

A figure's netlist is named as the sign-off records it: "layout" (the block's drawing, extracted) reads
"extracted layout"; the sign-off records "schematic" for a bench where any of its cells has no
layout, so a bench of signoff/coreclk.toml whose cells include a drawn one (a [[cell]] with its
extracted netlist, which the sign-off simulates in place of its schematic) reads "extracted layout of
the drawn blocks, schematic of the rest".

The datasheet (docs/datasheet.md) gets the same table between its RESULTS markers, and between its
FIGURES markers every figure that the benches printed at each corner, temperature and sample of
the run (their command.log files under RUN_FOLDER/spec/BENCH/POINT/), a table a bench: among them the
noise budget's contributors (share_*_pct) and the tuning table's check (table_check_worst_pct).
Between its AREAS markers (and the README's) go the drawn blocks' areas and extracted wiring, from
the report.json of each drawn block's own run beside RUN_FOLDER (build/signoff/NAME/, written by
`signoff run signoff/NAME.toml`), and the ring's area: its ring_stage and band_array cells as
cells/ring.spice counts them,
then the routed logic's area, cells, die and slack (the flow bench's run). Between its STARTUP
markers go the model bench's start-up and standby times at each corner, between its NOISE markers
the noise budget's sources at 10 kHz, 100 kHz, 1 MHz and 10 MHz (the model bench's phase_noise.csv)
with their shares of the integrated variance, and the free ring's L(f), FoM and largest contributors by
device (the budget's notes in the model bench's log), and between its POWER markers the loop bench's power
by block at each corner.
"""
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = {"vco": "vco bench", "loop": "loop bench", "gate": "gate bench", "bias": "bias bench", "dtc": "dtc bench",
          "model": "model bench (real-number model, loop equations and budget on block figures measured on",
          "logic": "logic bench (the logic around the model, committed parameter set)",
          "flow": "flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners)"}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PROGRESS = re.compile(r"^blocks: [a-z0-9_]+ \d+ s$")    # the block benches' progress lines (stderr)
BENCHES = ("vco", "loop", "model", "gate", "bias", "dtc", "logic", "flow")
NETLIST = {"layout": "extracted layout"}
MIXED = "extracted layout of the drawn blocks, schematic of the rest"


def drawn_benches(config):
    """The benches of a configuration (a parsed TOML) whose cells include a [[cell]] given with its
    extracted netlist."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("extracted")}
    return {bench["name"] for bench in config.get("bench", []) if drawn & set(bench.get("cell", []))}


def netlist_name(bench, recorded, mixed):
    """How the tables name a figure's netlist: the sign-off's record, or MIXED for a bench in mixed
    (drawn_benches) that the sign-off records as schematic."""
    if recorded == "schematic" and bench in mixed:
        return MIXED
    return NETLIST.get(recorded, recorded)
DRAWN = ("ring_stage", "band_array", "isobuf")    # the drawn blocks, each with its own configuration
# Rows whose figure is the analog core's supply alone (the loop bench meters the transistor blocks; the
# logic, pll_ctrl, is standard cells outside it): both tables say so beside the figure.
CORE_SUPPLY = {"power", "ssc_power"}
CORE_NOTE = "analog core; logic not included"


def short_source(bench, netlist):
    """The README's one-word source of a figure: the model, or the transistors and their netlist."""
    if bench == "model":
        return "model"
    if bench in ("logic", "flow"):
        return f"{bench} bench"
    if netlist is None:
        return "transistors"
    return "transistors, extracted" if netlist.startswith("extracted") else f"transistors, {netlist}"


def badness(row, figure):
    """How far figure lies outside the row's bar: positive outside, zero or less inside. A row with
    both a min and a max is measured from its nearer bound."""
    return max(figure - row["max"] if "max" in row else -math.inf,
               row["min"] - figure if "min" in row else -math.inf)


def worst(row, values):
    """The value that is furthest on the wrong side of the row's bar (or nearest to it).

    values: tuples whose first item is the figure (the rest, where and netlist, ride along). A row
    with a max is judged by its largest figure, a row with a min by its smallest."""
    if not values:
        return None
    return max(values, key=lambda value: badness(row, value[0]))


# Rows whose figure holds only under conditions that the tables name beside it (a reader sizes a core's
# start and wake-up from these rows): the conditions of the figure, and the project's own rows of
# signoff/pending under which the same row is unmet, each with a few words. A key missing from
# signoff/pending is an error: once that part is mended, its words go too.
CONDITIONS = {
    "cold_start": ("model without the DTC in its reference path, reference start phase 0",
                   (("model_integer_dtc", "with the DTC in the model's path, and on transistors from cold at ss_hot"),
                    ("sweep_model_cold_start", "at two of the model sweep's start phases"))),
}
RELOCK_NOTE = re.compile(r"^\* (?:run\.py: )?relock_us after the standbys (under|over) the logic's KEPT_MAX "
                         r"\(([0-9., ]+) us\): worst over N (none \(a relock never came\)|[0-9.]+ us)$")


def relock_notes(path):
    """One model bench run's relock apart after its standbys under and over the logic's KEPT_MAX, from the
    notes of its command.log: {'under' and 'over': (lengths text, worst over N in us, None for a relock
    that never came)}. A log lacking either note, or with a garbled one, is an error."""
    seen = {}
    for line in open(path):
        if "relock_us after the standbys" not in line:
            continue
        match = RELOCK_NOTE.match(line.rstrip("\n"))
        if not match:
            raise SystemExit(f"results: a garbled relock note in {path}: {line.strip()!r}")
        side, lengths, value = match.groups()
        seen[side] = (lengths, None if value.startswith("none") else float(value.split()[0]))
    for side in ("under", "over"):
        if side not in seen:
            raise SystemExit(f"results: {path} holds no relock note {side} KEPT_MAX")
    return seen


def relock_parts(folder):
    """relock_notes' parts, each the worst over the model bench's points (a relock that never came the
    worst), with its point: {'under' and 'over': (lengths text, value, point)}. Points whose standbys
    differ are an error."""
    base = os.path.join(folder, "spec", "model")
    out = {}
    for point in bench_runs(folder, "model"):
        notes = relock_notes(os.path.join(base, point, "command.log"))
        for side, (lengths, value) in notes.items():
            if side in out and out[side][0] != lengths:
                raise SystemExit(f"results: the model bench's standbys differ between points: {out[side][0]} and {lengths}")
            if side not in out or (out[side][1] is not None and (value is None or value > out[side][1])):
                out[side] = (lengths, value, point)
    return out


def us_text(value):
    return "never came" if value is None else f"{value:.4g} us"


def conditions_text(name, pending, folder):
    """The words beside a row's figure and its state where the row is met (CONDITIONS, and the relock's
    parts under and over KEPT_MAX), as (figure words, long state, short state); (None, None, None) for
    a row without conditions."""
    if name == "relock":
        parts = relock_parts(folder)
        under, over = parts["under"], parts["over"]
        words = (f"worst of the standbys of {under[0]} and {over[0]} us; {us_text(under[1])} after those of"
                 f" {under[0]} us, under the logic's KEPT_MAX, at {under[2]}; {us_text(over[1])} after {over[0]} us,"
                 f" over it, at {over[2]}")
        return words, None, None
    if name not in CONDITIONS:
        return None, None, None
    words, qualifiers = CONDITIONS[name]
    for key, _ in qualifiers:
        if key not in pending:
            raise SystemExit(f"results: the row {name}'s condition names {key}, which signoff/pending does not hold")
    long = "met there; unmet " + "; ".join(f"{what} (pending: {key})" for key, what in qualifiers)
    short = "met there; pending: " + ", ".join(key for key, _ in qualifiers)
    return words, long, short


def figure_text(row, got):
    """A row's worst figure as the tables give it: value and unit, "not measured" for none, and for a
    row of the analog core's supply alone (CORE_SUPPLY) the note that the logic is not in it."""
    if not got:
        return "not measured"
    text = f"{got[0]:.4g} {row.get('unit', '')}"
    return text + f" ({CORE_NOTE})" if row["name"] in CORE_SUPPLY else text


def main(folder, name):
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "coreclk.limits.toml"), "rb"))
    values = {}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((float(record["value"]), record["where"],
                                                         record["netlist"]))
    pending = {}
    for line in open(os.path.join(ROOT, "signoff", "pending")):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    mixed = drawn_benches(tomllib.load(open(os.path.join(ROOT, "signoff", "coreclk.toml"), "rb")))
    long_rows = ["| row | limit | figure (worst) | where | source | state |", "|---|---|---|---|---|---|"]
    short_rows = list(long_rows)
    for row in limits["spec"]:
        bar = " and ".join(f"{'at most' if k == 'max' else 'at least'} {row[k]:g}" for k in ("min", "max") if k in row)
        bench = row["figure"].split(".")[0]
        got = worst(row, values.get(row["name"], []))
        figure = figure_text(row, got)
        where = got[1] if got else ""
        met = got is not None and badness(row, got[0]) <= 0
        key = f"coreclk:spec:{row['name']}"
        words, met_long, met_short = conditions_text(row["name"], pending, folder) if got else (None, None, None)
        if words:
            figure += f" ({words})"
        if row.get("stretch"):
            state = short = "stretch, gates nothing: " + ("not measured" if got is None else "met" if met else "unmet")
        elif key in pending:
            state, short = "unmet, pending: " + pending[key], "pending"
        elif met and met_long:
            state, short = met_long, met_short
        else:
            state = short = "met" if met else "UNMET"
        netlist = netlist_name(bench, got[2], mixed) if got else None
        if bench == "model":
            source = SOURCE[bench] + (f" the {netlist})" if got else " the transistors)")
        else:
            source = SOURCE.get(bench, bench) + (f", {netlist}" if got else "")
        long_rows.append(f"| {row['name']} | {bar} {row.get('unit', '')} | {figure} | {where} | {source} | {state} |")
        short_rows.append(f"| {row['name']} | {bar} {row.get('unit', '')} | {figure} | {where} |"
                          f" {short_source(bench, netlist)} | {short} |")
    lines = long_rows
    table = "\n".join(lines)
    replace(os.path.join(ROOT, "README.md"), "RESULTS", "\n".join(short_rows), name)
    datasheet = os.path.join(ROOT, "docs", "datasheet.md")
    replace(datasheet, "RESULTS", table, name)
    replace(datasheet, "FIGURES", figures_text(folder), name)
    areas = areas_text(os.path.dirname(os.path.abspath(folder))) + "\n\n" + logic_text(folder)
    replace(os.path.join(ROOT, "README.md"), "AREAS", areas, name)
    replace(datasheet, "AREAS", areas, name)
    replace(datasheet, "NOISE", noise_text(folder), name)
    replace(datasheet, "STARTUP", startup_text(folder), name)
    replace(datasheet, "POWER", power_text(folder), name)
    replace(os.path.join(ROOT, "README.md"), "BUDGET", budget_text(folder), name)


def drawn_figures(base):
    """{block: (area_um2, wiring_fF)} from each drawn block's report.json under base/NAME/. A block
    whose report or figure is missing is an error: the areas are part of the datasheet."""
    import json
    out = {}
    for cell in DRAWN:
        path = os.path.join(base, cell, "report.json")
        try:
            figures = json.load(open(path))["figures"]
            out[cell] = (float(figures[f"{cell}.area_um2"]), float(figures[f"{cell}.wiring_fF"]))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SystemExit(f"results: no area of {cell} in {path}: {error!r}")
    return out


def ring_cells(path=None):
    """{cell: instances} of ring_stage and band_array in cells/ring.spice's ring subcircuit; a file
    without the subcircuit, or a ring without either cell, is an error."""
    path = path or os.path.join(ROOT, "cells", "ring.spice")
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise SystemExit(f"results: no ring netlist: {error!r}")
    body = re.search(r"^\.subckt ring .*?^\.ends", text, re.S | re.M)
    if not body:
        raise SystemExit(f"results: no ring subcircuit in {path}")
    count = {cell: 0 for cell in ("ring_stage", "band_array")}
    lines = []
    for line in body.group(0).splitlines():           # continuation lines joined, as ngspice reads them
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in count:
            count[words[-1]] += 1
    if not all(count.values()):
        raise SystemExit(f"results: the ring in {path} has {count}")
    return count


def areas_text(base, ring_netlist=None):
    """The drawn blocks' table and the ring's area (its ring_stage and band_array instances, counted
    in cells/ring.spice)."""
    got = drawn_figures(base)
    count = ring_cells(ring_netlist)
    lines = ["| drawn block | area (um2) | extracted wiring (fF) |", "|---|---|---|"]
    lines += [f"| {cell} | {area:.1f} | {wiring:.1f} |" for cell, (area, wiring) in got.items()]
    ring = sum(n * got[cell][0] for cell, n in count.items())
    lines.append(f"| ring ({count['ring_stage']} ring_stage + {count['band_array']} band_array, "
                 f"drawn cells' sum) | {ring:.1f} | |")
    return "\n".join(lines)


def bench_runs(folder, bench, keep=None):
    """{point: {figure: value}} of every run of bench in RUN_FOLDER/spec/BENCH/POINT/command.log
    (only the points for which keep(point) is true, where keep is given); a bench with no run there,
    or a run whose log can't be read, is an error."""
    base = os.path.join(folder, "spec", bench)
    try:
        points = sorted(p for p in os.listdir(base) if os.path.isfile(os.path.join(base, p, "command.log"))
                        and (keep is None or keep(p)))
    except FileNotFoundError:
        raise SystemExit(f"results: no run of the {bench} bench in {folder}") from None
    if not points:
        raise SystemExit(f"results: no run of the {bench} bench in {folder}")
    try:
        return {p: dict(read_log(os.path.join(base, p, "command.log"))) for p in points}
    except ValueError as error:
        raise SystemExit(f"results: {error}") from None


def logic_text(folder):
    """The routed logic's area, cell count and die, and its worst slack, from the flow bench's run."""
    runs = bench_runs(folder, "flow")
    if len(runs) != 1:
        raise SystemExit(f"results: the flow bench has {len(runs)} runs, not one")
    got = next(iter(runs.values()))
    need = ("area_um2", "cells", "die_area_um2", "route_violations", "setup_slack_ns", "hold_slack_ns")
    missing = [n for n in need if n not in got]
    if missing:
        raise SystemExit(f"results: the flow bench printed no {', '.join(missing)}")
    return ("| routed logic (pll_ctrl, stock OpenROAD flow, sky130hd) | figure |\n|---|---|\n"
            f"| standard-cell area, tap cells included, fill not (um2) | {got['area_um2']:.1f} |\n"
            f"| cells, tap cells included, fill not | {got['cells']:.0f} |\n"
            f"| die area (um2) | {got['die_area_um2']:.1f} |\n"
            f"| detailed-route violations | {got['route_violations']:.0f} |\n"
            f"| worst setup slack, slow and fast corners, 5 % derate (ns) | {got['setup_slack_ns']:.3f} |\n"
            f"| worst hold slack, slow and fast corners, 5 % derate (ns) | {got['hold_slack_ns']:.3f} |")


SPOTS = (1e4, 1e5, 1e6, 1e7)     # the datasheet's offsets for the noise budget's contributors


def spot_noise(path, spots=SPOTS):
    """The budget's phase noise by source at each offset in spots, from its phase_noise.csv (a '#'
    head line, then f_hz and a column a source, dBc/Hz), as ([source], {spot: [dBc/Hz]}),
    interpolated linearly in log f between the two rows around each spot. A missing file, a
    garbled row, a row count under two or a spot outside the rows is an error."""
    try:
        lines = [line for line in open(path) if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise SystemExit(f"results: no phase noise file {path}: {error}") from None
    head = lines[0].strip().split(",") if lines else []
    if len(head) < 2 or head[0] != "f_hz":
        raise SystemExit(f"results: {path} has no f_hz head")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.strip().split(",")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise SystemExit(f"results: {path} row {number} is not numbers: {line.strip()!r}") from None
        if len(row) != len(head) or any(v != v for v in row):
            raise SystemExit(f"results: {path} row {number} has {len(row)} cells, not {len(head)}")
        rows.append(row)
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise SystemExit(f"results: {path} needs two or more rows of rising f_hz")
    out = {}
    for spot in spots:
        pair = next(((a, b) for a, b in zip(rows, rows[1:]) if a[0] <= spot <= b[0]), None)
        if pair is None:
            raise SystemExit(f"results: {path} does not reach {spot:g} Hz")
        a, b = pair
        w = (math.log10(spot) - math.log10(a[0])) / (math.log10(b[0]) - math.log10(a[0]))
        out[spot] = [x + w * (y - x) for x, y in zip(a[1:], b[1:])]
    return head[1:], out


CONTRIBUTOR = re.compile(r"^\* budget\.py: ring contributor (\d+): (.+)$")
RING_LF = re.compile(r"^\* budget\.py: free ring L\(f\) \(dBc/Hz, S_phi / 2\): (.+)$")
RING_FOM = re.compile(r"^\* budget\.py: free ring FoM at 1 MHz: (-?[0-9.]+) dB, with f0 ([0-9.]+) MHz and P ([0-9.]+) mW")


def ring_notes(path):
    """The budget's notes in a model bench's log: its ring contributors in rank order ([text]), the
    free ring's L(f) (text) and its FoM (dB, f0 MHz, P mW). No contributor, a rank out of order, or a
    missing L(f) or FoM line is an error."""
    try:
        lines = [line.strip() for line in open(path, errors="replace")]
    except OSError as error:
        raise SystemExit(f"results: no model bench log {path}: {error}") from None
    ranked, lf, fom = [], None, None
    for line in lines:
        match = CONTRIBUTOR.match(line)
        if match:
            if int(match.group(1)) != len(ranked) + 1:
                raise SystemExit(f"results: {path}: ring contributor {match.group(1)} out of order")
            ranked.append(match.group(2))
        elif RING_LF.match(line):
            lf = RING_LF.match(line).group(1)
        elif RING_FOM.match(line):
            fom = tuple(float(x) for x in RING_FOM.match(line).groups())
    if not ranked or lf is None or fom is None:
        raise SystemExit(f"results: {path} lacks the budget's ring contributors, L(f) or FoM")
    return ranked, lf, fom


def noise_text(folder):
    """A table a corner of the model bench's runs: each source's phase noise at SPOTS (the budget's
    phase_noise.csv) and its share of the integrated variance (the bench's share_*_pct), and the
    integrated jitter (jitter_ps)."""
    runs = bench_runs(folder, "model")
    parts = []
    for point, got in runs.items():
        sources, spots = spot_noise(os.path.join(folder, "spec", "model", point, "phase_noise.csv"))
        if "jitter_ps" not in got:
            raise SystemExit(f"results: the model bench at {point} printed no jitter_ps")
        head = "| source | " + " | ".join(f"{s / 1e3:g} kHz" if s < 1e6 else f"{s / 1e6:g} MHz" for s in SPOTS) \
            + " | share of the integrated variance |"
        lines = [f"**{point}** (jitter {got['jitter_ps']:.3g} ps rms, budget estimate)", "", head,
                 "|---|" + "---|" * (len(SPOTS) + 1)]
        for k, source in enumerate(sources):
            if source == "ring_free":
                continue
            share = got.get(f"share_{source}_pct")
            if share is None and source != "total":
                raise SystemExit(f"results: the model bench at {point} printed no share_{source}_pct")
            lines.append(f"| {source} | " + " | ".join(f"{spots[s][k]:.1f}" for s in SPOTS)
                         + f" | {'100' if source == 'total' else f'{share:.3g}'} % |")
        ranked, lf, (fom, f0, power) = ring_notes(os.path.join(folder, "spec", "model", point, "command.log"))
        lines += ["", f"The free ring: L(f) {lf} dBc/Hz; FoM {fom:.1f} dB at 1 MHz ({f0:.1f} MHz, {power:.2f} mW)."
                  " Its largest contributors by extracted device, as shares of the integrated variance:", ""]
        lines += [f"{k}. {text}" for k, text in enumerate(ranked, 1)]
        parts.append("\n".join(lines))
    return ("Phase noise at the output in dBc/Hz at each offset (800 MHz, N = 16), by source:\n\n"
            + "\n\n".join(parts))


def startup_text(folder):
    """The model bench's start-up and standby times at each corner (worst over N where its row says
    so): cold start, relock after standby, loss-of-reference flag."""
    runs = bench_runs(folder, "model")
    names = (("coldstart_us", f"cold start, pgood to lock, worst N ({CONDITIONS['cold_start'][0]}) (us)"),
             ("relock_us", "relock after standby, worst of every standby (us)"),
             ("lor_periods", "loss of reference flagged after (reference periods)"),
             ("standby_search_steps", "band-search steps after standby"))
    lines = ["| figure (model) | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for name, what in names:
        missing = [p for p, got in runs.items() if name not in got]
        if missing:
            raise SystemExit(f"results: the model bench printed no {name} at {', '.join(missing)}")
        lines.append(f"| {what} | " + " | ".join(f"{got[name]:.4g}" for got in runs.values()) + " |")
        if name == "relock_us":
            lines += relock_rows(folder, list(runs))
    return "\n".join(lines)


def relock_rows(folder, points):
    """The start-up table's rows of the relock after the standbys under and over KEPT_MAX, a column a
    point, from each run's notes (relock_parts' reading)."""
    rows = []
    for side, what in (("under", "under the logic's KEPT_MAX"), ("over", "over KEPT_MAX, through the helper")):
        cells, lengths = [], None
        for point in points:
            lengths, value = relock_notes(os.path.join(folder, "spec", "model", point, "command.log"))[side]
            cells.append("never came" if value is None else f"{value:.4g}")
        parts = lengths.split(", ")
        said = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " or " + parts[-1]
        rows.append(f"| relock after a standby of {said} us, {what} (us) | " + " | ".join(cells) + " |")
    return rows


POWER_FIGURE = re.compile(r"^power_([a-z0-9]+)_mw$")


def power_text(folder):
    """The locked loop's power by block at each corner (the loop bench's power_BLOCK_mw, its
    metered supplies over the lock window; mismatch samples left out), their sum against the
    core's whole supply (power_mw). A corner run with no block figure, or blocks that differ
    between corners, is an error."""
    runs = bench_runs(folder, "loop", keep=lambda p: "sample" not in p)
    if not runs:
        raise SystemExit("results: no loop bench run at a corner")
    blocks = {}
    for point, got in runs.items():
        found = [POWER_FIGURE.match(n).group(1) for n in got if POWER_FIGURE.match(n)]
        if not found or "power_mw" not in got:
            raise SystemExit(f"results: the loop bench at {point} printed no power by block")
        blocks[point] = found
    names = next(iter(blocks.values()))
    if any(found != names for found in blocks.values()):
        raise SystemExit("results: the loop bench's blocks differ between corners")
    lines = ["| block | " + " | ".join(f"{p} (mW)" for p in runs) + " |", "|---|" + "---|" * len(runs)]
    for block in names:
        lines.append(f"| {block} | " + " | ".join(f"{got[f'power_{block}_mw']:.3f}" for got in runs.values()) + " |")
    lines.append("| sum of the blocks | " + " | ".join(
        f"{sum(got[f'power_{b}_mw'] for b in names):.3f}" for got in runs.values()) + " |")
    lines.append("| the analog core's supply (power_mw; the logic, pll_ctrl, not included) | " + " | ".join(f"{got['power_mw']:.3f}" for got in runs.values()) + " |")
    return "\n".join(lines)


CPU_LINE = re.compile(r"^\* ngspice CPU of this bench: ([0-9.]+) s in ([0-9]+) runs \(wall time ([0-9]+) s[;)]")


def bench_cpu(folder):
    """{(part, bench): [(point, cpu_s, runs, wall_s)]} from every bench run's command.log under a
    sign-off run folder: part 'spec' for spec/BENCH/POINT/command.log, 'fault NAME' for the runs
    under faults/NAME/. A bench run that printed no CPU note (the logic and flow benches, which run
    no ngspice, or a run that failed) is listed with None."""
    found = {}
    for root, _, files in os.walk(folder):
        if "command.log" not in files:
            continue
        parts = os.path.relpath(root, folder).split(os.sep)
        if "spec" not in parts or len(parts) < parts.index("spec") + 3:
            continue
        k = parts.index("spec")
        bench, point = parts[k + 1], parts[k + 2]
        part = "spec" if k == 0 else "fault " + (parts[parts.index("faults") + 1] if "faults" in parts else "/".join(parts[:k]))
        got = None
        with open(os.path.join(root, "command.log"), errors="replace") as log:
            for line in log:
                m = CPU_LINE.match(line.strip())
                if m:
                    got = (float(m.group(1)), int(m.group(2)), float(m.group(3)))
        found.setdefault((part, bench), []).append((point,) + (got if got else (None, None, None)))
    return found


def budget_text(folder, total_s=None):
    """The README's table of CI's ngspice CPU and time by bench, from bench_cpu."""
    found = bench_cpu(folder)
    if not found:
        raise SystemExit(f"results: no bench run's command.log under {folder}")
    lines = ["| part | bench | runs | ngspice CPU (s) | longest run's wall time (s) | ngspice runs |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for (part, bench), runs in sorted(found.items()):
        cpus = [r[1] for r in runs if r[1] is not None]
        walls = [r[3] for r in runs if r[3] is not None]
        count = sum(r[2] for r in runs if r[2] is not None)
        total += sum(cpus)
        lines.append(f"| {part} | {bench} | {len(runs)} | {sum(cpus):.0f} | {max(walls):.0f} | {count} |" if cpus
                     else f"| {part} | {bench} | {len(runs)} | no ngspice | | |")
    lines.append(f"| all | | {sum(len(r) for r in found.values())} | {total:.0f} ({total / 60:.0f} core-minutes) | | |")
    return "\n".join(lines)


def replace(path, marker, body, name):
    """Put body between the file's two `marker` comments (or at its MARKER_TABLE place), once."""
    text = open(path).read()
    block = (f"<!-- {marker}: generated by docs/results.py from {name}; do not edit by hand -->\n"
             + body + f"\n<!-- /{marker} -->")
    text, count = re.subn(rf"<!-- {marker}:.*?<!-- /{marker} -->|{marker}_TABLE", lambda _: block, text, flags=re.S)
    if count != 1:
        sys.exit(f"results: {os.path.relpath(path, ROOT)} has no single {marker} place")
    open(path, "w").write(text)


def read_log(path):
    """The `name = value` figures of one bench run's command.log, in their order, as [(name, value)].
    Notes (lines starting with '*') and blank lines are skipped; any other line is an error, as is a
    value that is not a number."""
    out = []
    for number, line in enumerate(open(path), 1):
        line = line.rstrip("\n")
        if not line.strip() or line.startswith("*") or PROGRESS.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{path} line {number}: not a figure: {line!r}")
        out.append((match.group(1), float(match.group(2))))
    return out


def figures_text(folder):
    """A table a bench of every figure its runs printed, one column a run (corner, temperature,
    sample), from RUN_FOLDER/spec/BENCH/POINT/command.log."""
    parts = []
    for bench in BENCHES:
        base = os.path.join(folder, "spec", bench)
        if not os.path.isdir(base):
            parts.append(f"**{bench}**: no run of this bench in the run folder.")
            continue
        points = sorted(p for p in os.listdir(base) if os.path.isfile(os.path.join(base, p, "command.log")))
        runs, unread = {}, []
        for p in points:
            try:
                runs[p] = dict(read_log(os.path.join(base, p, "command.log")))
            except ValueError as error:
                reason = str(error).split(": ", 1)[-1].split("; see ")[0]
                unread.append(f"{p} ({re.sub(r'/[^ ]*/', '', reason)})")
        points = [p for p in points if p in runs]
        names = []
        for p in points:
            names += [n for n in runs[p] if n not in names]
        if not names:
            parts.append(f"**{bench}**: its runs printed no figure.")
            continue
        head = "| figure | " + " | ".join(points) + " |"
        rule = "|---|" + "---|" * len(points)
        rows = [f"| {n} | " + " | ".join(f"{runs[p][n]:.4g}" if n in runs[p] else "" for p in points) + " |"
                for n in names]
        said = f"\n\nRuns whose log holds a line that is no figure (a failed run), left out: {'; '.join(unread)}." if unread else ""
        parts.append(f"**{bench}**\n\n" + "\n".join([head, rule] + rows) + said)
    return "\n\n".join(parts)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
