#!/usr/bin/env python3
"""The flow bench: the logic pll_ctrl through the kit's stock OpenROAD flow, judged on the flow's
own reports.

  python3 benches/flow.py        runs flow/run.sh in $SIGNOFF_DIR/flow (build/flow outside the
                                 sign-off), then prints, from what the flow wrote there:
  route_violations   the detailed router's violations left at its end (its metrics,
                     logs/.../5_2_route.json: detailedroute__route__drc_errors)
  setup_slack_ns     the worst setup slack of the routed design over every path group at the slow
                     and the fast corner, each timed on its own (reports/.../6_corners.rpt, written
                     by flow/corners.tcl after the flow's final report, with its final parasitics
                     and the SDC's 5 % derate)
  hold_slack_ns      the same for hold
  area_um2 cells     the routed logic's standard-cell area and count, its tap cells included and
                     its fill cells not (the final report's metrics, logs/.../6_report.json)
  die_area_um2       the routed block's die area (the same metrics)

A failed step of the flow, a missing report, metric or section, or a line that can't be read fails
the bench (exit non-zero): no figure is ever given as zero in place of a reading.
"""
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasureError  # noqa: E402

PLATFORM, DESIGN, VARIANT = "sky130hd", "pll_ctrl", "base"
CORNERS = ("slow", "fast")          # flow/config.mk: CORNERS
SLACK_ROW = re.compile(r"^(\S(?:.*\S)?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def parse_corners(text):
    """6_corners.rpt as {corner: {"setup": {group: slack}, "hold": {group: slack}}}. Each corner of
    CORNERS must be there once, each with a setup and a hold table of at least one path group;
    a line that is none of the report's own is an error."""
    got, corner, kind = {}, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#") or set(line) == {"-"} or re.fullmatch(r"Group\s+Slack", line):
            continue
        if line.startswith("corner: "):
            corner = line.split(": ", 1)[1].strip()
            if corner in got:
                raise MeasureError(f"corner report: corner {corner} twice (line {number})")
            got[corner], kind = {}, None
            continue
        if line in ("setup:", "hold:"):
            if corner is None:
                raise MeasureError(f"corner report: {line} before any corner (line {number})")
            kind = line[:-1]
            if kind in got[corner]:
                raise MeasureError(f"corner report: {kind} twice at corner {corner} (line {number})")
            got[corner][kind] = {}
            continue
        match = SLACK_ROW.match(line)
        if not match or kind is None:
            raise MeasureError(f"corner report: unparsed line {number}: {raw!r}")
        got[corner][kind][match.group(1)] = float(match.group(2))
    for corner in CORNERS:
        if corner not in got:
            raise MeasureError(f"corner report: no corner {corner}")
        for kind in ("setup", "hold"):
            if not got[corner].get(kind):
                raise MeasureError(f"corner report: no {kind} slack at corner {corner}")
    extra = sorted(set(got) - set(CORNERS))
    if extra:
        raise MeasureError(f"corner report: corners {', '.join(extra)} that the flow was not given")
    return got


def worst_slack(corners, kind):
    """The least slack of kind ("setup" or "hold") over every corner and path group, with where it
    is: (slack, corner, group)."""
    return min((slack, corner, group) for corner, tables in corners.items()
               for group, slack in tables[kind].items())


def read_metric(path, key, whole=False):
    """A number from one of the flow's metrics files (JSON, {key: value}); whole: a count."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except FileNotFoundError:
        raise MeasureError(f"no metrics file {path}: the flow did not reach that step") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"metrics file {path} can't be read: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasureError(f"metrics file {path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise MeasureError(f"{key} in {path} is not a number: {value!r}")
    if whole and value != int(value):
        raise MeasureError(f"{key} in {path} is not a whole count: {value!r}")
    return int(value) if whole else float(value)


def figures(work):
    """Every figure of the bench from a finished flow's work folder."""
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    path = os.path.join(reports, "6_corners.rpt")
    try:
        with open(path) as handle:
            corners = parse_corners(handle.read())
    except FileNotFoundError:
        raise MeasureError(f"no corner report {path}: flow/corners.tcl did not run") from None
    final = os.path.join(logs, "6_report.json")
    got = {
        "route_violations": read_metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors",
                                        whole=True),
        "setup": worst_slack(corners, "setup"),
        "hold": worst_slack(corners, "hold"),
        "area_um2": read_metric(final, "finish__design__instance__area__stdcell"),
        "cells": read_metric(final, "finish__design__instance__count__stdcell", whole=True),
        "die_area_um2": read_metric(final, "finish__design__die__area"),
        "corners": corners,
    }
    return got


def main():
    work = os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "flow")
    result = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise MeasureError(f"flow/run.sh failed (exit {result.returncode}): {tail}")
    got = figures(work)
    print("* the logic pll_ctrl through the kit's stock OpenROAD flow (flow/run.sh, platform sky130hd),"
          " routed, timed at the slow and fast corners each on its own with a 5 % derate")
    for corner, tables in got["corners"].items():
        print(f"* {corner}: setup " + ", ".join(f"{g} {s:.4f}" for g, s in tables["setup"].items())
              + "; hold " + ", ".join(f"{g} {s:.4f}" for g, s in tables["hold"].items()) + " (ns)")
    for kind in ("setup", "hold"):
        slack, corner, group = got[kind]
        print(f"* worst {kind} slack {slack:.4f} ns at the {corner} corner, path group {group}")
    print(f"route_violations = {got['route_violations']}")
    print(f"setup_slack_ns = {got['setup'][0]:.6g}")
    print(f"hold_slack_ns = {got['hold'][0]:.6g}")
    print(f"area_um2 = {got['area_um2']:.6g}")
    print(f"cells = {got['cells']}")
    print(f"die_area_um2 = {got['die_area_um2']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow bench: {error}")
