"""The loop bench's settle run: behavioural oscillator and divider fitted at the corner, other blocks transistors (bench/loop_settle.sp), called from bench/loop.py."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import F_TARGET, N_LOCK, deck, edges  # noqa: E402

SETTLE_NS = 420       # the loop's slow tail (R C1 = 300 ns) must fit before the last 20 cycles

def settle_deck(codes, ph, fit, pcode):
    """3. Settle run: behavioural oscillator and divider fitted to this corner's ring and
    divider; the oscillator starts 90 degrees off its lock point. The first reference edge
    at 4 ns: at 1 ns, amid the blocks' start from initial conditions, ngspice stopped with
    "Timestep too small" at ff_cold (docs/failures.md)."""
    tref0 = 4e-9
    t_h = tref0 + ph.d_hold
    phi0 = (F_TARGET * ph.d_iso + 0.25 - F_TARGET * t_h) % N_LOCK
    phi_th = phi0 + F_TARGET * t_h                     # the phase at the first sample
    phi_e = N_LOCK * math.ceil((phi_th - N_LOCK / 2 - ph.tdiv * F_TARGET) / N_LOCK) + ph.tdiv * F_TARGET
    phidiv0 = phi_e - N_LOCK / 2                       # the divided edge next to that sample, less half
    # f(VCTRL) about the corrected preset: 4.0 GHz there, the fit's slope and curvature
    k1, k2 = np.polyval(np.polyder(fit), ph.vc_lock), fit[0]
    return deck("loop_settle", vc0=f"{ph.vc_lock:.5f}", f0=f"{F_TARGET:.6e}", k1=f"{k1:.6e}",
                k2=f"{k2:.6e}", phi0=f"{phi0:.6f}", phidiv0=f"{phidiv0:.6f}", vcm=f"{ph.vcm:.5f}",
                vamp=f"{ph.vamp:.5f}", tdiv=f"{ph.tdiv:.4e}", tref0=f"{tref0:.4e}",
                tstop=f"{SETTLE_NS}n", pcode=pcode, vsw0=codes["vsw0"])


def settle_figures(run):
    """The settle run's figures: start error, phase wander, frequency error; the output
    phase against time goes to loop_phase.csv (docs/lock_tt.png)."""
    w = measure.read_wrdata(run.dir / "settle.txt", ["time", "v(phi)", "v(ref)", "v(vctrl)"])
    t = w["time"]
    ref = edges(w, "v(ref)", run.vdd / 2)
    out = measure.crossings(t, np.sin(2 * np.pi * w["v(phi)"]), 0.0, "rise")
    times, phases = measure.phase_at(ref, out)
    phases = measure.unwrap_deg(phases)
    t0, t1 = ref[-21], ref[-1]
    with open(run.dir / "loop_phase.csv", "w") as csv:
        csv.write("t_s,phase_deg,vctrl_v\n")
        for tt, ph in zip(times, phases):
            csv.write(f"{tt:.6e},{ph:.4f},{w['v(vctrl)'][min(len(t) - 1, t.searchsorted(tt))]:.5f}\n")
    print("note: settle run (behavioural oscillator and divider): start_err_deg, phase_wander_deg, freq_err_ppm")
    print(f"start_err_deg = {measure.start_error(phases, phases[-1]):.3f}")
    print(f"phase_wander_deg = {measure.wander(phases, 20):.4f}")
    print(f"freq_err_ppm = {measure.freq_err_ppm(out, F_TARGET, t0, t1):.3f}")
    print(f"settle_run_s = {run.seconds['settle']:.1f}")
