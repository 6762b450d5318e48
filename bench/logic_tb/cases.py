"""cocotb cases of the logic bench: rtl/ringclock_ctrl in Icarus around the plant.

Run by bench/logic.py, never alone. Environment: LOGIC_PARAMS (the parameter file),
LOGIC_RESULTS (a folder: each case writes NAME.json with passed, note and figures; a
case that crashes writes nothing, and bench/logic.py counts it as a crash), LOGIC_N
(the cold_start case's ratio); for debugging only, LOGIC_DIV_OFFSET (the cold_start
case's divider offset against the sampler's zero, output cycles) and LOGIC_TRACE (a
file for the last run's per-cycle trace, JSON).

Timing: at each falling REFCK edge the bench reads the logic's outputs (registered at
the rising edge before), advances the plant over that reference cycle, writes SSERR,
CMPA, SGN, VCLO and VCHI as sampled at that cycle's edge and FLAG of the cycle before
(the pfd latches it at the next edge), and plays the cycle's CNTCK edges half a cycle
late, then the counting chain's low bits (CNTQ1, CNTQ0) as the cycle leaves them.
"""
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench.logic_tb import plant as P  # noqa: E402

OUTS = ("band", "pcode", "onull", "thr", "nsel", "ssen", "fllen", "dzw", "frc", "pre", "cnten",
        "pcal", "psgn", "lock", "cal_fail", "rdata")
US = 1e-6
LIMIT_US = 5.0          # cold-start limit (specification), also used for each re-lock
HANDOVER_PPM = 1300     # DR-4: the helper hands over inside 0.13 % frequency error
SETTLE_DEG = 1.0        # locked: within 1 degree of the settled phase


def params(**extra):
    p = json.loads(Path(os.environ["LOGIC_PARAMS"]).read_text())
    p.update(extra)
    return P.check(p)


class XZError(Exception):
    pass


class Bench:
    def __init__(self, dut, p, n=16, div_offset=0.37, ph0=0.0):
        self.dut, self.p = dut, p
        self.plant = P.Plant(p, div_offset=div_offset)
        self.plant.ph = ph0 % 1.0        # the ring's phase at reset against the sampler's zero
        self.T = 1 / p["f_ref"]
        self.tps = int(round(self.T * 1e12))
        self.nsel = n - 12
        self.k = 0                       # cycles since reset release
        self.flag_prev = 0
        self.writes = []                 # register writes waiting: (addr, data)
        self.we_on = False
        self.tr = {k: [] for k in ("err", "null_deg", "lock", "ssen", "band", "v2", "flag", "sserr",
                                   "cal_fail", "nsel", "freq", "pcode", "onull", "thr", "pcal")}
        self.check_xz = False
        self.xz = []

    async def start(self, reset_cycles=4):
        d = self.dut
        self.clock = Clock(d.refck, self.tps, unit="ps")
        self.clock.start()
        for name in ("cntck", "cntq1", "cntq0", "flag", "sserr", "cmpa", "sgn", "vclo", "vchi", "we"):
            getattr(d, name).value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.nsel_strap.value = self.nsel
        d.rst_n.value = 0
        await Timer(1, unit="ns")
        if self.check_xz:
            self.xz_check("in reset, before the first clock edge")
        for _ in range(reset_cycles):
            await FallingEdge(d.refck)
            if self.check_xz:
                self.xz_check("in reset")
        d.rst_n.value = 1
        self.k = 0

    def xz_check(self, where):
        for name in OUTS:
            val = getattr(self.dut, name).value
            if not val.is_resolvable:
                self.xz.append(f"{name} = {val} {where} (cycle {self.k})")

    def outputs(self):
        d = self.dut
        o = {}
        for name in OUTS:
            val = getattr(d, name).value
            if not val.is_resolvable:
                raise XZError(f"{name} = {val} at cycle {self.k}")
            o[name] = int(val)
        return o

    def write(self, addr, data):
        self.writes.append((addr, data))

    async def step(self, hook=None):
        """One reference cycle: returns the logic's outputs for that cycle."""
        d = self.dut
        await FallingEdge(d.refck)
        if self.check_xz:
            self.xz_check("after reset")
        if self.we_on:
            d.we.value = 0
            self.we_on = False
        elif self.writes:
            a, v = self.writes.pop(0)
            d.addr.value, d.wdata.value, d.we.value = a, v, 1
            self.we_on = True
        o = self.outputs()
        if hook:
            hook(self, o)
        pl = self.plant
        self.tr["err"].append(math.degrees(pl.phase_error_rad()))
        sserr, vclo, vchi, flag, toggles = pl.cycle(o)
        self.tr["null_deg"].append(pl.settled_phase_deg())     # with this cycle's ONULL
        d.sserr.value, d.vclo.value, d.vchi.value = sserr, vclo, vchi
        d.cmpa.value, d.sgn.value = pl.cmpa, pl.sgn
        d.flag.value = self.flag_prev
        self.flag_prev = flag
        for key, val in (("lock", o["lock"]), ("ssen", o["ssen"]), ("band", o["band"]),
                         ("v2", pl.v2), ("flag", flag), ("sserr", sserr),
                         ("cal_fail", o["cal_fail"]), ("nsel", o["nsel"]),
                         ("pcode", o["pcode"]), ("onull", o["onull"] - P.ONULL_ZERO), ("thr", o["thr"]),
                         ("pcal", o["pcal"]), ("freq", pl.ring_hz(o["band"], pl.v2))):
            self.tr[key].append(val)
        elapsed = 0
        for t, lvl in toggles:
            tp = min(int(round(t * 1e12)), self.tps - 1)
            if tp > elapsed:
                await Timer(tp - elapsed, unit="ps")
                elapsed = tp
            d.cntck.value = lvl
        d.cntck.value, d.cntq1.value, d.cntq0.value = pl.chain()
        self.k += 1
        return o

    async def run(self, cycles, hook=None, until=None):
        try:
            for _ in range(cycles):
                o = await self.step(hook)
                if until and until(self, o):
                    return True
            return False
        finally:
            if os.environ.get("LOGIC_TRACE"):      # debugging: the last run's trace
                Path(os.environ["LOGIC_TRACE"]).write_text(json.dumps(self.tr))

    # ---------------------------------------------------------------- figures
    def settle(self, k0=0, k1=None, tail=100):
        """(settled phase, first cycle from which |err - settled| < 1 degree for good),
        over cycles k0..k1; cycle None if the tail is not settled or never inside. The
        settled phase moves with each step of the re-null (renull, 2.5 mV, about 0.6
        degree): the phase is judged against the tail's, moved by the steps since."""
        if k1 is None:
            k1 = self.end(3 * tail)
        nd = self.tr["null_deg"][k0:k1]
        err = [e - (n - nd[-1]) for e, n in zip(self.tr["err"][k0:k1], nd)]
        if len(err) < 2 * tail:
            return math.nan, None
        last = err[-tail:]
        ref = sum(last) / tail
        if max(last) - min(last) > 0.2 * SETTLE_DEG:
            return ref, None
        out = [i for i, e in enumerate(err) if abs(e - ref) >= SETTLE_DEG]
        first = (out[-1] + 1) if out else 0
        return ref, k0 + first

    def end(self, quiet=300):
        """The run's end for judging its settled state: before a re-null step that falls in
        its last `quiet` cycles (the phase still moving to the step's new value)."""
        nd = self.tr["null_deg"]
        last = next((i for i in range(len(nd) - 1, 0, -1) if nd[i] != nd[i - 1]), 0)
        return last if len(nd) - last < quiet else len(nd)

    def lock_from(self, k0=0):
        """First cycle >= k0 from which the logic's lock stays high to the end, or None."""
        lk = self.tr["lock"]
        if not lk or not lk[-1]:
            return None
        i = len(lk) - 1
        while i > k0 and lk[i - 1]:
            i -= 1
        return i

    def locked_at(self, k0=0):
        """Cycle from which the loop is locked for good (phase within 1 degree of its
        settled value and the logic's lock high), or None."""
        _, kp = self.settle(k0)
        kl = self.lock_from(k0)
        if kp is None or kl is None:
            return None
        return max(kp, kl)

    def us(self, k):
        return k * self.T / US


def record(name, passed, note, **figures):
    out = Path(os.environ["LOGIC_RESULTS"]) / f"{name}.json"
    out.write_text(json.dumps({"case": name, "passed": bool(passed), "note": note,
                               "figures": figures}, indent=1))
    assert passed, note


def when(b, k):
    return f"{b.us(k):.3f} us" if k is not None else "never"


def first(seq, pred, k0=0):
    for i in range(k0, len(seq)):
        if pred(seq[i]):
            return i
    return None


async def cold(dut, p, n, cycles=3000, div_offset=0.37, hook=None):
    b = Bench(dut, p, n, div_offset)
    await b.start()
    await b.run(cycles, hook)
    return b


def cold_figures(b):
    k = b.locked_at()
    ho = first(b.tr["ssen"], bool)
    return {"lock_us": b.us(k) if k is not None else math.inf,
            "handover_us": b.us(ho) if ho is not None else math.inf,
            "handover_err_deg": b.tr["err"][ho] if ho is not None else math.nan,
            "handover_ferr_ppm": ((b.tr["freq"][ho - 1] / (b.tr["nsel"][ho] + 12) / b.p["f_ref"] - 1) * 1e6
                                  if ho else math.nan),
            "band": b.tr["band"][-1], "pcode": b.tr["pcode"][-1], "onull": b.tr["onull"][-1],
            "losses": sum(1 for a, c in zip(b.tr["ssen"], b.tr["ssen"][1:]) if a and not c),
            "flags_after_ssen": sum(f for f, s in zip(b.tr["flag"], b.tr["ssen"]) if s),
            "freq_err_ppm": (b.tr["freq"][b.end() - 1] / (b.tr["nsel"][-1] + 12) / b.p["f_ref"] - 1) * 1e6}


# ====================================================================== cases

@cocotb.test()
async def cold_start(dut):
    """The model bench's entry: one cold start at LOGIC_N, lock_us in the result."""
    n = int(os.environ.get("LOGIC_N", "16"))
    b = await cold(dut, params(), n, div_offset=float(os.environ.get("LOGIC_DIV_OFFSET", "0.37")))
    f = cold_figures(b)
    record("cold_start", math.isfinite(f["lock_us"]), f"N = {n}: lock_us {f['lock_us']:.3f}", **f)


@cocotb.test()
async def cold_start_batch(dut):
    """The model bench's entry for many cold starts in one simulator run: LOGIC_JOBS is a
    JSON file of [{"params": {...}, "n": N}, ...]; each job is a cold start from reset
    (four reset cycles clear every register, and the plant is built afresh), its clock
    stopped before the next job's starts; the lock times in us (inf if never) in order."""
    jobs = json.loads(Path(os.environ["LOGIC_JOBS"]).read_text())
    got = []
    for job in jobs:
        b = await cold(dut, P.check(dict(job["params"])), int(job["n"]))
        b.clock.stop()
        got.append(cold_figures(b)["lock_us"])
    record("cold_start_batch", len(got) == len(jobs), f"{len(got)} cold starts", lock_us=got)


async def cold_case(dut, n, name):
    b = await cold(dut, params(), n)
    f = cold_figures(b)
    ok = (f["lock_us"] <= LIMIT_US and f["losses"] == 0 and abs(f["freq_err_ppm"]) < 1
          and abs(f["handover_ferr_ppm"]) < HANDOVER_PPM)
    record(name, ok, f"cold start N = {n}: locked within 1 degree at {f['lock_us']:.3f} us "
           f"(limit {LIMIT_US}), band {f['band']}, PCODE {f['pcode']}, {f['losses']} losses of lock, "
           f"handover at {f['handover_us']:.3f} us with {f['handover_ferr_ppm']:.0f} ppm", **f)


@cocotb.test()
async def cold_start_n12(dut):
    await cold_case(dut, 12, "cold_start_n12")


@cocotb.test()
async def cold_start_n16(dut):
    await cold_case(dut, 16, "cold_start_n16")


@cocotb.test()
async def cal_fail_dead_ring(dut):
    """A ring that never starts: no CNTCK edge, the count times out (DR-10)."""
    b = Bench(dut, params(ring_scale=0.0), 16)
    await b.start()
    await b.run(1500)
    kf = first(b.tr["cal_fail"], bool)
    ok = (kf is not None and all(b.tr["cal_fail"][kf:]) and not any(b.tr["ssen"])
          and not any(b.tr["lock"]))
    record("cal_fail_dead_ring", ok,
           f"ring never starts: cal_fail at {when(b, kf)}, "
           f"SSEN ever high: {any(b.tr['ssen'])}",
           cal_fail_us=b.us(kf) if kf is not None else math.inf)


@cocotb.test()
async def cal_fail_out_of_band(dut):
    """Target out of every band: the ring at half and at three times its plan."""
    notes, ok = [], True
    for scale in (0.5, 3.0):
        b = Bench(dut, params(ring_scale=scale), 16)
        await b.start()
        await b.run(1500)
        kf = first(b.tr["cal_fail"], bool)
        good = (kf is not None and all(b.tr["cal_fail"][kf:]) and not any(b.tr["ssen"])
                and not any(b.tr["lock"]))
        ok &= good
        notes.append(f"ring x{scale}: band {b.tr['band'][-1]}, cal_fail at {when(b, kf)}, "
                     f"SSEN ever high {any(b.tr['ssen'])}")
    record("cal_fail_out_of_band", ok, "; ".join(notes))


@cocotb.test()
async def reset_xz(dut):
    """No X or Z on any output: in reset, through a cold start, every read address, and
    a reset while locked."""
    b = Bench(dut, params(), 16)
    b.check_xz = True
    await b.start()
    await b.run(1500)
    for a in range(8):
        dut.addr.value = a
        await Timer(1, unit="ns")
        b.xz_check(f"reading address {a}")
    dut.addr.value = 0
    locked = bool(b.tr["lock"][-1])
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    b.xz_check("reset while running")
    o = b.outputs()
    rst_ok = (o["pre"] == 1 and o["ssen"] == 0 and o["lock"] == 0 and o["cal_fail"] == 0
              and o["fllen"] == 0 and o["cnten"] == 0 and o["pcode"] == 16)
    await FallingEdge(dut.refck)
    dut.rst_n.value = 1
    b.xz_check("after reset")
    ok = not b.xz and locked and rst_ok
    record("reset_xz", ok, f"{len(b.xz)} unknown outputs{': ' + b.xz[0] if b.xz else ''}; "
           f"locked before the reset: {locked}; reset values right: {rst_ok}",
           unknown_outputs=len(b.xz))


def inject_at_handover(action):
    state = {"done": False}

    def hook(b, o):
        if o["ssen"] and not state["done"]:
            state["done"] = True
            state["k"] = b.k
            action(b, o)
    return hook, state


@cocotb.test()
async def handover_freq_error(dut):
    """Second review R2-2: handover at +-0.13 % frequency error with the pump's measured
    curve (ss_hot, the smallest full scale: bench/tb_sscp.sp, doc/blocks.md). The
    sub-sampling loop must capture it: no loss of lock after handover, locked within
    1 degree of its settled phase before the run ends (time printed)."""
    g = params()["gm_eff"] / 1.75e-6     # measured on the pump before R5 (tt gm 1.75 uA/V)
    curve = {"pump_curve_v": [-0.3, -0.25, 0.0, 0.25, 0.3],
             "pump_curve_a": [g * x for x in (-0.398e-6, -0.332e-6, 0.0197e-6, 0.3715e-6, 0.437e-6)]}
    notes, ok, figs = [], True, {}
    for n in (12, 16):
        for sign in (+1, -1):
            def act(b, o, sign=sign, n=n):
                pl = b.plant
                target = n * b.p["f_ref"] * (1 + sign * 0.0013)
                pl.v1 = pl.v2 = pl.vctrl_for(o["band"], target)
            hook, st = inject_at_handover(act)
            b = await cold(dut, params(**curve), n, cycles=3500, hook=hook)
            k0 = st.get("k")
            k = b.locked_at(k0 or 0)
            losses = sum(1 for a, c in zip(b.tr["ssen"][k0 or 0:], b.tr["ssen"][(k0 or 0) + 1:])
                         if a and not c)
            t = b.us(k - k0) if (k is not None and k0 is not None) else math.inf
            good = k0 is not None and k is not None and losses == 0
            ok &= good
            tag = f"n{n}_{'p' if sign > 0 else 'm'}"
            figs[f"{tag}_lock_after_handover_us"] = t
            figs[f"{tag}_losses"] = losses
            notes.append(f"N {n} {sign * 0.13:+.2f} %: locked {t:.3f} us after handover, "
                         f"{losses} losses")
    record("handover_freq_error", ok, "; ".join(notes), **figs)


@cocotb.test()
async def handover_phase_sweep(dut):
    """Second review R2-3 and DR-4: the sampler's phase at handover swept over a full
    output cycle (the divider's offset against the sampler's zero, 8 steps), N = 12 and
    16; each must lock within the cold-start limit with no loss of lock."""
    notes, ok, worst, flags, ferr = [], True, 0.0, 0, 0.0
    for n in (12, 16):
        for j in range(8):
            b = await cold(dut, params(), n, cycles=2500, div_offset=j / 8)
            f = cold_figures(b)
            good = (f["lock_us"] <= LIMIT_US and f["losses"] == 0
                    and abs(f["handover_ferr_ppm"]) < HANDOVER_PPM)
            ok &= good
            worst = max(worst, f["lock_us"])
            ferr = max(ferr, abs(f["handover_ferr_ppm"]))
            flags += f["flags_after_ssen"]
            if not good:
                notes.append(f"N {n} offset {j}/8 (handover at {f['handover_us']:.3f} us, "
                             f"{f['handover_err_deg']:.0f} deg, {f['handover_ferr_ppm']:.0f} ppm): "
                             f"lock {f['lock_us']:.3f} us, {f['losses']} losses")
    record("handover_phase_sweep", ok,
           (f"worst lock {worst:.3f} us, largest frequency error at handover {ferr:.0f} ppm, "
            f"FLAG after SSEN {flags} cycles" + ("; " + "; ".join(notes) if notes else "")),
           worst_lock_us=worst, flags_after_ssen=flags, handover_ferr_max_ppm=ferr)


def relock(b, k0):
    k = b.locked_at(k0)
    drop = first(b.tr["lock"], lambda v: not v, k0)
    t = b.us(k - k0) if k is not None else math.inf
    return k, drop, t


@cocotb.test()
async def slip_after_lock(dut):
    """DR-4: one output-cycle slip after lock (the ring gains a cycle over 8 reference
    cycles); the slip must be seen (lock drops) and the loop lock again."""
    b = Bench(dut, params(), 16)
    await b.start()
    await b.run(3000, until=lambda b, o: b.k > 400 and sum(b.tr["lock"][-300:]) == 300)
    if not b.tr["lock"][-1]:
        record("slip_after_lock", False, "never locked before the slip")
        return
    k0 = b.k
    left = [8]

    def hook(b, o):
        if left[0]:
            b.plant.ph = (b.plant.ph + 1 / 8) % 1.0
            b.plant.dacc += 1 / 8
            left[0] -= 1
    await b.run(3000, hook)
    k, drop, t = relock(b, k0)
    ok = drop is not None and drop - k0 <= 20 and t <= LIMIT_US
    record("slip_after_lock", ok,
           f"slip seen (lock low) {('after ' + str(drop - k0) + ' cycles') if drop else 'never'}; "
           f"locked again {t:.3f} us after the slip",
           relock_us=t, seen_cycles=(drop - k0) if drop else -1)


@cocotb.test()
async def drift_band_step(dut):
    """DR-6: the ring drifts 10 % slow (then 10 % fast) over 16 us while locked, more than
    a band's reach from the lock point; VCHI (VCLO) steps the band up (down) and the loop
    locks again with VCTRL inside the window."""
    notes, ok, figs = [], True, {}
    for end in (0.90, 1.10):
        b = Bench(dut, params(), 16)
        await b.start()
        await b.run(3000, until=lambda b, o: b.k > 400 and sum(b.tr["lock"][-300:]) == 300)
        if not b.tr["lock"][-1]:
            ok = False
            notes.append(f"drift to x{end}: never locked before it")
            continue
        k0, band0, ramp = b.k, b.tr["band"][-1], 4000

        def hook(b, o, k0=k0, end=end):
            i = min(b.k - k0, ramp)
            b.plant.freq_scale = 1 + (end - 1) * i / ramp
        await b.run(ramp + 3000, hook)
        band1 = b.tr["band"][-1]
        k = b.locked_at(k0 + ramp)
        v2 = b.tr["v2"][-1]
        inside = b.plant.vlo + 0.02 < v2 < b.plant.vhi - 0.02
        want = 1 if end < 1 else -1
        good = (band1 - band0) * want >= 1 and k is not None and inside
        ok &= good
        tag = "slow" if end < 1 else "fast"
        figs[f"{tag}_band_steps"] = band1 - band0
        figs[f"{tag}_vctrl_v"] = v2
        notes.append(f"x{end}: band {band0} -> {band1}, "
                     f"{'locked' if k is not None else 'not locked'} at the end, VCTRL {v2:.3f} V")
    record("drift_band_step", ok, "; ".join(notes), **figs)


@cocotb.test()
async def nsel_16_to_12(dut):
    """DR-6: NSEL written from 16 to 12 while locked; the logic searches again and locks at
    3.0 GHz within the cold-start limit of the write."""
    b = Bench(dut, params(), 16)
    await b.start()
    await b.run(3000, until=lambda b, o: b.k > 400 and sum(b.tr["lock"][-300:]) == 300)
    if not b.tr["lock"][-1]:
        record("nsel_16_to_12", False, "never locked at N = 16")
        return
    b.write(3, 0)          # NSEL override value 0: N = 12
    b.write(0, 0x04)       # NSEL override on
    k0 = b.k
    await b.run(3000)
    k = b.locked_at(k0 + 4)
    t = b.us(k - k0) if k is not None else math.inf
    f_end = b.tr["freq"][-1]
    ok = t <= LIMIT_US and b.tr["nsel"][-1] == 0 and abs(f_end / (12 * b.p["f_ref"]) - 1) < 1e-6
    record("nsel_16_to_12", ok, f"locked at N = {12 + b.tr['nsel'][-1]} {t:.3f} us after the "
           f"write, band {b.tr['band'][k0 - 1]} -> {b.tr['band'][-1]}, ring {f_end / 1e9:.4f} GHz",
           relock_us=t)


@cocotb.test()
async def nsel_write_sweep(dut):
    """R5-9: NSEL written from 16 to 12 at cycles 50 to 650 after reset (band search, pick
    pair, beat and peak search, final pair): the engines in flight abort and the logic
    locks at N = 12 within the cold-start limit of the write."""
    notes, ok, worst = [], True, 0.0
    for kw in [int(x) for x in os.environ.get("LOGIC_KW", "").split()] or range(50, 700, 100):
        b = Bench(dut, params(), 16)
        await b.start()
        await b.run(kw)
        b.write(3, 0)          # NSEL override value 0: N = 12
        b.write(0, 0x04)       # NSEL override on
        await b.run(2000)
        k = b.locked_at(kw + 4)
        t = b.us(k - kw) if k is not None else math.inf
        good = (t <= LIMIT_US and b.tr["nsel"][-1] == 0 and not b.tr["cal_fail"][-1]
                and abs(b.tr["freq"][b.end() - 1] / (12 * b.p["f_ref"]) - 1) < 1e-6)
        ok &= good
        worst = max(worst, t)
        if not good:
            notes.append(f"write at cycle {kw}: lock {t:.3f} us after it, cal_fail {b.tr['cal_fail'][-1]}")
    record("nsel_write_sweep", ok, f"writes at cycles 50-650 in steps of 100: worst lock {worst:.3f} us "
           "after the write" + ("; " + "; ".join(notes) if notes else ""), worst_relock_us=worst)


@cocotb.test()
async def loss_and_recovery(dut):
    """A disturbance while locked: VCTRL and C1 jump 60 mV (the ring 3.5 % fast). The loss
    must be seen and the loop lock again within the cold-start limit."""
    b = Bench(dut, params(), 16)
    await b.start()
    await b.run(3000, until=lambda b, o: b.k > 400 and sum(b.tr["lock"][-300:]) == 300)
    if not b.tr["lock"][-1]:
        record("loss_and_recovery", False, "never locked")
        return
    k0 = b.k
    b.plant.v1 += 0.06
    b.plant.v2 += 0.06
    await b.run(3000)
    k, drop, t = relock(b, k0)
    ok = drop is not None and drop - k0 <= 20 and t <= LIMIT_US
    record("loss_and_recovery", ok,
           f"loss seen {('after ' + str(drop - k0) + ' cycles') if drop else 'never'}; "
           f"locked again {t:.3f} us after the disturbance", relock_us=t)


@cocotb.test()
async def offset_null(dut):
    """R4-4, R5-1: a pump input offset of -+0.2 V (about 3 sigma before the null) at the
    plan's gains. The trim's null (ONULL, 2.5 mV a step, from the pick pair's sum count)
    must leave no more than its counts' quantization, (12 + 2) / D counts of VDD / 7 (C_mid's
    one count weighs 12 in S), and the loop lock within the cold-start limit with no loss."""
    notes, ok, figs = [], True, {}
    for v0 in (0.2, -0.2):
        b = Bench(dut, params(pump_offset_v=v0), 16)
        await b.start()
        onull_trim = []

        def hook(b, o):
            if o["pcal"] == 0 and b.tr["pcal"] and b.tr["pcal"][-1] == 1:
                onull_trim.append(o["onull"] - P.ONULL_ZERO)
        await b.run(3000, hook)
        f = cold_figures(b)
        d48 = int(dut.u_tr.d48.value.to_signed())
        bound = 14 / d48 * b.p["vdd_v"] * P.PCAL_FRAC + P.ONULL_STEP_V / 2
        got = onull_trim[0] if onull_trim else 0
        resid = v0 - got * P.ONULL_STEP_V
        good = (bool(onull_trim) and f["lock_us"] <= LIMIT_US and f["losses"] == 0
                and abs(resid) <= bound)
        ok &= good
        tag = "p" if v0 > 0 else "m"
        figs[f"{tag}_lock_us"], figs[f"{tag}_onull"] = f["lock_us"], got
        figs[f"{tag}_residual_mv"] = 1e3 * resid
        notes.append(f"offset {1e3 * v0:+.0f} mV: ONULL {got:+d} after trim (residual "
                     f"{1e3 * resid:+.1f} mV, bound {1e3 * bound:.1f}), {f['onull']:+d} at the end, "
                     f"lock {f['lock_us']:.3f} us, PCODE {f['pcode']}, {f['losses']} losses")
    record("offset_null", ok, "; ".join(notes), **figs)


@cocotb.test()
async def trim_ad(dut):
    """R4-2, R5-3, R6-2: the trim's A_d read (A = (P+ - P-) / 2 THR LSBs of VDD / 128)
    against the plant's A_d, within 2 %, at three beat start phases (the ring's phase at
    reset, 0, 1/3 and 2/3 of a cycle) and both signs of the pump's and the comparator's
    offsets (-+0.1 V, -+20 mV); the beat the peak search ran at, and PCODE against the
    plant's exact code for K0 (16 KA_NOM / (A D) with the plant's own A_d, gm, d, Kvco)."""
    notes, ok, figs, worst = [], True, {}, 0.0
    for vp, vc in ((0.1, 0.02), (-0.1, -0.02)):
        for j, ph0 in enumerate((0.0, 1 / 3, 2 / 3)):
            p = params(pump_offset_v=vp, cmp_offset_v=vc)
            b = Bench(dut, p, 16, ph0=ph0)
            await b.start()
            seen = {}

            def hook(b, o, seen=seen):
                pl = b.plant
                if o["pcal"] and o["thr"] != P.THR_ZERO and "beat" not in seen:
                    f = pl.freq_scale * pl.ring_lin(o["band"], pl.cal_node(1, o["pcode"]))[0]
                    fr = b.p["f_ref"]
                    seen["beat"] = (f - fr * round(f / fr))
                if "beat" in seen and not o["pcal"]:
                    seen["end"] = b.k
            await b.run(1200, hook, until=lambda b, o: "end" in seen and b.k > seen["end"] + 20)
            tr = dut.u_tr
            a2 = int(tr.a2.value)
            a = a2 / 2 * b.p["vdd_v"] / 128
            err = a / b.plant.peak - 1          # the peak, r A_d
            worst = max(worst, abs(err))
            good = "end" in seen and abs(err) <= 0.02 and not b.tr["cal_fail"][-1]
            ok &= good
            pl = b.plant
            band, code = b.tr["band"][-1], b.tr["pcode"][-1]
            kv = pl.ring_lin(band, pl.vctrl_for(band, 16 * b.p["f_ref"]))[1]
            gm16 = (pl.pump16(0.01) - pl.pump16(-0.01)) / 0.02
            k16 = b.p["A_d"] * gm16 * b.p["d"] * 2 * math.pi * kv
            exact = 16 * 6.7e3 / k16
            tag = f"{'p' if vp > 0 else 'm'}{j}"
            figs[f"{tag}_a_err_pct"] = 100 * err
            figs[f"{tag}_beat_mhz"] = seen.get("beat", math.nan) / 1e6
            figs[f"{tag}_pcode"] = code
            notes.append(f"offsets {1e3 * vp:+.0f}/{1e3 * vc:+.0f} mV, phase {j}/3: A {1e3 * a:.1f} mV "
                         f"({100 * err:+.2f} %), P+ {int(tr.pp.value)} P- {int(tr.pm.value)}, beat "
                         f"{seen.get('beat', math.nan) / 1e6:.1f} MHz, PCODE {code} (exact {exact:.2f})")
    figs["worst_a_err_pct"] = 100 * worst
    record("trim_ad", ok, f"worst A error {100 * worst:.2f} %; " + "; ".join(notes), **figs)


ST_PER, ST_PEAK, ST_SLOPE = 5, 6, 7    # bw_trim's states


def beat_replay(kp, d48, n, checks, final):
    """bench/model_bench.py's mirror of the beat search (set_beat) fed the RTL's own
    measurements: checks [(half code, period, Kq), ...] of each miss, final the half code
    the search ended on. Returns None when the mirror picks the RTL's codes, else why not."""
    from bench import model_bench as mb
    seen = [c[0] for c in checks] + [final]
    k = [0]

    def f_at(o):
        i = k[0]
        if i >= len(seen) or o != seen[i]:
            raise ValueError(f"check {i}: mirror half code {o}, RTL {seen[i] if i < len(seen) else 'none'}")
        return mb.F_REF / (checks[i][1] if i < len(checks) else (mb.BEAT_PERIOD[0] + mb.BEAT_PERIOD[1]) // 2)

    def kcount(o):
        k[0] += 1
        return checks[k[0] - 1][2]
    try:
        o, _, tries, _ = mb.set_beat(kcount, kp, d48, n, f_at)
    except ValueError as exc:
        return str(exc)
    misses = [t for t in tries if t[3] is not None]
    if o != final or len(misses) != len(checks):
        return f"mirror ends on {o} after {len(misses)} misses, RTL on {final} after {len(checks)}"
    return None


@cocotb.test()
async def trim_beat(dut):
    """The beat search off its first aim (R6-2; the model bench's blocks): the pump's gain
    differs either side of zero (x k+ above, x k- below), so the pick pair's chord misjudges
    the slope and the first ONULL lands well off N f_ref; "coarse" and "wide" take the null's
    step x2 and x4 (5.6 and 11 MHz a code, wider than the pass band, where a whole-code
    search cycled between two codes); "closed" (x8, 22 MHz a code) leaves no half code in the
    band, so the search ends on its bracket's nearer end (A printed, not judged there). The search must read the beat's sign, aim from the measured slope, keep
    inside its bracket and calibrate: A within 2 % of the plant's peak, no cal_fail, and the
    model bench's mirror (set_beat) fed the RTL's periods and counts picks the same half
    codes; first-aim beat, checks and trim end printed."""
    notes, ok, figs, worst = [], True, {}, 0.0
    gm = params()["gm_eff"]
    for tag, kp, km, step in (("above", 1.5, 3.0, 1.0), ("below", 2.0, 1.0, 1.0), ("zero", 0.5, 3.0, 1.0),
                              ("coarse", 2.0, 1.0, 2.0), ("wide", 2.0, 1.0, 4.0), ("closed", 1.5, 1.0, 8.0)):
        p = params(pump_curve_v=[-0.3, 0.0, 0.3], pump_curve_a=[-0.3 * gm * km, 0.0, 0.3 * gm * kp])
        b = Bench(dut, p, 16)
        b.plant.null_gain = step
        await b.start()
        seen = {"path": [], "checks": []}

        def hook(b, o, seen=seen):
            pl, tr = b.plant, dut.u_tr
            st, ob = int(tr.st.value), int(tr.ob.value)
            if o["pcal"] and int(tr.bt.value) and "peak" not in seen and ob != seen.get("on"):
                seen["on"] = ob
                f = sum(pl.freq_scale * pl.ring_lin(o["band"], pl.cal_node(1, o["pcode"], ob // 2 + h))[0]
                        for h in (0, ob % 2)) / 2
                seen["path"].append((f - b.p["f_ref"] * 16) / 1e6)
                seen.setdefault("first", f - b.p["f_ref"] * 16)
            if st == ST_SLOPE:
                seen["checks"].append((ob, int(tr.t.value), int(tr.kq.value)))
            if st == ST_PEAK and "peak" not in seen:
                seen["peak"] = b.k
                seen["final"] = ob
                seen["kp"], seen["d48"] = int(tr.kp.value), int(tr.d48.value.to_signed())
            if "peak" in seen and not o["pcal"] and "end" not in seen:
                seen["end"] = b.k
        await b.run(1500, hook, until=lambda b, o: "end" in seen and b.k > seen["end"] + 20)
        a = int(dut.u_tr.a2.value) / 2 * b.p["vdd_v"] / 128
        err = a / b.plant.peak - 1
        if tag != "closed":
            worst = max(worst, abs(err))
        why = (beat_replay(seen["kp"], seen["d48"], 16, seen["checks"], seen["final"]) if "peak" in seen
               else "no peak search")
        good = ("end" in seen and (abs(err) <= 0.02 or tag == "closed") and not any(b.tr["cal_fail"])
                and why is None)
        ok &= good
        figs[f"{tag}_first_mhz"] = seen.get("first", math.nan) / 1e6
        figs[f"{tag}_checks"] = len(seen["checks"]) + 1
        figs[f"{tag}_a_err_pct"] = 100 * err
        figs[f"{tag}_trim_end"] = seen.get("end", -1)
        notes.append(f"{tag}: first aim {seen.get('first', math.nan) / 1e6:+.1f} MHz, "
                     f"{len(seen['checks']) + 1} checks ({', '.join(f'{x:+.1f}' for x in seen['path'])} MHz), A {100 * err:+.2f} %, trim end cycle "
                     f"{seen.get('end', -1)}, cal_fail {int(any(b.tr['cal_fail']))}, mirror {why or 'the same'}")
    record("trim_beat", ok, f"worst A error {100 * worst:.2f} %; " + "; ".join(notes), **figs)


@cocotb.test()
async def renull_locked(dut):
    """R6-4: the re-null while locked. After a cold start at the plan's gains the trim's
    null leaves its count quantization (here several 2.5 mV steps); locked, renull reads
    SGN in one cycle of 16 (THR at the mid code, SSERR masked) and steps ONULL by one on a
    majority of 64 reads. Lock must hold through every step (no loss, lock high from the
    first lock to the end), and the phase stay within 1 degree of where it stood before
    each step for the 1000 cycles after it."""
    b = Bench(dut, params(), 16)
    await b.start()
    await b.run(4200)
    kl = first(b.tr["lock"], bool)
    on = b.tr["onull"]
    steps = [k for k in range(1, len(on)) if on[k] != on[k - 1] and kl is not None and k > kl]
    held = kl is not None and all(b.tr["lock"][kl:]) and all(b.tr["ssen"][kl:])
    jumps = []
    for ks in steps:
        before = sum(b.tr["err"][ks - 50:ks]) / 50
        after = b.tr["err"][ks:min(ks + 1000, len(on))]
        jumps.append(max(abs(e - before) for e in after))
    ok = held and bool(steps) and all(j < SETTLE_DEG for j in jumps)
    record("renull_locked", ok,
           f"lock from {when(b, kl)}, held to the end: {held}; ONULL steps while locked at "
           f"{', '.join(f'{b.us(k):.2f} us ({on[k - 1]:+d} -> {on[k]:+d})' for k in steps) or 'none'}; "
           f"largest phase move after a step {max(jumps, default=math.nan):.2f} deg",
           steps=len(steps), largest_move_deg=max(jumps, default=math.nan))
