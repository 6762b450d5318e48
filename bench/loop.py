#!/usr/bin/env python3
"""Bench `loop`: the band and VCTRL for 4.0 GHz at this corner, then the whole loop at
N = 16 from preset codes with a phase error (the specification's two-run scheme, below):
the phase run here, the lock run in bench/loop_lock.py, the settle run in
bench/loop_settle.py."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from types import SimpleNamespace  # noqa: E402

import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.loop_lock import LOOP_VECTORS, START_NS, T_OUT, lock_deck, lock_figures  # noqa: E402
from bench.loop_settle import settle_deck, settle_figures  # noqa: E402
from bench.run import (F_TARGET, BenchError, after, band_bits, deck, diff_edges, edges,  # noqa: E402
                       main, ring_bias_point, ring_table, window)

# ---------------------------------------------------------------- the loop

# The whole loop in transistors runs at about 20 s of CPU a nanosecond at tt (docs/runtime.md):
# hours for a settling run. So the specification's two-run scheme serves, each figure naming
# its run:
#   lock run     (bench/loop.sp, transistors alone): ten reference cycles started in lock
#                -> spur_dbc, power_mw, div_count_min/max, the correction's sign
#   settle run   (bench/loop_settle.sp, behavioural oscillator and divider fitted to this
#                corner's ring and divider, every other block transistors), from a phase
#                error -> start_err_deg, phase_wander_deg, freq_err_ppm
PHASE_NS = 18          # the phase run: the start from initial conditions and a few settled cycles
PCODE_NOMINAL = 16
KVCO_PLAN = 2.3e9      # Hz/V at the nominal code (architecture.md, loop budget)


def preset(run):
    """The band and VCTRL for 4.0 GHz at this corner: binary search over BAND at VMID, as
    the logic's band search does, then VCTRL between the window's ends, then one secant."""
    vlo, vhi, _ = window(run)
    vmid = (vlo + vhi) / 2
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        (_, _, f), = ring_table(run, [trial], [vmid], f"search{bit}")
        if f <= F_TARGET:          # frequency rises with the band code
            band = trial
    candidates = [b for b in (band, band + 1) if b < 32]
    for b in candidates:
        rows = ring_table(run, [b], [vlo, vmid, vhi], f"band{b}")
        f = [row[2] for row in rows]
        if min(f) <= F_TARGET <= max(f):
            break
    else:
        raise BenchError(f"no band reaches 4.0 GHz inside {vlo:.3f}-{vhi:.3f} V near band {band}")
    volts = [row[1] for row in rows]
    fit = np.polyfit(volts, f, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_TARGET])) if abs(r.imag) < 1e-9 and vlo <= r.real <= vhi]
    vc = roots[0]
    (_, _, f_vc), = ring_table(run, [b], [vc], "refine")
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
    codes = {**band_bits(band), "vc0": f"{vc:.5f}", "pcode": pcode}
    bias = ring_bias_point(run, band, vc)
    codes.update({f"{name}0": f"{value:.5f}" for name, value in bias.items()})
    ph = phase_run(run, codes, vc, fit)
    # the lock and the settle runs side by side
    run.ngspice_many({"lock": lock_deck(codes, ph), "settle": settle_deck(codes, ph, fit, pcode)}, minutes=80)
    lock_figures(run)
    settle_figures(run)


def phase_run(run, codes, vc, fit):
    """1. Phase run: the whole transistor loop with both pumps off, reference from 1 ns.
    It gives the ring's phase against time from its preset start, the sampling instant
    after a REF edge, the isobuf delay and the divider's edges."""
    run.ngspice("phase", deck("loop", ssen=0, fllen=0, tstop=f"{PHASE_NS}n", tref0="1n", **codes), minutes=40)
    w = measure.read_wrdata(run.dir / "loop.txt", LOOP_VECTORS)
    vdd = run.vdd
    ref = edges(w, "v(ref)", vdd / 2)
    hold = edges(w, "v(xpll.smp)", vdd / 2, "fall")
    refck = edges(w, "v(refck)", vdd / 2)
    tap = diff_edges(w, "v(xpll.p0)", "v(xpll.n0)")
    # The loop's stable point is the isobuf output's falling zero crossing: VSP > VSN
    # charges VCTRL up, the ring gains phase, and the next sample lands later on the wave.
    iso = measure.crossings(w["time"], w["v(xpll.isop)"] - w["v(xpll.ison)"], 0.0, "fall")
    div = edges(w, "v(divck)", vdd / 2)
    late = w["time"] > w["time"][-1] / 2
    div = div[div > START_NS * 1e-9]
    if not len(div):
        raise BenchError(f"phase run: the divider gives no edge after {START_NS} ns")
    # The ring in the whole loop runs a little off the ring bench's 4.0 GHz (its loads and
    # VCTRL's differ): the preset moves by that error over the local gain, and the phase
    # run's edge times are scaled to the corrected frequency for the lock run's alignment.
    f_loop = measure.frequency(tap[tap > START_NS * 1e-9])
    scale = f_loop / F_TARGET
    ph = SimpleNamespace(
        d_hold=after(hold, ref[-1]) - ref[-1],               # REF edge -> sampling instant
        d_refck=after(refck, ref[-1]) - ref[-1],             # REF edge -> REFCK edge
        d_iso=(after(iso, tap[-4]) - tap[-4]) % T_OUT,       # ring tap -> isobuf output
        tdiv=(div[-1] - tap[tap < div[-1]][-1]) % T_OUT,     # divider delay modulo an output cycle
        vamp=(np.max(w["v(xpll.p0)"][late]) - np.min(w["v(xpll.p0)"][late])) / 2,
        vcm=np.mean(w["v(xpll.p0)"][late]),
        vc_lock=vc + (F_TARGET - f_loop) / np.polyval(np.polyder(fit), vc),
        iso=iso * scale, div=div * scale,
        # the tap's differential slope at its zero crossings in the last 3 ns, once the ring's
        # amplitude has settled: the settle run's behavioural tap is compared with it (R3-3)
        tap_slope=measure.crossing_slope(w["time"], w["v(xpll.p0)"] - w["v(xpll.n0)"], w["time"][-1] - 3e-9))
    print(f"f_phase_run_ghz = {f_loop / 1e9:.6f}")
    print(f"vctrl_lock_v = {ph.vc_lock:.5f}")
    print(f"hold_delay_ps = {ph.d_hold * 1e12:.1f}")
    print(f"refck_delay_ps = {ph.d_refck * 1e12:.1f}")
    print(f"isobuf_delay_ps = {ph.d_iso * 1e12:.1f}")
    print(f"tap_amp_mv = {ph.vamp * 1e3:.1f}")
    print(f"phase_run_s = {run.seconds['phase']:.1f}")
    return ph


if __name__ == "__main__":
    main(bench_loop, sys.argv)
