#!/usr/bin/env python3
"""Temperature drift a lock holds (R5-7), from schematic ring runs at each corner of
signoff/ringclock.limits.toml (wscale = 2).

At the corner's temperature the band search is done on bench/ring_tune.sp at the window's
centre (0.5 VDD): the band whose f there is nearest 4.0 GHz, its neighbours run too. At
that band the ring runs at vmon's trips (VLO + 20 mV, VHI - 20 mV; VLO = 0.3 VDD, VHI =
0.7 VDD), the lock VCTRL is read from the three points, and the ring runs at the lock
VCTRL at the corner's temperature and at +-20 K (clipped to -40..105 C) for df/dT. The
loop holds 4.0 GHz by moving VCTRL while f at the trips still brackets it; each side's
slope (T0 to T0 + 20 K, T0 - 20 K to T0) is taken at the trips too, extrapolated linearly.

    python3 tools/drift.py [--corners tt ss_hot] [--out build/drift]

Each point runs from its own operating point and kick and is read until settled
(bench/run.py, RingPipe). One ngspice process at a time. Writes OUT/drift.csv and prints
the table as markdown.
"""
import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import measure  # noqa: E402
from bench.model_bench import lock_vctrl as root_on_curve  # noqa: E402
from bench.run import F_TARGET, BenchError, RingPipe  # noqa: E402
from tools import crossings  # noqa: E402

T_MIN, T_MAX = -40.0, 105.0    # the specification's range, C
T_STEP = 20.0                  # df/dT from +-20 K
TRIP = 0.020                   # vmon trips 20 mV inside the window (DR-6)
BANDS = range(32)
SEARCH_MAX = 8                 # band points at the centre before the search fails
LOCK_PPM = 300.0               # the lock VCTRL's point within this of 4.0 GHz
LOCK_STEPS = 3                 # refits of the lock VCTRL with the points nearest it


# ------------------------------------------------------------------ arithmetic

def window_volts(vdd):
    """(low trip, centre, high trip) VCTRL: VLO + 20 mV, 0.5 VDD, VHI - 20 mV."""
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 2 * TRIP / 0.4):
        raise ValueError(f"window_volts: VDD {vdd!r}")
    return 0.3 * vdd + TRIP, 0.5 * vdd, 0.7 * vdd - TRIP


def drift_temps(t0):
    """The temperatures run: t0 - 20 K, t0, t0 + 20 K, clipped to the range, without repeats."""
    t0 = float(t0)
    if not T_MIN <= t0 <= T_MAX:
        raise ValueError(f"drift_temps: {t0} C outside {T_MIN:g}..{T_MAX:g} C")
    return sorted({max(T_MIN, t0 - T_STEP), t0, min(T_MAX, t0 + T_STEP)})


def lock_vctrl(points, f_target):
    """VCTRL for f_target from three (vctrl, f) points of one band: the quadratic through
    them, its root between the points' ends. Raises when f is not monotonic over the
    points or f_target is outside them."""
    try:
        pts = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError):
        raise ValueError(f"lock_vctrl: points {points!r}") from None
    if len(pts) != 3 or len({v for v, _ in pts}) != 3 or not all(math.isfinite(v) and f > 0 for v, f in pts):
        raise ValueError(f"lock_vctrl: need three distinct finite points, got {points!r}")
    (v0, f0), (v1, f1), (v2, f2) = pts
    if not ((f0 < f1 < f2) or (f0 > f1 > f2)):
        raise ValueError(f"lock_vctrl: f not monotonic over {pts}")
    if not min(f0, f2) <= f_target <= max(f0, f2):
        raise ValueError(f"lock_vctrl: {f_target:.6g} Hz outside {min(f0, f2):.6g}..{max(f0, f2):.6g} Hz")
    curve = np.poly1d(np.polyfit([v0, v1, v2], [f0, f1, f2], 2))   # through the three points
    v = root_on_curve(curve, f_target, v0, v2)
    if v is None:
        raise ValueError(f"lock_vctrl: no root of the quadratic inside {v0}..{v2} V")
    return v


def nearest_three(points, v):
    """The three (vctrl, f) points nearest v in VCTRL."""
    if len(points) < 3:
        raise ValueError(f"nearest_three: {len(points)} points")
    return sorted(points, key=lambda p: abs(float(p[0]) - float(v)))[:3]


def slope_ppm(t_a, f_a, t_b, f_b, f_ref):
    """(f_b - f_a) / (t_b - t_a) in ppm of f_ref a kelvin."""
    t_a, f_a, t_b, f_b, f_ref = (float(x) for x in (t_a, f_a, t_b, f_b, f_ref))
    if not all(math.isfinite(x) for x in (t_a, f_a, t_b, f_b, f_ref)) or t_a == t_b or min(f_a, f_b, f_ref) <= 0:
        raise ValueError(f"slope_ppm: ({t_a}, {f_a}), ({t_b}, {f_b}), f_ref {f_ref}")
    return (f_b - f_a) / (t_b - t_a) / f_ref * 1e6


def held_drift(f_trip_lo, f_trip_hi, f_target, ppm_per_k, direction):
    """Kelvin the lock holds in `direction` (+1 rise, -1 fall) while f at both trips moves by
    ppm_per_k of itself a kelvin: until f at the trips no longer brackets f_target.
    math.inf for a zero slope. Raises when the window does not bracket f_target now."""
    fa, fb, ft, s = (float(x) for x in (f_trip_lo, f_trip_hi, f_target, ppm_per_k))
    if direction not in (1, -1) or not all(math.isfinite(x) for x in (fa, fb, ft, s)) or min(fa, fb, ft) <= 0:
        raise ValueError(f"held_drift: ({f_trip_lo!r}, {f_trip_hi!r}, {f_target!r}, {ppm_per_k!r}, {direction!r})")
    fmin, fmax = min(fa, fb), max(fa, fb)
    if not fmin < ft < fmax:
        raise ValueError(f"held_drift: {ft:.6g} Hz outside the window {fmin:.6g}..{fmax:.6g} Hz")
    rate = s * 1e-6 * direction           # relative change of f a kelvin of drift
    if rate == 0:
        return math.inf
    if rate < 0:                          # f falls: the window's top reaches the target
        return (1 - ft / fmax) / -rate
    return (ft / fmin - 1) / rate         # f rises: the window's bottom reaches it


def range_left(t0, direction):
    """Kelvin from t0 to the range's end in `direction`."""
    return (T_MAX - float(t0)) if direction == 1 else (float(t0) - T_MIN)


def held_text(kelvin, left):
    """A held drift as the table gives it: the range's end where it comes first."""
    if left <= 0:
        return "- (range end)"
    if kelvin >= left:
        return f"> {left:.0f} (range end)"
    return f"{kelvin:.0f}"


def nearest_band(f_mid, f_target):
    """The band whose f at the window's centre is nearest f_target (in ratio)."""
    if not f_mid:
        raise ValueError("nearest_band: no points")
    return min(f_mid, key=lambda b: abs(math.log(f_mid[b] / f_target)))


def next_band(f_mid, f_target):
    """The next band to run in the search, or None once the nearest band has both
    neighbours (or the code's end) run. A secant on ln f over the band code picks it."""
    best = nearest_band(f_mid, f_target)
    if len(f_mid) >= 2:
        ranked = sorted(f_mid, key=lambda b: abs(math.log(f_mid[b] / f_target)))
        b1, b2 = ranked[0], ranked[1]
        l1, l2 = math.log(f_mid[b1]), math.log(f_mid[b2])
        if l1 != l2:
            guess = round(b1 + (math.log(f_target) - l1) * (b2 - b1) / (l2 - l1))
            guess = min(max(guess, BANDS[0]), BANDS[-1])
            if guess not in f_mid:
                return guess
    for b in (best + 1, best - 1):
        if b in BANDS and b not in f_mid:
            return b
    return None


# ------------------------------------------------------------------ runs

class Folder:
    """A run folder for bench/run.py's pipes: header.spice and cells.spice at one temperature."""

    def __init__(self, path, corner, temp):
        self.dir = Path(path)
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / "header.spice").write_text(crossings.header(dict(corner, temp=temp, why=f"drift run at {temp:g} C")))
        (self.dir / "cells.spice").write_text(crossings.cells())
        self.seconds = {}


class Cpu:
    """ngspice CPU seconds summed over the runs (reported; the runs are bounded by count)."""

    def __init__(self):
        self.used = 0.0

    def charge(self, seconds):
        self.used += seconds


class Ring:
    """One RingPipe at one temperature; point() returns f in Hz."""

    def __init__(self, folder, name, budget):
        self.folder, self.budget, self.k = folder, budget, 0
        self.pipe = RingPipe(folder, name, minutes=10)
        self.name = name

    def point(self, band, volt):
        self.k += 1
        (f, _, _), _ = self.pipe.point(band, volt, self.folder.dir / f"{self.name}_{self.k:03d}.txt")
        return f

    def close(self):
        cpu = self.pipe.cpu_seconds()
        self.pipe.close()
        self.budget.charge(cpu)
        return cpu


def corner_drift(corner, out, budget, start_band):
    name, t0, vdd = corner["name"], float(corner["temp"]), corner["vdd"]
    v_lo, v_mid, v_hi = window_volts(vdd)
    ring = Ring(Folder(out / name / f"t{t0:g}", corner, t0), "drift", budget)
    try:
        f_mid, band = {}, start_band
        while band is not None:
            if len(f_mid) >= SEARCH_MAX:
                raise BenchError(f"{name}: band search not done after {SEARCH_MAX} bands: {f_mid}")
            f_mid[band] = ring.point(band, v_mid)
            print(f"  {name} band {band} at {v_mid:.4f} V: {f_mid[band] / 1e9:.4f} GHz", flush=True)
            band = next_band(f_mid, F_TARGET)
        band = nearest_band(f_mid, F_TARGET)
        f_lo, f_hi = ring.point(band, v_lo), ring.point(band, v_hi)
        pts = [(v_lo, f_lo), (v_mid, f_mid[band]), (v_hi, f_hi)]
        v_lock = lock_vctrl(pts, F_TARGET)
        f_lock = ring.point(band, v_lock)
        for _ in range(LOCK_STEPS):
            if abs(f_lock / F_TARGET - 1) * 1e6 <= LOCK_PPM:
                break
            pts.append((v_lock, f_lock))
            v_lock = lock_vctrl(nearest_three(pts, v_lock), F_TARGET)
            f_lock = ring.point(band, v_lock)
        if abs(f_lock / F_TARGET - 1) * 1e6 > LOCK_PPM:
            raise BenchError(f"{name}: band {band} at {v_lock:.4f} V gives {f_lock / 1e9:.4f} GHz, "
                             f"not within {LOCK_PPM:g} ppm of 4.0 GHz after {LOCK_STEPS} steps")
        f_t = {t0: f_lock}
    finally:
        cpu = ring.close()
    print(f"  {name} band {band}: trips {f_lo / 1e9:.4f} / {f_hi / 1e9:.4f} GHz, lock {v_lock:.4f} V "
          f"({f_t[t0] / 1e9:.4f} GHz); {cpu:.0f} CPU-s", flush=True)
    for t in drift_temps(t0):
        if t == t0:
            continue
        ring = Ring(Folder(out / name / f"t{t:g}", corner, t), "drift", budget)
        try:
            f_t[t] = ring.point(band, v_lock)
        finally:
            ring.close()
        print(f"  {name} at {t:g} C: {f_t[t] / 1e9:.4f} GHz", flush=True)
    temps = sorted(f_t)
    f0 = f_t[t0]
    span = slope_ppm(temps[0], f_t[temps[0]], temps[-1], f_t[temps[-1]], f0)
    up = slope_ppm(t0, f0, temps[-1], f_t[temps[-1]], f0) if temps[-1] > t0 else span
    down = slope_ppm(temps[0], f_t[temps[0]], t0, f0, f0) if temps[0] < t0 else span
    held_up = held_drift(f_lo, f_hi, F_TARGET, up, +1)
    held_down = held_drift(f_lo, f_hi, F_TARGET, down, -1)
    return {"corner": name, "temp_c": t0, "band": band, "vctrl_lock_v": v_lock, "f_lock_hz": f0,
            "f_trip_lo_hz": f_lo, "f_trip_hi_hz": f_hi, "ppm_per_k": span, "ppm_per_k_up": up,
            "ppm_per_k_down": down, "window_lo_pct": (f_lo / F_TARGET - 1) * 100,
            "window_hi_pct": (f_hi / F_TARGET - 1) * 100, "held_up_k": held_up, "held_down_k": held_down,
            "f_by_temp": {t: f_t[t] for t in temps}}


def read_rows(path):
    """drift.csv's rows with their numbers as floats (band as int)."""
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise ValueError(f"{path}: no rows")
    out = []
    for r in rows:
        row = {k: float(v) for k, v in r.items() if k not in ("corner", "band", "f_by_temp")}
        if not all(math.isfinite(v) or k.startswith("held") for k, v in row.items()):
            raise ValueError(f"{path}: a bad value in {r['corner']}")
        out.append({**row, "corner": r["corner"], "band": int(r["band"])})
    return out


def table_md(rows):
    lines = ["| corner | band | lock VCTRL (V) | df/dT (ppm/K) | window at the trips (%) | drift held up (K) | drift held down (K) |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        slope = f"{r['ppm_per_k']:.0f}"
        if T_MIN < r["temp_c"] < T_MAX:
            slope += f" ({r['ppm_per_k_down']:.0f} below, {r['ppm_per_k_up']:.0f} above)"
        lines.append(f"| {r['corner']} ({r['temp_c']:g} C) | {r['band']} | {r['vctrl_lock_v']:.4f} | {slope} | "
                     f"{r['window_lo_pct']:+.1f} / {r['window_hi_pct']:+.1f} | "
                     f"{held_text(r['held_up_k'], range_left(r['temp_c'], 1))} | "
                     f"{held_text(r['held_down_k'], range_left(r['temp_c'], -1))} |")
    return "\n".join(lines)


def main(argv=None):
    import tomllib
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+")
    ap.add_argument("--out", default="build/drift")
    ap.add_argument("--start-band", type=int, default=17)
    ap.add_argument("--table-only", action="store_true", help="the table again from OUT/drift.csv")
    args = ap.parse_args(argv)
    if args.table_only:
        try:
            print(table_md(read_rows(Path(args.out) / "drift.csv")))
        except (OSError, KeyError, ValueError) as error:
            sys.exit(f"drift: {error}")
        return
    locked = tomllib.loads((ROOT / "signoff" / "ringclock.limits.toml").read_text())["corner"]
    by_name = {c["name"]: c for c in locked}
    names = args.corners or list(by_name)
    unknown = [n for n in names if n not in by_name]
    if unknown:
        sys.exit(f"drift: no corner {', '.join(unknown)} in signoff/ringclock.limits.toml")
    out = Path(args.out).resolve()
    os.environ["SPICE_USERINIT_DIR"] = str(crossings.spiceinit(out / "spice"))
    budget, rows = Cpu(), []
    try:
        for n in names:
            rows.append(corner_drift(by_name[n], out, budget, args.start_band))
    except (BenchError, measure.MeasureError, ValueError) as error:
        sys.exit(f"drift: {error}")
    with open(out / "drift.csv", "w", newline="") as fh:
        fields = [k for k in rows[0] if k != "f_by_temp"] + ["f_by_temp"]
        w = csv.DictWriter(fh, fieldnames=fields)
        w.writeheader()
        w.writerows(rows)
    print(f"drift: {len(rows)} corners, ngspice {budget.used:.0f} CPU-s, run in {out}")
    for r in rows:
        temps = ", ".join(f"{t:g} C {f / 1e9:.4f}" for t, f in r["f_by_temp"].items())
        print(f"  {r['corner']}: trips {r['f_trip_lo_hz'] / 1e9:.4f} / {r['f_trip_hi_hz'] / 1e9:.4f} GHz; "
              f"at the lock VCTRL {temps} GHz")
    print(table_md(rows))


if __name__ == "__main__":
    main()
