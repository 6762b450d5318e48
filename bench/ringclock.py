#!/usr/bin/env python3
"""ringclock's bench script: one command, one bench a sub-command, run by signoff once a corner.

    python3 bench/ringclock.py ring    the ring's tuning table over the 32 bands:
                                       cover_lo_ghz, cover_hi_ghz, overlap_min_pct, Kvco at 4.0 GHz
    python3 bench/ringclock.py loop    the band and VCTRL for 4.0 GHz at this corner, then the whole
                                       loop at N = 16 from preset codes with a phase error (the
                                       specification's two-run scheme, below): phase_wander_deg,
                                       freq_err_ppm, start_err_deg, spur_dbc, power_mw
    python3 bench/ringclock.py pump    the pump's full-scale current and linearity at code 16, and
                                       the spread of its gain over mismatch seeds of sscp and bias

Under signoff each run has its own folder ($SIGNOFF_DIR) holding header.spice (models,
temperature, the corner's parameters) and cells.spice (the leaf blocks); the decks in
bench/ include both, and ip/ring.sp and ip/ringclock.sp through ngspice's source path.
Every figure printed here comes from transistor schematics with their stated wire loads.
A simulation that fails, aborts or prints an error stops the bench with a non-zero exit.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402

KIT = "asap7"
F_REF = 250e6          # reference, Hz
N_LOCK = 16            # the locked run's ratio: 16 x 250 MHz = 4.0 GHz
F_TARGET = N_LOCK * F_REF
BANDS = range(32)
RING_JOBS = 2          # ngspice processes for the ring's 64-point table (CI has 8 cores, 10 bench runs)



class BenchError(Exception):
    pass


class Run:
    """One corner's run folder, as signoff lays it out."""

    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"not run by signoff: {missing} is not set "
                             "(use: signoff sim signoff/ringclock.toml BENCH --corner tt)") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        # The decks include header.spice and cells.spice from the run folder.
        for name, path in (("header.spice", self.header), ("cells.spice", self.netlist)):
            if (self.dir / name).resolve() != path.resolve():
                (self.dir / name).write_text(path.read_text())
        self.seconds = {}

    def ngspice(self, name, deck, minutes, transient=True):
        """Runs one deck in the run folder; returns its log text, or raises on any failure."""
        return self.ngspice_many({name: deck}, minutes, transient)[name]

    def ngspice_many(self, decks, minutes, transient=True):
        """Runs several decks side by side (one thread each); returns {name: log text}."""
        start, procs = time.monotonic(), {}
        for name, text in decks.items():
            (self.dir / f"{name}.sp").write_text(text)
            log = open(self.dir / f"{name}.log", "w")
            procs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, stdout=log,
                                            stderr=subprocess.STDOUT), log)
        logs = {}
        try:
            for name, (proc, log) in procs.items():
                left = minutes * 60 - (time.monotonic() - start)
                try:
                    proc.wait(timeout=max(left, 1))
                except subprocess.TimeoutExpired:
                    raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
                log.close()
                self.seconds[name] = time.monotonic() - start
                text = (self.dir / f"{name}.log").read_text()
                # known-traps: an aborted run can exit 0, so the log is judged as well
                if proc.returncode != 0:
                    raise BenchError(f"{name}: ngspice exited with {proc.returncode}; "
                                     f"see {self.dir / name}.log")
                try:
                    measure.check_log(text, analysis=transient)
                except measure.MeasureError as error:
                    raise BenchError(f"{name}: ngspice failed ({error}); see {self.dir / name}.log") from None
                if "RINGCLOCK DONE" not in text:
                    raise BenchError(f"{name}: the analysis did not finish; see {self.dir / name}.log")
                logs[name] = text
        finally:
            for proc, log in procs.values():
                if proc.poll() is None:
                    proc.kill()
                log.close()
        return logs


def deck(name, **params):
    """A deck of bench/ with its .param defaults replaced by this run's values."""
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    lines = "\n".join(f".param {key}={value}" for key, value in params.items())
    # The last .param wins in ngspice: this run's values go right before .end.
    return re.sub(r"(?im)^\.end\s*$", lines + "\n.end", text, count=1)


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


# ---------------------------------------------------------------- the ring's tuning table

def window(run):
    """VLO and VHI as the bias block makes them at this corner (operating point)."""
    text = run.ngspice("window", deck("ring_window"), minutes=2, transient=False)
    got = measure.parse_figures(text)
    return got["vlo"], got["vhi"], got["vsw"]


def ring_deck(steps):
    """bench/ring_tune.sp with a .control block: for each (band, VCTRL, lines) the point is
    set (alterparam takes one parameter a command), the circuit reset and the lines run."""
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, volt, lines in steps:
        control += [f"alterparam {key} = {value}" for key, value in {**band_bits(band), "vc": f"{volt:.5f}"}.items()]
        control += ["reset", *lines]
    control += ["echo RINGCLOCK DONE", ".endc"]
    body = (ROOT / "bench" / "ring_tune.sp").read_text()
    return re.sub(r"(?im)^\.end\s*$", "\n".join(control) + "\n.end", body, count=1)


def ring_table(run, bands, volts, tag, t_stop="5n", jobs=1):
    """Frequency of the loaded ring at each (band, VCTRL): a list of (band, vctrl, f_hz).
    The points are shared among `jobs` ngspice processes."""
    points = [(band, volt) for band in bands for volt in volts]
    decks = {}
    for j in range(jobs):
        steps = [(band, volt, [f"tran 1p {t_stop} 0 2p", f"wrdata {tag}_{k:03d}.txt v(p0) v(n0)", "destroy all"])
                 for k, (band, volt) in enumerate(points) if k % jobs == j]
        decks[tag if jobs == 1 else f"{tag}{j}"] = ring_deck(steps)
    run.ngspice_many(decks, minutes=50)
    rows = []
    for k, (band, volt) in enumerate(points):
        wave = measure.read_wrdata(run.dir / f"{tag}_{k:03d}.txt", ["time", "v(p0)", "v(n0)"])
        t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
        late = t >= 0.4 * t[-1]        # past the start-up from .ic (the first edge comes by 0.6 ns)
        edges = measure.crossings(t[late], diff[late], 0.0, "rise")
        if len(edges) < 3:             # two periods at least: 1.15 GHz gives 3 edges in 3 ns
            raise BenchError(f"ring does not oscillate at band {band}, VCTRL {volt:.3f} V")
        rows.append((band, volt, measure.frequency(edges)))
    return rows


def ring_bias_point(run, band, vc):
    """VHIG and VSW at the ring's operating point (band, VCTRL), for the loop's initial
    conditions: from zero, VSW's ladder takes 400 ns to settle."""
    nodes = {"vhig": "xring.vhig", "vsw": "vsw"}
    lines = ["op"] + [line for name, node in nodes.items()
                      for line in (f"let {name}_v = v({node})", f"echo {name} = $&{name}_v")]
    log = run.ngspice("ringop", ring_deck([(band, vc, lines)]), minutes=10, transient=False)
    return {name: figure(log, name) for name in nodes}


def bench_ring(run):
    vlo, vhi, vsw = window(run)
    # Every band at the window's two ends gives coverage and overlap; the bands that hold
    # 4.0 GHz get the window's middle too, for the local Kvco there.
    rows = ring_table(run, BANDS, [vlo, vhi], "ring", jobs=RING_JOBS)
    f_at = {(b, v): f for b, v, f in rows}
    near = [b for b in BANDS if min(f_at[b, vlo], f_at[b, vhi]) <= F_TARGET <= max(f_at[b, vlo], f_at[b, vhi])]
    if not near:
        raise BenchError("no band holds 4.0 GHz inside the window")
    rows += ring_table(run, near, [(vlo + vhi) / 2], "ringmid", jobs=min(RING_JOBS, len(near)))
    table = measure.band_table(rows)
    cover = measure.coverage(table, vlo, vhi)
    kvco, kvco_rel, band = measure.kvco_at(table, F_TARGET, vlo, vhi)
    with open(run.dir / "ring_table.csv", "w") as out:
        out.write("band,vctrl_v,f_hz\n")
        out.writelines(f"{b},{v:.5f},{f:.6e}\n" for b, v, f in rows)
    print(f"vlo_v = {vlo:.4f}")
    print(f"vhi_v = {vhi:.4f}")
    print(f"cover_lo_ghz = {cover['cover_lo'] / 1e9:.4f}")
    print(f"cover_hi_ghz = {cover['cover_hi'] / 1e9:.4f}")
    print(f"overlap_min_pct = {cover['overlap_min_pct']:.3f}")
    print(f"kvco_4g_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kvco_4g_per_v = {kvco_rel:.4f}")
    print(f"band_4g = {band}")
    print(f"ring_sweep_s = {sum(run.seconds.values()):.1f}")


# ---------------------------------------------------------------- the loop

# The whole loop in transistors runs at about 20 s of CPU a nanosecond at tt (docs/runtime.md):
# hours for a settling run. So the specification's two-run scheme serves, each figure naming
# its run:
#   lock run     (bench/loop.sp, transistors alone): ten reference cycles started in lock
#                -> spur_dbc, power_mw, div_count_min/max, the correction's sign
#   settle run   (bench/loop_settle.sp, behavioural oscillator and divider fitted to this
#                corner's ring and divider, every other block transistors), from a phase
#                error -> start_err_deg, phase_wander_deg, freq_err_ppm
LOCK_CYCLES = 10
SETTLE_NS = 420       # the loop's slow tail (R C1 = 300 ns) must fit before the last 20 cycles
PHASE_NS = 18          # the phase run: the start from initial conditions and a few settled cycles
START_NS = 11          # the lock run's first reference edge comes after this
LOCK_ERR_DEG = 10      # the lock run's starting phase error
PCODE_NOMINAL = 16
KVCO_PLAN = 2.3e9      # Hz/V at the nominal code (architecture.md, loop budget)
T_OUT = 1 / F_TARGET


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


def edges(wave, name, level, direction="rise"):
    return measure.crossings(wave["time"], wave[name], level, direction)


def diff_edges(wave, p, n):
    return measure.crossings(wave["time"], wave[p] - wave[n], 0.0, "rise")


def after(times, t):
    later = times[times > t]
    if not len(later):
        raise BenchError(f"no edge after {t:.3e} s")
    return later[0]


LOOP_VECTORS = ["time", "v(clkp)", "v(ref)", "v(divck)", "v(refck)", "v(vctrl)", "i(vdd)",
                "v(xpll.p0)", "v(xpll.n0)", "v(xpll.isop)", "v(xpll.ison)", "v(xpll.smp)",
                "v(xpll.vsp)", "v(xpll.vsn)"]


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
        iso=iso * scale, div=div * scale)
    print(f"f_phase_run_ghz = {f_loop / 1e9:.6f}")
    print(f"vctrl_lock_v = {ph.vc_lock:.5f}")
    print(f"hold_delay_ps = {ph.d_hold * 1e12:.1f}")
    print(f"refck_delay_ps = {ph.d_refck * 1e12:.1f}")
    print(f"isobuf_delay_ps = {ph.d_iso * 1e12:.1f}")
    print(f"tap_amp_mv = {ph.vamp * 1e3:.1f}")
    print(f"phase_run_s = {run.seconds['phase']:.1f}")
    return ph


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


# ---------------------------------------------------------------- the pump's linear range

def figure(text, name):
    """One `name = number` line of a log; raises if it is missing or not a number."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name} = {found[0]}' is not a number") from None


def bench_pump(run):
    """sscp at code 16 (bench/tb_sscp.sp, DC): the current at +-0.3 V and the linearity at
    +-0.25 V (about +-A_d): the second review's case that the pump must stay linear to the
    sampler's swing, so that handover's frequency error is inside the loop's pull-in."""
    text = deck("tb_sscp")
    text = re.sub(r"(?im)^\.endc\s*$", "echo RINGCLOCK DONE\n.endc", text, count=1)
    log = run.ngspice("pump", text, minutes=20)
    ifp, ifm = figure(log, "ifs_code16_p300mV_uA"), figure(log, "ifs_code16_m300mV_uA")
    lin = min(figure(log, "lin_ratio_p250mV"), figure(log, "lin_ratio_m250mV"))
    if ifp <= 0 or ifm >= 0:
        raise BenchError(f"pump current has the wrong sign: {ifp} uA at +0.3 V, {ifm} uA at -0.3 V")
    print(f"gm16_ua_per_v = {figure(log, 'gm_eff_code16_uA_per_V'):.4f}")
    print(f"fs_min_ua = {min(ifp, -ifm):.4f}")
    print(f"lin_min = {lin:.4f}")
    pump_mismatch(run)


# ---------------------------------------------------------------- the pump's gain under mismatch

MC_SEED0 = 1000        # seed k draws from numpy's default_rng(MC_SEED0 + k): fixed, the same at every corner


def finfet_line(tokens):
    """True for a FinFET instance line of a leaf: N<name> d g s b <nmos_*|pmos_*> ..."""
    return (len(tokens) >= 6 and tokens[0][:1] in "Nn"
            and re.match(r"[np]mos_", tokens[5], re.I) is not None)


def mismatch_copies(netlist, cells, sigma, rng, tag):
    """Copies of the subcircuits `cells` of a netlist, renamed NAME_tag, with one threshold
    draw (delvtrand, normal with `sigma` volts) on each FinFET line: the specification's
    mismatch, one draw a transistor line. Calls between the copied cells are renamed too;
    kit cells they call stay shared and unmatched."""
    blocks = dict(re.findall(r"(?ims)^\.subckt\s+(\S+)\b(.*?^\.ends\b[^\n]*)", netlist))
    blocks = {name.lower(): (name, body) for name, body in blocks.items()}
    out = []
    for cell in cells:
        if cell.lower() not in blocks:
            raise BenchError(f"mismatch: no subcircuit {cell} in the netlist")
        name, body = blocks[cell.lower()]
        lines = []
        for line in f".subckt {name}{body}".splitlines():
            tokens = line.split()
            if tokens and tokens[0].lower() in (".subckt", ".ends"):
                line = re.sub(rf"(?i)^(\S+\s+){re.escape(name)}\b", rf"\g<1>{name}_{tag}", line)
            elif finfet_line(tokens):
                if any(t.lower().startswith("delvtrand") for t in tokens):
                    raise BenchError(f"mismatch: {tokens[0]} of {name} has a delvtrand already")
                line = f"{line} delvtrand={rng.normal(0.0, sigma):.6f}"
            elif tokens and tokens[0][:1] in "Xx":
                called = [t for t in tokens[1:] if "=" not in t][-1]
                if called.lower() in (c.lower() for c in cells):
                    line = re.sub(rf"(?i)\b{re.escape(called)}\b", f"{called}_{tag}", line)
            lines.append(line)
        out.append("\n".join(lines))
    return "\n".join(out) + "\n"


def pump_mismatch(run):
    """The second review's case R2-1: sscp's gain at code 16 for $SIGNOFF_MC_SAMPLES fixed
    seeds of threshold mismatch on sscp and bias (bias sets VBN), beside the matched pump,
    in one DC sweep (+-10 mV, as tb_sscp.sp's gm_eff). The loop budget holds gm x R to
    +-3 %; R does not move with mismatch, so the gain's spread is gm's."""
    samples = int(os.environ.get("SIGNOFF_MC_SAMPLES", "0"))
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT", "nan"))
    if samples < 2 or not sigma > 0:
        raise BenchError(f"pump mismatch: SIGNOFF_MC_SAMPLES {samples} and SIGNOFF_SIGMA_VT {sigma} "
                         "do not make a mismatch run")
    netlist = run.netlist.read_text()
    copies = [mismatch_copies(netlist, ["sscp", "bias"], sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}")
              for k in range(samples)]
    (run.dir / "pump_mc_cells.spice").write_text(
        "* sscp and bias with one threshold draw a FinFET line (written by bench/ringclock.py)\n"
        + "".join(copies))
    # bench/tb_sscp.sp's sources and its matched pump (code 16, VCTRL 0.35 V), with one copy
    # of bias and sscp a seed on the same inputs and a VCTRL source of its own
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc[ \t]*\n", "", deck("tb_sscp"), count=1)
    extra = [".include pump_mc_cells.spice"]
    for k in range(samples):
        extra += [f"Xbm{k} VLOm{k} VMIDm{k} VHIm{k} VSWm{k} VBNm{k} VDD 0 bias_m{k}",
                  f"Xpm{k} VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCm{k} VBNm{k} VDD 0 sscp_m{k}",
                  f"Vom{k} VCm{k} 0 {{vc}}"]
    meters = {"nom": "Vout", **{f"m{k}": f"Vom{k}" for k in range(samples)}}
    extra += [".control", "dc Vd -0.01 0.01 0.01"]
    for tag, meter in meters.items():                  # gm_eff as tb_sscp.sp takes it, uA/V
        extra += [f"let i{tag} = i({meter})*1e6", f"meas dc ip{tag} FIND i{tag} AT=0.01",
                  f"meas dc im{tag} FIND i{tag} AT=-0.01", f"let g{tag} = (ip{tag}-im{tag})/0.02",
                  f"echo gm_{tag} = $&g{tag}"]
    extra += ["echo RINGCLOCK DONE", ".endc"]
    text = re.sub(r"(?im)^\.end\s*$", "\n".join(extra) + "\n.end", text, count=1)
    log = run.ngspice("pump_mc", text, minutes=10)
    gm = {tag: figure(log, f"gm_{tag}") for tag in meters}
    nominal = gm.pop("nom")
    if not nominal > 0:
        raise BenchError(f"pump mismatch: the matched pump's gain is {nominal} uA/V")
    rel = np.array(list(gm.values())) / nominal - 1
    print(f"gm16_mc_nominal_ua_per_v = {nominal:.4f}")
    print(f"gm16_mc_samples = {samples}")
    print(f"gm16_mc_sigma_pct = {100 * np.std(rel, ddof=1):.3f}")
    print(f"gm16_mc_3sigma_pct = {300 * np.std(rel, ddof=1):.3f}")
    print(f"gm16_mc_min_pct = {100 * rel.min():.3f}")
    print(f"gm16_mc_max_pct = {100 * rel.max():.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("ring", "loop", "pump"):
        raise BenchError("usage: ringclock.py ring|loop|pump")
    kit = os.environ.get("RINGCLOCK_KIT", KIT)
    if kit != KIT:
        raise BenchError(f"unknown kit {kit!r}: this IP is built on {KIT} only")
    run = Run()
    {"ring": bench_ring, "loop": bench_loop, "pump": bench_pump}[argv[1]](run)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, measure.MeasureError) as error:
        print(f"ringclock bench: {error}", file=sys.stderr)
        sys.exit(1)
