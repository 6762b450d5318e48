"""Known answers for the model bench's measurement functions (bench/model_bench.py; R3-10)."""
import math
import re
from pathlib import Path

import numpy as np

import pytest

from bench import measure
from bench import model_bench as mb
from bench.run import BenchError


# ---------------------------------------------------------------- tap, A_d and offset

def sine_case(f=4e9, amp=0.17, offset=0.0, lag=0.3, t_stop=2e-9, points=8001):
    t = np.linspace(0, t_stop, points)
    tap = 0.25 * np.sin(2 * np.pi * f * t)
    held = amp * np.sin(2 * np.pi * f * t - lag) + offset
    return t, tap, held


def level_index(level):
    return int(np.argmin(np.abs(mb.LEVELS - level)))


def test_tap_figures_sine():
    f, curve = mb.tap_figures(*sine_case(), 0.6e-9)
    assert f == pytest.approx(4e9, rel=1e-5)
    assert curve[level_index(0.0)] == pytest.approx(0.17, rel=5e-4)   # secant over +-0.5 % of a period
    # at level x the slope of A sin is A cos(asin(x / A)); beyond the swing there is none
    x = 0.1
    assert curve[level_index(x)] == pytest.approx(0.17 * math.cos(math.asin(x / 0.17)), rel=1e-3)
    assert np.isnan(curve[level_index(0.2)]) and np.isnan(curve[level_index(-0.2)])


def test_tap_figures_offset_shifts_the_curve():
    f, curve = mb.tap_figures(*sine_case(f=3e9, amp=0.1, offset=-0.06), 0.6e-9)
    assert f == pytest.approx(3e9, rel=1e-5)
    assert curve[level_index(-0.06)] == pytest.approx(0.1, rel=1e-3)
    assert curve[level_index(0.0)] == pytest.approx(0.1 * math.cos(math.asin(0.6)), rel=2e-3)
    assert np.isnan(curve[level_index(0.05)])


def test_tap_figures_too_short_is_an_error():
    t, tap, held = sine_case(t_stop=0.7e-9)
    with pytest.raises(measure.MeasureError):
        mb.tap_figures(t, tap, held, 0.6e-9)
    with pytest.raises(measure.MeasureError):           # a held wave that never crosses any level
        mb.tap_figures(*sine_case()[:2], np.full(8001, 0.1), 0.6e-9)


# ---------------------------------------------------------------- counts, search, trim

def test_count_and_phase():
    # 4 GHz over 128 cycles of 250 MHz, CNTCK = f/8: 256 edges exactly
    assert mb.count(4e9, 0.0) == 256
    assert mb.count(4e9 - 1, 0.0) == 255 and mb.count(4e9 - 1, 0.5) == 256
    assert mb.count(3.01e9, 0.0, cycles=32) == 48
    with pytest.raises(ValueError):
        mb.count(4e9, 1.0)


def test_band_search_geometric_plan():
    # bands 2.0 .. 6.0 GHz at VMID, geometric: the search keeps the highest band whose
    # 32-cycle count is at most 4N, i.e. f <= N f_ref (to a count)
    f = {b: 2e9 * 3.0 ** (b / 31) for b in range(32)}
    for n in range(12, 17):
        band, tried = mb.band_search(f, n)
        assert len(tried) == 5 and tried[0] == 16
        below = [b for b in range(32) if mb.count(f[b], 0.5, 32) <= 4 * n]
        assert band == max(below)
    with pytest.raises(KeyError):
        mb.band_search({16: 4e9}, 16)


def test_trim_code_rtl_rounding_and_clips():
    # the formula at D_NOM = 24 (the RTL's earlier parameter), each rounding by hand
    assert mb.trim_code(24, d_nom=24) == (16, False)
    assert mb.trim_code(48, d_nom=24) == (8, False)
    assert mb.trim_code(25, d_nom=24) == (15, False)          # 16 * 24 / 25 = 15.36
    assert mb.trim_code(23, d_nom=24) == (17, False)          # 16.70 -> 17
    assert mb.trim_code(13, d_nom=24) == (30, False)          # 29.54 -> 30
    assert mb.trim_code(12, d_nom=24) == (31, True)           # 32 -> clipped, cal_fail
    assert mb.trim_code(200, d_nom=24) == (4, True)           # 1.92 -> 2 -> clipped, cal_fail
    assert mb.trim_code(0, d_nom=24) == (16, True)
    assert mb.trim_code(-3, d_nom=24) == (16, True)


def test_d_nom_is_read_from_the_rtl(tmp_path):
    text = (mb.ROOT / "rtl" / "bw_trim.sv").read_text()
    want = int(re.search(r"parameter\s+int\s+D_NOM\s*=\s*(\d+)", text).group(1))
    assert mb.D_NOM == mb.plant.D_NOM == want == 31
    assert mb.trim_code(31) == (16, False)          # the plan's gain gives the middle code
    bad = tmp_path / "bw_trim.sv"
    bad.write_text(text.replace("D_NOM = 31", "D_NOM = thirty-one"))
    with pytest.raises(ValueError):
        mb.plant.rtl_parameter("D_NOM", bad)


# ---------------------------------------------------------------- pump and lock point

def linear_pump(g_bit, v0=0.0):
    v = np.arange(-0.2, 0.2001, 0.02)
    return {bit: (v, bit * g_bit * (v - v0)) for bit in mb.BITS}


def test_pump_current_sums_slices():
    bits = linear_pump(0.1e-6)
    assert mb.pump_current(bits, 16, 0.1) == pytest.approx(16 * 0.1e-6 * 0.1)
    assert mb.pump_current(bits, 21, -0.05) == pytest.approx(-21 * 0.1e-6 * 0.05)
    assert mb.pump_current(bits, 0, 0.1) == 0.0


def sine_curve(amp, offset):
    """A(level) of a held wave amp sin + offset, as tap_figures gives it."""
    x = (mb.LEVELS - offset) / amp
    return np.where(np.abs(x) < 1, amp * np.sqrt(np.clip(1 - x * x, 0, 1)), np.nan)


def test_lock_point_linear_pump():
    bits = linear_pump(0.1e-6, v0=0.02)
    gm, a_d, v0 = mb.lock_point(bits, 16, sine_curve(0.17, -0.01))
    assert gm == pytest.approx(1.6e-6, rel=1e-9)
    assert v0 == pytest.approx(0.02, abs=1e-12)
    assert a_d == pytest.approx(0.17 * math.cos(math.asin(0.03 / 0.17)), rel=2e-3)


def test_lock_point_offset_beyond_swing_is_none():
    assert mb.lock_point(linear_pump(0.1e-6, v0=0.12), 16, sine_curve(0.1, 0.0)) is None
    # a pump whose curve never crosses zero
    v = np.arange(-0.2, 0.2001, 0.02)
    assert mb.lock_point({bit: (v, np.full_like(v, 1e-9)) for bit in mb.BITS}, 16, sine_curve(0.17, 0)) is None


# ---------------------------------------------------------------- ring parabola

def test_quad_fit_and_lock_vctrl():
    fit = mb.quad_fit([0.25, 0.35, 0.45], [3.8e9, 4.0e9, 4.15e9])
    assert np.polyval(fit, 0.35) == pytest.approx(4.0e9)
    v = mb.lock_vctrl(fit, 3.9e9, 0.21, 0.49)
    assert np.polyval(fit, v) == pytest.approx(3.9e9, rel=1e-12) and 0.25 < v < 0.35
    assert mb.lock_vctrl(fit, 5e9, 0.21, 0.49) is None
    with pytest.raises(ValueError):
        mb.quad_fit([0.3, 0.4], [1, 2])


# ---------------------------------------------------------------- netlist values

LPF = """* lpf
.subckt lpf VCTRL FRC1 FRC0 PRE VLO VMID VHI VDD VSS
R1 VCTRL RB {10k*rscale}    $ zero resistor
C1 PLATE VSS {30p*cscale}
C2 VCTRL VSS {0.3p*cscale}
.ends lpf
"""


def test_filter_values_scaled():
    r, c1, c2 = mb.filter_values(LPF, 1.2, 0.9)
    assert r == pytest.approx(12e3) and c1 == pytest.approx(27e-12) and c2 == pytest.approx(0.27e-12)


def test_filter_values_garbled():
    with pytest.raises(BenchError):
        mb.filter_values(LPF.replace("{10k*rscale}", "10k"), 1, 1)
    with pytest.raises(BenchError):
        mb.filter_values("* nothing here\n", 1, 1)


def test_spice_number():
    assert mb.spice_number("10k") == 10e3
    assert mb.spice_number("0.3p") == pytest.approx(0.3e-12)
    assert mb.spice_number("2meg") == 2e6
    with pytest.raises(ValueError):
        mb.spice_number("ten")


# ---------------------------------------------------------------- the rows' figures

def test_worst_over_counts_a_miss_as_zero_bandwidth():
    rows = [{"bw_mhz": 12.0, "peak_db": 0.4}, {"bw_mhz": 17.5, "peak_db": 0.9}]
    assert mb.worst_over(rows, 0) == (12.0, 17.5, 0.9)
    assert mb.worst_over(rows, 2) == (0.0, 17.5, 0.9)
    with pytest.raises(ValueError):
        mb.worst_over([], 1)


def test_read_sweep(tmp_path):
    good = tmp_path / "s.txt"
    good.write_text(" v-sweep  i(vout)  i(vom0)\n -0.1 1e-7 2e-7\n 0.0 0 1e-9\n 0.1 -1e-7 -2e-7\n")
    w = mb.read_sweep(good, ["i(vout)", "i(vom0)"])
    assert list(w["v-sweep"]) == [-0.1, 0.0, 0.1] and w["i(vom0)"][2] == -2e-7
    for text in (" time i(vout)\n 0 1\n", " v-sweep i(vout)\n 0 1 2\n", " v-sweep i(vout)\n 0 nan\n",
                 " v-sweep i(vout)\n", " v-sweep i(vout)\n 0 x\n"):
        good.write_text(text)
        with pytest.raises(measure.MeasureError):
            mb.read_sweep(good, ["i(vout)"])
    good.write_text(" v-sweep i(vout)\n 0 1\n")
    with pytest.raises(measure.MeasureError):
        mb.read_sweep(good, ["i(vom3)"])
    with pytest.raises(measure.MeasureError):
        mb.read_sweep(tmp_path / "none.txt", ["i(vout)"])


# ---------------------------------------------------------------- one die through trim and model

PLAN_BASE = dict(d=0.94, Td=0.24e-9, R=10e3, C1=30e-12, C2=0.3e-12, f_ref=250e6, Icp=10e-6,
                 Kvco_hz_per_v=1.0, A_d=1.0, gm_eff=1.0, N=16)


def test_evaluate_plan_die_by_hand():
    # linear ring 2.3 GHz/V through 4.0 GHz at 0.35 V; pump 0.11 uA/V a code, no offset;
    # R_cal 600k: +-0.1 V at code 16 moves VCTRL -+0.1056 V, 4.0 -+ 0.2429 GHz:
    # counts f x 64 ns: 271.54 and 240.46, at phase 0.5 272 and 240, D = 32,
    # PCODE = floor((32 x 31 + 32) / 64) = 16 (D_NOM = 31)
    fit = np.array([0.0, 2.3e9, 4.0e9 - 2.3e9 * 0.35])
    bits = linear_pump(0.11e-6)
    rows = mb.evaluate(PLAN_BASE, 16, fit, 2.3e9, sine_curve(0.25, 0.0), bits, 0.35, 600e3, phases=(0.5,))
    (r,) = rows
    assert (r["d"], r["code"]) == (32, 16)
    assert r["gm"] == pytest.approx(16 * 0.11e-6, rel=1e-9)
    assert r["kvco"] == pytest.approx(2.3e9) and r["a_d"] == pytest.approx(0.25, rel=1e-3)
    p = mb.loop.check_params(dict(PLAN_BASE, Kvco_hz_per_v=2.3e9, A_d=r["a_d"], gm_eff=r["gm"]))
    bw, pk = mb.loop.sampled_bw_peak(p)
    assert r["bw_mhz"] == pytest.approx(bw / 1e6) and r["peak_db"] == pytest.approx(pk)


def test_evaluate_counter_phases_give_neighbouring_codes():
    fit = np.array([0.0, 2.3e9, 4.0e9 - 2.3e9 * 0.35])
    rows = mb.evaluate(PLAN_BASE, 16, fit, 2.3e9, sine_curve(0.25, 0.0), linear_pump(0.11e-6), 0.35, 600e3)
    assert {r["d"] for r in rows} <= {30, 31, 32} and len(rows) >= 2


def test_evaluate_misses_and_unstable():
    fit = np.array([0.0, 2.3e9, 4.0e9 - 2.3e9 * 0.35])
    # the pump's offset (0.12 V) beyond a 0.1 V held swing: no lock point
    got = mb.evaluate(PLAN_BASE, 16, fit, 2.3e9, sine_curve(0.1, 0.0), linear_pump(0.11e-6, v0=0.12), 0.35, 600e3)
    assert isinstance(got, str) and "never reaches" in got
    # a flat ring: D = 0, cal_fail
    got = mb.evaluate(PLAN_BASE, 16, np.array([0.0, 0.0, 4e9]), 2.3e9, sine_curve(0.25, 0.0),
                      linear_pump(0.11e-6), 0.35, 600e3)
    assert isinstance(got, str) and "cal_fail" in got
    # a resistor 1000 times too small: the loop is unstable, a row of 0 MHz and 1000 dB
    rows = mb.evaluate(dict(PLAN_BASE, R=10.0), 16, fit, 2.3e9, sine_curve(0.25, 0.0), linear_pump(0.11e-6),
                       0.35, 600e3, phases=(0.5,))
    assert rows[0]["bw_mhz"] == 0.0 and rows[0]["peak_db"] == mb.PEAK_UNSTABLE_DB


# ---------------------------------------------------------------- log judge

RAN = "No. of Data Rows : 501\nRINGCLOCK DONE\n"


def test_judge_log_accepts_a_later_stepping():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes a#t and b\n\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
           "Initial Transient Solution\n" + RAN)
    mb.judge_log(log)


def test_judge_log_refuses_failed_or_transient_singular():
    failed = ("Warning: singular matrix:  check node a\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nWarning: source stepping failed\nInitial Transient Solution\n" + RAN)
    with pytest.raises(measure.MeasureError):
        mb.judge_log(failed)
    with pytest.raises(measure.MeasureError):               # in the transient, no stepping follows
        mb.judge_log("Initial Transient Solution\nWarning: singular matrix:  check node a\n" + RAN)
    with pytest.raises(measure.MeasureError):
        mb.judge_log("Error: no such vector v(x)\n" + RAN)


# ---------------------------------------------------------------- one deck a seed

CASES = Path(__file__).resolve().parent / "cases"


class FakeRun:
    """Run's place in seed_decks: ngspice_many writes each deck's log from `logs` and
    raises as run.py does when the log holds an error."""

    def __init__(self, folder, logs, late=()):
        self.dir, self.logs, self.late = Path(folder), logs, set(late)

    def ngspice_many(self, decks, minutes, transient=True, judge=None):
        (name, _), = decks.items()
        if name in self.late:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes")
        (self.dir / f"{name}.log").write_text(self.logs[name])
        try:
            judge(self.logs[name])
        except measure.MeasureError as error:
            raise BenchError(f"{name}: ngspice failed ({error})") from None
        return {name: self.logs[name]}


def test_seed_decks_a_deck_with_no_solution_is_a_miss(tmp_path):
    bad = (CASES / "model_seed_no_point.log").read_text()
    good = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + RAN
    run = FakeRun(tmp_path, {"pump_m0": good, "pump_m1": bad, "pump_m2": good})
    got = mb.seed_decks(run, {k: "" for k in run.logs}, minutes=5, transient=False)
    assert got["pump_m0"] is None and got["pump_m2"] is None
    assert got["pump_m1"] == "no solution (timestep too small; nodes xb.vx)"


def test_seed_decks_other_failures_stop_the_bench(tmp_path):
    good = RAN
    with pytest.raises(BenchError, match="ran past"):           # a time-out is no miss
        mb.seed_decks(FakeRun(tmp_path, {"a": good, "b": good}, late={"b"}), {"a": "", "b": ""}, minutes=5)
    with pytest.raises(BenchError, match="no such vector"):     # nor is any other error
        mb.seed_decks(FakeRun(tmp_path, {"a": "Error: no such vector v(x)\nRINGCLOCK DONE\n"}), {"a": ""}, minutes=5)


def test_seed_cells_swaps_the_matched_cells():
    body = "t\nXb a b bias\nXp c d sscp\n.end\n"
    text = mb.seed_cells(body, 7, {"Xb": "bias", "Xp": "sscp"})
    assert "Xb a b bias_m7\n" in text and "Xp c d sscp_m7\n" in text
    assert text.rstrip().endswith(".include mc_cells_m7.spice\n.end")
    with pytest.raises(BenchError, match="0 lines 'Xf"):
        mb.seed_cells(body, 7, {"Xf": "fllcp"})


# ---------------------------------------------------------------- cold start rows

def test_cold_start_figures_worst_n_and_slowest_seed():
    for a, b in ((3.5, 4.25), (4.25, 3.5)):                        # unequal, both orders
        lock, lock_mc, misses = mb.cold_start_figures({12: a, 16: b}, [{12: 1.0, 16: 2.0}, {12: 4.5, 16: 0.5}])
        assert (lock, lock_mc, misses) == (4.25, 4.5, [])


def test_cold_start_figures_a_seed_that_never_locks_is_a_miss():
    lock, lock_mc, misses = mb.cold_start_figures(
        {12: math.inf, 16: 4.0}, [{12: 1.0, 16: math.inf}, "no cold start (cal_fail)", {12: 2.0, 16: 3.0}])
    assert math.isinf(lock) and math.isinf(lock_mc)
    assert misses == ["seed 0: the cold start never locks at N = 16", "seed 1: no cold start (cal_fail)"]


def test_print_lock_never_prints_a_finite_stand_in(capsys):
    mb.print_lock("lock_us", 4.123456)
    mb.print_lock("lock_mc_us", math.inf)
    assert capsys.readouterr().out == "lock_us = 4.1235\nlock_mc_us = inf\n"


def offset_pump(g_bit, i_off):
    v = np.arange(-0.2, 0.2001, 0.02)
    return {bit: (v, bit * (g_bit * v + i_off / 31)) for bit in mb.BITS}


def test_trim_fails_on_pump_alone_only_at_one_compliance_limit():
    # matched pump: 16 x 0.11 uA/V x 0.1 V x 600k = 106 mV each way about VMID, no failure
    assert mb.trim_vctrl(linear_pump(0.11e-6), 0.35, 600e3) == pytest.approx((0.35 + 0.10560, 0.35 - 0.10560))
    assert mb.trim_fails_on_pump(linear_pump(0.11e-6), 0.35, 600e3) is None
    # an offset of +-1 uA at code 16 holds VCTRL at one limit in both counts
    for i_off, limit in ((31 * 1e-6 / 16, 0.55), (-31 * 1e-6 / 16, 0.15)):
        why = mb.trim_fails_on_pump(offset_pump(0.11e-6, i_off), 0.35, 600e3)
        assert why == f"cal_fail (D = 0 counts: VCTRL held at {limit:.2f} V in both trim counts)"
        # evaluate() agrees whatever the ring: D = 0 at one counter phase
        fit = np.array([0.0, 2.3e9, 3.2e9])
        assert mb.evaluate({}, 12, fit, 2.3e9, np.ones(len(mb.LEVELS)), offset_pump(0.11e-6, i_off), 0.35, 600e3,
                           phases=(0.5,)) == "cal_fail (D = 0 counts at N = 12)"
    # an offset that leaves one count inside the window does not fail here
    assert mb.trim_fails_on_pump(offset_pump(0.11e-6, 31 * 0.25e-6 / 16), 0.35, 600e3) is None


def test_ring_point_files_retries_with_the_ladder_guess(tmp_path):
    bad = (CASES / "model_seed_no_point.log").read_text()
    run = FakeRun(tmp_path, {"a": RAN, "b": bad, "bg": RAN, "c": bad, "cg": bad})
    body = "t\nXbias vlo vmid vhi vsw vbn vdd 0 bias\n.end\n"
    got = mb.ring_point_files(run, {n: (body, (16, 0.35)) for n in ("a", "b", "c")})
    assert got["a"] == tmp_path / "a_000.txt" and got["b"] == tmp_path / "bg_000.txt"
    assert got["c"] == ("no solution (timestep too small; nodes xb.vx); "
                        "with the ladder's first guess no solution (timestep too small; nodes xb.vx)")
    assert mb.nodeset_ladder(body).endswith(mb.NODESET_LADDER + "\n.end")
