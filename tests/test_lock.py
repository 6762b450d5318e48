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


# --------------------------------------------------------------------------------
# correction_sign and the expected step


def test_correction_sign():
    assert m.correction_sign(6.0, -0.9e-3) == 1           # ring leads, VCTRL falls
    assert m.correction_sign(-6.0, 0.9e-3) == 1           # ring lags, VCTRL rises
    assert m.correction_sign(6.0, 0.9e-3) == 0            # a swapped sign is caught
    assert m.correction_sign(-6.0, -0.9e-3) == 0
    assert m.correction_sign(6.0, 0.0) == 0               # no correction at all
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
