"""The ring as a run's decks hold it: its parallel cells as one at a corner, apart at a mismatch sample.

cells/ring.spice holds two ring_stage cells at each of the ring's three positions and two band_array
slices on one vsn and one vsp line. At a corner (no mismatch) each pair is one circuit of twice the
devices, and ngspice need evaluate only one of them:

- the two ring_stage instances of a position share all eight nodes, and the two band_array slices
  all twelve ports: each pair is one instance of ring_stage_x2 or band_array_x2, written here from
  the netlist's own cell: every MOS's m and mult doubled, every plain capacitor's value doubled, and
  every other kit device (the band array's res_high_po resistors and MIM capacitors) written twice,
  in parallel, under two names.
  An m=2 on the pair's X line is not the pair: ngspice's subcircuit multiplier does not reach the
  kit's res_high_po resistors (a band_array line with m=2 drew 1.58 mA against the pair's 3.49 mA),
  and on the extracted ring_stage, whose MOS lines carry m and mult of their own, a ring of m=2
  stages held its operating point at 0.804 V against the pairs' 0.854 V (tests/test_ringnet.py's
  deck at tt, band 16, vctrl 0.85 V).

At a mismatch sample every cell draws its own mismatch (the kit's mismatch model draws one variate a
device line), so the cells stay apart: the decks take cells/ring.spice as it is. The merged ring is
written at the run, from the run's own $SIGNOFF_NETLIST (the drawn band array's extracted netlist
there), into the run's folder; nothing is kept between runs.

    ring_file(folder)          the path of the netlist that holds `.subckt ring` for this run's decks
    doubled_band_array(text, name, new)
                               NAME_x2's text from a netlist's text (its .subckt NAME)
    merged_ring(text)          the ring subcircuit of cells/ring.spice's text with its pairs as one

tests/test_ringnet.py checks the text rules, and on the kit that the merged ring's operating point
equals the pair's to 9 digits and that a 20 ns transient's crossings agree within 1e-4 ps.
"""
import os
import re
import threading

from measure import MeasureError
from measure import merge_parallel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "cells", "ring.spice")
MERGED_NAME = "ring_merged.spice"
DOUBLE = "band_array_x2"
PAIRS = ("ring_stage", "band_array")   # the cells that cells/ring.spice holds in pairs


_WRITTEN = {}                # (folder, netlist) -> path, for this process: written once
_LOCK = threading.Lock()     # a bench's decks ask for it from several threads at once


class RingNetError(MeasureError):
    """A netlist that the merge can't read: no subcircuit, an element it does not know, a pair that
    is not a pair."""


def logical_lines(text):
    """The text's lines with SPICE continuations ('+') joined (measure/merge_parallel.py's reader),
    blank lines and comments dropped."""
    return [line.strip() for line in merge_parallel.logical_lines(text)
            if line.strip() and not line.lstrip().startswith("*")]


def subckt(text, name):
    """(header line, body lines) of `.subckt NAME` in text (continuations joined); fails when the
    subcircuit is missing, twice, or has no .ends."""
    lines = logical_lines(text)
    heads = [k for k, x in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", x, re.I)]
    if len(heads) != 1:
        raise RingNetError(f"{len(heads)} subcircuits named {name}, not one")
    start = heads[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise RingNetError(f"subcircuit {name} has no .ends")
    body = lines[start + 1:end]
    if any(re.match(r"\.subckt\b", x, re.I) for x in body):
        raise RingNetError(f"subcircuit {name} holds a nested .subckt")
    return lines[start], body


def _split(words):
    """(nodes and model, {param: value text}) of an element line's words after its name."""
    plain = [w for w in words if "=" not in w]
    params = {}
    for w in words:
        if "=" in w:
            key, value = w.split("=", 1)
            if not key or not value:
                raise RingNetError(f"a garbled parameter {w!r}")
            params[key.lower()] = value
    return plain, params


def _times_two(value):
    """A parameter or element value, doubled; fails on one that is not a plain number."""
    try:
        number = float(value)
    except ValueError:
        raise RingNetError(f"a value to double is not a plain number: {value!r}") from None
    return f"{2 * number:.12g}"


def doubled_band_array(text, name="band_array", new=DOUBLE):
    """The text of subcircuit `new` (default NAME_x2): `name` of the netlist text with twice its devices (the module's
    head gives the rules). MOS: lines whose model name holds 'fet', with m and mult (both written by
    the extraction's merge) doubled, or m=2 and mult=2 added where they are missing; C lines: value
    doubled; any other X line (resistors, MIM capacitors): written twice under NAME and NAME_x2b.
    Any other element kind fails."""
    head, body = subckt(text, name)
    ports = head.split()[2:]
    out = [f"* {new}: two {name} cells in parallel as one subcircuit (sim/ringnet.py, written at the run)",
           f".subckt {new} " + " ".join(ports)]
    counts = {"mos": 0, "c": 0, "twice": 0}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise RingNetError(f"a capacitor line with no value: {line!r}")
            out.append(" ".join(words[:3] + [_times_two(words[3])] + words[4:]))
            counts["c"] += 1
        elif kind == "x":
            plain, params = _split(words[1:])
            if not plain:
                raise RingNetError(f"an X line with no model: {line!r}")
            model = plain[-1].lower()
            if "fet" in model:
                for key in ("m", "mult"):
                    params[key] = _times_two(params.get(key, "1"))
                rest = [w for w in words[1:] if "=" not in w]
                kept = [w for w in words[1:] if "=" in w and w.split("=", 1)[0].lower() not in ("m", "mult")]
                out.append(" ".join([words[0]] + rest + kept + [f"mult={params['mult']}", f"m={params['m']}"]))
                counts["mos"] += 1
            else:
                out.append(line)
                out.append(" ".join([words[0] + "_x2b"] + words[1:]))
                counts["twice"] += 1
        else:
            raise RingNetError(f"{name}: an element the merge does not know: {line!r}")
    if not counts["mos"]:
        raise RingNetError(f"{name} holds no MOS device")
    out.append(f".ends {new}")
    return "\n".join(out) + "\n"


def merged_ring(text):
    """The ring subcircuit of cells/ring.spice's text with each pair as one: two ring_stage (or
    band_array) lines on the same nodes as one ring_stage_x2 (band_array_x2) line; every other line
    as it is. Fails where a cell is not one of exactly two on its nodes."""
    head, body = subckt(text, "ring")
    groups, order, other = {}, [], []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x":
            if any("=" in w for w in words):
                raise RingNetError(f"ring: a cell line with parameters: {line!r}")
            key = (words[-1].lower(), tuple(words[1:-1]))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(words[0])
        else:
            other.append(line)
    out = ["* ring with its parallel cells as one (sim/ringnet.py, written at the run from cells/ring.spice)", head]
    for key in order:
        cell, nodes = key
        names = groups[key]
        if len(names) != 2:
            raise RingNetError(f"ring: {len(names)} {cell} cells on nodes {' '.join(nodes)}, not a pair")
        if cell in PAIRS:
            out.append(" ".join([names[0]] + list(nodes) + [f"{cell}_x2"]))
        else:
            raise RingNetError(f"ring: a pair of {cell} cells, which the merge does not know")
    out += other + [".ends ring"]
    return "\n".join(out) + "\n"


def at_sample(environ=None):
    """Whether this run is a mismatch sample ($SIGNOFF_SEED set and not empty)."""
    return bool((os.environ if environ is None else environ).get("SIGNOFF_SEED"))


def ring_include(folder=None, environ=None):
    """The deck line that includes this run's ring: `.include "PATH"` of ring_file, in folder
    ($SIGNOFF_DIR unless given)."""
    environ = os.environ if environ is None else environ
    if at_sample(environ):
        return f'.include "{RING}"'
    folder = folder or environ.get("SIGNOFF_DIR")
    if not folder:
        raise RingNetError("$SIGNOFF_DIR is not set: no run folder for the ring's netlist")
    return f'.include "{ring_file(folder, environ=environ)}"'


def ring_file(folder, netlist=None, environ=None):
    """The netlist that holds `.subckt ring` for this run's decks: at a mismatch sample cells/ring.spice
    itself; at a corner folder/ring_merged.spice, written now from cells/ring.spice and the ring_stage
    and band_array of `netlist` ($SIGNOFF_NETLIST unless given), which holds `ring`, ring_stage_x2 and
    band_array_x2 (the decks include it after the netlist, in place of cells/ring.spice)."""
    environ = os.environ if environ is None else environ
    if at_sample(environ):
        return RING
    netlist = netlist or environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise RingNetError(f"the run's netlist is not a file: {netlist!r} ($SIGNOFF_NETLIST)")
    with open(netlist) as handle:
        cells = handle.read()
    with open(RING) as handle:
        ring = handle.read()
    text = "".join(doubled_band_array(cells, cell, f"{cell}_x2") for cell in PAIRS) + merged_ring(ring)
    path = os.path.join(os.path.abspath(folder), MERGED_NAME)
    with _LOCK:
        key = (path, os.path.abspath(netlist))
        if _WRITTEN.get(key) != text:
            # written whole under another name, then moved, so that no deck that another thread
            # has started can read it half written
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path + ".part", "w") as handle:
                handle.write(text)
            os.replace(path + ".part", path)
            _WRITTEN[key] = text
    return path
