"""sscmp over threshold mismatch: the offsets of CMPA's, SSERR's lower and SGN's
comparators at code 64 (zero threshold) for fixed seeds (one delvtrand draw a FinFET line
of sscmp, numpy default_rng(1000 + k), as bench/pump.py draws them), beside the matched
block, at one corner.

Not a signoff bench (no [[bench]] row): it writes the corner's header.spice, cells.spice and
spice/.spiceinit itself with tools/crossings.py's functions, and runs one ngspice deck a
seed, one after another:
    python3 bench/tb_sscmp_mc.py CORNER OUT_DIR [--seeds 30] [--steps 6] [--span-mv 48]
Each trial is one cycle as in bench/tb_sscmp.sp: the sampler's NMOS switch onto 7.3 fF
holds at common mode 0.16 V, PEN from a kit INVx2, latches preset low by .nodeset (checked
before PEN), decision read 0.45 ns after PEN's rise. Each offset is a bisection of
--steps steps over +-span of the source's vd: the held vd (VSP - VSN just before PEN) at
which A (VSP - VSN > 0), B (VSN - VSP > 0, read on its latch) and S (SGN) change. A
bisection that ends at its bracket's edge fails the run.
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

MC_SEED0 = 1000
NAMES = ("off_a_mv", "off_b_mv", "off_s_mv")
# (figure, output node, 1 when the output is high above the trip, 0 when below)
JOBS = (("off_a_mv", "v(cmpa)", 1), ("off_b_mv", "v(x.hb)", 0), ("off_s_mv", "v(sgn)", 1))


def deck(cell, vdd, steps, span):
    """One seed's deck: three bisections at code 64 on the instance `cell`."""
    lines = [f"sscmp offsets, {cell} (written by bench/tb_sscmp_mc.py)",
             ".include header.spice", ".include cells.spice", ".include mc_cell.spice",
             "VDD vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vcm cm 0 0.16", "Vdt vdt 0 0",
             "Bps vps 0 V = v(cm) + v(vdt)/2", "Bns vns 0 V = v(cm) - v(vdt)/2",
             "Vsmp smp 0 pwl(0 0 0.01n 0 0.02n {vdd} 0.07n {vdd} 0.08n 0)",
             "Vpn pens 0 pwl(0 {vdd} 0.19n {vdd} 0.21n 0 0.44n 0 0.46n {vdd})",
             "XDP 0 vdd pens pen INVx2_ASAP7_75t_R",
             "NSWP vps smp vsp 0 nmos_lvt nfin=4", "NSWN vns smp vsn 0 nmos_lvt nfin=4",
             "Chp vsp 0 {7.3f*cscale}", "Chn vsn 0 {7.3f*cscale}",
             f"X vsp vsn pen hi 0 0 0 0 0 0 sserr cmpa sgn vdd 0 {cell}",
             ".nodeset v(x.ha)=0 v(x.hab)={vdd} v(x.hb)=0 v(x.hbb)={vdd} v(x.hs)=0 v(x.hsb)={vdd}",
             ".options method=trap rshunt=1e10", ".control", "let preset_fail = 0"]
    for name, node, up in JOBS:
        lines += ["let dh = 0", f"let lo = {-span}", f"let hi = {span}", "let it = 0", f"while it lt {steps}",
                  "  let mid = (lo + hi)/2", "  alter vdt dc = mid", "  tran 2p 0.7n 0 2p",
                  f"  meas tran d0 find {node} at=0.15n", f"  meas tran dq find {node} at=0.65n",
                  "  meas tran vph find v(vsp) at=0.18n", "  meas tran vnh find v(vsn) at=0.18n",
                  "  let dh = vph - vnh - mid",
                  f"  if d0 gt {vdd / 2}", "    let preset_fail = preset_fail + 1", "  end",
                  f"  let high = dq gt {vdd / 2}", f"  if high = {up}", "    let hi = mid",
                  "  else", "    let lo = mid", "  end", "  destroy all", "  let it = it + 1", "end",
                  f"let {name} = 1000*((lo + hi)/2 + dh)", f"let src_{name} = 1000*(lo + hi)/2",
                  f"print {name} src_{name}"]
    lines += ["print preset_fail", "echo RINGCLOCK DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner")
    ap.add_argument("out_dir")
    ap.add_argument("--ip", default=str(ROOT / "ip" / "sscmp.sp"))
    ap.add_argument("--seeds", type=int, default=None, help="default: the corner's mc_samples")
    ap.add_argument("--steps", type=int, default=6)
    ap.add_argument("--span-mv", type=float, default=48.0)
    args = ap.parse_args()
    locked = tomllib.loads((ROOT / "signoff" / "ringclock.limits.toml").read_text())["corner"]
    by_name = {c["name"]: dict(c, why="locked corner") for c in locked}
    if args.corner not in by_name:
        sys.exit(f"tb_sscmp_mc: no corner {args.corner!r} in signoff/ringclock.limits.toml")
    corner = by_name[args.corner]
    p = corner["params"]
    seeds = int(p["mc_samples"]) if args.seeds is None else args.seeds
    sigma, vdd, span = p["sigma_vt"], corner["vdd"], args.span_mv / 1000
    out = Path(args.out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    ip = re.sub(r"(?m)\s+\$.*$", "", Path(args.ip).read_text())
    used = set(re.findall(r"\b\w+_ASAP7_75t_R\b", ip)) | {"INVx2_ASAP7_75t_R"}
    env = dict(os.environ, SPICE_USERINIT_DIR=str(crossings.spiceinit(out / "spice")))
    rows = []
    for k in [None] + list(range(seeds)):
        tag = "nom" if k is None else f"m{k}"
        folder = out / tag
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(crossings.header(corner))
        (folder / "cells.spice").write_text("\n".join(crossings.kit_cells(used)) + "\n")
        cell = ip if k is None else mismatch_copies(ip, ["sscmp"], sigma,
                                                    np.random.default_rng(MC_SEED0 + k), tag)
        (folder / "mc_cell.spice").write_text(cell)
        (folder / "off.sp").write_text(deck("sscmp" if k is None else f"sscmp_{tag}", vdd, args.steps, span))
        try:
            text = ngspice_batch(folder, "off", env, minutes=20)
        except BenchError as error:
            sys.exit(f"tb_sscmp_mc: {error}")
        figs = crossings.figures_of(text)
        if figs.get("preset_fail", 1) != 0:
            sys.exit(f"tb_sscmp_mc: {tag}: a latch did not start low")
        vals = [figs[n] for n in NAMES]
        edge = [n for n in NAMES if abs(figs[f"src_{n}"]) > 1000 * span * (1 - 1.5 / 2 ** args.steps)]
        if edge:
            sys.exit(f"tb_sscmp_mc: {tag}: {', '.join(edge)} at the bracket's edge (+-{args.span_mv:g} mV)")
        rows.append(vals)
        print(f"{tag}: " + "  ".join(f"{n} = {v:.2f}" for n, v in zip(NAMES, vals)), flush=True)
    data = np.array(rows)
    np.savetxt(out / "offsets_mv.txt", data, fmt="%.2f",
               header="rows: matched, then seeds 0..; columns: " + " ".join(NAMES))
    print(f"sscmp mismatch run: corner {args.corner}, {seeds} seeds, sigma_vt {1000 * sigma:g} mV, "
          f"code 64, common mode 0.16 V, resolution {2000 * span / 2 ** args.steps:.2f} mV, run {out}")
    for j, name in enumerate(NAMES):
        s = spread(data[1:, j], data[0, j])
        print(f"{name}: matched {s['nominal']:.2f}  mean {s['mean']:.2f}  sigma {s['sigma']:.2f}  "
              f"min {s['min']:.2f} (seed {s['argmin']})  max {s['max']:.2f} (seed {s['argmax']})")
        print(f"{name.replace('_mv', '_sigma_mv')} = {s['sigma']:.3f}")


if __name__ == "__main__":
    main()
