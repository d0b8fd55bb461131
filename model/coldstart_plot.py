#!/usr/bin/env python3
"""The model's cold start at N = 16: band code, vctrl and lock against time, to a small PNG.

Runs model/run.py's cold-start scenario (the real logic around the real-number model, Icarus) at one
parameter set with a trace of vctrl, and plots it. The title names the run that made the data (--run:
the command, the commit and the date), since the data folder records neither.

Usage: python3 model/coldstart_plot.py --params P --tuning T --out docs/plots/coldstart_tt.png
       --run "make coldstart-plot, commit abc1234, 2026-12-19" [--folder DIR] [--rtl DIR]
"""
import argparse
import importlib.util
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("model_run", os.path.join(HERE, "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def steps(events, name, t_end):
    """(times, values) of a signal as a step trace up to t_end."""
    ts, vs = [], []
    for t, n, v in events:
        if n == name and t <= t_end:
            if vs:
                ts.append(t)
                vs.append(vs[-1])
            ts.append(t)
            vs.append(v)
    if vs:
        ts.append(t_end)
        vs.append(vs[-1])
    return ts, vs


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--tuning", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True, help="the run that makes the data: command, commit, date")
    parser.add_argument("--folder", default=os.path.join(run.ROOT, "build", "model", "plot"))
    parser.add_argument("--rtl", default=os.path.join(run.ROOT, "rtl"))
    parser.add_argument("--n", type=int, default=16, choices=run.N_ALL)
    args = parser.parse_args(argv)
    params = run.read_params(os.path.abspath(args.params))
    run.read_tuning(os.path.abspath(args.tuning), params)
    folder = os.path.abspath(args.folder)
    vvp = run.build(folder, "model_tb", rtl=args.rtl)
    events_path = os.path.join(folder, "coldstart.events")
    trace_path = os.path.join(folder, "coldstart.trace")
    run.simulate(vvp, run.scenario_args(os.path.abspath(args.params), os.path.abspath(args.tuning), "coldstart",
                                        args.n, run.SEEDS[args.n], events_path, trace=trace_path),
                 folder, "coldstart plot")
    got = run.parse_events(events_path)
    ev = got["events"]
    stby = run.first_time(ev, "stby_req", 1, -1.0) or ev[-1][0]
    t_end = stby
    with open(trace_path) as handle:
        rows = [tuple(float(x) for x in line.split()) for line in handle if line.strip()]
    rows = [r for r in rows if r[0] <= t_end]
    if not rows:
        raise run.ModelError(f"{trace_path}: no trace before standby")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    t_us = [r[0] * 1e6 for r in rows]
    ts, vs = steps(ev, "band", t_end)
    axes[0].plot([t * 1e6 for t in ts], vs, color="tab:blue")
    ts, ds = steps(ev, "dlsb", t_end)
    axes[0].plot([t * 1e6 for t in ts], [d * 0.5 for d in ds], color="tab:orange", lw=0.8, label="dlsb / 2")
    axes[0].set_ylabel("band code")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(t_us, [r[1] for r in rows], color="tab:green")
    axes[1].set_ylabel("vctrl (V)")
    ts, ls = steps(ev, "lock", t_end)
    axes[2].plot([t * 1e6 for t in ts], ls, color="tab:red", label="lock")
    ts, fs = steps(ev, "fll_en", t_end)
    axes[2].plot([t * 1e6 for t in ts], [f * 0.8 for f in fs], color="tab:gray", lw=0.8, label="fll_en x 0.8")
    ts, ss = steps(ev, "ss_en", t_end)
    axes[2].plot([t * 1e6 for t in ts], [s * 0.6 for s in ss], color="tab:purple", lw=0.8, label="ss_en x 0.6")
    axes[2].set_ylabel("flags")
    axes[2].set_xlabel("time after start (us); pgood at 0.1 us")
    axes[2].legend(loc="upper left", fontsize=7)
    fig.suptitle(f"Cold start at N = {args.n}, model around pll_ctrl, {params['corner']} parameters\n{args.run}", fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    fig.savefig(args.out)
    print(f"* wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except run.ModelError as error:
        sys.exit(f"coldstart plot: {error}")
