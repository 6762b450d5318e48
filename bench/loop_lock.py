"""The loop bench's lock run: ten reference cycles on transistors alone, started in lock (bench/loop.sp), called from bench/loop.py."""
import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import F_REF, F_TARGET, N_LOCK, BenchError, deck, diff_edges, edges  # noqa: E402

LOCK_CYCLES = 10
START_NS = 11          # the lock run's first reference edge comes after this
LOCK_ERR_DEG = 10      # the lock run's starting phase error
T_OUT = 1 / F_TARGET

LOOP_VECTORS = ["time", "v(clkp)", "v(ref)", "v(divck)", "v(refck)", "v(vctrl)", "i(vdd)",
                "v(xpll.p0)", "v(xpll.n0)", "v(xpll.isop)", "v(xpll.ison)", "v(xpll.smp)",
                "v(xpll.vsp)", "v(xpll.vsn)"]


def lock_deck(codes, ph):
    """2. Lock run (transistors alone): the same start, pumps off until the reference's
    first edge at tref0 >= START_NS and after the ring's frequency settled in the phase
    run (the ring and the divider have settled from their initial conditions by then); REF placed so that the first sample
    sees the isobuf output LOCK_ERR_DEG past its stable zero crossing (in lock, with an
    error small enough to leave the spur's window nearly settled), and the divided edge
    lies next to REFCK."""
    start = max(START_NS * 1e-9, ph.t_settled)         # the ring settled in the phase run
    t_iso = ph.iso[ph.iso > start][0]
    base = (t_iso + LOCK_ERR_DEG / 360 * T_OUT - ph.d_hold) % (1 / F_REF)

    def div_gap(t0):                                   # divided edge against REFCK, late in the run
        k = (ph.div[-1] - t0) // (1 / F_REF)
        return abs(ph.div[-1] - (t0 + k / F_REF + ph.d_refck))
    tref0 = min((base + j * T_OUT for j in range(N_LOCK)), key=div_gap) % (1 / F_REF)
    tref0 += math.ceil((start - tref0) * F_REF) / F_REF
    tstop = tref0 + (LOCK_CYCLES + 0.25) / F_REF
    return deck("loop", ssen=1, fllen=1, tstop=f"{tstop:.6e}", tref0=f"{tref0:.6e}",
                ton=f"{tref0 - 0.3e-9:.6e}", **{**codes, "vc0": f"{ph.vc_lock:.5f}"})


def lock_figures(run):
    """The lock run's figures: the ring's count between samples, the correction's sign
    against the starting error (both measured from the ring against REF), the divided
    count, the sampler's held error, spur, power."""
    vdd = run.vdd
    w = measure.read_wrdata(run.dir / "loop.txt", LOOP_VECTORS)
    t = w["time"]
    ref = edges(w, "v(ref)", vdd / 2)
    if len(ref) < LOCK_CYCLES:
        raise BenchError(f"lock run: {len(ref)} reference edges, not {LOCK_CYCLES}")
    out = edges(w, "v(clkp)", vdd / 2)
    div = edges(w, "v(divck)", vdd / 2)
    # divided periods from the first reference edge on (before it the ring is starting up)
    div = div[div > ref[0]]
    counts = [int(np.sum((out > a) & (out <= b))) for a, b in zip(div, div[1:])]
    if len(counts) < LOCK_CYCLES - 3:
        raise BenchError(f"lock run: only {len(div)} divided edges in {LOCK_CYCLES} reference cycles")
    # the sampling clock's edges from the first reference edge on, and the voltage held
    smp = edges(w, "v(xpll.smp)", vdd / 2, "fall")
    smp = smp[smp > ref[0]]
    held = np.array([w["v(xpll.vsp)"][k] - w["v(xpll.vsn)"][k] for k in t.searchsorted(smp + 20e-12)])
    tap = diff_edges(w, "v(xpll.p0)", "v(xpll.n0)")
    # The loop's stable point: the ring's phase at the isobuf output's falling zero
    # crossing, and that output's slope there, read from the cycles the sampler does not
    # load (more than an output period from its edges).
    iso_v = w["v(xpll.isop)"] - w["v(xpll.ison)"]
    iso = measure.crossings(t, iso_v, 0.0, "fall")
    iso = iso[(iso > ref[0]) & (iso < tap[-1])]
    iso = iso[np.min(np.abs(iso[:, None] - smp[None, :]), axis=1) > T_OUT]
    lock_deg = measure.circular_median_deg(measure.ring_phase_deg(tap, iso))
    slope = -np.median(np.interp(iso, t, np.gradient(iso_v, t))) * T_OUT / 360   # V a degree
    phases = measure.ring_phase_deg(tap, smp)
    offset, errors = measure.start_errors_deg(phases, held, lock_deg, slope)
    # the ring's count between the sampling instants, shifted to half a cycle off lock
    ring_counts = measure.lock_counts(smp - offset / 360 * T_OUT, tap, lock_deg, T_OUT)
    count_err = measure.count_error(ring_counts, N_LOCK)
    # VCTRL at the sampling edges: before the first pulse, and with the last one still on
    vct = np.interp(smp, t, w["v(vctrl)"])
    step = vct[-1] - vct[0]
    sign = measure.correction_sign(errors[0], step)
    pump = pump_plan(run)
    expected = measure.expected_vctrl_step(held[:-1], pump["gm"], pump["d"], 1 / F_REF, pump["c1"], pump["r"])
    t0, t1 = ref[1], ref[-1]
    power = measure.avg_power(t, w["i(vdd)"], vdd, t0, t1)
    # a cubic trend takes the remaining settling out of the short window (measure.spur_dbc)
    spur, _ = measure.spur_dbc(out[(out >= t0) & (out <= t1)], F_TARGET, F_REF, trend=3)
    print("note: lock run (transistors alone): count_err, correction_sign, start_err_deg, "
          "vctrl_step_mv, div_count, held, spur_dbc, power_mw")
    print(f"count_err = {count_err}")
    print(f"ring_count_min = {ring_counts.min()}")
    print(f"ring_count_max = {ring_counts.max()}")
    print(f"correction_sign = {sign}")
    print(f"start_err_deg = {errors[0]:.2f}")
    print(f"end_err_deg = {errors[-1]:.2f}")
    print(f"vctrl_step_mv = {step * 1e3:.3f}")
    print(f"note: expected step from the plan's pump and filter (gm_eff {pump['gm'] * 1e6:.2f} uA/V "
          f"at code {pump['pcode']}, d {pump['d']}, C1 {pump['c1'] * 1e12:.1f} pF, R {pump['r'] / 1e3:.1f} kohm) "
          "on the held voltages")
    print(f"vctrl_step_expected_mv = {expected * 1e3:.3f}")
    print(f"lock_point_deg = {lock_deg:.2f}")
    print(f"sampler_lead_deg = {offset:.2f}")
    print(f"ad_loop_v_per_rad = {slope * 180 / math.pi:.4f}")
    print(f"div_count_min = {min(counts)}")
    print(f"div_count_max = {max(counts)}")
    print(f"held_first_mv = {held[0] * 1e3:.2f}")
    print(f"held_last_mv = {held[-1] * 1e3:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"lock_run_s = {run.seconds['lock']:.1f}")


def pump_plan(run):
    """The plan's pump and filter (model/params_plan.json, architecture.md's loop budget):
    gm_eff at code 16 scaled to this run's PCODE (binary slices), PEN's duty d, R and C1
    with this corner's spread."""
    plan = json.loads((Path(__file__).resolve().parents[1] / "model" / "params_plan.json").read_text())
    pcode = int(re.search(r"(?m)^\.param pcode=(\d+)\s*$", (run.dir / "lock.sp").read_text()).group(1))
    try:
        rscale, cscale = float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])
    except KeyError as missing:
        raise BenchError(f"lock run: {missing} is not set (run by signoff)") from None
    return {"gm": plan["gm_eff"] * pcode / 16, "pcode": pcode, "d": plan["d"],
            "r": plan["R"] * rscale, "c1": plan["C1"] * cscale}
