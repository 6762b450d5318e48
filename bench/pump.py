#!/usr/bin/env python3
"""Bench `pump`: sscp as the loop sees it. Every current is the charge into VCTRL over one
4 ns reference cycle with PEN one 0.25 ns pulse a cycle (from kit inverters), divided by 4 ns:
the average current. The matched pump's gain per code, full scale, linearity, compliance,
offset-null step and calibration input; then mc_samples fixed seeds of threshold mismatch on
sscp and bias: the gain's spread and the input-referred offset before and after the null
(each seed at the ONULL code nearest zero)."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import BenchError, deck, figure, main, mismatch_copies, with_lines  # noqa: E402
from tools import crossings  # noqa: E402

T_CYC = 4e-9           # reference cycle; PEN rises about 2 ns into each cycle
T_EDGE = 20e-12        # edges of the schedule's steps, at each cycle's start
MC_SEED0 = 1000        # seed k draws from numpy's default_rng(MC_SEED0 + k): fixed, the same at every corner
KIT_USED = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
LIN_RANGE_V = 0.25     # half-width of the range pump_linearity judges: the offset row's unit
DV_GM = 0.05           # gm from +-50 mV (the pump is linear to 0.3 %)
T_MAX = 10e-12         # largest time step: at 20 ps and above ngspice stopped at PEN's edges (tt)
GROUP = 8              # pumps a seeds' deck: first transient 133 CPU-s in one deck, 104 in four (tt)
PAR_DECKS = 2          # seeds' decks run side by side


# The decks' solver: noopiter, as the first Newton from zero never converged here; Sparse,
# not KLU (about 1.2x the CPU), as KLU's start failed on the sscp_rg_short copy (singular
# at tt, "timestep too small" at ff_cold)
SOLVE = "noopiter"

# ---------------------------------------------------------------- kit cells and schedules

def pwl(values, name_if_empty="source"):
    """PWL text holding values[k] over cycle k, stepping at each cycle's start."""
    if not len(values):
        raise BenchError(f"{name_if_empty}: an empty schedule")
    pts = [f"0 {values[0]:.6g}"]
    for k in range(1, len(values)):
        t = k * T_CYC
        pts.append(f"{t:.6e} {values[k - 1]:.6g} {t + T_EDGE:.6e} {values[k]:.6g}")
    return "PWL(" + " ".join(pts) + ")"


def bits(code, n):
    if not 0 <= code < 2 ** n:
        raise BenchError(f"code {code} is not {n} bits")
    return [(code >> b) & 1 for b in range(n)]


def window_averages(t, i, cycles):
    """Average current over each whole cycle k (charge over [k T, (k+1) T] / T), from a
    waveform sampled at t; the cycles must lie inside t."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("window_averages: time must increase, one current a time")
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    out = []
    for k in cycles:
        a, b = k * T_CYC, (k + 1) * T_CYC
        if a < t[0] or b > t[-1] * (1 + 1e-9):
            raise measure.MeasureError(f"cycle {k} ({a:.3e}-{b:.3e} s) is outside the run")
        out.append((np.interp(b, t, q) - np.interp(a, t, q)) / T_CYC)
    return np.array(out)


def zero_crossing(v1, i1, v2, i2):
    """Input where the current through (v1, i1), (v2, i2) is zero (linear)."""
    if i1 == i2:
        raise measure.MeasureError(f"no slope between {v1} V and {v2} V ({i1} A both)")
    return v1 - i1 * (v2 - v1) / (i2 - i1)


def nearest_zero(codes, currents):
    """Of the measured (code, current) pairs, the one whose current is nearest zero, and
    whether zero lies between two measured neighbouring codes (bracketed)."""
    pairs = sorted(zip(codes, currents))
    if len(pairs) < 2 or len({c for c, _ in pairs}) != len(pairs):
        raise measure.MeasureError(f"nearest_zero: need distinct codes, got {codes}")
    best = min(pairs, key=lambda p: abs(p[1]))
    bracketed = any(a[1] * b[1] <= 0 and b[0] - a[0] == 1 for a, b in zip(pairs, pairs[1:]))
    return best, bracketed


def read_sweep(path):
    """A DC sweep written by wrdata (wr_singlescale, wr_vecnames): (input, current) arrays.
    Raises on a missing or empty file, a ragged or non-numeric row, or an input that does
    not increase."""
    p = Path(path)
    if not p.is_file():
        raise measure.MeasureError(f"{p}: no such file")
    rows = [ln.split() for ln in p.read_text(errors="replace").splitlines() if ln.strip()]
    if len(rows) < 3 or any(len(r) != 2 for r in rows):
        raise measure.MeasureError(f"{p}: not a header and two or more rows of two columns")
    try:
        v, i = np.array([[float(x) for x in r] for r in rows[1:]]).T
    except ValueError:
        raise measure.MeasureError(f"{p}: a non-numeric row") from None
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i)) and np.all(np.diff(v) > 0)):
        raise measure.MeasureError(f"{p}: the input does not increase, or a value is not finite")
    return v, i


def sweep_zero(v, i):
    """Input of the sweep's one zero current (linear between samples), or None where the
    current keeps its sign; raises where it changes sign more than once."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 2:
        raise measure.MeasureError("sweep_zero: one current an input, two or more")
    on = [k for k in range(len(i)) if i[k] == 0]
    flips = [k for k in range(len(i) - 1) if i[k] * i[k + 1] < 0]
    if len(on) + len(flips) > 1:
        raise measure.MeasureError(f"sweep_zero: the current is zero or changes sign {len(on) + len(flips)} times")
    if on:
        return float(v[on[0]])
    if not flips:
        return None
    k = flips[0]
    return float(zero_crossing(v[k], i[k], v[k + 1], i[k + 1]))


def unmeasured(missing, names, reason):
    """Prints each figure of `names` as unmeasured, with the reason, and notes it: the bench
    goes on with what it can measure and fails at its end."""
    for n in names:
        print(f"# {n} unmeasured: {reason}")
    missing.append(f"{', '.join(names)} ({reason})")


# ---------------------------------------------------------------- decks

def sched_sources(text, sched, vdd):
    """tb_sscp.sp with its shared inputs stepped per cycle: Vd, the code, PCAL, PSGN and
    (where the schedule has it) ONULL."""
    def put(name, values):
        nonlocal text
        text, n = re.subn(rf"(?im)^({name}\s+\S+\s+0)\s+.*$", rf"\g<1> {pwl(values, name)}", text, count=1)
        if n != 1:
            raise BenchError(f"tb_sscp.sp: no source line {name} to step")
    put("Vd", [c["vd"] for c in sched])
    for b in range(5):
        put(f"Vb{b}", [bits(c["code"], 5)[b] * vdd for c in sched])
    if all("onull" in c for c in sched):
        for b in range(8):
            put(f"Vn{b}", [bits(c["onull"], 8)[b] * vdd for c in sched])
    return text


def tran_text(run, sched, extra, meters, name, matched=True):
    """tb_sscp.sp pulsed over len(sched) cycles with the lines `extra`, writing the meters'
    currents to NAME.txt; without the matched pump (its Xp line) where matched is False."""
    text = deck("tb_sscp", pulsed=1)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc[ \t]*\n", "", text, count=1)
    text = sched_sources(text, sched, run.vdd)
    if not matched:
        text, n = re.subn(r"(?im)^Xp\s.*\n", "", text, count=1)
        if n != 1:
            raise BenchError("tb_sscp.sp: no matched pump Xp to leave out")
    if "INVx1_ASAP7_75t_R" not in run.netlist.read_text():
        text = text.replace(".include cells.spice\n", ".include cells.spice\n.include kitcells.spice\n", 1)
    stop = len(sched) * T_CYC
    lines = extra + [f".options method=trap {SOLVE}", ".control", "set wr_singlescale", "set wr_vecnames",
                     f"tran 1p {stop:.4e} 0 {T_MAX:.0e}",
                     f"wrdata {name}.txt " + " ".join(f"i({m})" for m in meters),
                     "echo RINGCLOCK DONE", ".endc"]
    return with_lines(text, "\n".join(lines))


def read_averages(run, name, meters, cycles):
    w = measure.read_wrdata(run.dir / f"{name}.txt", [f"i({m})" for m in meters])
    return {m: window_averages(w["time"], w[f"i({m})"], range(cycles)) for m in meters}


def tran_deck(run, sched, extra, meters, name):
    """tran_text's deck run; returns {meter: average current a cycle (A)}."""
    run.ngspice(name, tran_text(run, sched, extra, meters, name), minutes=10)
    return read_averages(run, name, meters, len(sched))


def groups(tags):
    """The pumps in decks of GROUP, the matched one ("nom") in the first."""
    return [tags[k:k + GROUP] for k in range(0, len(tags), GROUP)]


def run_groups(run, decks, transient):
    """Runs {name: text} PAR_DECKS at a time; returns {name: log}."""
    names, logs = list(decks), {}
    for k in range(0, len(names), PAR_DECKS):
        logs.update(run.ngspice_many({n: decks[n] for n in names[k:k + PAR_DECKS]}, 10, transient))
    return logs


# the matched pump's schedule: (cycle tag, settings); cycle 0 settles from the operating point
def nominal_schedule():
    s = [("warm", dict(vd=0.0, code=16, onull=128))]
    s += [(f"c16_{v:+.2f}", dict(vd=v, code=16, onull=128)) for v in (0.0, DV_GM, -DV_GM, 0.25, -0.25, 0.3, -0.3)]
    for code in (1, 2, 4, 8, 31):
        s += [(f"c{code}_{v:+.2f}", dict(vd=v, code=code, onull=128)) for v in (DV_GM, -DV_GM)]
    s += [("c31_+0.30", dict(vd=0.3, code=31, onull=128)), ("c31_-0.30", dict(vd=-0.3, code=31, onull=128))]
    s += [("n127", dict(vd=0.0, code=16, onull=127)), ("n129", dict(vd=0.0, code=16, onull=129))]
    return s


def compliance_schedule():
    return [("warm", dict(vd=0.0, code=16, onull=128))] + [
        (f"c16_{v:+.2f}", dict(vd=v, code=16, onull=128)) for v in (0.0, DV_GM, -DV_GM, 0.25, -0.25)]


def pump_nominal(run, missing):
    """The matched pump at VCTRL 0.35 V through nominal_schedule(), then copies held at 0.15
    and 0.55 V (compliance) through a short schedule; prints the figures, returns the
    null's step (V), or None where it is not positive (noted in missing)."""
    ua = 1e6
    sched = nominal_schedule()
    avg = tran_deck(run, [c for _, c in sched], [], ["Vout"], "pump_nom")
    a = dict(zip([t for t, _ in sched], avg["Vout"]))

    def gm(at, code):
        return (at[f"c{code}_{DV_GM:+.2f}"] - at[f"c{code}_{-DV_GM:+.2f}"]) / (2 * DV_GM)

    g16 = gm(a, 16)
    if not g16 > 0:
        raise BenchError(f"pump: gm at code 16 is {g16} A/V, not positive")
    i0 = a["c16_+0.00"]
    for code in (1, 2, 4, 8, 16, 31):
        print(f"gm_code{code}_ua_per_v = {gm(a, code) * ua:.4f}")
    print(f"gm16_ua_per_v = {g16 * ua:.4f}")
    print(f"gm_per_code_ua_per_v = {gm(a, 31) * ua / 31:.4f}")
    ifp, ifm = a["c16_+0.30"], a["c16_-0.30"]
    print(f"ifs_code16_p300mV_ua = {ifp * ua:.4f}")
    print(f"ifs_code16_m300mV_ua = {ifm * ua:.4f}")
    if ifp <= 0 or ifm >= 0:
        unmeasured(missing, ["fs_min_ua"], f"the current has the wrong sign: {ifp} A at +0.3 V, {ifm} A at -0.3 V")
    else:
        print(f"fs_min_ua = {min(ifp, -ifm) * ua:.4f}")
    print(f"ifs_code31_p300mV_ua = {a['c31_+0.30'] * ua:.4f}")
    print(f"ifs_code31_m300mV_ua = {a['c31_-0.30'] * ua:.4f}")

    def lin(at, g):
        z = at["c16_+0.00"]
        return (at["c16_+0.25"] - z) / (g * 0.25), (at["c16_-0.25"] - z) / (g * -0.25)

    lp, lm = lin(a, g16)
    print(f"lin_p250mV = {lp:.4f}")
    print(f"lin_m250mV = {lm:.4f}")
    print(f"lin_min = {min(lp, lm):.4f}")
    print(f"ioffset_code16_ua = {i0 * ua:.5f}")
    print(f"voffset_code16_mv = {-i0 / g16 * 1e3:.3f}")
    # the null's step: ONULL up moves the pump's zero to a lower input
    lsb = (a["n129"] - a["n127"]) / 2 / g16
    print(f"onull_lsb_mv = {lsb * 1e3:.4f}")
    if not lsb > 0:
        unmeasured(missing, ["the seeds' null"], f"the matched pump's null step is {lsb} V, not positive")
        lsb = None

    # compliance: the same pump held at 0.15 and 0.55 V
    sched = compliance_schedule()
    extra = ["* compliance copies, VCTRL held at 0.15 and 0.55 V"]
    for tag, vc in (("L", 0.15), ("H", 0.55)):
        extra += [f"Xc{tag} VSP VSN PEN SSEN PCAL PSGN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 ONULL7 ONULL6 "
                  f"ONULL5 ONULL4 ONULL3 ONULL2 ONULL1 ONULL0 VC{tag} VBN VDD 0 sscp", f"Vout{tag} VC{tag} 0 {vc}"]
    avg = tran_deck(run, [c for _, c in sched], extra, ["VoutL", "VoutH"], "pump_vc")
    for m, vc in (("VoutL", "0.15"), ("VoutH", "0.55")):
        at = dict(zip([t for t, _ in sched], avg[m]))
        g = gm(at, 16)
        lp, lm = lin(at, g)
        print(f"gm16_ua_per_v_vctrl_{vc} = {g * ua:.4f}")
        print(f"gm16_vctrl_{vc}_rel = {g / g16:.4f}")
        print(f"lin_p250mV_vctrl_{vc} = {lp:.4f}")
        print(f"lin_m250mV_vctrl_{vc} = {lm:.4f}")
    return lsb


# ---------------------------------------------------------------- the seeds

def seed_lines(k, codes, vdd):
    """Seed k's bias and sscp copies on the shared inputs, with its own VCTRL source (Vom{k})
    and ONULL sources (Vnm{k}_{b}), PWL over `codes` (one a cycle) or DC at codes[0]."""
    # each pump its own PEN driver and input resistors, loaded as the matched pump's are
    lines = [f"Xbm{k} VLOm{k} VMIDm{k} VHIm{k} VSWm{k} VBNm{k} VDD 0 bias_m{k}",
             f"Xpm{k} VSPm{k} VSNm{k} PENm{k} SSEN PCAL PSGN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 "
             + " ".join(f"ONm{k}_{b}" for b in range(7, -1, -1)) + f" VCm{k} VBNm{k} VDD 0 sscp_m{k}",
             f"Vom{k} VCm{k} 0 {{vc}}",
             f"Rspm{k} spx VSPm{k} 5k", f"Rsnm{k} snx VSNm{k} 5k",
             f"Xpam{k} 0 VDD pens penbm{k} INVx1_ASAP7_75t_R", f"Xpbm{k} 0 VDD penbm{k} PENm{k} INVx2_ASAP7_75t_R",
             f"Cplm{k} PENm{k} 0 1f", f"C_w_penbm{k} penbm{k} 0 0.3f", f"C_w_penm{k} PENm{k} 0 1.6f"]
    for b in range(8):
        level = [bits(c, 8)[b] * vdd for c in codes]
        lines.append(f"Vnm{k}_{b} ONm{k}_{b} 0 " + (pwl(level) if len(codes) > 1 else f"{level[0]:.6g}"))
    return lines


def null_sources(tag):
    return [f"Vn{b}" if tag == "nom" else f"Vnm{tag[1:]}_{b}" for b in range(8)]


def meter(tag):
    return "Vout" if tag == "nom" else f"Vom{tag[1:]}"


def mc_tran(run, tags, sched, onull, name):
    """Transient of the matched pump and the seeds, cycle k with the shared inputs of sched[k]
    and each pump's ONULL code onull[tag][k]; the pumps in groups(tags), one deck a group;
    returns {tag: average current a cycle}."""
    decks, meters = {}, {}
    nom = [dict(c, onull=o) for c, o in zip(sched, onull["nom"])]
    for g, part in enumerate(groups(tags)):
        extra = [".include pump_mc_cells.spice"]
        for t in part:
            if t != "nom":
                extra += seed_lines(int(t[1:]), onull[t], run.vdd)
        gname = f"{name}_g{g}"
        meters[gname] = [meter(t) for t in part]
        decks[gname] = tran_text(run, nom, extra, meters[gname], gname, matched="nom" in part)
    run_groups(run, decks, True)
    out = {}
    for gname, ms in meters.items():
        avg = read_averages(run, gname, ms, len(sched))
        out.update({t: avg[meter(t)] for t in tags if meter(t) in ms})
    return out


def mc_dc(run, tags, points, name):
    """Operating points of the matched pump and the seeds (PEN held high), point j at input
    points[j][0] with each pump's ONULL code points[j][1][tag]; the pumps in groups(tags),
    one deck a group; returns {tag: [current]}."""
    base = re.sub(r"(?ims)^\.control\b.*?^\.endc[ \t]*\n", "", deck("tb_sscp"), count=1)
    if "INVx1_ASAP7_75t_R" not in run.netlist.read_text():
        base = base.replace(".include cells.spice\n", ".include cells.spice\n.include kitcells.spice\n", 1)
    decks = {}
    for g, part in enumerate(groups(tags)):
        text = base
        if "nom" not in part:
            text, n = re.subn(r"(?im)^Xp\s.*\n", "", text, count=1)
            if n != 1:
                raise BenchError("tb_sscp.sp: no matched pump Xp to leave out")
        extra = [".include pump_mc_cells.spice"]
        for t in part:
            if t != "nom":
                extra += seed_lines(int(t[1:]), [128], run.vdd)
        extra += [f".options {SOLVE}", ".control"]
        for j, (vd, codes) in enumerate(points):
            extra.append(f"alter Vd dc = {vd:.6g}")
            for t in part:
                extra += [f"alter {src} dc = {bit * run.vdd:.6g}" for src, bit in zip(null_sources(t), bits(codes[t], 8))]
            extra.append("op")
            extra += [f"echo mcdc_{j}_{t} = $&i({meter(t)})" for t in part]
            extra.append("destroy all")
        extra += ["echo RINGCLOCK DONE", ".endc"]
        decks[f"{name}_g{g}"] = with_lines(text, "\n".join(extra))
    logs = run_groups(run, decks, False)
    out = {}
    for g, part in enumerate(groups(tags)):
        log = logs[f"{name}_g{g}"]
        out.update({t: [figure(log, f"mcdc_{j}_{t}") for j in range(len(points))] for t in part})
    return out


def pump_mismatch(run, lsb_nom):
    """mc_samples seeds of sigma_vt on every FinFET line of sscp and bias, beside the matched
    pump. Transient at ONULL 128 (one cycle each at +-50 mV): each pump's average gm
    (pump_gain_mismatch) and its offset before the null, -I(0)/gm. The null is searched on
    operating points (PEN held high), each pump's average current taken as d I_dc + q, with
    its duty d and switching charge q from the transient: first code from the offset and the
    matched pump's step, then the code from the local step, then that code and its two
    neighbours; the one nearest zero is the pump's null, as a trim would set it. A last
    transient cycle at that code gives the offset after the null, -I/gm, as the loop sees it."""
    samples = int(os.environ.get("SIGNOFF_MC_SAMPLES", "0"))
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT", "nan"))
    if samples < 2 or not sigma > 0:
        raise BenchError(f"pump mismatch: SIGNOFF_MC_SAMPLES {samples} and SIGNOFF_SIGMA_VT {sigma} "
                         "do not make a mismatch run")
    netlist = run.netlist.read_text()
    copies = [mismatch_copies(netlist, ["sscp", "bias"], sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}")
              for k in range(samples)]
    (run.dir / "pump_mc_cells.spice").write_text(
        "* sscp and bias with one threshold draw a FinFET line (written by bench/pump.py)\n" + "".join(copies))
    tags = ["nom"] + [f"m{k}" for k in range(samples)]

    # transient at ONULL 128: average gm and the offset before the null
    a1 = mc_tran(run, tags, [dict(vd=DV_GM, code=16), dict(vd=-DV_GM, code=16)],
                 {t: [128, 128] for t in tags}, "pump_mc1")
    gm = {t: (a1[t][0] - a1[t][1]) / (2 * DV_GM) for t in tags}
    for t in tags:
        if not gm[t] > 0:
            raise BenchError(f"pump mismatch: {t}'s average gm at code 16 is {gm[t]} A/V")
    iavg0 = {t: (a1[t][0] + a1[t][1]) / 2 for t in tags}
    pre = {t: -iavg0[t] / gm[t] for t in tags}

    # the same at DC: duty d = average gm / DC gm, switching charge q = average - d x DC
    dc = mc_dc(run, tags, [(DV_GM, {t: 128 for t in tags}), (-DV_GM, {t: 128 for t in tags})], "pump_mcdc1")
    duty = {t: gm[t] / ((dc[t][0] - dc[t][1]) / (2 * DV_GM)) for t in tags}
    qavg = {t: iavg0[t] - duty[t] * (dc[t][0] + dc[t][1]) / 2 for t in tags}

    def model(t, i_dc):
        return duty[t] * i_dc + qavg[t]

    c1 = {t: int(np.clip(128 - round(-pre[t] / lsb_nom), 0, 247)) for t in tags}
    dc2 = mc_dc(run, tags, [(0.0, c1), (0.0, {t: c1[t] + 8 for t in tags})], "pump_mcdc2")
    c2 = {}
    for t in tags:
        step = (dc2[t][1] - dc2[t][0]) / 8
        if not step > 0:
            raise BenchError(f"pump mismatch: {t}'s null step at code {c1[t]} is {step} A (DC)")
        c2[t] = int(np.clip(round(c1[t] - model(t, dc2[t][0]) / (duty[t] * step)), 1, 254))
    dc3 = mc_dc(run, tags, [(0.0, {t: c2[t] + d for t in tags}) for d in (-1, 0, 1)], "pump_mcdc3")
    codes, unbracketed = {}, []
    for t in tags:
        (codes[t], _), ok = nearest_zero([c2[t] - 1, c2[t], c2[t] + 1], [model(t, i) for i in dc3[t]])
        if not ok:
            unbracketed.append(f"{t} (code {codes[t]})")

    # the loop's view at the null: one transient cycle at zero input
    a3 = mc_tran(run, tags, [dict(vd=0.0, code=16)], {t: [codes[t]] for t in tags}, "pump_mc2")
    post = {t: -a3[t][0] / gm[t] for t in tags}

    nominal = gm.pop("nom")
    rel = np.array([gm[t] / nominal - 1 for t in tags[1:]])
    print(f"gm16_mc_nominal_ua_per_v = {nominal * 1e6:.4f}")
    print(f"gm16_mc_samples = {samples}")
    print(f"gm16_mc_sigma_pct = {100 * np.std(rel, ddof=1):.3f}")
    print(f"gm16_mc_3sigma_pct = {300 * np.std(rel, ddof=1):.3f}")
    print(f"gm16_mc_min_pct = {100 * rel.min():.3f}")
    print(f"gm16_mc_max_pct = {100 * rel.max():.3f}")
    print(f"duty_nominal = {duty['nom']:.5f}")
    print(f"duty_mc_spread_pct = {100 * np.std([duty[t] / duty['nom'] for t in tags[1:]], ddof=1):.3f}")
    print(f"qsw_nominal_fc = {qavg['nom'] * T_CYC * 1e15:.4f}")
    v_pre = np.array([pre[t] for t in tags[1:]])
    v_post = np.array([post[t] for t in tags[1:]])
    print(f"offset_nominal_pre_null_mv = {pre['nom'] * 1e3:.3f}")
    print(f"offset_nominal_post_null_mv = {post['nom'] * 1e3:.3f}")
    print(f"onull_nominal_code = {codes['nom']}")
    print(f"offset_pre_null_sigma_mv = {1e3 * np.std(v_pre, ddof=1):.2f}")
    print(f"offset_pre_null_3sigma_mv = {3e3 * np.std(v_pre, ddof=1):.2f}")
    print(f"offset_pre_null_maxabs_mv = {1e3 * np.abs(v_pre).max():.2f}")
    rms = np.sqrt(np.mean(v_post ** 2))
    print(f"offset_post_null_rms_mv = {1e3 * rms:.3f}")
    print(f"offset_post_null_3sigma_mv = {3e3 * rms:.3f}")
    print(f"offset_post_null_maxabs_mv = {1e3 * np.abs(v_post).max():.3f}")
    print(f"offset_post_null_3sigma_pct = {300 * rms / LIN_RANGE_V:.3f}")
    print(f"onull_codes_min = {min(codes[t] for t in tags[1:])}")
    print(f"onull_codes_max = {max(codes[t] for t in tags[1:])}")
    print(f"onull_unbracketed = {len(unbracketed)}")
    for t in unbracketed:
        print(f"# seed {t}: zero not between two neighbouring codes (outside the null's range?)")


def bench_pump(run):
    missing = []
    if "INVx1_ASAP7_75t_R" not in run.netlist.read_text():
        try:
            cells = crossings.kit_cells(KIT_USED)
        except (OSError, SystemExit) as error:
            raise BenchError(f"the kit's cells {KIT_USED}: {error}") from None
        (run.dir / "kitcells.spice").write_text("\n".join(cells) + "\n")
    # DC checks (leakage, supply) in the deck's own control block
    # without the deck's rshunt: its 10 G a node read as 1.1 nS on VCTRL (0.63 nA at 0.55 V, tt);
    # the transients keep it (their operating points with kit cells need it, known-traps)
    text = re.sub(r"(?im)^\.options\s+rshunt=\S+\s*$", ".options noopiter", deck("tb_sscp"), count=1)
    if "INVx1_ASAP7_75t_R" not in run.netlist.read_text():
        text = text.replace(".include cells.spice\n", ".include cells.spice\n.include kitcells.spice\n", 1)
    log = run.ngspice("pump_dc", text, minutes=5, transient=False)
    leaks = [abs(figure(log, f"ileak_{w}_{s}300mV_nA_vctrl_{v}"))
             for w in ("pen_low", "ssen_low") for s in "pm" for v in ("0.15", "0.55")]
    print(f"ileak_max_na = {max(leaks):.4f}")
    print(f"idd_sscp_ua = {figure(log, 'idd_sscp_ua'):.3f}")
    print(f"gm16_dc_ua_per_v = {figure(log, 'gm16_dc_ua_per_v') * 1e6:.4f}")
    for sign in "pm":
        print(f"pcal_{sign}_input_v = {figure(log, f'pcal_{sign}_input_v'):.4f}")
    print(f"pcal_vdd7_v = {run.vdd / 7:.4f}")
    # the null's range: where the current is zero at ONULL 0 and 255
    zero = {}
    for code in (0, 255):
        zero[code] = sweep_zero(*read_sweep(run.dir / f"onull_code{code}.txt"))
        if zero[code] is None:
            unmeasured(missing, [f"onull_range_code{code}_mv"], f"no zero current at ONULL {code} over -0.4..0.4 V")
        else:
            print(f"onull_range_code{code}_mv = {zero[code] * 1e3:.2f}")
    if None in zero.values():
        unmeasured(missing, ["onull_range_min_mv", "onull_lsb_dc_avg_mv"], "a code's zero is unmeasured")
    else:
        print(f"onull_range_min_mv = {min(zero[0], -zero[255]) * 1e3:.2f}")
        print(f"onull_lsb_dc_avg_mv = {(zero[0] - zero[255]) / 255 * 1e3:.4f}")
    lsb = pump_nominal(run, missing)
    if lsb is None:
        unmeasured(missing, ["gm16_mc_3sigma_pct", "offset_post_null_3sigma_pct"], "no null step from the matched pump")
    else:
        pump_mismatch(run, lsb)
    if missing:
        raise BenchError("unmeasured: " + "; ".join(missing))


if __name__ == "__main__":
    main(bench_pump, sys.argv)
