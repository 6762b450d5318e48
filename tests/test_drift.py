import math

import pytest

from tools import drift

F = 4.0e9


def test_window_volts_at_07():
    lo, mid, hi = drift.window_volts(0.7)
    assert (lo, mid, hi) == pytest.approx((0.23, 0.35, 0.47))


def test_window_volts_garbled():
    for bad in (float("nan"), 0.0, -0.7, "x"):
        with pytest.raises((ValueError, TypeError)):
            drift.window_volts(bad)


def test_drift_temps_clipped():
    assert drift.drift_temps(25) == [5.0, 25.0, 45.0]
    assert drift.drift_temps(-40) == [-40.0, -20.0]
    assert drift.drift_temps(105) == [85.0, 105.0]
    with pytest.raises(ValueError):
        drift.drift_temps(125)


def test_lock_vctrl_quadratic_known():
    # f = 4 GHz + 2 GHz/V (v - 0.35) + 3 GHz/V^2 (v - 0.35)^2
    def f(v):
        return F + 2e9 * (v - 0.35) + 3e9 * (v - 0.35) ** 2
    pts = [(0.23, f(0.23)), (0.35, f(0.35)), (0.47, f(0.47))]
    assert drift.lock_vctrl(pts, F) == pytest.approx(0.35, abs=1e-9)
    assert drift.lock_vctrl(pts, f(0.30)) == pytest.approx(0.30, abs=1e-9)
    # falling f over VCTRL, points in any order
    down = [(0.47, 3.8e9), (0.23, 4.2e9), (0.35, 4.0e9)]
    assert drift.lock_vctrl(down, 4.1e9) == pytest.approx(0.29, abs=1e-9)


def test_lock_vctrl_garbled():
    with pytest.raises(ValueError):
        drift.lock_vctrl([(0.23, 3.9e9), (0.35, 4.1e9), (0.47, 4.0e9)], F)   # not monotonic
    with pytest.raises(ValueError):
        drift.lock_vctrl([(0.23, 3.7e9), (0.35, 3.8e9), (0.47, 3.9e9)], F)   # outside
    with pytest.raises(ValueError):
        drift.lock_vctrl([(0.23, 3.7e9), (0.35, "x")], F)


def test_slope_ppm_both_orders():
    assert drift.slope_ppm(5, 4.04e9, 45, 3.96e9, F) == pytest.approx(-500.0)
    assert drift.slope_ppm(45, 3.96e9, 5, 4.04e9, F) == pytest.approx(-500.0)
    assert drift.slope_ppm(5, 3.96e9, 45, 4.04e9, F) == pytest.approx(500.0)
    with pytest.raises(ValueError):
        drift.slope_ppm(5, 4e9, 5, 4.1e9, F)


def test_held_drift_known():
    # window 3.8 .. 4.2 GHz at the trips, -1000 ppm/K: rise until 4.2 (1 - x) = 4.0
    up = drift.held_drift(3.8e9, 4.2e9, F, -1000, +1)
    assert up == pytest.approx((1 - 4.0 / 4.2) / 1e-3)
    # fall: f rises, the bottom 3.8 reaches 4.0 after (4.0/3.8 - 1) / 1e-3
    down = drift.held_drift(3.8e9, 4.2e9, F, -1000, -1)
    assert down == pytest.approx((4.0 / 3.8 - 1) / 1e-3)
    assert up != pytest.approx(down)
    # the trips in either order (VCTRL's sign) give the same
    assert drift.held_drift(4.2e9, 3.8e9, F, -1000, +1) == pytest.approx(up)
    # a positive slope swaps the sides
    assert drift.held_drift(3.8e9, 4.2e9, F, +1000, -1) == pytest.approx(up)
    assert drift.held_drift(3.8e9, 4.2e9, F, 0, +1) == math.inf


def test_held_drift_garbled():
    with pytest.raises(ValueError):
        drift.held_drift(4.1e9, 4.2e9, F, -1000, +1)     # window does not bracket
    with pytest.raises(ValueError):
        drift.held_drift(3.8e9, 4.2e9, F, float("nan"), +1)
    with pytest.raises(ValueError):
        drift.held_drift(3.8e9, 4.2e9, F, -1000, 0)


def test_held_text_range_end():
    assert drift.held_text(30.4, 80) == "30"
    assert drift.held_text(95, 80) == "> 80 (range end)"
    assert drift.held_text(50, 0) == "- (range end)"


def test_band_search_secant_and_neighbours():
    # f = 3 GHz x 1.04^(band - 10): 4.0 GHz near band 17.3
    def f(b):
        return 3e9 * 1.04 ** (b - 10)
    got, band = {}, 12
    while band is not None:
        got[band] = f(band)
        band = drift.next_band(got, F)
    assert drift.nearest_band(got, F) == 17
    assert {16, 17, 18} <= set(got)
    assert len(got) <= drift.SEARCH_MAX
    with pytest.raises(ValueError):
        drift.nearest_band({}, F)


def test_nearest_three():
    pts = [(0.23, 3.77e9), (0.35, 4.05e9), (0.47, 4.32e9), (0.327, 3.99e9)]
    assert sorted(drift.nearest_three(pts, 0.327)) == [(0.23, 3.77e9), (0.327, 3.99e9), (0.35, 4.05e9)]
    with pytest.raises(ValueError):
        drift.nearest_three(pts[:2], 0.3)


def test_read_rows_and_table(tmp_path):
    head = ("corner,temp_c,band,vctrl_lock_v,f_lock_hz,f_trip_lo_hz,f_trip_hi_hz,ppm_per_k,ppm_per_k_up,"
            "ppm_per_k_down,window_lo_pct,window_hi_pct,held_up_k,held_down_k,f_by_temp\n")
    good = tmp_path / "good.csv"
    good.write_text(head + "tt,25.0,17,0.33,4e9,3.77e9,4.32e9,-938,-854,-1021,-5.8,8.1,87.8,60.7,{}\n")
    table = drift.table_md(drift.read_rows(good))
    assert "| tt (25 C) | 17 | 0.3300 | -938 (-1021 below, -854 above) | -5.8 / +8.1 | > 80 (range end) | 61 |" in table
    bad = tmp_path / "bad.csv"
    bad.write_text(head + "tt,25.0,17,x,4e9,3.77e9,4.32e9,-938,-854,-1021,-5.8,8.1,87.8,60.7,{}\n")
    with pytest.raises(ValueError):
        drift.read_rows(bad)
