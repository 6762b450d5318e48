"""Known answers for the sampled loop model (model/loop.py)."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import loop

ROOT = Path(__file__).resolve().parents[1]
PLAN = json.loads((ROOT / "model" / "params_plan.json").read_text())


def second_order(zeta, wn):
    """-3 dB bandwidth (Hz) and peaking (dB) of H = (2 z wn s + wn^2)/(s^2 + 2 z wn s + wn^2)."""
    a = 1 + 2 * zeta ** 2
    bw = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    x2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    h2 = (1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2)
    return bw, 10 * math.log10(h2)


# A loop built to be second order by hand: K = A_d gm d 2 pi Kvco = 0.5 * 1 uA/V * 1 *
# 2e9 = 1e3, C1 = 10 pF: wn = sqrt(K / C1) = 1e7 rad/s; R = 10 k: zeta = R C1 wn / 2
# = 0.5, so f3dB = 2.8924 MHz and peaking 3.334 dB (second_order above, by hand).
# C2 = 1 fF puts its pole at 16 GHz; a 10 GHz reference makes the hold 50 ps.
HAND = dict(Kvco_hz_per_v=1e9 / math.pi, A_d=0.5, gm_eff=1e-6, d=1.0, Td=0.0, R=10e3,
            C1=10e-12, C2=1e-15, N=16, f_ref=10e9, Icp=10e-6)


# (a) the sampled model meets the continuous one when the reference is fast ---------

def test_hand_second_order_numbers():
    bw, pk = second_order(0.5, 1e7)
    assert bw == pytest.approx(2.8924e6, rel=1e-4)
    assert pk == pytest.approx(3.334, abs=1e-3)


def test_continuous_estimate_matches_hand_second_order():
    p = loop.check_params(HAND)
    assert loop.ct_gain(p) == pytest.approx(1e3, rel=1e-12)
    bw, pk = loop.ct_bw_peak(p)
    assert bw == pytest.approx(2.8924e6, rel=0.01)
    assert pk == pytest.approx(3.334, abs=0.03)


def test_sampled_matches_hand_second_order_with_fast_reference():
    bw, pk = loop.sampled_bw_peak(loop.check_params(HAND))
    assert bw == pytest.approx(2.8924e6, rel=0.01)
    assert pk == pytest.approx(3.334, abs=0.03)


def test_sampled_approaches_continuous_for_plan_loop():
    # the plan's filter and gain, Td = 0, d = 1, reference 100 x faster than 250 MHz
    p = loop.check_params(dict(PLAN, Td=0.0, d=1.0, gm_eff=PLAN["gm_eff"] * PLAN["d"], f_ref=25e9))
    bw, pk = loop.sampled_bw_peak(p)
    bw_ct, pk_ct = loop.ct_bw_peak(p)
    assert bw == pytest.approx(bw_ct, rel=0.02)
    assert pk == pytest.approx(pk_ct, rel=0.03, abs=0.01)


def test_sampled_delay_matches_continuous_delay():
    # a pulse that starts 2.1 ns late, spread over ~50 edges of a 25 GHz reference,
    # acts as the continuous loop with the pulse centroid's delay
    p = loop.check_params(dict(PLAN, Td=2.1e-9, d=0.5, gm_eff=PLAN["gm_eff"] * PLAN["d"] / 0.5, f_ref=25e9))
    bw, pk = loop.sampled_bw_peak(p)
    bw_ct, pk_ct = loop.ct_bw_peak(p)
    assert bw == pytest.approx(bw_ct, rel=0.02)
    assert pk == pytest.approx(pk_ct, rel=0.03, abs=0.01)


def test_pulse_across_an_edge_keeps_its_charge():
    # 4 ns period, pulse 2.1 .. 5.86 ns: 1.9 ns before the next edge, 1.86 ns after.
    # Charge on C1 and C2 from each piece = its width x 1 A.
    p = loop.check_params(dict(PLAN, Td=2.1e-9))
    A, B, _ = loop.plant(p)
    g = loop.pulse_gammas(A, B, 4e-9, 2.1e-9, 0.94 * 4e-9)
    assert len(g) == 2
    q = [p["C1"] * gm[0, 0] + p["C2"] * gm[1, 0] for gm in g]
    assert q[0] == pytest.approx(1.9e-9, rel=1e-9)
    assert q[1] == pytest.approx(1.86e-9, rel=1e-9)
    later = loop.pulse_gammas(A, B, 4e-9, 6.1e-9, 0.94 * 4e-9)
    assert np.all(later[0] == 0)
    np.testing.assert_allclose(later[1:], g, rtol=1e-12)


def test_continuous_estimate_reproduces_review_figure():
    # design-review.md DR-1, the old pump: K = 6.0e3, R 10 k, C1 30 p, C2 0.3 p, pulse
    # from 0.24 ns over 0.94 T (centroid 2.12 ns): 14.4 MHz and 0.4 dB (continuous estimate).
    p = loop.check_params(dict(PLAN, C1=30e-12, Td=0.24e-9, d=0.94))
    p["gm_eff"] *= 6.0e3 / loop.ct_gain(p)
    bw, pk = loop.ct_bw_peak(p)
    assert loop.ct_delay(p) == pytest.approx(2.12e-9, rel=1e-3)
    assert bw / 1e6 == pytest.approx(14.4, rel=0.03)
    assert pk == pytest.approx(0.4, abs=0.05)


def test_continuous_estimate_reproduces_r6_5():
    # design-review.md R6-5, the pulsed pump: the same K = 6.0e3 with the charge centred
    # 0.3 ns after the sample gives 12.2 MHz, not 14.4
    p = loop.check_params(dict(PLAN, C1=30e-12, Td=0.3e-9 - PLAN["d"] / PLAN["f_ref"] / 2))
    p["gm_eff"] *= 6.0e3 / loop.ct_gain(p)
    assert loop.ct_delay(p) == pytest.approx(0.3e-9, rel=1e-9)
    bw, _ = loop.ct_bw_peak(p)
    assert bw / 1e6 == pytest.approx(12.2, rel=0.01)


def test_plan_gain_is_k0():
    # K = A_d d gm_eff 2 pi Kvco = 0.27 x 1.72 uA/V x 2 pi x 2.3 GHz/V = 6.711e3 /s (R6-5's K0)
    assert loop.ct_gain(loop.check_params(PLAN)) == pytest.approx(6.711e3, rel=1e-3)


def test_pulse_carries_d_times_its_transconductance():
    # one cycle's charge per volt of held error is gm_eff d T whatever d
    p = loop.check_params(PLAN)
    A, B, _ = loop.plant(p)
    T = 1 / p["f_ref"]
    for d in (1 / 12, 1 / 16, 0.5):
        q = dict(p, d=d)
        g = loop.pulse_gammas(A, B, T, q["Td"], d * T)
        u = loop.loop_gain_per_rad(q) / q["A_d"]            # A per volt on the pulse
        charge = sum(q["C1"] * gm[0, 0] + q["C2"] * gm[1, 0] for gm in g) * u
        assert charge == pytest.approx(p["gm_eff"] * d * T, rel=1e-9)


# (b) the helper's damping by hand -----------------------------------------------------

def test_helper_zeta_by_hand():
    # 20 uA, 2.5 k, 40 p, 1.2 GHz/V, N 16: wn^2 = Icp Kvco / (N C1) = 3.75e13,
    # zeta = (R / 2) sqrt(Icp Kvco C1 / N) = 1250 * sqrt(6e-8) = 0.30619
    p = loop.check_params(dict(PLAN, Icp=20e-6, R=2.5e3, C1=40e-12,
                               Kvco_hz_per_v=1.2e9, N=16))
    wn, zeta = loop.helper_wn_zeta(p)
    assert wn == pytest.approx(6.1237e6, rel=1e-4)
    assert zeta == pytest.approx(0.30619, rel=1e-4)
    # 10 uA, 10 k, 15 p, 2.3 GHz/V, N 12: 5000 * sqrt(2.875e-8) = 0.84779
    q = loop.check_params(dict(PLAN, N=12))
    assert loop.helper_wn_zeta(q)[1] == pytest.approx(0.84779, rel=1e-4)


def test_helper_sampled_matches_its_second_order():
    # PFD charge Icp * phi / (2 pi N f_ref) at each edge; fast reference, tiny C2.
    # Icp Kvco / (N C1) = 1e14 -> wn = 1e7; zeta = R C1 wn / 2 = 0.5
    p = loop.check_params(dict(HAND, Icp=16e-6, Kvco_hz_per_v=1e9))
    wn, zeta = loop.helper_wn_zeta(p)
    assert wn == pytest.approx(1e7, rel=1e-9)
    assert zeta == pytest.approx(0.5, rel=1e-9)
    bw, pk = loop.sampled_bw_peak(p, loop="helper")
    assert bw == pytest.approx(2.8924e6, rel=0.01)
    assert pk == pytest.approx(3.334, abs=0.03)


def test_helper_spread_picks_worst_case():
    (zmin, corner, kv, n), (zmax, _, _, _) = loop.helper_spread(
        loop.check_params(PLAN), track_r=False)
    assert (corner, kv, n) == ("ff_cold", 1.7e9, 16)
    assert zmin == pytest.approx(5000 * 0.8 * math.sqrt(0.9 * 10e-6 * 1.7e9 * 15e-12 / 16),
                                 rel=1e-9)
    assert zmax > zmin


# (c) more gain, more bandwidth; the worst is found in either order --------------------

def _with_gain(factor):
    return loop.run(dict(PLAN, gm_eff=PLAN["gm_eff"] * factor))


def test_doubling_gain_raises_bandwidth():
    base, double = _with_gain(1.0), _with_gain(2.0)
    assert double["bw_mhz"] > 1.5 * base["bw_mhz"]
    assert double["bw_ct_mhz"] > 1.5 * base["bw_ct_mhz"]


def test_halving_gain_lowers_bandwidth():
    base, half = _with_gain(1.0), _with_gain(0.5)
    assert half["bw_mhz"] < base["bw_mhz"] / 1.5
    assert half["bw_ct_mhz"] < base["bw_ct_mhz"] / 1.5


def test_worst_is_order_independent():
    low, high = _with_gain(0.8), _with_gain(1.2)
    a, b = loop.worst([low, high]), loop.worst([high, low])
    assert a == b
    assert a["bw_lo_mhz"] == low["bw_mhz"]
    assert a["bw_hi_mhz"] == high["bw_mhz"]
    assert a["peak_max_db"] == max(low["peak_db"], high["peak_db"])
    assert low["peak_db"] != high["peak_db"]


def test_worst_refuses_nothing_and_unstable():
    with pytest.raises(ValueError):
        loop.worst([])
    r = _with_gain(1.0)
    with pytest.raises(ValueError):
        loop.worst([r, dict(r, bw_mhz=math.nan)])


def test_too_much_gain_is_unstable():
    p = loop.check_params(dict(PLAN, gm_eff=PLAN["gm_eff"] * 40))
    assert not loop.is_stable(loop.closed_loop(p))
    bw, pk = loop.sampled_bw_peak(p)
    assert math.isnan(bw) and pk == math.inf


# (d) the phase-step response settles toward zero, with the right sign -----------------

@pytest.mark.parametrize("detector", ["linear", "sin"])
@pytest.mark.parametrize("start", [30.0, -30.0, 90.0])
def test_phase_error_decays(detector, start):
    p = loop.check_params(PLAN)
    t, e = loop.step_response(p, start, cycles=1000, detector=detector)
    assert e[0] == pytest.approx(start)
    assert np.all(np.abs(e[1:6]) < np.abs(e[:5]))         # first cycles move toward zero
    assert np.all(np.sign(e[:6]) == np.sign(start))       # without crossing it yet
    assert abs(e[-1]) < 1e-3 * abs(start)                  # 4 us later: gone
    assert 0.1e-6 < loop.settle_time(t, e) < 1.0e-6


def test_linear_response_is_odd_and_scales():
    p = loop.check_params(PLAN)
    _, a = loop.step_response(p, 10.0, cycles=300, detector="linear")
    _, b = loop.step_response(p, -20.0, cycles=300, detector="linear")
    np.testing.assert_allclose(b, -2 * a, rtol=1e-9, atol=1e-12)


def test_fast_ring_falls_behind_reference_sign():
    # a ring running 1 MHz fast pulls ahead: error = phi_ref - phi_out goes negative,
    # first by 360 deg * 1 MHz * 4 ns = 1.44 deg in one cycle, then is pulled back
    p = loop.check_params(PLAN)
    _, e = loop.step_response(p, 0.0, cycles=2000, detector="linear", f_err_hz=1e6)
    assert e[1] == pytest.approx(-1.44, rel=0.01)
    assert abs(e[-1]) < 1e-3


def test_settle_time_known_sequence():
    t = np.arange(7) * 4e-9
    e = np.array([90.0, 10.0, 2.0, 0.5, -1.5, 0.2, 0.1])
    assert loop.settle_time(t, e) == pytest.approx(5 * 4e-9)
    assert loop.settle_time(t, np.array([0.5, 0.2, 0.1, 0, 0, 0, 0])) == 0.0
    assert loop.settle_time(t, np.array([0.0] * 6 + [2.0])) == math.inf


def test_helper_dead_zone_stops_correction():
    # inside a 60 ps zone (at N 16, 250 MHz: 60 ps = 86.4 output degrees) the PFD is
    # silent and the error stays; outside it the helper pulls it in
    p = loop.check_params(PLAN)
    _, inside = loop.step_response(p, 80.0, cycles=200, loop="helper")
    assert np.all(inside == 80.0)
    _, outside = loop.step_response(p, 300.0, cycles=2000, loop="helper")
    assert abs(outside[-1]) <= 86.4
    assert abs(outside[-1]) < 300.0


# (e) missing or garbled parameters fail ----------------------------------------------

@pytest.mark.parametrize("change", [
    {"R": None},                 # missing
    {"C1": None},
    {"R": -10e3},                # negative
    {"C2": 0.0},
    {"Kvco_hz_per_v": "2.3e9"},  # a string
    {"gm_eff": float("nan")},
    {"A_d": True},
    {"d": 1.5},
    {"Td": -1e-9},
    {"N": 15.5},
    {"Rr": 10e3},                # unknown key
    {"N_range": [16, 12]},
])
def test_bad_parameters_raise(change):
    p = dict(PLAN)
    for k, v in change.items():
        if v is None:
            del p[k]
        else:
            p[k] = v
    with pytest.raises(ValueError):
        loop.run(p)


def test_not_a_mapping_raises():
    with pytest.raises(ValueError):
        loop.check_params([1, 2, 3])


def test_garbled_file_fails_cli(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"R": 10e3,,}')
    with pytest.raises(ValueError):
        loop.load_params(bad)
    res = subprocess.run([sys.executable, "-m", "model.loop", "--params", str(bad)],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0
    assert "bw_mhz" not in res.stdout


def test_cli_prints_figures():
    res = subprocess.run([sys.executable, "-m", "model.loop", "--params",
                          "model/params_plan.json"], cwd=ROOT, capture_output=True,
                         text=True, check=True)
    figs = dict(line.split(" = ") for line in res.stdout.strip().splitlines())
    assert list(figs) == ["bw_mhz", "peak_db", "lock_us", "helper_zeta", "bw_ct_mhz",
                          "peak_ct_db"]
    vals = {k: float(v) for k, v in figs.items()}
    assert 10 < vals["bw_mhz"] < 20 and vals["peak_db"] < 1.5
    # 5000 * sqrt(10 uA * 2.3 GHz/V * 15 pF / 16) = 0.73422
    assert vals["helper_zeta"] == pytest.approx(0.73422, rel=1e-3)


@pytest.mark.parametrize("item", ["Rx=10e3", "R=ten", "R"])
def test_cli_refuses_garbled_override(item):
    res = subprocess.run([sys.executable, "-m", "model.loop", "--params",
                          "model/params_plan.json", "--set", item], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "bw_mhz" not in res.stdout


@pytest.mark.parametrize("td", [0.24e-9, 2.1e-9])
def test_discretization_matches_direct_integration(td):
    # integrate the filter and ring ODE through each piece of each pump pulse and
    # compare the edge samples with the z-domain stepping (linear detector)
    from scipy.integrate import solve_ivp
    p = loop.check_params(dict(PLAN, Td=td))
    A, B, C = loop.plant(p)
    T, g = 1 / p["f_ref"], loop.loop_gain_per_rad(p)
    cycles = 40
    x = np.array([0.0, 0.0, -math.radians(30.0)])
    pulses = []                                  # (t_on, t_off, current)
    err = []
    for k in range(cycles + 1):
        e = -(C @ x)[0]
        err.append(e)
        pulses.append((k * T + td, k * T + td + p["d"] * T, g * e))
        eps = 1e-6 * T
        cuts = sorted({k * T, (k + 1) * T} | {t for a, b, _ in pulses for t in (a, b)
                                            if k * T + eps < t < (k + 1) * T - eps})
        for t0, t1 in zip(cuts[:-1], cuts[1:]):
            i = sum(u for a, b, u in pulses if a <= t0 + eps and t1 <= b + eps)
            sol = solve_ivp(lambda t, y: A @ y + B[:, 0] * i, (t0, t1), x,
                            method="Radau", rtol=1e-10, atol=1e-14)
            assert sol.success
            x = sol.y[:, -1]
    _, model = loop.step_response(p, 30.0, cycles=cycles, detector="linear")
    np.testing.assert_allclose(model, np.degrees(err), rtol=1e-5, atol=1e-5)


@pytest.mark.parametrize("name", ["params_bad_units.json", "params_truncated.json"])
def test_garbled_case_files_fail(name):
    """tests/cases: parameter files in the model bench's format, garbled: both must fail,
    in the loader and in the CLI, and print no figure."""
    path = ROOT / "tests" / "cases" / name
    with pytest.raises(ValueError):
        loop.load_params(path)
    res = subprocess.run([sys.executable, "-m", "model.loop", "--params", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0 and "bw_mhz" not in res.stdout


def test_plan_spread_meets_the_plan():
    # architecture.md R5: the plan's gains, K x0.8-1.2 and the R/C corners: about
    # 11.5-18.9 MHz and at most about 1.05 dB (sampled model)
    p = loop.check_params(PLAN)
    w = loop.worst([loop.run(q) for _, _, q in loop.spread_cases(p)])
    assert w["bw_lo_mhz"] == pytest.approx(11.54, abs=0.05)
    assert w["bw_hi_mhz"] == pytest.approx(18.98, abs=0.05)
    assert w["peak_max_db"] == pytest.approx(1.045, abs=0.01)
