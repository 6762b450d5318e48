"""The ring bench's tap measurement (bench/run.py, tap_swing): amplitude and A_d."""
import numpy as np
import pytest

from bench import measure
from bench import run as rc


def wave(f0, amp, t_stop=5e-9, step=1e-12, square=0.0):
    """A differential tap: a sinusoid of amp (V) at f0, or with `square` > 0 a clipped one
    (tanh of square x sin, scaled to amp) whose crossing slope is steeper."""
    t = np.arange(0.0, t_stop + step / 2, step)
    s = np.sin(2 * np.pi * f0 * t)
    if square:
        s = np.tanh(square * s) / np.tanh(square)
    return t, amp * s


def test_tap_swing_sinusoid_known_answer():
    amp, a_d, f = rc.tap_swing(*wave(4e9, 0.27), 1e-9)
    assert f == pytest.approx(4e9, rel=1e-4)
    assert amp == pytest.approx(0.27, rel=1e-3)
    assert a_d == pytest.approx(0.27, rel=2e-3)          # a sinusoid: slope / (2 pi f) = peak


def test_tap_swing_clipped_wave_steeper_than_its_peak():
    amp, a_d, _ = rc.tap_swing(*wave(3e9, 0.25, square=2.0), 1e-9)
    assert amp == pytest.approx(0.25, rel=1e-3)
    assert a_d == pytest.approx(0.25 * 2.0 / np.tanh(2.0), rel=5e-3)   # slope at zero: a k / tanh k


def test_tap_swing_reads_after_t_from_only():
    t, v = wave(4e9, 0.27)
    v = np.where(t < 1e-9, 3 * v, v)                     # a large start-up before the read
    assert rc.tap_swing(t, v, 1e-9)[0] == pytest.approx(0.27, rel=1e-3)
    assert rc.tap_swing(t, v, 0.0)[0] == pytest.approx(0.81, rel=1e-3)


def test_tap_swing_refuses_garbled_input():
    t, v = wave(4e9, 0.27)
    with pytest.raises(measure.MeasureError):
        rc.tap_swing(t, v[:-1], 1e-9)                    # lengths differ
    with pytest.raises(measure.MeasureError):
        rc.tap_swing(t, np.zeros_like(v), 1e-9)          # no oscillation
    with pytest.raises(measure.MeasureError):
        rc.tap_swing(*wave(1e9, 0.27, t_stop=2.5e-9), 1e-9)   # 1.5 periods
    bad = v.copy()
    bad[3000] = np.nan
    with pytest.raises(measure.MeasureError):
        rc.tap_swing(t, bad, 1e-9)
