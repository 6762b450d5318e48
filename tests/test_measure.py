"""Tests of bench/measure.py: known answers, worst picks in both orders, bad input."""
import math
from pathlib import Path

import numpy as np
import pytest

from bench import measure as m
from bench.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
WRDATA = CASES / "wrdata_rc.txt"


# --------------------------------------------------------------------------------
# read_wrdata on a file ngspice 45 wrote (tests/cases/wrdata_rc.sp)


def test_read_wrdata_real_file():
    d = m.read_wrdata(WRDATA, ["v(a)", "V(B)"])
    assert set(d) == {"time", "v(a)", "V(B)"}
    t = d["time"]
    assert t.size == 166 and t[0] == 0.0 and t[-1] == pytest.approx(149.5e-12)
    # the pulse source: 0 to 0.7 V in 10 ps, so 0.7 mV at 10 fs
    assert d["v(a)"][1] == pytest.approx(7.0e-4)
    assert d["v(a)"].max() == pytest.approx(0.7)
    assert d["V(B)"][1] == pytest.approx(3.49825087e-07)


def _variant(tmp_path, edit):
    lines = WRDATA.read_text().splitlines()
    p = tmp_path / "w.txt"
    p.write_text("\n".join(edit(lines)) + "\n")
    return p


@pytest.mark.parametrize("edit, msg", [
    (lambda ls: [], "empty"),
    (lambda ls: ls[:1], "no data rows"),
    (lambda ls: ls[:5] + [ls[5].replace("e-", "x-", 1)] + ls[6:], "non-numeric"),
    (lambda ls: ls[:5] + [" ".join(ls[5].split()[:2])] + ls[6:], "columns"),
    (lambda ls: ls[:5] + [ls[6], ls[5]] + ls[7:], "not increasing"),
    (lambda ls: ls[:5] + [ls[5].split()[0] + " nan nan"] + ls[6:], "NaN"),
    (lambda ls: ["time v(a) time"] + [ln + " " + ln.split()[0] for ln in ls[1:]], "duplicate"),
    (lambda ls: ls[1:], "not 'time'"),
])
def test_read_wrdata_garbled(tmp_path, edit, msg):
    with pytest.raises(MeasureError, match=msg):
        m.read_wrdata(_variant(tmp_path, edit), ["v(a)"])


def test_read_wrdata_repeated_time_is_one_instant(tmp_path):
    """ngspice prints breakpoint steps finer than its digits: equal times, last row kept."""
    lines = WRDATA.read_text().splitlines()
    t5 = lines[5].split()[0]
    extra = " ".join([t5] + ["9.0"] * (len(lines[5].split()) - 1))
    p = tmp_path / "w.txt"
    p.write_text("\n".join(lines[:5] + [lines[5], extra] + lines[6:]) + "\n")
    got = m.read_wrdata(p, ["v(a)"])
    base = m.read_wrdata(WRDATA, ["v(a)"])
    assert len(got["time"]) == len(base["time"])
    assert got["v(a)"][4] == 9.0 and base["v(a)"][4] != 9.0


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        m.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    with pytest.raises(MeasureError, match="no column 'v\\(c\\)'"):
        m.read_wrdata(WRDATA, ["v(a)", "v(c)"])


# --------------------------------------------------------------------------------
# crossings, frequency


def test_crossings_real_pulse_and_rc():
    d = m.read_wrdata(WRDATA, ["v(a)", "v(b)"])
    t = d["time"]
    # v(a): 0 -> 0.7 V over 0..10 ps, back over 125..135 ps
    assert m.crossings(t, d["v(a)"], 0.35, "rise") == pytest.approx([5e-12], abs=1e-16)
    assert m.crossings(t, d["v(a)"], 0.35, "fall") == pytest.approx([130e-12], abs=1e-16)
    # v(b), R-C with tau = 20 ps behind the 10 ps ramp: v(10 ps) = 0.07 V/ps
    # (10 - tau (1 - exp(-0.5))) ps, then 0.35 V at 10 ps + tau ln((0.7 - v10) / 0.35)
    tau = 20e-12
    v10 = 0.07e12 * (10e-12 - tau * (1 - math.exp(-0.5)))
    expect = 10e-12 + tau * math.log((0.7 - v10) / 0.35)
    got = m.crossings(t, d["v(b)"], 0.35, "rise")
    assert got.size == 1 and got[0] == pytest.approx(expect, abs=0.2e-12)


def test_crossings_sine_both_directions():
    f = 4e9
    t = np.linspace(0, 5 / f, 5001)
    v = 0.35 + 0.2 * np.sin(2 * np.pi * f * t + 0.3)
    r = m.crossings(t, v, 0.35, "rise")
    fl = m.crossings(t, v, 0.35, "fall")
    k = np.arange(r.size)
    assert r == pytest.approx((k + 1 - 0.3 / (2 * np.pi)) / f, abs=1e-15)
    assert fl == pytest.approx((np.arange(fl.size) + 0.5 - 0.3 / (2 * np.pi)) / f, abs=1e-15)
    assert r.size == 5 and fl.size == 5


def test_crossings_sample_on_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 1.0, 0.5, 0.0]
    assert list(m.crossings(t, v, 0.5, "rise")) == [1.0]
    assert list(m.crossings(t, v, 0.5, "fall")) == [3.0]
    assert m.crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("args, msg", [
    (([0, 1], [0, 1], 0.5, "up"), "direction"),
    (([0], [0], 0.5, "rise"), "at least 2"),
    (([0, 1, 2], [0, 1], 0.5, "rise"), "3 times against 2"),
    (([0, 1, 1], [0, 1, 0], 0.5, "rise"), "not strictly increasing"),
    (([0, 1, 2], [0, float("nan"), 1], 0.5, "rise"), "NaN"),
    (([0, 1, 2], ["a", "b", "c"], 0.5, "rise"), "not numeric"),
])
def test_crossings_bad_input(args, msg):
    with pytest.raises(MeasureError, match=msg):
        m.crossings(*args)


def test_frequency():
    e = np.arange(33) / 4e9 + 1e-9
    assert m.frequency(e) == pytest.approx(4e9, rel=1e-12)
    assert m.frequency(e[::2]) == pytest.approx(2e9, rel=1e-12)
    with pytest.raises(MeasureError):
        m.frequency([1e-9])
    with pytest.raises(MeasureError):
        m.frequency([2e-9, 1e-9])
    with pytest.raises(MeasureError):
        m.frequency([])


# --------------------------------------------------------------------------------
# phase, wander, frequency error, start error

F_OUT, F_REF = 4e9, 250e6


def _clock(delay, n=400, f=F_OUT):
    return np.arange(n) / f + delay


def test_phase_at_sign_and_size():
    ref = np.arange(1, 20) / F_REF
    t, ph = m.phase_at(ref, _clock(30e-12))     # output 30 ps late
    assert t == pytest.approx(ref)
    assert ph == pytest.approx(np.full(ref.size, -43.2), abs=1e-9)
    _, ph = m.phase_at(ref, _clock(-30e-12))    # output 30 ps early
    assert ph == pytest.approx(np.full(ref.size, 43.2), abs=1e-9)
    _, ph = m.phase_at(ref, _clock(130e-12))    # -187.2 wraps to 172.8
    assert ph == pytest.approx(np.full(ref.size, 172.8), abs=1e-9)
    _, ph = m.phase_at(ref, _clock(124e-12))    # either side of half a period
    assert ph == pytest.approx(np.full(ref.size, -178.56), abs=1e-9)
    _, ph = m.phase_at(ref, _clock(126e-12))
    assert ph == pytest.approx(np.full(ref.size, 178.56), abs=1e-9)


def test_phase_at_drops_unbracketed_and_raises_when_none():
    ref = np.array([-1e-9, 1e-9, 1e-3])
    t, _ = m.phase_at(ref, _clock(0.0))
    assert t == pytest.approx([1e-9])
    with pytest.raises(MeasureError, match="no reference edge"):
        m.phase_at([-1e-9], _clock(0.0))
    with pytest.raises(MeasureError):
        m.phase_at([], _clock(0.0))
    with pytest.raises(MeasureError):
        m.phase_at([1e-9], [1e-9])


def test_unwrap_deg():
    assert m.unwrap_deg([170, -170, -150]) == pytest.approx([170, 190, 210])
    assert m.unwrap_deg([-170, 170]) == pytest.approx([-170, -190])
    with pytest.raises(MeasureError):
        m.unwrap_deg([])


def test_wander_unwraps_and_takes_the_last_values():
    assert m.wander([179, -179, 178], 3) == pytest.approx(3.0)
    assert m.wander([178, -179, 179], 3) == pytest.approx(3.0)
    assert m.wander([0, 50, 1, 2, 1.5], 3) == pytest.approx(1.0)
    assert m.wander([1, 2, 1.5, 50, 0], 3) == pytest.approx(50.0)
    with pytest.raises(MeasureError, match="need the last 20"):
        m.wander([0.0] * 19, 20)
    with pytest.raises(MeasureError):
        m.wander([0.0, 1.0], 1)
    with pytest.raises(MeasureError):
        m.wander([0.0, 1.0, 2.0], 2.5)


def test_freq_err_ppm_sign_and_window():
    early = np.arange(200) / 3.9e9                     # wrong frequency before the window
    late = early[-1] + np.arange(1, 401) / (F_OUT * (1 + 100e-6))
    e = np.concatenate((early, late))
    t0, t1 = late[0], late[-1]
    assert m.freq_offset_ppm(e, F_OUT, t0, t1) == pytest.approx(100.0, abs=1e-3)
    assert m.freq_err_ppm(e, F_OUT, t0, t1) == pytest.approx(100.0, abs=1e-3)
    slow = np.arange(400) / (F_OUT * (1 - 250e-6))
    assert m.freq_offset_ppm(slow, F_OUT, 0, slow[-1]) == pytest.approx(-250.0, abs=1e-3)
    assert m.freq_err_ppm(slow, F_OUT, 0, slow[-1]) == pytest.approx(250.0, abs=1e-3)


def test_freq_err_ppm_bad_input():
    e = np.arange(400) / F_OUT
    with pytest.raises(MeasureError, match="edges cover only"):
        m.freq_err_ppm(e, F_OUT, 0, 2 * e[-1])          # clock stopped half way
    with pytest.raises(MeasureError, match="need 2"):
        m.freq_err_ppm(e, F_OUT, e[-1] + 1e-12, e[-1] + 1e-11)
    with pytest.raises(MeasureError, match="empty"):
        m.freq_err_ppm(e, F_OUT, 1e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="f_target"):
        m.freq_err_ppm(e, 0.0, 0, e[-1])


def test_start_error():
    assert m.start_error([90.0, 3.0], -80.0) == pytest.approx(170.0)
    assert m.start_error([-170.0, 0.0], 170.0) == pytest.approx(20.0)
    assert m.start_error([170.0], -170.0) == pytest.approx(20.0)
    assert m.start_error([45.0], 0.0) == pytest.approx(45.0)
    with pytest.raises(MeasureError):
        m.start_error([], 0.0)
    with pytest.raises(MeasureError):
        m.start_error([10.0], float("nan"))


# --------------------------------------------------------------------------------
# spur


def _pm_edges(betas, f_out=F_OUT, f_ref=F_REF, periods=20, theta=0.4):
    """Rising-edge times of a clock with phase 2 pi f_out t + sum beta_m sin(2 pi m f_ref t + m theta)."""
    k = np.arange(int(round(periods * f_out / f_ref)) + 1)
    t = k / f_out
    for _ in range(30):
        pm = sum(b * np.sin(2 * np.pi * (i + 1) * f_ref * t + (i + 1) * theta)
                 for i, b in enumerate(betas))
        t = (k - pm / (2 * np.pi)) / f_out
    return t + 1.3e-9


def test_spur_known_beta():
    worst, per = m.spur_dbc(_pm_edges([0.01]), F_OUT, F_REF)
    assert worst == pytest.approx(-46.0, abs=0.1)
    assert per[0] == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert len(per) == 3 and max(per[1:]) < -100
    worst2, _ = m.spur_dbc(_pm_edges([0.02]), F_OUT, F_REF)
    assert worst2 == pytest.approx(-40.0, abs=0.1)              # twice beta: +6 dB


@pytest.mark.parametrize("theta", [0.0, 0.4, 1.57])
def test_spur_two_periods_and_frequency_offset(theta):
    # over 2 periods a frequency fit made before the projection would read -47.4 dBc
    worst, _ = m.spur_dbc(_pm_edges([0.01], periods=2, theta=theta), F_OUT, F_REF, harmonics=1)
    assert worst == pytest.approx(-46.0, abs=0.1)
    e = _pm_edges([0.01], f_out=F_OUT * (1 + 50e-6), periods=10)
    worst, _ = m.spur_dbc(e, F_OUT, F_REF)
    assert worst == pytest.approx(-46.0, abs=0.1)


def test_spur_worst_harmonic_both_orders():
    w, per = m.spur_dbc(_pm_edges([0.01, 0.003]), F_OUT, F_REF, harmonics=2)
    assert per == pytest.approx([-46.02, 20 * math.log10(0.0015)], abs=0.05)
    assert w == pytest.approx(per[0])
    w, per = m.spur_dbc(_pm_edges([0.003, 0.01]), F_OUT, F_REF, harmonics=2)
    assert per == pytest.approx([20 * math.log10(0.0015), -46.02], abs=0.05)
    assert w == pytest.approx(per[1])


def test_spur_bad_input():
    e = _pm_edges([0.01], periods=20)
    with pytest.raises(MeasureError, match="need 2"):
        m.spur_dbc(e[:30], F_OUT, F_REF)                 # under 2 reference periods
    both = np.sort(np.concatenate((e, e[:-1] + 0.5 / F_OUT)))
    with pytest.raises(MeasureError, match="not near f_out"):
        m.spur_dbc(both, F_OUT, F_REF)                   # rise and fall edges mixed
    with pytest.raises(MeasureError, match="f_out / 2"):
        m.spur_dbc(e, F_OUT, F_REF, harmonics=8)
    with pytest.raises(MeasureError):
        m.spur_dbc(e[::-1], F_OUT, F_REF)
    with pytest.raises(MeasureError):
        m.spur_dbc(e, F_OUT, 0.0)


# --------------------------------------------------------------------------------
# power


def test_avg_power():
    t = np.linspace(0, 4e-9, 401)
    assert m.avg_power(t, np.full(t.size, -1e-3), 0.7, 0, 4e-9) == pytest.approx(0.7e-3)
    ramp = -1e-3 * t / 4e-9                               # mean over the middle half: 0.5 mA
    assert m.avg_power(t, ramp, 0.7, 1.005e-9, 2.995e-9) == pytest.approx(0.35e-3, rel=1e-9)
    half = np.where(t < 2e-9, -2e-3, 0.0)
    assert m.avg_power(t, half, 0.7, 0, 4e-9) == pytest.approx(0.7e-3, rel=0.01)


def test_avg_power_bad_input():
    t = np.linspace(0, 4e-9, 401)
    i = np.full(t.size, -1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        m.avg_power(t, -i, 0.7, 0, 4e-9)                  # sign error
    with pytest.raises(MeasureError, match="not positive"):
        m.avg_power(t, np.where(t < 2e-9, -1e-3, 0.0), 0.7, 2.5e-9, 4e-9)
    with pytest.raises(MeasureError, match="not inside"):
        m.avg_power(t, i, 0.7, 1e-9, 5e-9)
    with pytest.raises(MeasureError, match="not inside"):
        m.avg_power(t, i, 0.7, 3e-9, 2e-9)
    with pytest.raises(MeasureError, match="times against"):
        m.avg_power(t, i[:-1], 0.7, 0, 4e-9)
    with pytest.raises(MeasureError, match="vdd"):
        m.avg_power(t, i, -0.7, 0, 4e-9)


# --------------------------------------------------------------------------------
# bands

V = np.round(np.arange(0.10, 0.601, 0.05), 3)       # vctrl sweep points
VLO, VHI = 0.21, 0.49


def _band(band, f_lo, f_hi, rising=True):
    """Rows of a band linear in vctrl, f_lo at VLO and f_hi at VHI (reversed if falling)."""
    a, b = (f_lo, f_hi) if rising else (f_hi, f_lo)
    return [(band, v, a + (b - a) * (v - VLO) / (VHI - VLO)) for v in V]


def test_coverage_overlap_known_both_band_orders():
    for rows in (_band(3, 3.0e9, 3.4e9) + _band(4, 3.3e9, 3.8e9),
                 _band(4, 3.3e9, 3.8e9) + _band(3, 3.0e9, 3.4e9, rising=False),
                 _band(7, 3.0e9, 3.4e9) + _band(2, 3.3e9, 3.8e9)):
        c = m.coverage(m.band_table(rows), VLO, VHI)
        assert c["overlap_min_pct"] == pytest.approx(0.1 / 3.35 * 100, rel=1e-9)
        assert c["cover_lo"] == pytest.approx(3.0e9) and c["cover_hi"] == pytest.approx(3.8e9)
    assert c["bands"][7] == pytest.approx((3.0e9, 3.4e9))
    assert c["overlaps"][0][:2] == (7, 2)


def test_coverage_smallest_overlap_both_orders():
    lo_pair = _band(0, 3.0e9, 3.4e9) + _band(1, 3.3e9, 3.8e9) + _band(2, 3.6e9, 4.2e9)
    c = m.coverage(m.band_table(lo_pair), VLO, VHI)
    assert c["overlap_min_pct"] == pytest.approx(0.1 / 3.35 * 100)        # bands 0-1
    hi_pair = _band(0, 3.0e9, 3.5e9) + _band(1, 3.4e9, 3.8e9) + _band(2, 3.75e9, 4.2e9)
    c = m.coverage(m.band_table(hi_pair), VLO, VHI)
    assert c["overlap_min_pct"] == pytest.approx(0.05 / 3.775 * 100)      # bands 1-2
    assert [o[:2] for o in c["overlaps"]] == [(0, 1), (1, 2)]


def test_coverage_gap_is_negative_and_found():
    c = m.coverage(m.band_table(_band(0, 3.0e9, 3.3e9) + _band(1, 3.4e9, 3.8e9)), VLO, VHI)
    assert c["overlap_min_pct"] == pytest.approx(-0.1 / 3.35 * 100)
    holes = m.gaps(c, 3.0e9, 4.0e9)
    assert np.array(holes) == pytest.approx(np.array([(3.3e9, 3.4e9), (3.8e9, 4.0e9)]))
    assert m.span_around(c, 3.5e9) == pytest.approx((3.4e9, 3.8e9))
    with pytest.raises(MeasureError, match="in no band"):
        m.span_around(c, 3.35e9)
    ok = m.coverage(m.band_table(_band(0, 2.9e9, 3.5e9) + _band(1, 3.4e9, 4.1e9)), VLO, VHI)
    assert m.gaps(ok, 3.0e9, 4.0e9) == []
    assert m.span_around(ok, 3.5e9) == pytest.approx((2.9e9, 4.1e9))


def test_coverage_bad_input():
    short = [r for r in _band(1, 3.3e9, 3.8e9) if r[1] >= 0.25]     # no point below VLO
    with pytest.raises(MeasureError, match="band 1: points span"):
        m.coverage(m.band_table(_band(0, 3.0e9, 3.4e9) + short), VLO, VHI)
    bent = [(0, v, 3.5e9 - 1e10 * (v - 0.35) ** 2) for v in V]
    with pytest.raises(MeasureError, match="not monotonic"):
        m.coverage(m.band_table(bent + _band(1, 3.3e9, 3.8e9)), VLO, VHI)
    with pytest.raises(MeasureError, match="two bands"):
        m.coverage(m.band_table(_band(0, 3.0e9, 3.4e9)), VLO, VHI)
    with pytest.raises(MeasureError, match="empty"):
        m.coverage(m.band_table(_band(0, 3.0e9, 3.4e9)), VHI, VLO)


def test_band_table_bad_rows():
    with pytest.raises(MeasureError, match="no rows"):
        m.band_table([])
    with pytest.raises(MeasureError, match="twice"):
        m.band_table([(0, 0.2, 3e9), (0, 0.2, 3.1e9)])
    with pytest.raises(MeasureError, match="not \\(band"):
        m.band_table([(0, 0.2)])
    with pytest.raises(MeasureError, match="bad value"):
        m.band_table([(0, 0.2, -3e9)])
    with pytest.raises(MeasureError, match="bad value"):
        m.band_table([(0, float("nan"), 3e9)])
    with pytest.raises(MeasureError, match="not \\(band"):
        m.band_table([(0, "x", 3e9)])


def test_kvco_at_slope_and_sign():
    tab = m.band_table(_band(0, 3.0e9, 3.56e9) + _band(1, 3.4e9, 3.96e9))
    kvco, norm, band = m.kvco_at(tab, 3.5e9, VLO, VHI)   # 3.5: 0.22 from band 0's centre, 0.18 from 1's
    assert band == 1
    assert kvco == pytest.approx(0.56e9 / 0.28, rel=1e-9)     # 2.0 GHz/V
    assert norm == pytest.approx(2.0e9 / 3.5e9, rel=1e-9)
    assert m.vctrl_at(tab, 3.5e9, VLO, VHI) == pytest.approx((VLO + 0.1e9 / 2.0e9, 1), abs=1e-12)
    fall = m.band_table(_band(0, 3.0e9, 3.56e9, rising=False) + _band(1, 3.4e9, 3.96e9))
    kvco, norm, band = m.kvco_at(fall, 3.3e9, VLO, VHI)
    assert band == 0 and kvco == pytest.approx(-2.0e9, rel=1e-9) and norm < 0
    assert m.vctrl_at(fall, 3.3e9, VLO, VHI) == pytest.approx((VHI - 0.3e9 / 2.0e9, 0), abs=1e-12)


def test_kvco_at_picks_nearest_centre_both_orders():
    a = _band(0, 3.0e9, 3.56e9)                  # centre 3.28
    b = _band(1, 3.4e9, 3.96e9)                  # centre 3.68
    for rows in (a + b, b + a):
        tab = m.band_table(rows)
        assert m.kvco_at(tab, 3.45e9, VLO, VHI)[2] == 0
        assert m.kvco_at(tab, 3.50e9, VLO, VHI)[2] == 1


def test_kvco_at_default_window_is_the_sweep():
    # as the ring bench calls it: points at VLO, VMID, VHI only
    rows = [(b, v, f0 + 2.0e9 * (v - VLO)) for b, f0 in ((0, 3.0e9), (1, 3.40e9))
            for v in (VLO, (VLO + VHI) / 2, VHI)]
    kvco, norm, band = m.kvco_at(m.band_table(rows), 3.5e9)
    assert (band, kvco, norm) == pytest.approx((1, 2.0e9, 2.0e9 / 3.5e9), rel=1e-9)


def test_kvco_at_uses_the_two_nearest_points():
    rows = [(0, v, 3.0e9 + 4e9 * v * v) for v in V]          # curved: chord of the segment
    kvco, _, _ = m.kvco_at(m.band_table(rows), 3.0e9 + 4e9 * 0.33 ** 2)  # between 0.30 and 0.35
    assert kvco == pytest.approx(4e9 * (0.35 ** 2 - 0.30 ** 2) / 0.05, rel=1e-9)


def test_kvco_at_bad_input():
    tab = m.band_table(_band(0, 3.0e9, 3.4e9))
    with pytest.raises(MeasureError, match="no band reaches"):
        m.kvco_at(tab, 3.5e9, VLO, VHI)
    with pytest.raises(MeasureError, match="f_target"):
        m.kvco_at(tab, -3.2e9, VLO, VHI)
    with pytest.raises(MeasureError, match="points span"):
        m.kvco_at(tab, 3.2e9, 0.05, VHI)
    with pytest.raises(MeasureError, match="empty"):
        m.kvco_at({}, 3.2e9)
    with pytest.raises(MeasureError, match="empty"):
        m.vctrl_at(tab, 3.2e9, VHI, VLO)


# --------------------------------------------------------------------------------
# ngspice logs (tests/cases/meas_rc.sp, run by ngspice 45)


def test_parse_figures_real_log():
    f = m.parse_figures((CASES / "meas_rc.log").read_text())
    assert f == pytest.approx({
        "t_rise_b": 4.461142e-11, "f_a_hz": 4.0e9, "vb_max": 6.982520e-01,
        "t_b_half": 5.190395e-10, "period_s": 2.5e-10, "period": 2.5e-10})


def test_parse_figures_real_log_run_twice_raises():
    # ngspice -b ran the deck again (no quit): the second pass printed f_a_hz = failed
    with pytest.raises(MeasureError, match="f_a_hz"):
        m.parse_figures((CASES / "meas_rc_twice.log").read_text())


@pytest.mark.parametrize("text, msg", [
    ("x = 1\nx = 2\n", "again"),
    ("x = \n", "no numeric value"),
    ("x = failed\n", "no numeric value"),
    ("x = nan\n", "no numeric value"),
    ("x = 3.2 ps\n", "unexpected text"),
    ("x = 3.2 targ= oops\n", "unexpected text"),
])
def test_parse_figures_garbled(text, msg):
    with pytest.raises(MeasureError, match=msg):
        m.parse_figures(text)


def test_parse_figures_same_value_twice_and_prose():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "ring.cover_lo_ghz = 2.95\nring.cover_lo_ghz = 2.95\nStack = 0 bytes.\n")
    assert m.parse_figures(text) == {"ring.cover_lo_ghz": 2.95}
    with pytest.raises(MeasureError):
        m.parse_figures(None)


def test_check_log():
    log = (CASES / "meas_rc.log").read_text()
    with pytest.raises(MeasureError, match="t_never"):
        m.check_log(log)
    m.check_log(log, may_fail=["t_never"])
    with pytest.raises(MeasureError, match="Timestep too small"):
        m.check_log(log + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                    may_fail=["t_never"])
    with pytest.raises(MeasureError, match="no analysis finished"):
        m.check_log(log.replace("No. of Data Rows : 2101", ""), may_fail=["t_never"])
    with pytest.raises(MeasureError, match="empty"):
        m.check_log("")


def test_check_log_deck_read_wrongly_and_op_runs():
    """Lines of a deck that ngspice read wrongly void the run even when it exits 0; an
    operating point from .control prints no data rows, which only analysis=False accepts."""
    log = (CASES / "meas_rc.log").read_text()
    for bad in ("Unable to open file cells.spice", "tb.sp: no such command: alterparm",
                "Undefined parameter [vc0]", "Too many parameters for subcircuit type",
                "doAnalyses: iteration limit reached", "line 12: syntax error: unknown"):
        with pytest.raises(MeasureError, match="log line"):
            m.check_log(log + "\n" + bad + "\n", may_fail=["t_never"])
    op = "Circuit: ring window\nvlo = 0.21\nvhi = 0.52\nRINGCLOCK DONE\n"
    m.check_log(op, analysis=False)
    with pytest.raises(MeasureError, match="no analysis finished"):
        m.check_log(op)
    with pytest.raises(MeasureError, match="Error: ngspice"):
        m.check_log(op + "Error: ngspice.dll cannot be loaded\n", analysis=False)


def test_check_log_singular_op_recovered_or_not():
    """A singular first try of the operating point is harmless only when stepping completes."""
    log = (CASES / "meas_rc.log").read_text()
    head = "Warning: singular matrix:  check nodes n.x1.m1#di and vdd#branch\n\n"
    m.check_log(head + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + log,
                may_fail=["t_never"])
    failed = head + ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    with pytest.raises(MeasureError, match="singular"):
        m.check_log(failed + log, may_fail=["t_never"])
    with pytest.raises(MeasureError, match="singular"):
        m.check_log(log + "\n" + head + "No. of Data Rows : 10\n", may_fail=["t_never"])


def test_spur_dbc_trend_takes_out_settling():
    """A slow settling curve over a short window: a line leaks it into the spur, a cubic does not."""
    f_ref, n_out, beta = 250e6, 16, 0.001
    f_out = n_out * f_ref
    k = np.arange(8 * n_out + 1)
    t_ideal = k / f_out
    settle = 20e-12 * np.exp(-t_ideal / 15e-9)              # 29 degrees at 4 GHz, decaying
    tie = beta / (2 * np.pi * f_out) * np.sin(2 * np.pi * f_ref * t_ideal)
    edges = t_ideal + settle + tie
    line, _ = m.spur_dbc(edges, f_out, f_ref, trend=1)
    cubic, _ = m.spur_dbc(edges, f_out, f_ref, trend=3)
    assert abs(cubic - (-66.02)) < 0.5
    assert line > cubic + 3
    with pytest.raises(MeasureError, match="trend"):
        m.spur_dbc(edges, f_out, f_ref, trend=0)
