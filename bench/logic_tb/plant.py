"""The analog side of ringclock around its logic, one REFCK cycle at a time.

The logic bench (bench/logic.py, cocotb on Icarus) closes the RTL's loops around this
plant. Its equations are the loop model's (model/loop.py) with the pieces the model
linearises written out:

Filter and ring. x = [V_C1, VCTRL, S] with S = integral of VCTRL over the step:

    C1 dV_C1/dt  = (VCTRL - V_C1) / R
    C2 dVCTRL/dt = i - (VCTRL - V_C1) / R
    dS/dt        = VCTRL

discretised exactly for a current i held over each piece of the cycle (the pieces end
at the pump pulse's edges Td and Td + d T and at every eighth of T).

Ring. Band centres at VMID are geometric from ring_f0_hz (band 0) to ring_f31_hz
(band 31), times ring_scale (0: a ring that never starts). Within a band

    f(b, v) = f_c(b) (1 + k_n (v - VMID)),    k_n = Kvco_hz_per_v / (N f_ref)

(the plan's one normalised gain, DR-3: Kvco_hz_per_v is the gain at N f_ref).

Measured ring. A file from the model bench (bench/model_bench.py) carries the ring it
measured, `_ring_points` ([band, VCTRL, f]) and `_window_v` (VLO, VMID, VHI); the plant
then runs on them instead (ring_points, window_v): f_c(b) is the measured f at VMID,
log-linear between measured bands and geometric past the end ones; within a band that
was run at several VCTRL, f(b, v) is linear between its points (the lock point -+ 20 mV,
VLO, VMID, VHI) and on the end chords beyond; a band run at VMID alone takes the nearest
such band's curve times f_c(b) / f_c(nearest). That ring's gain is near a constant in
Hz/V from 3 to 4 GHz (tt 2.48 GHz/V at 3.0 GHz, 2.24 at 4.0), not the normalised law's
0.75 of the 4 GHz gain at 3 GHz. Ring scale and drift (freq_scale) multiply it too.

Over each piece the ring is linear about the piece's starting VCTRL v_a, f(v_a) +
K (v - v_a), K = df/dv there, so its phase advance is (f(v_a) - K v_a) dt + K S, never
negative.

Dividers. DIVCK = f/N with N = 12 + NSEL. The counting chain is an up-counter of ring
cycles, q = cycles mod 8 with CNTQ0 its bit 0 (f/2), CNTQ1 bit 1 (f/4) and CNTCK bit 2
(f/8); it runs while CNTEN is high and holds its state while CNTEN is low.

Sampler and sscmp. At each reference edge the sampler holds

    v = A_d (h1 sin e + h3 sin 3e),   h1 = (3 r + 1) / 4,  h3 = (1 - r) / 4

e the output phase error (phi_ref - phi_out, radians of the output); the reference's
phase is the ring's phase 0. A_d is the slope at the crossing and r A_d the peak
(r = peak_ratio, 1.019 on the tt blocks: the trim's peak search reads r A_d). With THR's threshold T = (THR - 64) VDD / 128 and the comparator's offset v_c
(cmp_offset_v), latched at that edge:

    CMPA = v > T + v_c,   SSERR = CMPA or v < -T + v_c,   SGN = v > v_s

(v_s: sgn_offset_v, SGN's own latch).

Sub-sampling pump. i(v) = curve(v) PCODE / 16 while SSEN is high, on [Td, Td + d T]
after the edge. curve is the pump's current at code 16 against its input, linear
between table points and flat beyond the end points (saturation). The default table
is the shape measured at tt (bench/tb_sscp.sp, doc/blocks.md: linearity 0.98 at
+-0.25 V, 0.976 and 0.969 of gm x 0.3 V at +0.3 and -0.3 V) scaled to gm_eff; a
parameter file may give the measured table itself (pump_curve_v, pump_curve_a).
The model's gm_eff is the pump's gain at the code the model was run at (gm_code: the
model bench's `_pcode`, or the least of its `_pcodes_by_n` at N, else 16); the plant
scales it to code 16. The pump's input offset v0 (pump_offset_v: the model bench's
`_v_offset` where the file has it, else 0) shifts the curve: i(v) = curve(v - v0 +
(ONULL - 128) 2.5 mV), ONULL the logic's offset null (offset binary).

Pump trim (PCAL). The pump's input is +-VDD/7 from a ladder (PSGN picks the sign) and
the ring's control is the calibration node, its average current into Rcal:

    v_cal = VMID + g_cal d curve(+-VDD/7 - v0 + vnull) PCODE / 16 Rcal

g_cal (pcal_gain, 0.876 on the tt blocks) is the calibration chord's gain over the
locked loop's: the blocks' D1 is 12 % below d gm Rcal at the lock point (model bench at tt,
KA_NOM 2943 = 3295 x peak 1.019 x chord 0.876).

held inside the pump's output compliance (pump_vmin_v..pump_vmax_v), taken as settled
at once (lpf: within 8 cycles); Rcal = rcal_ratio R rscale, a resistor of the filter's
kind (lpf: 330 kohm, rcal_ratio 33). The filter holds its charge while PCAL is high.

Helper (pfd, fllcp). Tri-state PFD on the reference edge (t = 0 of each cycle) and
the divided edges. As ip/pfd.sp is built, the pump's pulse is the part of the edges'
distance beyond the zone, max(0, w - Tdz), Tdz = dz_narrow_s (DZW low) or dz_wide_s
(DZW high), from the parameter file or, where it gives none, the plan's 60 ps and
0.675 ns (PFD_ZONES; the model's own default of 0 is no pfd the plant can hand over
with, and the plant refuses zones outside 0 < narrow < wide). A runt shorter than pfd_min_pulse_s (10 ps, assumed: the pfd bench measures
the zones, not the narrowest pulse that passes its output gates) sets nothing. FLAG is
high for the cycle in which a pulse ends and for each whole cycle it runs through. The
charge Icp (w - Tdz) enters VCTRL as an impulse at the end of the piece in which the
pulse ended (the model's impulse form), while FLLEN is high.

vmon. VCLO = VCTRL < VLO + 20 mV, VCHI = VCTRL > VHI - 20 mV at the reference edge;
VLO, VMID, VHI = 0.3, 0.5, 0.7 of VDD (the bias block's ladder).

lpf's controls, decoded as ip/lpf.sp decodes them, priority PRE > PCAL > FRC. PRE holds
VCTRL and C1's plate at VMID. PCAL (PRE low) parks the filter as above. FRC[1:0] (PRE and
PCAL low) = 01 holds VCTRL at VLO, 10 at VHI, 11 at VMID, while C1's plate keeps its
charge; 00 releases the filter. A force is taken as settled at once (lpf: 8 cycles).

Parameter names are the model's (model/params_*.json); the plant's own, with their
defaults, are in PLANT_DEFAULTS.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_PARAMS = ROOT / "model" / "params_plan.json"

# The model's parameters the plant uses (model/loop.py REQUIRED and OPTIONAL).
MODEL_KEYS = ("Kvco_hz_per_v", "A_d", "gm_eff", "d", "Td", "R", "C1", "C2", "N",
              "f_ref", "Icp", "rscale", "cscale", "dz_narrow_s", "dz_wide_s", "k_spread",
              "Kvco_range_hz_per_v", "N_range")

PCAL_FRAC = 1 / 7          # the trim's input, a share of VDD (sscp's ladder)
ONULL_STEP_V = 2.5e-3      # the pump's offset null, input-referred, a step (sscp)
ONULL_ZERO = 128           # ONULL's code for no null
THR_ZERO = 64              # THR's code for T = 0; VDD / 128 a step (sscmp)

# Shape of the pump's measured curve at tt, code 16, in units of gm_eff x v (bench/tb_sscp.sp,
# doc/blocks.md): 0.969 at -0.3 V, 0.98 at -0.25 and +0.25 V, 0.976 at +0.3 V.
_SHAPE_V = (-0.3, -0.25, 0.0, 0.25, 0.3)
_SHAPE_G = (0.969, 0.98, 1.0, 0.98, 0.976)

PLANT_DEFAULTS = {
    "vdd_v": 0.7,              # supply
    "vmon_margin_v": 0.02,     # vmon trips 20 mV inside VLO..VHI (DR-6)
    "ring_f0_hz": 2.0e9,       # band 0 at VMID (architecture.md, band plan, tt)
    "ring_f31_hz": 6.0e9,      # band 31 at VMID
    "ring_scale": 1.0,         # every band's frequency times this; 0: the ring never starts
    "rcal_ratio": 33.0,        # Rcal / R (lpf: 330 kohm at R = 10 k)
    "cmp_offset_v": 0.0,       # sscmp's CMPA/SSERR latch offset, input-referred
    "sgn_offset_v": 0.0,       # sscmp's SGN latch offset
    "pfd_min_pulse_s": 10e-12, # a PFD output runt shorter than this sets neither pump nor FLAG
    "pump_curve_v": None,      # the pump's curve at code 16: inputs (V) ...
    "pump_curve_a": None,      # ... and currents (A); None: the tt shape times gm_eff
    "pump_offset_v": None,     # the pump's input offset v0 (V); None: the file's _v_offset, else 0
    "pump_vmin_v": 0.15,       # the pump's output compliance (ip/sscp.sp; bench/model_bench.py's
    "pump_vmax_v": 0.55,       # VC_COMPLIANCE): the calibration node stops there
    "ring_points": None,       # measured ring [[band, VCTRL, f], ...]; None: the file's _ring_points, else bands
    "window_v": None,          # VLO, VMID, VHI (V); None: the file's _window_v, else 0.3, 0.5, 0.7 of vdd_v
    "gm_code": None,           # the code gm_eff was read at; None: _pcode, _pcodes_by_n at N, else 16
    "pcal_gain": 0.876,        # PCAL chord's gain over the locked gain (tt blocks: KA_NOM / (3295 x 1.019))
    "peak_ratio": 1.019,       # held wave's peak over A_d, its crossing slope (tt blocks: A 47.75 / 46.85)
}

# The pfd's dead zones (half widths) where the parameter file gives none: the plan's
# 60 ps narrow and 0.675 ns wide (architecture.md, pfd: +-40-80 ps and +-0.45-0.9 ns, DR-4;
# model/params_plan.json).
PFD_ZONES = {"dz_narrow_s": 60e-12, "dz_wide_s": 0.675e-9}



class PlantError(ValueError):
    pass


def rtl_parameter(name, path=None):
    """An integer parameter of rtl/bw_trim.sv (or `path`), read from its source, so that the
    plant's trim, the model bench's and the logic's cannot drift apart; fails when the line
    is not there."""
    path = Path(path) if path else ROOT / "rtl" / "bw_trim.sv"
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", path.read_text())
    if not found:
        raise PlantError(f"{path}: no 'parameter int {name} = <number>'")
    return int(found.group(1))


KA_NOM = rtl_parameter("KA_NOM")   # A D at K0 (rtl/bw_trim.sv)


def _num(name, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise PlantError(f"parameter {name} is not a finite number: {v!r}")
    return float(v)


def load(path=None) -> dict:
    """The parameter file (default model/params_plan.json) as a checked dict."""
    path = Path(path) if path else DEFAULT_PARAMS
    try:
        raw = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise PlantError(f"{path}: {exc}") from exc
    return check(raw)


def check(raw) -> dict:
    """Model keys through model.loop.check_params, the plant's own keys with defaults."""
    from model import loop  # the model's own check of its parameters
    if not isinstance(raw, dict):
        raise PlantError("parameters must be a mapping of name to number")
    own = {k: v for k, v in raw.items() if k in PLANT_DEFAULTS}
    other = {k: v for k, v in raw.items() if k not in PLANT_DEFAULTS}
    try:
        p = loop.check_params(other)
    except ValueError as exc:
        raise PlantError(str(exc)) from exc
    for k, default in PLANT_DEFAULTS.items():
        v = own.get(k, default)
        if k in ("pump_curve_v", "pump_curve_a"):
            if v is not None:
                if not isinstance(v, (list, tuple)) or len(v) < 2:
                    raise PlantError(f"parameter {k} must be a list of at least 2 numbers")
                v = [_num(k, x) for x in v]
        elif v is not None:
            v = _num(k, v)
        p[k] = v
    # The pfd's zones: the model's default of 0 means "no zone" to the linear model, but a
    # pfd with no wide zone flags every divided edge more than a runt off the reference
    # and drops the sub-sampling loop at once (doc/failures.md). A file without them
    # (the model bench does not measure the pfd yet) gets the pfd's design values.
    for k in PFD_ZONES:
        if k not in raw:
            p[k] = PFD_ZONES[k]
    if not 0 < p["dz_narrow_s"] < p["dz_wide_s"]:
        raise PlantError(f"the pfd's zones must satisfy 0 < dz_narrow_s < dz_wide_s, got "
                         f"{p['dz_narrow_s']} and {p['dz_wide_s']} s")
    # the model bench's measured ring and window
    if p["ring_points"] is None and raw.get("_ring_points") is not None:
        p["ring_points"] = raw["_ring_points"]
    if p["ring_points"] is not None:
        pts = p["ring_points"]
        if not isinstance(pts, (list, tuple)) or not pts or any(
                not isinstance(r, (list, tuple)) or len(r) != 3 for r in pts):
            raise PlantError("ring_points must be a list of [band, VCTRL, f] rows")
        pts = [(int(_num("ring_points", b)), _num("ring_points", v), _num("ring_points", fr))
               for b, v, fr in pts]
        if any(not 0 <= b <= 31 or fr <= 0 for b, _, fr in pts):
            raise PlantError("ring_points: bands 0..31 and positive frequencies")
        p["ring_points"] = pts
    if p["window_v"] is None:
        w = raw.get("_window_v")
        p["window_v"] = (list(w) if w is not None else
                         [0.3 * p["vdd_v"], 0.5 * p["vdd_v"], 0.7 * p["vdd_v"]])
    w = p["window_v"] = [_num("window_v", x) for x in p["window_v"]]
    if len(w) != 3 or not 0 < w[0] < w[1] < w[2] < p["vdd_v"]:
        raise PlantError(f"window_v must be VLO < VMID < VHI inside the supply, got {w}")
    if p["ring_points"] is not None:
        at_mid = {b for b, v, _ in p["ring_points"] if abs(v - w[1]) < 1e-6}
        curved = {b for b, v, _ in p["ring_points"] if abs(v - w[1]) >= 1e-6}
        if len(at_mid) < 2 or not curved or not curved <= at_mid:
            raise PlantError("ring_points need two bands at VMID and each band run off VMID "
                             "also at VMID")
    # the model bench's notes on its pump: the offset and the code gm_eff was read at
    if p["pump_offset_v"] is None:
        p["pump_offset_v"] = _num("_v_offset", raw.get("_v_offset", 0.0))
    if p["gm_code"] is None:
        by_n = raw.get("_pcodes_by_n") or {}
        n = int(p["N"])                       # keys are strings in the file, ints in memory
        codes = (by_n.get(str(n)) or by_n.get(n)) if isinstance(by_n, dict) else None
        p["gm_code"] = _num("_pcode", raw["_pcode"]) if "_pcode" in raw else (
            _num("_pcodes_by_n", min(codes)) if codes else 16.0)
    if not 1 <= p["gm_code"] <= 31:
        raise PlantError(f"gm_code must be a pump code 1..31, got {p['gm_code']}")
    if (p["pump_curve_v"] is None) != (p["pump_curve_a"] is None):
        raise PlantError("pump_curve_v and pump_curve_a go together")
    if p["pump_curve_v"] is not None:
        if len(p["pump_curve_v"]) != len(p["pump_curve_a"]):
            raise PlantError("pump_curve_v and pump_curve_a differ in length")
        if any(b <= a for a, b in zip(p["pump_curve_v"], p["pump_curve_v"][1:])):
            raise PlantError("pump_curve_v must rise")
    for k in ("vdd_v", "ring_f0_hz", "ring_f31_hz", "pfd_min_pulse_s", "rcal_ratio", "pcal_gain"):
        if p[k] <= 0:
            raise PlantError(f"parameter {k} must be positive, got {p[k]}")
    if not 0 <= p["pump_vmin_v"] < p["pump_vmax_v"] <= p["vdd_v"]:
        raise PlantError("the pump's compliance must satisfy 0 <= pump_vmin_v < pump_vmax_v <= vdd_v")
    if not 1 <= p["peak_ratio"] <= 1.2:
        raise PlantError(f"parameter peak_ratio must be 1..1.2, got {p['peak_ratio']}")
    if p["ring_scale"] < 0:
        raise PlantError("parameter ring_scale must not be negative")
    if p["Td"] + p["d"] / p["f_ref"] > 1 / p["f_ref"] * (1 + 1e-9):
        raise PlantError("the pump pulse Td + d T must end within the reference cycle")
    return p


def expm_int(A, B, t):
    """(e^{A t}, integral_0^t e^{A tau} dtau B) by one exponential of [[A, B], [0, 0]]."""
    n = A.shape[0]
    M = np.zeros((n + 1, n + 1))
    M[:n, :n] = A
    M[:n, n] = B
    E = expm(M * t)
    return E[:n, :n], E[:n, n]


def band_centres(p):
    """f_c(b) at VMID for b = 0..31, Hz: the plant's geometric bands, or the measured
    ring's (ring_points) log-linear between its bands and geometric past the end ones."""
    pts = p.get("ring_points")
    if not pts:
        r = (p["ring_f31_hz"] / p["ring_f0_hz"]) ** (1 / 31)
        return [p["ring_scale"] * p["ring_f0_hz"] * r ** b for b in range(32)]
    vmid = p["window_v"][1]
    mid = sorted({b: f for b, v, f in pts if abs(v - vmid) < 1e-6}.items())
    bs = [b for b, _ in mid]
    lf = [math.log(f) for _, f in mid]
    out = []
    for b in range(32):
        if b <= bs[0]:
            j = 0
        elif b >= bs[-1]:
            j = len(bs) - 2
        else:
            j = max(i for i in range(len(bs) - 1) if bs[i] <= b)
        x = lf[j] + (lf[j + 1] - lf[j]) * (b - bs[j]) / (bs[j + 1] - bs[j])
        out.append(p["ring_scale"] * math.exp(x))
    return out


def band_curves(p):
    """{band: sorted [(VCTRL, f / f_c)]} for each band the ring was run at off VMID
    (ring_points), or {} for the plant's normalised law."""
    pts = p.get("ring_points")
    if not pts:
        return {}
    vmid = p["window_v"][1]
    fmid = {b: f for b, v, f in pts if abs(v - vmid) < 1e-6}
    curves = {}
    for b, v, f in pts:
        curves.setdefault(b, {})[v] = f / fmid[b]
    return {b: sorted(c.items()) for b, c in curves.items() if len(c) >= 2}


def count_window(f_hz, cycles, f_ref):
    """CNTCK = f/8 periods in a window of `cycles` reference cycles (closed form)."""
    return f_hz / 8 * cycles / f_ref


class Plant:
    """State of the analog side; cycle() advances it by one REFCK period."""

    def __init__(self, params, div_offset=0.0):
        p = self.p = params
        self.T = 1 / p["f_ref"]
        self.R = p["R"] * p["rscale"]
        self.C1 = p["C1"] * p["cscale"]
        self.C2 = p["C2"] * p["cscale"]
        self.vlo, self.vmid, self.vhi = p["window_v"]
        self.kn = p["Kvco_hz_per_v"] / (p["N"] * p["f_ref"])
        self.fc = band_centres(p)
        curves = band_curves(p)
        # each band's curve f / f_c against VCTRL: its own, the nearest measured band's,
        # or the normalised law's line (two points)
        self.curve = []
        for b in range(32):
            if curves:
                nb = min(curves, key=lambda c: (abs(c - b), c))
                self.curve.append(curves[nb])
            else:
                self.curve.append([(self.vmid - 1.0, 1 - self.kn), (self.vmid + 1.0, 1 + self.kn)])
        if p["pump_curve_v"] is None:
            self.cv = list(_SHAPE_V)
            gm16 = p["gm_eff"] * 16 / p["gm_code"]
            self.ca = [gm16 * v * g for v, g in zip(_SHAPE_V, _SHAPE_G)]
        else:
            self.cv, self.ca = list(p["pump_curve_v"]), list(p["pump_curve_a"])
        self.v0 = p["pump_offset_v"]
        self.vnull = 0.0               # the logic's offset null, V (ONULL)
        self.null_gain = 1.0           # the null's step over ONULL_STEP_V (a case's coarse DAC)
        self.amp = p["A_d"]            # the held wave's slope at the crossing
        r = p["peak_ratio"]            # sin e plus a third harmonic: slope A_d at 0, peak r A_d
        self.h1, self.h3 = (3 * r + 1) / 4, (1 - r) / 4
        self.peak = r * self.amp
        self.lsb_thr = p["vdd_v"] / 128
        self.cmpa = self.sgn = 0       # sscmp's latches at the last edge
        ratio = p["rcal_ratio"]
        self.rcal = ratio * self.R
        # the cycle's pieces: (duration, pump on, Phi, Gamma)
        R, C1, C2 = self.R, self.C1, self.C2
        A = np.array([[-1 / (R * C1), 1 / (R * C1), 0.0],
                      [1 / (R * C2), -1 / (R * C2), 0.0],
                      [0.0, 1.0, 0.0]])
        B = np.array([0.0, 1 / C2, 0.0])
        t_on, t_off = p["Td"], p["Td"] + p["d"] * self.T
        cuts = sorted({0.0, self.T, min(t_on, self.T), min(t_off, self.T),
                       *(k * self.T / 8 for k in range(1, 8))})
        cuts = [c for i, c in enumerate(cuts) if i == 0 or c - cuts[i - 1] > 1e-15]
        cache = {}
        self.pieces = []
        for a, b in zip(cuts, cuts[1:]):
            key = round((b - a) * 1e15)
            if key not in cache:
                Phi, G = expm_int(A, B, b - a)
                Phi[:, 2] = 0.0                        # S restarts at each piece
                cache[key] = (tuple(map(tuple, Phi)), tuple(G))
            on = t_on - 1e-15 <= a < t_off - 1e-15
            self.pieces.append((a, b - a, on) + cache[key])
        # state
        self.v1 = self.v2 = self.vmid
        self.ph = 0.0                  # ring phase mod 1 (cycles); the sampler's zero at 0
        self.dacc = float(div_offset) % 1.0   # ring cycles since the last divided edge
        self.cacc = 0.0                # ring cycles the counting chain has run (held while CNTEN is low)
        self.cnten = 0
        self.cntck = 0
        self.up = None                 # PFD: time (s, from this cycle's edge) UP began
        self.dn = None
        self.t = 0.0                   # time of this cycle's reference edge, s
        self.freq_scale = 1.0          # drift (DR-6 case): every band times this

    # ------------------------------------------------------------------ pieces
    def pump16(self, v, vnull=None):
        """Sub-sampling pump current at code 16 for input v (A), saturating at the ends;
        zero at the input offset v0; vnull the null (default this cycle's)."""
        cv, ca = self.cv, self.ca
        v = v - self.v0 + (self.vnull if vnull is None else vnull)
        if v <= cv[0]:
            return ca[0]
        if v >= cv[-1]:
            return ca[-1]
        i = 1
        while cv[i] < v:
            i += 1
        w = (v - cv[i - 1]) / (cv[i] - cv[i - 1])
        return ca[i - 1] + w * (ca[i] - ca[i - 1])

    def ring_lin(self, band, v):
        """(f, df/dv) of the ring in this band at VCTRL v, before the drift and the floor at 0."""
        c = self.curve[band]
        j = 0
        while j < len(c) - 2 and v > c[j + 1][0]:
            j += 1
        (va, ga), (vb, gb) = c[j], c[j + 1]
        k = (gb - ga) / (vb - va)
        return self.fc[band] * (ga + k * (v - va)), self.fc[band] * k

    def ring_hz(self, band, v):
        return max(0.0, self.freq_scale * self.ring_lin(band, v)[0])

    def vctrl_for(self, band, f_hz):
        """VCTRL at which this band runs at f_hz (on the curve's segment about VMID)."""
        f0, k = self.ring_lin(band, self.vmid)
        v = self.vmid + (f_hz / self.freq_scale - f0) / k
        for _ in range(4):                     # onto the right segment
            fv, k = self.ring_lin(band, v)
            v += (f_hz / self.freq_scale - fv) / k
        return v

    def phase_error_rad(self):
        """Output phase error e = phi_ref - phi_out at this edge, wrapped to (-pi, pi]."""
        w = self.ph - math.floor(self.ph + 0.5)       # -0.5 .. 0.5 cycles
        return -2 * math.pi * w

    def settled_phase_deg(self):
        """The phase error at which the locked loop settles with the null in force: the held
        voltage at which the pump's current is zero, asin(v / A_d)."""
        key = (self.vnull, self.v0)
        if getattr(self, "_settled_key", None) != key:
            lo, hi = -self.peak, self.peak
            if self.pump16(lo) * self.pump16(hi) > 0:
                v = lo if abs(self.pump16(lo)) < abs(self.pump16(hi)) else hi
            else:
                for _ in range(60):
                    v = (lo + hi) / 2
                    if (self.pump16(v) > 0) == (self.pump16(hi) > 0):
                        hi = v
                    else:
                        lo = v
            self._settled_key = key
            elo, ehi = -math.pi / 2, math.pi / 2          # the wave rises over +-pi/2
            for _ in range(60):
                e = (elo + ehi) / 2
                if self.wave(e) < v:
                    elo = e
                else:
                    ehi = e
            self._settled = math.degrees((elo + ehi) / 2)
        return self._settled

    def wave(self, e):
        """The held voltage at phase error e: A_d (h1 sin e + h3 sin 3e)."""
        return self.amp * (self.h1 * math.sin(e) + self.h3 * math.sin(3 * e))

    def held(self):
        return self.wave(self.phase_error_rad())

    def null_v(self, onull):
        """The null's input-referred voltage at code onull."""
        return self.null_gain * ONULL_STEP_V * (onull - ONULL_ZERO)

    def lpf_hold(self, o):
        """The tap VCTRL is held at under lpf's decode (PRE > PCAL > FRC), or None when the
        filter is released or parked for PCAL."""
        if o["pre"]:
            return self.vmid
        if o["pcal"] or not o["frc"]:
            return None
        return {1: self.vlo, 2: self.vhi, 3: self.vmid}[o["frc"]]

    def cal_node(self, psgn, pcode=16, onull=None):
        """The calibration node (V) at this cycle's null, or at code onull."""
        vin = self.p["vdd_v"] * PCAL_FRAC * (1 if psgn else -1)
        i = self.pump16(vin, None if onull is None else self.null_v(onull))
        v = self.vmid + self.p["pcal_gain"] * self.p["d"] * i * pcode / 16 * self.rcal
        return min(max(v, self.p["pump_vmin_v"]), self.p["pump_vmax_v"])

    def chain(self):
        """(CNTCK, CNTQ1, CNTQ0): the counting chain's state, ring cycles mod 8."""
        q = int(math.floor(self.cacc)) % 8
        return (q >> 2) & 1, (q >> 1) & 1, q & 1

    # ------------------------------------------------------------------ one cycle
    def cycle(self, o):
        """Advance one REFCK cycle with the logic's outputs o (dict of ints).

        Returns (sserr, vclo, vchi, flag, toggles): the comparators at this cycle's
        reference edge, FLAG for this cycle, and CNTCK's toggles as (s after the edge,
        level); sscmp's CMPA and SGN at the edge are left in self.cmpa, self.sgn."""
        p = self.p
        n_div = 12 + o["nsel"]
        self.vnull = self.null_v(o.get("onull", ONULL_ZERO))
        hold = self.lpf_hold(o)
        if hold is not None:
            self.v2 = hold
            if o["pre"]:
                self.v1 = self.vmid
        v = self.held()
        t = (o.get("thr", THR_ZERO) - THR_ZERO) * self.lsb_thr
        vc = p["cmp_offset_v"]
        self.cmpa = int(v > t + vc)
        sserr = int(self.cmpa or v < -t + vc)
        self.sgn = int(v > p["sgn_offset_v"])
        vclo = int(self.v2 < self.vlo + p["vmon_margin_v"])
        vchi = int(self.v2 > self.vhi - p["vmon_margin_v"])
        i_ss = self.pump16(v) * o["pcode"] / 16 if (o["ssen"] and not o["pcal"]) else 0.0
        dz = p["dz_wide_s"] if o["dzw"] else p["dz_narrow_s"]
        icp = p["Icp"] if o["fllen"] and hold is None else 0.0   # a held VCTRL takes no charge
        flag = 0

        def pulse(width, sign):
            nonlocal flag
            if width > dz + p["pfd_min_pulse_s"]:
                flag = 1
                self.v2 += sign * icp * (width - dz) / self.C2
        # the reference edge at t = 0
        if self.dn is not None:
            pulse(-self.dn, -1)
            self.dn = None
        elif self.up is None:
            self.up = 0.0
        toggles = []
        fs = self.freq_scale
        for (t0, dt, on, Phi, G) in self.pieces:
            x0, x1 = self.v1, self.v2
            if hold is not None:                # VCTRL on a tap, C1 held (or precharged)
                dth = fs * self.ring_lin(o["band"], hold)[0] * dt
            elif o["pcal"]:                     # ring on the calibration node, filter held
                dth = fs * self.ring_lin(o["band"], self.cal_node(o["psgn"], o["pcode"]))[0] * dt
            else:
                u = i_ss if on else 0.0
                self.v1 = Phi[0][0] * x0 + Phi[0][1] * x1 + G[0] * u
                self.v2 = Phi[1][0] * x0 + Phi[1][1] * x1 + G[1] * u
                s = Phi[2][0] * x0 + Phi[2][1] * x1 + G[2] * u
                f0, k = self.ring_lin(o["band"], x1)      # linear about the piece's start
                dth = fs * ((f0 - k * x1) * dt + k * s)
            if dth <= 0.0:
                continue
            rate = dt / dth                     # s per ring cycle in this piece
            # divided edges (the charge lands at the piece's end, an impulse)
            need = max(0.0, n_div - self.dacc)
            pos = 0.0
            while need <= dth - pos:
                pos += need
                te = t0 + pos * rate
                if self.up is not None:
                    pulse(te - self.up, +1)
                    self.up = None
                elif self.dn is None:
                    self.dn = te
                need = n_div
            self.dacc = n_div - need + (dth - pos)
            # CNTCK toggles every 4 ring cycles while enabled
            if o["cnten"]:
                k = math.floor(self.cacc / 4) + 1
                while 4 * k <= self.cacc + dth:
                    self.cntck ^= 1
                    toggles.append((t0 + (4 * k - self.cacc) * rate, self.cntck))
                    k += 1
                self.cacc += dth
            self.ph = (self.ph + dth) % 1.0
        # a pulse flags the cycle it ends in, and each whole cycle it runs through
        for start in (self.up, self.dn):
            if start is not None and start < 0.0:
                flag = 1
        # move the PFD's pending times into the next cycle's frame
        if self.up is not None:
            self.up -= self.T
        if self.dn is not None:
            self.dn -= self.T
        self.t += self.T
        return sserr, vclo, vchi, flag, toggles
