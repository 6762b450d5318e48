"""fllcp over threshold mismatch: up and down current, up/down mismatch and helper zeta for
mc_samples fixed seeds (one delvtrand draw a FinFET line, numpy default_rng(1000 + k), as
bench/pump.py draws them), beside the matched block, in two DC sweeps of VCTRL 0.15-0.55 V.

Not a signoff bench (no [[bench]] row): run it on a corner's header as signoff writes it,
    python3 bench/tb_fllcp_mc.py HEADER_DIR OUT_DIR [--ip ip/fllcp.sp] [--bias]
HEADER_DIR holds header.spice (e.g. spec/pump/tt/ of `signoff sim signoff/ringclock.toml
pump --corner tt`) and its run folder's spice/.spiceinit two levels up. VBN comes from
bench/tb_fllcp.sp's resistor-fed diode (200k from VDD), unmatched; with --bias each seed
has its own copy of ip/bias.sp, drawn too, and takes VBN from it (review R3-9's case).
zeta = (R/2) sqrt(min(Iup, Idn) C1 Kvco / N) at VCTRL 0.35 V, R = 10k rscale, C1 = 15p
cscale, Kvco = 2.3 GHz/V x 2 pi, N = 16 (as bench/tb_fllcp.sp).
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench.run import BenchError, mismatch_copies, ngspice_batch  # noqa: E402

MC_SEED0 = 1000        # as bench/pump.py: seed k draws from default_rng(MC_SEED0 + k)


def spread(values, nominal):
    """Spread of per-seed values beside the matched block's: mean, sample sigma (ddof 1),
    min and max with the seed (index) that makes each."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError(f"spread: need two or more finite values, got {values!r}")
    return {"nominal": float(nominal), "mean": float(v.mean()), "sigma": float(v.std(ddof=1)),
            "min": float(v.min()), "argmin": int(v.argmin()),
            "max": float(v.max()), "argmax": int(v.argmax())}


def header_params(text):
    """The corner's .param values of a signoff header."""
    return {k: float(v) for k, v in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("header_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--ip", default=str(ROOT / "ip" / "fllcp.sp"))
    ap.add_argument("--bias", action="store_true")
    args = ap.parse_args()
    hdir, out = Path(args.header_dir).resolve(), Path(args.out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = (hdir / "header.spice").read_text()
    p = header_params(header)
    samples, sigma = int(p["mc_samples"]), p["sigma_vt"]
    (out / "header.spice").write_text(header)
    # inline "$ ..." comments off, as signoff's cells.spice has them: a draw appended
    # after one would be commented out
    cells = re.sub(r"(?m)\s+\$.*$", "", Path(args.ip).read_text() + "\n"
                   + (ROOT / "ip" / "bias.sp").read_text())
    (out / "cells.spice").write_text(cells)
    drawn = ["fllcp", "bias"] if args.bias else ["fllcp"]
    copies = [mismatch_copies(cells, drawn, sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}")
              for k in range(samples)]
    (out / "mc_cells.spice").write_text(
        f"* {', '.join(drawn)} with one threshold draw a FinFET line (written by bench/tb_fllcp_mc.py)\n"
        + "".join(copies))
    lines = ["fllcp mismatch run (written by bench/tb_fllcp_mc.py)",
             ".include header.spice", ".include cells.spice", ".include mc_cells.spice",
             "VDD vdd 0 {vdd}", "Rbn vdd vbn {200k*rscale}", "Nbn vbn vbn 0 0 nmos_lvt nfin=2",
             "Vua ua 0 0", "Vda da 0 0", "Vea ea 0 {vdd}",
             "Rua ua upa 200", "Rda da dna 200", "Rea ea ena 200", "Vca vca 0 0.35",
             "Xnom upa dna ena vcnom vbn vdd 0 fllcp", "Vmnom vcnom vca 0"]
    for k in range(samples):
        vbn = "vbn"
        if args.bias:
            vbn = f"vbnm{k}"
            lines.append(f"Xbm{k} vlom{k} vmidm{k} vhim{k} vswm{k} vbnm{k} vdd 0 bias_m{k}")
        lines += [f"Xm{k} upa dna ena vcm{k} {vbn} vdd 0 fllcp_m{k}", f"Vmm{k} vcm{k} vca 0"]
    meters = " ".join(["i(vmnom)"] + [f"i(vmm{k})" for k in range(samples)])
    lines += [".options rshunt=1e10", ".control", "let vv = @vdd[dc]",
              "alter vua dc = $&vv", "alter vda dc = 0", "dc vca 0.15 0.55 0.01",
              f"wrdata up.txt {meters}",
              "alter vua dc = 0", "alter vda dc = $&vv", "dc vca 0.15 0.55 0.01",
              f"wrdata dn.txt {meters}", "echo RINGCLOCK DONE", ".endc", ".end"]
    (out / "fllcp_mc.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(hdir.parents[2] / "spice"))
    if not (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        sys.exit(f"tb_fllcp_mc: no .spiceinit under {env['SPICE_USERINIT_DIR']}")
    try:
        ngspice_batch(out, "fllcp_mc", env, minutes=20)
    except BenchError as error:
        sys.exit(f"tb_fllcp_mc: {error}")
    up = np.loadtxt(out / "up.txt")
    dn = np.loadtxt(out / "dn.txt")
    vc = up[:, 0]
    iu, idn = up[:, 1::2] * 1e6, -dn[:, 1::2] * 1e6          # uA; column 0 the matched block
    k35 = int(np.argmin(abs(vc - 0.35)))
    mis = 100 * (iu - idn) / (0.5 * (iu + idn))               # % at every VCTRL
    mis_max = mis[np.argmax(abs(mis), axis=0), np.arange(mis.shape[1])]
    r, c1 = 10e3 * p["rscale"], 15e-12 * p["cscale"]
    zeta = (r / 2) * np.sqrt(np.minimum(iu[k35], idn[k35]) * 1e-6 * c1 * 2.3e9 / 16)
    print(f"fllcp mismatch run: {samples} seeds, sigma_vt {1000 * sigma:g} mV, drawn {', '.join(drawn)}, "
          f"ip {args.ip}, run {out}")
    for name, vals in (("iup_035_ua", iu[k35]), ("idn_035_ua", idn[k35]),
                       ("updn_mismatch_035_pct", mis[k35]), ("updn_mismatch_max_pct", mis_max),
                       ("zeta_n16", zeta)):
        s = spread(vals[1:], vals[0])
        print(f"{name}: matched {s['nominal']:.3f}  mean {s['mean']:.3f}  sigma {s['sigma']:.3f}  "
              f"min {s['min']:.3f} (seed {s['argmin']})  max {s['max']:.3f} (seed {s['argmax']})")
    print(f"seeds with zeta_n16 < 0.7: {int(np.sum(zeta[1:] < 0.7))}; "
          f"with |up/down mismatch| >= 10 % anywhere in 0.15-0.55 V: {int(np.sum(abs(mis_max[1:]) >= 10))}")


if __name__ == "__main__":
    main()
