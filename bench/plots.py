#!/usr/bin/env python3
"""Small PNG plots from a `make demo` run (signoff sim ring loop --corner tt):

    doc/tuning_tt.png   the ring's 32 bands over the control window (schematic, tt)
    doc/lock_tt.png     output phase against the reference and VCTRL in the loop bench's settle run
                         (behavioural oscillator and divider, other blocks schematic, tt)

usage: plots.py RUN_FOLDER OUT_FOLDER, RUN_FOLDER holding spec/ring/tt and spec/loop/tt (from
make demo, or a signoff run's build/signoff/ringclock). A missing table fails.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def table(path):
    if not path.is_file():
        raise SystemExit(f"plots: missing {path} (run make demo first)")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} is empty")
    return rows


def tuning(run, out):
    rows = table(run / "spec" / "ring" / "tt" / "ring_table.csv")
    bands = {}
    for row in rows:
        bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_hz"]) / 1e9))
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, points in sorted(bands.items()):
        points.sort()
        ax.plot([p[0] for p in points], [p[1] for p in points], lw=0.8, color="C0" if band % 2 else "C1")
    ax.axhspan(3.0, 4.0, color="0.9", zorder=0)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("ring bands over VCTRL, tt, schematic (ring bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "tuning_tt.png")


def lock(run, out):
    rows = table(run / "spec" / "loop" / "tt" / "loop_phase.csv")
    t = [float(r["t_s"]) * 1e9 for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    a1.plot(t, [float(r["phase_deg"]) for r in rows], ".-", ms=2, lw=0.6)
    a1.set_ylabel("output phase (deg)")
    a2.plot(t, [float(r["vctrl_v"]) * 1e3 for r in rows], lw=0.8)
    a2.set_ylabel("VCTRL (mV)")
    a2.set_xlabel("time (ns)")
    a1.set_title("loop at 4.0 GHz, tt: settle run (behavioural ring and divider, other blocks schematic)",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "lock_tt.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(argv[1]), Path(argv[2])
    tuning(run, out)
    lock(run, out)


if __name__ == "__main__":
    main(sys.argv)
