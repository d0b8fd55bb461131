"""The loop-logic bench's figures (benches/loop_logic.py): the whole transistor core with the real
logic acting during the run, from the waveforms that its deck writes (benches/decks/loop_logic.sp).

    figures(waves, vdd, n, f_ref)   the times of pgood, fll_en's and ss_en's rises, the helper's
                                    set-aside, lock's rise, and the ring's mean frequency against
                                    N f_ref over the WINDOW reference periods after lock's rise and
                                    over the run's last WINDOW periods
    states(waves, vdd)              the logic's state (its STATUS read-back, st3..0) as it changed

Conventions: a logic level is high above vdd / 2; the reference periods are those of ref (refbuf's
output, as the logic takes it), from one rising crossing of vdd / 2 to the next; the ring's cycles are
the rising zero crossings of the ring buffer's differential output ck - ckb. An event that did not
happen is None (a lock that never rose is never a time of zero); an event in the wrong order, a
missing waveform or one that holds no event where one must be raises MeasureError.
"""
import numpy as np

from .signals import MeasureError, crossings, mean_frequency

# the deck's wrdata vectors, in its order
WAVES = ["ck", "ckb", "clk_out", "ref", "fb", "fll_up", "fll_dn", "vctrl", "fll_en", "ss_en", "gate_en",
         "bias_en", "ring_en", "div_rstb", "vt_lo", "pgood", "lock", "lor", "afc_err", "st3", "st2", "st1",
         "st0", "done"]
WINDOW = 16               # reference periods of each frequency window
RAMP_END = 20e-9          # the supply's ramp ends here: pgood must rise after it
STATE_NAMES = {0: "OFF", 1: "BIAS", 2: "RING", 3: "SEARCH", 4: "DIVREL", 5: "FLL", 6: "SS", 7: "LOCKED",
               8: "ERR", 9: "LOR", 10: "STBY", 11: "CLOSE"}


def _wave(waves, name):
    if name not in waves:
        raise MeasureError(f"no waveform {name}")
    t, y = waves[name]
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t.shape != y.shape:
        raise MeasureError(f"the waveform {name} is empty or garbled")
    return t, y


def edges(waves, name, vdd, edge="rise"):
    """Times at which the logic level `name` crosses vdd / 2 going up (rise) or down (fall)."""
    t, y = _wave(waves, name)
    return crossings(t, y, vdd / 2, edge)


def first_after(times, t0):
    """The first time in times after t0, or None."""
    later = np.asarray(times, float)
    later = later[later > t0]
    return float(later[0]) if later.size else None


def level(waves, name, vdd, at):
    """Whether the logic level `name` is high at time `at` (linear between the points)."""
    t, y = _wave(waves, name)
    return bool(np.interp(at, t, y) > vdd / 2)


def states(waves, vdd):
    """The logic's state (st3..0, the top's STATUS read-back) as [(time, code)] at each change. The top
    takes the read-back on the falling ref edge after the rising edge that changed the state, so the
    bits are read at each rising edge of ref and a change is dated to the rising edge before the one
    it is read at (the edge on which the logic entered the state); the first entry is the first edge."""
    ref_up = edges(waves, "ref", vdd, "rise")
    if ref_up.size == 0:
        raise MeasureError("ref never rose: no reference period to read the state in")
    codes = np.zeros(ref_up.size, int)
    for bit, name in zip((3, 2, 1, 0), ("st3", "st2", "st1", "st0")):
        t, y = _wave(waves, name)
        codes += (np.interp(ref_up, t, y) > vdd / 2).astype(int) << bit
    out = []
    for k, code in enumerate(codes):
        if not out or out[-1][1] != code:
            out.append((float(ref_up[max(k - 1, 0)]), int(code)))
    return out


def state_text(changes):
    """'NAME at T ns, ...' of states()' changes."""
    return ", ".join(f"{STATE_NAMES.get(code, str(code))} {at * 1e9:.1f} ns" for at, code in changes)


def ring_ppm(waves, start, stop, n, f_ref):
    """(mean frequency in Hz, its error in ppm against n f_ref) of the ring buffer's rising zero
    crossings between start and stop."""
    t, ck = _wave(waves, "ck")
    t2, ckb = _wave(waves, "ckb")
    if t.shape != t2.shape or not np.array_equal(t, t2):
        raise MeasureError("ck and ckb are not on one time base")
    f = mean_frequency(crossings(t, ck - ckb, 0.0, "rise"), start, stop)
    target = n * f_ref
    return f, (f - target) / target * 1e6


def figures(waves, vdd, n, f_ref, window=WINDOW, ramp_end=RAMP_END):
    """The bench's figures (module head). Returns a dict: pgood, fll_en, ss_en, aside, lock (times, s,
    or None where the event did not happen), lock_window and last_window ((start, stop) or None),
    f_lock, ppm_lock, f_last, ppm_last (None where their window is missing), end (the run's last
    time), why (the reasons a figure is missing), and states (states())."""
    t_end = float(_wave(waves, "ref")[0][-1])
    why = []
    pgood = first_after(edges(waves, "pgood", vdd, "rise"), 0.0)
    if pgood is None:
        raise MeasureError("pgood never rose")
    if pgood < ramp_end:
        raise MeasureError(f"pgood rose at {pgood * 1e9:.2f} ns, inside the supply's ramp (to {ramp_end * 1e9:.0f} ns)")
    fll_up = edges(waves, "fll_en", vdd, "rise")
    fll_dn = edges(waves, "fll_en", vdd, "fall")
    fll_en = first_after(fll_up, pgood)
    ss_en = first_after(edges(waves, "ss_en", vdd, "rise"), pgood)
    lock = first_after(edges(waves, "lock", vdd, "rise"), pgood)
    # the logic's order: the helper first, then the sub-sampling loop, then lock
    if ss_en is not None and (fll_en is None or ss_en < fll_en):
        raise MeasureError(f"ss_en rose at {ss_en * 1e9:.2f} ns, before fll_en"
                           + (f" ({fll_en * 1e9:.2f} ns)" if fll_en is not None else " (which never rose)"))
    if lock is not None and (ss_en is None or lock < ss_en):
        raise MeasureError(f"lock rose at {lock * 1e9:.2f} ns, before ss_en"
                           + (f" ({ss_en * 1e9:.2f} ns)" if ss_en is not None else " (which never rose)"))
    # the helper's set-aside: fll_en falling while ss_en stays high (before and after the fall)
    aside = None
    if ss_en is not None:
        for fall in fll_dn[fll_dn > ss_en]:
            if level(waves, "ss_en", vdd, fall - 1e-9) and level(waves, "ss_en", vdd, min(fall + 1e-9, t_end)):
                aside = float(fall)
                break
    ref_up = edges(waves, "ref", vdd, "rise")
    lock_window = last_window = None
    if lock is None:
        why.append("lock never rose after pgood")
    else:
        after = ref_up[ref_up > lock]
        if after.size >= window + 1:
            lock_window = (float(after[0]), float(after[window]))
        else:
            why.append(f"the run ended {after.size - 1 if after.size else 0} reference periods after lock's rise,"
                       f" fewer than {window}")
    since = ref_up[ref_up > pgood]
    if since.size >= window + 1:
        last_window = (float(since[-window - 1]), float(since[-1]))
    else:
        why.append(f"the run holds fewer than {window} reference periods after pgood")
    got = {"pgood": pgood, "fll_en": fll_en, "ss_en": ss_en, "aside": aside, "lock": lock,
           "lock_window": lock_window, "last_window": last_window, "end": t_end, "why": why,
           "f_lock": None, "ppm_lock": None, "f_last": None, "ppm_last": None, "states": states(waves, vdd)}
    if lock_window:
        got["f_lock"], got["ppm_lock"] = ring_ppm(waves, *lock_window, n, f_ref)
    if last_window:
        got["f_last"], got["ppm_last"] = ring_ppm(waves, *last_window, n, f_ref)
    return got
