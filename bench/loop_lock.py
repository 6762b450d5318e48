"""The loop bench's lock run: ten reference cycles on transistors alone, started in lock (bench/loop.sp), called from bench/loop.py."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import F_REF, F_TARGET, N_LOCK, BenchError, deck, edges  # noqa: E402

LOCK_CYCLES = 10
START_NS = 11          # the lock run's first reference edge comes after this
LOCK_ERR_DEG = 10      # the lock run's starting phase error
T_OUT = 1 / F_TARGET

LOOP_VECTORS = ["time", "v(clkp)", "v(ref)", "v(divck)", "v(refck)", "v(vctrl)", "i(vdd)",
                "v(xpll.p0)", "v(xpll.n0)", "v(xpll.isop)", "v(xpll.ison)", "v(xpll.smp)",
                "v(xpll.vsp)", "v(xpll.vsn)"]


def lock_deck(codes, ph):
    """2. Lock run (transistors alone): the same start, pumps off until the reference's
    first edge at tref0 >= START_NS (the ring and the divider have settled from their
    initial conditions by then, in the phase run); REF placed so that the first sample
    sees the isobuf output LOCK_ERR_DEG past its stable zero crossing (in lock, with an
    error small enough to leave the spur's window nearly settled), and the divided edge
    lies next to REFCK."""
    t_iso = ph.iso[ph.iso > START_NS * 1e-9][0]
    base = (t_iso + LOCK_ERR_DEG / 360 * T_OUT - ph.d_hold) % (1 / F_REF)

    def div_gap(t0):                                   # divided edge against REFCK, late in the run
        k = (ph.div[-1] - t0) // (1 / F_REF)
        return abs(ph.div[-1] - (t0 + k / F_REF + ph.d_refck))
    tref0 = min((base + j * T_OUT for j in range(N_LOCK)), key=div_gap) % (1 / F_REF)
    tref0 += math.ceil((START_NS * 1e-9 - tref0) * F_REF) / F_REF
    tstop = tref0 + (LOCK_CYCLES + 0.25) / F_REF
    return deck("loop", ssen=1, fllen=1, tstop=f"{tstop:.6e}", tref0=f"{tref0:.6e}",
                ton=f"{tref0 - 0.3e-9:.6e}", **{**codes, "vc0": f"{ph.vc_lock:.5f}"})


def lock_figures(run):
    """The lock run's figures: divider count, the sampler's held error, spur, power."""
    vdd = run.vdd
    w = measure.read_wrdata(run.dir / "loop.txt", LOOP_VECTORS)
    t = w["time"]
    ref = edges(w, "v(ref)", vdd / 2)
    out = edges(w, "v(clkp)", vdd / 2)
    div = edges(w, "v(divck)", vdd / 2)
    # divided periods from the first reference edge on (before it the ring is starting up)
    div = div[div > ref[0]]
    counts = [int(np.sum((out > a) & (out <= b))) for a, b in zip(div, div[1:])]
    if len(counts) < LOCK_CYCLES - 3:
        raise BenchError(f"lock run: only {len(div)} divided edges in {LOCK_CYCLES} reference cycles")
    held = []
    for th in edges(w, "v(xpll.smp)", vdd / 2, "fall"):
        k = min(len(t) - 1, t.searchsorted(th + 20e-12))
        held.append(w["v(xpll.vsp)"][k] - w["v(xpll.vsn)"][k])
    t0, t1 = ref[1], ref[-1]
    power = measure.avg_power(t, w["i(vdd)"], vdd, t0, t1)
    # a cubic trend takes the remaining settling out of the short window (measure.spur_dbc)
    spur, _ = measure.spur_dbc(out[(out >= t0) & (out <= t1)], F_TARGET, F_REF, trend=3)
    print(f"div_count_min = {min(counts)}")
    print(f"div_count_max = {max(counts)}")
    # the sampler's held error: the loop corrects with the right sign when, past its
    # largest value, it shrinks (with the wrong sign it grows until the loop slips)
    peak = max(held, key=abs)
    print("note: lock run (transistors alone): div_count, held, correction_ok, spur_dbc, power_mw")
    print(f"held_first_mv = {held[0] * 1e3:.2f}")
    print(f"held_peak_mv = {peak * 1e3:.2f}")
    print(f"held_last_mv = {held[-1] * 1e3:.2f}")
    print(f"correction_ok = {int(abs(held[-1]) < abs(peak) and held.index(peak) < len(held) - 1)}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"lock_run_s = {run.seconds['lock']:.1f}")
