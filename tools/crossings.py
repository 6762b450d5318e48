#!/usr/bin/env python3
"""Corner crossings: each block's short deck (bench/tb_*.sp) once at the crossings of the
specification's ranges that the locked corners do not take, beside tt, ss_cold and ff_hot.

The locked corners pair slow transistors with high R and C and fast ones with low R and C,
at the supply end that goes with them. The ranges allow the other pairings too:
  x1_ss_cold_rclow  ss, -40 C, 0.665 V, rscale 0.8, cscale 0.9 (R and C against the devices)
  x2_ff_hot_lowv    ff, 105 C, 0.665 V, rscale 1.2, cscale 1.1 (fast devices at low supply,
                    R and C against the devices)
  x3_ss_hot_chigh   ss, 105 C, 0.665 V, rscale 1.2, cscale 1.1 (the ring's highest band is
                    lowest at ss_hot, which the locked corners give cscale 0.9; cscale 1.1
                    loads the ring's 49 fF nodes more)
wscale, sigma_vt and mc_samples are tt's (wscale = 2). No deck here draws mismatch.

For each corner the script writes build/crossings/<corner>/header.spice (the same lines as
the header signoff writes: model card, seed, temperature, vdd and the corner's parameters)
and cells.spice (the fifteen leaves of signoff/ringclock.toml's [library], from ip/), and
build/crossings/spice/.spiceinit (OSDI models, num_threads=1, the project on the source
path), and runs every deck with `ngspice -b`, one after another, in its own folder. A deck
whose ngspice exits non-zero or whose log shows an error (bench.measure.check_log) is
reported as failing, with its first error; its figures are still collected.
tb_ring_op.sp takes the band from tb_ring.sp's table at the same corner (the band whose
VCTRL = 0.5 VDD point is nearest 4.0 GHz).

Outputs, all in build/crossings/ (never committed): figures.csv (corner, deck, name,
value), runs.csv (corner, deck, status, wall and CPU seconds, first error) and table.md
(the chosen figures against the block budgets, each cell marked where it misses).

    python3 tools/crossings.py                     every deck at every corner
    python3 tools/crossings.py --corners x1_ss_cold_rclow --decks bias ring
    python3 tools/crossings.py --table-only        table.md again from figures.csv
"""
import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import measure  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
OUT = ROOT / "build" / "crossings"
KIT_NETLIST = MODELS.parent / "netlist" / "asap7sc7p5t_28_R.sp"
GUARD_MINUTES = 20          # a deck still running after this fails (no deck takes near it)

# Each block's short deck, in run order. tb_dr7.sp is not run: it takes about 21 minutes a
# corner (doc/blocks.md: 1243 s at tt), so five corners would be 100 minutes; the sampling
# path (refbuf, isobuf, sspd) is run by tb_sampler.sp instead.
DECKS = ["bias", "refbuf", "sampler", "sscp", "lpf", "ring", "ring_op", "ring_load",
         "divbuf", "div", "pfd", "fllcp", "sscmp", "vmon", "outbuf"]
# tb_ring.sp runs 32 codes x 5 points in about 13 minutes a corner (795 s at tt); the other
# corners run the same deck on the codes below: the bottom and top pairs (lowest and highest
# frequency; the top pair's overlap is the smallest at tt) and three between.
RING_CODES = [0, 1, 8, 16, 24, 30, 31]
CROSSINGS = [
    {"name": "x1_ss_cold_rclow", "process": "ss", "vdd": 0.665, "temp": -40,
     "params": {"rscale": 0.8, "cscale": 0.9},
     "why": "slow devices, -40 C, low supply; R and C against the devices",
     # div and divbuf hold no R or C (ip/ and their decks): at x1 they are ss_cold's circuit
     "decks": [d for d in DECKS if d not in ("divbuf", "div")]},
    {"name": "x2_ff_hot_lowv", "process": "ff", "vdd": 0.665, "temp": 105,
     "params": {"rscale": 1.2, "cscale": 1.1},
     "why": "fast devices, 105 C, low supply; R and C against the devices"},
    {"name": "x3_ss_hot_chigh", "process": "ss", "vdd": 0.665, "temp": 105,
     "params": {"rscale": 1.2, "cscale": 1.1},
     "why": "the ring's top band is lowest at ss_hot, which the locked corners give cscale 0.9",
     "decks": ["ring", "ring_op", "ring_load"]},
]
NEIGHBOURS = ["tt", "ss_cold", "ff_hot"]

NOT_RUN = {"dr7": "about 21 minutes a corner (1243 s at tt); tb_sampler.sp runs the same sampling path"}


# ------------------------------------------------------------------ corners and files

def corners():
    """{name: corner} for the neighbours (from the locked limits) and the crossings."""
    locked = tomllib.loads((ROOT / "signoff" / "ringclock.limits.toml").read_text())["corner"]
    by_name = {c["name"]: c for c in locked}
    out = {}
    for name in NEIGHBOURS:
        out[name] = dict(by_name[name], why="locked corner")
    base = by_name["tt"]["params"]
    for c in CROSSINGS:
        out[c["name"]] = dict(c, params={**base, **c["params"]})
    return out


def header(corner):
    model = MODELS / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not model.is_file():
        raise SystemExit(f"no model card {model}")
    lines = [f"* {corner['name']}: {corner['why']}", f".include {model}", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def kit_cells(names, text=None):
    """The kit's standard cells `names` from its SPICE netlist (or `text`, a netlist of the same
    form), in the form signoff's cells.spice
    gives them: continuations joined, comments dropped, each M device an OSDI instance N<name>
    without W (BSIM-CMG takes nfin), with the cell's PM_ parasitic subcircuits before it."""
    blocks, name, body, last = {}, None, [], None
    for raw in (KIT_NETLIST.read_text() if text is None else text).splitlines():
        if raw.startswith("+") and last is not None:
            body[last] += " " + raw[1:].strip()
            continue
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            name, body = line.split()[1], [line]
        elif low.startswith(".ends") and name:
            body.append(f".ends {name}")
            blocks[name.lower()] = body
            name = None
        elif name:
            body.append(line)
        last = len(body) - 1 if name else None
    out = []
    for cell in sorted(names):
        if cell.lower() not in blocks:
            raise SystemExit(f"kit cell {cell} not in {KIT_NETLIST}")
        for key in sorted(k for k in blocks if k.startswith(f"pm_{cell.lower()}%")) + [cell.lower()]:
            for line in blocks[key]:
                if line[:1] in "Mm":
                    line = "N" + re.sub(r"(?i)\s+W=\S+", "", line)
                out.append(line)
    return out


def cells():
    """The fifteen leaves of signoff/ringclock.toml's [library] from ip/, and the kit cells
    that they and the decks instantiate."""
    config = tomllib.loads((ROOT / "signoff" / "ringclock.toml").read_text())["library"]
    leaves = [(ROOT / config["schematic"].format(cell=cell)).read_text() for cell in config["cells"]]
    decks = [(ROOT / "bench" / f"tb_{d}.sp").read_text() for d in DECKS]
    used = {m.group(0) for t in leaves + decks for m in re.finditer(r"\b\w+_ASAP7_75t_R\b", t)}
    text = ["* The leaf cells of signoff/ringclock.toml (from ip/) and the kit cells they and",
            f"* the decks use (from {KIT_NETLIST.name})"] + kit_cells(used) + leaves
    return "\n".join(text) + "\n"


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = MODELS / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return folder


# ------------------------------------------------------------------ runs

def figures_of(text):
    """Every `name = number` line of a log; a name printed again keeps its last value
    (decks reuse measure names across runs, the last print is the figure)."""
    figs = {}
    for line in text.splitlines():
        m = measure._FIG_RE.match(line)
        if not m:
            continue
        tok = m.group(2).split(None, 1)
        value = measure._number(tok[0]) if tok else None
        if value is not None:
            figs[m.group(1)] = value
    return figs


def ring_band_4g(figs):
    """The band whose point at 50 % of VDD is nearest 4.0 GHz, from tb_ring.sp's figures."""
    mid = {int(m.group(1)): v for k, v in figs.items()
           if (m := re.fullmatch(r"f_b(\d\d)_v(\d{4})", k)) and int(m.group(2)) == math.floor(figs["vdd_mv"] / 2 + 0.5)}
    if len(mid) < 2 or any(not f > 0 for f in mid.values()):
        raise ValueError(f"tb_ring.sp gave {len(mid)} good points at 0.5 VDD")
    if len(mid) == 32:
        return min(mid, key=lambda b: abs(mid[b] - 4e9))
    # codes left out: log f interpolated in the code between the codes run
    codes = sorted(mid)
    logs = [math.log(mid[k]) for k in codes]
    est = {c: math.exp(float(np.interp(c, codes, logs))) for c in range(32)}
    return min(est, key=lambda b: abs(est[b] - 4e9))


def deck_text(name, extra):
    text = (ROOT / "bench" / f"tb_{name}.sp").read_text()
    if name == "ring" and RING_CODES:
        # the deck's loop over all 32 codes, cut to RING_CODES (its points and figures unchanged)
        text, n = re.subn(r"(?m)^foreach c 0 1 2 3 .* 31$", "foreach c " + " ".join(map(str, RING_CODES)), text)
        if n != 1:
            raise SystemExit("tb_ring.sp: the loop over the 32 codes was not found")
    if extra:
        lines = "\n".join(f".param {k}={v}" for k, v in extra.items())
        text = re.sub(r"(?im)^\.end\s*$", lines + "\n.end", text, count=1)
    return text


def run_deck(folder, name, env, extra=None):
    folder.mkdir(parents=True, exist_ok=True)
    for f in ("header.spice", "cells.spice"):
        (folder / f).write_text((folder.parent / f).read_text())
    (folder / f"tb_{name}.sp").write_text(deck_text(name, extra))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    status, error = "ok", ""
    with open(folder / f"tb_{name}.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", f"tb_{name}.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
        try:
            proc.wait(timeout=GUARD_MINUTES * 60)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            status, error = "fails", f"still running after {GUARD_MINUTES} minutes"
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / f"tb_{name}.log").read_text(errors="replace")
    if status == "ok" and proc.returncode != 0:
        status, error = "fails", f"ngspice exited with {proc.returncode}"
    if status == "ok":
        try:
            measure.check_log(text, analysis=True)
        except measure.MeasureError as e:
            status, error = "fails", str(e)
    return status, error, wall, cpu, figures_of(text)


def run(selected_corners, selected_decks):
    table = corners()
    OUT.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit(OUT / "spice")))
    figures = read_csv(OUT / "figures.csv")
    runs = read_csv(OUT / "runs.csv")
    for cname in selected_corners:
        corner = dict(table[cname], name=cname)
        cdir = OUT / cname
        cdir.mkdir(parents=True, exist_ok=True)
        (cdir / "header.spice").write_text(header(corner))
        (cdir / "cells.spice").write_text(cells())
        for deck in selected_decks or table[cname].get("decks", DECKS):
            extra = None
            if deck == "ring_op":
                ring = {r["name"]: float(r["value"]) for r in figures
                        if r["corner"] == cname and r["deck"] == "ring"}
                try:
                    extra = {"band": ring_band_4g(ring)}
                except (KeyError, ValueError) as e:
                    print(f"{cname} ring_op: no band from tb_ring.sp ({e}); band 17 (tt's)", flush=True)
                    extra = {"band": 17}
            status, error, wall, cpu, figs = run_deck(cdir / deck, deck, env, extra)
            figures = [r for r in figures if not (r["corner"] == cname and r["deck"] == deck)]
            figures += [{"corner": cname, "deck": deck, "name": k, "value": f"{v:.6g}"} for k, v in figs.items()]
            if extra:
                figures.append({"corner": cname, "deck": deck, "name": "band", "value": str(extra["band"])})
            runs = [r for r in runs if not (r["corner"] == cname and r["deck"] == deck)]
            runs.append({"corner": cname, "deck": deck, "status": status, "wall_s": f"{wall:.1f}",
                         "cpu_s": f"{cpu:.1f}", "error": error})
            print(f"{cname:18s} tb_{deck:10s} {status:5s} {wall:7.1f} s wall {cpu:7.1f} s CPU"
                  f" {len(figs):4d} figures {error}", flush=True)
            write_csv(OUT / "figures.csv", figures, ["corner", "deck", "name", "value"])
            write_csv(OUT / "runs.csv", runs, ["corner", "deck", "status", "wall_s", "cpu_s", "error"])
    return figures, runs


def read_csv(path):
    if not path.is_file():
        return []
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def write_csv(path, rows, fields):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(rows)


# ------------------------------------------------------------------ the table

def ring_summary(figs):
    """cover_lo, cover_hi (GHz), smallest overlap (%) and points that did not oscillate,
    over the window 0.30-0.70 VDD, with bench.measure's definitions."""
    pts = [(int(m.group(1)), int(m.group(2)) / 1000, v) for k, v in figs.items()
           if (m := re.fullmatch(r"f_b(\d\d)_v(\d{4})", k))]
    if not pts or len(pts) % 5:
        return None
    dead = sum(1 for _, _, f in pts if not f > 0)
    vlo, vhi = min(v for _, v, _ in pts), max(v for _, v, _ in pts)
    codes = sorted({b for b, _, _ in pts})
    out = {"dead": dead, "codes": len(codes)}
    try:
        cov = measure.coverage(measure.band_table([p for p in pts if p[2] > 0]), vlo, vhi)
    except measure.MeasureError:
        return out
    out.update(cover_lo_ghz=cov["cover_lo"] / 1e9, cover_hi_ghz=cov["cover_hi"] / 1e9)
    # overlaps of adjacent codes only (with codes left out, the pairs that were run)
    bands = cov["bands"]
    pairs = [(b, b + 1) for b in codes if b in bands and b + 1 in bands]
    if pairs:
        out["overlap_min_pct"] = min((bands[a][1] - bands[b][0]) / ((bands[a][1] + bands[b][0]) / 2) * 100
                                     for a, b in pairs)
    if len(codes) == 32:
        gap = measure.gaps(cov, 3.0e9, 4.0e9)
        out["gap_mhz"] = sum(b - a for a, b in gap) / 1e6
    return out


# (block, deck, label, how to get it, low, high, budget words). A value outside [low, high]
# is marked "miss"; None is no bound. `get` is a figure name or a function of the deck's
# figures and the corner's other decks' figures.
def _f(name, scale=1.0):
    return lambda f, a: f[name] * scale if name in f else None


def _rel_tt(deck, name):
    """the figure against the same figure at tt, in %"""
    def get(f, allfigs):
        tt = allfigs.get(("tt", deck), {}).get(name)
        return 100 * (f[name] / tt - 1) if name in f and tt else None
    return get


def _min(*names):
    return lambda f, a: min(f[n] for n in names) if all(n in f for n in names) else None


def _max(*names):
    return lambda f, a: max(f[n] for n in names) if all(n in f for n in names) else None


def _absmax(*names):
    return lambda f, a: max(abs(f[n]) for n in names) if all(n in f for n in names) else None


def _ring(key):
    def get(f, a):
        s = ring_summary(f)
        return s.get(key) if s else None
    return get


def _gm_r(f, a):
    """gm_eff(16) x rscale against tt's: the gain the loop sees with the filter's R"""
    tt = a.get(("tt", "sscp"), {}).get("gm_eff_code16_uA_per_V")
    if "gm_eff_code16_uA_per_V" not in f or not tt:
        return None
    return 100 * (f["gm_eff_code16_uA_per_V"] * f["_rscale"] / tt - 1)


def _rise_fall(f, a):
    if "t_rise" not in f or "t_fall" not in f:
        return None
    return 100 * abs(f["t_rise"] - f["t_fall"]) / (0.5 * (f["t_rise"] + f["t_fall"]))


def _kvco_rel(f, a):
    """Kvco/f at 4 GHz: the secant between VMID and VMID - 50 mV, over f_4g"""
    need = ("f_vmid", "f_vmid_m50mv", "f_4g")
    if not all(n in f for n in need):
        return None
    return (f["f_vmid"] - f["f_vmid_m50mv"]) / 0.05 / f["f_4g"]


def _sscmp_ratio(f, a):
    """the comparator's threshold over the held peak of tb_sampler.sp at the same corner"""
    held = a.get((f["_corner"], "sampler"), {}).get("held_max")
    if "vth_pos_mv" not in f or "vth_neg_mv" not in f or not held:
        return None
    return min(f["vth_pos_mv"], f["vth_neg_mv"]) / (1000 * held)


def _ratio_ok(*names, want):
    return lambda f, a: max(abs(f[n] - want) for n in names) if all(n in f for n in names) else None


ROWS = [
    ("bias", "bias", "VLO / VDD", _f("vlo_ratio"), 0.29, 0.31, "0.30 VDD"),
    ("bias", "bias", "VHI / VDD", _f("vhi_ratio"), 0.69, 0.71, "0.70 VDD"),
    ("bias", "bias", "diode current (uA)", _f("idiode_ua"), None, None, "(pumps follow it)"),
    ("bias", "bias", "start-up: mirror copy at 1.9 us (uA)", _f("startup_ibn_copy_ua"), 0.1, None, "starts (> 0.1 uA)"),
    ("refbuf", "refbuf", "SMP width (ps)", _f("smp_width_ps"), 40, 80, "40-80 ps"),
    ("refbuf", "refbuf", "SMPB break-before-make, on / off, smaller (ps)", _min("bbm_on_ps", "bbm_off_ps"), 0, None, "> 0"),
    ("refbuf", "refbuf", "PEN low before SMP rise (ps)", _f("pen_lead_ps"), 0, None, "> 0"),
    ("refbuf", "refbuf", "PEN low after SMP fall (ps)", _f("pen_after_smp_ps"), 150, None, ">= 150 ps"),
    ("isobuf + sspd", "sampler", "A_d rising / falling, smaller (V/rad)", _min("ad_up", "ad_dn"), None, None, "(A_d)"),
    ("isobuf + sspd", "sampler", "A_d against tt (%)", lambda f, a: _rel_tt("sampler", "ad_up")(f, a), -8, 8, "+-8 % (DR-2)"),
    ("isobuf + sspd", "sampler", "kT/C, differential (mV rms)", _f("ktc_mv"), None, 1.1, "<= 1.1 mV"),
    ("isobuf + sspd", "sampler", "held offset (mV)", _f("held_offset_mv"), None, None, "(no budget)"),
    ("sscp", "sscp", "gm_eff code 16 (uA/V)", _f("gm_eff_code16_uA_per_V"), None, None, "(1.75 at tt)"),
    ("sscp", "sscp", "gm_eff(16) x rscale against tt (%)", _gm_r, -3, 3, "gm R +-3 %"),
    ("sscp", "sscp", "full scale at +-0.3 V, smaller (uA)", lambda f, a: min(f["ifs_code16_p300mV_uA"], -f["ifs_code16_m300mV_uA"]) if "ifs_code16_m300mV_uA" in f else None, 0.45, None, ">= 0.45 uA (R2-2)"),
    ("sscp", "sscp", "linearity at +-0.25 V, worse", _min("lin_ratio_p250mV", "lin_ratio_m250mV"), 0.95, None, ">= 0.95 (R2-2)"),
    ("sscp", "sscp", "off leakage, PEN low, largest (nA)", None, None, 0.5, "< 0.5 nA"),
    ("lpf", "lpf", "force settle, slowest of six (ns)", _max("settle_ns_lo_from_hi", "settle_ns_hi_from_lo", "settle_ns_mid_from_hi", "settle_ns_mid_from_lo", "settle_ns_lo_from_lo", "settle_ns_hi_from_hi"), None, 32, "<= 32 ns (8 cycles)"),
    ("lpf", "lpf", "force error at 39 ns, largest (mV)", _max("err_end_mv_lo_from_hi", "err_end_mv_hi_from_lo", "err_end_mv_mid_from_hi", "err_end_mv_mid_from_lo", "err_end_mv_lo_from_lo", "err_end_mv_hi_from_hi"), None, 2, "<= 2 mV"),
    ("lpf", "lpf", "PRE: plate within 2 mV (ns)", _f("pre_settle_plate_ns"), None, None, "(100 ns plan, open)"),
    ("lpf", "lpf", "released leakage, larger (nA)", _absmax("leak_at_055_na", "leak_at_015_na"), None, None, "(no budget)"),
    ("ring", "ring", "codes run (of 32)", _ring("codes"), None, None, "(5 points each)"),
    ("ring", "ring", "points not oscillating", _ring("dead"), None, 0, "0"),
    ("ring", "ring", "lowest frequency in the window (GHz)", _ring("cover_lo_ghz"), None, 3.0, "<= 3.0 GHz (band_low)"),
    ("ring", "ring", "highest frequency in the window (GHz)", _ring("cover_hi_ghz"), 4.0, None, ">= 4.0 GHz (band_high)"),
    ("ring", "ring", "3.0-4.0 GHz not reached by any band (MHz; all 32 codes only)", _ring("gap_mhz"), None, 0, "0 (covered)"),
    ("ring", "ring", "smallest adjacent-band overlap (%; pairs run)", _ring("overlap_min_pct"), 5.0, None, ">= 5 % plan (3 % limit)"),
    ("ring", "ring_op", "band at 4.0 GHz", _f("band"), None, None, ""),
    ("ring", "ring_op", "VCTRL at 4.0 GHz (V)", _f("vctrl_4g"), None, None, ""),
    ("ring", "ring_op", "frequency reached (GHz)", _f("f_4g", 1e-9), 3.96, 4.04, "4.0 GHz (+-1 %, one secant step)"),
    ("ring", "ring_op", "Kvco / f at 4 GHz (/V)", _kvco_rel, 0.5, 0.65, "0.5-0.65 /V (DR-3, open)"),
    ("ring", "ring_op", "peak differential amplitude (V)", _f("amp_diff"), None, None, "(A_d follows it)"),
    ("ring", "ring_op", "rise / fall difference (%)", _rise_fall, None, 10, "within 10 %"),
    ("ring", "ring_op", "replica high level (V)", _f("v_rep"), 0.30, 0.40, "swing 0.30-0.40 V"),
    ("ring", "ring_op", "ring + bias power (mW)", _f("p_ring", 1e3), None, None, "(1.5 mW at tt)"),
    ("ring", "ring_load", "load R, chord difference (%)", lambda f, a: abs(f["r_chord_dev_pct"]) if "r_chord_dev_pct" in f else None, None, 10, "within 10 % (open)"),
    ("divbuf", "divbuf", "CK / input period, worst off 1 at 2.0-6.5 GHz", _ratio_ok("ck_ratio_2g0", "ck_ratio_4g0", "ck_ratio_6g5", "ck_ratio_6g5_small", want=1.0), None, 0.01, "every cycle passed (< 0.01)"),
    ("divbuf", "divbuf", "CK duty at 4.0 GHz (%)", _f("ck_duty_4g0_pct"), None, None, "(no budget)"),
    ("divbuf", "divbuf", "CK high at 6.5 GHz (mV)", _f("ck_high_6g5_mv"), None, None, "(full swing)"),
    ("div", "div", "N = 12 / 16 at 4.0 GHz, worst off", lambda f, a: max(abs(f["n_ratio_12_4g0"] - 12), abs(f["n_ratio_16_4g0"] - 16)) if "n_ratio_16_4g0" in f and "n_ratio_12_4g0" in f else None, None, 0.01, "exact (< 0.01)"),
    ("div", "div", "N = 12 / 15 / 16 at 6.5 GHz, worst off", lambda f, a: max(abs(f["n_ratio_12_6g5"] - 12), abs(f["n_ratio_15_6g5"] - 15), abs(f["n_ratio_16_6g5"] - 16)) if all(k in f for k in ("n_ratio_12_6g5", "n_ratio_15_6g5", "n_ratio_16_6g5")) else None, None, 0.01, "exact to 6.5 GHz"),
    ("div", "div", "CNTCK ratio at 4.0 / 6.5 GHz, worst off 8", _ratio_ok("cnt_ratio_4g0", "cnt_ratio_6g5", want=8.0), None, 0.01, "8 (< 0.01)"),
    ("pfd", "pfd", "narrow zone DN / UP, smaller (ps)", _f("dz_narrow_ps"), 40, None, "40-80 ps"),
    ("pfd", "pfd", "narrow zone DN / UP, larger (ps)", _f("dz_narrow_max_ps"), None, 80, "40-80 ps"),
    ("pfd", "pfd", "wide zone DN / UP, smaller (ps)", _f("dz_wide_ps"), 450, None, "450-900 ps"),
    ("pfd", "pfd", "wide zone DN / UP, larger (ps)", _f("dz_wide_max_ps"), None, 900, "450-900 ps"),
    ("pfd", "pfd", "FLAG at +-300 ps narrow, +-1500 ps wide, smallest", _min("flag_narrow_m300", "flag_narrow_p300", "flag_wide_m1500", "flag_wide_p1500"), 0.5, None, "1 outside the zone"),
    ("pfd", "pfd", "FLAG at 0 ps, narrow", _f("flag_narrow_p0"), None, 0.5, "0 inside the zone"),
    ("fllcp", "fllcp", "Iup / Idn at 0.35 V, smaller (uA)", _min("icp_up_ua", "icp_dn_ua"), None, None, "(10 uA plan)"),
    ("fllcp", "fllcp", "up/down mismatch, max over 0.15-0.55 V (%)", _f("mismatch_max_pct"), None, 10, "< 10 %"),
    ("fllcp", "fllcp", "off leakage (nA)", _f("leak_off_na"), None, None, "(no budget)"),
    ("fllcp", "fllcp", "zeta, N = 16, Kvco 2.3 GHz/V", _f("zeta_n16"), 0.7, None, ">= 0.7 (DR-5)"),
    ("sscmp", "sscmp", "threshold +/- at 0.20 V common mode, smaller (mV)", _min("vth_pos_mv", "vth_neg_mv"), None, None, ""),
    ("sscmp", "sscmp", "threshold over tb_sampler's held peak", _sscmp_ratio, None, None, "0.7 A_d (stand-in tap)"),
    ("sscmp", "sscmp", "SSERR clears at zero input, largest", _max("sserr_clear_pos_cm200", "sserr_clear_neg_cm200"), None, 0.5, "0 (clears)"),
    ("vmon", "vmon", "VCLO trips inside VLO, up / down (mV)", _min("vclo_up_trip_mv", "vclo_dn_trip_mv"), 16, 24, "20 mV inside (+-4)"),
    ("vmon", "vmon", "VCLO, larger (mV)", _max("vclo_up_trip_mv", "vclo_dn_trip_mv"), 16, 24, "20 mV inside (+-4)"),
    ("vmon", "vmon", "VCHI trips inside VHI, smaller (mV)", _min("vchi_up_trip_mv", "vchi_dn_trip_mv"), 16, 24, "20 mV inside (+-4)"),
    ("vmon", "vmon", "VCHI, larger (mV)", _max("vchi_up_trip_mv", "vchi_dn_trip_mv"), 16, 24, "20 mV inside (+-4)"),
    ("outbuf", "outbuf", "duty P / N, lower (%)", _min("duty_p_pct", "duty_n_pct"), 48, None, "48-52 % (3 sigma; none drawn here)"),
    ("outbuf", "outbuf", "duty P / N, higher (%)", _max("duty_p_pct", "duty_n_pct"), None, 52, "48-52 %"),
    ("outbuf", "outbuf", "rise / fall into 30 fF, slower (ps)", _max("rise_ps", "fall_ps"), None, None, "(4 GHz edge)"),
    ("outbuf", "outbuf", "power (mW)", _f("power_mw"), None, None, "(1.2 mW plan at tt)"),
]


def _sscp_leak(f, a):
    vals = [abs(v) for k, v in f.items() if k.startswith("ileak_pen_low")]
    return max(vals) if vals else None


ROWS = [r if r[2] != "off leakage, PEN low, largest (nA)" else r[:3] + (_sscp_leak,) + r[4:] for r in ROWS]


def fmt(v):
    if v is None:
        return "-"
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    a = abs(v)
    return f"{v:.3f}" if a < 10 else f"{v:.1f}" if a < 1000 else f"{v:.0f}"


def table_md(figures, runs):
    all_corners = corners()
    ran = {r["corner"] for r in runs}
    order = [c for c in ["tt", "ss_cold", "x1_ss_cold_rclow", "x3_ss_hot_chigh", "ff_hot", "x2_ff_hot_lowv"] if c in ran]
    allfigs = {}
    for r in figures:
        allfigs.setdefault((r["corner"], r["deck"]), {})[r["name"]] = float(r["value"])
    status = {(r["corner"], r["deck"]): r for r in runs}
    for (c, d), f in allfigs.items():
        f["_rscale"] = all_corners[c]["params"]["rscale"]
        f["_corner"] = c
    lines = ["| block | figure | " + " | ".join(order) + " | budget |",
             "|---|---|" + "---|" * len(order) + "---|"]
    for block, deck, label, get, lo, hi, words in ROWS:
        cells_ = []
        for c in order:
            st = status.get((c, deck))
            if st is None:
                cells_.append("not run")
                continue
            v = get(allfigs.get((c, deck), {}), allfigs)
            text = fmt(v)
            if v is not None and ((lo is not None and v < lo) or (hi is not None and v > hi)):
                text = f"**{text} miss**"
            if st["status"] != "ok":
                text += " (deck fails)" if v is not None else "deck fails"
            elif v is None:
                text = "no figure"
            cells_.append(text)
        lines.append(f"| {block} | {label} (tb_{deck}) | " + " | ".join(cells_) + f" | {words} |")
    lines += ["", "| corner | process | temp (C) | VDD (V) | rscale | cscale | wscale | why |",
              "|---|---|---|---|---|---|---|---|"]
    for c in order:
        k = all_corners[c]
        lines.append(f"| {c} | {k['process']} | {k['temp']} | {k['vdd']} | {k['params']['rscale']} | "
                     f"{k['params']['cscale']} | {k['params']['wscale']} | {k['why']} |")
    lines += ["", "| corner | decks run | failing | wall (s) | CPU (s) |", "|---|---|---|---|---|"]
    total = 0.0
    for c in order:
        rs = [r for r in runs if r["corner"] == c]
        cpu = sum(float(r["cpu_s"]) for r in rs)
        total += cpu
        bad = ", ".join(f"tb_{r['deck']} ({r['error'][:90]})" for r in rs if r["status"] != "ok") or "none"
        lines.append(f"| {c} | {len(rs)} | {bad} | {sum(float(r['wall_s']) for r in rs):.0f} | {cpu:.0f} |")
    lines.append(f"| all | | | | {total:.0f} ({total / 60:.1f} min) |")
    return "\n".join(lines) + "\n"


def main(argv):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corners", nargs="+", default=[c["name"] for c in CROSSINGS],
                   help="default: the crossings; the neighbours " + ", ".join(NEIGHBOURS) + " on request")
    p.add_argument("--decks", nargs="+", default=None, help="default: each corner's list")
    p.add_argument("--table-only", action="store_true")
    a = p.parse_args(argv)
    known = corners()
    for c in a.corners:
        if c not in known:
            p.error(f"unknown corner {c}; known: {', '.join(known)}")
    for d in a.decks or []:
        if d in NOT_RUN:
            p.error(f"tb_{d}.sp is not run here: {NOT_RUN[d]}")
        if not (ROOT / "bench" / f"tb_{d}.sp").is_file():
            p.error(f"no deck bench/tb_{d}.sp")
    if a.table_only:
        figures, runs = read_csv(OUT / "figures.csv"), read_csv(OUT / "runs.csv")
    else:
        figures, runs = run(a.corners, a.decks)
    (OUT / "table.md").write_text(table_md(figures, runs))
    print(f"wrote {OUT / 'table.md'}")
    failing = [r for r in runs if r["status"] != "ok"]
    for r in failing:
        print(f"FAILS: {r['corner']} tb_{r['deck']}: {r['error']}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
