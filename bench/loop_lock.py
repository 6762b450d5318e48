"""The loop bench's phase and lock runs as one ngspice run (bench/loop.sp), called from
bench/loop.py: the phase part (pumps off) until the ring's frequency has settled, then the
preset of VCTRL, the reference placed for the starting error, and ten reference cycles
on transistors alone, started in lock.

ngspice runs in pipe mode (`ngspice -p`): the deck's control block runs the phase part to
its first look and writes the waveform; this script reads it and sends the next commands
(`delete all`, a new `stop when`, `alter` of the preset and reference sources, `resume`),
so the lock part goes on from the phase part's state instead of starting the whole loop
again from initial conditions (second review R3-2, R3-14)."""
import json
import math
import os
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402
from bench.run import (F_REF, F_TARGET, N_LOCK, ROOT, BenchError, NgspicePipe, bias_ic, deck, diff_edges,  # noqa: E402
                       edges, figure, with_lines)

LOCK_CYCLES = 10
# The lock part's aimed starting phase error off the tap's falling zero crossing, inside
# the sampler's linear range, and its sign: the ring lags, so the loop must raise VCTRL
# against the pump's dump onto VCTRL each cycle (second review R3-5), which pulls it down;
# one sign only (the CPU budget, R3-14). The pump's offset holds the settled loop some
# degrees off that crossing (tt: about -5, ff_hot +6), so the step about the settled
# error is 15 degrees give or take that (model_agreement).
LOCK_ERR_DEG = -15
T_OUT = 1 / F_TARGET
HOLD_NS = 0.3          # from a preset of VCTRL to the start of the ring's free run
FREE_NS = 2.0          # after each preset the ring runs free this long (0.5 ns to settle, then its edges fitted)
MODEL_CYCLES = 10      # the model comparison: the phase error at ten sampling instants

LOOP_VECTORS = ["time", "v(clkp)", "v(ref)", "v(divck)", "v(refck)", "v(vctrl)", "i(vdd)",
                "v(xpll.p0)", "v(xpll.n0)", "v(xpll.ck)", "v(xpll.smp)",
                "v(xpll.vsp)", "v(xpll.vsn)", "v(xpll.pen)"]
WRDATA = "wrdata loop.txt " + " ".join(LOOP_VECTORS[1:])


def kick_windows(w, vdd):
    """The windows in which the sampler kicks the ring's tap (its switches and dummy
    connect and part once a reference cycle, stepping the ring's phase): from 20 ps before
    each rise of SMP to one output period after its fall."""
    rise, fall = edges(w, "v(xpll.smp)", vdd / 2), edges(w, "v(xpll.smp)", vdd / 2, "fall")
    out = []
    for r in rise:
        later = fall[fall > r]
        end = later[0] if later.size else r + 0.2e-9
        out.append((r - 20e-12, end + T_OUT))
    return out


class LockRun(NgspicePipe):
    """bench/loop.sp in an NgspicePipe named lock: advance() runs it to a time and returns
    the waveform so far; close() ends it. Its log is lock.log in the run folder."""

    def __init__(self, run, codes, first_look_ns, minutes=100):
        params = {k: v for k, v in codes.items() if k != "bias_op"}
        text = deck("loop", ssen=1, fllen=1, tref0="1n", ton="1", **params)
        if "bias_op" in codes:
            text = with_lines(text, bias_ic(codes["bias_op"], "xpll."))
        text, n = re.subn(r"(?m)^stop when time > \S+$", f"stop when time > {first_look_ns}n", text)
        if n != 1:
            raise BenchError("bench/loop.sp: no single 'stop when time > ...' line in its control block")
        super().__init__(run, "lock", text, minutes)
        self.t_now = 0.0
        self.onull = int(codes.get("onull", 128))
        self.cpu = {}
        self._wait("RINGCLOCK PAUSED", first_look_ns * 1e-9)

    def _wait(self, marker, t_stop):
        self.wait(marker)
        self.wave = measure.read_wrdata(self.run.dir / "loop.txt", LOOP_VECTORS)
        self.t_now = self.wave["time"][-1]
        # a stop lands on the first time step past its time: short of it, the run ended early
        if self.t_now < t_stop:
            raise BenchError(f"lock: the run reached {self.t_now:.4e} s, not {t_stop:.4e} s; "
                             f"see {self.run.dir / 'lock.log'}")
        return self.wave

    def advance(self, t_stop, alters=(), marker="RINGCLOCK PAUSED"):
        """Sends the alters, runs on to t_stop (s) and returns the waveform from t = 0."""
        if t_stop <= self.t_now:
            raise BenchError(f"lock: asked to run to {t_stop:.4e} s, already at {self.t_now:.4e} s")
        self.send([*alters, "delete all", f"stop when time > {t_stop:.6e}", "resume", WRDATA, f"echo {marker}"])
        return self._wait(marker, t_stop)

    # ------------------------------------------------------------ the lock part

    def free_run(self, vc, t_stop=None, first=False, thr=None):
        """Presets VCTRL and C1's plate to vc, lets the ring run free to t_stop (at least
        HOLD_NS + FREE_NS on) and fits its edges there: (t_fit0, t0, period, wave), the line
        through the tap's edges from t_fit0 on. The first preset closes the preset switches
        and raises SSEN; both stay so through the free runs (the pump runs, its current into
        the preset source) until the lock part's step opens the switches (lock_part). The
        first also sets sscmp's THR to `thr` (the phase part runs at the deck's 64)."""
        t_pre = self.t_now + 10e-12
        t_free = t_pre + HOLD_NS * 1e-9
        t_stop = max(t_stop or 0.0, t_free + FREE_NS * 1e-9)
        alters = [f"alter @vpre[dc] = {vc:.6f}"]
        if first:
            self.t_switch = t_pre
            alters += [f"alter @vprec[pulse] = [ 0 1 {t_pre:.6e} 10p 10p 1 2 ]",
                       f"alter @vssen[pulse] = [ 0 {self.run.vdd} {t_pre + 20e-12:.6e} 20p 20p 1 2 ]"]
            if thr is not None:
                alters += [f"alter @vth{bit}[dc] = {((int(thr) >> bit) & 1) * self.run.vdd}" for bit in range(7)]
        w = self.advance(t_stop, alters)
        tap = diff_edges(w, "v(xpll.p0)", "v(xpll.n0)")
        t_fit0 = t_free + 0.5e-9                        # the ring after the preset's step
        t0, period = measure.edge_line(tap, t_fit0, t_stop, T_OUT, skip=kick_windows(w, self.run.vdd))
        return t_fit0, t0, period, w

    def lock_part(self, ph):
        """From the paused phase part: VCTRL and C1's plate preset to ph.vc_lock, the ring
        free for FREE_NS and its frequency read; a second preset by the secant through the
        phase part's and that frequency (the whole loop's ring has its own gain, not the ring
        bench's), the ring free again, its frequency and phase read; REF's next edge placed
        LOCK_ERR_DEG past the tap's stable (falling) zero crossing with the divided edge next
        to REFCK (and its edge one period before, which samples the free ring at the same
        phase), the preset switches opened and FLLEN raised after the step's first sampling
        instant and before PEN's pulse, then LOCK_CYCLES cycles. SSEN rises at the first
        preset, with the switches closed: the pump's first enable after the phase part dumps
        charge onto VCTRL (0.6 mV at tt, doc/failures.md), which the preset source takes, so
        that the step starts with the pump running as in a locked loop, a phase error only."""
        vdd = self.run.vdd
        _, _, period, _ = self.free_run(ph.vc_lock, first=True, thr=ph.thr)
        f1 = 1 / period
        self.kvco_loop = (f1 - ph.f_loop) / (ph.vc_lock - ph.vc0)
        if not 0.3 * ph.kvco_fit < self.kvco_loop < 3 * ph.kvco_fit:
            raise BenchError(f"lock: the whole loop's ring moved {(f1 - ph.f_loop) / 1e6:.3f} MHz for "
                             f"{(ph.vc_lock - ph.vc0) * 1e3:.3f} mV: {self.kvco_loop / 1e9:.3f} GHz/V against "
                             f"the ring bench's {ph.kvco_fit / 1e9:.3f}")
        self.vc_start = ph.vc_lock + (F_TARGET - f1) / self.kvco_loop
        self.f_first = f1
        # REF's old waveform (edges at 1 ns + k 4 ns, high for 2 ns) is low where the run
        # pauses again, so moving its delay past that point leaves no step in it
        t2 = self.t_now + 10e-12 + (HOLD_NS + FREE_NS) * 1e-9
        low = (t2 - 1e-9) % (1 / F_REF)
        if not 2.1e-9 <= low <= 3.95e-9:
            t2 += (2.1e-9 - low) % (1 / F_REF)
        t_fit0, t0, period, w = self.free_run(self.vc_start, t2)
        t2 = self.t_now
        f_free = 1 / period
        t = w["time"]
        tap = diff_edges(w, "v(xpll.p0)", "v(xpll.n0)")
        fall = measure.crossings(t, w["v(xpll.p0)"] - w["v(xpll.n0)"], 0.0, "fall")
        # on the ring's line from the last kick on (edge_line's t0)
        t_clear = max([t_fit0] + [b for _, b in kick_windows(w, vdd) if b < t2])
        fall = fall[(fall > t_clear) & (fall <= t2)]
        smp = edges(w, "v(xpll.smp)", vdd / 2, "fall")
        fall = fall[np.min(np.abs(fall[:, None] - smp[None, :]), axis=1) > T_OUT] if smp.size else fall
        if not fall.size:
            raise BenchError("lock: no falling tap crossing in the free-running part")
        # the crossings' place on the ring's line (circular mean of their offsets from it)
        off = np.angle(np.mean(np.exp(2j * np.pi * (fall - t0) / period))) / (2 * np.pi) * period
        t_fall = t0 + off % period
        # the divided edge: the divider counts the ring's cycles through the preset, so its
        # edges follow the ring's line every N_LOCK edges, each its delay after the ring's
        # edge that made it
        div = edges(w, "v(divck)", vdd / 2)
        div = div[div > ph.t_settled]
        if not div.size:
            raise BenchError("lock: no divided edge after the ring settled")
        j_div = int(np.searchsorted(tap, div[-1])) - 1
        j_fit = int(np.searchsorted(tap, t_fit0))
        div_edge = t0 + period * (j_div - j_fit) + (div[-1] - tap[j_div])
        # REF's new waveform starts one period before the step's edge: that edge samples the
        # free ring (VCTRL still held) at the step's phase, so the pump has settled to the
        # step's held voltage when the switches open. Its mirrors, at about 25 nA a fin
        # (R3-5), lag a jump of the held voltage (from the free run's sample, -115 mV at tt,
        # to the step's +49 mV the pump sank current for the first 1.5 ns of its first
        # pulse, doc/failures.md), which a loop stepped from lock does not see.
        t_min = t2 + 0.1e-9 + 1 / F_REF
        tref0, gap = measure.lock_start_ref(t_fall, period, div_edge, t_min, ph.d_hold, ph.d_refck,
                                            LOCK_ERR_DEG, N_LOCK, 1 / F_REF)
        ton = tref0 + ph.d_hold + ph.d_pen / 3          # after the first sample, PEN still low
        t_end = tref0 + (LOCK_CYCLES + 0.25) / F_REF
        self.tref0, self.f_free, self.gap = tref0, f_free, gap
        self.cpu["preset"] = self.cpu_seconds()
        t_prior = tref0 - 1 / F_REF
        self.advance(t_end, [f"alter @vref[pulse] = [ 0 {vdd} {t_prior:.6e} 25p 25p {2e-9 - 25e-12:.6e} 4n ]",
                             f"alter @vprec[pulse] = [ 0 1 {self.t_switch:.6e} 10p 10p {ton - self.t_switch:.6e} 2 ]",
                             f"alter @vfllen[pulse] = [ 0 {vdd} {ton:.6e} 20p 20p 1 2 ]"],
                     marker="RINGCLOCK DONE")
        self.cpu["lock"] = self.cpu_seconds()
        self.run.seconds["lock"] = time.monotonic() - self.start


def lock_figures(run, lock, ph, fit):
    """The lock part's figures: the ring's count between samples, the correction's sign
    against the starting error (both measured from the ring against REF), the divided
    count, the sampler's held error, spur, power; then the model against it."""
    vdd = run.vdd
    w = measure.read_wrdata(run.dir / "loop.txt", LOOP_VECTORS)
    t = w["time"]
    t_lock = lock.tref0 - 0.1e-9
    ref = edges(w, "v(ref)", vdd / 2)
    ref = ref[ref > t_lock]
    if len(ref) < LOCK_CYCLES:
        raise BenchError(f"lock run: {len(ref)} reference edges, not {LOCK_CYCLES}")
    out = edges(w, "v(clkp)", vdd / 2)
    div = edges(w, "v(divck)", vdd / 2)
    div = div[div > ref[0]]
    counts = [int(np.sum((out > a) & (out <= b))) for a, b in zip(div, div[1:])]
    if len(counts) < LOCK_CYCLES - 3:
        raise BenchError(f"lock run: only {len(div)} divided edges in {LOCK_CYCLES} reference cycles")
    # the sampling clock's edges from the lock part's first reference edge on, and the voltage held
    smp = edges(w, "v(xpll.smp)", vdd / 2, "fall")
    smp = smp[smp > ref[0]]
    held = np.array([w["v(xpll.vsp)"][k] - w["v(xpll.vsn)"][k] for k in t.searchsorted(smp + 20e-12)])
    tap = diff_edges(w, "v(xpll.p0)", "v(xpll.n0)")
    # The loop's stable point: the ring's phase at the tap's falling zero crossing, and the
    # tap's slope there, read from the cycles away from the sampler's edges (more than an
    # output period from them).
    tap_v = w["v(xpll.p0)"] - w["v(xpll.n0)"]
    fall = measure.crossings(t, tap_v, 0.0, "fall")
    fall = fall[(fall > ref[0]) & (fall < tap[-1])]
    fall = fall[np.min(np.abs(fall[:, None] - smp[None, :]), axis=1) > T_OUT]
    lock_deg = measure.circular_median_deg(measure.ring_phase_deg(tap, fall))
    slope = -np.median(np.interp(fall, t, np.gradient(tap_v, t))) * T_OUT / 360   # V a degree
    phases = measure.ring_phase_deg(tap, smp)
    offset, errors = measure.start_errors_deg(phases, held, lock_deg, slope)
    # the ring's count between the sampling instants, shifted to half a cycle off lock
    ring_counts = measure.lock_counts(smp - offset / 360 * T_OUT, tap, lock_deg, T_OUT)
    count_err = measure.lock_count_error(ring_counts, counts, N_LOCK)
    # VCTRL at the sampling edges: before the first pulse, and with the last one still on
    vct = np.interp(smp, t, w["v(vctrl)"])
    step = vct[-1] - vct[0]
    sign = measure.correction_sign(errors[0], step)
    # VCTRL's mean over the first locked cycle against its mean over the 2 ns before it (the
    # ring free at the preset): the first pulse's effect, whose sign should be the held
    # voltage's (the pump's first enable after the phase part can add its own step)
    def mean_v(a, b):
        k = (t >= a) & (t <= b)
        return np.trapezoid(w["v(vctrl)"][k], t[k]) / (t[k][-1] - t[k][0])
    first = mean_v(ref[0], ref[1]) - mean_v(ref[0] - 2e-9, ref[0])
    pump = pump_plan(run)
    # PEN is one ring period from about 0.25 ns after each sample: no pulse is on at a sampling edge
    expected = measure.expected_vctrl_step(held[:-1], pump["gm"], pump["d"], 1 / F_REF, pump["c1"], pump["r"],
                                           last_on=False)
    t0, t1 = ref[1], ref[-1]
    power = measure.avg_power(t, w["i(vdd)"], vdd, t0, t1)
    # a cubic trend takes the remaining settling out of the short window (measure.spur_dbc)
    spur, _ = measure.spur_dbc(out[(out >= t0) & (out <= t1)], F_TARGET, F_REF, trend=3)
    print("note: lock run (transistors alone, the phase run's ngspice run resumed): count_err, "
          "correction_sign, lock_start_err_deg, vctrl_step_mv, div_count, held, spur_dbc, power_mw")
    print("note: the lock run starts at one sign of error (the ring lagging, so that VCTRL must rise "
          "against the pump's dump each cycle, R3-5): a start at the other sign costs another ten cycles "
          "of the whole loop (about 45 ns, some 6 CPU-minutes a corner at tt at 3 ps steps), past the CI budget of R3-14")
    print(f"lock_ref_ns = {lock.tref0 * 1e9:.4f}")
    print(f"lock_first_preset_ppm = {(lock.f_first / F_TARGET - 1) * 1e6:.1f}")
    print(f"kvco_loop_ghz_per_v = {lock.kvco_loop / 1e9:.4f}")
    print(f"vctrl_start_v = {lock.vc_start:.5f}")
    print(f"lock_free_ppm = {(lock.f_free / F_TARGET - 1) * 1e6:.1f}")
    print(f"lock_div_gap_ps = {lock.gap * 1e12:.1f}")
    print("note: count_err is the larger of the ring's and the divider's count errors against N (R5-11)")
    print(f"ring_count_err = {measure.count_error(ring_counts, N_LOCK)}")
    print(f"div_count_err = {measure.count_error(counts, N_LOCK)}")
    print(f"count_err = {count_err}")
    print(f"ring_count_min = {ring_counts.min()}")
    print(f"ring_count_max = {ring_counts.max()}")
    print(f"correction_sign = {sign}")
    print(f"lock_start_err_deg = {errors[0]:.2f}")
    print(f"lock_end_err_deg = {errors[-1]:.2f}")
    print(f"vctrl_step_mv = {step * 1e3:.3f}")
    print(f"vctrl_first_cycle_mv = {first * 1e3:.3f}")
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
    print(f"lock_run_cpu_s = {lock.cpu['lock']:.1f}")
    return SimpleNamespace(errors=errors, smp=smp, held=held, slope=slope, vcm=float(np.mean(
        [(w["v(xpll.vsp)"][k] + w["v(xpll.vsn)"][k]) / 2 for k in t.searchsorted(smp + 20e-12)])),
        pen=(t, w["v(xpll.pen)"]))


def pump_plan(run):
    """The plan's pump and filter (model/params_plan.json, architecture.md's loop budget):
    gm_eff at code 16 scaled to this run's PCODE (binary slices), PEN's duty d, R and C1
    with this corner's spread."""
    plan = json.loads((ROOT / "model" / "params_plan.json").read_text())
    pcode = int(re.search(r"(?m)^\.param pcode=(\d+)\s*$", (run.dir / "lock.sp").read_text()).group(1))
    rscale, cscale = corner_scales()
    return {"gm": plan["gm_eff"] * pcode / 16, "pcode": pcode, "d": plan["d"],
            "r": plan["R"] * rscale, "c1": plan["C1"] * cscale}


def corner_scales():
    try:
        return float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])
    except KeyError as missing:
        raise BenchError(f"lock run: {missing} is not set (run by signoff)") from None


# ---------------------------------------------------------------- the model against it

def pump_dc_deck(pcode, onull, vcm, vc):
    """bench/tb_sscp.sp at the loop's PCODE and ONULL, held common mode and VCTRL, PEN held
    high, with a control block of its own: gm from +-10 mV (as the pump bench's DC gm) and the
    current at zero input."""
    params = {f"b{bit}": (int(pcode) >> bit) & 1 for bit in range(5)}
    params.update({f"n{bit}": (int(onull) >> bit) & 1 for bit in range(8)})
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc[ \t]*\n", "", deck("tb_sscp", **params, vcm=f"{vcm:.5f}", vc=f"{vc:.5f}"),
                  count=1)
    control = [".control", "dc Vd -0.01 0.01 0.01", "let iout = i(Vout)",
               "meas dc ip FIND iout AT=0.01", "meas dc im FIND iout AT=-0.01", "meas dc i0 FIND iout AT=0",
               "let gm = (ip-im)/0.02", "echo gm_loop = $&gm", "echo ioff_loop = $&i0",
               "echo RINGCLOCK DONE", ".endc"]
    return with_lines(text, "\n".join(control))


def pump_dc(run, pcode, onull, vcm, vc):
    """The pump's gm (A/V) and offset (A) with PEN held high, at the loop's code and null,
    held common mode and VCTRL: +-10 mV about vcm (as the pump bench takes gm_eff)."""
    log = run.ngspice("pumpdc", pump_dc_deck(pcode, onull, vcm, vc), minutes=5, transient=False)
    return figure(log, "gm_loop"), figure(log, "ioff_loop")


def equilibrium_deg(held_lock_v, slope_v_per_deg):
    """The loop's settled phase error (degrees, the lock part's sign: positive when the ring
    leads) from the sampler's held voltage once settled: the held voltage is -slope x error
    about the tap's falling zero crossing, and the pump's offset, DC and the charge its
    slices move at each enable, holds the settled loop at -held_lock / slope, not at zero."""
    try:
        h, s = float(held_lock_v), float(slope_v_per_deg)
    except (TypeError, ValueError):
        raise BenchError(f"equilibrium_deg: held {held_lock_v!r} or slope {slope_v_per_deg!r} "
                         "is not a number") from None
    if not (math.isfinite(h) and math.isfinite(s)) or not s > 0:
        raise BenchError(f"equilibrium_deg: held {h!r} V and slope {s!r} V/deg (a positive slope)")
    if abs(h / s) >= 90:
        raise BenchError(f"equilibrium_deg: {h * 1e3:.2f} mV over {s * 1e3:.3f} mV/deg is past the "
                         "sampler's range")
    return -h / s


def model_agreement(run, ph, fit, band, pcode, res, lock, held_lock):
    """model_err_pct: the model (model/loop.py) against the lock part on the same phase
    step. Both start from the lock part's first sampling instant with its measured error
    and the ring's residual frequency error after the preset (read while it ran free),
    each error taken about the loop's own settled error (equilibrium_deg, from the settle
    run's held voltage at lock, held_lock, over the lock part's tap slope): the pump's
    offset holds the loop there, which the model, with no offset, puts at zero. The model
    takes this corner's gains: Kvco of the whole loop's ring (the secant through the lock
    part's two presets; the ring bench's fit, whose loads differ (R3-11), is printed beside),
    A_d from the tap's slope in the phase part, gm from a DC run of sscp at the
    loop's code, held common mode and VCTRL, PEN's duty and delay from the lock part, R,
    C1 and C2 from ip/lpf.sp with this corner's spread. The figure is the largest gap of
    the phase error over MODEL_CYCLES sampling instants, as a share of the step."""
    from model import loop as model
    kvco_fit = float(np.polyval(np.polyder(fit), lock.vc_start))
    kvco = lock.kvco_loop
    gm, ioff = pump_dc(run, pcode, lock.onull, res.vcm, lock.vc_start)
    if not gm > 0:
        raise BenchError(f"model agreement: the pump's gm at code {pcode} is {gm} A/V")
    t, pen = res.pen
    duty, delay = measure.pulse_timing(t, pen, run.vdd / 2, res.smp[:-1], 1 / F_REF)
    r, c1, c2 = measure.lpf_values((ROOT / "ip" / "lpf.sp").read_text())
    rscale, cscale = corner_scales()
    plan = json.loads((ROOT / "model" / "params_plan.json").read_text())
    p = dict(plan, Kvco_hz_per_v=kvco, A_d=ph.a_d, gm_eff=gm, d=duty, Td=delay, R=r, C1=c1, C2=c2,
             rscale=rscale, cscale=cscale)
    err = res.errors[:MODEL_CYCLES]
    if err.size < MODEL_CYCLES:
        raise BenchError(f"model agreement: {err.size} sampling instants in the lock part, not {MODEL_CYCLES}")
    f_err = lock.f_free - F_TARGET
    eq = equilibrium_deg(held_lock, res.slope)

    def model_error(kv, start):
        try:
            # the model's error is phi_ref - phi_out (positive: the ring lags); the lock
            # part's is positive when the ring leads
            _, mod = model.step_response(model.check_params(dict(p, Kvco_hz_per_v=kv)), start_err_deg=-start,
                                         cycles=MODEL_CYCLES - 1, detector="linear", f_err_hz=f_err)
        except ValueError as error:
            raise BenchError(f"model agreement: {error}") from None
        return -mod
    step = err - eq
    mod = model_error(kvco, step[0])
    gap = measure.model_gap_pct(step, mod)
    gap_fit = measure.model_gap_pct(step, model_error(kvco_fit, step[0]))
    gap_zero = measure.model_gap_pct(err, model_error(kvco, err[0]))
    print(f"note: model_err_pct: model/loop.py's step response (linear detector) against the lock part's "
          f"phase error at {MODEL_CYCLES} sampling instants from the same start and residual frequency, both "
          "about the loop's settled error (from the settle run's held voltage at lock), largest gap as a share "
          "of the step (model against schematic)")
    print(f"model_kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"model_kvco_fit_ghz_per_v = {kvco_fit / 1e9:.4f}")
    print(f"model_ad_v_per_rad = {ph.a_d:.4f}")
    print(f"model_gm_ua_per_v = {gm * 1e6:.4f}")
    print(f"pump_offset_na = {ioff * 1e9:.2f}")
    print(f"pump_offset_deg = {math.degrees(ioff / (gm * ph.a_d)):.2f}")
    print(f"model_duty = {duty:.4f}")
    print(f"model_td_ps = {delay * 1e12:.1f}")
    print(f"model_held_cm_mv = {res.vcm * 1e3:.1f}")
    print(f"model_f_err_ppm = {f_err / F_TARGET * 1e6:.1f}")
    print(f"held_lock_mv = {held_lock * 1e3:.3f}")
    print(f"lock_equilibrium_deg = {eq:.2f}")
    print(f"model_step_deg = {step[0]:.2f}")
    print("note: phase error (deg) about the settled error at each sampling instant, lock part | model: "
          + " ".join(f"{a:.2f}|{b:.2f}" for a, b in zip(step, mod)))
    print(f"note: with the ring bench's Kvco ({kvco_fit / 1e9:.4f} GHz/V) in place of the whole loop's the gap "
          f"is {gap_fit:.2f} %; with the errors taken about zero (no pump offset) {gap_zero:.2f} %")
    print(f"model_err_pct = {gap:.2f}")
