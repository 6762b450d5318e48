#!/usr/bin/env python3
"""Bench `logic`: rtl/ringclock_ctrl in Icarus under cocotb, its loops closed around the
plant of bench/logic_tb/plant.py (the loop model's equations, per reference cycle).

    python3 bench/logic.py [--params FILE] [--case NAME ...] [--out DIR]
    python3 bench/logic.py --case cold_start --params FILE --n 16
    python3 bench/logic.py --seeds MC_FILE --n 16 [--ring-from FILE] [--jobs 2]

Prints `cases = N`, `failures = N` and a `note:` line for each failed case (the
figures of the rows logic_bench and logic_cases, RTL). Exits non-zero when the RTL does
not build, the simulator does not run, or a case crashes (writes no result): a check
that can't run fails. The parameter file defaults to model/params_plan.json.

cold_start(params, n) runs one cold start at N = n around the plant with the given
model parameters and returns the lock time in us (inf if it never locks);
cold_starts([(params, n), ...]) runs many in one simulator run, for the model bench.

--seeds runs that cold start for each seed of a model bench seeds file
(model_params_mc.json): a seed the model bench gave no gains (`_miss`) counts as not
locked, with its reason. The seeds' files carry no ring, so without --ring-from their
ring is the plant's normalised law; --ring-from FILE puts the measured ring of a
model_params.json (the same corner's matched die) under every seed. Prints a line a
seed, `seeds`, `seeds_locked` and `seeds_locked_5us`.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "bench" / "logic_tb"
DEFAULT_PARAMS = ROOT / "model" / "params_plan.json"
TOP = "ringclock_ctrl"

# the named cases, in run order (bench/logic_tb/cases.py); cold_start is the model
# bench's entry and not one of them
CASES = ("reset_xz", "cold_start_n12", "cold_start_n16", "cal_fail_dead_ring",
         "cal_fail_out_of_band", "handover_freq_error", "handover_phase_sweep",
         "slip_after_lock", "drift_band_step", "nsel_16_to_12", "nsel_write_sweep",
         "loss_and_recovery",
         "offset_null", "trim_ad", "trim_beat", "renull_locked")


class LogicError(Exception):
    pass


def sources(rtl=None):
    rtl = Path(rtl) if rtl else ROOT / "rtl"
    files = sorted(rtl.glob("*.sv"))
    if not files:
        raise LogicError(f"no SystemVerilog in {rtl}")
    return files


def simulate(names, params_path, work, n=16, rtl=None, extra_env=None):
    """Builds the RTL in work/ and runs the cases `names`; returns {name: result dict}.
    Raises LogicError if the build or the simulator fails or a case writes no result."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise LogicError(f"cocotb is not installed: {exc}") from exc
    work = Path(work)
    results = work / "results"
    results.mkdir(parents=True, exist_ok=True)
    for old in results.glob("*.json"):
        old.unlink()
    log = work / "sim.log"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=work / "build",
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as exc:                          # noqa: BLE001
        raise LogicError(f"the RTL did not build in Icarus: {exc}; see {work / 'build.log'}") from exc
    env = {"LOGIC_PARAMS": str(Path(params_path).resolve()), "LOGIC_RESULTS": str(results),
           "LOGIC_N": str(n), **(extra_env or {})}
    # the runner hands the caller's sys.path to the simulator's Python as PYTHONPATH;
    # the simulator runs in work/, so the project's root goes in as an absolute path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module="bench.logic_tb.cases", hdl_toplevel=TOP, build_dir=work / "build",
                    test_dir=work, testcase=list(names), extra_env=env, log_file=log,
                    results_xml=str(work / "results.xml"))
    except (SystemExit, Exception) as exc:                          # noqa: BLE001
        raise LogicError(f"the simulator did not run: {exc}; see {log}") from exc
    out = {}
    for name in names:
        path = results / f"{name}.json"
        if not path.is_file():
            tail = log.read_text(errors="replace")[-3000:] if log.is_file() else ""
            raise LogicError(f"case {name} crashed (no result); end of {log}:\n{tail}")
        out[name] = json.loads(path.read_text())
    return out


def cold_start(params: dict, n: int) -> float:
    """Lock time in us of one cold start at N = n (RTL in Icarus around the plant with
    these model parameters); inf if it never locks."""
    from bench.logic_tb import plant
    plant.check(params)                       # a garbled set fails here, not in the simulator
    with tempfile.TemporaryDirectory(prefix="logic_cold_") as tmp:
        path = Path(tmp) / "params.json"
        path.write_text(json.dumps(params))
        res = simulate(["cold_start"], path, tmp, n=n)["cold_start"]
    return float(res["figures"]["lock_us"])


def cold_starts(jobs) -> list[float]:
    """Lock times in us (inf where one never locks) of the cold starts jobs = [(params,
    n), ...], all in one simulator run (one build, one start-up): the model bench's entry.
    Each job starts from reset with its own plant; the same job gives the same time as
    cold_start alone (tests/test_logic.py). Every parameter set is checked first."""
    from bench.logic_tb import plant
    jobs = [(p, int(n)) for p, n in jobs]
    for p, _ in jobs:
        plant.check(dict(p))                  # a garbled set fails here, not in the simulator
    if not jobs:
        return []
    with tempfile.TemporaryDirectory(prefix="logic_batch_") as tmp:
        path = Path(tmp) / "jobs.json"
        path.write_text(json.dumps([{"params": p, "n": n} for p, n in jobs]))
        res = simulate(["cold_start_batch"], _params_file(tmp, jobs[0][0]), tmp,
                       extra_env={"LOGIC_JOBS": str(path)})["cold_start_batch"]
    got = [float(t) for t in res["figures"]["lock_us"]]
    if len(got) != len(jobs):
        raise LogicError(f"cold_start_batch gave {len(got)} lock times for {len(jobs)} jobs")
    return got


def _params_file(tmp, params):
    path = Path(tmp) / "params.json"
    path.write_text(json.dumps(params))
    return path


def _seed_one(job):
    params, n = job
    try:
        return cold_start(params, n), ""
    except (LogicError, ValueError) as exc:
        return math.inf, str(exc)


def seeds(path, n, ring_from=None, jobs=1):
    """[(seed, lock_us or inf, note)] for each seed of a model bench seeds file."""
    rows = json.loads(Path(path).read_text())
    if not isinstance(rows, list) or not rows:
        raise LogicError(f"{path}: not a list of seeds")
    ring = {}
    if ring_from:
        nom = json.loads(Path(ring_from).read_text())
        ring = {k: nom[k] for k in ("_ring_points", "_window_v") if k in nom}
        if len(ring) != 2:
            raise LogicError(f"{ring_from}: no _ring_points and _window_v")
    todo = [(i, dict(r, **ring)) for i, r in enumerate(rows) if "_miss" not in r]
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(jobs) as ex:
            got = list(ex.map(_seed_one, [(p, n) for _, p in todo]))
    else:
        got = [_seed_one((p, n)) for _, p in todo]
    done = {i: g for (i, _), g in zip(todo, got)}
    out = []
    for i, r in enumerate(rows):
        seed = r.get("_seed", i)
        if i in done:
            out.append((seed,) + done[i])
        else:
            out.append((seed, math.inf, f"no gains from the model bench: {r['_miss']}"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 bench/logic.py", description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=str(DEFAULT_PARAMS), help="JSON parameter file")
    ap.add_argument("--case", action="append", help="a case (repeatable); default: all")
    ap.add_argument("--n", type=int, default=16, help="ratio for --case cold_start")
    ap.add_argument("--out", help="work folder (default: $SIGNOFF_DIR/logic or a temporary one)")
    ap.add_argument("--rtl", help="RTL folder (default: rtl/)")
    ap.add_argument("--seeds", help="a model bench seeds file: a cold start at --n for each seed")
    ap.add_argument("--ring-from", help="with --seeds: the model_params.json whose measured ring the seeds run on")
    ap.add_argument("--jobs", type=int, default=1, help="with --seeds: simulators at once (default 1)")
    args = ap.parse_args(argv)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    if args.seeds:
        if not 12 <= args.n <= 19 or args.jobs < 1:
            print("error: --n must be 12..19 and --jobs at least 1", file=sys.stderr)
            return 2
        try:
            res = seeds(args.seeds, args.n, args.ring_from, args.jobs)
        except (LogicError, ValueError, OSError) as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 1
        for seed, t, note in res:
            print(f"# seed {seed}: lock_us {t:.3f}" if math.isfinite(t) else f"# seed {seed}: never locks"
                  + (f" ({note})" if note else ""))
        print(f"seeds = {len(res)}")
        print(f"seeds_locked = {sum(1 for _, t, _ in res if math.isfinite(t))}")
        print(f"seeds_locked_5us = {sum(1 for _, t, _ in res if t <= 5.0)}")
        return 0
    names = args.case or list(CASES)
    unknown = [c for c in names if c not in CASES + ("cold_start",)]
    if unknown:
        print(f"error: unknown case {', '.join(unknown)}", file=sys.stderr)
        return 2
    if not 12 <= args.n <= 19:
        print("error: --n must be 12..19 (N = 12 + NSEL)", file=sys.stderr)
        return 2
    try:
        from bench.logic_tb import plant
        plant.load(args.params)
        if args.out or os.environ.get("SIGNOFF_DIR"):
            work = Path(args.out or Path(os.environ["SIGNOFF_DIR"]) / "logic")
            work.mkdir(parents=True, exist_ok=True)
            res = simulate(names, args.params, work, n=args.n, rtl=args.rtl)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as tmp:
                res = simulate(names, args.params, tmp, n=args.n, rtl=args.rtl)
    except (LogicError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    if names == ["cold_start"]:
        lock = res["cold_start"]["figures"]["lock_us"]
        print(f"lock_us = {lock:.4f}" if math.isfinite(lock) else "lock_us = inf")
        return 0
    failed = [r for r in res.values() if not r["passed"]]
    for name in names:
        r = res[name]
        print(f"# {name}: {'pass' if r['passed'] else 'FAIL'}: {r['note']}")
    for r in failed:
        print(f"note: case {r['case']} failed: {r['note']}")
    print(f"cases = {len(res)}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
