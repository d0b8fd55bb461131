"""divn's swallow input, swal: the check that each out rising edge that samples swal high starts
one count period one ck cycle short, and that every other period is the ratio N.

The deck (check_swal): the transistor divn at codes 00 and 11 (CHECK_CODES; or all four, codes=CODES)
side by side, an instance each in one run (the kit's models load once), each clocked at 400 MHz (the ring at 800 MHz through
div2) by a kit-transistor driver (benches/lib/drivers.spice) fed by a source with 100 ps edges
through 50 ohm, with the core's 2 fF of wire on ck; ndiv and rstb from drivers; out loaded by 25 fF
(pfd_dz's input, the logic and the wire of the core, 20 fF of it wire). swal comes from a driver
timed as the logic drives it: the reference of a lock at this clock (its period that of N ck cycles,
so that one out edge falls in each reference period, 1 to 2 ns after the reference's rising edge,
inside the -1.5 .. +6 ns of the lock), swal rising on a falling reference edge and held one
reference period, falling edge to falling edge, so that exactly one out rising edge sees it high.
The reference's timeline follows the swallows (a swallow moves the loop's delayed reference by the
same ck cycle), so every swal edge lies near the middle of an out period. Two such pulses, then
one held two reference periods (two swallows, one for each out edge that samples it). Each out
period is counted in ck cycles (out_periods) and judged against the edges that sampled swal high
(check_periods).

The deck of swal_slack: divn at code 00 (the code whose swallow load, L + 1 = 4, moves all three
count bits) at 450 MHz, the highest clock the counter is sized for, one swallow: when the
swallow's controls (sw, e0, e1, c1) settle after the ck edge where out rises, against the
terminal count's start two ck cycles later and its load three cycles later, and when the count's
next-state inputs d0, d1, d2b settle in the terminal state.

The deck of release_timing: divn at code 11, swal held low (or, with swal=False, a cell of the
seven-port divn from before swal), rstb released eight times an eighth of a ck period apart in
phase: the first out rising edge after each release, in ck periods, and the steady ck-to-out
delay. It compares the cell with and without swal (the ring deck's div_latency is this latency in
ring periods, plus div2's phase).

Each function reads $SIGNOFF_HEADER (the corner's models and temperature) and $SIGNOFF_NETLIST
(divn's netlist); it raises measure.MeasureError when a run fails or a measure finds nothing.
Run as a module (python3 -m sim.divn_swal [check|check_all|slack|release|release_old]) it prints its figures as
`name = number`, notes as `*` lines and its ngspice CPU, and exits non-zero on any failure.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasureError, read_wrdata, crossings  # noqa: E402
from sim import runner  # noqa: E402

F_CK = 400e6           # divn's clock at the ring's 800 MHz
F_SLACK = 450e6        # the highest clock the counter is sized for (the sheet: 2.2 ns)
LOAD = 25e-15          # out's load in the core: pfd_dz's input, the logic, 20 fF of wire
CW_CK = 2e-15          # div2 to divn, 20 um (cells/core.spice)
CW_SWAL = 20e-15       # swal from the logic, 200 um (cells/core.spice)
CODES = ((0, 0), (0, 1), (1, 0), (1, 1))   # (ndiv1, ndiv0): N = 5, 6, 7, 8
CHECK_CODES = ((0, 0), (1, 1))  # the corner runs: N = 5 (whose swallow load, 4, moves all three count
                       # bits) and N = 8 (the longest period); all four codes side by side cost 52 s of
                       # CPU at tt against 29 s for these two (check_swal(codes=CODES) runs them)
T_CK0 = 1e-9           # the clock source's first rising edge (50 % point)
RELEASE_AFTER = 3      # rstb released half a ck period after this ck edge of the source
FIRST_EDGE = 3         # the first out edge follows the 3rd ck edge after the release (the sheet)
EDGES = 10             # out rising edges of the schedule (the run lasts until code 11 has given
                       # them; the faster codes give more, every one judged)
SAMPLED = (2, 4, 6, 7)  # the out edges that see swal high: two one-period pulses, then edges 6
                       # and 7 under one pulse held two reference periods
PULSES = ((2,), (4,), (6, 7))
LEAD = 0.5             # the reference's rising edge this many ck periods before the out edge's ck
                       # edge: with out 0.4 to 0.8 ns after ck, out rises 1.5 to 2.1 ns after it
MARGIN = 2e-9          # every swal edge at least this far from every out edge, or the run can't judge
                       # (at N = 5 the swallowed period is 10 ns and its swal edge lies some 3.3 ns
                       # after the out edge; the swal flop's setup and hold are some 0.1 ns)
STEP = 50e-12          # largest time step: 50 points a ck period at 400 MHz (the edges take
                       # smaller steps of their own)


def _need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: it names the corner's header or divn's netlist")
    return value


def code_ratio(code):
    ndiv1, ndiv0 = code
    return 5 + 2 * ndiv1 + ndiv0


def ck_edge(k, f_ck):
    """The clock source's k-th rising edge (50 % point)."""
    return T_CK0 + k / f_ck


def out_edge_indices(n, edges=EDGES, sampled=SAMPLED):
    """The ck edge (counted from the source's first) that each out rising edge follows, as the
    divider's swallow is specified: the first FIRST_EDGE edges after the release, then N cycles a period, N - 1
    after an edge that samples swal high."""
    k = [RELEASE_AFTER + FIRST_EDGE]
    for j in range(edges - 1):
        k.append(k[-1] + n - (1 if j in sampled else 0))
    return k


def swal_times(n, f_ck, edges=EDGES, pulses=PULSES):
    """(rise, fall) of each swal pulse at its source: the virtual reference rises LEAD ck periods
    before each out edge's ck edge and falls half its period later (the middle of the out period);
    a pulse over out edges j..k rises on the falling edge before j and falls on the one after k."""
    sampled = tuple(j for p in pulses for j in p)
    k = out_edge_indices(n, edges, sampled)
    ref = [ck_edge(x, f_ck) - LEAD / f_ck for x in k]
    mids = [(a + b) / 2 for a, b in zip(ref[:-1], ref[1:])]
    out = []
    for p in pulses:
        if p[0] < 1 or p[-1] > len(mids) - 1:
            raise MeasureError(f"a swal pulse over out edges {p} does not fit {edges} edges")
        out.append((mids[p[0] - 1], mids[p[-1]]))
    return out


def _pwl(times, vdd, t_edge=100e-12):
    """A PWL source low, stepping up and down at each (rise, fall) of times with 100 ps edges."""
    pts = ["0 0"]
    for a, b in times:
        pts += [f"{a - t_edge / 2:.6g} 0", f"{a + t_edge / 2:.6g} {vdd}",
                f"{b - t_edge / 2:.6g} {vdd}", f"{b + t_edge / 2:.6g} 0"]
    return "PWL(" + " ".join(pts) + ")"


def _head(title, vdd):
    return [f"* {title}",
            f'.include "{_need("SIGNOFF_HEADER")}"',
            f'.include "{_need("SIGNOFF_NETLIST")}"',
            f'.include "{ROOT}/benches/lib/drivers.spice"',
            f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0"]


def _clock(f_ck, vdd, name="ck"):
    half = 0.5 / f_ck
    return [f"Vs_{name} g_{name} 0 PULSE(0 {vdd} {T_CK0 - 50e-12:.6g} 100p 100p {half - 100e-12:.6g} {1 / f_ck:.6g})",
            f"Rs_{name} g_{name} s_{name} 50"]


def _divn(k, code, f_ck, vdd, swal_lines, swal=True):
    """One divn instance k at code with its own drivers and loads; swal_lines drive node swal_src_k
    (the source side of its driver)."""
    ndiv1, ndiv0 = code
    lines = [f"Xdck{k} s_ck ck{k} vdd 0 drv", f"cw_ck{k} ck{k} 0 {CW_CK:g}",
             f"Xdn1_{k} {'hi' if ndiv1 else 'lo'} n1_{k} vdd 0 drv",
             f"Xdn0_{k} {'hi' if ndiv0 else 'lo'} n0_{k} vdd 0 drv",
             f"Xdrst{k} s_rst rstb{k} vdd 0 drv",
             f"cl_out{k} out{k} 0 {LOAD:g}"]
    if swal:
        lines += swal_lines + [f"Rs_sw{k} g_sw{k} s_sw{k} 50", f"Xdsw{k} s_sw{k} swal{k} vdd 0 drv",
                               f"cw_swal{k} swal{k} 0 {CW_SWAL:g}",
                               f"Xdivn{k} ck{k} n1_{k} n0_{k} rstb{k} swal{k} out{k} vdd 0 divn"]
    else:
        lines.append(f"Xdivn{k} ck{k} n1_{k} n0_{k} rstb{k} out{k} vdd 0 divn")
    return lines


def _tail(stop, probes, step=STEP):
    return [".options method=trap minbreak=1e-13",
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            ".control", "set num_threads=1", "run",
            "wrdata DATAFILE " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]


def _release_source(vdd, f_ck):
    t = ck_edge(RELEASE_AFTER, f_ck) + 0.5 / f_ck
    return [f"Vs_rst g_rst 0 PWL(0 0 {t - 50e-12:.6g} 0 {t + 50e-12:.6g} {vdd})", "Rs_rst g_rst s_rst 50"]


def _run(name, lines, folder, probes):
    os.makedirs(folder, exist_ok=True)
    try:
        data = runner.run_deck(name, "\n".join(lines) + "\n", folder, probes)
    except runner.RunError as error:
        raise MeasureError(str(error)) from None
    return read_wrdata(data, probes)


# ---------------------------------------------------------------------------------------------
# Figures from waveforms (pure functions; tests/test_divn_swal.py)
# ---------------------------------------------------------------------------------------------

def out_periods(ck_rises, out_rises, t_ck):
    """Each out period in ck cycles: every out rising edge is given the last ck rising edge before
    it (the edge that clocked it), and a period is the count of ck edges between two such. Returns
    (periods, delays): len(out_rises) - 1 integers, and each out edge's delay after its ck edge.
    Fails on fewer than two out edges, an out edge before the first ck edge, or delays that spread
    over more than a quarter ck period (out not clocked by ck's rising edges)."""
    ck = np.sort(np.asarray(ck_rises, float))
    out = np.asarray(out_rises, float)
    if out.size < 2 or ck.size < 2:
        raise MeasureError(f"out periods need two out edges and two ck edges, not {out.size} and {ck.size}")
    if np.any(np.diff(out) <= 0):
        raise MeasureError("the out edges are not in time order")
    idx = np.searchsorted(ck, out, side="right") - 1
    if idx[0] < 0:
        raise MeasureError("an out edge comes before the first ck edge")
    delays = out - ck[idx]
    if delays.max() - delays.min() > t_ck / 4:
        raise MeasureError(f"out's delay after ck spreads over {1e12 * (delays.max() - delays.min()):.0f} ps: "
                           "out is not clocked by ck's rising edges")
    return [int(x) for x in np.diff(idx)], [float(x) for x in delays]


def sampled_high(t, swal, out_rises, vdd, margin=MARGIN):
    """Whether swal (at divn's pin) is high at each out rising edge, and the smallest distance from
    an out edge to a swal crossing of vdd/2. Fails when that distance is under margin (the run can't
    say which edge sampled it)."""
    t, swal = np.asarray(t, float), np.asarray(swal, float)
    out = np.asarray(out_rises, float)
    if out.size == 0 or t.size < 2:
        raise MeasureError("swal's sampling needs out edges and a swal waveform")
    if out[0] < t[0] or out[-1] > t[-1]:
        raise MeasureError("the out edges lie outside swal's waveform")
    edges = np.concatenate((crossings(t, swal, vdd / 2, "rise"), crossings(t, swal, vdd / 2, "fall")))
    gap = float(np.min(np.abs(out[:, None] - edges[None, :]))) if edges.size else float("inf")
    if gap < margin:
        raise MeasureError(f"a swal edge lies {1e9 * gap:.2f} ns from an out edge: under {1e9 * margin:.1f} ns")
    return [bool(v > vdd / 2) for v in np.interp(out, t, swal)], gap


def check_periods(periods, high, n, expect=None):
    """The judgement: the period that starts at each out edge that sampled swal high is n - 1 ck
    cycles, every other one n. high: one flag for each edge that starts a period (len(periods)
    flags, or one more for the last edge, not judged). expect: the edges that the deck drove swal
    high at; high must flag exactly those. Fails otherwise, or when no edge swallowed."""
    if n not in (5, 6, 7, 8):
        raise MeasureError(f"divn's ratio is 5 to 8, not {n}")
    if len(high) not in (len(periods), len(periods) + 1) or not periods:
        raise MeasureError(f"{len(periods)} periods against {len(high)} sampled flags")
    flags = list(high[:len(periods)])
    if expect is not None:
        want = [j in expect for j in range(len(periods))]
        if flags != want:
            raise MeasureError(f"swal was sampled high at out edges {[j for j, f in enumerate(flags) if f]}, "
                               f"not at {sorted(expect)}")
    if not any(flags):
        raise MeasureError("no out edge sampled swal high: nothing swallowed")
    wrong = [(j, p, n - 1 if f else n) for j, (p, f) in enumerate(zip(periods, flags)) if p != (n - 1 if f else n)]
    if wrong:
        raise MeasureError("out periods in ck cycles (edge, got, wanted): "
                           + ", ".join(f"({j}, {p}, {w})" for j, p, w in wrong))
    return periods


def settle_after(t, y, level, start, stop):
    """The last crossing of level by y inside (start, stop), or start when y stays on one side."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise MeasureError("no waveform points inside the window")
    c = np.concatenate((crossings(t[keep], y[keep], level, "rise"), crossings(t[keep], y[keep], level, "fall")))
    return float(c.max()) if c.size else start


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def deck_check(vdd, codes=CHECK_CODES, f_ck=F_CK):
    lines = _head(f"divn swal check: codes {' '.join(f'{a}{b}' for a, b in codes)} at {f_ck / 1e6:g} MHz", vdd)
    lines += _clock(f_ck, vdd) + _release_source(vdd, f_ck)
    probes, stop = [], 0.0
    for k, code in enumerate(codes):
        n = code_ratio(code)
        src = [f"Vs_sw{k} g_sw{k} 0 {_pwl(swal_times(n, f_ck), vdd)}"]
        lines += _divn(k, code, f_ck, vdd, src)
        probes += [f"ck{k}", f"out{k}", f"swal{k}"]
        stop = max(stop, ck_edge(out_edge_indices(n)[-1], f_ck) + 1.5 / f_ck)
    return lines + _tail(stop, probes), probes


def check_swal(folder, vdd, codes=CHECK_CODES, f_ck=F_CK):
    """The check run at the corner of $SIGNOFF_HEADER: for each code, its out periods in ck cycles
    (check_periods), the edges that sampled swal, out's delay after ck, and the smallest distance
    from a swal edge to an out edge. Raises MeasureError unless every period after an edge that
    sampled swal high is N - 1 and every other N."""
    lines, probes = deck_check(vdd, codes, f_ck)
    w = _run("divn_swal", lines, folder, probes)
    out = {}
    for k, code in enumerate(codes):
        n = code_ratio(code)
        t, ck = w[f"ck{k}"]
        _, o = w[f"out{k}"]
        _, sw = w[f"swal{k}"]
        rises = crossings(t, o, vdd / 2, "rise")
        if rises.size < EDGES:
            raise MeasureError(f"code {code[0]}{code[1]}: {rises.size} out rising edges, under {EDGES}")
        periods, delays = out_periods(crossings(t, ck, vdd / 2, "rise"), rises, 1 / f_ck)
        high, gap = sampled_high(t, sw, rises, vdd)
        check_periods(periods, high, n, expect=SAMPLED)
        out[code] = {"n": n, "periods": periods, "sampled": [j for j, h in enumerate(high) if h],
                     "delay": float(np.mean(delays)), "gap": gap}
    return out


def deck_slack(vdd, f_ck=F_SLACK):
    code, n = (0, 0), 5
    edges, pulses = 5, ((2,),)
    lines = _head(f"divn swal slack: code 00 at {f_ck / 1e6:g} MHz, one swallow", vdd)
    lines += _clock(f_ck, vdd) + _release_source(vdd, f_ck)
    lines += _divn(0, code, f_ck, vdd, [f"Vs_sw0 g_sw0 0 {_pwl(swal_times(n, f_ck, edges, pulses), vdd)}"])
    probes = ["ck0", "out0", "swal0"] + [f"xdivn0.{x}" for x in ("sw", "e0", "e1", "c1", "d0", "d1", "d2b")]
    stop = ck_edge(out_edge_indices(n, edges, (2,))[-1], f_ck) + 1.5 / f_ck
    return lines + _tail(stop, probes, step=10e-12), probes, edges


def slack_figures(w, vdd, f_ck, edge=2):
    """From the slack run: the out edge that samples swal (edge), its ck edge e0; when sw, e0, e1
    and c1 settle (their last vdd/2 crossing before the load), and when d0, d1, d2b settle inside the
    terminal state (between the ck edges two and three cycles after e0). Slacks against the ck edge
    that starts the terminal state (e0 + 2 cycles) and the one that loads L + 1 (e0 + 3 cycles)."""
    t, ck = w["ck0"]
    _, o = w["out0"]
    ck_r = crossings(t, ck, vdd / 2, "rise")
    out_r = crossings(t, o, vdd / 2, "rise")
    if out_r.size <= edge + 1:
        raise MeasureError(f"the slack run gave {out_r.size} out edges")
    i = int(np.searchsorted(ck_r, out_r[edge], side="right") - 1)
    if i < 0 or i + 3 >= ck_r.size:
        raise MeasureError("the slack run's ck edges do not span the swallow")
    e0, e2, e3 = ck_r[i], ck_r[i + 2], ck_r[i + 3]
    ctrl = {x: settle_after(t, w[f"xdivn0.{x}"][1], vdd / 2, out_r[edge], e3) for x in ("sw", "e0", "e1", "c1")}
    if ctrl["sw"] == out_r[edge]:
        raise MeasureError("sw did not change after the out edge that sampled swal")
    nxt = {x: settle_after(t, w[f"xdivn0.{x}"][1], vdd / 2, e2, e3) for x in ("d0", "d1", "d2b")}
    arrive = max(ctrl.values())
    d_arrive = max(nxt.values())
    periods, _ = out_periods(ck_r, out_r, 1 / f_ck)
    return {"t_out": out_r[edge] - e0, "t_ctrl": arrive - e0, "ctrl": {k: v - e0 for k, v in ctrl.items()},
            "slack_tc": e2 - arrive, "slack_load": e3 - arrive,
            "t_next": d_arrive - e0, "next": {k: v - e0 for k, v in nxt.items()},
            "slack_next": e3 - d_arrive, "periods": periods}


def swal_slack(folder, vdd, f_ck=F_SLACK):
    lines, probes, _ = deck_slack(vdd, f_ck)
    w = _run("divn_slack", lines, folder, probes)
    fig = slack_figures(w, vdd, f_ck)
    if fig["periods"] != [5, 5, 4, 5]:
        raise MeasureError(f"the slack run's periods {fig['periods']}, not [5, 5, 4, 5]")
    return fig


RELEASES = 8           # rstb releases, an eighth of a ck period apart in phase
REL_HIGH = 11e-9       # rstb high: the first out edge comes 2 to 3 ck periods plus its delay after
REL_LOW = 4e-9


def deck_release(vdd, swal=True, f_ck=F_CK):
    lines = _head("divn release timing: code 11, " + ("swal held low" if swal else "the cell without swal"), vdd)
    lines += _clock(f_ck, vdd)
    wins, pts = [], ["0 0"]
    for j in range(RELEASES):
        a = 10e-9 + j * (REL_HIGH + REL_LOW + 1 / (8 * f_ck))
        wins.append((a, a + REL_HIGH))
    lines.append(f"Vs_rst g_rst 0 {_pwl(wins, vdd, 100e-12)}")
    lines.append("Rs_rst g_rst s_rst 50")
    lines += _divn(0, (1, 1), f_ck, vdd, ["Vs_sw0 g_sw0 0 0"], swal=swal)
    probes = ["ck0", "rstb0", "out0"]
    return lines + _tail(wins[-1][1] + 0.5e-9, probes), probes, wins


def release_figures(w, vdd, wins, f_ck):
    """For each release window: the first out rising edge after rstb rises (both at vdd/2) in ck
    periods; and out's mean delay after its ck edge over all the out edges."""
    t, rst = w["rstb0"]
    _, o = w["out0"]
    _, ck = w["ck0"]
    r_up = crossings(t, rst, vdd / 2, "rise")
    out_r = crossings(t, o, vdd / 2, "rise")
    lat = []
    for a, b in wins:
        rel = r_up[(r_up > a - 1e-9) & (r_up < b)]
        if rel.size != 1:
            raise MeasureError("rstb did not rise once inside its release window")
        first = out_r[(out_r > rel[0]) & (out_r < b)]
        if first.size == 0:
            raise MeasureError("divn gave no out edge before its next reset")
        lat.append((first[0] - rel[0]) * f_ck)
    ck_r = crossings(t, ck, vdd / 2, "rise")
    idx = np.searchsorted(ck_r, out_r, side="right") - 1
    delay = out_r[idx >= 0] - ck_r[idx[idx >= 0]]
    return {"latency": lat, "delay": float(np.mean(delay))}


def release_timing(folder, vdd, swal=True, f_ck=F_CK, name="divn_release"):
    lines, probes, wins = deck_release(vdd, swal, f_ck)
    return release_figures(_run(name, lines, folder, probes), vdd, wins, f_ck)


def main(argv):
    what = argv[1] if len(argv) > 1 else "check"
    folder = _need("SIGNOFF_DIR")
    vdd = float(_need("SIGNOFF_VDD"))
    print(f"* divn swal ({what}) at vdd {vdd} V, header {os.path.basename(_need('SIGNOFF_HEADER'))}")
    if what in ("check", "check_all"):
        for code, r in check_swal(folder, vdd, CODES if what == "check_all" else CHECK_CODES).items():
            tag = f"n{r['n']}"
            print(f"* code {code[0]}{code[1]} (N = {r['n']}): out periods in ck cycles {r['periods']}, "
                  f"swal sampled high at out edges {r['sampled']}")
            print(f"swal_swallows_{tag} = {sum(1 for p in r['periods'] if p == r['n'] - 1)}")
            print(f"swal_t_out_{tag}_ns = {1e9 * r['delay']:.4f}")
            print(f"swal_margin_{tag}_ns = {1e9 * r['gap']:.3f}")
    elif what == "slack":
        f = swal_slack(folder, vdd)
        print(f"* ck {F_SLACK / 1e6:g} MHz, code 00, one swallow: out periods {f['periods']}; after the ck edge "
              f"where out rises: " + ", ".join(f"{k} {1e9 * v:.3f} ns" for k, v in {**f['ctrl'], **f['next']}.items()))
        for k in ("t_out", "t_ctrl", "slack_tc", "slack_load", "t_next", "slack_next"):
            print(f"swal_{k}_ns = {1e9 * f[k]:.4f}")
    elif what in ("release", "release_old"):
        f = release_timing(folder, vdd, swal=(what == "release"))
        print(f"* first out edge after each release, ck periods: {', '.join(f'{x:.4f}' for x in f['latency'])}")
        print(f"release_latency_mean = {np.mean(f['latency']):.5f}")
        print(f"release_latency_min = {min(f['latency']):.5f}")
        print(f"release_latency_max = {max(f['latency']):.5f}")
        print(f"release_t_out_ns = {1e9 * f['delay']:.5f}")
    else:
        raise MeasureError(f"unknown run {what!r}: check, check_all, slack, release or release_old")
    print(runner.cpu_note("check"))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"* FAILED: {error}")
        print(runner.cpu_note("check"))
        sys.exit(1)
