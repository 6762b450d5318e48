"""vmon over threshold mismatch: the trip points of VCLO and VCHI for mc_samples fixed seeds
(one delvtrand draw a FinFET line of vmon, numpy default_rng(1000 + k), as bench/pump.py
draws them), beside the matched block, in one transient at one corner.

Not a signoff bench (no [[bench]] row): it writes the corner's header.spice, cells.spice and
spice/.spiceinit itself with tools/crossings.py's functions, and runs ngspice once:
    python3 bench/tb_vmon_mc.py CORNER OUT_DIR [--ip ip/vmon.sp] [--step-mv 2] [--span-mv 50] [--tmax-ps 2]
CORNER is a corner of signoff/ringclock.limits.toml (tt, ss_cold, ss_hot, ff_cold, ff_hot).
Every copy sees the same ideal VLO = 0.3 VDD, VHI = 0.7 VDD and REFCK (4 ns, rising at
0.5 ns, 50 ps edges). VCTRL is a staircase of --step-mv steps, one step a cycle, changed
1.5 ns before each rising edge (in the REFCK-low half): first from VLO + 20 mV - span up to
VLO + 20 mV + span, then from VHI - 20 mV - span up to VHI - 20 mV + span. The low trip is VCTRL - VLO where VCLO first falls,
the high trip VHI - VCTRL where VCHI first rises (both read from the step that made the
decision; positive = inside the window; the target is 20 mV, DR-6). A copy whose output
does not change inside the sweep fails the run. The step is at most 2 ps, with rshunt, as
doc/failures.md has it for decks with kit cells (10 ps stops at the first edges).
"""
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench.run import BenchError, mismatch_copies, ngspice_batch  # noqa: E402
from bench.tb_fllcp_mc import spread  # noqa: E402
from tools import crossings  # noqa: E402

MC_SEED0 = 1000        # as bench/pump.py: seed k draws from default_rng(MC_SEED0 + k)
PERIOD = 4e-9          # REFCK period
EDGE = 0.5e-9          # first rising edge
LEAD = 1.5e-9          # VCTRL steps this long before each rising edge
TARGET = 0.020         # DR-6: both trips 20 mV inside the window


def staircase(vlo, vhi, step, span):
    """(times, values) of the VCTRL staircase and the number of low-sweep levels: one level
    a cycle, VLO + 20 mV -+ span up, then VHI - 20 mV -+ span up; level k is set LEAD before
    rising edge k and held to the next step."""
    if not step > 0 or not span >= 0:
        raise ValueError(f"staircase: step {step!r} must be > 0 and span {span!r} >= 0")
    lo = vlo + TARGET + np.arange(-span, span + step / 2, step)
    hi = vhi - TARGET + np.arange(-span, span + step / 2, step)
    levels = np.concatenate([lo, hi])
    t, v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        ts = EDGE + k * PERIOD - LEAD
        t += [ts, ts + 100e-12]
        v += [levels[k - 1], levels[k]]
    return np.array(t), np.array(v), levels, len(lo)


def first_change(decisions, start, stop, rising):
    """Index (start <= i < stop) of the first cycle whose decision differs from the one
    before it in the direction asked (rising: 0 -> 1), or None when there is none."""
    d = np.asarray(decisions)
    for i in range(max(start, 1), stop):
        if (d[i - 1], d[i]) == ((0, 1) if rising else (1, 0)):
            return i
    return None


def trips(levels, n_lo, vclo, vchi, vlo, vhi):
    """Low trip VCTRL - VLO at the first cycle where VCLO falls in the low sweep, high trip
    VHI - VCTRL at the first where VCHI rises in the high sweep (V), None when it does not."""
    i = first_change(vclo, 0, n_lo, rising=False)
    j = first_change(vchi, n_lo, len(levels), rising=True)
    return (None if i is None else float(levels[i] - vlo),
            None if j is None else float(vhi - levels[j]))


def decisions(wave_t, wave_v, n_cycles, vdd, settle=1.8e-9):
    """The output's level (0/1) read `settle` after each rising edge (before the next step)."""
    ts = EDGE + np.arange(n_cycles) * PERIOD + settle
    return (np.interp(ts, wave_t, wave_v) > vdd / 2).astype(int)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner")
    ap.add_argument("out_dir")
    ap.add_argument("--ip", default=str(ROOT / "ip" / "vmon.sp"))
    ap.add_argument("--step-mv", type=float, default=2.0)
    ap.add_argument("--span-mv", type=float, default=50.0)
    ap.add_argument("--tmax-ps", type=float, default=2.0)
    ap.add_argument("--method", default="trap", choices=["trap", "gear"])
    args = ap.parse_args()
    locked = tomllib.loads((ROOT / "signoff" / "ringclock.limits.toml").read_text())["corner"]
    by_name = {c["name"]: dict(c, why="locked corner") for c in locked}
    if args.corner not in by_name:
        sys.exit(f"tb_vmon_mc: no corner {args.corner!r} in signoff/ringclock.limits.toml")
    corner = by_name[args.corner]
    out = Path(args.out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(crossings.header(corner))
    p = corner["params"]
    samples, sigma, vdd = int(p["mc_samples"]), p["sigma_vt"], corner["vdd"]
    # inline "$ ..." comments off, as signoff's cells.spice has them: a draw appended
    # after one would be commented out
    ip = re.sub(r"(?m)\s+\$.*$", "", Path(args.ip).read_text())
    used = set(re.findall(r"\b\w+_ASAP7_75t_R\b", ip))
    (out / "cells.spice").write_text("\n".join(crossings.kit_cells(used)) + "\n" + ip + "\n")
    copies = [mismatch_copies(ip, ["vmon"], sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}")
              for k in range(samples)]
    (out / "mc_cells.spice").write_text(
        "* vmon with one threshold draw a FinFET line (written by bench/tb_vmon_mc.py)\n"
        + "".join(copies))
    vlo, vhi, step = 0.3 * vdd, 0.7 * vdd, args.step_mv / 1000
    t, v, levels, n_lo = staircase(vlo, vhi, step, args.span_mv / 1000)
    tstop = EDGE + len(levels) * PERIOD
    pwl = " ".join(f"{a:.4e} {b:.6f}" for a, b in zip(t, v))
    names = ["nom"] + [f"m{k}" for k in range(samples)]
    lines = ["vmon mismatch run (written by bench/tb_vmon_mc.py)",
             ".include header.spice", ".include cells.spice", ".include mc_cells.spice",
             "VDD vdd 0 {vdd}", "Vlo vlo 0 {0.3*vdd}", "Vhi vhi 0 {0.7*vdd}",
             "Vck refck 0 pulse({vdd} 0 0.5n 50p 50p 2n 4n)",
             f"Vvc vctrl 0 pwl({pwl})"]
    for k, n in enumerate(names):
        cell = "vmon" if n == "nom" else f"vmon_{n}"
        lines.append(f"X{n} vctrl vlo vhi refck lo_{n} hi_{n} vdd 0 {cell}")
    vecs = " ".join(f"v(lo_{n}) v(hi_{n})" for n in names)
    lines += [f".options method={args.method} rshunt=1e10", ".control",
              f"save v(vctrl) {vecs}", f"tran 0.1n {tstop:.4e} 0 {args.tmax_ps:g}p", "linearize", f"wrdata trips.txt v(vctrl) {vecs}",
              "echo RINGCLOCK DONE", ".endc", ".end"]
    (out / "vmon_mc.sp").write_text("\n".join(lines) + "\n")
    sdir = crossings.spiceinit(out / "spice")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(sdir))
    try:
        ngspice_batch(out, "vmon_mc", env, minutes=50)
    except BenchError as error:
        sys.exit(f"tb_vmon_mc: {error}")
    data = np.loadtxt(out / "trips.txt")
    wt = data[:, 0]
    lo_trip, hi_trip, missing = [], [], []
    for k, n in enumerate(names):
        col = 1 + 4 * k            # wrdata: t, v(vctrl), t, lo, t, hi, ...
        vclo = decisions(wt, data[:, col + 2], len(levels), vdd)
        vchi = decisions(wt, data[:, col + 4], len(levels), vdd)
        a, b = trips(levels, n_lo, vclo, vchi, vlo, vhi)
        if a is None or b is None:
            missing.append(n)
        lo_trip.append(a)
        hi_trip.append(b)
    print(f"vmon mismatch run: corner {args.corner}, {samples} seeds, sigma_vt {1000 * sigma:g} mV, "
          f"ip {args.ip}, step {args.step_mv:g} mV, span +-{args.span_mv:g} mV, run {out}")
    if missing:
        sys.exit(f"tb_vmon_mc: no trip inside the sweep for {', '.join(missing)}")
    vcl = np.array(lo_trip) * 1000
    vch = np.array(hi_trip) * 1000
    np.savetxt(out / "trips_mv.txt", np.column_stack([vcl, vch]), fmt="%.1f",
               header="rows: matched, then seeds 0..; columns: VCLO trip VCTRL-VLO, VCHI trip VHI-VCTRL (mV)")
    for name, vals, edge, what in (("vclo_trip_mv", vcl, vlo, "VLO +"), ("vchi_trip_mv", vch, vhi, "VHI -")):
        s = spread(vals[1:], vals[0])
        lo3, hi3 = s["mean"] - 3 * s["sigma"], s["mean"] + 3 * s["sigma"]
        sign = 1 if what == "VLO +" else -1
        print(f"{name}: matched {s['nominal']:.1f}  mean {s['mean']:.1f}  sigma {s['sigma']:.1f}  "
              f"min {s['min']:.1f} (seed {s['argmin']})  max {s['max']:.1f} (seed {s['argmax']})  "
              f"3-sigma {lo3:.1f} .. {hi3:.1f} mV inside, VCTRL "
              f"{edge + sign * lo3 / 1000:.3f} .. {edge + sign * hi3 / 1000:.3f} V")


if __name__ == "__main__":
    main()
