"""Known answers for the model bench's measurement functions (bench/model_bench.py)."""
import json
import math
from pathlib import Path

import numpy as np

import pytest

from bench import measure
from bench import model_bench as mb
from bench.run import BenchError, with_lines


# ---------------------------------------------------------------- tap, A_d, held wave, CK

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
    x = 0.1                                                            # A cos(asin(x / A)) at level x
    assert curve[level_index(x)] == pytest.approx(0.17 * math.cos(math.asin(x / 0.17)), rel=1e-3)
    assert np.isnan(curve[level_index(0.2)]) and np.isnan(curve[level_index(-0.2)])


def test_tap_figures_offset_shifts_the_curve():
    f, curve = mb.tap_figures(*sine_case(f=3e9, amp=0.1, offset=-0.06), 0.6e-9)
    assert f == pytest.approx(3e9, rel=1e-5)
    assert curve[level_index(-0.06)] == pytest.approx(0.1, rel=1e-3)
    assert np.isnan(curve[level_index(0.05)])


def test_tap_figures_too_short_is_an_error():
    t, tap, held = sine_case(t_stop=0.7e-9)
    with pytest.raises(measure.MeasureError):
        mb.tap_figures(t, tap, held, 0.6e-9)
    with pytest.raises(measure.MeasureError):           # a held wave that never crosses any level
        mb.tap_figures(*sine_case()[:2], np.full(8001, 0.1), 0.6e-9)


def test_period_frequency_with_unequal_halves():
    # a tap with an offset crosses 0 at unequal half periods; whole periods give f
    t = np.linspace(0, 1e-9, 20001)
    tap = 0.1 * np.sin(2 * np.pi * 4.1e9 * t) - 0.03
    assert mb.period_frequency(t, tap) == pytest.approx(4.1e9, rel=1e-5)
    with pytest.raises(measure.MeasureError):
        mb.period_frequency(t, tap - 0.2)                # never crosses


def test_held_wave_and_ck_after_crossing():
    t, tap, held = sine_case(amp=0.2, lag=0.0)
    w = mb.held_wave(t, tap, held, 0.3e-9, points=64)
    assert max(w) == pytest.approx(0.2, rel=2e-3) and min(w) == pytest.approx(-0.2, rel=2e-3)
    assert w[16] > 0.19 and w[48] < -0.19                 # the peak a quarter period after the rise
    # CK rises 60 ps after each falling crossing of the tap (at T/2 of each period)
    ck = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 4e9 * (t - 0.125e-9 - 60e-12)))
    assert mb.ck_after_crossing(t, tap, ck, 0.7, 0.3e-9) == pytest.approx(60e-12, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        mb.ck_after_crossing(t, tap, np.zeros_like(t), 0.7, 0.3e-9)


# ---------------------------------------------------------------- counts, search, peaks, codes

def test_count_at_half_the_ring_frequency():
    # 4 GHz over 8 cycles of 250 MHz at f/2: 64 = 4N; over 128 cycles 1024
    assert mb.count(4e9, 0.0, 8) == 64 and mb.count(4e9, 0.0, 128) == 1024
    assert mb.count(4e9 - 1, 0.0, 8) == 63 and mb.count(4e9 - 1, 0.5, 8) == 64
    with pytest.raises(ValueError):
        mb.count(4e9, 1.0, 8)


def test_band_search_geometric_plan():
    f = {b: 2e9 * 3.0 ** (b / 31) for b in range(32)}
    for n in range(12, 17):
        band, tried = mb.band_search(f, n)
        assert len(tried) == 5 and tried[0] == 16
        assert band == max(b for b in range(32) if mb.count(f[b], 0.5, 8) <= 4 * n)
    with pytest.raises(KeyError):
        mb.band_search({16: 4e9}, 16)


def test_complete_vmid_is_geometric_between_and_beyond():
    f = {b: 2e9 * 1.036 ** b for b in (8, 16, 24)}
    full = mb.complete_vmid(f)
    for b in (0, 12, 20, 31):
        assert full[b] == pytest.approx(2e9 * 1.036 ** b, rel=1e-9)
    assert full[16] == f[16]


def test_peak_search_reads_the_beat_peaks():
    # a held sine of 0.25 V, THR steps of 5.47 mV: 45.7 steps; a 12.5 MHz beat puts 24
    # samples over 1.2 beat periods, so the search lands within a step of the peak
    lsb = 0.7 / 128
    wave = 0.25 * np.sin(2 * np.pi * (np.arange(64) + 0.5) / 64) + 0.02     # an offset cancels
    for phase0 in (0.0, 0.37, 0.81):
        hi, used = mb.peak_search(wave, 12.5e6, phase0, 64 + 48, True, lsb)
        lo, _ = mb.peak_search(wave, 12.5e6, phase0, 64 - 48, False, lsb)
        assert 4 * mb.PEAK_DROP < used <= 5 * (mb.PEAK_DROP + mb.PEAK_SAMPLES)
        assert hi - 64 == pytest.approx((0.25 + 0.02) / lsb, abs=1.5)
        assert lo - 64 == pytest.approx((-0.25 + 0.02) / lsb, abs=1.5)
        assert (hi - lo) / 2 == pytest.approx(0.25 / lsb, abs=1.0)
    # a peak past the first 16 codes: the search runs again 15 codes on
    hi, _ = mb.peak_search(wave * 1.5, 12.5e6, 0.2, 64 + 48, True, lsb)
    assert hi - 64 == pytest.approx((0.375 + 0.03) / lsb, abs=1.5)
    # a beat too slow for the samples (0.2 MHz: an eighth of a turn in the whole search)
    # from past the peak never sees it
    hi, _ = mb.peak_search(wave, 0.2e6, 0.5, 64 + 48, True, lsb)
    assert hi - 64 < (0.02 + 0.1) / lsb


def test_beat_left_far_period_and_none():
    # N 16, 48 N = 768 ring cycles over 48. +55 MHz: Kq = floor(48 x 4055 / 250) = 778,
    # 10 cycles off (far): E = 30816 - 31120 = -304 (7.6 cycles too many)
    assert mb.beat_left(778, 5, 16) == (-304, 1)
    # -56 MHz: Kq = floor(757.2) = 757, far: E = 30816 - 30280 = +536
    assert mb.beat_left(757, 4, 16) == (536, 1)
    # +1.4 MHz: no period in 48 cycles, Kq 768: a fixed step up, E = 96
    assert mb.beat_left(768, mb.BEAT_TMO, 16) == (96, 1)
    # +8.8 MHz: P 28, Kq 769 (1 cycle above): 96 x 28 - 1920 = 768 over 28 (3.7 MHz to go)
    assert mb.beat_left(769, 28, 16) == (768, 28)
    # -10 MHz: P 25, Kq 766 (below): 96 x 25 + 1920 = 4320 over 25 (22.5 MHz up)
    assert mb.beat_left(766, 25, 16) == (4320, 25)
    # a period under 8 is far whatever the count
    assert mb.beat_left(769, 7, 16) == (30816 - 40 * 769, 1)


def test_beat_slope_measured_kept_or_doubled():
    # (128, 752) to (150, 778): 22 codes, 26 cycles, rising: measured
    assert mb.beat_slope(150, 778, 128, 752, 40, 23, -304, False) == (22, 26)
    # unequal values in both orders: falling to (120, 757) from (128, 760) is 3 cycles, too
    # close: kept (E up, the last move down: not the same side)
    assert mb.beat_slope(120, 757, 128, 760, 40, 23, 536, True) == (40, 23)
    assert mb.beat_slope(136, 763, 128, 760, 40, 23, 536, True) == (40, 23)
    # short of it on the same side (moved up, still below): twice the codes
    assert mb.beat_slope(129, 769, 128, 768, 40, 23, 768, False) == (80, 23)
    assert mb.beat_slope(129, 769, 128, 768, 160, 23, 768, False) == (160, 23)   # so 128 or more: kept
    # apart but falling (a count against the move): not measured; the beat still on the
    # side the move left (up after up) doubles, on the other kept
    assert mb.beat_slope(150, 740, 128, 752, 40, 23, 96, False) == (80, 23)
    assert mb.beat_slope(150, 740, 128, 752, 40, 23, 96, True) == (40, 23)
    # the same code counted again: nothing to measure, kept
    assert mb.beat_slope(128, 790, 128, 752, 40, 23, -304, True) == (40, 23)


def test_beat_move_hand_worked():
    # +55 MHz at (150, 778) with the slope 22 / 26: round(304 x 22 / 1040) = round(6.43): 144
    assert mb.beat_move(150, -304, 1, 22, 26) == 144
    # -56 MHz at 120 with 40 / 23: round(536 x 40 / 920) = round(23.3): 143
    assert mb.beat_move(120, 536, 1, 40, 23) == 143
    # +1.4 MHz at 150 with 22 / 16: round(96 x 22 / 640) = round(3.3): 153
    assert mb.beat_move(150, 96, 1, 22, 16) == 153
    # +8.8 MHz with 40 / 23: round(768 x 40 / (920 x 28)) = round(1.19): one; doubled: two
    assert mb.beat_move(129, 768, 28, 40, 23) == 130
    assert mb.beat_move(129, 768, 28, 80, 23) == 131
    # a move under half a step is one half code; held to 0..510 (ONULL 255)
    assert mb.beat_move(200, 1, 1, 1, 1000) == 201
    assert mb.beat_move(500, 30816, 1, 255, 1) == 510 and mb.beat_move(3, -30816, 1, 255, 1) == 0
    # half a code rounds away from zero either way (floor((2 num + den) / 2 den))
    assert mb.beat_move(100, 60, 1, 1, 1) == 102 and mb.beat_move(100, -60, 1, 1, 1) == 98


def test_beat_first_in_half_codes():
    # N 16, Kp 752 (16 cycles under): b = 30816 - 30080 = 736, D 23: 256 + round(1472 / 23) = 320
    assert mb.beat_first(752, 23, 16) == (320, False)
    # above: Kp 790, b = -784: 256 - round(1568 / 23) = 256 - 68 = 188
    assert mb.beat_first(790, 23, 16) == (188, True)
    # held to 0..510
    assert mb.beat_first(0, 1, 16)[0] == 510 and mb.beat_first(2000, 1, 16)[0] == 0


def test_beat_bracket_ends_by_sign():
    lo, hi = mb.beat_bracket(244, 34, 31, None, None)          # under: the lower end
    assert (lo, hi) == ((244, 34, 31), None)
    lo, hi = mb.beat_bracket(248, -29, 13, lo, hi)             # over: the upper end
    assert (lo, hi) == ((244, 34, 31), (248, 29, 13))
    assert mb.beat_bracket(250, 0, 20, None, None)[0] == (250, 0, 20)   # E 0 counts as under


def test_beat_next_inside_midpoint_and_closed():
    lo, hi = (244, 34, 31), (248, 29, 13)
    assert mb.beat_next(246, lo, hi) == (246, False)           # inside: the aim
    assert mb.beat_next(248, lo, hi) == (246, False)           # on an end: the midpoint
    assert mb.beat_next(200, lo, hi) == (246, False)
    assert mb.beat_next(300, None, hi) == (300, False)         # one end only: the aim
    # one half code apart: the nearer by |E| / P, both orders
    assert mb.beat_next(245, (244, 34, 31), (245, 29, 13)) == (244, True)   # 1.10 < 2.23
    assert mb.beat_next(245, (244, 96, 1), (245, 29, 13)) == (245, True)    # 96 > 2.23
    assert mb.beat_next(245, (244, 10, 1), (245, 10, 1)) == (244, True)     # a tie: the lower
    # crossed ends (a count against the period): closed, never a cycle
    assert mb.beat_next(245, (250, 10, 1), (240, 20, 1))[1] is True


def test_set_beat_never_cycles_on_a_coarse_null():
    # seed 1 at tt (CI rehearsal of 22c1d71): a code moved the beat 5.9 MHz, and the
    # whole-code search went 122 (8.0 MHz) -> 124 (19.9) -> 122 ... until cal_fail; the half
    # code between lands 14 MHz
    n, f_ref = 12, 250e6
    beat = lambda o: -3.5e6 + 5.85e6 * (o / 2 - 120)
    kcount = lambda o: math.floor((n * f_ref + beat(o)) * 48 / f_ref + 0.5)
    o, fb, tries, _ = mb.set_beat(kcount, kcount(256), 28, n, beat)
    assert o is not None and 10.2e6 <= fb <= 15.2e6 and len(tries) <= mb.BEAT_TRIES
    # a step wider than the pass band even in half codes: the bracket closes on the nearer end
    beat = lambda o: -30e6 + 11e6 * (o - 256)
    kcount = lambda o: math.floor((n * f_ref + beat(o)) * 48 / f_ref + 0.5)
    o, fb, tries, _ = mb.set_beat(kcount, kcount(256), 28, n, beat)
    assert o is not None and abs(fb - 12.5e6) <= 5.5e6
    codes = [t[0] for t in tries]
    assert len(codes) == len(set(codes))                       # no code checked twice


def test_rtl_round_and_saturation():
    assert mb.rtl_round(304 * 22, 40 * 26) == 6 and mb.rtl_round(5, 2) == 3 and mb.rtl_round(3, 2) == 2
    assert mb.rtl_round(10**6, 1) == 511 and mb.rtl_round(5, 0) == 511


def test_set_beat_lands_and_corrects():
    # a node linear in the null code (half codes o): each code moves the ring 3 MHz, 0.576
    # ring cycles over 48 cycles; the pick pair's D 23 (about 80 null steps, right within 4 %)
    n, f_ref = 16, 250e6
    kcount = lambda beat: (lambda o: math.floor((n * f_ref + beat(o)) * 48 / f_ref + 0.5))
    beat = lambda o: -50e6 + 3e6 * (o / 2 - 128)
    o, fb, tries, cycles = mb.set_beat(kcount(beat), kcount(beat)(256), 23, n, beat)
    assert o == 299 and fb == pytest.approx(14.5e6) and len(tries) == 1 and cycles > 0
    # a ring twice as steep above 4.0 GHz as below (the pick pair's chord misjudges it): the
    # first aim lands at +29 MHz (period 9), the count's sign and the measured slope bring it in
    steep = lambda o: beat(o) if beat(o) < 0 else 2 * beat(o)
    o, fb, tries, cycles = mb.set_beat(kcount(steep), kcount(steep)(256), 23, n, steep)
    assert tries[0][2] == 9 and tries[0][1] == pytest.approx(29e6) and o is not None and 10.2e6 <= fb <= 15.2e6
    assert len(tries) <= mb.BEAT_TRIES and tries[0][3] is not None and tries[-1][3] is None
    # a node that never moves: no beat after N_TRY checks, cal_fail
    o, fb, tries, cycles = mb.set_beat(lambda o: 758, 758, 23, n, lambda o: -50e6)
    assert o is None and len(tries) == mb.BEAT_TRIES == 6


def test_trim_codes_rounding_and_fails():
    # P1 = round(16 KA / (A D 128 / 48)); PCODE = round(P1 KA / (A D1))
    ka = 3000
    assert mb.trim_codes(42.0, 25, ka_nom=ka) == (round(16 * 3000 * 48 / (42 * 25 * 128)), None, False)
    p1, code, fail = mb.trim_codes(42.0, 25, 80, ka_nom=ka)
    assert p1 == 17 and code == math.floor(17 * 3000 / (42 * 80) + 0.5) == 15 and not fail
    assert mb.trim_codes(42.0, 25, 1, ka_nom=ka)[2]              # PCODE past 31: cal_fail
    assert mb.trim_codes(42.0, 25, 0, ka_nom=ka)[2]
    assert mb.trim_codes(0.0, 25, ka_nom=ka)[2] and mb.trim_codes(42.0, 0, ka_nom=ka)[2]
    assert mb.round_half_up(2.5) == 3 and mb.round_half_up(-2.5) == -2


def test_onull_code_from_the_counts():
    # S / D = -0.25: the pump's zero 25 mV above 0; 128 + round(0.25 x 40) = 138
    assert mb.onull_code(-5, 20) == 138
    assert mb.onull_code(5, 20) == 118
    assert mb.onull_code(-500, 20) == 255 and mb.onull_code(500, 20) == 0


# ---------------------------------------------------------------- pump

def linear_bits(g16, z=0.0):
    v = np.round(np.arange(-0.3, 0.3001, 0.05), 6)
    return {b: (v, b / 16 * g16 * (v - z)) for b in mb.BITS}


def test_pump_dc_avg_zero_gm():
    bits = linear_bits(20e-6, z=0.03)                            # 20 uA/V at DC, zero at +30 mV
    pump = mb.Pump(bits, {1: 20e-6 * 0.07, -1: -20e-6 * 0.13}, 2.5e-3, {16: (0.9, 1e-9)})
    assert pump.v_cal == {1: pytest.approx(0.1), -1: pytest.approx(-0.1)}
    assert pump.dc(20, 0.13) == pytest.approx(20 / 16 * 20e-6 * 0.1)
    # the average: gain x d x DC + code 16's injection x code / 16 (code 20: 1.25x, not two slices' 2x)
    assert pump.avg(20, 0.13, 128, 1 / 16) == pytest.approx(0.9 / 16 * 25e-6 * 0.1 + 1.25e-9)
    # a null code 12 above 128 adds 30 mV: the zero moves from +30 mV to 0 (no injection)
    clean = mb.Pump(bits, {1: 1.4e-6, -1: -2.6e-6}, 2.5e-3)
    assert clean.zero(16, 128, 1 / 16) == pytest.approx(0.03, abs=1e-9)
    assert clean.zero(16, 140, 1 / 16) == pytest.approx(0.0, abs=1e-9)
    assert clean.gm(16, 0.0, 140, 1 / 16) == pytest.approx(20e-6 / 16)
    assert mb.Pump(bits, {1: 0, -1: 0}, 2.5e-3).zero(16, 128 + 200, 1 / 16) is None
    with pytest.raises(ValueError):                             # a PCAL current past the sweep
        mb.Pump(bits, {1: 1e-3, -1: 0}, 2.5e-3)


def test_pump_pulse_map_interpolates_in_n():
    pump = mb.Pump(linear_bits(16e-6), {1: 1.6e-6, -1: -1.6e-6}, 2.5e-3, {16: (1.0, 0.0), 12: (0.9, 4e-9)})
    assert pump.at(14) == pytest.approx((0.95, 2e-9))
    assert pump.avg(16, 0.1, 128, 1 / 12) == pytest.approx(0.9 / 12 * 1.6e-6 + 4e-9)


def test_pulse_map_and_cycle_charge():
    # average = 0.95 d DC + 3 nA, at three inputs
    dc = [-2e-6, 0.1e-6, 2e-6]
    gain, inject = mb.pulse_map(dc, [0.95 / 16 * x + 3e-9 for x in dc], 1 / 16)
    assert (gain, inject) == (pytest.approx(0.95), pytest.approx(3e-9))
    with pytest.raises(ValueError):
        mb.pulse_map([1e-6, 1e-6], [1e-8, 1e-8], 1 / 16)
    # a 2 uA pulse over 0.2-0.45 ns of a 4 ns cycle: 0.5 fC, centre 0.325 ns
    t = np.linspace(0, 4e-9, 40001)
    i = np.where((t >= 0.2e-9) & (t <= 0.45e-9), 2e-6, 0.0)
    q, qt = mb.cycle_charge(t, i, 0.0, 4e-9)
    assert q == pytest.approx(0.5e-15, rel=1e-3) and qt / q == pytest.approx(0.325e-9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        mb.cycle_charge(t, i, 0.0, 5e-9)


def test_small_slices_share_gain_and_offset_by_weight():
    bits = linear_bits(16e-6)
    group_m = [sum(np.interp(v, *bits[b]) for b in (1, 2, 4, 8)) for v in mb.GROUP_VIN]
    group_s = [1.1 * g + 15e-9 for g in group_m]                 # the seed's: 10 % more and 15 nA
    got = mb.small_slices(bits, group_m, group_s)
    for b in (1, 2, 4, 8):
        assert got[b][1] == pytest.approx(1.1 * bits[b][1] + 15e-9 * b / 15)


# ---------------------------------------------------------------- ring curves

def test_band_curve_and_lock_point():
    c = mb.BandCurve([(0.21, 3.6e9), (0.35, 4.0e9), (0.49, 4.4e9), (0.25, 3.6e9 + 0.04 * 0.4e9 / 0.14)])
    assert c(0.30) == pytest.approx(3.6e9 + 0.09 * 0.4e9 / 0.14, rel=1e-9)   # a line stays a line
    assert c.slope(0.3) == pytest.approx(0.4e9 / 0.14, rel=1e-9)
    assert mb.lock_vctrl(c, 4.0e9, 0.21, 0.49) == pytest.approx(0.35, abs=1e-6)
    assert mb.lock_vctrl(c, 4.0e9, 0.21, 0.49, scale=1.02) < 0.35
    assert mb.lock_vctrl(c, 5.0e9, 0.21, 0.49) is None
    with pytest.raises(ValueError):
        mb.BandCurve([(0.2, 1.0), (0.3, 2.0)])


def test_band_curve_goes_straight_past_clustered_end_points():
    # ff_cold's band 5: the lock point +20 mV sits 1.5 mV past VMID + 0.1 V
    pts = [(0.2675, 3.5673e9), (0.3675, 3.8132e9), (0.429, 3.9695e9), (0.449, 4.0089e9),
           (0.4675, 4.0409e9), (0.469, 4.0438e9)]
    c = mb.BandCurve(pts)
    chord = (4.0438e9 - 3.8132e9) / (0.469 - 0.3675)    # to VMID, the first point 50 mV in
    assert c(0.5145) == pytest.approx(4.0438e9 + chord * 0.0455, rel=1e-9)
    assert c.slope(0.5) == pytest.approx(chord, rel=1e-9)
    low = (3.8132e9 - 3.5673e9) / 0.1
    assert c(0.2205) == pytest.approx(3.5673e9 - low * 0.047, rel=1e-9)
    assert mb.lock_vctrl(c, 4.0e9, 0.2205, 0.5145) == pytest.approx(0.4444, abs=1e-3)


def test_band_curves_shape_between_measured_bands():
    lin = lambda f0: [(v, f0 * (1 + 0.5 * (v - 0.35))) for v in (0.21, 0.35, 0.49)]
    curves = mb.band_curves({10: lin(3e9), 20: lin(4e9)}, {10: 3e9, 15: 3.5e9, 20: 4e9}, 0.35)
    assert curves[15](0.45) == pytest.approx(3.5e9 * 1.05, rel=1e-9)
    assert curves[15].slope(0.4) == pytest.approx(3.5e9 * 0.5, rel=1e-9)
    assert curves[25](0.35) == pytest.approx(mb.complete_vmid({10: 3e9, 15: 3.5e9, 20: 4e9})[25], rel=1e-9)
    assert 25 in curves and 40 not in curves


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


def test_filter_values_rcal():
    lpf = LPF.replace("C2 VCTRL", "Rcal RCX VMID {318k*rscale}    $ to VMID in PCAL\nC2 VCTRL")
    assert mb.filter_values(lpf, 1.2, 0.9, ("Rcal",)) == (pytest.approx(381.6e3),)
    with pytest.raises(BenchError):
        mb.filter_values(LPF, 1.0, 1.0, ("Rcal",))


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


# ---------------------------------------------------------------- one die through trim and loop

BASE = {"Kvco_hz_per_v": 0.0, "A_d": 0.0, "gm_eff": 0.0, "d": 1 / 16, "Td": 0.0, "R": 10e3, "C1": 15e-12,
        "C2": 0.3e-12, "N": 16, "f_ref": 250e6, "Icp": 10e-6, "rscale": 1.0, "cscale": 1.0, "_switch_delay_s": 0.0}


def plan_die(g16=29.6e-6, z=0.0, a_d=0.27, rcal=330e3, kvco=2.3e9):
    """A die at the plan: bands geometric, each a line of kvco (Hz/V) through its VMID
    frequency; a pump of g16 A/V at DC (average g16 / 16 at N = 16); a sine held wave."""
    vmid = 0.35
    f_vmid = {b: 2e9 * 3.0 ** (b / 31) for b in range(32)}
    measured = {b: [(v, f_vmid[b] + kvco * (v - vmid)) for v in (0.21, 0.35, 0.49)] for b in range(32)}
    curves = mb.band_curves(measured, f_vmid, vmid)
    waves = {n: a_d * np.sin(2 * np.pi * (np.arange(64) + 0.5) / 64) for n in mb.N_RANGE}
    bits = linear_bits(g16, z)
    cal = {s: float(np.interp(s * 0.1, *bits[16])) for s in (1, -1)}
    pump = mb.Pump(bits, cal, 2.5e-3)
    return mb.Die("plan", curves, f_vmid, 0.21, vmid, 0.49, 1.0, {n: a_d for n in mb.N_RANGE}, waves,
                  {n: 0.2e-9 for n in mb.N_RANGE}, pump, 10e-6, rcal, 0.7)


PH = {"search": 0.5, "mid": 0.5, "cp": 0.5, "cm": 0.5, "fp": 0.5, "fm": 0.5, "beat": 0.3}


def test_trim_plan_die_by_hand():
    die = plan_die()
    t = mb.trim(die, 16, PH)
    assert t["fail"] is None
    # pick pair: +-0.1 V x 1.85 uA/V x 330k = -+61.05 mV, -+140.4 MHz about the band's VMID f
    band = t["band"]
    f0 = die.f(band, 0.35)
    assert t["cp"] == math.floor((f0 + 2.3e9 * 0.06105) * 48 / 5e8 + 0.5)
    assert t["d"] == t["cp"] - t["cm"] and t["s"] == t["cp"] + t["cm"] - 12 * t["c_mid"]
    assert t["onull"] == mb.onull_code(t["s"], t["d"])
    assert 10e6 <= t["f_beat_mhz"] * 1e6 <= 15e6
    assert t["a"] == pytest.approx(0.27 / (0.7 / 128), abs=1.0)
    assert t["p1"] == mb.trim_codes(t["a"], t["d"])[0]
    assert t["pcode"] == mb.trim_codes(t["a"], t["d"], t["d1"])[1]
    assert t["thr_sserr"] == 64 + math.floor(0.7 * t["a"] + 0.5)


def test_locked_gain_is_the_models():
    die = plan_die()
    r = mb.locked(die, 16, {"band": 21, "pcode": 16}, BASE)
    assert r["kvco"] == pytest.approx(2.3e9, rel=1e-9) and r["gm"] == pytest.approx(29.6e-6 / 16, rel=1e-9)
    assert r["k"] == pytest.approx(0.27 * 29.6e-6 / 16 * 2 * math.pi * 2.3e9, rel=1e-9)
    assert r["params"]["gm_eff"] == pytest.approx(29.6e-6, rel=1e-9)          # while PEN is on
    bw, pk = mb.loop.sampled_bw_peak(r["params"])
    assert (r["bw_mhz"], r["peak_db"]) == (pytest.approx(bw / 1e6), pytest.approx(pk))
    assert r["td"] == pytest.approx(0.2e-9 + mb.CK_TO_PEN_S)


def test_ka_nom_of_gives_k0_at_the_trim():
    # KA_NOM from this die's code-16 product: with it the trim picks the code whose K R is K0 R0
    die = plan_die(g16=24e-6)
    ka, a, d1, got = mb.ka_nom_of(die, BASE, 21)
    assert a == pytest.approx(0.27 / (0.7 / 128), rel=2e-3)
    rows, why = mb.evaluate(die, BASE, [PH])
    assert why is None
    for r in rows:
        t = r["trim"]
        assert r["code"] == mb.trim_codes(t["a"], t["d"], t["d1"], ka_nom=mb.KA_NOM)[1]
    assert got["k"] * ka / (a * d1) == pytest.approx(mb.K0, rel=1e-9)


def test_evaluate_misses_and_unstable():
    # a pump whose zero sits past the null's range (0.32 V) never locks
    rows, why = mb.evaluate(plan_die(z=0.29), BASE, [PH])
    assert why and ("cal_fail" in why or "null" in why or "no zero" in why)
    # a flat ring: D = 0, cal_fail
    die = plan_die(kvco=0.0)
    rows, why = mb.evaluate(die, BASE, [PH])
    assert why.startswith("cal_fail at N = 12")
    # a resistor 1000 times too small: the loop is unstable, a row of 0 MHz and 1000 dB
    rows, why = mb.evaluate(plan_die(), dict(BASE, R=10.0), [PH])
    assert why is None and rows[0]["bw_mhz"] == 0.0 and rows[0]["peak_db"] == mb.PEAK_UNSTABLE_DB


def test_evaluate_every_collects_each_failure():
    # a flat ring fails at every N and counter phase set: with every, each failure is listed
    rows, whys = mb.evaluate(plan_die(kvco=0.0), BASE, [PH, dict(PH, cp=0.0)], every=True)
    assert rows == [] and len(whys) == 2 * len(mb.N_RANGE) and "counter phases cp 0.0" in whys[1]
    rows, whys = mb.evaluate(plan_die(), BASE, [PH], every=True)
    assert whys == [] and len(rows) == len(mb.N_RANGE)


def test_evaluate_an_unreached_n_is_a_miss():
    die = plan_die()
    del die.a_d[12]                     # the matched ring did not reach 3.0 GHz in its band
    rows, whys = mb.evaluate(die, BASE, [PH], every=True)
    assert len(whys) == 1 and whys[0].startswith("N = 12: no lock point") and len(rows) == 4
    rows, why = mb.evaluate(die, BASE, [PH])
    assert why.startswith("N = 12: no lock point") and rows == []


def test_phase_sets_move_one_count_at_a_time():
    sets = mb.phase_sets((0.0, 0.5, 0.999))
    assert len(sets) == 1 + 6 * 2 and sets[0]["cp"] == 0.5
    assert sum(1 for s in sets if s["fp"] == 0.999) == 1


# ---------------------------------------------------------------- pump deck and its figures

def test_pump_control_analyses():
    seed = mb.pump_control("pump_m3", 0.7)
    assert sum(1 for c in seed if c.startswith(("dc ", "op"))) == 4 and not any(c.startswith("tran") for c in seed)
    matched = mb.pump_control("pump", 0.7, pulsed=True)
    assert not any(c.startswith("tran") for c in matched) and "write pump_state.raw" in matched
    pulses = mb.pulse_control("pump", 0.7)
    trans = [c for c in pulses if c.startswith("tran")]
    assert len(trans) == len(mb.PULSE_VIN) * len(mb.PULSE_N) and all(c.endswith(" uic") for c in trans)


def write_pump_files(folder, name, g16, z, up, dn, group_scale=1.0):
    v = np.round(np.arange(-mb.PUMP_SWEEP, mb.PUMP_SWEEP + 1e-9, mb.PUMP_STEP), 6)
    i16 = g16 * (v - z)
    (folder / f"{name}_c16.txt").write_text(" v-sweep i(vcp) i(vfc)\n" + "".join(
        f" {a:.6g} {b:.6g} {up:.6g}\n" for a, b in zip(v, i16)))
    g = np.array(mb.GROUP_VIN)
    i31 = g16 * (g - z) * (1 + 15 / 16 * group_scale)
    (folder / f"{name}_c31.txt").write_text(" v-sweep i(vcp)\n" + "".join(f" {a:g} {b:.6g}\n" for a, b in zip(g, i31)))
    log = f"ical_p = {g16 * (0.1 - z):.6g}\nical_m = {g16 * (-0.1 - z):.6g}\nifc_m = {-dn:.6g}\n"
    for b in (1, 2, 4, 8):
        (folder / f"{name}_c{b}.txt").write_text(" v-sweep i(vcp)\n" + "".join(
            f" {a:.6g} {b / 16 * c:.6g}\n" for a, c in zip(v, i16)))
    for tag, o in (("hi", 128 + mb.NULL_PROBE), ("lo", 128 - mb.NULL_PROBE)):
        zz = z - (o - 128) * 2.4e-3
        (folder / f"{name}_null{tag}.txt").write_text(" v-sweep i(vcp)\n" + "".join(
            f" {a:.6g} {g16 * (a - zz):.6g}\n" for a in v))
    return log


class Dir:
    def __init__(self, folder):
        self.dir = folder


def test_pump_figures_from_files(tmp_path):
    log = write_pump_files(tmp_path, "pump", 30e-6, 0.02, 11e-6, 12e-6)
    (tmp_path / "pump.log").write_text(log)
    t = np.linspace(0, 9e-9, 9001)
    for n in mb.PULSE_N:
        for j, vin in enumerate(mb.PULSE_VIN):
            i = np.where((t % 4e-9 > 1e-9) & (t % 4e-9 < 1.25e-9), 30e-6 * (vin - 0.02), 0.0)
            (tmp_path / f"pump_pulse{n}_{j}.txt").write_text(" time i(vcp)\n" + "".join(
                f" {a:.6g} {b:.6g}\n" for a, b in zip(t, i)))
    pf = mb.pump_figures(Dir(tmp_path), "pump", pulsed=True)
    assert pf["helper"] == (pytest.approx(11e-6), pytest.approx(12e-6))
    assert pf["null_lsb"] == pytest.approx(2.4e-3, rel=1e-6)
    assert pf["cal"][1] == pytest.approx(30e-6 * 0.08)
    gain, inject, centre = mb.pulse_timing(pf["pulses"], [30e-6 * (v - 0.02) for v in mb.PULSE_VIN], 16, 0.0)
    assert gain == pytest.approx(1.0, rel=2e-3) and inject == pytest.approx(0.0, abs=1e-12)
    assert centre == pytest.approx(0.125e-9, rel=1e-2)          # from PEN's rise
    # a seed: its small slices from the matched die's, scaled by its own group
    log = write_pump_files(tmp_path, "pump_m0", 33e-6, -0.01, 10e-6, 9e-6, group_scale=1.2)
    (tmp_path / "pump_m0.log").write_text(log)
    pk = mb.pump_figures(Dir(tmp_path), "pump_m0", matched=pf)
    assert pk["helper"] == (pytest.approx(10e-6), pytest.approx(9e-6))
    assert pk["null_lsb"] == pf["null_lsb"]
    got = sum(np.interp(0.1, *pk["bits"][b]) for b in (1, 2, 4, 8))
    assert got == pytest.approx(33e-6 * 0.11 * 15 / 16 * 1.2, rel=1e-6)
    # a garbled sweep fails
    (tmp_path / "pump_m0_c16.txt").write_text(" v-sweep i(vcp) i(vfc)\n 0 x 1\n")
    with pytest.raises(measure.MeasureError):
        mb.pump_figures(Dir(tmp_path), "pump_m0", matched=pf)


# ---------------------------------------------------------------- log judge

RAN = "No. of Data Rows : 501\nRINGCLOCK DONE\n"


RAW = """Title: t
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vsw)\tvoltage
\t2\tv(xring.xb.sa)\tvoltage
\t3\tv(b3)\tvoltage
\t4\tvdd#branch\tcurrent
Values:
 0\t0.000000000000000e+00
\t3.325e-01
\t1.5e-01
\t6.65e-01
\t-1.0e-04

 1\t1.0e-12
\t3.3e-01
\t1.4e-01
\t6.65e-01
\t-1.0e-04
"""


def test_read_state_first_point_voltages(tmp_path):
    (tmp_path / "s.raw").write_text(RAW)
    got = mb.read_state(tmp_path / "s.raw")
    assert got == {"vsw": 0.3325, "xring.xb.sa": 0.15, "b3": 0.665}
    lines = mb.nodesets(got).splitlines()
    assert lines == [".nodeset v(vsw)=0.3325", ".nodeset v(xring.xb.sa)=0.15"]   # b3 is a point's own
    deck = with_lines("t\nR1 a 0 1\n.end\n", "\n".join(lines))
    assert deck.splitlines()[-1] == ".end" and ".nodeset v(vsw)=0.3325" in deck


def test_read_state_garbled(tmp_path):
    for text in ("", RAW.replace("Values:", "Valeurs:"), RAW.replace("3.325e-01", "x"),
                 RAW.replace("1.5e-01", "nan")):
        (tmp_path / "g.raw").write_text(text)
        with pytest.raises(measure.MeasureError):
            mb.read_state(tmp_path / "g.raw")
    with pytest.raises(measure.MeasureError):
        mb.read_state(tmp_path / "none.raw")


def test_band_nodesets_take_each_bit_from_its_state():
    s16 = {"vsw": 0.33, "xring.xc0.xs4p": 0.17, "xring.xc0.xs1p": 1e-5, "xring.xc3.xd1n": 0.04,
           "xring.xb.xd4r": 0.02, "xring.xb.xv1r": 8e-6, "xring.xc0.xf1p": 0.19, "xring.xc0.xd1p#di": 0.1}
    s15 = dict(s16, **{"vsw": 0.9, "xring.xc0.xs4p": 1e-5, "xring.xc0.xs1p": 0.16, "xring.xc3.xd1n": 4e-5,
                       "xring.xb.xd4r": 0.3, "xring.xb.xv1r": 0.14, "xring.xc0.xf1p": 0.9})
    got = dict(x.split("=") for x in mb.band_nodesets({16: s16, 15: s15}, 18).splitlines())
    assert got == {".nodeset v(vsw)": "0.33", ".nodeset v(xring.xc0.xs4p)": "0.17",      # bit 4 on: band 16's
                   ".nodeset v(xring.xc0.xs1p)": "0.16", ".nodeset v(xring.xc3.xd1n)": "4e-05",  # bit 1 on: 15's
                   ".nodeset v(xring.xb.xd4r)": "0.02", ".nodeset v(xring.xb.xv1r)": "0.14",
                   ".nodeset v(xring.xc0.xf1p)": "0.19"}                              # no band's: 16's
    assert mb.band_nodesets({16: s16, 15: s15}, 16) == mb.nodesets(s16)   # gmin stepping from them: no Newton first


class _Pipe:
    def __init__(self):
        self.sent = []

    def send(self, cmds):
        self.sent += cmds


def test_matched_ring_loads_a_band_once_and_only_on_a_change(tmp_path):
    ring = mb.MatchedRing.__new__(mb.MatchedRing)
    ring.run = type("R", (), {"dir": tmp_path})()
    ring.states, ring.band, ring.pipe = {16: {"vsw": 0.33}, 15: {"vsw": 0.9}}, 16, _Pipe()
    for band in (16, 18, 18, 8, 18):
        ring.load(band)
    assert ring.pipe.sent == ["remcirc", "source ring_matched_b18.sp", "remcirc", "source ring_matched_b8.sp",
                              "remcirc", "source ring_matched_b18.sp"]
    deck = (tmp_path / "ring_matched_b18.sp").read_text()
    assert ".nodeset v(vsw)=0.33" in deck and mb.OP_FIRST_TRY not in deck and deck.rstrip().endswith(".end")
    assert "\n.control" not in deck.lower()


def test_bias_nodesets_rename_the_instance():
    got = mb.bias_nodesets({"xbias.r1": 0.2, "vbn": 0.3, "xring.xb.sa": 0.1, "xbias.n#di": 0.0})
    assert got.splitlines() == [".nodeset v(vbn)=0.3", ".nodeset v(xb.r1)=0.2"]


def test_pump_deck_dc_and_pulsed_parts():
    dc = mb.pump_deck("pump", 0.7, 0.35, 0.17, pulsed=True, state=".nodeset v(vbn)=0.3")
    assert ".nodeset v(vbn)=0.3" in dc and mb.OP_FIRST_TRY in dc and "\ntran " not in dc
    plain = mb.pump_deck("pump_m2", 0.7, 0.35, 0.17)
    assert ".nodeset" not in plain and mb.OP_FIRST_TRY not in plain
    pulsed = mb.pump_deck("pump", 0.7, 0.35, 0.17, ics={"vbn": 0.3, "pen": 0.7, "xp.a#di": 0.1})
    assert ".ic v(vbn)=0.3" in pulsed and ".ic v(pen)" not in pulsed and "#di" not in pulsed
    assert pulsed.count(" uic") == len(mb.PULSE_VIN) * len(mb.PULSE_N) and pulsed.rstrip().endswith(".end")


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


def test_ka_nom_falls_back_and_reads_the_rtl(tmp_path):
    rtl = tmp_path / "bw_trim.sv"
    rtl.write_text("module bw_trim #(\n  parameter int KA_NOM = 3032,\n")
    assert mb.rtl_parameter("KA_NOM", rtl) == 3032
    rtl.write_text("module bw_trim #(\n  parameter int D_NOM = 31,\n")
    assert mb.rtl_parameter("KA_NOM", rtl) is None
    assert mb.KA_NOM == (mb.rtl_parameter("KA_NOM") or mb.KA_NOM_BENCH)


def test_export_checks_and_marks(tmp_path):
    src = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"    # any plant-checked file
    run = tmp_path / "run"
    run.mkdir()
    p = json.loads(src.read_text())
    p.pop("_generated", None)
    (run / "model_params.json").write_text(json.dumps(p))
    mb.export(run, "tt", tmp_path / "out.json")
    got = json.loads((tmp_path / "out.json").read_text())
    assert got["_generated"].startswith("by bench/model_bench.py") and got["A_d"] == p["A_d"]
    (run / "model_params.json").write_text(json.dumps(dict(p, R=-1.0)))
    with pytest.raises(ValueError):
        mb.export(run, "tt", tmp_path / "bad.json")
