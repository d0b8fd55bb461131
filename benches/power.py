"""Power by block in the locked loop (the loop bench's closed loop at each corner).

The bench meters each block's supply: the deck holds a copy of the core's subcircuit, core_metered,
made here from cells/core.spice with one line changed a block, its vdd node renamed vdd_NAME, and a
supply source of its own, Vp_NAME from vdd_NAME to ground at {vdd}, whose current is that block's.
cells/core.spice itself is not changed, and the blocks, their wiring and wire loads are the core's:
each source feeds one block, never sits between two, and the core's current is the sum of the
blocks' (the deck's own vdd source then feeds nothing of the core).
Why a source a block and not a 0 V ammeter in series with the deck's one supply: on the ammeters KLU
stopped the closed loop at its first time point ("Timestep too small; initial timepoint") at every
corner, and at ss_hot fell to ngspice's transient operating point; with a source a block the node
voltages are the same unknowns less the ammeters' branch currents, KLU solves the deck from its
operating point, and the closed loop's crossings agreed with the ammeters' deck (on Sparse) within
3e-4 ps over 40 ns, each block's mean current within 3e-6 of itself.

    metered_core(text)        the subcircuit core_metered (text) and {block: probe} of its sources
    block_power(waves, probes, vdd, start, stop)
                              {block: mean power in W} over [start, stop], each source's current
                              (as ngspice gives it, negative while the block draws) negated, times vdd
    core_current(waves, probes)
                              (t, the sum of the blocks' source currents): the core's supply current,
                              as ngspice would give it for one source

Blocks are named by their instance in the core without the leading X (ring, iso, pul, smp, cp1, ...).
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasureError  # noqa: E402
from measure.signals import average_power  # noqa: E402

CORE = os.path.join(ROOT, "cells", "core.spice")


def metered_core(text, instance="xcore"):
    """(subckt text, {block: probe}) from the text of cells/core.spice; instance: the core's
    instance name in the deck, for the probes (i(v.INSTANCE.vp_NAME), each block's own supply
    source Vp_NAME vdd_NAME 0 {vdd})."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(r"\.subckt\s+core\s", line, re.I)), None)
    if start is None:
        raise MeasureError("metered core: no .subckt core in the core's netlist")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise MeasureError("metered core: the core's subcircuit has no .ends")
    body, out, probes = lines[start:end + 1], [], {}
    out.append(re.sub(r"^\.subckt\s+core\b", ".subckt core_metered", body[0], flags=re.I))
    for line in body[1:]:
        words = line.split()
        if words and words[0][0] in "xX" and "vdd" in words[1:-1]:
            block = words[0][1:].lower()
            if block in probes:
                raise MeasureError(f"metered core: instance {words[0]} twice")
            nodes = [f"vdd_{block}" if w == "vdd" else w for w in words[1:-1]]
            out.append(f"Vp_{block} vdd_{block} 0 {{vdd}}")
            out.append(" ".join([words[0]] + nodes + [words[-1]]))
            probes[block] = f"i(v.{instance}.vp_{block})"
        elif re.match(r"\.ends\b", line, re.I):
            out.append(".ends core_metered")
        else:
            out.append(line)
    if not probes:
        raise MeasureError("metered core: no block of the core takes vdd")
    return "\n".join(out), probes


def block_power(waves, probes, vdd, start, stop):
    """{block: mean power in W} over [start, stop], positive where the block draws (its source's
    current is negative then). A source's waveform missing is an error."""
    got = {}
    for block, probe in probes.items():
        if probe not in waves:
            raise MeasureError(f"the run wrote no waveform {probe} (block {block})")
        t, i = waves[probe]
        got[block] = average_power(t, -np.asarray(i, float), vdd, start, stop)
    return got


def core_current(waves, probes):
    """(t, i): the sum of every block's source current on the run's common time base (wrdata writes
    every vector on the same points): the core's supply current, negative while it draws. A missing
    waveform, or one on other time points, is an error."""
    if not probes:
        raise MeasureError("no block's supply source to sum")
    total, base = None, None
    for block, probe in probes.items():
        if probe not in waves:
            raise MeasureError(f"the run wrote no waveform {probe} (block {block})")
        t, i = (np.asarray(x, float) for x in waves[probe])
        if base is None:
            base, total = t, i.copy()
        elif t.shape != base.shape or not np.array_equal(t, base):
            raise MeasureError(f"the waveform {probe} is not on the run's time points")
        else:
            total += i
    return base, total


def core_text():
    with open(CORE) as handle:
        return handle.read()
