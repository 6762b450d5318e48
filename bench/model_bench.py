#!/usr/bin/env python3
"""Bench `model`: the blocks that set the loop, measured at this corner, then the
bandwidth trim as the logic runs it and the sampled loop model for N = 12 to 16, matched
and over mc_samples fixed seeds of threshold mismatch.

Measured here (schematic, this corner's header and netlist):
  ring      f(BAND, VCTRL) at VMID for the band search and at VLO and VHI in each band
            it picks (N = 12..16): a parabola gives the lock point, the local Kvco and
            the trim's counts
  A_d       the slope of VSP - VSN, the sampler tracking the real ring tap through
            isobuf (bench/tb_model_ring.sp), times T / 2 pi, at the same points
  pump      sscp's current against VSP - VSN for each of its five slices (codes 1, 2, 4,
            8, 16), at the held common mode measured above and VCTRL = VMID
  filter    R, C1, C2 of ip/lpf.sp as the netlist states them, times rscale and cscale
  delays    PEN's start after SMP's fall and its duty (bench/tb_refbuf.sp, shortened)
  helper    fllcp's up and down currents at VMID (bench/tb_model_fllcp.sp)
The trim (rtl/bw_trim.sv): at PCODE 16 the pump's input steps to +-0.1 V and its output
drives a calibration resistor to VMID; CNTCK = f/8 is counted over 128 REFCK cycles each
way; D = Cp - Cm; PCODE = round(16 D_NOM / D), clipped to 4..31, cal_fail outside or at
D <= 0. The calibration resistor is not in ip/ yet: R_CAL below is the plan's (R4-1,
"about 60 R", of the filter's kind, so it carries rscale).
The cold start (rows cold_start and cold_start_mismatch): bench/logic.py's cold_starts,
the RTL in Icarus around the plant, at N = 12 and 16 with the matched die's parameters
and with each seed's that trims (on the matched die's measured ring); a die that never
locks prints inf (no value, a failed row). The logic's offset null (ONULL, R4-4) acts
in the plant only: sscp has no null input yet, and the bench's own trim applies none. Each die's pump, helper and each ring point run as decks of their own, two at a
time: a deck that finds no solution is that seed's miss and never stops the others.
"""
import json
import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import (F_REF, BenchError, band_bits, deck, figure, main,  # noqa: E402
                       mismatch_copies, window)
from bench.logic_tb import plant  # noqa: E402
from model import loop  # noqa: E402

N_RANGE = range(12, 17)        # N = 12 + NSEL


D_NOM = plant.D_NOM             # rtl/bw_trim.sv's parameter (the logic bench's plant reads it from the RTL)
CODE_TRIM = 16                 # the code the trim measures at
TRIM_VIN = 0.1                 # the pump's input during the trim, V (each sign)
R_CAL = 600e3                  # calibration resistor, ohm: "about 60 R" of the plan's 10 k (R4-1); a
                               # resistor of the filter's kind, so it carries rscale, but its own part
COUNT_CYCLES = 128             # REFCK cycles a trim count (rtl/bw_trim.sv)
CNT_DIV = 8                    # CNTCK = f / 8
SEARCH_CYCLES = 32             # REFCK cycles a band-search count (rtl/README.md)
CODE_MIN, CODE_MAX = 4, 31
BITS = (1, 2, 4, 8, 16)
PUMP_SWEEP, PUMP_STEP = 0.2, 0.04  # the pump's input sweep, V: the trim's +-0.1 V and the held swing
PHASES = (0.0, 0.5, 0.999)     # counter phases: where the first CNTCK edge falls in a count
RING_STOP = 2e-9               # ring point: start-up by 0.5 ns (settled to 0.01 ps a period)
RING_FROM = 0.6e-9
RING_STEP = "4p"               # 60 steps a cycle at 4 GHz (frequency 0.1 % of the 1 ps run)
VC_COMPLIANCE = (0.15, 0.55)   # sscp's output compliance (ip/sscp.sp): the trim's VCTRL stops there
DV_LOCAL = 0.02                # the ring at each lock point -+ DV_LOCAL: local Kvco and A_d (the
                               # band's parabola through VLO, VMID, VHI misread the local slope by 11 % at tt)
PEAK_UNSTABLE_DB = 1000.0     # an unstable loop's row: bandwidth 0 MHz, peaking 1000 dB (both fail)
MC_SEED0 = 2000                # seed k draws from numpy's default_rng(MC_SEED0 + k)
# Every block that sets the loop's gain, offset or thresholds: one draw a FinFET line, each
# seed's copies written once and included by every mismatch deck, so that a seed's bias is
# the same die in the ring's, the pump's and the helper's decks.
MC_CELLS = ["ring", "ring_cell", "ring_bias", "isobuf", "sspd", "bias", "sscp", "fllcp", "sscmp"]


# ================================================================ measurement functions
# (pure: tests/test_model_bench.py holds each to known answers)

LEVELS = np.round(np.arange(-0.25, 0.2501, 0.005), 4)   # held levels where A_d is read, V


def tap_figures(t, tap, held, t_from, levels=LEVELS):
    """Frequency (Hz) of the tap's differential wave, and the sampler's gain at each held
    level: A(level) = the held difference's slope where it crosses `level` (rising and
    falling crossings, magnitudes averaged) times T / 2 pi, in V/rad; NaN where the held
    wave does not cross the level twice each way. The loop settles where the held voltage
    equals the pump's input offset, so its A_d is A at that level (A(0) for a matched die)."""
    t, tap, held = (np.asarray(x, dtype=float) for x in (t, tap, held))
    late = t >= t_from
    edges = measure.crossings(t[late], tap[late], 0.0, "rise")
    if len(edges) < 3:
        raise measure.MeasureError(f"tap: {len(edges)} rising crossings after {t_from:.3g} s, need 3")
    f = measure.frequency(edges)
    h = 0.005 / f                  # secant across the crossing: +-0.5 % of a period (-0.016 %)
    tl, hl = t[late], held[late]
    curve = np.full(len(levels), np.nan)
    for j, level in enumerate(levels):
        slopes = []
        for direction in ("rise", "fall"):
            zs = [tz for tz in measure.crossings(tl, hl, level, direction) if tl[0] <= tz - h and tz + h <= t[-1]]
            if len(zs) < 2:
                slopes = []
                break
            slopes += [abs(np.interp(tz + h, t, held) - np.interp(tz - h, t, held)) / (2 * h) for tz in zs]
        if slopes:
            curve[j] = np.mean(slopes) / (2 * math.pi * f)
    if not np.isfinite(curve).any():
        raise measure.MeasureError("held difference: no level crossed twice each way")
    return f, curve


def count(f_hz, phase, cycles=COUNT_CYCLES, f_ref=F_REF, div=CNT_DIV):
    """CNTCK edges in `cycles` reference cycles, the first edge `phase` of a CNTCK period
    into the window (0 <= phase < 1)."""
    if not 0 <= phase < 1:
        raise ValueError(f"counter phase {phase} outside [0, 1)")
    return math.floor(f_hz * cycles / (div * f_ref) + phase)


def band_search(f_vmid, n, phase=0.5):
    """rtl/band_search.sv: five trials MSB first at VMID, a bit kept when the count over
    32 cycles is <= 4N. f_vmid: {band: Hz} (only the bands visited are read). Returns
    (band, list of the bands tried)."""
    band, tried = 0, []
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        tried.append(trial)
        if trial not in f_vmid:
            raise KeyError(trial)
        if count(f_vmid[trial], phase, SEARCH_CYCLES) <= 4 * n:
            band = trial
    return band, tried


def trim_code(d, d_nom=D_NOM):
    """rtl/bw_trim.sv: PCODE = floor((32 D_NOM + D) / 2D), clipped to 4..31; returns
    (code, fail). D <= 0 fails at the old code (16)."""
    if d <= 0:
        return CODE_TRIM, True
    q = min((32 * d_nom + d) // (2 * d), 32)     # the RTL's divider stops at 32
    if q > CODE_MAX:
        return CODE_MAX, True
    if q < CODE_MIN:
        return CODE_MIN, True
    return int(q), False


def pump_current(bits_a, code, v):
    """The pump's current at `code` and input v: the sum of its slices' currents
    (each slice is a separate pair of mirror outputs; the sum was checked at tt
    against code 31). bits_a: {1: (volts, amps), 2: ..., 16: ...}."""
    total = 0.0
    for bit in BITS:
        if code & bit:
            vv, ii = bits_a[bit]
            total = total + np.interp(v, vv, ii)
    return total


def lock_point(bits_a, code, curve, levels=LEVELS):
    """Where the loop settles and its small-signal gains there: the pump's current is zero
    at its input offset v0, and the held voltage must sit there, so A_d is the sampler's
    gain at the level v0 (curve: A at each of `levels`). Returns (gm at v0 in A/V, A_d in
    V/rad, v0 in V), or None when there is no lock point: the pump's curve has no zero
    inside its sweep, or the held wave never reaches v0."""
    vv = bits_a[BITS[0]][0]
    i = np.array([pump_current(bits_a, code, x) for x in vv])
    sign = np.nonzero(np.diff(np.sign(i)))[0]
    if not len(sign):
        return None
    k = sign[np.argmin(np.abs(vv[sign]))]          # the zero nearest zero input
    v0 = vv[k] - i[k] * (vv[k + 1] - vv[k]) / (i[k + 1] - i[k])
    if not levels[0] <= v0 <= levels[-1]:
        return None
    j = min(np.searchsorted(levels, v0), len(levels) - 1)
    if not (np.isfinite(curve[j]) and np.isfinite(curve[max(j - 1, 0)])):
        return None
    a_d = float(np.interp(v0, levels, curve))
    h = 0.01
    gm = (pump_current(bits_a, code, v0 + h) - pump_current(bits_a, code, v0 - h)) / (2 * h)
    return float(gm), a_d, float(v0)


def read_sweep(path, names):
    """A wrdata file of a DC sweep (wr_singlescale, wr_vecnames; bench/measure.py's reader
    takes transients only): {'v-sweep': array, name: array}. Raises on a missing file, a
    header that does not start with v-sweep, a missing name, a ragged, non-numeric or
    non-finite row, or no rows."""
    p = Path(path)
    if not p.is_file():
        raise measure.MeasureError(f"{p}: no such file")
    rows = [ln.split() for ln in p.read_text(errors="replace").splitlines() if ln.strip()]
    if not rows or rows[0][0].lower() != "v-sweep":
        raise measure.MeasureError(f"{p}: not a DC sweep written with wr_vecnames (first name v-sweep)")
    header = [h.lower() for h in rows[0]]
    data = []
    for k, tok in enumerate(rows[1:], start=2):
        if len(tok) != len(header):
            raise measure.MeasureError(f"{p}: row {k} has {len(tok)} columns, the header {len(header)}")
        try:
            vals = [float(x) for x in tok]
        except ValueError:
            raise measure.MeasureError(f"{p}: row {k} is not numeric") from None
        if not all(math.isfinite(x) for x in vals):
            raise measure.MeasureError(f"{p}: row {k} has NaN or inf")
        data.append(vals)
    if not data:
        raise measure.MeasureError(f"{p}: no rows")
    arr = np.array(data)
    out = {"v-sweep": arr[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise measure.MeasureError(f"{p}: no column {name}")
        out[name] = arr[:, header.index(name.lower())]
    return out


def quad_fit(volts, freqs):
    """f(V) as the parabola through a band's points (three or more)."""
    if len(volts) < 3:
        raise ValueError("a band needs three points for its parabola")
    return np.polyfit(volts, freqs, 2)


def lock_vctrl(fit, f_target, vlo, vhi):
    """VCTRL in [vlo, vhi] where the band's parabola gives f_target, or None."""
    roots = np.roots(np.asarray(fit) - np.array([0, 0, f_target]))
    found = [r.real for r in roots if abs(r.imag) < 1e-9 and vlo - 1e-9 <= r.real <= vhi + 1e-9]
    if not found:
        return None
    mid = (vlo + vhi) / 2
    return float(min(found, key=lambda r: abs(r - mid)))


def filter_values(netlist, rscale, cscale):
    """R, C1, C2 of lpf as the netlist states them (R1, C1, C2 of .subckt lpf), with the
    corner's scales applied: (ohm, F, F)."""
    body = re.search(r"(?ims)^\.subckt\s+lpf\b(.*?)^\.ends", netlist)
    if not body:
        raise BenchError("no subcircuit lpf in the netlist")
    out = {}
    for name, scale in (("R1", rscale), ("C1", cscale), ("C2", cscale)):
        m = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.]+)([a-z]*)\s*\*\s*([rc])scale\s*\}}", body.group(1))
        if not m:
            raise BenchError(f"lpf: no line {name} with a value {{X*rscale}} or {{X*cscale}}")
        out[name] = spice_number(m.group(1) + m.group(2)) * scale
    return out["R1"], out["C1"], out["C2"]


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX[m.group(2)]


def worst_over(rows, misses):
    """The rows' figures over the dies that lock: smallest and largest bandwidth (MHz) and
    largest peaking (dB). A die that never locks (cal_fail, no lock point) has no
    bandwidth: any miss sets the smallest bandwidth to 0 MHz, so the low row fails; the
    high and peaking rows are taken over the dies that lock. An unstable loop comes as a
    row of 0 MHz and PEAK_UNSTABLE_DB."""
    if not rows:
        raise ValueError("no die locks")
    lo = 0.0 if misses else min(r["bw_mhz"] for r in rows)
    return lo, max(r["bw_mhz"] for r in rows), max(r["peak_db"] for r in rows)


# ================================================================ decks

def ring_deck(body, steps, name):
    """A ring deck with a .control block: for each (band, VCTRL) the point is set, the
    circuit reset, RING_STOP simulated and the waves written to name_k.txt."""
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, (band, volt, vectors) in enumerate(steps):
        control += [f"alterparam {key} = {value}" for key, value in {**band_bits(band), "vc": f"{volt:.5f}"}.items()]
        control += ["reset", f"tran {RING_STEP} {RING_STOP:.3e} 0 {RING_STEP}",
                    f"wrdata {name}_{k:03d}.txt {' '.join(vectors)}", "destroy all"]
    control += ["echo RINGCLOCK DONE", ".endc"]
    return re.sub(r"(?im)^\.end\s*$", "\n".join(control) + "\n.end", body, count=1)


RING_VECTORS = ["v(p0)", "v(n0)", "v(vsp)", "v(vsn)"]


def ring_point_files(run, jobs):
    """Runs each ring point as its own deck, SEED_JOBS at a time; jobs {name: (deck body,
    (band, vctrl))}; returns {name: wrdata file, or a string saying why it has none}. A
    point whose deck finds no solution runs once more with the swing ladder's DC values as
    Newton's first guess (NODESET_LADDER). At ss_cold some points of the ring deck (the
    ring held by .ic) found no operating point from the default guess and some from that
    one, each the other way about; no point met failed both."""
    failed = seed_decks(run, {n: ring_deck(body, [(*pt, RING_VECTORS)], n) for n, (body, pt) in jobs.items()},
                        minutes=10)
    again = [n for n, why in failed.items() if why]
    retry = seed_decks(run, {f"{n}g": ring_deck(nodeset_ladder(jobs[n][0]), [(*jobs[n][1], RING_VECTORS)], f"{n}g")
                             for n in again}, minutes=10) if again else {}
    out = {}
    for n in jobs:
        if not failed[n]:
            out[n] = run.dir / f"{n}_000.txt"
        elif not retry[f"{n}g"]:
            out[n] = run.dir / f"{n}g_000.txt"
        else:
            out[n] = f"{failed[n]}; with the ladder's first guess {retry[f'{n}g']}"
    return out


NODESET_LADDER = ".nodeset v(vsw)={0.5*vdd}"


def nodeset_ladder(body):
    """The ring deck with the bias block's swing ladder node (ip/bias.sp: VSW at 0.5 VDD on
    its own ladder, gates only, so that is its DC value) as Newton's first guess."""
    return re.sub(r"(?im)^\.end\s*$", NODESET_LADDER + "\n.end", body, count=1)


def ring_points(run, points, tag):
    """{(band, vctrl): (f, A(level) as tap_figures gives it, held common mode)} for each
    point of the matched ring, one deck a point, SEED_JOBS at a time."""
    body = (ROOT / "bench" / "tb_model_ring.sp").read_text()
    points = list(dict.fromkeys(points))
    names = {f"{tag}{i}": pt for i, pt in enumerate(points)}
    files = ring_point_files(run, {n: (body, pt) for n, pt in names.items()})
    out = {}
    for n, pt in names.items():
        path = files[n]
        if isinstance(path, str):
            raise BenchError(f"the matched ring at band {pt[0]}, VCTRL {pt[1]:.3f} V: {path}")
        w = measure.read_wrdata(path, ["time"] + RING_VECTORS)
        held = w["v(vsp)"] - w["v(vsn)"]
        try:
            f, curve = tap_figures(w["time"], w["v(p0)"] - w["v(n0)"], held, RING_FROM)
        except measure.MeasureError as error:
            raise BenchError(f"ring at band {pt[0]}, VCTRL {pt[1]:.3f} V: {error}") from None
        cm = float(np.mean((w["v(vsp)"] + w["v(vsn)"])[w["time"] >= RING_FROM]) / 2)
        out[pt] = (f, curve, cm)
    return out


MC_RING_CALLS = {"Xbias": "bias", "Xring": "ring", "Xiso": "isobuf", "Xisod": "isobuf", "Xpd": "sspd"}


def seed_ring_deck(body, k):
    """bench/tb_model_ring.sp with seed k's bias, ring, isobufs and sampler (mc_cells_mK.spice)."""
    return seed_cells(body, k, MC_RING_CALLS)


def judge_log(text, transient=True):
    """bench/measure.check_log, except that an operating point whose first Newton try met a
    singular matrix is accepted when any later stepping of the same operating point
    completes (check_log accepts it only when the first stepping completes: with a seed's
    ring, dynamic and true gmin stepping failed and source stepping completed)."""
    lines = text.splitlines()
    keep = []
    for k, line in enumerate(lines):
        if re.search(r"singular matrix", line, re.I):
            rest = [x for x in lines[k + 1:] if x.strip() and not re.search(r"singular matrix", x, re.I)]
            done = False
            for x in rest:
                if re.search(r"stepping completed", x, re.I):
                    done = True
                    break
                if not re.search(r"^\s*(Note: Starting .*stepping|Warning: .*stepping failed)", x, re.I):
                    break
            if done:
                continue
        keep.append(line)
    measure.check_log("\n".join(keep), analysis=transient)


NO_POINT = re.compile(r"(?i)(gmin stepping failed|source stepping failed|transient op failed|"
                      r"no convergence|iteration limit|timestep too small)")
SEED_JOBS = 2                  # ngspice processes at once for the seeds' decks


def seed_decks(run, decks, minutes, transient=True, jobs=SEED_JOBS):
    """Runs one deck a seed, `jobs` at a time, so that a seed whose circuit has no operating
    point cannot stop the others: {name: None} for a deck that ran, {name: reason} for one
    whose ngspice log says it found no solution (the seed is then a miss: that die never
    locks). Any other failure (a time-out, a crash, an error that is not convergence)
    stops the bench, as a check that can't run fails."""
    def one(name):
        try:
            run.ngspice_many({name: decks[name]}, minutes, transient, judge=lambda text: judge_log(text, transient))
            return name, None
        except BenchError as error:
            log = run.dir / f"{name}.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            found = NO_POINT.findall(text)
            if "ran past" in str(error) or not found:
                raise
            nodes = sorted(set(re.findall(r'(?i)(?:check node|trouble with node)\s+"?([^"\s]+)', text)))
            return name, f"no solution ({found[-1].lower()}{'; nodes ' + ', '.join(nodes[:4]) if nodes else ''})"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, list(decks)))


def mc_ring_points(run, samples, points, tag, skip=()):
    """The same figures for each seed's ring + isobuf + sspd + bias (30 copies in one deck
    spent minutes in gmin stepping for its operating point), one deck a point as
    ring_point_files; {(band, vctrl): [(f, A(level)) or None for a ring that does not
    oscillate, has no operating point or is not run (a seed in `skip`), ...]}."""
    body = (ROOT / "bench" / "tb_model_ring.sp").read_text()
    seeds = {k: seed_ring_deck(body, k) for k in range(samples) if k not in skip}
    files = ring_point_files(run, {f"{tag}{k}p{i}": (seeds[k], pt) for k in seeds for i, pt in enumerate(points)})
    out = {pt: [] for pt in points}
    for k in range(samples):
        if k in skip:
            for pt in points:
                out[pt].append(None)
            continue
        for i, pt in enumerate(points):
            path = files[f"{tag}{k}p{i}"]
            if isinstance(path, str):
                print(f"# seed {k}: ring at band {pt[0]}, VCTRL {pt[1]:.3f} V: {path}")
                out[pt].append(None)
                continue
            w = measure.read_wrdata(path, ["time"] + RING_VECTORS)
            try:
                out[pt].append(tap_figures(w["time"], w["v(p0)"] - w["v(n0)"], w["v(vsp)"] - w["v(vsn)"], RING_FROM))
            except measure.MeasureError as error:
                print(f"# seed {k}: ring at band {pt[0]}, VCTRL {pt[1]:.3f} V: {error}")
                out[pt].append(None)
    return out


def seed_cells(text, k, calls):
    """A deck with seed k's copies in place of the matched cells: calls {instance: cell}."""
    for inst, cell in calls.items():
        text, n = re.subn(rf"(?im)^({inst}\s.*\s){cell}\s*$", rf"\g<1>{cell}_m{k}", text)
        if n != 1:
            raise BenchError(f"{n} lines '{inst} ... {cell}' in the deck, not one")
    return re.sub(r"(?im)^\.end\s*$", f".include mc_cells_m{k}.spice\n.end", text, count=1)


PUMP_CODES = BITS                # step k of the code sweep (k = 1..5) sets PUMP_CODES[k - 1]


def pump_curves(run, vcm, vc, samples):
    """sscp's output current against VSP - VSN (-+PUMP_SWEEP) for each slice alone, for
    the matched pump and each seed's (bias and sscp copies). bench/tb_sscp.sp's sources,
    with its five code sources made one selector (Vsel = 1..5 picks a code of
    PUMP_CODES), one DC sweep a code. The slices add: at tt the
    sum of the five matched slices met code 31's own sweep to 1.6e-5 of its full scale
    (a run with code 31 in the selector; the check costs a sixth of this deck, about
    25 s, so it is not repeated at every corner). One deck a die (the matched one, then
    a seed's bias and sscp in place of the matched; 31 copies in one deck took 120 s at
    tt and found no operating point at ss_cold), SEED_JOBS at a time. Returns
    ({bit: (v, i)} matched, [{bit: (v, i)} or a string saying why it has none, per seed])."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc[ \t]*\n", "", deck("tb_sscp", vcm=f"{vcm:.4f}", vc=f"{vc:.4f}"), count=1)
    for bit in range(5):
        on = " || ".join(f"abs(v(sel) - {k + 1}) < 0.5" for k, c in enumerate(PUMP_CODES) if c >> bit & 1)
        text, n = re.subn(rf"(?im)^Vb{bit}\s+p{bit}s\s+0\s+\{{b{bit}\*vdd\}}\s*$",
                          f"Bb{bit} p{bit}s 0 V = ({on}) ? vdd : 0", text)
        if n != 1:
            raise BenchError(f"tb_sscp.sp: no line 'Vb{bit} p{bit}s 0 {{b{bit}*vdd}}' to make a selector of")

    def sweep(body, name):
        # one DC sweep a code, each from its own operating point: a nested sweep carried
        # the solution from +PUMP_SWEEP at one code to -PUMP_SWEEP at the next, and seed 16
        # at ss_cold found no point there (trouble at bias's VX), though every point solves
        # from scratch
        extra = ["Vsel sel 0 1", ".control", "set wr_singlescale", "set wr_vecnames"]
        for j in range(1, len(PUMP_CODES) + 1):
            extra += [f"alter Vsel dc = {j}", f"dc Vd {-PUMP_SWEEP} {PUMP_SWEEP} {PUMP_STEP}",
                      f"wrdata {name}_c{j}.txt i(Vout)", "destroy all"]
        extra += ["echo RINGCLOCK DONE", ".endc"]
        return re.sub(r"(?im)^\.end\s*$", "\n".join(extra) + "\n.end", body, count=1)

    calls = {"Xb": "bias", "Xp": "sscp"}
    decks = {"pump_codes": sweep(text, "pump_codes")}
    decks.update({f"pump_m{k}": sweep(seed_cells(text, k, calls), f"pump_m{k}") for k in range(samples)})
    failed = seed_decks(run, decks, minutes=5, transient=False)
    if failed["pump_codes"]:
        raise BenchError(f"the matched pump deck: {failed['pump_codes']}; see {run.dir / 'pump_codes.log'}")
    points = int(round(2 * PUMP_SWEEP / PUMP_STEP)) + 1

    def curves(name):
        out = {}
        for j, code in enumerate(PUMP_CODES, start=1):
            w = read_sweep(run.dir / f"{name}_c{j}.txt", ["i(vout)"])
            if len(w["v-sweep"]) != points:
                raise BenchError(f"{name}_c{j}.txt: {len(w['v-sweep'])} rows, not {points}")
            out[code] = (w["v-sweep"], w["i(vout)"])
        return out

    seeds = []
    for k in range(samples):
        why = failed[f"pump_m{k}"]
        if why:
            print(f"# seed {k}: the pump deck (bias and sscp): {why}")
        seeds.append(f"the pump deck (bias and sscp) has {why}" if why else curves(f"pump_m{k}"))
    return curves("pump_codes"), seeds


def refbuf_delays(run):
    """PEN's start after SMP's fall (Td) and PEN's duty (d), from bench/tb_refbuf.sp run
    one cycle shorter (REF's second rise at 5 ns instead of the third at 9 ns; the
    logic settles in ps from uic) at 2 ps steps."""
    text = deck("tb_refbuf")
    for old, new in ((r"\.tran 1p 13n 0 1p uic", ".tran 2p 8n 0 2p uic"), (r"td=8\.5n", "td=4.5n"),
                     (r"from=8\.5n to=12\.5n", "from=4.5n to=8n")):
        text, n = re.subn(old, new, text)
        if not n:
            raise BenchError(f"tb_refbuf.sp: no '{old}' to shorten")
    text = re.sub(r"(?im)^\.endc\s*$", "echo RINGCLOCK DONE\n.endc", text, count=1)
    log = run.ngspice("refbuf", text, minutes=5)
    return figure(log, "pen_after_smp_ps") * 1e-12, figure(log, "pen_duty")


def helper_currents(run, vc, samples):
    """fllcp's up and down currents into VCTRL held at vc (bench/tb_model_fllcp.sp), the
    matched pump and each seed's (fllcp and bias copies), one deck a die as pump_curves:
    [(up, down) A, or a string saying why the seed has none], matched first."""
    body = deck("tb_model_fllcp", vc=f"{vc:.4f}")
    extra = [".control"]
    for tag, (u, d) in (("up", (1, 0)), ("dn", (0, 1))):
        extra += [f"alterparam upon = {u}", f"alterparam dnon = {d}", "reset", "op",
                  f"let i_{tag} = i(Vout)", f"echo i_{tag} = $&i_{tag}"]
    extra += ["echo RINGCLOCK DONE", ".endc"]

    def ops(text):
        return re.sub(r"(?im)^\.end\s*$", "\n".join(extra) + "\n.end", text, count=1)

    decks = {"fllcp": ops(body)}
    decks.update({f"fllcp_m{k}": ops(seed_cells(body, k, {"Xb": "bias", "Xf": "fllcp"})) for k in range(samples)})
    failed = seed_decks(run, decks, minutes=5, transient=False)
    if failed["fllcp"]:
        raise BenchError(f"the matched helper deck: {failed['fllcp']}; see {run.dir / 'fllcp.log'}")
    out = []
    for name in decks:
        if failed[name]:
            print(f"# seed {name[len('fllcp_m'):]}: the helper deck (bias and fllcp): {failed[name]}")
            out.append(f"the helper deck (bias and fllcp) has {failed[name]}")
            continue
        log = (run.dir / f"{name}.log").read_text()
        # i(V) flows into the source's + node, VCTRL: the up current is +i, the down current -i
        out.append((figure(log, "i_up"), -figure(log, "i_dn")))
    return out


# ================================================================ the bench

def cpu_seconds():
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


class Ring:
    """The matched ring at this corner: band search and each picked band's parabola."""

    def __init__(self, run, vlo, vmid, vhi):
        self.run, self.vlo, self.vmid, self.vhi = run, vlo, vmid, vhi
        self.points = {}

    def measure(self, pts, tag):
        pts = [p for p in dict.fromkeys(pts) if p not in self.points]
        if pts:
            self.points.update(ring_points(self.run, pts, tag))

    def f_vmid(self):
        return {b: fig[0] for (b, v), fig in self.points.items() if v == self.vmid}

    def search(self):
        """The band search for every N, asking the ring only for the bands it visits."""
        for rnd in range(6):
            need = []
            for n in N_RANGE:
                try:
                    band_search(self.f_vmid(), n)
                except KeyError as missing:
                    need.append((missing.args[0], self.vmid))
            if not need:
                return {n: band_search(self.f_vmid(), n)[0] for n in N_RANGE}
            self.measure(need, f"search{rnd}")
        raise BenchError("band search did not finish in six rounds")

    def bands(self, picked):
        pts = [(b, v) for b in set(picked.values()) for v in (self.vlo, self.vmid, self.vhi)]
        self.measure(pts, "bands")
        return {b: sorted((v, *fig) for (bb, v), fig in self.points.items() if bb == b)
                for b in set(picked.values())}


def loop_params(base, n, kvco, a_d, gm):
    return dict(base, N=n, Kvco_hz_per_v=kvco, A_d=a_d, gm_eff=gm)


def trim_vctrl(bits_a, vmid, r_cal):
    """VCTRL in the trim's two counts: VMID + I R_cal at the pump's input +-TRIM_VIN, held
    inside the pump's compliance (a seed's pump offset of 0.5 uA alone moves it 0.3 V);
    beyond the window the band's parabola is extrapolated by at most 0.06 V."""
    return tuple(float(np.clip(vmid + pump_current(bits_a, CODE_TRIM, v) * r_cal, *VC_COMPLIANCE))
                 for v in (TRIM_VIN, -TRIM_VIN))


def trim_fails_on_pump(bits_a, vmid, r_cal):
    """Why a die's trim fails whatever its ring, or None: when both counts hold VCTRL at the
    same compliance limit (the pump's offset beyond its swing at +-TRIM_VIN), the ring runs
    at one frequency in both, D = 0 at one counter phase, and the trim fails (cal_fail)."""
    vp, vm = trim_vctrl(bits_a, vmid, r_cal)
    if vp == vm:
        return f"cal_fail (D = 0 counts: VCTRL held at {vp:.2f} V in both trim counts)"
    return None


def evaluate(base, n, fit, kvco, curve, bits_a, vmid, r_cal, phases=PHASES):
    """One die at one N: the trim at every counter phase pair, the lock point at each code
    it picks, the sampled model. Returns a list of result dicts (one per distinct code),
    or a string saying why the die never locks."""
    fp, fm = (np.polyval(fit, v) for v in trim_vctrl(bits_a, vmid, r_cal))
    results, codes = [], {}
    for up in phases:
        for um in phases:
            d = count(fp, up) - count(fm, um)
            code, fail = trim_code(d)
            if fail:
                return f"cal_fail (D = {d} counts at N = {n})"
            codes.setdefault(code, d)
    for code, d in sorted(codes.items()):
        lp = lock_point(bits_a, code, curve)
        if lp is None:
            return f"no lock point at code {code}, N = {n} (the held wave never reaches the pump's offset)"
        gm, a_eff, v0 = lp
        if gm <= 0:
            return f"pump gain {gm:.3g} A/V at its offset, code {code}, N = {n}"
        p = loop.check_params(loop_params(base, n, kvco, a_eff, gm))
        bw, peak = loop.sampled_bw_peak(p)
        if not math.isfinite(bw):          # a pole outside the unit circle
            bw, peak = 0.0, PEAK_UNSTABLE_DB
        results.append({"n": n, "code": code, "d": d, "kvco": kvco, "a_d": a_eff, "gm": gm, "v0": v0,
                        "bw_mhz": bw / 1e6, "peak_db": peak})
    return results


def bench_model(run):
    cpu0 = cpu_seconds()
    rscale, cscale = float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])
    samples = int(os.environ.get("SIGNOFF_MC_SAMPLES", "0"))
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT", "nan"))
    if samples < 2 or not sigma > 0:
        raise BenchError(f"SIGNOFF_MC_SAMPLES {samples} and SIGNOFF_SIGMA_VT {sigma} do not make a mismatch run")
    netlist = run.netlist.read_text()
    vlo, vhi, vsw = window(run)
    vmid = (vlo + vhi) / 2
    r_filt, c1, c2 = filter_values(netlist, 1.0, 1.0)
    r_cal = R_CAL * rscale

    # ---- the matched ring: band search, then each picked band at VMID -+ 0.1 V
    ring = Ring(run, vlo, vmid, vhi)
    ring.measure([(8, vmid), (16, vmid), (24, vmid)], "locate")
    picked = ring.search()
    rows = ring.bands(picked)
    fits = {b: quad_fit([r[0] for r in rs], [r[1] for r in rs]) for b, rs in rows.items()}
    lock = {}
    for n in N_RANGE:
        b = picked[n]
        v = lock_vctrl(fits[b], n * F_REF, vlo, vhi)
        if v is None:
            raise BenchError(f"N = {n}: band {b} (the band search's pick) does not reach "
                             f"{n * F_REF / 1e9:.2f} GHz inside {vlo:.3f}-{vhi:.3f} V")
        lock[n] = (b, v)
    # each lock point's own slope and sampler gain, from the ring at v -+ DV_LOCAL
    near = {n: [(b, v - DV_LOCAL), (b, v + DV_LOCAL)] for n, (b, v) in lock.items()}
    ring.measure([pt for pts in near.values() for pt in pts], "local")
    kvco_at = {n: (ring.points[hi][0] - ring.points[lo][0]) / (2 * DV_LOCAL) for n, (lo, hi) in near.items()}
    curve_at = {n: (ring.points[lo][1] + ring.points[hi][1]) / 2 for n, (lo, hi) in near.items()}
    cm = (ring.points[near[16][0]][2] + ring.points[near[16][1]][2]) / 2

    # ---- the seeds' copies (fixed seeds, the same draws at every corner)
    with_ring = netlist + "\n" + (ROOT / "ip" / "ring.sp").read_text()
    for k in range(samples):
        (run.dir / f"mc_cells_m{k}.spice").write_text(
            f"* seed {k}: the loop's blocks with one threshold draw a FinFET line (written by bench/model_bench.py)\n"
            + mismatch_copies(with_ring, MC_CELLS, sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}"))

    # ---- pump, delays, helper
    bits_nom, bits_mc = pump_curves(run, cm, vmid, samples)
    td, duty = refbuf_delays(run)
    helper = helper_currents(run, vmid, samples)
    icp = min(helper[0])

    base = {"_source": f"bench/model_bench.py at {run.corner} (schematic block figures; see the bench's docstring)",
            "Kvco_hz_per_v": 0.0, "A_d": 0.0, "gm_eff": 0.0, "d": duty, "Td": td,
            "R": r_filt, "C1": c1, "C2": c2, "N": 16, "f_ref": F_REF, "Icp": icp,
            "rscale": rscale, "cscale": cscale}

    # ---- matched die: trim and model at each N
    rows_nom = []
    for n in N_RANGE:
        b, v = lock[n]
        got = evaluate(base, n, fits[b], kvco_at[n], curve_at[n], bits_nom, vmid, r_cal)
        if isinstance(got, str):
            raise BenchError(f"the matched die does not lock: {got}")
        for r in got:
            print(f"# N {n}: band {b}, VCTRL {v:.4f} V, Kvco {r['kvco'] / 1e9:.4f} GHz/V, A_d {r['a_d']:.4f} V/rad, "
                  f"D {r['d']}, PCODE {r['code']}, gm {r['gm'] * 1e6:.4f} uA/V, bw {r['bw_mhz']:.3f} MHz, "
                  f"peak {r['peak_db']:.3f} dB")
        rows_nom += got
    lo, hi, peak = worst_over(rows_nom, 0)

    # ---- seeds: each ring at the matched 4.0 GHz lock point -+ DV_LOCAL and at the 3.0 GHz one
    b12, v12 = lock[12]
    pts = near[16] + [(b12, v12)]
    # a die whose pump or helper has no solution, or whose trim fails on the pump alone,
    # never locks whatever its ring: its ring is not run
    before = {}
    for k in range(samples):
        why = [x for x in (bits_mc[k], helper[k + 1]) if isinstance(x, str)]
        if not why and (trim := trim_fails_on_pump(bits_mc[k], vmid, r_cal)):
            why = [f"{trim} at every N"]
        if why:
            before[k] = "; ".join(why)
    mc = mc_ring_points(run, samples, pts, "mcring", skip=set(before))
    nom_at = ring.points                        # the matched ring at the same points
    rows_mc, misses, mc_params = [], [], []
    for k in range(samples):
        got_k = [mc[p][k] for p in pts]
        if k in before:
            misses.append(f"seed {k}: {before[k]}")
            mc_params.append({"_seed": k, "_miss": misses[-1]})
            continue
        if any(g is None for g in got_k):
            misses.append(f"seed {k}: the ring does not oscillate with a held wave at its lock points")
            mc_params.append({"_seed": k, "_miss": misses[-1]})
            continue
        (fa, ca), (fb, cb), (f12, c12) = got_k
        na, nb = nom_at[pts[0]], nom_at[pts[1]]
        eps = (fa + fb) / (na[0] + nb[0]) - 1                  # the seed's frequency shift
        kap = (fb - fa) / (nb[0] - na[0])                      # and its Kvco against the matched
        c16 = (ca + cb) / 2                                    # its A(level) at 4.0 GHz
        die = []
        for n in N_RANGE:
            b, v = lock[n]
            fit = np.array(fits[b]) * kap
            fit[2] += np.polyval(fits[b], v) * (1 + eps) - np.polyval(fit, v)
            vs = lock_vctrl(fit, n * F_REF, vlo, vhi)
            if vs is None:
                misses.append(f"seed {k}: band {b} no longer reaches N = {n} inside the window")
                die = None
                break
            w = (n - 12) / 4
            got = evaluate(base, n, fit, kap * kvco_at[n], (1 - w) * c12 + w * c16, bits_mc[k], vmid, r_cal,
                           phases=(0.5,))
            if isinstance(got, str):
                misses.append(f"seed {k}: {got}")
                die = None
                break
            die += got
        if die is None:
            mc_params.append({"_seed": k, "_miss": misses[-1]})
        else:
            r = die[-1]
            mc_params.append(dict(base, _seed=k, N=16, Kvco_hz_per_v=r["kvco"], A_d=r["a_d"], gm_eff=r["gm"],
                                  Icp=min(helper[k + 1]), N_range=[12, 16], _pcode=r["code"], _v_offset=r["v0"]))
            rows_mc += die
            bws = [r["bw_mhz"] for r in die]
            print(f"# seed {k}: f {100 * eps:+.2f} %, Kvco x{kap:.3f}, A_d {min(r['a_d'] for r in die):.4f}-"
                  f"{max(r['a_d'] for r in die):.4f} V/rad, pump offset {1e3 * die[-1]['v0']:+.1f} mV, "
                  f"codes {[r['code'] for r in die]}, bw {min(bws):.2f}-{max(bws):.2f} MHz, "
                  f"peak {max(r['peak_db'] for r in die):.3f} dB")
    for m in misses:
        print(f"# miss: {m}")
    mlo, mhi, mpeak = worst_over(rows_mc, len(misses))
    llo = min(r["bw_mhz"] for r in rows_mc)

    r16 = [r for r in rows_nom if r["n"] == 16][0]
    print(f"vlo_v = {vlo:.4f}")
    print(f"vhi_v = {vhi:.4f}")
    print(f"held_cm_v = {cm:.4f}")
    print(f"td_ns = {td * 1e9:.4f}")
    print(f"pen_duty = {duty:.4f}")
    print(f"icp_ua = {icp * 1e6:.4f}")
    print(f"r_kohm = {r_filt * rscale / 1e3:.4f}")
    print(f"c1_pf = {c1 * cscale * 1e12:.4f}")
    print(f"c2_pf = {c2 * cscale * 1e12:.5f}")
    for n in N_RANGE:
        print(f"band_n{n} = {lock[n][0]}")
    print(f"a_d_n16 = {r16['a_d']:.4f}")
    print(f"kvco_n16_ghz_per_v = {r16['kvco'] / 1e9:.4f}")
    print(f"pcode_min = {min(r['code'] for r in rows_nom)}")
    print(f"pcode_max = {max(r['code'] for r in rows_nom)}")
    print(f"bw_lo_mhz = {lo:.4f}")
    print(f"bw_hi_mhz = {hi:.4f}")
    print(f"peak_db = {peak:.4f}")
    print(f"mc_misses = {len(misses)}")
    print(f"bw_mc_lo_mhz = {mlo:.4f}")
    print(f"bw_mc_hi_mhz = {mhi:.4f}")
    print(f"peak_mc_db = {mpeak:.4f}")
    print(f"bw_mc_locked_lo_mhz = {llo:.4f}")
    # ---- the params for the cold start (format of model/params_first_cut.json), N = 16
    params = dict(base, N=16, Kvco_hz_per_v=r16["kvco"], A_d=r16["a_d"], gm_eff=r16["gm"],
                  N_range=[12, 16],
                  _band_by_n={n: lock[n][0] for n in N_RANGE},
                  _vctrl_by_n={n: round(lock[n][1], 5) for n in N_RANGE},
                  _pcodes_by_n={n: sorted({r["code"] for r in rows_nom if r["n"] == n}) for n in N_RANGE},
                  _window_v=[vlo, vmid, vhi],
                  _ring_points=[[b, round(v, 5), f] for (b, v), (f, *_) in sorted(ring.points.items())],
                  _not_measured="dz_narrow_s and dz_wide_s (pfd), sscmp's and vmon's thresholds: "
                                "not measured by this bench yet (the loop model's defaults stand)")
    loop.check_params(params)
    (run.dir / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    for q in mc_params:
        if "_miss" not in q and q["Icp"] > 0:     # a seed whose helper gives no current has Icp <= 0
            loop.check_params(q)
    (run.dir / "model_params_mc.json").write_text(json.dumps(mc_params, indent=1) + "\n")

    # ---- the cold start: the RTL in Icarus around the plant at these parameters
    cold_starts(params, mc_params)
    print(f"cpu_s = {cpu_seconds() - cpu0:.1f}")


COLD_N = (12, 16)              # the cold start's rows take the worse of N = 12 and 16
COLD_JOBS = 2                  # Icarus runs at once, the cold starts shared among them


def _cold_batch(jobs):
    from bench.logic import cold_starts    # noqa: E402 (the logic bench's entry)
    return cold_starts(jobs)


def cold_start_figures(matched, seeds):
    """The rows' figures from the cold starts' lock times (us, inf for one that never
    locks): matched {n: us}; seeds [{n: us} or a string saying why the seed has no cold
    start]. Returns (lock_us, lock_mc_us, misses): the worse N of the matched die; the
    slowest seed (inf if any seed never locks); the seeds that never lock, as text."""
    lock = max(matched.values())
    misses, worst = [], 0.0
    for k, got in enumerate(seeds):
        if isinstance(got, str):
            misses.append(f"seed {k}: {got}")
            continue
        never = [n for n, us in got.items() if not math.isfinite(us)]
        if never:
            misses.append(f"seed {k}: the cold start never locks at N = {', '.join(map(str, never))}")
        else:
            worst = max(worst, max(got.values()))
    return lock, (math.inf if misses else worst), misses


def print_lock(name, us):
    """A row's figure: the number when finite; `name = inf` otherwise, which signoff reads
    as no value, so the row fails (never a finite stand-in that could pass)."""
    print(f"{name} = {us:.4f}" if math.isfinite(us) else f"{name} = inf")


def cold_starts(params, mc_params):
    """bench/logic.py's cold_start at N = 12 and 16 for the matched die and each seed that
    trims (a seed that never locks in the loop model, or whose helper gives no current,
    has no cold start: a miss), COLD_JOBS at a time."""
    jobs = [(params, n) for n in COLD_N]
    # a seed's parameters carry its gains and pump offset but no ring table: it runs on
    # the matched die's measured ring (bands, window, curve), as `bench/logic.py --seeds
    # --ring-from` does, not on the plant's normalised law
    ring = {key: params[key] for key in ("_ring_points", "_window_v") if key in params}
    runs = {}
    for k, q in enumerate(mc_params):
        if "_miss" in q:
            runs[k] = f"no cold start ({q['_miss'].split(': ', 1)[-1]})"
        elif not q["Icp"] > 0:
            runs[k] = f"no cold start (the helper gives {q['Icp']:.3g} A)"
        else:
            runs[k] = len(jobs)
            jobs += [(dict(q, **ring), n) for n in COLD_N]
    cpu0 = cpu_seconds()
    # COLD_JOBS simulator runs, each with its share of the cold starts (one build and one
    # start-up a run; each cold start from reset, bench/logic.py's cold_starts)
    shares = [jobs[j::COLD_JOBS] for j in range(COLD_JOBS)]
    with ProcessPoolExecutor(max_workers=COLD_JOBS) as pool:
        parts = list(pool.map(_cold_batch, shares))
    got = [None] * len(jobs)
    for j, part in enumerate(parts):
        got[j::COLD_JOBS] = part
    matched = dict(zip(COLD_N, got[:len(COLD_N)]))
    seeds = [r if isinstance(r, str) else dict(zip(COLD_N, got[r:r + len(COLD_N)])) for r in runs.values()]
    for k, r in enumerate(seeds):
        if not isinstance(r, str):
            print(f"# seed {k}: cold start " + ", ".join(f"N {n} {us:.3f} us" for n, us in r.items()))
    lock, lock_mc, misses = cold_start_figures(matched, seeds)
    for m in misses:
        print(f"# cold start miss: {m}")
    print("# cold start (RTL in Icarus around the plant, bench/logic.py): "
          + ", ".join(f"N {n} {us:.3f} us" for n, us in matched.items())
          + f"; {len(jobs)} runs, {cpu_seconds() - cpu0:.0f} CPU-s, {COLD_JOBS} at a time")
    print_lock("lock_us", lock)
    print(f"lock_mc_misses = {len(misses)}")
    print_lock("lock_mc_us", lock_mc)


if __name__ == "__main__":
    main(bench_model, sys.argv)
