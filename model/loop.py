"""Sampled z-domain model of ringclock's two loops.

Sub-sampling loop (locked operation)
-------------------------------------
At reference edge k (period T = 1/f_ref) the sampler holds

    v_k = A_d * phi_k            (linear detector, A_d in V/rad)
    v_k = A_d * sin(phi_k)       (sinusoidal detector, for large errors)

where phi_k = phi_ref_k - phi_out(kT) is the output phase error in radians of the
output clock. The pump is pulsed: PEN lets it out for one ring period, d = 1/N of
the reference cycle, from Td after the sampling edge, with its transconductance gm_eff:

    i(t) = gm_eff * v_k          for kT + Td <= t < kT + Td + d*T

so its average over a reference cycle (the charge per cycle per volt over T) is d gm_eff

into the filter

    Z(s) = (1 + s R C1) / ( s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)) )

i.e. R in series with C1, the pair in parallel with C2, all at VCTRL. The ring moves
its frequency by Kvco (Hz/V) and the output phase integrates it:

    d(phi_out)/dt = 2 pi Kvco * VCTRL.

Filter and ring as one state space, x = [V_C1, VCTRL, phi_out], input the pump current:

    C1 dV_C1/dt  = (VCTRL - V_C1) / R
    C2 dVCTRL/dt = i - (VCTRL - V_C1) / R
    dphi_out/dt  = 2 pi Kvco VCTRL

Between edges the current is piecewise constant, so the discretization is exact
(step-invariant for this pulse shape): with Phi = e^{A T} and, for each reference
period m that the pulse overlaps (pulse piece [s0, s1] inside period m),

    Gamma_m = e^{A ((m+1) T - s1)} * integral_0^{s1-s0} e^{A tau} dtau * B

the state at the edges obeys

    x_{k+1} = Phi x_k + sum_m Gamma_m u_{k-m},     u_k = gm_eff * v_k.

Delayed inputs u_{k-1}..u_{k-M} join the state when the pulse crosses an edge.
Closing u_k = gm_eff A_d (phi_ref_k - phi_out_k) gives the jitter transfer
H(z) = phi_out / phi_ref (output phase against the reference phase, both as output
radians, i.e. as time: |H| = 1 at DC), evaluated on the unit circle z = e^{j 2 pi f T}.

Continuous estimate (the plan's form, for comparison)

    G(s) = K Z(s) e^{-s tau} / s,   K = A_d (d gm_eff) (2 pi Kvco),   H = G / (1 + G)

with tau = Td + d T / 2, the centroid of the pump pulse: a held sample acts, in the
continuous limit, as the average current d*gm_eff*v_k delayed to the pulse centre.
With the plan's PEN (one 4 GHz ring period from 0.25 ns after the sampling edge,
d = 1/16) tau = 0.375 ns. Kvco goes about as f = N f_ref, so at a fixed
transconductance K = A_d gm_eff Kvco / N holds over N.

Helper loop (divider, PFD, pump; acquisition)
---------------------------------------------
The PFD compares REFCK with DIVCK = f_out / N. A divided phase error phi_out/N is a
time error dt = phi / (2 pi N f_ref); the pump delivers the charge q = Icp * dt
(nothing when |dt| is inside the dead zone), short against T, so as an impulse at the
edge: x_{k+1} = Phi x_k + Phi B q_k. Same filter and ring.
Its damping is stated from the continuous second-order form with C2 neglected:

    G_h(s) = (Icp / 2 pi) (R + 1 / (s C1)) (2 pi Kvco) / (N s)
    1 + G_h = 0  ->  s^2 + s Icp R Kvco / N + Icp Kvco / (N C1) = 0
    wn   = sqrt(Icp * Kvco_rad / (2 pi N C1)) = sqrt(Icp Kvco / (N C1))
    zeta = R C1 wn / 2

(Kvco in Hz/V, Kvco_rad = 2 pi Kvco).

Parameters (SI units): Kvco_hz_per_v, A_d (V/rad), gm_eff (A/V, while PEN is on),
d (the pulse's share of the cycle, 0 < d <= 1), Td (s, pump pulse start
after the sampling edge), R (ohm), C1, C2 (F), N, f_ref (Hz), Icp (A);
optional rscale, cscale (corner spread of R and of C1, C2; default 1), dz_narrow_s and
dz_wide_s (helper dead zones, half widths in s), k_spread (trim residual on K for the
spread, default 0.2), Kvco_range_hz_per_v and N_range (the helper's [min, max]).
Keys starting with "_" are notes and are ignored.

CLI:  python3 -m model.loop --params model/params_plan.json [--spread] [--fixed-gm]
      [--set KEY=VALUE ...]
"""

from __future__ import annotations

import argparse
import json
import math
import sys

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

REQUIRED = ("Kvco_hz_per_v", "A_d", "gm_eff", "d", "Td", "R", "C1", "C2", "N",
            "f_ref", "Icp")
OPTIONAL = {"rscale": 1.0, "cscale": 1.0, "dz_narrow_s": 0.0, "dz_wide_s": 0.0,
            "k_spread": 0.2}
RANGES = ("Kvco_range_hz_per_v", "N_range")

# Passive spread of the signoff corners (rscale, cscale), typed in from
# signoff/ringclock.limits.toml.
CORNER_RC = {
    "tt": (1.0, 1.0),
    "ss_cold": (1.2, 1.1),
    "ss_hot": (1.2, 0.9),
    "ff_cold": (0.8, 0.9),
    "ff_hot": (0.8, 1.1),
}

SETTLE_TOL_DEG = 1.0
START_ERR_DEG = 90.0


# --------------------------------------------------------------------------- inputs

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite: {value!r}")
    return value


def check_params(params) -> dict:
    """Return a clean copy of params; raise ValueError on a missing or garbled entry."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a mapping of name to number")
    known = set(REQUIRED) | set(OPTIONAL) | set(RANGES)
    unknown = [k for k in params if k not in known and not str(k).startswith("_")]
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(sorted(map(str, unknown)))}")
    missing = [k for k in REQUIRED if k not in params]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    p = {k: _number(k, params[k]) for k in REQUIRED}
    for k, default in OPTIONAL.items():
        p[k] = _number(k, params.get(k, default))
    for k in ("Kvco_hz_per_v", "A_d", "gm_eff", "d", "R", "C1", "C2", "N", "f_ref",
              "Icp", "rscale", "cscale"):
        if p[k] <= 0:
            raise ValueError(f"parameter {k} must be positive, got {p[k]}")
    for k in ("Td", "dz_narrow_s", "dz_wide_s", "k_spread"):
        if p[k] < 0:
            raise ValueError(f"parameter {k} must not be negative, got {p[k]}")
    if p["d"] > 1:
        raise ValueError(f"parameter d is a duty, 0 < d <= 1, got {p['d']}")
    if p["N"] != round(p["N"]):
        raise ValueError(f"parameter N must be a whole ratio, got {p['N']}")
    if p["k_spread"] >= 1:
        raise ValueError(f"parameter k_spread must be below 1, got {p['k_spread']}")
    for k in RANGES:
        if k in params:
            r = params[k]
            if not isinstance(r, (list, tuple)) or len(r) != 2:
                raise ValueError(f"parameter {k} must be [min, max]")
            lo, hi = (_number(k, v) for v in r)
            if not 0 < lo <= hi:
                raise ValueError(f"parameter {k} must satisfy 0 < min <= max")
            p[k] = (lo, hi)
    return p


def load_params(path) -> dict:
    try:
        with open(path) as fh:
            raw = json.load(fh)
    except json.JSONDecodeError as exc:
        raise ValueError(f"{path}: not JSON: {exc}") from exc
    return check_params(raw)


def passives(p):
    """R, C1, C2 with the corner spread applied."""
    return p["R"] * p["rscale"], p["C1"] * p["cscale"], p["C2"] * p["cscale"]


# ---------------------------------------------------------------- filter and ring

def plant(p):
    """Continuous state space of filter + ring: x = [V_C1, VCTRL, phi_out], input i."""
    R, C1, C2 = passives(p)
    kv = 2 * math.pi * p["Kvco_hz_per_v"]
    A = np.array([[-1 / (R * C1), 1 / (R * C1), 0.0],
                  [1 / (R * C2), -1 / (R * C2), 0.0],
                  [0.0, kv, 0.0]])
    B = np.array([[0.0], [1 / C2], [0.0]])
    C = np.array([[0.0, 0.0, 1.0]])
    return A, B, C


def _expm_int(A, B, t):
    """(e^{A t}, integral_0^t e^{A tau} dtau B), by one exponential of [[A, B], [0, 0]]."""
    n, m = B.shape
    M = np.zeros((n + m, n + m))
    M[:n, :n] = A
    M[:n, n:] = B
    E = expm(M * t)
    return E[:n, :n], E[:n, n:]


def pulse_gammas(A, B, T, t_on, width):
    """Gamma_m for a unit current pulse on [t_on, t_on + width] after edge 0 (exact)."""
    t_off = t_on + width
    gammas = []
    m = 0
    while m * T < t_off - 1e-18 * T:
        s0, s1 = max(t_on, m * T), min(t_off, (m + 1) * T)
        if s1 > s0:
            _, G = _expm_int(A, B, s1 - s0)
            E, _ = _expm_int(A, B, (m + 1) * T - s1)
            gammas.append(E @ G)
        else:
            gammas.append(np.zeros_like(B))
        m += 1
    return gammas


def sampled_plant(p, loop="ss"):
    """Discrete state space (Ad, Bd, Cd) from u_k to phi_out at the reference edges.

    loop "ss": u_k is the pump current (A) held for the PEN pulse.
    loop "helper": u_k is the pump charge (C) delivered at the edge.
    State: [x_k, u_{k-1}, ..., u_{k-M}].
    """
    A, B, C = plant(p)
    T = 1 / p["f_ref"]
    Phi, _ = _expm_int(A, B, T)
    if loop == "ss":
        gammas = pulse_gammas(A, B, T, p["Td"], p["d"] * T)
    elif loop == "helper":
        gammas = [Phi @ B]
    else:
        raise ValueError(f"unknown loop {loop!r}")
    n, M = A.shape[0], len(gammas) - 1
    Ad = np.zeros((n + M, n + M))
    Bd = np.zeros((n + M, 1))
    Ad[:n, :n] = Phi
    Bd[:n] = gammas[0]
    for m in range(1, M + 1):
        Ad[:n, n + m - 1:n + m] = gammas[m]
    if M:
        Bd[n, 0] = 1.0                      # u_k becomes u_{k-1} next edge
        for j in range(1, M):
            Ad[n + j, n + j - 1] = 1.0      # shift register of past currents
    Cd = np.zeros((1, n + M))
    Cd[0, :n] = C
    return Ad, Bd, Cd


def loop_gain_per_rad(p, loop="ss"):
    """u per radian of output phase error (linear detector)."""
    if loop == "ss":
        return p["gm_eff"] * p["A_d"]                           # A/rad, on the pulse
    return p["Icp"] / (2 * math.pi * p["N"] * p["f_ref"])      # C/rad


def closed_loop(p, loop="ss"):
    """control.StateSpace (dt = T): phi_ref -> phi_out, linear detector."""
    Ad, Bd, Cd = sampled_plant(p, loop)
    T = 1 / p["f_ref"]
    open_loop = control.ss(Ad, Bd * loop_gain_per_rad(p, loop), Cd, 0, dt=T)
    return control.feedback(open_loop, 1, sign=-1)


def is_stable(sys_d) -> bool:
    return bool(np.all(np.abs(control.poles(sys_d)) < 1 - 1e-12))


def jitter_transfer(p, f_hz, loop="ss"):
    """Complex H(e^{j 2 pi f T}) of the sampled loop at the frequencies f_hz."""
    sys_d = closed_loop(p, loop)
    return freq_response(sys_d, np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / p["f_ref"]))


# ------------------------------------------------------------ continuous estimate

def ct_delay(p):
    """Centroid delay of the pump pulse: the continuous estimate's tau."""
    return p["Td"] + p["d"] / p["f_ref"] / 2


def ct_gain(p):
    """K = A_d (d gm_eff) (2 pi Kvco), d gm_eff the pump's average gain."""
    return p["A_d"] * p["gm_eff"] * p["d"] * 2 * math.pi * p["Kvco_hz_per_v"]


def ct_transfer(p, f_hz):
    R, C1, C2 = passives(p)
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    Z = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
    G = ct_gain(p) * Z * np.exp(-s * ct_delay(p)) / s
    return G / (1 + G)


# ------------------------------------------------------- bandwidth and peaking

def bandwidth_peaking(hfun, f_max, f_min=1e3, points=4000):
    """-3 dB bandwidth (Hz, first fall below 1/sqrt 2) and peaking (dB) of |H|."""
    f = np.geomspace(f_min, f_max, points)
    mag = np.abs(hfun(f))
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point between "
                         f"{f_min:.3g} and {f_max:.3g} Hz")
    i = below[0]
    g = lambda x: abs(hfun(np.array([x]))[0]) - 1 / math.sqrt(2)
    bw = brentq(g, f[i - 1], f[i], xtol=1e-6 * f[i])
    j = int(np.argmax(mag))
    peak = mag[j]
    if 0 < j < points - 1:
        res = minimize_scalar(lambda x: -abs(hfun(np.array([x]))[0]),
                              bounds=(f[j - 1], f[j + 1]), method="bounded",
                              options={"xatol": 1e-6 * f[j]})
        peak = max(peak, -res.fun)
    return bw, max(0.0, 20 * math.log10(peak))


def freq_response(sys_d, z):
    """C (z I - A)^-1 B + D of a single-input, single-output state space at each z."""
    A, B, C, D = (np.asarray(m, dtype=float) for m in (sys_d.A, sys_d.B, sys_d.C, sys_d.D))
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    M = z[:, None, None] * np.eye(A.shape[0]) - A
    x = np.linalg.solve(M, np.broadcast_to(B.astype(complex), (len(z),) + B.shape))
    return (C @ x)[:, 0, 0] + D[0, 0]


def sampled_bw_peak(p, loop="ss"):
    sys_d = closed_loop(p, loop)
    if not is_stable(sys_d):
        return math.nan, math.inf
    w = lambda f: freq_response(sys_d, np.exp(2j * np.pi * np.asarray(f) / p["f_ref"]))
    return bandwidth_peaking(w, 0.4999 * p["f_ref"])


def ct_bw_peak(p):
    return bandwidth_peaking(lambda f: ct_transfer(p, f), 100 * p["f_ref"])


# ------------------------------------------------------------------ time domain

def step_response(p, start_err_deg=START_ERR_DEG, cycles=5000, detector="sin",
                  f_err_hz=0.0, loop="ss"):
    """Output phase error at each reference edge, from a starting phase error.

    The loop starts settled (filter at its operating point) with the output phase
    start_err_deg behind the reference (a reference phase step of that size), and
    optionally the ring f_err_hz above its locked frequency. detector "sin" or
    "linear". Returns (t in s, error in output degrees), error_k = phi_ref - phi_out.
    """
    if detector not in ("sin", "linear"):
        raise ValueError(f"unknown detector {detector!r}")
    Ad, Bd, Cd = sampled_plant(p, loop)
    g = loop_gain_per_rad(p, loop)
    x = np.zeros(Ad.shape[0])
    x[2] = -math.radians(start_err_deg)                 # phi_out(0) = -error
    x[0] = x[1] = f_err_hz / p["Kvco_hz_per_v"]          # both plates: no current in R
    b, c = Bd[:, 0], Cd[0]
    dz = (p["dz_narrow_s"] if loop == "helper" else 0.0) * 2 * math.pi * p["N"] * p["f_ref"]
    err = np.empty(cycles + 1)
    for k in range(cycles + 1):
        e = -(c @ x)                                     # phi_ref = 0
        err[k] = e
        if loop == "ss":
            u = g * (math.sin(e) if detector == "sin" else e)
        else:
            u = g * e if abs(e) > dz else 0.0            # PFD drops pulses in the zone
        x = Ad @ x + b * u
    t = np.arange(cycles + 1) / p["f_ref"]
    return t, np.degrees(err)


def settle_time(t, err_deg, tol_deg=SETTLE_TOL_DEG):
    """Time after which |error| stays within tol_deg; inf if it never does."""
    out = np.nonzero(np.abs(err_deg) >= tol_deg)[0]
    if out.size == 0:
        return 0.0
    if out[-1] >= len(t) - 1:
        return math.inf
    return float(t[out[-1] + 1])


# ------------------------------------------------------------------ helper loop

def helper_wn_zeta(p, Icp=None, Kvco=None, N=None):
    """Continuous second-order helper loop, C2 neglected: (wn rad/s, zeta)."""
    R, C1, _ = passives(p)
    Icp = p["Icp"] if Icp is None else Icp
    Kvco = p["Kvco_hz_per_v"] if Kvco is None else Kvco
    N = p["N"] if N is None else N
    wn = math.sqrt(Icp * 2 * math.pi * Kvco / (2 * math.pi * N * C1))
    return wn, R * C1 * wn / 2


# -------------------------------------------------------------------- reports

def run(params: dict) -> dict:
    """The model bench's figures for one parameter set (one corner, one N)."""
    p = check_params(params)
    bw, peak = sampled_bw_peak(p)
    bw_ct, peak_ct = ct_bw_peak(p)
    t, err = step_response(p, START_ERR_DEG, detector="sin")
    _, zeta = helper_wn_zeta(p)
    return {
        "bw_mhz": bw / 1e6,
        "peak_db": peak,
        "lock_us": settle_time(t, err) * 1e6,
        "helper_zeta": zeta,
        "bw_ct_mhz": bw_ct / 1e6,
        "peak_ct_db": peak_ct,
    }


def worst(results):
    """Smallest and largest bandwidth and largest peaking over a list of run() dicts."""
    if not results:
        raise ValueError("no cases")
    bws = [r["bw_mhz"] for r in results]
    if any(not math.isfinite(b) for b in bws):
        raise ValueError("an unstable case has no bandwidth")
    return {"bw_lo_mhz": min(bws), "bw_hi_mhz": max(bws),
            "peak_max_db": max(r["peak_db"] for r in results),
            "bw_ct_lo_mhz": min(r["bw_ct_mhz"] for r in results),
            "bw_ct_hi_mhz": max(r["bw_ct_mhz"] for r in results),
            "peak_ct_max_db": max(r["peak_ct_db"] for r in results)}


def spread_cases(p, track_r=True):
    """K over +-k_spread (through gm_eff) at tt and at the four R/C corners.

    track_r: gm_eff follows 1/rscale, as the plan holds it (the pair's gm ~ 1/Rb from
    a constant-gm reference whose resistor spreads with the filter's R). Parameters
    measured by block benches at a corner already hold their spread; this is for the
    plan's numbers only.
    """
    cases = []
    for corner, (rs, cs) in CORNER_RC.items():
        for kf in (1 - p["k_spread"], 1.0, 1 + p["k_spread"]):
            q = dict(p, rscale=p["rscale"] * rs, cscale=p["cscale"] * cs,
                     gm_eff=p["gm_eff"] * kf / (rs if track_r else 1.0))
            for k in RANGES:
                q.pop(k, None)
            cases.append((corner, kf, q))
    return cases


def helper_spread(p, track_r=True):
    """Helper zeta over Kvco range x N range x R/C corners: (min, max), each with its case.

    track_r: Icp follows 1/rscale (the pump mirrors VBN from the bias block's
    resistor-defined reference).
    """
    kv = p.get("Kvco_range_hz_per_v", (p["Kvco_hz_per_v"],) * 2)
    nr = p.get("N_range", (p["N"],) * 2)
    found = []
    for corner, (rs, cs) in CORNER_RC.items():
        q = dict(p, rscale=p["rscale"] * rs, cscale=p["cscale"] * cs)
        icp = p["Icp"] / (rs if track_r else 1.0)
        for k in kv:
            for n in nr:
                found.append((helper_wn_zeta(q, Icp=icp, Kvco=k, N=n)[1], corner, k, n))
    return min(found), max(found)


def _fmt(x):
    return f"{x:.4g}" if math.isfinite(x) else str(x)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.loop",
                                 description="ringclock sampled loop model")
    ap.add_argument("--params", required=True, help="JSON parameter file")
    ap.add_argument("--spread", action="store_true",
                    help="also K +-k_spread x R/C corners, and the helper's zeta range")
    ap.add_argument("--fixed-gm", action="store_true",
                    help="with --spread: gm_eff and Icp do not follow 1/rscale")
    ap.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                    help="override one numeric parameter of the file (repeatable)")
    args = ap.parse_args(argv)
    try:
        p = load_params(args.params)
        for item in args.set:
            key, sep, value = item.partition("=")
            if not sep or key not in REQUIRED + tuple(OPTIONAL):
                raise ValueError(f"--set {item!r}: not KEY=VALUE of a numeric parameter")
            try:
                p[key] = float(value)
            except ValueError:
                raise ValueError(f"--set {item!r}: not a number") from None
        p = check_params(p)
        res = run(p)
    except (OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for k, v in res.items():
        print(f"{k} = {_fmt(v)}")
    if args.spread:
        rows = []
        for corner, kf, q in spread_cases(p, not args.fixed_gm):
            r = run(q)
            rows.append(r)
            print(f"# {corner:8s} K x{kf:.2f}: bw_mhz {_fmt(r['bw_mhz'])} "
                  f"peak_db {_fmt(r['peak_db'])} bw_ct_mhz {_fmt(r['bw_ct_mhz'])} "
                  f"peak_ct_db {_fmt(r['peak_ct_db'])} lock_us {_fmt(r['lock_us'])}")
        for k, v in worst(rows).items():
            print(f"{k} = {_fmt(v)}")
        print(f"lock_max_us = {_fmt(max(r['lock_us'] for r in rows))}")
        (zmin, c0, k0, n0), (zmax, c1, k1, n1) = helper_spread(p, not args.fixed_gm)
        print(f"# helper zeta min at {c0}, Kvco {k0 / 1e9:.2f} GHz/V, N {n0:.0f}; "
              f"max at {c1}, Kvco {k1 / 1e9:.2f} GHz/V, N {n1:.0f}")
        print(f"helper_zeta_min = {_fmt(zmin)}")
        print(f"helper_zeta_max = {_fmt(zmax)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
