#!/usr/bin/env python3
"""The model's cold start and relock with noise on the sampled phase, at one parameter set.

The model and its benches are noiseless; the logic's watch of the sampled phase (rtl/phwatch.sv) reads
only ph_cmp's sign of the held voltage, which, on a chip, flips at random wherever the loop's lock value
lies within the sampled noise of ph_cmp's trip. This study runs model/run.py's coldstart scenario (power-
good to lock at N = 10, 12, 14 and 16 with run.py's fixed seeds, then run.py's standbys STANDBYS_NS in turn,
each with its relock) with white Gaussian noise of SIGMA volts rms added to the held voltage at each of ph_cmp's
decisions (model/ph_cmp.sv, +cmp_noise_v and +cmp_noise_seed), over a list of sigmas and noise seeds, and
prints for each sigma the worst cold start and relock (the worst of a run's relocks) over its runs, how many runs
miss the specification's bounds (cold start within COLD_US, relock within RELOCK_US; a run with no lock counts
as a miss), the same for the relocks after the standbys under the logic's KEPT_MAX alone (run.py's first
STANDBYS_WITHIN), the false locks that the model's checks counted (lock_freq, lock_win), the runs with afc_err and
the runs in which any of the model's or its checks' assertions failed. It exits non-zero only where a run
can't be made or read (a build or simulation error, a garbled events file): its figures are findings.
No row of the sign-off reads it; `make noise-model` runs it and docs/sweeps/noise-model.md records it.

Usage:
  python3 model/noise.py --params P --tuning T [--folder DIR] [--rtl DIR] [--sigmas-mv 0,5,10,20,50]
                         [--noise-seeds 1,2,3] [--jobs 4]
"""
import argparse
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run as model_run   # noqa: E402  (model/run.py: build, simulate, the events and their figures)

COLD_US = 5.0      # the specification's "Cold start to lock within 5 us (model)"
RELOCK_US = 1.5    # the specification's "Relock from standby within 1.5 us (model)"


class NoiseError(Exception):
    pass


def case_figures(run_events):
    """One noisy coldstart run -> {'cold', 'relock' (us: the worst of the run's relocks, one a standby, as
    model/run.py's relock row takes it; None where lock never came, and, as model/run.py's figures have it,
    where the checks counted a false lock: no valid lock), 'relock_kept' (the same over the relocks after
    the standbys under KEPT_MAX, run.py's first STANDBYS_WITHIN), 'false_locks',
    'afc_err' (afc_err rises), 'failures' (the kinds of the model's and its checks' assertions that
    failed, false locks among them)}, from model/run.py's events file as parsed by parse_events."""
    fl = run_events.get("false_locks")
    if fl is None:
        raise NoiseError("the run's events hold no false_locks count")
    got = model_run.coldstart_case(run_events)
    kept = None
    if got["relocks"] is not None:
        got["relock"] = model_run.worst(got["relocks"])
        kept = model_run.worst(got["relocks"][:model_run.STANDBYS_WITHIN])
    if fl:   # as model/run.py's figures take it: a run with a false lock never locked validly
        got["cold"], got["relock"], kept = None, None, None
    return {"cold": None if got["cold"] is None else got["cold"] * 1e6,
            "relock": None if got["relock"] is None else got["relock"] * 1e6,
            "relock_kept": None if kept is None else kept * 1e6,
            "false_locks": fl,
            "afc_err": len(model_run.rises(run_events["events"], "afc_err")),
            "failures": run_events["failures"]}


def summary(cases):
    """A sigma's runs (case_figures each) -> {'runs', 'cold_worst', 'cold_miss', 'relock_worst',
    'relock_miss', 'kept_worst', 'kept_miss', 'false_locks', 'afc_err', 'failed'} (kept: relock_kept). A run with
    no lock (None) is a miss of its bound and makes the worst None (no worst can be given). Fails on no runs or a
    run lacking a figure."""
    if not cases:
        raise NoiseError("no runs to sum up")
    for case in cases:
        for key in ("cold", "relock", "relock_kept", "false_locks", "afc_err", "failures"):
            if key not in case:
                raise NoiseError(f"a run lacks its {key}")

    colds = [c["cold"] for c in cases]
    relocks = [c["relock"] for c in cases]
    kept = [c["relock_kept"] for c in cases]
    return {"runs": len(cases),
            "cold_worst": model_run.worst(colds),
            "cold_miss": sum(1 for v in colds if v is None or v > COLD_US),
            "relock_worst": model_run.worst(relocks),
            "relock_miss": sum(1 for v in relocks if v is None or v > RELOCK_US),
            "kept_worst": model_run.worst(kept),
            "kept_miss": sum(1 for v in kept if v is None or v > RELOCK_US),
            "false_locks": sum(c["false_locks"] for c in cases),
            "afc_err": sum(1 for c in cases if c["afc_err"] > 0),
            "failed": sum(1 for c in cases if c["failures"] > 0)}


def line(sigma_mv, s):
    def us(v):
        return "none (a run never locked)" if v is None else f"{v:.2f} us"
    return (f"sigma {sigma_mv:g} mV: {s['runs']} runs, cold start worst {us(s['cold_worst'])}, "
            f"{s['cold_miss']} over {COLD_US:g} us; relock worst {us(s['relock_worst'])}, "
            f"{s['relock_miss']} over {RELOCK_US:g} us; under KEPT_MAX relock worst {us(s['kept_worst'])}, "
            f"{s['kept_miss']} over {RELOCK_US:g} us; false locks {s['false_locks']}; "
            f"runs with afc_err {s['afc_err']}; runs with a failed check {s['failed']}")


def parse_list(text, kind):
    try:
        values = [kind(x) for x in text.split(",") if x.strip() != ""]
    except ValueError:
        raise NoiseError(f"cannot read the list {text!r}")
    if not values:
        raise NoiseError(f"an empty list {text!r}")
    return values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--tuning", required=True)
    parser.add_argument("--folder", default=os.path.join(model_run.ROOT, "build", "noise-model"))
    parser.add_argument("--rtl", default=os.path.join(model_run.ROOT, "rtl"))
    parser.add_argument("--sigmas-mv", default="0,5,10,20,50")
    parser.add_argument("--noise-seeds", default="1,2,3")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        sigmas = parse_list(args.sigmas_mv, float)
        nseeds = parse_list(args.noise_seeds, int)
        if any(s < 0 for s in sigmas) or args.jobs < 1:
            raise NoiseError("a sigma below 0, or fewer than one job")
        params_path, tuning_path = os.path.abspath(args.params), os.path.abspath(args.tuning)
        model_run.read_tuning(tuning_path, model_run.read_params(params_path))
        folder = os.path.abspath(args.folder)
        vvp = model_run.build(folder, "model_tb", rtl=args.rtl)
        plan = {}
        for sigma in sigmas:
            for nseed in nseeds:
                for n in model_run.N_ALL:
                    name = f"s{sigma:g}mV_k{nseed}_n{n}"
                    plan[name] = (sigma, model_run.scenario_args(
                        params_path, tuning_path, "coldstart", n, model_run.SEEDS[n],
                        os.path.join(folder, name + ".events"),
                        cmp_noise_v=f"{sigma * 1e-3:.6g}", cmp_noise_seed=nseed, **model_run.standby_args()))
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {name: pool.submit(model_run.simulate, vvp, a, folder, name) for name, (_, a) in plan.items()}
            for name, job in jobs.items():
                job.result()
                results[name] = case_figures(model_run.parse_events(plan[name][1]["events"]))
        for sigma in sigmas:
            print(line(sigma, summary([results[k] for k, (s, _) in plan.items() if s == sigma])))
        cpu = sum(model_run.CPU.values())
        print(f"* {len(plan)} runs (N = 10, 12, 14, 16 at noise seeds {','.join(map(str, nseeds))}), "
              f"Icarus CPU {cpu:.0f} s")
    except (NoiseError, model_run.ModelError) as error:
        print(f"noise-model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
