"""Tests of the lock run's measurements (bench/measure.py): the ring's settled frequency,
its count between samples, the starting error and the correction's sign."""
import numpy as np
import pytest

from bench import measure as m
from bench.measure import MeasureError

T = 0.25e-9                      # 4.0 GHz
TREF = 16 * T                    # 250 MHz


def ring(n, f=1 / T, t0=0.0):
    return t0 + np.arange(n) / f


# --------------------------------------------------------------------------------
# settled_frequency


def test_settled_frequency_skips_the_start():
    # 40 periods pulled 1000 ppm fast, then 120 at 4.0 GHz - 200 ppm
    fast = ring(41, 4e9 * 1.001)
    slow = fast[-1] + np.arange(1, 121) / (4e9 * (1 - 200e-6))
    f, t_from = m.settled_frequency(np.concatenate((fast, slow)), group=4, tol_ppm=50)
    assert f / 4e9 - 1 == pytest.approx(-200e-6, abs=1e-6)
    assert fast[-1] - 1e-12 <= t_from <= fast[-1] + 4 * T


def test_settled_frequency_catches_a_drift():
    # the period stretches by 20 ppm a group: neighbours agree, the tail does not
    periods = np.repeat(T * (1 + 20e-6 * np.arange(40)), 4)
    e = np.concatenate(([0.0], np.cumsum(periods)))
    with pytest.raises(MeasureError, match="still moving"):
        m.settled_frequency(e, group=4, tol_ppm=50, min_groups=4)
    f, _ = m.settled_frequency(e, group=4, tol_ppm=50, min_groups=3)      # the last 3 agree
    assert f == pytest.approx(1 / (T * (1 + 20e-6 * 38)), rel=20e-6)


def test_settled_frequency_refuses():
    with pytest.raises(MeasureError):
        m.settled_frequency(ring(10), group=4, min_groups=4)             # too few groups
    with pytest.raises(MeasureError):
        m.settled_frequency([0.0, 1e-9, 0.5e-9] * 10)                     # not increasing
    with pytest.raises(MeasureError):
        m.settled_frequency(ring(40), tol_ppm=-5)


# --------------------------------------------------------------------------------
# ring phase, lock point, starting error


def test_ring_phase_deg_known_answer():
    tap = ring(20, t0=0.1e-9)
    p = m.ring_phase_deg(tap, [0.1e-9 + 3 * T + 0.25 * T, 0.1e-9 + 5 * T + 0.9 * T])
    assert p == pytest.approx([90.0, 324.0])
    with pytest.raises(MeasureError, match="not between"):
        m.ring_phase_deg(tap, [0.05e-9])
    with pytest.raises(MeasureError):
        m.ring_phase_deg(tap, [float("nan")])


def test_circular_median_across_zero():
    assert m.circular_median_deg([358.0, 1.0, 3.0, 359.0, 2.0]) == pytest.approx(1.0)
    assert m.circular_median_deg([190.0, 200.0, 195.0, 350.0, 196.0]) == pytest.approx(196.0)
    with pytest.raises(MeasureError, match="spread"):
        m.circular_median_deg([0.0, 90.0, 180.0, 270.0])


def test_start_errors_known_answer_and_sign():
    # the sampler takes its value 20 degrees before its clock's edge; the ring leads by
    # 8 degrees, shrinking to 2: the held voltage is -slope x error
    slope = 3e-3                                    # V a degree
    err = np.linspace(8, 2, 7)
    lock = 195.0
    phases = lock + 20.0 + err
    offset, e = m.start_errors_deg(phases, -slope * err, lock, slope)
    assert offset == pytest.approx(20.0)
    assert e == pytest.approx(err)
    # a lagging ring (held positive) gives negative errors
    _, e = m.start_errors_deg(lock + 20.0 - err, slope * err, lock, slope)
    assert e == pytest.approx(-err)
    # near the wrap
    _, e = m.start_errors_deg(np.mod(350.0 + 20.0 + err, 360), -slope * err, 350.0, slope)
    assert e == pytest.approx(err)


def test_start_errors_refuses():
    with pytest.raises(MeasureError):
        m.start_errors_deg([200.0, 201.0], [0.01], 195.0, 3e-3)            # lengths differ
    with pytest.raises(MeasureError):
        m.start_errors_deg([200.0], [0.01], 195.0, -3e-3)                  # a rising slope
    with pytest.raises(MeasureError):
        m.start_errors_deg([200.0], [0.01], float("nan"), 3e-3)


def kicked_ring(n, kick=12e-12, every=16, first=5):
    """A 4 GHz ring whose phase steps forward by `kick` once every `every` periods (the
    sampler's kick), and the windows around those steps."""
    e = ring(n)
    k = np.arange(first, n, every)
    for i in k:
        e[i:] -= kick
    windows = [(e[i - 1] + 0.1 * T, e[i] - 0.1 * T) for i in k]
    return e, windows


def test_settled_frequency_skips_the_kicks():
    e, windows = kicked_ring(200)
    f, _ = m.settled_frequency(e, group=4, tol_ppm=50, min_groups=4, skip=windows)
    assert f == pytest.approx(1 / T, rel=1e-9)
    with pytest.raises(MeasureError, match="still moving"):
        m.settled_frequency(e, group=4, tol_ppm=50, min_groups=4)      # the kicks unskipped
    with pytest.raises(MeasureError):
        m.settled_frequency(e, skip=[(1e-9, 0.5e-9)])                   # not an interval
    with pytest.raises(MeasureError):
        m.settled_frequency(e, skip=[(1e-9,)])                          # not a pair


def test_edge_line_across_a_kick():
    e, windows = kicked_ring(40, first=20)
    t0, period = m.edge_line(e, e[2], e[35], T, skip=windows)
    assert period == pytest.approx(T, rel=1e-9)
    assert t0 == pytest.approx(e[2] - 12e-12, abs=1e-16)                 # the line after the kick
    t0_plain, period_plain = m.edge_line(e, e[2], e[35], T)
    assert abs(period_plain / T - 1) > 1e-3                             # the kick bends a plain fit
    with pytest.raises(MeasureError, match="last segment"):
        m.edge_line(e, e[2], e[20] + 1e-13, T, skip=windows)


# --------------------------------------------------------------------------------
# lock_counts and count_error


def sampling(k, t0=2e-9):
    return t0 + np.arange(k) * TREF


def test_lock_counts_in_lock_and_within_half_a_cycle():
    smp = sampling(11)
    lock = 195.0
    for lead in (-170.0, -60.0, 0.0, 60.0, 170.0):       # any error short of half a cycle
        tap0 = smp[0] - (lock + lead) / 360 * T - 2 * T
        c = m.lock_counts(smp, ring(200, t0=tap0), lock, T)
        assert c.tolist() == [16] * 10
        assert m.count_error(c, 16) == 0


def test_lock_counts_catch_a_slip_either_way():
    smp = sampling(11)
    lock = 195.0
    for sign, want in ((+1, 17), (-1, 15)):
        # the ring runs 1/8 cycle a reference period fast (or slow) from a 100 degree error
        f = (16 + sign / 8) / TREF
        tap0 = smp[0] - (lock + sign * 100.0) / 360 / f - 2 / f
        c = m.lock_counts(smp, ring(200, f, t0=tap0), lock, T)
        assert want in c.tolist() and set(c.tolist()) <= {16, want}
        assert m.count_error(c, 16) == 1
    # the worst picked in both orders
    assert m.count_error([16, 18, 15], 16) == 2 and m.count_error([15, 18, 16], 16) == 2


def test_lock_counts_refuses():
    smp = sampling(11)
    with pytest.raises(MeasureError, match="cover"):
        m.lock_counts(smp, ring(100, t0=smp[0] - 1e-9), 195.0, T)           # the ring stopped
    with pytest.raises(MeasureError):
        m.lock_counts(smp[::-1], ring(200), 195.0, T)
    with pytest.raises(MeasureError):
        m.lock_counts(smp, ring(200), 195.0, 0.0)
    with pytest.raises(MeasureError):
        m.count_error([16, 15.5], 16)
    with pytest.raises(MeasureError):
        m.count_error([], 16)


def test_lock_count_error_takes_the_larger_either_way():
    """R5-11: the divider's miscount counts even when the ring's count holds, and the
    larger of two unequal errors wins in either order."""
    assert m.lock_count_error([16] * 9, [16] * 8, 16) == 0
    assert m.lock_count_error([16] * 9, [16, 17, 16], 16) == 1
    assert m.lock_count_error([16, 15, 16], [16] * 8, 16) == 1
    assert m.lock_count_error([16, 18], [15, 16], 16) == 2
    assert m.lock_count_error([15, 16], [16, 18], 16) == 2


def test_lock_count_error_refuses_garbled_counts():
    with pytest.raises(MeasureError):
        m.lock_count_error([16, 16], [], 16)
    with pytest.raises(MeasureError):
        m.lock_count_error([16, 16.5], [16], 16)
    with pytest.raises(MeasureError):
        m.lock_count_error([16], [np.nan], 16)


# --------------------------------------------------------------------------------
# correction_sign and the expected step


def test_correction_sign():
    assert m.correction_sign(6.0, -0.9e-3) == 1           # ring leads, VCTRL falls
    assert m.correction_sign(-6.0, 0.9e-3) == 1           # ring lags, VCTRL rises
    assert m.correction_sign(6.0, 0.9e-3) == -1           # a swapped sign is caught
    assert m.correction_sign(-6.0, -0.9e-3) == -1
    assert m.correction_sign(6.0, 0.0) == 0               # no correction at all
    assert m.correction_sign(-6.0, 5e-6, min_step_v=10e-6) == 0     # under the step's floor
    assert m.correction_sign(-6.0, 20e-6, min_step_v=10e-6) == 1
    with pytest.raises(MeasureError, match="cannot be judged"):
        m.correction_sign(0.3, -1e-3)
    with pytest.raises(MeasureError):
        m.correction_sign(float("nan"), -1e-3)
    with pytest.raises(MeasureError):
        m.correction_sign("garbled", -1e-3)


def test_expected_vctrl_step_known_answer():
    # 2 uA/V on -20 mV for 0.94 of 4 ns: 150.4 fC a cycle, 5.013 uV on 30 pF; nine cycles
    # on C1 and the last pulse's 40 nA through 10 kohm
    held = [-0.02] * 9
    got = m.expected_vctrl_step(held, 2e-6, 0.94, 4e-9, 30e-12, 10e3)
    assert got == pytest.approx(9 * -5.0133e-6 - 0.4e-3, rel=1e-4)
    assert m.expected_vctrl_step([0.02] * 9, 2e-6, 0.94, 4e-9, 30e-12, 10e3) == pytest.approx(-got)
    with pytest.raises(MeasureError):
        m.expected_vctrl_step([], 2e-6, 0.94, 4e-9, 30e-12, 10e3)
    with pytest.raises(MeasureError):
        m.expected_vctrl_step(held, 2e-6, 0.94, 4e-9, -30e-12, 10e3)


def test_expected_vctrl_step_pulse_over_before_the_sample():
    # 32 uA/V for 1/16 of 4 ns on -20 mV: 160 fC a cycle, 10.667 uV on 15 pF; no R term
    held = [-0.02] * 9
    got = m.expected_vctrl_step(held, 32e-6, 1 / 16, 4e-9, 15e-12, 10e3, last_on=False)
    assert got == pytest.approx(9 * -10.6667e-6, rel=1e-4)
    on = m.expected_vctrl_step(held, 32e-6, 1 / 16, 4e-9, 15e-12, 10e3)
    assert on - got == pytest.approx(32e-6 * 10e3 * -0.02, rel=1e-9)


def test_thr_code_known_answer_and_clip():
    from bench.loop import thr_code
    from bench.run import BenchError
    # A_d 0.27 V/rad at 0.7 V: A = 0.27 / (0.7 / 128) = 49.4 steps; 64 + 0.7 x 49.4 = 98.6
    assert thr_code(0.27, 0.7) == 99
    assert thr_code(0.05, 0.665) == 64 + round(0.7 * 0.05 / (0.665 / 128))
    assert thr_code(2.0, 0.7) == 127 and thr_code(1e-6, 0.7) == 65
    for a_d, vdd in ((0.0, 0.7), (-0.2, 0.7), (float("nan"), 0.7), ("x", 0.7), (0.27, 0.0)):
        with pytest.raises(BenchError):
            thr_code(a_d, vdd)


# --------------------------------------------------------------------------------
# the merged run: the ring's line, REF's placement, PEN's timing, the model's gap, lpf


def test_edge_line_known_answer_and_window():
    e = ring(40, 4e9 * (1 + 300e-6), t0=0.013e-9)
    t0, period = m.edge_line(e, e[10] - 1e-12, e[30] + 1e-12, T)
    assert period == pytest.approx(1 / (4e9 * (1 + 300e-6)), rel=1e-9)
    assert t0 == pytest.approx(e[10])


def test_edge_line_refuses():
    e = ring(40)
    with pytest.raises(MeasureError, match="need 4"):
        m.edge_line(e, e[0], e[2], T)                                 # too few in the window
    with pytest.raises(MeasureError, match="missed or extra"):
        m.edge_line(np.delete(e, 12), e[5], e[20], T)                  # a missed edge
    with pytest.raises(MeasureError):
        m.edge_line(e[::-1], 0.0, 1.0, T)
    with pytest.raises(MeasureError):
        m.edge_line(e, e[0], e[-1], 0.0)


def test_lock_start_ref_aims_and_aligns():
    period = T * (1 + 50e-6)
    t_iso, hold, refck = 20.03e-9, 0.155e-9, 0.063e-9
    div_edge = 20.11e-9 + 5 * period                       # a divided edge on the ring's line
    t_edge, gap = m.lock_start_ref(t_iso, period, div_edge, 25e-9, hold, refck, 10.0, 16, TREF)
    assert t_edge >= 25e-9
    # the sampling instant sits 10 degrees past a crossing
    k = (t_edge + hold - t_iso) / period
    assert (k - round(k)) * 360 == pytest.approx(10.0, abs=1e-6)
    # the divided edge nearest REFCK: within half a ring period, and the gap is as stated
    assert abs(gap) <= period / 2
    g = (div_edge - t_edge - refck) % (16 * period)
    assert min(g, 16 * period - g) == pytest.approx(abs(gap), abs=1e-18)
    # the earliest such edge: one reference period earlier is before t_min
    assert t_edge - 16 * period < 25e-9


def test_lock_start_ref_both_aims_differ_by_their_angle():
    args = (20.03e-9, T, 20.2e-9, 25e-9, 0.155e-9, 0.063e-9)
    a, _ = m.lock_start_ref(*args, 10.0)
    b, _ = m.lock_start_ref(*args, -10.0)
    assert (a - b) % T == pytest.approx(20 / 360 * T, rel=1e-6)


def test_lock_start_ref_refuses():
    with pytest.raises(MeasureError, match="reference"):
        m.lock_start_ref(20e-9, 0.3e-9, 20e-9, 25e-9, 0.1e-9, 0.06e-9, 10.0, 16, TREF)   # 16 x 0.3 ns
    with pytest.raises(MeasureError):
        m.lock_start_ref(float("nan"), T, 20e-9, 25e-9, 0.1e-9, 0.06e-9, 10.0)
    with pytest.raises(MeasureError):
        m.lock_start_ref(20e-9, -T, 20e-9, 25e-9, 0.1e-9, 0.06e-9, 10.0)


def test_pulse_timing_known_answer():
    # PEN: low for 0.24 ns after each sampling edge, then high to the next: d 0.94, Td 0.24 ns
    t = np.arange(0, 40e-9, 1e-12)
    starts = np.arange(1e-9, 36e-9, TREF)
    phase = (t - 1e-9) % TREF
    pen = np.where((t >= 1e-9) & (phase >= 0.24e-9), 0.7, 0.0)
    duty, delay = m.pulse_timing(t, pen, 0.35, starts, TREF)
    assert duty == pytest.approx(0.94, abs=1e-3)
    assert delay == pytest.approx(0.24e-9, abs=2e-12)
    with pytest.raises(MeasureError, match="no whole pulse"):
        m.pulse_timing(t, np.zeros_like(t), 0.35, starts, TREF)
    with pytest.raises(MeasureError):
        m.pulse_timing(t[::-1], pen, 0.35, starts, TREF)


def test_model_gap_pct_known_answer_both_orders():
    a = [10.0, 8.0, 6.0, 4.0]
    b = [10.0, 7.0, 6.5, 4.0]
    assert m.model_gap_pct(a, b) == pytest.approx(10.0)
    assert m.model_gap_pct(b, a) == pytest.approx(10.0)
    assert m.model_gap_pct([-10.0, -8.0], [-10.0, -6.0]) == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="zero"):
        m.model_gap_pct([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        m.model_gap_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        m.model_gap_pct([1.0, float("nan")], [1.0, 2.0])


def test_lpf_values_reads_the_filter():
    from pathlib import Path
    r, c1, c2 = m.lpf_values((Path(__file__).resolve().parents[1] / "ip" / "lpf.sp").read_text())
    assert (r, c1, c2) == pytest.approx((10e3, 15e-12, 0.3e-12))
    text = "R1 VCTRL RB {4.7k*rscale}\nC1 PLATE VSS {20p*cscale}\nC2 VCTRL VSS {0.5p*cscale}\n"
    assert m.lpf_values(text) == pytest.approx((4.7e3, 20e-12, 0.5e-12))
    with pytest.raises(MeasureError, match="not one"):
        m.lpf_values(text.replace("C2", "C3"))
    with pytest.raises(MeasureError, match="not one"):
        m.lpf_values(text.replace("{20p*cscale}", "20p"))
    with pytest.raises(MeasureError, match="not one"):
        m.lpf_values(text + text)


# --------------------------------------------------------------------------------
# the loop's settled error from the held voltage at lock (bench/loop_lock.py)


def test_equilibrium_deg_known_answer_and_sign():
    from bench.loop_lock import equilibrium_deg
    # the held voltage is -slope x error: +16 mV held at lock at 3.36 mV/deg is a ring
    # settled 4.76 degrees behind the isobuf output's crossing; -18 mV at 2.4 mV/deg ahead
    assert equilibrium_deg(16e-3, 3.36e-3) == pytest.approx(-4.7619, abs=1e-4)
    assert equilibrium_deg(-18e-3, 2.4e-3) == pytest.approx(7.5)
    assert equilibrium_deg(0.0, 1e-3) == 0.0


@pytest.mark.parametrize("held, slope", [(16e-3, 0.0), (16e-3, -3e-3), (float("nan"), 3e-3),
                                         (16e-3, float("inf")), ("16 mV", 3e-3), (None, 3e-3),
                                         (0.3, 3e-3)])
def test_equilibrium_deg_garbled(held, slope):
    from bench.loop_lock import equilibrium_deg
    from bench.run import BenchError
    with pytest.raises(BenchError):
        equilibrium_deg(held, slope)


def test_pump_dc_deck_codes():
    from bench.loop_lock import pump_dc_deck
    text = pump_dc_deck(19, 128, 0.21, 0.38)
    params = {}
    for line in text.splitlines():               # the last .param of a name wins in ngspice
        if line.startswith(".param"):
            params.update(kv.split("=") for kv in line.split()[1:])
    assert [params[f"b{b}"] for b in range(4, -1, -1)] == ["1", "0", "0", "1", "1"]            # 19
    assert [params[f"n{b}"] for b in range(7, -1, -1)] == ["1"] + ["0"] * 7                    # 128
    assert params["vcm"] == "0.21000" and params["vc"] == "0.38000" and params["pulsed"] == "0"
    assert text.count(".control") == 1 and "echo gm_loop" in text and "dc Vd -0.01 0.01 0.01" in text
