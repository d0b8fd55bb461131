"""Power by block in the locked loop (the loop bench's closed loop at each corner).

The bench meters each block's supply: the deck holds a copy of the core's subcircuit, core_metered,
made here from cells/core.spice with one line changed a block, its vdd node renamed vdd_NAME and a
zero-volt source Vp_NAME from vdd to vdd_NAME, the ammeter of that block's supply. cells/core.spice
itself is not changed, and the blocks, their wiring and wire loads are the core's: the meters sit
between the supply and each block, never between two blocks, as the deck's vdd source does for the
whole core.

    metered_core(text)        the subcircuit core_metered (text) and {block: probe} of its meters
    block_power(waves, probes, vdd, start, stop)
                              {block: mean power in W} over [start, stop], each meter's current
                              (positive into the block) times vdd

Blocks are named by their instance in the core without the leading X (ring, iso, pul, smp, cp1, ...).
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasureError  # noqa: E402
from measure.signals import average_power  # noqa: E402

CORE = os.path.join(ROOT, "cells", "core.spice")


def metered_core(text, instance="xcore"):
    """(subckt text, {block: probe}) from the text of cells/core.spice; instance: the core's
    instance name in the deck, for the probes (i(v.INSTANCE.vp_NAME))."""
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
            out.append(f"Vp_{block} vdd vdd_{block} 0")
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
    """{block: mean power in W} over [start, stop]. A meter's waveform missing is an error."""
    got = {}
    for block, probe in probes.items():
        if probe not in waves:
            raise MeasureError(f"the run wrote no waveform {probe} (block {block})")
        t, i = waves[probe]
        got[block] = average_power(t, i, vdd, start, stop)
    return got


def core_text():
    with open(CORE) as handle:
        return handle.read()
