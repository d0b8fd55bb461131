#!/usr/bin/env python3
"""loop-logic bench: the whole transistor core of coreclk with the real logic pll_ctrl (rtl/*.sv, read
at the run) acting during the run, co-simulated in ngspice through d_cosim with Icarus, so that the
logic's own start-up sequencer, band handling, hand-over to the sub-sampling loop and its fight rule
run on the transistors. A command bench of its own configuration, benches/loop_logic.toml (which
includes signoff/coreclk.toml and lies outside signoff/, so that CI's sign-off does not run it), which no
locked row reads: `make loop-logic` runs it at one corner (CORNER=ss_hot unless given) and prints its figures.
The run is far longer than CI allows (an hour or more of one core); its result is recorded.

The deck is benches/decks/loop_logic.sp (its head: what it holds and why); this script fills in its
few values, compiles the logic with its top benches/logic/loop_logic_top.sv (the register script and
pgood; its head), runs the deck through sim/runner.py (KLU, one thread) and measures the waveforms
with measure/loop_logic.py.

The start ($LOOP_LOGIC_FROM):
  band (default)  the top writes BAND with the band and dlsb that the logic's band search picks, then
                  CTRL with band_ovr, during S_BIAS: the sequencer goes from S_RING straight to
                  S_DIVREL in that band (vctrl released from VL, where S_BIAS and S_RING held it), then
                  runs the helper, the hand-over, the fight rule and lock as it does. The band: the
                  model's band search at N = 16 (model/run.py band_search: the real logic around the
                  block models) on this corner's block figures from benches/blocks.py (lock_only: the
                  decks that the band search reads), as the loop bench takes its band;
                  $LOOP_LOGIC_BAND (0 to 31) and $LOOP_LOGIC_DLSB (0 or 1) give it instead, skipping the
                  block decks (the bench says so)
  cold            no register write: the logic's whole start, its band search on the transistors too
                  (a longer run)
Its length: until lock has been high for 16 reference periods and 20 more have passed, or
$LOOP_LOGIC_PERIODS reference periods after pgood (250, 5 us; 400 from cold), counted by the top.

Prints (figures as `name = number`, in ns, ppm and s; an event that did not happen is a note, never
a zero): pgood_ns, fll_en_ns, ss_en_ns (their first rises), aside_ns (the helper set aside: fll_en
falling while ss_en is high), lock_ns (lock's first rise after pgood), lock_ppm (the ring's mean
frequency over the 16 reference periods after lock's rise against N f_ref, from the ring buffer's
zero crossings), last_ppm (the same over the run's last 16 periods), ngspice_cpu_s; as notes the
states the logic passed through, the logic's own log lines, the other controls' times and the
run's length. It exits non-zero when a simulation or a measure fails, when a register write of
the start missed S_BIAS, when the start from the band passed through the band search, or when
lock never rose.
"""
import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402
from measure import loop_logic  # noqa: E402
from sim import runner, ringnet  # noqa: E402

N_DIV = 16
F_REF = 50e6
T_REF = 1 / F_REF
DECK = os.path.join(ROOT, "benches", "decks", "loop_logic.sp")
TOP = os.path.join(ROOT, "benches", "logic", "loop_logic_top.sv")
PGOOD_AT = 3              # the top's rising ref edges before pgood (its parameter of the same name)
BOUND = {"band": 250, "cold": 400}   # reference periods after pgood: the run's bound by count
WIDTH = 2                 # ngspice runs of this bench at once (the block decks), one thread each
# The band search's states: a start from the band must not pass through them
S_SEARCH = 3


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run it through signoff)")
    return value


def stage(text, folder):
    """A progress line: printed as a note and appended to progress.txt in the run's folder (signoff
    gives a bench's output only at its end; `make loop-logic` follows this file)."""
    line = f"* stage ({runner.wall_seconds():.0f} s): {text}"
    print(line, flush=True)
    with open(os.path.join(folder, "progress.txt"), "a") as handle:
        handle.write(line + "\n")


def start_mode():
    mode = os.environ.get("LOOP_LOGIC_FROM", "band") or "band"
    if mode not in BOUND:
        raise MeasureError(f"$LOOP_LOGIC_FROM is {mode!r}: band or cold")
    return mode


def bound_periods(mode):
    text = os.environ.get("LOOP_LOGIC_PERIODS")
    if not text:
        return BOUND[mode]
    if not text.isdigit() or not 1 <= int(text) <= 2000:
        raise MeasureError(f"$LOOP_LOGIC_PERIODS is {text!r}: a count of reference periods, 1 to 2000")
    return int(text)


def given_band():
    """(band, dlsb) from $LOOP_LOGIC_BAND and $LOOP_LOGIC_DLSB, or None where the band is not given."""
    band = os.environ.get("LOOP_LOGIC_BAND")
    if not band:
        return None
    dlsb = os.environ.get("LOOP_LOGIC_DLSB", "0") or "0"
    if not band.isdigit() or not 0 <= int(band) <= 31 or dlsb not in ("0", "1"):
        raise MeasureError(f"$LOOP_LOGIC_BAND {band!r}, $LOOP_LOGIC_DLSB {dlsb!r}: a band 0 to 31 and a dlsb 0 or 1")
    return int(band), int(dlsb)


def model_band(folder, vdd):
    """(band, dlsb) that the logic's band search ends on in the model at N = 16, on this corner's block
    figures (benches/blocks.py lock_only, its decks WIDTH at a time), as the loop bench takes its band."""
    import blocks
    from model.run import ModelError, band_search
    sub = os.path.join(folder, "blocks")
    os.makedirs(sub, exist_ok=True)
    got = blocks.measure(sub, vdd, lock_only=True)
    rows, notes = got.pop("rows"), got.pop("notes")
    blocks.write(sub, got, rows, notes)
    try:
        band, dlsb = band_search(os.path.join(sub, "params.txt"), os.path.join(sub, "tuning.csv"),
                                 os.path.join(folder, "model_band"), N_DIV)
    except ModelError as error:
        raise MeasureError(f"the model's band search failed: {error}") from None
    return int(band), int(dlsb)


def compile_logic(folder, mode, band, dlsb, periods):
    """The logic and its top, compiled by Icarus into folder/logic.vvp; rtl/*.sv as it stands now."""
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise MeasureError("no rtl/*.sv")
    out = os.path.join(folder, "logic.vvp")
    top = "loop_logic_top"
    params = {"PGOOD_AT": PGOOD_AT, "OVR": int(mode == "band"), "OVR_BAND": band or 0, "OVR_DLSB": dlsb or 0,
              "BOUND": periods}
    command = (["iverilog", "-g2012", "-s", top, "-o", out]
               + [f"-P{top}.{k}={v}" for k, v in params.items()] + [TOP] + sources)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(out):
        raise MeasureError(f"iverilog failed: {result.stdout.strip()[-400:]}")
    return out, len(sources)


def deck_text(folder, vdd, vvp, periods):
    """The deck with its values filled in (the deck's head lists them)."""
    with open(DECK) as handle:
        text = handle.read()
    # the cap of the transient: the bound's last period and a few more
    stop = (PGOOD_AT + 3 + periods + 3) * T_REF
    values = {"@HEADER@": need("SIGNOFF_HEADER"), "@NETLIST@": need("SIGNOFF_NETLIST"),
              "@RING@": ringnet.ring_file(folder), "@ROOT@": ROOT, "@VDD@": f"{vdd:g}",
              "@HALF@": f"{vdd / 2:g}", "@VVP@": vvp, "@STOP@": f"{stop * 1e9:.0f}n"}
    # the head's comment names the placeholders: fill in the lines below it only
    head, sep, body = text.partition(".include ")
    for key, value in values.items():
        body = body.replace(key, value)
    left = re.findall(r"@[A-Z]+@", body)
    if left:
        raise MeasureError(f"the deck keeps a placeholder that this script does not fill: {', '.join(left)}")
    return head + sep + body, stop


def logic_lines(log):
    """The top's own lines ('loop_logic_top: ...') from the ngspice run's log."""
    with open(log, errors="replace") as handle:
        return [line.strip() for line in handle if line.startswith("loop_logic_top:")]


def ns(value):
    return f"{value * 1e9:.3f}"


def main():
    # this bench's ngspice runs, WIDTH at once (the runner's own width is 3)
    runner.set_width(WIDTH)
    folder = need("SIGNOFF_DIR")
    vdd = float(need("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    mode = start_mode()
    periods = bound_periods(mode)
    began = time.monotonic()
    stage(f"loop-logic bench at {corner}, N = {N_DIV}, from {mode}, bound {periods} reference periods after pgood",
          folder)
    band = dlsb = None
    band_note = "none (the logic's own band search)"
    if mode == "band":
        given = given_band()
        if given:
            band, dlsb = given
            band_note = f"band {band}, dlsb {dlsb}, as given ($LOOP_LOGIC_BAND, $LOOP_LOGIC_DLSB; no block decks run)"
        else:
            stage("block decks (lock_only) and the model's band search: started", folder)
            band, dlsb = model_band(folder, vdd)
            band_note = (f"band {band}, dlsb {dlsb}, the model's band search at N = {N_DIV} on this run's block"
                         f" figures (benches/blocks.py lock_only)")
        stage(f"override: {band_note}", folder)
    vvp, count = compile_logic(folder, mode, band, dlsb, periods)
    text, stop = deck_text(folder, vdd, vvp, periods)
    cpu0 = runner.cpu_seconds()[0]
    mark = time.monotonic()
    stage(f"the co-simulation: started (cap {stop * 1e9:.0f} ns; the logic's lines come in loop_logic.log as it runs)",
          folder)
    try:
        data = runner.run_deck("loop_logic", text, folder)
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    wall = time.monotonic() - mark
    cpu = runner.cpu_seconds()[0] - cpu0
    stage(f"the co-simulation: done in {wall:.0f} s wall, {cpu:.0f} s of ngspice CPU", folder)
    waves = read_wrdata(data, loop_logic.WAVES)
    got = loop_logic.figures(waves, vdd, N_DIV, F_REF)
    lines = logic_lines(os.path.join(folder, "loop_logic.log"))

    print(f"* loop-logic bench at corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, vdd {vdd} V;"
          f" N = {N_DIV} (the logic's reset nsel), pw = nsel, LOCKCFG 16 (its reset); the logic: {count} files of"
          f" rtl/ with benches/logic/loop_logic_top.sv")
    print(f"* start: from {mode}; override {band_note}")
    print(f"* the run: {got['end'] * 1e9:.1f} ns simulated (cap {stop * 1e9:.0f} ns), {wall:.0f} s wall;"
          f" the logic's states: {loop_logic.state_text(got['states'])}")
    for line in lines:
        print(f"* logic: {line[len('loop_logic_top:'):].strip()}")
    for name in ("bias_en", "ring_en", "div_rstb", "gate_en"):
        up = loop_logic.first_after(loop_logic.edges(waves, name, vdd, "rise"), got["pgood"])
        print(f"* {name} rose at " + (f"{ns(up)} ns" if up is not None else "no time: it never rose"))
    down = loop_logic.first_after(loop_logic.edges(waves, "vt_lo", vdd, "fall"), got["pgood"])
    print("* vt_lo fell at " + (f"{ns(down)} ns (vctrl released from VL)" if down is not None else "no time: it never fell"))
    failures = []
    if any("not in S_BIAS" in line for line in lines):
        failures.append("a register write of the start missed S_BIAS")
    if mode == "band" and any(code == S_SEARCH for _, code in got["states"]):
        failures.append("the start from the band passed through the band search")
    print(f"pgood_ns = {ns(got['pgood'])}")
    for key, what in (("fll_en", "fll_en never rose after pgood"), ("ss_en", "ss_en never rose after pgood"),
                      ("aside", "the helper was not set aside (fll_en did not fall while ss_en was high)"),
                      ("lock", "lock never rose after pgood")):
        if got[key] is None:
            print(f"* {key}: {what}")
        else:
            print(f"{key}_ns = {ns(got[key])}")
    if got["ppm_lock"] is not None:
        a, b = got["lock_window"]
        print(f"* the 16 periods after lock's rise: {a * 1e9:.2f} to {b * 1e9:.2f} ns, ring {got['f_lock'] / 1e6:.6f} MHz")
        print(f"lock_ppm = {got['ppm_lock']:.6g}")
    if got["ppm_last"] is not None:
        a, b = got["last_window"]
        print(f"* the run's last 16 periods: {a * 1e9:.2f} to {b * 1e9:.2f} ns, ring {got['f_last'] / 1e6:.6f} MHz")
        print(f"last_ppm = {got['ppm_last']:.6g}")
    for reason in got["why"]:
        print(f"* not measured: {reason}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"* ngspice CPU: {cpu:.1f} s for {got['end'] * 1e9:.1f} ns simulated; bench wall time {time.monotonic() - began:.0f} s")
    print(runner.cpu_note("bench"))
    if got["lock"] is None:
        failures.append("lock never rose")
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop-logic bench: {error}")
