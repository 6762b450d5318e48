#!/usr/bin/env python3
"""Bench `model`: the blocks that set the loop, measured at this corner, then the
bandwidth trim as rtl/bw_trim.sv runs it and the sampled loop model for N = 12 to 16,
matched and over mc_samples fixed seeds of threshold mismatch.

Measured here (schematic, this corner's header and netlist):
  ring      f(BAND, VCTRL) at VMID for the band search, at VMID -+ CAL_DV in the bands
            picked at N = 12, 14, 16, and at each lock point -+ DV_LOCAL (bench/tb_model_ring.sp,
            one ngspice process in pipe mode): the band's monotone cubic, straight past its
            points to VLO and VHI, the local Kvco; every point and seed starts its operating
            point from the ring deck's own at VMID as .nodeset, each band segment's nodes
            from band 16 or 15 (every bit flipped), whichever has the point's bit
  A_d       the sampler on the real tap (sspd on P0/N0, held in track): the slope of VSP -
            VSN where it crosses, times T / 2 pi, and the held wave over a period, whose
            peaks the trim's search reads; CK's rise after the crossing the loop locks on
  pump      sscp's current at DC (PEN high) against VSP - VSN for each slice, with PCAL at
            +-VDD/7 and at two null codes (bench/tb_model_fllcp.sp, one deck a die); for the
            matched die the same pump with PEN pulsed, one ring period a reference cycle,
            from the DC deck's state, gives the average over a cycle against the DC current
            and the charge's centre
  filter    R, C1, C2 and Rcal of ip/lpf.sp as the netlist states them (Rcal with the
            VMID tap's RCAL_TAP)
  helper    fllcp's up and down currents at VMID (the same deck)
The trim (the RTL's arithmetic on these blocks): band search at VMID, 5 trials of 8 counted
cycles (f/2 resolution); pick pair at PCODE 16 through Rcal, 2 x 48 cycles: D, the offset S
and ONULL; the beat search (set_beat: CMPA's period checked, a miss counted for its sign and
moved along the measured slope, N_TRY checks); A from the held beat's peaks on sscmp (24 samples a step, seeded 4-step
searches, THR steps VDD/128); P1 = round(16 KA_NOM / (A D 128/48)); final pair at P1, 2 x
128 cycles: D1; PCODE = round(P1 KA_NOM / (A D1)), cal_fail outside 1..31. Locked, the
re-null holds the pump's zero at the held level 0, where A_d and gm are read.
Each seed: the same trim and model on its own ring at the matched 4.0 GHz lock point (its
frequency shift scales the matched ring's table; its A_d scales the matched A_d at each N),
its own pump and helper. sscmp's copies are drawn, but sscmp is not simulated: its offset
cancels in A, and the threshold DAC is a resistor ladder.
The cold start (rows cold_start and cold_start_mismatch): bench/logic.py's cold_starts, the
RTL in Icarus around the plant, at N = 12 and 16 for the matched die and N = 16 for each
seed that trims; a die that never locks prints inf (no value, a failed row).
"""
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import (F_REF, BenchError, NgspicePipe, cpu_seconds, deck, figure,  # noqa: E402
                       main, mismatch_copies, window, with_lines)
from model import loop  # noqa: E402

N_RANGE = range(12, 17)        # N = 12 + NSEL
K0 = 6.7e3                     # the loop gain the trim aims at with R = 10 kohm (R6-5), /s
R0 = 10e3
CODE_TRIM = 16                 # the code the pick pair counts at
CODE_MIN, CODE_MAX = 1, 31
BITS = (1, 2, 4, 8, 16)
ONULL_MID = 128                # offset binary: 128 is no null
NULL_RATIO = 40                # (VDD/7) / LSB_null in the RTL's ONULL arithmetic: 0.1 V / 2.5 mV
THR_MID = 64                   # sscmp's threshold code for T = 0; T = (THR - 64) VDD/128
SEARCH_CYCLES, PICK_CYCLES, FINAL_CYCLES = 8, 48, 128
PEAK_SAMPLES = 24              # samples a threshold step, after PEAK_DROP
PEAK_DROP = 3                  # samples dropped after a THR change (DAC and synchroniser)
PEAK_STEPS = (8, 4, 2, 1)      # the seeded 4-step searches
SSERR_FRAC = 0.7
PHASES = (0.0, 0.5, 0.999)     # counter phases: where the first f/2 edge falls in a count
VC_COMPLIANCE = (0.15, 0.55)   # sscp's output compliance: the calibration node stops there
DV_LOCAL = 0.02                # the ring at each lock point -+ DV_LOCAL: local Kvco
RING_STOP, RING_FROM = 1.3e-9, 0.35e-9  # a ring point: from the kick, read from 0.35 ns
SEED_STOP = 0.9e-9             # a seed's ring point: 2.2 periods at 4 GHz read; the matched
                               # point's frequency is read over the same window
OWN_N = (12, 14, 16)           # the lock bands measured across VCTRL; the others' shape interpolated
CAL_DV = 0.1                   # an own band's points beside VMID: where the trim's counts run
RING_STEP = "6p"               # 42 steps a period at 4 GHz: f 0.17 % under a 2 ps run (tt), the
                               # same for every die, so a seed's shift against the matched holds
PUMP_SWEEP, PUMP_STEP = 0.3, 0.05    # sscp's input sweep at DC, V
NULL_PROBE = 32                # null codes 128 -+ 32 measure the null's step
RCAL_TAP = 12.0e3              # VMID's ladder tap and the switch behind lpf's Rcal line: 330.0k
                               # at tt with a probe current into VCTRL (318k on the line); the
                               # probe's deck (lpf with PCAL high) had no operating point at ss_cold
PULSE_VIN = (-0.1, 0.0, 0.1)   # the matched pump's pulsed points (V)
PULSE_N = (16,)                # ... at these ratios (at tt 12 gave a gain 0.5 % above 16's)
PULSE_RISE = 40e-12            # PEN's edges in the pulsed run (15 ps stopped ngspice at the first
                               # edge with max steps of 20 ps: timestep too small)
CK_TO_PEN_S = 40e-12           # refbuf's CK rise to PEN rise: two kit flip-flops' clock to Q
                               # and a gate (an estimate; refbuf is not run here)
PEAK_UNSTABLE_DB = 1000.0      # an unstable loop's row: bandwidth 0 MHz, peaking 1000 dB
MC_SEED0 = 2000                # seed k draws from numpy's default_rng(MC_SEED0 + k)
SEED_JOBS = 2                  # ngspice processes at once
# Every block that sets the loop's gain, offset or thresholds: one draw a FinFET line, each
# seed's copies written once and included by each of its decks.
MC_CELLS = ["ring", "ring_cell", "ring_bias", "sspd", "bias", "sscp", "fllcp", "sscmp"]
RING_VECTORS = ["v(p0)", "v(n0)", "v(vsp)", "v(vsn)", "v(ck)"]


def rtl_parameter(name, path=None):
    """An integer parameter of rtl/bw_trim.sv, or None when the RTL has no such line."""
    path = Path(path) if path else ROOT / "rtl" / "bw_trim.sv"
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", path.read_text()) if path.is_file() else None
    return int(found.group(1)) if found else None


# KA_NOM: A x D1 at code 16 (A in THR steps, D1 over 128 cycles at f/2) that gives K0 with
# R = 10 kohm, from tt's matched blocks (this bench prints ka_nom at each corner). The RTL's
# parameter wins where rtl/bw_trim.sv has one.
KA_NOM_BENCH = 2943            # tt blocks (CI rehearsal of 22c1d71, model.ka_nom): A 47.75 x D1 80.71 x 6.7e3 / 8774
KA_NOM = rtl_parameter("KA_NOM") or KA_NOM_BENCH
A_NOM = rtl_parameter("A_NOM") or 48             # the peak searches' seed, THR steps
BEAT_PERIOD = (rtl_parameter("P_LO") or 17, rtl_parameter("P_HI") or 24)   # CMPA's period, cycles
BEAT_TMO = rtl_parameter("P_TMO") or 48
BEAT_TRIES = rtl_parameter("N_TRY") or 6


# ================================================================ measurement functions
# (pure: tests/test_model_bench.py holds each to known answers)

LEVELS = np.round(np.arange(-0.25, 0.2501, 0.005), 4)   # held levels where A_d is read, V


def tap_figures(t, tap, held, t_from, levels=LEVELS):
    """Frequency (Hz) of the tap's differential wave, and the sampler's gain at each held
    level: A(level) = the held difference's slope where it crosses `level` (rising and
    falling crossings, magnitudes averaged) times T / 2 pi, in V/rad; NaN where the held
    wave does not cross the level twice each way."""
    t, tap, held = (np.asarray(x, dtype=float) for x in (t, tap, held))
    late = t >= t_from
    edges = measure.crossings(t[late], tap[late], 0.0, "rise")
    if len(edges) < 2:
        raise measure.MeasureError(f"tap: {len(edges)} rising crossings after {t_from:.3g} s, need 2")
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


def period_frequency(t, tap):
    """Frequency from the differential tap's zero crossings, rising to rising and falling to
    falling (an offset makes the halves unequal: seed 0 at tt crossed 129 and 114 ps apart
    in turn), the whole periods of both directions pooled; two crossings of one direction
    at least."""
    spans, periods = 0.0, 0
    for d in ("rise", "fall"):
        x = measure.crossings(t, tap, 0.0, d)
        if len(x) >= 2:
            spans += x[-1] - x[0]
            periods += len(x) - 1
    if not periods:
        raise measure.MeasureError("tap: under two crossings in either direction")
    return periods / spans


def held_wave(t, tap, held, t_from, points=64):
    """The held difference over one period against the phase (0..1 from the tap's rising
    crossing), averaged over the whole periods after t_from: `points` values."""
    t, tap, held = (np.asarray(x, dtype=float) for x in (t, tap, held))
    late = t >= t_from
    edges = measure.crossings(t[late], tap[late], 0.0, "rise")
    if len(edges) < 2:
        raise measure.MeasureError(f"tap: {len(edges)} rising crossings after {t_from:.3g} s, need 2")
    phase = (np.arange(points) + 0.5) / points
    waves = [np.interp(a + phase * (b - a), t, held) for a, b in zip(edges[:-1], edges[1:])]
    return np.mean(waves, axis=0)


def ck_after_crossing(t, tap, ck, vdd, t_from):
    """Mean time from each falling crossing of the tap (where the loop locks: a lagging
    output holds VSP > VSN, which speeds the ring) to CK's next rise through VDD/2."""
    t, tap, ck = (np.asarray(x, dtype=float) for x in (t, tap, ck))
    late = t >= t_from
    falls = measure.crossings(t[late], tap[late], 0.0, "fall")
    rises = measure.crossings(t[late], ck[late], vdd / 2, "rise")
    gaps = [rises[rises > x][0] - x for x in falls if np.any(rises > x)]
    if not gaps:
        raise measure.MeasureError("no CK rise after a falling crossing of the tap")
    return float(np.mean(gaps))


def count(f_hz, phase, cycles, f_ref=F_REF):
    """The logic's count of `cycles` reference cycles at f/2 resolution (CNTCK edges x 4
    plus the latched low bits), the first f/2 edge `phase` of its period into the window."""
    if not 0 <= phase < 1:
        raise ValueError(f"counter phase {phase} outside [0, 1)")
    return math.floor(f_hz * cycles / (2 * f_ref) + phase)


def round_half_up(x):
    return math.floor(x + 0.5)


def band_search(f_vmid, n, phase=0.5):
    """Five trials MSB first at VMID, a bit kept when the 8-cycle count is <= 4N.
    f_vmid: {band: Hz} (only the bands visited are read). Returns (band, tried)."""
    band, tried = 0, []
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        tried.append(trial)
        if trial not in f_vmid:
            raise KeyError(trial)
        if count(f_vmid[trial], phase, SEARCH_CYCLES) <= 4 * n:
            band = trial
    return band, tried


def peak_search(wave, f_beat, phase0, seed_thr, above, lsb, f_ref=F_REF):
    """sscmp's search on the held beat as rtl/bw_trim.sv runs it: wave is the held
    difference over one ring period (uniform in phase), sampled once a reference cycle, so
    sample k sits at phase0 + k f_beat / f_ref. A step at THR drops PEAK_DROP samples (DAC
    and synchroniser), then takes up to PEAK_SAMPLES and ends at the one that decides it:
    `above` True passes when CMPA fires once (P+), False when it fires in all (P-). A 4-step
    search over 16 codes from seed_thr - 8 keeps the largest THR that passes; ending at its
    range's edge it runs again 15 codes on (twice at most). Returns (THR, samples used)."""
    w = np.asarray(wave, dtype=float)
    k = [0]

    def test(thr):
        k[0] += PEAK_DROP
        for _ in range(PEAK_SAMPLES):
            ph = (phase0 + k[0] * f_beat / f_ref) % 1.0
            k[0] += 1
            v = np.interp(ph * len(w), np.arange(len(w) + 1), np.append(w, w[0]))
            fired = v > (thr - THR_MID) * lsb
            if fired == above:
                return above
        return not above

    lo = seed_thr - 8
    for rep in range(3):
        x = lo
        for b in PEAK_STEPS:
            if test(x + b):
                x += b
        if rep < 2 and x == lo + 15:
            lo += 15
        elif rep < 2 and x == lo and not test(lo):
            lo -= 15
        else:
            break
    return x, k[0]


def rtl_round(num, den):
    """bw_trim's rounded division of magnitudes, floor((2 num + den) / 2 den), on udiv's
    24-bit operands; its 9-bit quotient saturates at 511."""
    mask = (1 << 24) - 1
    num2, den2 = ((num << 1) + den) & mask, (den << 1) & mask
    if den2 == 0 or (num2 >> 9) >= den2:
        return 511
    return num2 // den2


def beat_left(kq, period, n):
    """The beat left over after a missed check, as bw_trim's D_CORR takes it: (E, P or 1),
    E = 40 dK (times P where the period gives it). Far (P < 8 or |Kq - 48 N| >= 5 ring
    cycles): 1920 N + 96 - 40 Kq, from the count; no period (BEAT_TMO, under 5.2 MHz): 96,
    a fixed step up; else 96 P - sgn(Kq - 48 N) 1920, the period signed by the count."""
    bnum = 1920 * n + 96 - 40 * kq
    ks = 40 * kq - 1920 * n
    if period < 8 or abs(ks) >= 200:
        return bnum, 1
    if period == BEAT_TMO:
        return 96, 1
    return 96 * period - (-1920 if ks < 0 else 1920), period


def beat_slope(o, kq, oa, ka, so, sk, e, eneg):
    """bw_trim's SLOPE state, in half codes: the last two counted points (oa, ka) and (o, kq),
    4 ring cycles or more apart and rising, give the slope sk / so (so half codes held to 255,
    sk ring cycles to 1023); else a move too short to measure that left the beat on the same
    side (E's sign the last move's, eneg: down) doubles so (while under 128). Returns (so, sk)."""
    do, dk = o - oa, kq - ka
    if do != 0 and abs(dk) >= 4 and (do < 0) == (dk < 0):
        return min(abs(do), 255), min(abs(dk), 1023)
    if do != 0 and (e < 0) == eneg and so < 128:
        return 2 * so, sk
    return so, sk


BEAT_OMAX = 510                # half codes: ONULL 255 with no dither


def beat_move(o, e, den, so, sk):
    """The secant's aim after a miss, half codes: round(|E| so / (40 sk den)), one at least,
    E's way, held to 0..BEAT_OMAX."""
    q = max(rtl_round(abs(e) * so, 40 * sk * den), 1)
    return min(max(o - q if e < 0 else o + q, 0), BEAT_OMAX)


def beat_bracket(o, e, den, lo, hi):
    """The bracket after a miss at half code o: E >= 0 (the beat under 12.5 MHz) makes o the
    lower end, else the upper; each end (o, |E|, den) or None. Returns (lo, hi)."""
    end = (o, abs(e), den)
    return (end, hi) if e >= 0 else (lo, end)


def beat_next(aim, lo, hi):
    """The next half code from the secant's aim and the bracket: the aim when it falls
    strictly inside, else the bracket's midpoint (floor). With both ends one half code or
    less apart no code is left between them: (the nearer end, True), nearer by |E| / den
    (the lower on a tie). Returns (half code, closed)."""
    if lo is None or hi is None:
        return aim, False
    if hi[0] - lo[0] <= 1:
        return (lo[0] if lo[1] * hi[2] <= hi[1] * lo[2] else hi[0]), True
    if lo[0] < aim < hi[0]:
        return aim, False
    return (lo[0] + hi[0]) // 2, False


# the beat search's REFCK cycles (rtl/README.md's sequence): a division 11, the settle 11
# (the null's division beside the first), CMPA's period its first edge (half a period on
# average) and one period, P_TMO at most; a miss adds the node's count 49, SLOPE 1 and a
# division
BEAT_DIV_CYCLES, BEAT_SETTLE_CYCLES, BEAT_COUNT_CYCLES = 11, 11, 49


def period_cycles(period):
    return min(round_half_up(1.5 * period), BEAT_TMO)


def beat_first(kp, dd, n):
    """The first aim, half codes: 256 + round(2 (1920 N + 96 - 40 Kp) / D), held to
    0..BEAT_OMAX (the node 12.5 MHz above N f_ref; a null code moves Cp by D / 80)."""
    b = 1920 * n + 96 - 40 * kp
    return min(max(2 * ONULL_MID + (-1 if b < 0 else 1) * rtl_round(2 * abs(b), dd), 0), BEAT_OMAX), b < 0


def set_beat(kcount, kp, dd, n, f_at):
    """The A dwell's null as rtl/bw_trim.sv sets it, in half codes o (ONULL o // 2, one more
    on every other REFCK cycle when o is odd: the node's average moves half a step) and ring
    cycles K over 48 cycles (freq_count's full resolution; the count is K / 2): the first aim
    (beat_first), then CMPA's period (REFCK cycles, f_ref / |beat|, BEAT_TMO at most) checked
    against BEAT_PERIOD. A miss counts the node (kcount(o): the beat's sign), takes the slope
    (beat_slope; first D / 80 from (256, Kp)), the beat left over (beat_left), the bracket
    (beat_bracket) and the next code (beat_move's aim kept inside the bracket, beat_next);
    when the bracket has closed the search ends on its nearer end, checked already.
    BEAT_TRIES checks at most. f_at(o) is the ring's beat (Hz). Returns (o, beat, tries,
    cycles), o None after BEAT_TRIES checks; tries [(o, beat, period, Kq or None), ...];
    cycles from the pick pair's end to the search's end."""
    lo_p, hi_p = BEAT_PERIOD
    o, eneg = beat_first(kp, dd, n)
    oa, ka, so, sk = 2 * ONULL_MID, kp, 2 * NULL_RATIO, min(dd, 1023)
    lo = hi = None
    tries, cycles = [], BEAT_DIV_CYCLES
    for k in range(BEAT_TRIES):
        fb = f_at(o)
        period = min(round_half_up(F_REF / abs(fb)), BEAT_TMO) if fb else BEAT_TMO
        cycles += BEAT_SETTLE_CYCLES + period_cycles(period)
        if lo_p <= period <= hi_p or k == BEAT_TRIES - 1:
            tries.append((o, fb, period, None))
            return (o if lo_p <= period <= hi_p else None), fb, tries, cycles
        kq = kcount(o)
        tries.append((o, fb, period, kq))
        e, den = beat_left(kq, period, n)
        so, sk = beat_slope(o, kq, oa, ka, so, sk, e, eneg)
        lo, hi = beat_bracket(o, e, den, lo, hi)
        oa, ka, eneg = o, kq, e < 0
        o, closed = beat_next(beat_move(o, e, den, so, sk), lo, hi)
        cycles += BEAT_COUNT_CYCLES + 1 + BEAT_DIV_CYCLES
        if closed:
            return o, f_at(o), tries, cycles


def trim_codes(a, d, d1=None, ka_nom=None):
    """P1 = round(16 KA_NOM / (A D 128/48)) from the pick pair; with the final pair's D1,
    PCODE = round(P1 KA_NOM / (A D1)). Returns (P1, PCODE or None, fail)."""
    ka_nom = KA_NOM if ka_nom is None else ka_nom
    if a <= 0 or d <= 0:
        return CODE_TRIM, None, True
    p1 = round_half_up(CODE_TRIM * ka_nom * PICK_CYCLES / (a * d * FINAL_CYCLES))
    p1 = min(max(p1, CODE_MIN), CODE_MAX)
    if d1 is None:
        return p1, None, False
    if d1 <= 0:
        return p1, None, True
    code = round_half_up(p1 * ka_nom / (a * d1))
    return p1, code, not CODE_MIN <= code <= CODE_MAX


def onull_code(s, d):
    """ONULL = 128 - round((S / D) (VDD/7) / LSB_null), held to 0..255."""
    return min(max(ONULL_MID - round_half_up(s / d * NULL_RATIO), 0), 255)


class Pump:
    """One die's sscp: the average current over a reference cycle at each code, input and
    null, from its DC curves: average = gain d I_dc + injection x code / 16, with the
    matched pulsed run's gain and injection at code 16 (pulse_map); a slice's switching
    charge scales with its weight (doc/failures.md). bits {1: (v, i), ...} at DC; cal
    {+1: i, -1: i} at code 16 with PCAL high; null_lsb in V (input-referred)."""

    def __init__(self, bits, cal, null_lsb, pulse=None):
        self.bits, self.cal, self.null_lsb = bits, cal, null_lsb
        # {N: (gain, injection)} at two ratios, linear in N between (and beyond) them
        self.pulse = pulse or {16: (1.0, 0.0)}
        v16, i16 = bits[16]
        # the ladder's input as the pair sees it: where the code-16 curve meets the PCAL current
        self.v_cal = {s: self._invert(v16, i16, cal[s]) for s in (1, -1)}

    @staticmethod
    def _invert(v, i, target):
        if not (min(i) <= target <= max(i)):
            raise ValueError(f"PCAL current {target:.3g} A outside the code-16 sweep")
        order = np.argsort(i)
        return float(np.interp(target, np.asarray(i)[order], np.asarray(v)[order]))

    def dc(self, code, v):
        total = 0.0
        for bit in BITS:
            if code & bit:
                vv, ii = self.bits[bit]
                total = total + np.interp(v, vv, ii)
        return total

    def avg(self, code, v, onull, d):
        """Average current (A) at `code`, held input v, null code onull, pulse duty d."""
        vin = v + (onull - ONULL_MID) * self.null_lsb
        gain, inject = self.at(1 / d)
        return gain * d * self.dc(code, vin) + inject * code / 16

    def at(self, n):
        """The pulsed map's (gain, injection) at ratio n."""
        ns = sorted(self.pulse)
        if len(ns) == 1:
            return self.pulse[ns[0]][:2]
        (n0, n1) = ns[0], ns[-1]
        w = (n - n0) / (n1 - n0)
        return tuple((1 - w) * a + w * b for a, b in zip(self.pulse[n0][:2], self.pulse[n1][:2]))

    def avg_cal(self, code, sign, onull, d):
        return self.avg(code, self.v_cal[sign], onull, d)

    def zero(self, code, onull, d):
        """The held input at which the average current is zero, or None inside no sweep."""
        vv = self.bits[16][0]
        i = np.array([self.avg(code, x, onull, d) for x in vv])
        sign = np.nonzero(np.diff(np.sign(i)))[0]
        if not len(sign):
            return None
        k = sign[np.argmin(np.abs(vv[sign]))]
        return float(vv[k] - i[k] * (vv[k + 1] - vv[k]) / (i[k + 1] - i[k]))

    def gm(self, code, v, onull, d, h=0.01):
        return (self.avg(code, v + h, onull, d) - self.avg(code, v - h, onull, d)) / (2 * h)


def pulse_map(dc_pairs, avg_pairs, d):
    """Average current against d x DC current (least squares over the pulsed points):
    returns (gain, injection a slice on at code 16)."""
    x = d * np.asarray(dc_pairs, dtype=float)
    y = np.asarray(avg_pairs, dtype=float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise ValueError("the pulsed points do not span the pump's current")
    gain, inject = np.polyfit(x, y, 1)
    return float(gain), float(inject)


def read_sweep(path, names):
    """A wrdata file of a DC sweep (wr_singlescale, wr_vecnames): {'v-sweep': array, name:
    array}. Raises on a missing file, a header that does not start with v-sweep, a missing
    name, a ragged, non-numeric or non-finite row, or no rows."""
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


EXTRAP_SPAN = 0.05             # V: the chord a band's curve continues along past its points


class BandCurve:
    """One band's f(VCTRL): monotone cubic (PCHIP) through its measured points; past them a
    line along the chord from the end point to the nearest point EXTRAP_SPAN or more in
    (PCHIP's own end cubic, on the 1.5 mV between a lock point's +20 mV and VMID + 0.1 V,
    fell from 4.04 to 1.40 GHz at VHI at ff_cold)."""

    def __init__(self, points):
        pts = sorted(dict(points).items())
        if len(pts) < 3:
            raise ValueError("a band needs three points for its curve")
        v, f = (np.array(x, dtype=float) for x in zip(*pts))
        self.v, self.f = v, f
        self.p = PchipInterpolator(v, f, extrapolate=False)
        self.dp = self.p.derivative()
        lo = next((j for j in range(1, len(v)) if v[j] - v[0] >= EXTRAP_SPAN), len(v) - 1)
        hi = next((j for j in range(len(v) - 2, -1, -1) if v[-1] - v[j] >= EXTRAP_SPAN), 0)
        self.ends = ((v[0], f[0], (f[lo] - f[0]) / (v[lo] - v[0])),
                     (v[-1], f[-1], (f[-1] - f[hi]) / (v[-1] - v[hi])))

    def _end(self, v):
        return self.ends[0] if v < self.v[0] else self.ends[1] if v > self.v[-1] else None

    def __call__(self, v):
        end = self._end(v)
        return float(self.p(v)) if end is None else float(end[1] + end[2] * (v - end[0]))

    def slope(self, v):
        end = self._end(v)
        return float(self.dp(v)) if end is None else float(end[2])


class ShapedCurve:
    """A band measured at VMID only: the shape f / f(VMID) of the measured bands on either
    side, interpolated by band, times the band's own f at VMID."""

    def __init__(self, lo, hi, w, f_mid, vmid):
        self.parts = ((lo, (1 - w) * f_mid / lo(vmid)), (hi, w * f_mid / hi(vmid)))

    def __call__(self, v):
        return sum(c(v) * k for c, k in self.parts)

    def slope(self, v):
        return sum(c.slope(v) * k for c, k in self.parts)


def complete_vmid(f_vmid, bands=range(32)):
    """f at VMID for every band: the measured ones, the others log-linear in band between
    (or beyond) the nearest measured bands (the bands are geometric)."""
    keys = sorted(f_vmid)
    if len(keys) < 2:
        raise ValueError("two bands at VMID at least")
    out = {}
    for b in bands:
        if b in f_vmid:
            out[b] = f_vmid[b]
            continue
        lo = max([k for k in keys if k < b], default=keys[0])
        hi = min([k for k in keys if k > b], default=keys[-1])
        if lo == hi:
            lo, hi = (keys[0], keys[1]) if b < keys[0] else (keys[-2], keys[-1])
        w = (b - lo) / (hi - lo)
        out[b] = math.exp((1 - w) * math.log(f_vmid[lo]) + w * math.log(f_vmid[hi]))
    return out


class BandCurves(dict):
    """{band: curve}: a BandCurve for each band with measured points ({band: [(V, f), ...]}),
    any other band a ShapedCurve from the measured bands on either side, made when asked."""

    def __init__(self, measured, f_vmid, vmid):
        super().__init__({b: BandCurve(pts) for b, pts in measured.items()})
        self.own, self.f_vmid, self.vmid = sorted(self), complete_vmid(f_vmid), vmid

    def __missing__(self, b):
        if b not in self.f_vmid:
            raise KeyError(b)
        keys = self.own
        lo = max([k for k in keys if k < b], default=keys[0])
        hi = min([k for k in keys if k > b], default=keys[-1])
        w = 0.0 if hi == lo else (b - lo) / (hi - lo)
        self[b] = ShapedCurve(self[lo], self[hi], w, self.f_vmid[b], self.vmid)
        return self[b]

    def __contains__(self, b):
        return b in self.f_vmid


def band_curves(measured, f_vmid, vmid, bands=()):
    return BandCurves(measured, f_vmid, vmid)


def lock_vctrl(curve, f_target, vlo, vhi, scale=1.0):
    """VCTRL in [vlo, vhi] where the band's curve (times scale) gives f_target, or None."""
    g = lambda v: curve(v) * scale - f_target
    if g(vlo) * g(vhi) > 0:
        return None
    return float(brentq(g, vlo, vhi, xtol=1e-7))


def filter_values(netlist, rscale, cscale, names=("R1", "C1", "C2")):
    """R, C1, C2 of lpf as the netlist states them (R1, C1, C2 of .subckt lpf, or `names`),
    with the corner's scales applied: (ohm, F, F)."""
    body = re.search(r"(?ims)^\.subckt\s+lpf\b(.*?)^\.ends", netlist)
    if not body:
        raise BenchError("no subcircuit lpf in the netlist")
    out = {}
    for name in names:
        scale = rscale if name.upper().startswith("R") else cscale
        m = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.]+)([a-z]*)\s*\*\s*([rc])scale\s*\}}", body.group(1))
        if not m:
            raise BenchError(f"lpf: no line {name} with a value {{X*rscale}} or {{X*cscale}}")
        out[name] = spice_number(m.group(1) + m.group(2)) * scale
    return tuple(out[name] for name in names)


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX[m.group(2)]


def worst_over(rows, misses):
    """The rows' figures over the dies that lock: smallest and largest bandwidth (MHz) and
    largest peaking (dB). Any miss sets the smallest bandwidth to 0 MHz, so the low row
    fails; the high and peaking rows are taken over the dies that lock. An unstable loop
    comes as a row of 0 MHz and PEAK_UNSTABLE_DB."""
    if not rows:
        raise ValueError("no die locks")
    lo = 0.0 if misses else min(r["bw_mhz"] for r in rows)
    return lo, max(r["bw_mhz"] for r in rows), max(r["peak_db"] for r in rows)


# ================================================================ one die's trim and loop

class Die:
    """What the trim and the loop see of one die: its ring table (band parabolas at VMID,
    scaled by its frequency shift), its held wave and A_d at each N, its pump and helper."""

    def __init__(self, name, fits, f_vmid, vlo, vmid, vhi, scale, a_d, waves, t_ck, pump, icp, rcal, vdd):
        self.name, self.fits, self.f_vmid = name, fits, f_vmid
        self.vlo, self.vmid, self.vhi, self.scale = vlo, vmid, vhi, scale
        self.a_d, self.waves, self.t_ck = a_d, waves, t_ck         # {n: ...}
        self.pump, self.icp, self.rcal, self.vdd = pump, icp, rcal, vdd

    def f(self, band, v):
        return self.fits[band](v) * self.scale

    def vcal(self, code, sign, onull, d):
        v = self.vmid + self.pump.avg_cal(code, sign, onull, d) * self.rcal
        return float(np.clip(v, *VC_COMPLIANCE))


def trim(die, n, ph):
    """The trim on one die at N = n, counter phases ph (a dict of the counts' phases:
    search, mid, cp, cm, fp, fm). Returns a dict of what it found, with 'fail' set to the
    reason when the logic would end in cal_fail."""
    d = 1 / n
    out = {"n": n, "fail": None}
    band, _ = band_search({b: f * die.scale for b, f in die.fits.f_vmid.items()}, n, ph["search"])
    out["band"] = band
    c_mid = count(die.f(band, die.vmid), ph["mid"], SEARCH_CYCLES)
    cp = count(die.f(band, die.vcal(CODE_TRIM, 1, ONULL_MID, d)), ph["cp"], PICK_CYCLES)
    cm = count(die.f(band, die.vcal(CODE_TRIM, -1, ONULL_MID, d)), ph["cm"], PICK_CYCLES)
    dd, s = cp - cm, cp + cm - 12 * c_mid
    out.update(c_mid=c_mid, cp=cp, cm=cm, d=dd, s=s)
    if dd <= 0:
        out["fail"] = f"D = {dd} counts in the pick pair"
        return out
    onull = onull_code(s, dd)
    out["onull"] = onull
    # the A dwell: PCAL high, PSGN = 1, ONULL set for a 12.5 MHz beat and checked
    f_lock = n * F_REF
    f_half = lambda o: (die.f(band, die.vcal(CODE_TRIM, 1, o // 2, d))
                        + die.f(band, die.vcal(CODE_TRIM, 1, o // 2 + o % 2, d))) / 2   # half codes
    kcount = lambda o: math.floor(f_half(o) * PICK_CYCLES / F_REF + ph["cp"])
    o_beat, f_beat, tries, beat_cycles = set_beat(kcount, kcount(2 * ONULL_MID), dd, n,
                                                  lambda o: f_half(o) - f_lock)
    out.update(f_beat_mhz=f_beat / 1e6, checks=len(tries), beat_cycles=beat_cycles,
               beat_path_mhz=[round(fb / 1e6, 1) for _, fb, _, _ in tries])
    if o_beat is None:
        out["fail"] = (f"no beat of {BEAT_PERIOD[0]}-{BEAT_PERIOD[1]} cycles in {BEAT_TRIES} tries (ONULL, MHz, cycles: "
                       + ", ".join(f"{o / 2:g} {fb / 1e6:.1f} {p}" for o, fb, p, _ in tries) + f"; D {dd})")
        return out
    lsb = die.vdd / 128
    wave = die.waves[n]
    p_hi, used = peak_search(wave, f_beat, ph["beat"], THR_MID + A_NOM, True, lsb)
    p_lo, _ = peak_search(wave, f_beat, (ph["beat"] + used * f_beat / F_REF) % 1.0, THR_MID - A_NOM, False, lsb)
    a = (p_hi - p_lo) / 2
    out.update(p_hi=p_hi, p_lo=p_lo, a=a)
    p1, _, fail = trim_codes(a, dd)
    out["p1"] = p1
    if fail:
        out["fail"] = f"A = {a} THR steps, D = {dd}: no pick code"
        return out
    fp = count(die.f(band, die.vcal(p1, 1, onull, d)), ph["fp"], FINAL_CYCLES)
    fm = count(die.f(band, die.vcal(p1, -1, onull, d)), ph["fm"], FINAL_CYCLES)
    d1 = fp - fm
    _, code, fail = trim_codes(a, dd, d1)
    out.update(d1=d1, pcode=code, thr_sserr=THR_MID + round_half_up(SSERR_FRAC * a))
    if fail:
        out["fail"] = f"PCODE {code} from A = {a}, D1 = {d1} (cal_fail outside {CODE_MIN}..{CODE_MAX})"
    return out


def locked(die, n, t, base):
    """The loop at the trim's code: the re-null holds the pump's zero at the held level 0,
    so the pump's gain is its slope at its own zero and A_d the tap's slope at the crossing.
    Returns the model's parameters and figures, or a string saying why it never locks."""
    d = 1 / n
    band, code = t["band"], t["pcode"]
    v = lock_vctrl(die.fits[band], n * F_REF, die.vlo, die.vhi, die.scale)
    if v is None:
        return f"band {band} does not reach {n * F_REF / 1e9:.2f} GHz inside VLO..VHI"
    kvco = die.fits[band].slope(v) * die.scale
    z = die.pump.zero(code, ONULL_MID, d)
    if z is None:
        return f"the pump at code {code} has no zero inside its sweep"
    onull = ONULL_MID + round_half_up(z / die.pump.null_lsb)
    if not 0 <= onull <= 255:
        return f"the pump's offset {1e3 * z:.0f} mV is past the null's range"
    gm = die.pump.gm(code, 0.0, onull, d)
    if gm <= 0:
        return f"pump gain {gm:.3g} A/V at code {code}"
    td = die.t_ck[n] + CK_TO_PEN_S + base["_switch_delay_s"]
    # the model's gm_eff is the transconductance while PEN is on: the average over d
    p = loop.check_params(dict(base, N=n, Kvco_hz_per_v=kvco, A_d=die.a_d[n], gm_eff=gm / d, d=d, Td=max(td, 0.0),
                               Icp=die.icp))
    bw, peak = loop.sampled_bw_peak(p)
    if not math.isfinite(bw):
        bw, peak = 0.0, PEAK_UNSTABLE_DB
    return {"n": n, "band": band, "vctrl": v, "code": code, "kvco": kvco, "a_d": die.a_d[n], "gm": gm,
            "v0": z, "td": p["Td"], "k": loop.ct_gain(p), "bw_mhz": bw / 1e6, "peak_db": peak, "params": p}


def evaluate(die, base, phase_sets, every=False):
    """Trim and loop at each N and each set of counter phases. Rows hold one entry a
    distinct (N, code). Returns (rows, None) when the die locks everywhere; else (rows so
    far, why it never locks), or with every (the matched die) (rows, [each failure])."""
    rows, seen, whys = [], set(), []
    for n in N_RANGE:
        if n not in die.a_d:
            why = f"N = {n}: no lock point (the matched ring does not reach {n * F_REF / 1e9:.2f} GHz in its band)"
            if not every:
                return rows, why
            whys.append(why)
            continue
        for ph in phase_sets:
            t = trim(die, n, ph)
            why = f"cal_fail at N = {n}: {t['fail']}" if t["fail"] else None
            if not why and (n, t["pcode"]) in seen:
                continue
            if not why:
                seen.add((n, t["pcode"]))
                got = locked(die, n, t, base)
                if isinstance(got, str):
                    why = f"N = {n}: {got}"
                else:
                    rows.append(dict(got, trim=t))
                    continue
            if not every:
                return rows, why
            whys.append(f"{why} (counter phases {', '.join(f'{k} {v}' for k, v in ph.items() if v != 0.5)})")
    return rows, (whys if every else None)


def phase_sets(phases):
    """Counter phase sets: each count at each of `phases` in turn, the others at 0.5."""
    keys = ("search", "mid", "cp", "cm", "fp", "fm")
    out = [dict.fromkeys(keys, 0.5) | {"beat": 0.3}]
    for key in keys:
        for ph in phases:
            if ph != 0.5:
                out.append(dict(out[0], **{key: ph}))
    return out


def ka_nom_of(die, base, band, n=16):
    """A x D1 at code 16 (continuous: the held wave's half peak-to-peak in THR steps, the
    count difference over 128 cycles at f/2) that would give K0 R0 / R on this die; with A,
    D1 and the locked row at code 16."""
    d = 1 / n
    wave = die.waves[n]
    a = (max(wave) - min(wave)) / 2 / (die.vdd / 128)
    d1 = (die.f(band, die.vcal(16, 1, ONULL_MID, d)) - die.f(band, die.vcal(16, -1, ONULL_MID, d))) \
        * FINAL_CYCLES / (2 * F_REF)
    got = locked(die, n, {"band": band, "pcode": 16}, base)
    if isinstance(got, str):
        raise BenchError(f"ka_nom: the matched die at code 16: {got}")
    r = base["R"] * base["rscale"]
    return a * d1 * K0 * R0 / (got["k"] * r), a, d1, got


# ================================================================ decks

def judge_log(text, transient=True):
    """bench/measure.check_log, except that an operating point whose first Newton try met a
    singular matrix is accepted when any later stepping of the same operating point
    completes."""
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


def seed_decks(run, decks, minutes, transient=True, jobs=SEED_JOBS):
    """Runs one deck a die, `jobs` at a time: {name: None} for a deck that ran, {name:
    reason} for one whose log says it found no solution (that die never locks). Any other
    failure (a time-out, a crash, an error that is not convergence) stops the bench."""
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


def seed_cells(text, k, calls):
    """A deck with seed k's copies in place of the matched cells: calls {instance: cell}."""
    for inst, cell in calls.items():
        text, n = re.subn(rf"(?im)^({inst}\s.*\s){cell}\s*$", rf"\g<1>{cell}_m{k}", text)
        if n != 1:
            raise BenchError(f"{n} lines '{inst} ... {cell}' in the deck, not one")
    return with_lines(text, f".include mc_cells_m{k}.spice")


def point_commands(band, volt, path, vdd, stop=RING_STOP):
    """One ring point: BAND's and VCTRL's sources altered (no reset), a run from the kick."""
    cmds = [f"alter Vb{bit} dc = {((band >> bit) & 1) * vdd:.4f}" for bit in range(5)] + [f"alter Vc dc = {volt:.5f}"]
    return cmds + [f"tran {RING_STEP} {stop:.3e} 0 {RING_STEP}",
                   f"wrdata {path} {' '.join(RING_VECTORS)}", "destroy all"]


def ring_read(path, vdd, need_curve=True, t_to=None):
    """(f, A(level), held wave, CK after the crossing, held common mode) of one ring point,
    read from RING_FROM (to t_to)."""
    w = measure.read_wrdata(path, ["time"] + RING_VECTORS)
    if t_to is not None:
        keep = w["time"] <= t_to * (1 + 1e-9)
        w = {k: v[keep] for k, v in w.items()}
    tap, held = w["v(p0)"] - w["v(n0)"], w["v(vsp)"] - w["v(vsn)"]
    late = w["time"] >= RING_FROM
    f = period_frequency(w["time"][late], tap[late])
    if not need_curve:
        return f, None, None, None, None
    _, curve = tap_figures(w["time"], tap, held, RING_FROM)
    wave = held_wave(w["time"], tap, held, RING_FROM)
    tck = ck_after_crossing(w["time"], tap, w["v(ck)"], vdd, RING_FROM)
    cm = float(np.mean((w["v(vsp)"] + w["v(vsn)"])[w["time"] >= RING_FROM]) / 2)
    return f, curve, wave, tck, cm


def tap_note(path):
    """The tap's mean and swing after RING_FROM, for a seed whose tap gives no figure."""
    try:
        w = measure.read_wrdata(path, ["time", "v(p0)", "v(n0)"])
    except measure.MeasureError:
        return ""
    tap = (w["v(p0)"] - w["v(n0)"])[w["time"] >= RING_FROM]
    return f"; P0 - N0 {1e3 * np.mean(tap):+.0f} mV mean, {1e3 * np.ptp(tap):.0f} mV peak to peak"


STATE_BAND = 16               # the ring's operating-point deck: the middle band at VMID
STATE_FLIP = 15               # ... then every band bit flipped, from band 16's as .nodeset
# nodes the nodesets leave alone: those a point's sources set, the kick's, device-internal nodes
STATE_SKIP = re.compile(r"^(b[0-4]s?|vcs|vctrl|p0|n0)$|#")
# a band segment's nodes behind its switches (ring_cell's xs, xr, xv, xd of bit b, P and N
# sides; ring_bias's replica): band 16's values pinned them wrong at any other band
BAND_NODE = re.compile(r"^xring\.(?:xc\d\.x[sdrv]([0-4])[pn]|xb\.x[sdrv]([0-4])r)$")


def read_state(path):
    """Node voltages at the first point of an ascii rawfile (ngspice `write` with filetype
    ascii): {node: V}, voltages only. Raises on a file that is not one, a missing point or
    a value that is not a finite number."""
    p = Path(path)
    if not p.is_file():
        raise measure.MeasureError(f"{p}: no such file")
    lines = p.read_text(errors="replace").splitlines()
    try:
        nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        k = lines.index("Variables:")
        head = [lines[k + 1 + j].split() for j in range(nvar)]
        vals = lines.index("Values:")
        first = [lines[vals + 1].split()[1]] + [lines[vals + 1 + j].strip() for j in range(1, nvar)]
        values = [float(x) for x in first]
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{p}: not an ascii rawfile with one point at least") from None
    if not all(math.isfinite(x) for x in values):
        raise measure.MeasureError(f"{p}: NaN or inf in the first point")
    out = {}
    for (_, name, kind, *_), v in zip(head, values):
        m = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and m:
            out[m.group(1)] = v
    if not out:
        raise measure.MeasureError(f"{p}: no node voltages")
    return out


def nodesets(state, skip=STATE_SKIP):
    """.nodeset lines from a state {node: V}, less the nodes `skip` matches."""
    return "\n".join(f".nodeset v({n})={v:.6g}" for n, v in sorted(state.items()) if not skip.search(n))


def ring_state(run, vmid):
    """The matched ring's operating points with the kick held (.ic, as each point's transient
    starts) at VMID from its own deck: {band: state} at STATE_BAND from scratch and at
    STATE_FLIP from STATE_BAND's as .nodeset (gmin stepping: Newton from a state with every
    bit's segment wrong does not converge). At ss_cold band 26's operating point was not
    found from scratch (gmin and source stepping failed, trouble at VSW)."""
    body = (ROOT / "bench" / "tb_model_ring.sp").read_text()
    states = {}
    for band, name in ((STATE_BAND, "ring_state"), (STATE_FLIP, "ring_state_flip")):
        lines = nodesets(states[STATE_BAND]) + "\n" if states else ""
        cmds = ["set filetype=ascii", *point_commands(band, vmid, "", run.vdd)[:6],
                "tran 1p 2p 0 1p", f"write {name}.raw", "destroy all", "echo RINGCLOCK DONE"]
        run.ngspice(name, with_lines(body, lines + ".control\n" + "\n".join(cmds) + "\n.endc"), minutes=5)
        states[band] = read_state(run.dir / f"{name}.raw")
    return states


def band_nodesets(states, band):
    """.nodeset lines for a ring point at `band` from ring_state's states: each band
    segment's nodes from the state whose bit is the band's, every other node from
    STATE_BAND's. Gmin stepping from them (the deck's noopiter), not Newton first: Newton
    ends within reltol, 58 uV off on VBP at ff_hot's band 5, enough to move N = 12's Kvco
    0.7 %. (With band 16's everywhere Newton first failed at every other band, and its last
    iterate left gmin stepping a singular matrix at ss_hot.)"""
    out = dict(states[STATE_BAND])
    for n in out:
        m = BAND_NODE.match(n)
        if m:
            bit = int(m.group(1) or m.group(2))
            out[n] = next(s[n] for b, s in states.items() if (b >> bit) & 1 == (band >> bit) & 1)
    return nodesets(out)


class MatchedRing:
    """The matched ring at this corner in one ngspice process (pipe mode): points on demand,
    each band's from its own deck (band_nodesets), loaded when the band changes."""

    def __init__(self, run, vlo, vmid, vhi, states):
        self.run, self.vlo, self.vmid, self.vhi = run, vlo, vmid, vhi
        self.points, self.files, self.k = {}, {}, 0
        self.states, self.band = states, STATE_BAND
        body = with_lines(self.deck(STATE_BAND),
                          ".control\nset wr_singlescale\nset wr_vecnames\necho RINGCLOCK READY\n.endc")
        self.pipe = NgspicePipe(run, "ring_matched", body, minutes=20)
        self.pipe.wait("RINGCLOCK READY")

    def deck(self, band):
        return with_lines((ROOT / "bench" / "tb_model_ring.sp").read_text(), band_nodesets(self.states, band))

    def load(self, band):
        """The circuit with `band`'s nodesets in place of the one loaded."""
        if band != self.band:
            name = f"ring_matched_b{band}.sp"
            if not (self.run.dir / name).is_file():
                (self.run.dir / name).write_text(self.deck(band))
            self.pipe.send(["remcirc", f"source {name}"])
            self.band = band

    def measure(self, pts, need_curve=False, stop=RING_STOP):
        for pt in dict.fromkeys(pts):
            if pt in self.points and (self.points[pt][1] is not None or not need_curve):
                continue       # a point run again for its curve: read again to RING_STOP
            self.load(pt[0])
            self.k += 1
            path = f"ring_matched_{self.k:03d}.txt"
            self.pipe.send(point_commands(*pt, path, self.run.vdd, stop) + [f"echo RINGCLOCK MARK {self.k}"])
            self.pipe.wait(f"RINGCLOCK MARK {self.k}")
            self.files[pt] = path
            try:
                self.points[pt] = ring_read(self.run.dir / path, self.run.vdd, need_curve)
            except measure.MeasureError as error:
                raise BenchError(f"the matched ring at band {pt[0]}, VCTRL {pt[1]:.3f} V: {error}") from None

    def f_vmid(self):
        return {b: fig[0] for (b, v), fig in self.points.items() if v == self.vmid}

    def search(self, scales=(1.0,), phases=(0.5,)):
        """The bands the search picks for every N, frequency scale and counter phase, asking
        the ring only for the bands it visits."""
        for rnd in range(12):
            need, picked = set(), set()
            for n in N_RANGE:
                for s in scales:
                    for ph in phases:
                        try:
                            picked.add(band_search({b: f * s for b, f in self.f_vmid().items()}, n, ph)[0])
                        except KeyError as missing:
                            need.add((missing.args[0], self.vmid))
            if not need:
                return sorted(picked)
            self.measure(sorted(need))
        raise BenchError("band search did not finish in twelve rounds")

    def close(self):
        self.pipe.close(last=["echo RINGCLOCK DONE"])


PUMP_CALLS = {"Xb": "bias", "Xf": "fllcp", "Xp": "sscp"}
GROUP_VIN = (-0.1, 0.1)        # a seed's small slices, together (code 31 less code 16), read here


def pump_control(name, vdd, pulsed=False):
    """The .control block of one die's pump deck. Each analysis starts its own operating
    point (about 0.4 s of gmin stepping at tt; a sweep point costs about 50 ms), so a seed's
    deck holds four: code 16 swept (fllcp's up current beside it), code 31 at GROUP_VIN (the
    small slices together), PCAL at +VDD/7 (fllcp's down current beside it) and -VDD/7. The
    matched deck (pulsed) adds each small slice swept, the null's probes, sscp at code 16
    with PEN pulsed at PULSE_N."""
    def level(bit):
        return f"{bit * vdd:.4f}"

    def code(c):
        return [f"alter Vc{b} dc = {level((c >> b) & 1)}" for b in range(5)]

    def null(c):
        return [f"alter Vo{b} dc = {level((c >> b) & 1)}" for b in range(8)]

    sweep = f"dc Vin {-PUMP_SWEEP} {PUMP_SWEEP} {PUMP_STEP}"
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    c += [*code(16), sweep, f"wrdata {name}_c16.txt i(Vcp) i(Vfc)", "destroy all"]
    c += [*code(31), f"dc Vin {GROUP_VIN[0]} {GROUP_VIN[1]} {GROUP_VIN[1] - GROUP_VIN[0]}",
          f"wrdata {name}_c31.txt i(Vcp)", "destroy all", *code(16)]
    c += [f"alter Vu dc = {level(0)}", f"alter Vd dc = {level(1)}"]
    for sign, tag in ((1, "p"), (0, "m")):
        c += [f"alter Vpcal dc = {level(1)}", f"alter Vpsgn dc = {level(sign)}", "op",
              f"let ical_{tag} = i(Vcp)", f"echo ical_{tag} = $&ical_{tag}",
              f"let ifc_{tag} = i(Vfc)", f"echo ifc_{tag} = $&ifc_{tag}", "destroy all"]
    c += [f"alter Vpcal dc = {level(0)}"]
    if pulsed:
        for bit in BITS[:-1]:
            c += [*code(bit), sweep, f"wrdata {name}_c{bit}.txt i(Vcp)", "destroy all"]
        c += code(16)
        for o, tag in ((ONULL_MID + NULL_PROBE, "hi"), (ONULL_MID - NULL_PROBE, "lo")):
            c += [*null(o), sweep, f"wrdata {name}_null{tag}.txt i(Vcp)", "destroy all"]
        c += null(ONULL_MID)
        # the pulsed runs' start: this state (code 16, no null, PEN high), written for pulse_control
        c += ["set filetype=ascii", "op", f"write {name}_state.raw", "destroy all"]
    c += ["echo RINGCLOCK DONE", ".endc"]
    return c


def pulse_control(name, vdd):
    """The matched pump's pulsed runs (sscp at code 16, PEN one ring period a reference cycle,
    at PULSE_N and PULSE_VIN), each from the state the DC deck wrote (.ic, uic): at ss_cold
    the transient's own operating point was found with PEN neither low nor high (trouble at
    VBN), though every DC operating point of the same deck was; the first reference cycle
    settles, the second is read."""
    tref = 1 / F_REF
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    for n in PULSE_N:
        width = 1 / (n * F_REF) - PULSE_RISE
        c += [f"alter @Vpen[pulse] = [ 0 {vdd:.4f} 1e-9 {PULSE_RISE:.3e} {PULSE_RISE:.3e} {width:.4e} {tref:.4e} ]"]
        for j, vin in enumerate(PULSE_VIN):
            c += [f"alter Vin dc = {vin}", f"tran 2p {1e-9 + 2 * tref:.4e} 0 20p uic",
                  f"wrdata {name}_pulse{n}_{j}.txt i(Vcp)", "destroy all"]
    return c + ["echo RINGCLOCK DONE", ".endc"]


# Newton from the nodesets first, for a pump deck run again from bias's nodes: the deck's
# noopiter goes straight to gmin stepping, which at ss_cold failed from them (seed 14's pump,
# trouble at VBN). The ring decks step gmin from their band's nodesets (band_nodesets).
OP_FIRST_TRY = ".options noopiter=0"
PUMP_SKIP = re.compile(r"#|^pen$")


def pump_deck(name, vdd, vc, vcm, pulsed=False, seed=None, state="", ics=None):
    """One die's pump deck: with `state` (.nodeset lines) Newton tried first from them; with
    `ics` (a state {node: V}) the matched pulsed runs from it, else the DC analyses of
    pump_control."""
    text = deck("tb_model_fllcp", vc=f"{vc:.4f}", vcm=f"{vcm:.4f}")
    if seed is not None:
        text = seed_cells(text, seed, PUMP_CALLS)
    if ics is not None:
        lines = "\n".join(f".ic v({n})={v:.6g}" for n, v in sorted(ics.items()) if not PUMP_SKIP.search(n))
        control = pulse_control(name, vdd)
    else:
        lines, control = ("\n".join([state, OP_FIRST_TRY]) if state else ""), pump_control(name, vdd, pulsed)
    return with_lines(text, lines + "\n" + "\n".join(control))


def bias_nodesets(state):
    """.nodeset lines for the pump deck's bias (instance Xb, its outputs at the top) from the
    ring deck's state (instance Xbias)."""
    out = {}
    for n, v in state.items():
        if n.startswith("xbias."):
            out["xb." + n[len("xbias."):]] = v
        elif n in ("vlo", "vmid", "vhi", "vsw", "vbn"):
            out[n] = v
    return nodesets(out)


def small_slices(matched_bits, group_m, group_s, vins=GROUP_VIN):
    """A seed's slices 1, 2, 4 and 8 from the matched die's: the seed's small slices together
    (code 31 less code 16 at vins) against the matched die's sum of them, as a gain and an
    offset shared in proportion to weight: i_b = gain i_b,matched + offset b / 15."""
    gm_, gs = np.asarray(group_m, dtype=float), np.asarray(group_s, dtype=float)
    gain = (gs[-1] - gs[0]) / (gm_[-1] - gm_[0])
    offset = float(np.mean(gs) - gain * np.mean(gm_))
    return {b: (matched_bits[b][0], gain * np.asarray(matched_bits[b][1]) + offset * b / 15) for b in BITS[:-1]}


def pump_figures(run, name, pulsed=False, matched=None):
    """What one die's pump deck found: helper (up, down) A; the slices' DC curves (a seed's
    small slices from the matched die's, `matched` its figures), the PCAL currents and the
    null's step; for the matched die the pulsed runs and Rcal."""
    log = (run.dir / f"{name}.log").read_text()
    points = int(round(2 * PUMP_SWEEP / PUMP_STEP)) + 1

    def curve(tag, n=points, col="i(vcp)"):
        w = read_sweep(run.dir / f"{name}_{tag}.txt", [col])
        if len(w["v-sweep"]) != n:
            raise BenchError(f"{name}_{tag}.txt: {len(w['v-sweep'])} rows, not {n}")
        return w["v-sweep"], w[col]

    # i(V) flows into the source's + node, VCTRL: a current into VCTRL is +i
    up = float(np.mean(curve("c16", col="i(vfc)")[1]))
    helper = (up, -figure(log, "ifc_m"))
    bits = {16: curve("c16")}
    v31, i31 = curve("c31", len(GROUP_VIN))
    group = i31 - np.interp(v31, *bits[16])
    cal = {1: figure(log, "ical_p"), -1: figure(log, "ical_m")}
    out = {"helper": helper, "cal": cal, "group": group}
    if pulsed:
        bits.update({bit: curve(f"c{bit}") for bit in BITS[:-1]})
        zeros = {tag: Pump._invert(*curve(f"null{tag}"), 0.0) for tag in ("hi", "lo")}
        # a code above 128 adds (code - 128) LSB to the input: the zero moves down by that
        out["null_lsb"] = (zeros["lo"] - zeros["hi"]) / (2 * NULL_PROBE)
        tref = 1 / F_REF
        out["pulses"] = {}
        for n in PULSE_N:
            runs = []
            for j in range(len(PULSE_VIN)):
                wp = measure.read_wrdata(run.dir / f"{name}_pulse{n}_{j}.txt", ["time", "i(vcp)"])
                runs.append(cycle_charge(wp["time"], wp["i(vcp)"], 1e-9 + tref, 1e-9 + 2 * tref))
            out["pulses"][n] = runs
    else:
        group_m = [sum(np.interp(v, *matched["bits"][b]) for b in BITS[:-1]) for v in GROUP_VIN]
        bits.update(small_slices(matched["bits"], group_m, group))
        out["null_lsb"] = matched["null_lsb"]
    out["bits"] = bits
    return out


def cycle_charge(t, i, t0, t1):
    """Charge (C) of a current over [t0, t1] and its time centre (s, from t0)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise measure.MeasureError(f"the run covers {t[0]:.3g}-{t[-1]:.3g} s, not {t0:.3g}-{t1:.3g} s")
    m = (t >= t0) & (t <= t1)
    tt, ii = t[m], i[m]
    q = float(np.trapezoid(ii, tt))
    qt = float(np.trapezoid(ii * (tt - t0), tt))
    return q, qt


def pulse_timing(pulses, dc16, n, t_pen):
    """From the matched pulsed runs at N = n (charges and moments at PULSE_VIN) and the DC
    code-16 current at the same inputs: (gain, injection, PEN rise to the charge centre).
    The centre is that of the difference between the outer inputs (injection cancels)."""
    tref = 1 / F_REF
    q = [r[0] for r in pulses[n]]
    gain, inject = pulse_map(dc16, [x / tref for x in q], 1 / n)
    (q_lo, m_lo), (q_hi, m_hi) = pulses[n][0], pulses[n][-1]
    centre = (m_hi - m_lo) / (q_hi - q_lo)
    return gain, inject, centre - t_pen


# ================================================================ the bench

def die_from(name, ring_fits, f_vmid, lims, scale, a_d, waves, t_ck, pf, pulse, rcal, vdd):
    """A Die from its ring figures and its pump deck's figures (pf), with the matched
    pulsed map `pulse` {n: (gain, injection, ...)} at the ratios PULSE_N."""
    pump = Pump(pf["bits"], pf["cal"], pf["null_lsb"], pulse)
    return Die(name, ring_fits, f_vmid, *lims, scale, a_d, waves, t_ck, pump, min(pf["helper"]), rcal, vdd)


def bench_model(run):
    cpu0 = cpu_seconds()
    rscale, cscale = float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])
    samples = int(os.environ.get("SIGNOFF_MC_SAMPLES", "0"))
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT", "nan"))
    if samples < 2 or not sigma > 0:
        raise BenchError(f"SIGNOFF_MC_SAMPLES {samples} and SIGNOFF_SIGMA_VT {sigma} do not make a mismatch run")
    vdd = run.vdd
    netlist = run.netlist.read_text()
    vlo, vhi, _ = window(run)
    vmid = (vlo + vhi) / 2
    lims = (vlo, vmid, vhi)
    r_filt, c1, c2 = filter_values(netlist, 1.0, 1.0)

    # ---- the matched ring: the bands the search can pick, their parabolas, the lock points
    ring_ops = ring_state(run, vmid)
    ring = MatchedRing(run, vlo, vmid, vhi, ring_ops)
    try:
        ring.measure([(8, vmid), (16, vmid), (24, vmid)])
        picked = ring.search()
        own = sorted({band_search(ring.f_vmid(), n)[0] for n in OWN_N})
        # (a band the search keeps no bit of, band 0, is never tried: its VMID point here)
        ring.measure([(b, v) for b in own for v in (round(vmid - CAL_DV, 4), vmid, round(vmid + CAL_DV, 4))])

        def curves():
            return band_curves({b: [(v, fig[0]) for (bb, v), fig in ring.points.items() if bb == b] for b in own},
                               ring.f_vmid(), vmid, picked)

        lock, unreached = {}, {}
        for n in N_RANGE:
            b = band_search(ring.f_vmid(), n)[0]
            v = lock_vctrl(curves()[b], n * F_REF, vlo, vhi)
            if v is None:             # no lock at this N on any die: each die's miss
                unreached[n] = (f"N = {n}: band {b} (the band search's pick) does not reach "
                                f"{n * F_REF / 1e9:.2f} GHz inside {vlo:.3f}-{vhi:.3f} V")
                continue
            lock[n] = (b, round(v, 4))
        if 16 not in lock:
            raise BenchError(unreached[16])
        # each lock point with its held wave; the own bands' -+ DV_LOCAL for the local slope
        ring.measure(list(lock.values()), need_curve=True)
        ring.measure([(b, round(v + dv, 4)) for n, (b, v) in lock.items() if b in own for dv in (-DV_LOCAL, DV_LOCAL)])
        fits = curves()
    finally:
        ring.close()
    print(f"# matched ring: {len(ring.points)} points, bands {picked}, {cpu_seconds() - cpu0:.0f} CPU-s so far")
    f_vmid = ring.f_vmid()
    at = {n: ring.points[lock[n]] for n in lock}      # (f, curve, wave, t_ck, cm)
    a_d = {n: float(np.interp(0.0, LEVELS, at[n][1])) for n in lock}
    waves = {n: at[n][2] for n in lock}
    t_ck = {n: at[n][3] for n in lock}
    cm = at[16][4]
    f16_seedwindow = ring_read(run.dir / ring.files[lock[16]], vdd, False, SEED_STOP)[0]

    # ---- the seeds' copies (fixed seeds, the same draws at every corner)
    with_ring = netlist + "\n" + (ROOT / "ip" / "ring.sp").read_text()
    for k in range(samples):
        (run.dir / f"mc_cells_m{k}.spice").write_text(
            f"* seed {k}: the loop's blocks with one threshold draw a FinFET line (written by bench/model_bench.py)\n"
            + mismatch_copies(with_ring, MC_CELLS, sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}"))

    # ---- each die's pump deck (the matched one pulsed too), each seed's ring at the 4.0 GHz lock point
    plain_body = (ROOT / "bench" / "tb_model_ring.sp").read_text()
    ring_body = with_lines(plain_body, band_nodesets(ring_ops, lock[16][0]))
    decks = {"pump": pump_deck("pump", vdd, vmid, cm, pulsed=True)}
    decks.update({f"pump_m{k}": pump_deck(f"pump_m{k}", vdd, vmid, cm, seed=k) for k in range(samples)})
    ring_calls = {"Xbias": "bias", "Xring": "ring", "Xpd": "sspd", "Xpdd": "sspd"}
    ctl = ".control\nset wr_singlescale\nset wr_vecnames\n{}\necho RINGCLOCK DONE\n.endc\n.end"

    def seed_ring(k, body):
        cmds = "\n".join(point_commands(*lock[16], f"ring_m{k}.txt", vdd, SEED_STOP))
        return re.sub(r"(?im)^\.end\s*$", ctl.format(cmds), seed_cells(body, k, ring_calls), count=1)

    decks.update({f"ring_m{k}": seed_ring(k, ring_body) for k in range(samples)})
    failed = seed_decks(run, decks, minutes=10)
    # a deck with no operating point runs once more: a seed's ring from scratch (gmin
    # stepping: seed 19 at ss_cold), a pump from bias's nodesets, Newton first
    again = [name for name in decks if failed[name]]
    if again:
        print(f"# no operating point in {', '.join(again)}: run again")
        bias = bias_nodesets(ring_ops[STATE_BAND])
        retry = {}
        for name in again:
            k = None if name == "pump" else int(name.rsplit("_m", 1)[1])
            retry[name] = (seed_ring(k, plain_body) if name.startswith("ring") else
                           pump_deck(name, vdd, vmid, cm, pulsed=name == "pump", state=bias, seed=k))
        failed.update(seed_decks(run, retry, minutes=10))
    print(f"# pump decks and seed rings: {len(decks)} decks, {cpu_seconds() - cpu0:.0f} CPU-s so far")
    if failed["pump"]:
        raise BenchError(f"the matched pump deck: {failed['pump']}; see {run.dir / 'pump.log'}")
    pulse_deck = pump_deck("pump", vdd, vmid, cm, ics=read_state(run.dir / "pump_state.raw"))
    failed = dict(failed, **seed_decks(run, {"pump_pulse": pulse_deck}, minutes=10, jobs=1))
    if failed["pump_pulse"]:
        raise BenchError(f"the matched pump's pulsed runs: {failed['pump_pulse']}; see {run.dir / 'pump_pulse.log'}")
    pf = pump_figures(run, "pump", pulsed=True)
    rcal = (filter_values(netlist, rscale, cscale, ("Rcal",))[0] + RCAL_TAP * rscale)
    dc16 = [float(np.interp(v, *pf["bits"][16])) for v in PULSE_VIN]
    pulse = {n: pulse_timing(pf["pulses"], dc16, n, 0.0) for n in PULSE_N}
    base = {"_source": f"bench/model_bench.py at {run.corner} (schematic block figures; see the bench's docstring)",
            "Kvco_hz_per_v": 0.0, "A_d": 0.0, "gm_eff": 0.0, "d": 1 / 16, "Td": 0.0,
            "R": r_filt, "C1": c1, "C2": c2, "N": 16, "f_ref": F_REF, "Icp": 0.0,
            "rscale": rscale, "cscale": cscale,
            "_switch_delay_s": pulse[16][2] - 1 / (16 * F_REF) / 2}
    matched = die_from("matched", fits, f_vmid, lims, 1.0, a_d, waves, t_ck, pf, pulse, rcal, vdd)

    # ---- matched die: trim and loop at each N and counter phase
    rows_nom, fails_nom = evaluate(matched, base, phase_sets(PHASES), every=True)
    for why in fails_nom:
        print(f"# matched die, miss: {why}")
    for r in rows_nom:
        t = r["trim"]
        print(f"# N {r['n']}: band {r['band']}, VCTRL {r['vctrl']:.4f} V, Kvco {r['kvco'] / 1e9:.4f} GHz/V, "
              f"A_d {r['a_d']:.4f} V/rad, D {t['d']}, S {t['s']}, ONULL {t['onull']}, beat {t['f_beat_mhz']:.1f} MHz "
              f"({t['checks']} checks, {t['beat_cycles']} cycles), "
              f"A {t['a']}, P1 {t['p1']}, D1 {t['d1']}, PCODE {r['code']}, average gm {r['gm'] * 1e6:.4f} uA/V, "
              f"Td {r['td'] * 1e9:.3f} ns, K {r['k']:.4g} /s, bw {r['bw_mhz']:.3f} MHz, peak {r['peak_db']:.3f} dB")
    lo, hi, peak = worst_over(rows_nom, len(fails_nom)) if rows_nom else (0.0, math.inf, math.inf)
    ka, a_cont, d1_cont, got16 = ka_nom_of(matched, base, lock[16][0])

    # ---- seeds
    rows_mc, misses, mc_params = [], [], []
    for k in range(samples):
        why = failed[f"pump_m{k}"] or failed[f"ring_m{k}"]
        if not why:
            try:
                fk, curve, wave, tck, _ = ring_read(run.dir / f"ring_m{k}.txt", vdd)
                pk = pump_figures(run, f"pump_m{k}", matched=pf)
                scale = fk / f16_seedwindow
                ak = float(np.interp(0.0, LEVELS, curve))
                die = die_from(f"seed {k}", fits, f_vmid, lims, scale,
                               {n: a_d[n] * ak / a_d[16] for n in lock},
                               {n: waves[n] * (np.ptp(wave) / np.ptp(waves[16])) for n in lock},
                               {n: t_ck[n] + tck - t_ck[16] for n in lock}, pk, pulse, rcal, vdd)
            except (measure.MeasureError, ValueError) as error:
                why = f"its ring or pump gives no figure ({error}{tap_note(run.dir / f'ring_m{k}.txt')})"
        if not why:
            rows, why = evaluate(die, base, phase_sets((0.5,)))
        if why:
            misses.append(f"seed {k}: {why}")
            mc_params.append({"_seed": k, "_miss": misses[-1]})
            continue
        rows_mc += rows
        r16 = [r for r in rows if r["n"] == 16][0]
        mc_params.append(cold_params(r16, k, die, lims, ring))
        bws = [r["bw_mhz"] for r in rows]
        print(f"# seed {k}: f {100 * (scale - 1):+.2f} %, A_d {ak:.4f} V/rad, pump zero {1e3 * r16['v0']:+.1f} mV, "
              f"ONULL {r16['trim']['onull']}, beat checks {r16['trim']['checks']}, A {r16['trim']['a']}, codes {[r['code'] for r in rows]}, "
              f"bw {min(bws):.2f}-{max(bws):.2f} MHz, peak {max(r['peak_db'] for r in rows):.3f} dB")
    for m in misses:
        print(f"# miss: {m}")
    # no seed that locks: no high bandwidth or peaking to give (inf: no value, a failed row)
    mlo, mhi, mpeak = worst_over(rows_mc, len(misses)) if rows_mc else (0.0, math.inf, math.inf)

    at16 = [r for r in rows_nom if r["n"] == 16]
    r16 = at16[0] if at16 else dict(got16, trim={"onull": ONULL_MID, "a": A_NOM,
                                                 "thr_sserr": THR_MID + round_half_up(SSERR_FRAC * A_NOM)})
    print(f"# KA_NOM: A {a_cont:.3f} THR steps x D1 {d1_cont:.2f} counts at code 16, K {got16['k']:.4g} /s, "
          f"R {r_filt * rscale / 1e3:.3f} kohm: {ka:.1f} for K0 {K0:.3g} /s at 10 kohm; the trim used {KA_NOM}")
    print(f"vlo_v = {vlo:.4f}")
    print(f"vhi_v = {vhi:.4f}")
    print(f"held_cm_v = {cm:.4f}")
    print(f"td_ns = {r16['td'] * 1e9:.4f}")
    print(f"pen_to_charge_ns = {pulse[16][2] * 1e9:.4f}")
    print(f"pulse_gain = {pulse[16][0]:.4f}")
    print(f"icp_ua = {matched.icp * 1e6:.4f}")
    print(f"rcal_kohm = {rcal / 1e3:.3f}")
    print(f"null_lsb_mv = {matched.pump.null_lsb * 1e3:.4f}")
    print(f"r_kohm = {r_filt * rscale / 1e3:.4f}")
    print(f"c1_pf = {c1 * cscale * 1e12:.4f}")
    print(f"c2_pf = {c2 * cscale * 1e12:.5f}")
    for n in lock:
        print(f"band_n{n} = {lock[n][0]}")
    print(f"a_d_vprad = {a_d[16]:.4f}")
    if 12 in a_d:
        print(f"a_d_n12_vprad = {a_d[12]:.4f}")
    print(f"kvco_n16_ghz_per_v = {r16['kvco'] / 1e9:.4f}")
    print(f"gm16_avg_ua_per_v = {got16['gm'] * 1e6:.4f}")
    print(f"ka_nom = {ka:.1f}")
    if rows_nom:
        print(f"pcode_min = {min(r['code'] for r in rows_nom)}")
        print(f"pcode_max = {max(r['code'] for r in rows_nom)}")
    print(f"matched_misses = {len(fails_nom)}")
    print(f"bw_lo_mhz = {lo:.4f}")
    print_lock("bw_hi_mhz", hi)
    print_lock("peak_db", peak)
    print(f"mc_misses = {len(misses)}")
    print(f"bw_mc_lo_mhz = {mlo:.4f}")
    print_lock("bw_mc_hi_mhz", mhi)
    print_lock("peak_mc_db", mpeak)
    if rows_mc:
        print(f"bw_mc_locked_lo_mhz = {min(r['bw_mhz'] for r in rows_mc):.4f}")
    params = cold_params(r16, None, matched, lims, ring, rows_nom, lock)
    (run.dir / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    (run.dir / "model_params_mc.json").write_text(json.dumps(mc_params, indent=1) + "\n")
    print(f"# cpu before the cold starts: {cpu_seconds() - cpu0:.1f} s")
    cold_starts(params, mc_params)
    print(f"cpu_s = {cpu_seconds() - cpu0:.1f}")


def cold_params(r, seed, die, lims, ring, rows=None, lock=None):
    """The model's parameters at N = 16 for the cold start (format of model/params_plan.json)
    with the plant's measured keys, from a locked row r of this die: the pump's average
    curve at code 16 (its zero moved to 0, the zero as _v_offset), Rcal / R, the ring table."""
    p = dict(r["params"], N=16, N_range=[12, 16], _pcode=r["code"], _v_offset=r["v0"], _window_v=list(lims),
             _ring_points=[[b, round(v, 5), f * die.scale] for (b, v), (f, *_) in sorted(ring.points.items())],
             _onull=r["trim"]["onull"], _a_thr=r["trim"]["a"], _thr_sserr=r["trim"]["thr_sserr"])
    if seed is not None:
        p["_seed"] = seed
    if rows is not None:
        p["_pcodes_by_n"] = {n: sorted({x["code"] for x in rows if x["n"] == n}) for n in N_RANGE}
    if lock is not None:
        p["_band_by_n"] = {n: b for n, (b, _) in lock.items()}
        p["_vctrl_by_n"] = {n: round(lock_vctrl(die.fits[b], n * F_REF, die.vlo, die.vhi, die.scale), 5)
                            for n, (b, _) in lock.items()}
    for key in ("dz_narrow_s", "dz_wide_s", "k_spread"):   # not measured here: the plant's own stand
        p.pop(key, None)
    loop.check_params(p)
    v = die.pump.bits[16][0]
    p["pump_curve_v"] = [round(float(x - r["v0"]), 6) for x in v]
    p["pump_curve_a"] = [float(die.pump.avg(16, x, ONULL_MID, 1 / 16) * 16) for x in v]   # while PEN is on
    p["rcal_ratio"] = die.rcal / (p["R"] * p["rscale"])
    return p


COLD_N = (12, 16)              # the matched die's cold starts; each seed's at N = 16
COLD_JOBS = 2                  # Icarus runs at once, the cold starts shared among them


def _cold_batch(jobs):
    from bench.logic import cold_starts as batch    # noqa: E402 (the logic bench's entry)
    return batch(jobs)


def cold_start_figures(matched, seeds):
    """The rows' figures from the cold starts' lock times (us, inf for one that never
    locks): matched {n: us}; seeds [{n: us} or a string saying why the seed has no cold
    start]. Returns (lock_us, lock_mc_us, misses)."""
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
    """bench/logic.py's cold_start for the matched die (N = 12 and 16) and each seed that
    trims (N = 16), COLD_JOBS simulator runs at a time."""
    jobs = [(params, n) for n in COLD_N]
    ring = {key: params[key] for key in ("_ring_points", "_window_v")}
    runs = {}
    for k, q in enumerate(mc_params):
        if "_miss" in q:
            runs[k] = f"no cold start ({q['_miss'].split(': ', 1)[-1]})"
        elif not q["Icp"] > 0:
            runs[k] = f"no cold start (the helper gives {q['Icp']:.3g} A)"
        else:
            runs[k] = len(jobs)
            jobs.append((dict(q, **{key: q.get(key, v) for key, v in ring.items()}), 16))
    cpu0 = cpu_seconds()
    shares = [jobs[j::COLD_JOBS] for j in range(COLD_JOBS)]
    with ProcessPoolExecutor(max_workers=COLD_JOBS) as pool:
        parts = list(pool.map(_cold_batch, shares))
    got = [None] * len(jobs)
    for j, part in enumerate(parts):
        got[j::COLD_JOBS] = part
    matched = dict(zip(COLD_N, got[:len(COLD_N)]))
    seeds = [r if isinstance(r, str) else {16: got[r]} for r in runs.values()]
    lock, lock_mc, misses = cold_start_figures(matched, seeds)
    for m in misses:
        print(f"# cold start miss: {m}")
    print("# cold start (RTL in Icarus around the plant, bench/logic.py): "
          + ", ".join(f"N {n} {us:.3f} us" for n, us in matched.items())
          + f"; {len(jobs)} runs, {cpu_seconds() - cpu0:.0f} CPU-s, {COLD_JOBS} at a time")
    print_lock("lock_us", lock)
    print(f"lock_mc_misses = {len(misses)}")
    print_lock("lock_mc_us", lock_mc)


def export(run_dir, corner, dest=None):
    """tests/cases/model_params_CORNER.json from a run's model_params.json (the logic
    bench's cases at each corner's gains, R5-12): checked by the plant, marked generated."""
    from bench.logic_tb import plant    # noqa: E402 (the plant's check: model keys and its own)
    src = Path(run_dir) / "model_params.json"
    p = json.loads(src.read_text())
    plant.check(p)
    p = {"_generated": f"by bench/model_bench.py (signoff sim signoff/ringclock.toml model --corner {corner}), "
                       f"copied by: python3 bench/model_bench.py --export RUN_DIR {corner}; not edited by hand", **p}
    dst = Path(dest) if dest else ROOT / "tests" / "cases" / f"model_params_{corner}.json"
    dst.write_text(json.dumps(p, indent=1) + "\n")
    print(f"{dst} from {src}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--export":
        export(sys.argv[2], sys.argv[3])
    else:
        main(bench_model, sys.argv)
