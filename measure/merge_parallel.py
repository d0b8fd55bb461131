"""Merge parallel MOS devices of a flat extracted netlist into one instance with m = their count.

Magic extracts each finger and each unit of a drawn device as a device of its own: the drawn band
array's 65 schematic instances come out as nearly 900 transistors, each of which ngspice evaluates at
every time point. Devices in parallel with the same model, gate, bulk, width and length are one device
with a multiplier: this script writes them so, and leaves everything else (capacitors, resistors, MIM
capacitors, subcircuit lines) as it was. The netlist that the IP's benches simulate is this one
(`extracted` in signoff/coreclk.toml); the sign-off matches it against the schematic and compares its
capacitance with Magic's.

A group's drain and source are its two channel nodes, whichever way each finger was drawn (a MOS is
symmetric). Each node keeps the whole junction area and perimeter that the group's fingers put on it:
the merged device's ad and pd are the sums on its drain node over m, its as and ps those on its source
node over m, so that m times each equals the sum (junction capacitance is linear in area and perimeter).
A group whose channel nodes are one node (a shorted dummy) keeps its sums likewise.

The merged device is written with mult = m as well as m. ngspice's m makes m copies of the kit's
device subcircuit; the kit's mismatch model reads the subcircuit's own parameter mult (its threshold
shift is sw_mm_vth0 x AGAUSS / sqrt(l w mult)), so a merged group written with m alone drew the
mismatch of a single finger for the whole group, fully correlated: the band array's 16-unit cell, 128
drawn devices, varied as much as one 4/2 device, about 11 times the spread of its 128 independent
devices. With mult = m the group's spread is that of the mean of its m devices, as drawn (and as the
schematic's netlists give it, which write both).

    python3 -m measure.merge_parallel IN.spice OUT.spice
"""
import sys
from collections import OrderedDict

from measure import MeasureError

JUNCTION = ("ad", "pd", "as", "ps")


def logical_lines(text):
    """Lines with SPICE continuations ('+') joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise MeasureError("a continuation line '+' with no line before it")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, {param: text}) of an X line whose model is a kit MOS, else None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx":
        return None
    nodes, rest = [], []
    for k, w in enumerate(words[1:], 1):
        if "=" in w:
            rest = words[k:]
            break
        nodes.append(w)
    if len(nodes) != 5 or "fet" not in nodes[4]:
        return None
    params = OrderedDict()
    for w in rest:
        key, sep, value = w.partition("=")
        if not sep or not key or not value:
            raise MeasureError(f"can't read the parameter {w!r} in: {line}")
        params[key.lower()] = value
    for need in ("w", "l"):
        if need not in params:
            raise MeasureError(f"a MOS with no {need}: {line}")
    return (words[0], nodes[0], nodes[1], nodes[2], nodes[3], nodes[4], params)


SUFFIX = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15))


def number(text):
    """A SPICE number: plain, or with one of the scale suffixes (meg, t, g, k, m, u, n, p, f)."""
    low = text.lower()
    scale = 1.0
    for suffix, factor in SUFFIX:
        if low.endswith(suffix) and low[:-len(suffix)]:
            low, scale = low[:-len(suffix)], factor
            break
    try:
        return float(low) * scale
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None


def multiplier(params, line):
    """A device line's count of parallel devices: its m, or its mult where it has no m (the kit's
    convention writes both, equal: xschem's netlists do). Fails when both are given and differ."""
    if "m" in params and "mult" in params and number(params["m"]) != number(params["mult"]):
        raise MeasureError(f"m and mult differ: {line}")
    return number(params.get("m", params.get("mult", "1")))


def merge(text):
    """The netlist text with parallel MOS devices merged; returns (text, devices before, after)."""
    lines = logical_lines(text)
    groups = OrderedDict()
    order = []
    count_in = 0
    for index, line in enumerate(lines):
        dev = parse_mos(line)
        if dev is None:
            order.append(("line", line))
            continue
        count_in += 1
        name, d, g, s, b, model, params = dev
        other = tuple((k, v) for k, v in params.items() if k not in JUNCTION + ("m", "mult"))
        channel = tuple(sorted((d, s)))
        key = (model, g, b, channel, other)
        m = multiplier(params, line)
        if m != int(m) or m < 1:
            raise MeasureError(f"a multiplier that is no whole number: {line}")
        if key not in groups:
            groups[key] = {"name": name, "m": 0, "sums": {}}
            order.append(("group", key))
        grp = groups[key]
        grp["m"] += int(m)
        for node, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            a = number(params.get(area, "0")) * m
            p = number(params.get(perim, "0")) * m
            sa, sp = grp["sums"].get(node, (0.0, 0.0))
            grp["sums"][node] = (sa + a, sp + p)
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        model, g, b, (n1, n2), other = item
        grp = groups[item]
        m = grp["m"]
        if n1 == n2:
            total_a, total_p = grp["sums"][n1]
            da, dp, sa, sp = total_a / 2, total_p / 2, total_a / 2, total_p / 2
        else:
            da, dp = grp["sums"].get(n1, (0.0, 0.0))
            sa, sp = grp["sums"].get(n2, (0.0, 0.0))
        fields = [grp["name"], n1, g, n2, b, model]
        fields += [f"{k}={v}" for k, v in other]
        fields += [f"ad={da / m:.6g}", f"pd={dp / m:.6g}", f"as={sa / m:.6g}", f"ps={sp / m:.6g}",
                   f"mult={m}", f"m={m}"]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", count_in, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        with open(argv[1]) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"merge_parallel: can't read {argv[1]}: {error}")
    if ".subckt" not in text.lower():
        raise SystemExit(f"merge_parallel: {argv[1]} holds no .subckt")
    try:
        merged, before, after = merge(text)
    except MeasureError as error:
        raise SystemExit(f"merge_parallel: {argv[1]}: {error}")
    if before == 0:
        raise SystemExit(f"merge_parallel: {argv[1]} holds no MOS device")
    head = (f"* {argv[2]}: written by measure/merge_parallel.py from {argv[1]}: {before} MOS devices "
            f"merged into {after} (parallel devices as one with m and mult)\n")
    with open(argv[2], "w") as handle:
        handle.write(head + merged)
    print(f"merge_parallel: {argv[1]}: {before} MOS devices -> {after}")


if __name__ == "__main__":
    main(sys.argv)
