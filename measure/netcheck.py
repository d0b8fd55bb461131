"""Build check of a netlisted leaf: its .subckt has the ports of the specification's blocks page or its
spread-spectrum page (or,
for the project's own leaf stopdly, its own), in order, and it holds only the kit's devices (no ideal source, switch, controlled source, behavioural
element or bare R, C, L). Usage: python3 -m measure.netcheck NETLIST CELL. Exits non-zero on a fault."""
import re
import sys

PORTS = {
    "refbuf": "in out vdd vss",
    "isobuf": "inp inn outp outn en vdd vss",
    "sampler": "inp inn smp smpb vsp vsn vdd vss",
    "pulser": "ref en pw1 pw0 smp smpb pul pulb vdd vss",
    "sscp": "vsp vsn pul pulb en ib out vdd vss",
    "hpf": "inp inn vcm outp outn vss",
    "lpf": "vctrl vss",
    "ring_stage": "inp inn outp outn vsn vsp vdd vss",
    "band_array": "vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss",
    "ringbuf": "inp inn out outb vdd vss",
    "pfd_dz": "ref fb en up dn vdd vss",
    "fll_cp": "up dn en ib out vdd vss",
    "div2": "ck q qb vdd vss",
    "divn": "ck ndiv1 ndiv0 rstb swal out vdd vss",
    "bias": "en ib1 ib2 ib3 vdd vss",
    "vref": "en vl vh vdd vss",
    "vtsw": "vl vh vt_lo vt_hi vctrl vdd vss",
    "clkgate": "ck en gck vdd vss",
    "outbuf": "in out vdd vss",
    # the spread-spectrum page's blocks
    "dtc": "in code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 en out vdd vss",
    "ph_cmp": "inp inn ck out vdd vss",
    # the project's own leaf, not on the blocks page: the ring enable's slow fall (cells/stopdly), between
    # the logic's ring_en and the ring and isobuf in cells/core.spice
    "stopdly": "a y vdd vss",
}
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|pfet_01v8_hvt|"
                 r"cap_mim_m3_1|cap_mim_m3_2|res_high_po_\w+|res_xhigh_po_\w+)$")


def check(text, cell):
    """The faults of one netlist, as a list of strings (empty: none)."""
    faults = []
    lines = [l.strip() for l in text.replace("\n+", " ").split("\n")]
    heads = [l for l in lines if l.lower().startswith(".subckt")]
    if len(heads) != 1:
        return [f"{len(heads)} .subckt lines, not one"]
    words = heads[0].split()
    if words[1] != cell:
        faults.append(f".subckt {words[1]}, not {cell}")
    if cell not in PORTS:
        faults.append(f"{cell} is no leaf of the blocks page")
    elif " ".join(words[2:]) != PORTS[cell]:
        faults.append(f"ports '{' '.join(words[2:])}', not '{PORTS[cell]}'")
    devices = 0
    for line in lines:
        if not line or line[0] in "*." or line.lower().startswith(".ends"):
            continue
        kind = line[0].lower()
        if kind != "x":
            faults.append(f"element '{line.split()[0]}' is not a kit device")
            continue
        model = next((w for w in line.split()[1:] if w.startswith("sky130_fd_pr__")), None)
        if not model or not KIT.match(model):
            faults.append(f"instance '{line.split()[0]}' is not a kit device")
            continue
        devices += 1
        if "fet" in model and not all(re.search(rf"\b{k}\s*=", line) for k in ("ad", "as", "pd", "ps")):
            faults.append(f"{line.split()[0]} has no junction areas")
    if devices == 0:
        faults.append("no devices")
    return faults


def main(path, cell):
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"netcheck: {error}")
    faults = check(text, cell)
    if faults:
        sys.exit(f"netcheck {path}: " + "; ".join(faults))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m measure.netcheck NETLIST CELL")
    main(*sys.argv[1:])
