"""The loop bench's settle run: behavioural oscillator and divider fitted at the corner, other blocks transistors (bench/loop_settle.sp), called from bench/loop.py."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import F_TARGET, N_LOCK, BenchError, bias_ic, deck, edges, with_lines  # noqa: E402

# The run lasts what lock_settled needs: model/loop.py at the plan's gains (C1 15 pF, zeta
# about 1.5) from START_DEG comes within 1 degree of its settled value 344 ns after the first
# sample (376 ns at x0.8 of the gain, 316 at x1.2). With C1 halved the tail's tau halves
# (about 133 ns against 282) but starts twice as far out (13 against 6 degrees), so the run
# is 400 ns, not half of the 420 it was.
SETTLE_NS = 400
TAIL_NS = 200         # the settled value from a fit of the run's last part (R3-1)
OSC_ROUT = 1000        # ohm: the tap's output resistance in the settle deck (Rp, Rn)
OSC_CVCTRL = 1e-15     # F: the ring's VCTRL gates in the settle deck (Cvcg)
# The largest step: 50 a 4 GHz cycle; 3 ps at the ff corners, where the logic edges are
# fastest and a 5 ps step across one leaves a NaN Newton iterate no retry recovers from
# (doc/failures.md, "Settle run's step cap: the stop is a NaN iterate")
TMAX = "5p"
TMAX_CORNER = {"ff_cold": "3p", "ff_hot": "3p"}
# The starting phase error, off the tap's falling zero crossing: a quarter of an output
# cycle. lock_start asks 45 degrees or more; CI's starts fell 9.5 to 16.7 degrees short of
# their aim (the lock point's offset; from 60 ss_cold would start at about 43). Past the
# sampler's linear range (about 45 degrees) the held error saturates and the pull-in
# charges the plate the longer (from 90 degrees 72 % of the held error's integral at tt
# came before the phase reached 45, doc/failures.md), and the loop's tail (tau about R C1)
# grows with that charge. A 60-degree start shortens that tail (tt 1.5512 deg against
# 2.34), but by a milder stimulus, not a better loop, so the bench keeps 90: the tail is
# the loop's to shorten (R3-7, R4-3).
START_DEG = 90

def settle_deck(codes, ph, fit, pcode, corner="tt"):
    """3. Settle run: behavioural oscillator and divider fitted to this corner's ring and
    divider; the oscillator starts START_DEG off its lock point. The first reference edge
    at 4 ns: at 1 ns, amid the blocks' start from initial conditions, ngspice stopped with
    "Timestep too small" at ff_cold (doc/failures.md)."""
    tref0 = 4e-9
    t_h = tref0 + ph.d_hold
    phi0 = (F_TARGET * ph.d_lock + START_DEG / 360 - F_TARGET * t_h) % N_LOCK
    phi_th = phi0 + F_TARGET * t_h                     # the phase at the first sample
    phi_e = N_LOCK * math.ceil((phi_th - N_LOCK / 2 - ph.tdiv * F_TARGET) / N_LOCK) + ph.tdiv * F_TARGET
    phidiv0 = phi_e - N_LOCK / 2                       # the divided edge next to that sample, less half
    # f(VCTRL) about the corrected preset: 4.0 GHz there, the fit's slope and curvature
    k1, k2 = np.polyval(np.polyder(fit), ph.vc_lock), fit[0]
    text = deck("loop_settle", vc0=f"{ph.vc_lock:.5f}", f0=f"{F_TARGET:.6e}", k1=f"{k1:.6e}",
                k2=f"{k2:.6e}", phi0=f"{phi0:.6f}", phidiv0=f"{phidiv0:.6f}", vcm=f"{ph.vcm:.5f}",
                vamp=f"{ph.vamp:.5f}", tdiv=f"{ph.tdiv:.4e}", tref0=f"{tref0:.4e}",
                tstop=f"{SETTLE_NS}n", tmax=TMAX_CORNER.get(corner, TMAX), pcode=pcode, vsw0=codes["vsw0"],
                rout=OSC_ROUT, cvctrl=OSC_CVCTRL, ring_slope=f"{ph.tap_slope:.6e}",
                tck=f"{ph.d_ck:.4e}", onull=codes["onull"], thr=ph.thr)
    if "bias_op" in codes:
        text = with_lines(text, bias_ic(codes["bias_op"]))
    return text


def deck_param(path, name):
    """The value of `.param name=...` in a generated deck (the last one wins, as in ngspice)."""
    found = re.findall(rf"(?im)^\.param\s+(?:.*\s)?{re.escape(name)}\s*=\s*(\S+)", Path(path).read_text())
    if not found:
        raise BenchError(f"{path}: no .param {name}")
    return float(found[-1])


def output_phase(w, phi0):
    """The behavioural oscillator's rising output edges: the total phase F_TARGET t + phi0 +
    v(phi) (cycles, rising) passes each whole cycle there, read by linear interpolation of the
    phase, which is nearly a line over a step."""
    total = F_TARGET * w["time"] + phi0 + w["v(phi)"]
    if np.any(np.diff(total) <= 0):
        raise BenchError("settle run: the oscillator's phase does not rise at every step")
    cycles = np.arange(math.ceil(total[0]), math.floor(total[-1]) + 1)
    return np.interp(cycles, total, w["time"])


def settle_figures(run):
    """The settle run's figures: start error, phase wander, frequency error, and the distance
    from the settled value at the end (lock_settled); the output phase against time goes to
    loop_phase.csv (doc/lock_tt.png)."""
    w = measure.read_wrdata(run.dir / "settle.txt", ["time", "v(phi)", "v(ref)", "v(vctrl)", "v(xlpf.plate)",
                                                     "v(smp)", "v(vsp)", "v(vsn)", "v(p0)", "v(n0)"])
    t = w["time"]
    ref = edges(w, "v(ref)", run.vdd / 2)
    out = output_phase(w, deck_param(run.dir / "settle.sp", "phi0"))
    times, phases = measure.phase_at(ref, out)
    phases = measure.unwrap_deg(phases)
    t0, t1 = ref[-21], ref[-1]
    # the sampler's held error after each sample (SMP falls), paired with the phase at the
    # reference edge before it
    smp = edges(w, "v(smp)", run.vdd / 2, "fall")
    held = []
    for tr in times:
        later = smp[smp > tr]
        if not len(later):
            raise BenchError(f"settle run: no sample after the reference edge at {tr:.4e} s")
        k = min(len(t) - 1, t.searchsorted(later[0] + 20e-12))
        held.append(w["v(vsp)"][k] - w["v(vsn)"][k])
    held = np.array(held)
    with open(run.dir / "loop_phase.csv", "w") as csv:
        csv.write("t_s,phase_deg,vctrl_v\n")
        for tt, ph in zip(times, phases):
            csv.write(f"{tt:.6e},{ph:.4f},{w['v(vctrl)'][min(len(t) - 1, t.searchsorted(tt))]:.5f}\n")
    print("note: settle run (behavioural oscillator and divider): start_err_deg, phase_wander_deg, freq_err_ppm, settle_err_deg")
    print(f"start_err_deg = {measure.start_error(phases, phases[-1]):.3f}")
    print(f"phase_wander_deg = {measure.wander(phases, 20):.4f}")
    print(f"freq_err_ppm = {measure.freq_err_ppm(out, F_TARGET, t0, t1):.3f}")
    settle_window = TAIL_NS * 1e-9
    fit = measure.settled_phase(times, phases, settle_window)
    tau = "a settled tail" if fit["tau"] is None else f"tau {fit['tau'] * 1e9:.1f} ns"
    print(f"note: settled value from an exponential fit of the phase's last {TAIL_NS} ns "
          f"({fit['points']} reference edges, {tau}, rms {fit['rms']:.4f} deg)")
    print(f"settle_end_deg = {fit['end']:.4f}")
    print(f"settle_fit_deg = {fit['settled']:.4f}")
    hf = measure.settled_from_held(times, phases, held, settle_window)
    print(f"note: settled value from the held error: VSP-VSN {hf['held_end'] * 1e3:.3f} mV at the end, "
          f"lock value {hf['held_lock'] * 1e3:.3f} mV (fit of its last {TAIL_NS} ns), "
          f"{hf['slope'] * 1e3:.3f} mV/deg against the phase")
    print(f"settle_held_deg = {hf['settled']:.4f}")
    print(f"settle_err_fit_deg = {fit['err']:.4f}")
    print(f"settle_err_held_deg = {hf['err']:.4f}")
    print(f"settle_err_deg = {max(fit['err'], hf['err']):.4f}")
    print(f"plate_start_v = {w['v(xlpf.plate)'][0]:.5f}")
    print(f"plate_end_v = {w['v(xlpf.plate)'][-1]:.5f}")
    oscillator_fit(run, w)
    print(f"settle_run_s = {run.seconds['settle']:.1f}")
    return hf


def oscillator_fit(run, w):
    """The behavioural oscillator against the real ring at this corner (second review R3-3):
    the tap's differential slope at its zero crossings (the sampler's gain follows it) in
    the phase run's ring, in the sine the deck writes and at the sampler's input in this
    run (behind the output resistance and the sampler's load), and the output resistance and VCTRL
    load the deck uses."""
    deck_file = run.dir / "settle.sp"
    vamp, f0 = deck_param(deck_file, "vamp"), deck_param(deck_file, "f0")
    ring = deck_param(deck_file, "ring_slope")
    sine = 4 * math.pi * f0 * vamp
    here = measure.crossing_slope(w["time"], w["v(p0)"] - w["v(n0)"], w["time"][-1] - 3e-9)
    print("note: settle run's oscillator at this corner: f0 at vc0, Kvco and its curvature from the ring bench's "
          "fit, the tap's amplitude and common mode from the phase run; slopes of the differential tap at its "
          "zero crossings (V/ns)")
    print(f"tap_slope_ring_v_per_ns = {ring / 1e9:.4f}")
    print(f"tap_slope_sine_v_per_ns = {sine / 1e9:.4f}")
    print(f"tap_slope_settle_v_per_ns = {here / 1e9:.4f}")
    print(f"tap_slope_settle_over_ring = {here / ring:.4f}")
    print(f"note: output resistance {deck_param(deck_file, 'rout'):.0f} ohm and VCTRL's gate load "
          f"{deck_param(deck_file, 'cvctrl') * 1e15:.2f} fF are the deck's values, not fitted from the ring")
