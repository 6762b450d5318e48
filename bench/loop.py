#!/usr/bin/env python3
"""Bench `loop`: the band and VCTRL for 4.0 GHz at this corner, then the whole loop at
N = 16 from preset codes with a phase error (the specification's two-run scheme, below):
the phase run here, the lock run in bench/loop_lock.py, the settle run in
bench/loop_settle.py."""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import threading  # noqa: E402
from types import SimpleNamespace  # noqa: E402

import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.loop_lock import T_OUT, LockRun, kick_windows, lock_figures, model_agreement  # noqa: E402
from bench.loop_settle import settle_deck, settle_figures  # noqa: E402
from bench.run import (F_TARGET, BenchError, RingPipe, after, band_bits, diff_edges, edges,  # noqa: E402
                       main, ring_bias_point, window)

# ---------------------------------------------------------------- the loop

# The whole loop in transistors runs at about 20 s of CPU a nanosecond at tt (doc/runtime.md):
# hours for a settling run. So the specification's two-run scheme serves, each figure naming
# its run:
#   phase and lock run (bench/loop.sp, transistors alone, one ngspice run): the phase part
#                until the ring's frequency settles, then ten reference cycles started in lock
#                -> count_err, correction_sign, spur_dbc, power_mw, model_err_pct
#   settle run   (bench/loop_settle.sp, behavioural oscillator and divider fitted to this
#                corner's ring and divider, every other block transistors), from a phase
#                error -> start_err_deg, phase_wander_deg, freq_err_ppm
# The phase part: the start from initial conditions until the ring's frequency has settled
# (at ss_hot the amplitude settles by about 15 ns and the frequency within 50 ppm from about
# 17 ns, second review R3-2): a first look, then PHASE_STEP_NS more at a time up to PHASE_MAX_NS.
PHASE_NS = 14
PHASE_STEP_NS = 2
PHASE_MAX_NS = 30
PCODE_NOMINAL = 16
ONULL_MATCHED = 128    # sscp's offset null at no offset (offset binary)
THR_SHARE = 0.7        # SSERR's threshold: 0.7 of the sampler's peak, THR = 64 + 0.7 A (A in LSB)
KVCO_PLAN = 2.3e9      # Hz/V at the nominal code (architecture.md, loop budget)


def preset(run):
    """The band and VCTRL for 4.0 GHz at this corner: binary search over BAND at VMID, as
    the logic's band search does, then VCTRL between the window's ends, then one secant.
    Every point runs in one ngspice process (bench/run.py RingPipe) from its operating
    point and kick, read until settled as the ring bench reads its table."""
    vlo, vhi, _ = window(run)
    vmid = (vlo + vhi) / 2
    pipe = RingPipe(run, "preset", minutes=30)
    try:
        def f_at(b, v, tag):
            (f, _, _), _ = pipe.point(b, v, run.dir / f"preset_{tag}.txt")
            return f
        band = 0
        for bit in reversed(range(5)):
            trial = band | (1 << bit)
            if f_at(trial, vmid, f"search{bit}") <= F_TARGET:     # frequency rises with the band code
                band = trial
        for b in (x for x in (band, band + 1) if x < 32):
            volts = [vlo, vmid, vhi]
            f = [f_at(b, v, f"band{b}_{k}") for k, v in enumerate(volts)]
            if min(f) <= F_TARGET <= max(f):
                break
        else:
            raise BenchError(f"no band reaches 4.0 GHz inside {vlo:.3f}-{vhi:.3f} V near band {band}")
        fit = np.polyfit(volts, f, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, F_TARGET]))
                 if abs(r.imag) < 1e-9 and vlo <= r.real <= vhi]
        vc = roots[0]
        f_vc = f_at(b, vc, "refine")
    finally:
        pipe.close()
        run.seconds["preset"] = time.monotonic() - pipe.start
    slope = np.polyval(np.polyder(fit), vc)
    vc += (F_TARGET - f_vc) / slope
    fit = np.polyfit(volts + [vc - (F_TARGET - f_vc) / slope], f + [f_vc], 2)
    # The bandwidth trim's rule (plan: PCODE = round(K0 / dcount), clipped to 4..31): the
    # chord gain over the window against the plan's 2.3 GHz/V at the nominal code 16.
    chord = (f[-1] - f[0]) / (vhi - vlo)
    pcode = int(min(31, max(4, round(PCODE_NOMINAL * KVCO_PLAN / chord))))
    return b, vc, fit, pcode, (vlo, vmid, vhi)


def bench_loop(run):
    band, vc, fit, pcode, _ = preset(run)
    print(f"band_preset = {band}")
    print(f"pcode_preset = {pcode}")
    print(f"vctrl_preset_v = {vc:.4f}")
    print(f"kvco_ghz_per_v = {np.polyval(np.polyder(fit), vc) / 1e9:.4f}")
    # ONULL at the code the trim sets on a matched die (offset binary, 128 = no null)
    codes = {**band_bits(band), "vc0": f"{vc:.5f}", "pcode": pcode, "onull": ONULL_MATCHED}
    bias = ring_bias_point(run, band, vc)
    codes.update({f"{name}0": f"{bias[name]:.5f}" for name in ("vhig", "vsw")})
    # the bias block at its operating point from t = 0, as on a die whose sequencer let it
    # settle before any lock (its reference's amplifier takes 0.17-0.49 us from zero)
    codes["bias_op"] = bias["bias"]
    lock = LockRun(run, codes, PHASE_NS)
    try:
        ph = phase_run(run, lock, vc, fit)
        # the settle run beside the lock part, once the phase part has given its figures
        failed = []

        def settle():
            try:
                # about 63 CPU-minutes at tt on the R5 blocks (sscmp's threshold DAC alone is
                # about half its FinFETs): 120 minutes of wall on a shared machine
                run.ngspice_many({"settle": settle_deck(codes, ph, fit, pcode, run.corner)}, minutes=120)
            except Exception as error:                     # handed to the main thread
                failed.append(error)
        side = threading.Thread(target=settle)
        side.start()
        try:
            lock.lock_part(ph)
        finally:
            lock.close()                                   # ngspice ends; the settle run goes on
            side.join()
        if failed:
            raise failed[0]
    finally:
        lock.close()
    res = lock_figures(run, lock, ph, fit)
    held = settle_figures(run)
    model_agreement(run, ph, fit, band, pcode, res, lock, held["held_lock"])


def thr_code(a_d, vdd):
    """sscmp's THR for the loop runs: 64 + THR_SHARE x A, A the sampler's peak (A_d, V a
    radian, for v = A_d sin(phase)) in the DAC's steps of VDD/128, clipped to 65..127."""
    try:
        a, v = float(a_d), float(vdd)
    except (TypeError, ValueError):
        raise BenchError(f"thr_code: A_d {a_d!r} or VDD {vdd!r} is not a number") from None
    if not (np.isfinite(a) and np.isfinite(v)) or a <= 0 or v <= 0:
        raise BenchError(f"thr_code: A_d {a!r} V/rad and VDD {v!r} V must be positive")
    return int(min(127, max(65, 64 + round(THR_SHARE * a / (v / 128)))))


def phase_run(run, lock, vc, fit):
    """1. Phase part: the whole transistor loop with both pumps off, reference from 1 ns,
    run on until the ring's frequency has settled. It gives the ring's frequency at the
    preset, the sampling instant after a REF edge, the tap (its stable crossing, slope,
    amplitude), the ring clock CK's place on the tap and the divider's edges."""
    t_look = PHASE_NS
    while True:
        w = lock.wave
        tap = diff_edges(w, "v(xpll.p0)", "v(xpll.n0)")
        # The frequency is read once the ring has stopped moving: its start from the initial
        # conditions pulls it by hundreds of ppm for some ns after the amplitude has settled
        # (second review R3-2), so only the tail of 1 ns groups that agree within 50 ppm counts,
        # each group of periods clear of the sampler's kicks.
        try:
            f_loop, t_settled = measure.settled_frequency(tap, group=4, tol_ppm=50, min_groups=4,
                                                          skip=kick_windows(w, run.vdd))
            div = edges(w, "v(divck)", run.vdd / 2)
            if not np.any(div > t_settled):
                raise measure.MeasureError(f"no divided edge after {t_settled:.4g} s")
            break
        except measure.MeasureError as error:
            if t_look + PHASE_STEP_NS > PHASE_MAX_NS:
                raise BenchError(f"phase run: {error} at {t_look} ns; lengthen PHASE_MAX_NS") from None
            t_look += PHASE_STEP_NS
            lock.advance(t_look * 1e-9)
    run.seconds["phase"] = time.monotonic() - lock.start
    lock.cpu["phase"] = lock.cpu_seconds()
    vdd = run.vdd
    ref = edges(w, "v(ref)", vdd / 2)
    hold = edges(w, "v(xpll.smp)", vdd / 2, "fall")
    refck = edges(w, "v(refck)", vdd / 2)
    # The loop's stable point is the tap's falling zero crossing (sspd samples P0/N0 itself):
    # VSP > VSN charges VCTRL up, the ring gains phase, and the next sample lands later on
    # the wave.
    tap_v = w["v(xpll.p0)"] - w["v(xpll.n0)"]
    fall = measure.crossings(w["time"], tap_v, 0.0, "fall")
    div = div[div > t_settled]
    late = w["time"] > t_settled
    # A_d from the real tap: its slope at the falling zero crossings (V a radian of the
    # ring), away from the sampler's edges, once settled
    calm = fall[(fall > t_settled) & (np.min(np.abs(fall[:, None] - hold[None, :]), axis=1) > T_OUT)]
    if not calm.size:
        raise BenchError("phase run: no falling tap crossing away from the sampler's edges once settled")
    ck = edges(w, "v(xpll.ck)", vdd / 2)
    ck = ck[ck > t_settled]
    if not ck.size:
        raise BenchError(f"phase run: no rising CK edge after {t_settled:.4g} s")
    # PEN's rise after the sampling edge: the lock part raises SSEN between the two
    pen = edges(w, "v(xpll.pen)", vdd / 2)
    held = hold[(hold > ref[0]) & (hold < pen[-1])] if pen.size else hold[:0]
    if not held.size:
        raise BenchError("phase run: no PEN rise after a sampling edge")
    d_pen = after(pen, held[-1]) - held[-1]
    a_d = -np.median(np.interp(calm, w["time"], np.gradient(tap_v, w["time"]))) / (2 * np.pi * f_loop)
    ph = SimpleNamespace(
        d_hold=after(hold, ref[-1]) - ref[-1],               # REF edge -> sampling instant
        d_refck=after(refck, ref[-1]) - ref[-1],             # REF edge -> REFCK edge
        d_lock=(after(fall, tap[-4]) - tap[-4]) % T_OUT,     # tap's rising -> falling crossing
        d_ck=(ck[-1] - tap[tap < ck[-1]][-1]) % T_OUT,       # tap's rising crossing -> CK's rise
        thr=thr_code(a_d, vdd),
        tdiv=(div[-1] - tap[tap < div[-1]][-1]) % T_OUT,     # divider delay modulo an output cycle
        vamp=(np.max(w["v(xpll.p0)"][late]) - np.min(w["v(xpll.p0)"][late])) / 2,
        vcm=np.mean(w["v(xpll.p0)"][late]),
        vc_lock=vc + (F_TARGET - f_loop) / np.polyval(np.polyder(fit), vc),
        t_settled=t_settled, f_loop=f_loop, a_d=a_d, vc0=vc, d_pen=d_pen,
        kvco_fit=np.polyval(np.polyder(fit), vc),
        # the tap's differential slope at its zero crossings in the last 3 ns, once the ring's
        # amplitude has settled: the settle run's behavioural tap is compared with it (R3-3)
        tap_slope=measure.crossing_slope(w["time"], w["v(xpll.p0)"] - w["v(xpll.n0)"], w["time"][-1] - 3e-9))
    print(f"f_phase_run_ghz = {f_loop / 1e9:.6f}")
    print(f"f_settled_from_ns = {t_settled * 1e9:.2f}")
    print(f"phase_run_ns = {lock.t_now * 1e9:.2f}")
    print(f"vctrl_lock_v = {ph.vc_lock:.5f}")
    print(f"hold_delay_ps = {ph.d_hold * 1e12:.1f}")
    print(f"refck_delay_ps = {ph.d_refck * 1e12:.1f}")
    print(f"tap_fall_ps = {ph.d_lock * 1e12:.1f}")
    print(f"ck_delay_ps = {ph.d_ck * 1e12:.1f}")
    print(f"thr_code = {ph.thr}")
    print(f"pen_delay_ps = {d_pen * 1e12:.1f}")
    print(f"tap_amp_mv = {ph.vamp * 1e3:.1f}")
    print(f"ad_tap_v_per_rad = {a_d:.4f}")
    print(f"phase_run_s = {run.seconds['phase']:.1f}")
    print(f"phase_run_cpu_s = {lock.cpu['phase']:.1f}")
    return ph


if __name__ == "__main__":
    main(bench_loop, sys.argv)
