"""Tests of bench/tb_fllcp_mc.py's pure functions: spread over seeds and the header's
parameters; known answers, the worst seed in both orders, bad input."""
import math

import pytest

from bench.tb_fllcp_mc import header_params, spread


def test_spread_known_answer():
    s = spread([1.0, 2.0, 3.0, 4.0], 2.5)
    assert s["nominal"] == 2.5 and s["mean"] == 2.5
    assert math.isclose(s["sigma"], math.sqrt(5 / 3))      # sample sigma, ddof 1
    assert (s["min"], s["argmin"], s["max"], s["argmax"]) == (1.0, 0, 4.0, 3)


def test_spread_worst_seed_in_both_orders():
    s = spread([4.0, 3.0, 2.0, 1.0], 0.0)
    assert (s["argmin"], s["argmax"]) == (3, 0)
    s = spread([0.7, -0.2, 0.9, 0.1], 0.0)
    assert (s["min"], s["argmin"], s["max"], s["argmax"]) == (-0.2, 1, 0.9, 2)


@pytest.mark.parametrize("bad", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]], ["a", "b"]])
def test_spread_garbled_input(bad):
    with pytest.raises(ValueError):
        spread(bad, 1.0)


def test_header_params():
    text = "* tt\n.include x.pm\n.temp 25\n.param vdd=0.70\n.param rscale=1.2\n.PARAM mc_samples=30\n"
    assert header_params(text) == {"vdd": 0.70, "rscale": 1.2, "mc_samples": 30.0}
