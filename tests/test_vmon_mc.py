"""Tests of bench/tb_vmon_mc.py's pure functions: the staircase, the first change of a
decision, the trip points read from it and the decision read at each edge; known answers,
both directions, no change, bad input."""
import numpy as np
import pytest

from bench.tb_vmon_mc import EDGE, LEAD, PERIOD, decisions, first_change, staircase, trips


def test_staircase_levels_and_times():
    t, v, levels, n_lo = staircase(0.21, 0.49, 0.002, 0.010)
    assert n_lo == 11 and len(levels) == 22
    assert np.allclose(levels[:n_lo], 0.21 + 0.020 + np.arange(-0.010, 0.0101, 0.002))
    assert np.allclose(levels[n_lo:], 0.49 - 0.020 + np.arange(-0.010, 0.0101, 0.002))
    # level k is in place LEAD before edge k and still there at the edge
    for k in (1, 5, 21):
        edge = EDGE + k * PERIOD
        assert np.isclose(np.interp(edge, t, v), levels[k])
        assert np.isclose(np.interp(edge - LEAD - 1e-12, t, v), levels[k - 1])
    assert np.all(np.diff(t) >= 0)


def test_first_change_both_directions():
    assert first_change([1, 1, 1, 0, 0, 1], 0, 6, rising=False) == 3
    assert first_change([0, 0, 1, 1, 0, 1], 0, 6, rising=True) == 2
    # only inside [start, stop), and never from the cycle before start
    assert first_change([0, 1, 0, 0, 1, 1], 2, 6, rising=True) == 4
    assert first_change([0, 1, 0, 0, 1, 1], 2, 4, rising=True) is None
    assert first_change([1, 1, 1], 0, 3, rising=False) is None


def test_trips_known_answer():
    levels = np.array([0.20, 0.22, 0.24, 0.26, 0.44, 0.46, 0.48, 0.50])
    vclo = [1, 1, 0, 0, 0, 0, 0, 0]
    vchi = [0, 0, 0, 0, 0, 0, 1, 1]
    lo, hi = trips(levels, 4, vclo, vchi, 0.21, 0.49)
    assert np.isclose(lo, 0.03) and np.isclose(hi, 0.01)


def test_trips_no_change_is_none():
    levels = np.array([0.20, 0.22, 0.44, 0.46])
    lo, hi = trips(levels, 2, [1, 1, 0, 0], [1, 1, 1, 1], 0.21, 0.49)
    assert lo is None and hi is None


def test_decisions_read_after_each_edge():
    vdd = 0.7
    wt = np.array([0.0, 1.0e-9, 1.01e-9, 5.0e-9, 5.01e-9, 20e-9])
    wv = np.array([0.0, 0.0, vdd, vdd, 0.0, 0.0])
    assert list(decisions(wt, wv, 3, vdd, settle=1.8e-9)) == [1, 0, 0]


@pytest.mark.parametrize("bad", [0.0, -0.002])
def test_staircase_bad_step(bad):
    with pytest.raises(ValueError):
        staircase(0.21, 0.49, bad, 0.01)
