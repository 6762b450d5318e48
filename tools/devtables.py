#!/usr/bin/env python3
"""Device tables for sizing ringclock's blocks on ASAP7.

Sweeps the kit's FinFETs (nfin = 1, L = 20 nm) with ngspice and writes a Markdown
page: gm/ID tables at VDS = VDD/2 and 0.1 V, gate capacitance, triode resistance
and a delay table (fanout-4 inverter, resistor-loaded differential pair).

    python3 tools/devtables.py [--corner tt] [--kit asap7] [--out doc/devtables.md]

ngspice runs with -b in a temporary folder outside the repository. Needs numpy.
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KITS = ("asap7",)
FLAVOURS = ("lvt", "rvt", "slvt")
# corner: model card, temperature (C), supply (V), rscale, cscale (as signoff's header)
CORNERS = {
    "tt": ("TT", 25, 0.700, 1.0, 1.0),
    "ss_cold": ("SS", -40, 0.665, 1.2, 1.1),
    "ss_hot": ("SS", 105, 0.665, 1.2, 0.9),
    "ff_cold": ("FF", -40, 0.735, 0.8, 0.9),
    "ff_hot": ("FF", 105, 0.735, 0.8, 1.1),
}
VDS_TRIODE = 0.005   # V: R_on = VDS / ID here
CW = 0.15e-15        # F: minimum wire load on every delay-bench net
INV_SIZES = (1, 2, 4)
CML_SIZES = (2, 4, 8)
CML_SWING = 0.25     # V: single-ended swing the CML load resistor is sized for
CML_VB = 0.45        # V: tail gate bias


def header(corner):
    card, temp, vdd, _, _ = CORNERS[corner]
    return (f".include {PDK}/asap7/models/ngspice/7nm_{card}.pm\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def run(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=folder,
                       capture_output=True, text=True, timeout=600)
    log = r.stdout + r.stderr
    if r.returncode or "Timestep too small" in log or "Error" in log:
        sys.exit(f"ngspice failed on {name}:\n{log[-2000:]}")
    return log


def load(path):
    with open(path) as f:
        names = f.readline().split()
    return dict(zip(names, np.loadtxt(path, skiprows=1, ndmin=2).T))


# ---------------------------------------------------------------- DC sweeps
def sweep(corner, folder):
    """Per flavour and polarity: |ID|, gm, gds, cgg against VGS, at three VDS."""
    vdd = CORNERS[corner][2]
    vds = {"sat": vdd / 2, "lin": 0.1, "tri": VDS_TRIODE}
    lines, saves = [header(corner), "vgn gn 0 0\nvgp gp 0 0\n"], {"n": [], "p": []}
    for pol, sign in (("n", 1), ("p", -1)):
        for fl in FLAVOURS:
            for key, v in vds.items():
                dev = f"n{pol}{fl}{key}"
                lines.append(f"vd{dev} d{dev} 0 {sign * v}\n"
                             f"{dev} d{dev} g{pol} 0 0 {pol}mos_{fl} nfin=1\n")
                saves[pol] += [f"@{dev}[{q}]" for q in ("ids", "gm", "gds", "cgg")]
    step = 0.005
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for pol, sign in (("n", 1), ("p", -1)):
        ctl += [f"save {' '.join(saves[pol])}",
                f"dc vg{pol} 0 {sign * vdd:.4f} {sign * step}",
                f"wrdata dc_{pol}.txt {' '.join(saves[pol])}", "destroy all"]
    ctl += [".endc", ".end"]
    run("devtables dc sweep\n" + "".join(lines) + "\n".join(ctl) + "\n", folder, "dc")
    out = {}
    for pol in "np":
        d = load(os.path.join(folder, f"dc_{pol}.txt"))
        vgs = np.abs(d["v-sweep"])
        for fl in FLAVOURS:
            for key in vds:
                dev = f"n{pol}{fl}{key}"
                out[pol, fl, key] = {"vgs": vgs,
                                     **{q: np.abs(d[f"@{dev}[{q}]"])
                                        for q in ("ids", "gm", "gds", "cgg")}}
    return out


# ---------------------------------------------------------------- delays
def inverter_chain(tag, fl, k):
    """Four inverters of nfin=k (n and p alike), each output also loads a 3k inverter
    (fanout 4); the third stage is the one measured."""
    s = []
    for i in range(4):
        a, y, z = f"{tag}_{i}", f"{tag}_{i + 1}", f"{tag}_x{i + 1}"
        s.append(f"n{tag}n{i} {y} {a} 0 0 nmos_{fl} nfin={k}\n"
                 f"n{tag}p{i} {y} {a} vdd vdd pmos_{fl} nfin={k}\n"
                 f"n{tag}ln{i} {z} {y} 0 0 nmos_{fl} nfin={3 * k}\n"
                 f"n{tag}lp{i} {z} {y} vdd vdd pmos_{fl} nfin={3 * k}\n"
                 f"c{tag}w{i} {y} 0 {CW}\nc{tag}x{i} {z} 0 {CW}\n")
    s.append(f"v{tag} {tag}_0 0 pwl(0 0 20p 0 30p {{vdd}} 120p {{vdd}} 130p 0)\n")
    return "".join(s)


def cml_chain(tag, fl, k, r):
    """Four resistor-loaded NMOS pairs of nfin=k on a tail of nfin=k at CML_VB;
    each output drives the next pair and a 3k dummy pair (fanout 4); the third
    stage is the one measured."""
    s = [f"v{tag}b {tag}_b 0 {CML_VB}\n"]
    for i in range(4):
        ap, an, yp, yn, t = (f"{tag}_{i}p", f"{tag}_{i}n", f"{tag}_{i + 1}p",
                             f"{tag}_{i + 1}n", f"{tag}_t{i}")
        s.append(f"n{tag}a{i} {yn} {ap} {t} 0 nmos_{fl} nfin={k}\n"
                 f"n{tag}b{i} {yp} {an} {t} 0 nmos_{fl} nfin={k}\n"
                 f"n{tag}t{i} {t} {tag}_b 0 0 nmos_{fl} nfin={k}\n"
                 f"n{tag}la{i} vdd {yp} {t}l 0 nmos_{fl} nfin={3 * k}\n"
                 f"n{tag}lb{i} vdd {yn} {t}l 0 nmos_{fl} nfin={3 * k}\n"
                 f"n{tag}lt{i} {t}l {tag}_b 0 0 nmos_{fl} nfin={3 * k}\n"
                 f"r{tag}p{i} vdd {yp} {r:.1f}\nr{tag}n{i} vdd {yn} {r:.1f}\n"
                 f"c{tag}l{i} {t}l 0 {CW}\n"
                 f"c{tag}p{i} {yp} 0 {CW}\nc{tag}n{i} {yn} 0 {CW}\nc{tag}t{i} {t} 0 {CW}\n")
    hi, lo = "{vdd}", f"{{vdd-{CML_SWING}}}"
    s.append(f"v{tag}p {tag}_0p 0 pwl(0 {lo} 20p {lo} 30p {hi} 120p {hi} 130p {lo})\n"
             f"v{tag}n {tag}_0n 0 pwl(0 {hi} 20p {hi} 30p {lo} 120p {lo} 130p {hi})\n")
    return "".join(s)


def delays(corner, folder, tables):
    vdd = CORNERS[corner][2]
    rscale = CORNERS[corner][3]
    body, meas, rows = [header(corner), "vsup vdd 0 {vdd}\n"], [], []
    for fl in FLAVOURS:
        for k in INV_SIZES:
            tag = f"i{fl}{k}"
            body.append(inverter_chain(tag, fl, k))
            half = vdd / 2
            for edge, (ta, tb) in (("r", ("fall", "rise")), ("f", ("rise", "fall"))):
                meas.append(f"meas tran {tag}{edge} trig v({tag}_2) val={half} {ta}=1 "
                            f"targ v({tag}_3) val={half} {tb}=1")
            rows.append(("inv", fl, k, tag, None))
        t = tables["n", fl, "sat"]
        i_fin = np.interp(CML_VB, t["vgs"], t["ids"])
        for k in CML_SIZES:
            tag = f"c{fl}{k}"
            r = CML_SWING / (i_fin * k) * rscale
            body.append(cml_chain(tag, fl, k, r))
            meas += [f"let {tag}d2 = v({tag}_2p)-v({tag}_2n)",
                     f"let {tag}d3 = v({tag}_3p)-v({tag}_3n)",
                     f"meas tran {tag}r trig {tag}d2 val=0 rise=1 targ {tag}d3 val=0 rise=1",
                     f"meas tran {tag}f trig {tag}d2 val=0 fall=1 targ {tag}d3 val=0 fall=1",
                     f"meas tran {tag}sw max {tag}d3 from=90p to=110p"]
            rows.append(("cml", fl, k, tag, (r, i_fin * k)))
    ctl = [".control", "tran 0.1p 200p", *meas,
           "print " + " ".join(f"{t[3]}r {t[3]}f" for t in rows),
           ".endc", ".end"]
    log = run("devtables delays\n" + "".join(body) + "\n".join(ctl) + "\n", folder, "tran")
    vals = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0] in {f"{t[3]}{e}" for t in rows for e in "rf"}:
            vals[parts[0]] = float(parts[1])
    swing = {}
    for line in log.splitlines():
        p = line.split()
        if len(p) >= 3 and p[0].endswith("sw") and p[1] == "=":
            swing[p[0][:-2]] = float(p[2])
    out = []
    for kind, fl, k, tag, extra in rows:
        tr, tf = vals.get(tag + "r"), vals.get(tag + "f")
        if tr is None or tf is None:
            sys.exit(f"delay measurement {tag} failed")
        out.append((kind, fl, k, tr, tf, extra, swing.get(tag)))
    return out


# ---------------------------------------------------------------- page
def pick(t, vgs):
    i = int(np.argmin(np.abs(t["vgs"] - vgs)))
    return {q: v[i] for q, v in t.items()}


def page(corner, tables, dly, cmd):
    card, temp, vdd, rscale, cscale = CORNERS[corner]
    grid = [round(v, 2) for v in np.arange(0.10, vdd + 1e-9, 0.05)]
    L = [f"Generated by `tools/devtables.py` (`{cmd}`); do not edit by hand.",
         "",
         f"# ASAP7 device tables, corner {corner}",
         "",
         f"Swept with ngspice -b (BSIM-CMG via OSDI, "
         f"7nm_{card}.pm, {temp} C, VDD = {vdd} V). Schematic devices, one fin, "
         "L = 20 nm; PMOS figures are magnitudes. Cgg is the model's total gate "
         "capacitance (intrinsic plus its fixed overlap/fringe, "
         f"{tables['n', 'lvt', 'tri']['cgg'][0] * 1e18:.1f} aF a fin at VGS = 0); "
         "the cards have no junction capacitance, so drain capacitance belongs in the "
         "wire load. ft = gm / (2 pi Cgg).",
         ""]
    for pol, name in (("n", "NMOS"), ("p", "PMOS")):
        for key, vds in (("sat", vdd / 2), ("lin", 0.1)):
            L += [f"## {name} gm/ID at VDS = {vds:.3g} V", "",
                  "| VGS V | flavour | gm/ID 1/V | ID uA/fin | gm uS/fin | gds uS/fin "
                  "| gm/gds | Cgg aF/fin | ft GHz |",
                  "|---|---|---|---|---|---|---|---|---|"]
            for v in grid:
                for fl in FLAVOURS:
                    p = pick(tables[pol, fl, key], v)
                    ft = p["gm"] / (2 * math.pi * p["cgg"]) / 1e9
                    L.append(f"| {v:.2f} | {fl} | {p['gm'] / p['ids']:.1f} | "
                             f"{p['ids'] * 1e6:.3g} | {p['gm'] * 1e6:.3g} | "
                             f"{p['gds'] * 1e6:.3g} | {p['gm'] / p['gds']:.3g} | "
                             f"{p['cgg'] * 1e18:.1f} | {ft:.0f} |")
            L.append("")
    L += ["## Gate capacitance per fin (aF)", "",
          "| device | VGS 0, VDS 0 | VGS VDD/2, VDS VDD/2 | VGS VDD, VDS 0 | VGS VDD, VDS VDD/2 |",
          "|---|---|---|---|---|"]
    for pol in "np":
        for fl in FLAVOURS:
            c = [pick(tables[pol, fl, key], v)["cgg"] * 1e18 for key, v in
                 (("tri", 0), ("sat", vdd / 2), ("tri", vdd), ("sat", vdd))]
            L.append(f"| {pol}mos_{fl} | " + " | ".join(f"{x:.1f}" for x in c) + " |")
    L += ["", f"## Triode resistance per fin (kohm, VDS = {VDS_TRIODE * 1e3:.0f} mV, "
          "R = VDS / ID; divide by nfin)", "",
          "| VGS V | " + " | ".join(f"{p}mos_{f}" for p in "np" for f in FLAVOURS) + " |",
          "|---|" + "---|" * 6]
    for v in [round(x, 2) for x in np.arange(0.2, vdd + 1e-9, 0.1)]:
        r = [VDS_TRIODE / pick(tables[p, f, "tri"], v)["ids"] / 1e3 for p in "np" for f in FLAVOURS]
        L.append(f"| {v:.1f} | " + " | ".join(f"{x:.3g}" for x in r) + " |")
    L += ["", "## Delay (ps, transient, 0.1 ps step)", "",
          "Inverter: nfin = k for both NMOS and PMOS, fanout 4 (next stage plus a 3k "
          "inverter), third of four stages, 50%-of-VDD crossings. CML: resistor-loaded "
          f"NMOS pair nfin = k on a tail nfin = k at VGS = {CML_VB} V, R sized for "
          f"{CML_SWING} V swing from the tail's table current (times rscale), fanout 4 "
          "(next pair plus a 3k pair), "
          "third of four stages, differential zero crossings. Every net has "
          f"{CW * 1e15:.2f} fF of wire; no wscale.", "",
          "| stage | flavour | k | tpLH | tpHL | mean | R ohm | I tail uA (table) | swing mV (run) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for kind, fl, k, tr, tf, extra, sw in dly:
        r, it = ("", "") if extra is None else (f"{extra[0]:.0f}", f"{extra[1] * 1e6:.1f}")
        swtxt = "" if sw is None else f"{sw * 1e3:.0f}"
        L.append(f"| {kind} | {fl} | {k} | {tr * 1e12:.1f} | {tf * 1e12:.1f} | "
                 f"{(tr + tf) / 2 * 1e12:.1f} | {r} | {it} | {swtxt} |")
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default="asap7")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default=os.path.normpath(os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "..", "doc", "devtables.md")))
    a = ap.parse_args()
    if a.kit not in KITS:
        sys.exit(f"devtables: kit '{a.kit}' is not supported (only: {', '.join(KITS)})")
    card = f"{PDK}/asap7/models/ngspice/7nm_{CORNERS[a.corner][0]}.pm"
    if not os.path.exists(card):
        sys.exit(f"devtables: model card {card} not found")
    with tempfile.TemporaryDirectory(prefix="devtables_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
                    "set ng_nomodcheck\n")
        tables = sweep(a.corner, folder)
        dly = delays(a.corner, folder, tables)
    cmd = "python3 tools/devtables.py" + ("" if a.corner == "tt" else f" --corner {a.corner}")
    with open(a.out, "w") as f:
        f.write(page(a.corner, tables, dly, cmd))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
