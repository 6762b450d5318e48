"""The settle run's measurements: the settled value from a fit of the tail and from the
held error (bench/measure.py, second review R3-1), and the output phase of the
behavioural oscillator (bench/loop_settle.py). Closed-form answers."""
import math
import re

import numpy as np
import pytest

from bench import loop_settle as ls
from bench import measure as m
from bench.measure import MeasureError
from bench.run import BenchError, F_TARGET

T_REF = 4e-9
# the last 200 ns of a 420 ns run, one phase a reference cycle
T = np.arange(220e-9, 420e-9 + 1e-12, T_REF)


def tail(y_inf, a_end, tau, t=T):
    """y_inf + a_end exp(-(t - t_end) / tau): a_end is the distance from y_inf at t_end."""
    return y_inf + a_end * np.exp(-(t - t[-1]) / tau)


# --------------------------------------------------------------------------------
# exp_tail


def test_exp_tail_exact():
    y = tail(2.5, -0.8, 60e-9)
    fit = m.exp_tail(T, y)
    assert fit["y_inf"] == pytest.approx(2.5, abs=1e-6)
    assert fit["a"] == pytest.approx(-0.8, abs=1e-6)
    assert fit["tau"] == pytest.approx(60e-9, rel=1e-4)
    assert fit["rms"] < 1e-8


def test_exp_tail_rising_and_falling_alike():
    up = m.exp_tail(T, tail(-3.0, 0.5, 90e-9))
    down = m.exp_tail(T, tail(-3.0, -0.5, 90e-9))
    assert up["y_inf"] == pytest.approx(-3.0, abs=1e-6)
    assert down["y_inf"] == pytest.approx(-3.0, abs=1e-6)


def test_exp_tail_noisy():
    """0.02 deg of noise (seeded) on a 1 deg tail: the settled value within 0.05 deg."""
    rng = np.random.default_rng(11)
    y = tail(10.0, 1.0, 80e-9) + rng.normal(0.0, 0.02, T.size)
    fit = m.exp_tail(T, y)
    assert fit["y_inf"] == pytest.approx(10.0, abs=0.05)
    assert fit["tau"] == pytest.approx(80e-9, rel=0.25)
    assert fit["rms"] == pytest.approx(0.02, rel=0.3)


def test_exp_tail_settled_is_the_mean():
    """Noise only: no exponential stands out, the settled value is the mean."""
    rng = np.random.default_rng(3)
    y = 5.0 + rng.normal(0.0, 0.01, T.size)
    fit = m.exp_tail(T, y)
    assert fit["tau"] is None and fit["a"] == 0.0
    assert fit["y_inf"] == pytest.approx(np.mean(y))


def test_exp_tail_ramp_refused():
    """A straight ramp has no end in the window: refused, not extrapolated."""
    with pytest.raises(MeasureError, match="ramp"):
        m.exp_tail(T, 1.0 + 2e7 * (T - T[0]))


@pytest.mark.parametrize("t, y, msg", [
    (T, np.where(np.arange(T.size) == 7, np.nan, tail(1.0, 1.0, 50e-9)), "NaN"),
    (T, tail(1.0, 1.0, 50e-9)[:-1], "against"),
    (T[::-1], tail(1.0, 1.0, 50e-9), "increasing"),
    (T[:5], tail(1.0, 1.0, 50e-9)[:5], "at least 6"),
    (T, ["x"] * T.size, "not numeric"),
])
def test_exp_tail_garbled(t, y, msg):
    with pytest.raises(MeasureError, match=msg):
        m.exp_tail(t, y)


# --------------------------------------------------------------------------------
# settled_phase: the phase's distance from its settled value


def test_settled_phase_known_end():
    """Phase 3 deg + 4 exp(-(t - 220 ns) / 70 ns): at 420 ns it sits 4 exp(-200/70) from 3."""
    t = np.arange(4e-9, 420e-9 + 1e-12, T_REF)
    p = 3.0 + 4.0 * np.exp(-(t - 220e-9) / 70e-9)
    got = m.settled_phase(t, p, 200e-9)
    assert got["settled"] == pytest.approx(3.0, abs=1e-6)
    assert got["end"] == pytest.approx(p[-1])
    assert got["err"] == pytest.approx(4.0 * math.exp(-200 / 70), abs=1e-6)
    assert got["points"] == 51


def test_settled_phase_unwraps_across_180():
    """A tail settling at 180 deg, printed wrapped to (-180, 180], reads as one tail."""
    t = np.arange(4e-9, 420e-9 + 1e-12, T_REF)
    p = 180.0 - 3.0 * np.exp(-(t - 220e-9) / 50e-9) + 1.0
    wrapped = np.mod(p + 180.0, 360.0) - 180.0
    got = m.settled_phase(t, wrapped, 200e-9)
    assert np.mod(got["settled"] - 181.0 + 180.0, 360.0) - 180.0 == pytest.approx(0.0, abs=1e-6)
    assert got["err"] == pytest.approx(3.0 * math.exp(-200 / 50), abs=1e-6)


def test_settled_phase_short_window_refused():
    t = np.arange(4e-9, 420e-9 + 1e-12, T_REF)
    with pytest.raises(MeasureError, match="need 6"):
        m.settled_phase(t, np.zeros(t.size), 10e-9)


# --------------------------------------------------------------------------------
# settled_from_held: the held error goes to its lock value


def loop_like(p_inf=2.0, h_lock=-4e-3, slope=2e-3, tau=60e-9):
    """A pull-in from 90 deg (fast) then a tail; held = h_lock + slope (phase - p_inf)."""
    t = np.arange(4e-9, 420e-9 + 1e-12, T_REF)
    p = p_inf + 88.0 * np.exp(-(t - t[0]) / 15e-9) + 1.5 * np.exp(-(t - t[0]) / tau)
    return t, p, h_lock + slope * (p - p_inf)


def test_held_slope_exact():
    _, p, h = loop_like()
    assert m.held_slope(p, h, 20.0) == pytest.approx(2e-3, rel=1e-9)


def test_settled_from_held_known_end():
    t, p, h = loop_like()
    got = m.settled_from_held(t, p, h, 200e-9)
    assert got["settled"] == pytest.approx(2.0, abs=1e-5)
    assert got["held_lock"] == pytest.approx(-4e-3, abs=1e-7)   # the pull-in leaves 5e-5 deg at 220 ns
    assert got["slope"] == pytest.approx(2e-3)
    assert got["err"] == pytest.approx(p[-1] - 2.0, abs=1e-5)
    # the fit of the phase's tail gives the same settled value
    assert m.settled_phase(t, p, 200e-9)["settled"] == pytest.approx(2.0, abs=1e-5)


def test_settled_from_held_noisy():
    """0.1 mV of noise on the held error (0.05 deg at 2 mV/deg): within 0.1 deg."""
    t, p, h = loop_like()
    h = h + np.random.default_rng(5).normal(0.0, 1e-4, h.size)
    got = m.settled_from_held(t, p, h, 200e-9)
    assert got["settled"] == pytest.approx(2.0, abs=0.1)


def test_held_slope_uncorrelated_refused():
    _, p, _ = loop_like()
    h = np.random.default_rng(2).normal(0.0, 1e-3, p.size)
    with pytest.raises(MeasureError, match="correlate"):
        m.held_slope(p, h, 20.0)


def test_held_slope_no_phase_range_refused():
    p = 1.0 + 0.01 * np.arange(30)
    with pytest.raises(MeasureError, match="need 5 over 2 deg"):
        m.held_slope(p, 2e-3 * p, 20.0)


def test_settled_from_held_garbled():
    t, p, h = loop_like()
    with pytest.raises(MeasureError, match="held"):
        m.settled_from_held(t, p, h[:-3], 200e-9)
    with pytest.raises(MeasureError, match="NaN"):
        m.settled_from_held(t, p, np.where(np.arange(h.size) == 3, np.inf, h), 200e-9)


# --------------------------------------------------------------------------------
# the behavioural oscillator's output edges and the deck's parameters (bench/loop_settle.py)


def test_output_phase_edges():
    """Phase deviation 0.25 cycle constant: edges at (k - phi0 - 0.25) / F_TARGET."""
    t = np.linspace(0.0, 2e-9, 97)
    w = {"time": t, "v(phi)": np.full(t.size, 0.25)}
    out = ls.output_phase(w, 0.1)
    assert out[0] == pytest.approx((1 - 0.35) / F_TARGET, abs=1e-18)
    assert np.diff(out) == pytest.approx(np.full(out.size - 1, 1 / F_TARGET), abs=1e-18)


def test_output_phase_must_rise():
    t = np.linspace(0.0, 1e-9, 11)
    w = {"time": t, "v(phi)": -F_TARGET * t * 1.5}
    with pytest.raises(BenchError, match="does not rise"):
        ls.output_phase(w, 0.0)


def test_deck_param_last_wins(tmp_path):
    deck = tmp_path / "settle.sp"
    deck.write_text(".param vc0=0.35 phi0=0 k1=2e9\n* body\n.param phi0=3.25\n.param vc0=0.4\n.end\n")
    assert ls.deck_param(deck, "phi0") == 3.25
    assert ls.deck_param(deck, "k1") == 2e9
    with pytest.raises(BenchError, match="no .param tmax"):
        ls.deck_param(deck, "tmax")



def test_settle_deck_step_cap_by_corner():
    from types import SimpleNamespace
    ph = SimpleNamespace(d_hold=113e-12, d_lock=120e-12, tdiv=88e-12, vc_lock=0.427, vcm=0.18,
                         vamp=0.14, tap_slope=6.6e9, d_ck=60e-12, thr=96)
    codes = {"vsw0": "0.36750", "onull": 128}
    fit = np.array([-6.3e8, 2.5e9, 3.1e9])
    caps = {}
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        text = ls.settle_deck(codes, ph, fit, 18, corner)
        caps[corner] = re.findall(r"(?m)^\.param tmax=(\S+)$", text)[-1]
    assert caps == {"tt": "5p", "ss_cold": "5p", "ss_hot": "5p", "ff_cold": "3p", "ff_hot": "3p"}

# --------------------------------------------------------------------------------
# crossing_slope: the tap's slope at its rising zero crossings (R3-3)


def test_crossing_slope_sine():
    """0.25 V sin(2 pi 4 GHz t): slope 2 pi 4e9 0.25 V/s at each rising crossing, at 1 ps
    and at 5 ps steps."""
    t = np.arange(0.0, 3e-9, 1e-12)
    v = 0.25 * np.sin(2 * np.pi * 4e9 * t + 0.3)
    got = m.crossing_slope(t, v, 1e-9)
    assert got == pytest.approx(2 * np.pi * 4e9 * 0.25, rel=1e-4)
    t5 = np.arange(0.0, 3e-9, 5e-12)
    got5 = m.crossing_slope(t5, 0.25 * np.sin(2 * np.pi * 4e9 * t5 + 0.3), 1e-9)
    assert got5 == pytest.approx(2 * np.pi * 4e9 * 0.25, rel=1e-3)


def test_crossing_slope_refuses():
    t = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(MeasureError, match="no rising crossing"):
        m.crossing_slope(t, 0.1 + 0.0 * t, 0.0)
    coarse = np.arange(0.0, 3e-9, 20e-12)
    with pytest.raises(MeasureError, match="need 5"):
        m.crossing_slope(coarse, np.sin(2 * np.pi * 4e9 * coarse + 0.3), 0.0)
