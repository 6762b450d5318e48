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


# ---------------------------------------------------------------- a point's start (ring_start, ring_xd)

def rising_at(first, period, t_stop=3e-9, step=1e-12):
    """A tap whose rising zero crossings sit at first + k period."""
    t = np.arange(0.0, t_stop + step / 2, step)
    return t, 0.3 * np.sin(2 * np.pi * (t - first) / period)


def test_ring_start_skips_the_kicks_period():
    # slow ring: crossings at 0.41, 1.03 ns; the first is past RING_START but is the kick's
    t, v = rising_at(0.41e-9, 0.62e-9)
    assert rc.ring_start(t, v) == pytest.approx(1.03e-9 - 0.25 * 0.62e-9, abs=2e-13)


def test_ring_start_waits_for_the_release():
    # fast ring: crossings at 0.10, 0.267, 0.433 ns; the first at or past 0.4 ns is the third
    t, v = rising_at(0.1e-9, 1 / 6e9)
    first = 0.1e-9 + 2 / 6e9
    assert first >= rc.RING_START
    assert rc.ring_start(t, v) == pytest.approx(first - 0.25 / 6e9, abs=2e-13)
    # the read from there holds every crossing from `first` on
    f, _, periods = rc.ring_read(t, v, rc.ring_start(t, v))
    assert f == pytest.approx(6e9, rel=1e-5) and periods == int((3e-9 - first) * 6e9)


def test_ring_start_refuses_too_early_or_garbled():
    t, v = rising_at(0.41e-9, 0.62e-9, t_stop=0.9e-9)           # one crossing only
    with pytest.raises(measure.MeasureError):
        rc.ring_start(t, v)
    t, v = rising_at(0.1e-9, 0.1e-9, t_stop=0.35e-9)            # none past RING_START yet
    with pytest.raises(measure.MeasureError):
        rc.ring_start(t, v)
    t, v = rising_at(0.41e-9, 0.62e-9)
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(measure.MeasureError):
        rc.ring_start(t, bad)


def xd_wave(levels, t_stop=2e-9):
    t = np.linspace(0.0, t_stop, 201)
    wave = {"time": t}
    for bit in range(5):
        for side, dv in (("p", 0.02), ("n", -0.02)):
            wave[f"v(xring.xc0.xd{bit}{side})"] = np.full_like(t, levels[bit] + dv)
    return wave


def test_ring_xd_averages_the_off_segments_only():
    wave = xd_wave([0.20, 0.26, 0.003, 0.003, 0.003])
    assert rc.ring_xd(wave, 0b11100, 0.5e-9) == pytest.approx(0.23)      # bits 0, 1 off
    assert rc.ring_xd(xd_wave([0.26, 0.20, 0.003, 0.003, 0.003]), 0b11100, 0.5e-9) == pytest.approx(0.23)
    assert rc.ring_xd(wave, 0b11110, 0.5e-9) == pytest.approx(0.20)      # bit 0 off
    assert rc.ring_xd(wave, 31, 0.5e-9) is None                          # every segment on


def test_ring_xd_reads_after_t_from_only():
    wave = xd_wave([0.24] * 5)
    t = wave["time"]
    wave["v(xring.xc0.xd0p)"] = np.where(t < 1e-9, 0.60, 0.26)           # the kick's level first
    assert rc.ring_xd(wave, 0b11110, 1.0e-9) == pytest.approx(0.24, abs=2e-3)


def test_ring_xd_refuses():
    with pytest.raises(measure.MeasureError):
        rc.ring_xd(xd_wave([1.5] * 5), 0, 0.5e-9)                        # not a node level
    with pytest.raises(measure.MeasureError):
        rc.ring_xd(xd_wave([0.24] * 5), 0, 1.999e-9)                     # one sample read
    with pytest.raises(KeyError):
        rc.ring_xd({"time": np.linspace(0, 2e-9, 10)}, 0, 0.5e-9)          # no diode nodes written


def test_ring_point_starts_off_segments_only():
    cmds = rc.ring_point(0b10010, 0.3, 0.2437)
    assert "alterparam xd4 = 0" in cmds and "alterparam xd1 = 0" in cmds
    assert {"alterparam xd0 = 0.2437", "alterparam xd2 = 0.2437", "alterparam xd3 = 0.2437"} <= set(cmds)
    assert not any("xd" in c for c in rc.ring_point(0b10010, 0.3))    # the operating point's deck
