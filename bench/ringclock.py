#!/usr/bin/env python3
"""ringclock's bench script: one command, one bench a sub-command, run by signoff once a corner.

    python3 bench/ringclock.py ring    the ring's tuning table over the 32 bands:
                                       cover_lo_ghz, cover_hi_ghz, overlap_min_pct, Kvco at 4.0 GHz
    python3 bench/ringclock.py loop    the band and VCTRL for 4.0 GHz at this corner, then the whole
                                       loop in transistors at N = 16 from preset codes with a phase
                                       error: phase_wander_deg, freq_err_ppm, start_err_deg,
                                       spur_dbc, power_mw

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

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import measure  # noqa: E402

KIT = "asap7"
F_REF = 250e6          # reference, Hz
N_LOCK = 16            # the locked run's ratio: 16 x 250 MHz = 4.0 GHz
F_TARGET = N_LOCK * F_REF
BANDS = range(32)

# Lines of an ngspice log that void its results (known-traps: an aborted run can exit 0).
FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error|^\s*ERROR|error:|"
                   r"Unable to open|no such command|not a valid|Too (few|many) parameters|"
                   r"^Undefined parameter|singular matrix|doAnalyses: iteration limit", re.I | re.M)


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

    def ngspice(self, name, deck, minutes):
        """Runs one deck in the run folder; returns its log text, or raises on any failure."""
        (self.dir / f"{name}.sp").write_text(deck)
        log = self.dir / f"{name}.log"
        start = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, capture_output=True,
                                  text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
        self.seconds[name] = time.monotonic() - start
        text = done.stdout + done.stderr
        log.write_text(text)
        bad = FATAL.search(text)
        if done.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else done.returncode}); "
                             f"see {log}")
        if "RINGCLOCK DONE" not in text:
            raise BenchError(f"{name}: the analysis did not finish; see {log}")
        return text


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
    text = run.ngspice("window", deck("ring_window"), minutes=2)
    got = measure.parse_figures(text)
    return got["vlo"], got["vhi"], got["vsw"]


def ring_table(run, bands, volts, tag, t_stop="6n"):
    """Frequency of the loaded ring at each (band, VCTRL): a list of (band, vctrl, f_hz)."""
    points = [(band, volt) for band in bands for volt in volts]
    body = (ROOT / "bench" / "ring_tune.sp").read_text()
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, (band, volt) in enumerate(points):
        sets = " ".join(f"{key}={value}" for key, value in {**band_bits(band), "vc": f"{volt:.5f}"}.items())
        control += [f"alterparam {sets}", "reset", f"tran 1p {t_stop} 0 2p",
                    f"wrdata {tag}_{k:03d}.txt v(p0) v(n0)", "destroy all"]
    control += ["echo RINGCLOCK DONE", ".endc"]
    text = re.sub(r"(?im)^\.end\s*$", "\n".join(control) + "\n.end", body, count=1)
    run.ngspice(tag, text, minutes=25)
    rows = []
    for k, (band, volt) in enumerate(points):
        wave = measure.read_wrdata(run.dir / f"{tag}_{k:03d}.txt", ["time", "v(p0)", "v(n0)"])
        t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
        late = t >= t[-1] / 2          # the second half: past the start-up from .ic
        edges = measure.crossings(t[late], diff[late], 0.0, "rise")
        if len(edges) < 4:
            raise BenchError(f"ring does not oscillate at band {band}, VCTRL {volt:.3f} V")
        rows.append((band, volt, measure.frequency(edges)))
    return rows


def bench_ring(run):
    vlo, vhi, vsw = window(run)
    rows = ring_table(run, BANDS, [vlo, (vlo + vhi) / 2, vhi], "ring")
    table = measure.band_table(rows)
    cover = measure.coverage(table, vlo, vhi)
    kvco, kvco_rel, band = measure.kvco_at(table, F_TARGET)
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
    print(f"ring_sweep_s = {run.seconds['ring']:.1f}")


# ---------------------------------------------------------------- the transistor loop

def preset(run):
    """The band and VCTRL for 4.0 GHz at this corner, searched like the logic does (at VMID,
    binary over BAND), then VCTRL by secant steps."""
    vlo, vhi, _ = window(run)
    vmid = (vlo + vhi) / 2
    rows = ring_table(run, BANDS, [vmid], "search")
    band = min(rows, key=lambda row: abs(row[2] - F_TARGET))[0]
    volts = [vlo, vmid, vhi]
    rows = ring_table(run, [band], volts, "fine")
    f = [row[2] for row in rows]
    if not (min(f) <= F_TARGET <= max(f)):
        raise BenchError(f"band {band} does not reach 4.0 GHz inside {vlo:.3f}-{vhi:.3f} V: {f}")
    # linear between the two points around the target, then one refinement
    order = sorted(zip(f, volts))
    for (f0, v0), (f1, v1) in zip(order, order[1:]):
        if f0 <= F_TARGET <= f1:
            vc = v0 + (F_TARGET - f0) * (v1 - v0) / (f1 - f0)
    (_, _, f_vc), = ring_table(run, [band], [vc], "refine")
    slope = (f[2] - f[0]) / (vhi - vlo)
    vc = vc + (F_TARGET - f_vc) / slope
    return band, vc, slope, (vlo, vmid, vhi)


def bench_loop(run):
    band, vc, slope, (vlo, vmid, vhi) = preset(run)
    print(f"band_preset = {band}")
    print(f"vctrl_preset_v = {vc:.4f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.4f}")
    codes = {**band_bits(band), "vc0": f"{vc:.5f}"}
    # A short run with both pumps off gives the ring's phase and the divider's edges
    # against a reference that starts at 0; the reference delay of the locked run then
    # puts the divided edge inside the helper's wide zone and the sampler's error at
    # about 100 degrees.
    text = run.ngspice("phase", deck("loop", ssen=0, fllen=0, tstop="40n", tref0="1n", **codes), minutes=20)
    wave = measure.read_wrdata(run.dir / "loop.txt", ["time", "v(clkp)", "v(ref)", "v(divck)",
                                                      "v(xpll.isop)", "v(xpll.ison)", "v(xpll.smp)"])
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], run.vdd / 2, "rise")
    smp_fall = measure.crossings(t, wave["v(xpll.smp)"], run.vdd / 2, "fall")
    iso = measure.crossings(t, wave["v(xpll.isop)"] - wave["v(xpll.ison)"], 0.0, "rise")
    div = measure.crossings(t, wave["v(divck)"], run.vdd / 2, "rise")
    t_out = 1 / F_TARGET
    hold_delay = smp_fall[-1] - ref[-1]      # REF edge to the sampling instant
    # divided edge position within the reference period (late edges, past start-up)
    d_late = div[-1]
    # the reference edge that lines up with this divided edge, then a fraction of an
    # output period so that the sampled zero crossing is ~100 degrees away
    iso_late = iso[iso < d_late][-1]
    x = (iso_late + 0.28 * t_out) - hold_delay   # a REF edge here samples 100 deg off
    shift = round((d_late - x) / t_out)          # whole output cycles toward the divided edge
    t_ref = x + shift * t_out
    tref0 = t_ref % (1 / F_REF)
    print(f"phase_run_s = {run.seconds['phase']:.1f}")
    text = run.ngspice("loop", deck("loop", ssen=1, fllen=1, tstop="600n", tref0=f"{tref0:.6e}", **codes),
                       minutes=80)
    wave = measure.read_wrdata(run.dir / "loop.txt", ["time", "v(clkp)", "v(ref)", "v(vctrl)", "i(vdd)"])
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], run.vdd / 2, "rise")
    out = measure.crossings(t, wave["v(clkp)"], run.vdd / 2, "rise")
    times, phases = measure.phase_at(ref, out)
    phases = measure.unwrap_deg(phases)
    settled = phases[-1]
    t0, t1 = ref[-21], ref[-1]
    power = measure.avg_power(t, wave["i(vdd)"], run.vdd, t0, t1)
    spur, _ = measure.spur_dbc(out[(out >= t0) & (out <= t1)], F_TARGET, F_REF)
    with open(run.dir / "loop_phase.csv", "w") as csv:
        csv.write("t_s,phase_deg,vctrl_v\n")
        vct = wave["v(vctrl)"]
        for tt, ph in zip(times, phases):
            csv.write(f"{tt:.6e},{ph:.4f},{vct[min(len(t) - 1, t.searchsorted(tt))]:.5f}\n")
    print(f"start_err_deg = {measure.start_error(phases, settled):.3f}")
    print(f"phase_wander_deg = {measure.wander(phases, 20):.4f}")
    print(f"freq_err_ppm = {measure.freq_err_ppm(out, F_TARGET, t0, t1):.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"loop_run_s = {run.seconds['loop']:.1f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("ring", "loop"):
        raise BenchError("usage: ringclock.py ring|loop")
    kit = os.environ.get("RINGCLOCK_KIT", KIT)
    if kit != KIT:
        raise BenchError(f"unknown kit {kit!r}: this IP is built on {KIT} only")
    run = Run()
    {"ring": bench_ring, "loop": bench_loop}[argv[1]](run)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, measure.MeasureError) as error:
        print(f"ringclock bench: {error}", file=sys.stderr)
        sys.exit(1)
