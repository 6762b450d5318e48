"""The logic bench's plant (bench/logic_tb/plant.py) against closed forms, and the bench
script's refusals (bench/logic.py). The cocotb run itself is the signoff bench `logic`."""
import json
import math

import pytest

from bench import logic as bench_logic
from bench.logic_tb import plant as P

IDLE = dict(nsel=4, band=20, pcode=16, ssen=0, fllen=0, dzw=0, frc=0, pre=0, cnten=0,
            pcal=0, psgn=0, onull=128, thr=96)     # THR 96: T = 32 VDD / 128 = 0.7 x 0.25 V


@pytest.fixture
def p():
    return P.load()


def run(pl, o, cycles):
    flags, tog = [], []
    for k in range(cycles):
        _, _, _, flag, t = pl.cycle(o)
        flags.append(flag)
        tog += [(k * pl.T + x, lvl) for x, lvl in t]
    return flags, tog


def test_band_centres_geometric(p):
    fc = P.band_centres(p)
    assert fc[0] == pytest.approx(2.0e9) and fc[31] == pytest.approx(6.0e9)
    r = [b / a for a, b in zip(fc, fc[1:])]
    assert max(r) == pytest.approx(min(r)) == pytest.approx(3 ** (1 / 31))
    assert P.band_centres(dict(p, ring_scale=0.0)) == [0.0] * 32


@pytest.mark.parametrize("band", [3, 20])
def test_cntck_counts_f_over_8(p, band):
    """CNTCK rising edges over 32 reference cycles at VMID: f/8 * 32 T (+-1)."""
    pl = P.Plant(p)
    _, tog = run(pl, dict(IDLE, band=band, cnten=1), 32)
    rises = sum(1 for _, lvl in tog if lvl == 1)
    want = P.count_window(P.band_centres(p)[band], 32, p["f_ref"])
    assert abs(rises - want) <= 1
    assert want == pytest.approx(4 * P.band_centres(p)[band] / p["f_ref"])
    times = [t for t, lvl in tog if lvl == 1]                  # period 8 / f
    assert (times[-1] - times[0]) / (len(times) - 1) == pytest.approx(8 / P.band_centres(p)[band], rel=1e-6)
    pl2 = P.Plant(p)
    assert run(pl2, dict(IDLE, band=band, cnten=0), 8)[1] == []  # held while CNTEN is low


@pytest.mark.parametrize("nsel", [0, 4])
def test_divider_edges_and_pfd_sign(p, nsel):
    """DIVCK = f / N: the divided edge drifts against REFCK at f/N - f_ref; a slow ring
    (helper on) gets UP charge, a fast one DN, each in its own direction."""
    n = 12 + nsel
    for band, sign in ((10, +1), (31, -1)):                    # 3.0 GHz-ish slow/fast for N
        f = P.band_centres(p)[band]
        if (f < n * p["f_ref"]) != (sign > 0):
            continue
        pl = P.Plant(p)
        v0 = pl.v2
        run(pl, dict(IDLE, band=band, nsel=nsel, fllen=1), 6)
        assert (pl.v2 - v0) * sign > 0


@pytest.mark.parametrize("nsel", [0, 4])
def test_divider_count_closed_form(p, nsel):
    """After 100 reference cycles at VMID the divider holds (f 100 T) mod N ring cycles."""
    pl = P.Plant(p, div_offset=0.0)
    run(pl, dict(IDLE, band=20, nsel=nsel), 100)
    cycles = P.band_centres(p)[20] * 100 / p["f_ref"]
    assert pl.dacc == pytest.approx(cycles % (12 + nsel), abs=1e-6)
    assert pl.ph == pytest.approx(cycles % 1.0, abs=1e-6)


def test_sampler_and_sserr(p):
    """sscmp at THR 96 (T = 0.175 V): SSERR outside +-T, CMPA above T, SGN above 0."""
    pl = P.Plant(p)
    pl.ph = -0.25 % 1.0                      # output a quarter cycle behind: e = +pi/2
    assert pl.phase_error_rad() == pytest.approx(math.pi / 2)
    assert pl.held() == pytest.approx(p["A_d"] * p["peak_ratio"])
    sserr, *_ = pl.cycle(IDLE)
    assert sserr == 1
    pl.ph = 0.25                              # ahead: e = -pi/2
    assert pl.held() == pytest.approx(-p["A_d"] * p["peak_ratio"])
    h = 1e-6
    assert (pl.wave(h) - pl.wave(-h)) / (2 * h) == pytest.approx(p["A_d"], rel=1e-6)  # slope A_d
    for deg, want in ((35.0, 0), (-35.0, 0), (55.0, 1), (-55.0, 1)):   # T near 0.65 A_d
        pl.ph = (-deg / 360) % 1.0
        assert pl.cycle(IDLE)[0] == want
        assert pl.cmpa == int(deg > 0 and want) and pl.sgn == int(deg > 0)
    # a comparator offset moves both thresholds, SGN has its own
    q = P.Plant(dict(p, cmp_offset_v=0.05, sgn_offset_v=0.02))
    for deg, sserr, cmpa, sgn in ((40.0, 0, 0, 1), (-35.0, 1, 0, 0), (53.0, 0, 0, 1),
                                  (70.0, 1, 1, 1), (3.0, 0, 0, 0)):
        q.ph = (-deg / 360) % 1.0
        assert (q.cycle(IDLE)[0], q.cmpa, q.sgn) == (sserr, cmpa, sgn), deg
    q.ph = (-70 / 360) % 1.0
    q.cycle(dict(IDLE, thr=127))                  # T = 0.345 V: above the peak
    assert q.cmpa == 0


def test_pump_curve_interpolates_and_saturates(p):
    q = P.check(dict(json.loads(P.DEFAULT_PARAMS.read_text()),
                     pump_curve_v=[-0.3, 0.0, 0.2], pump_curve_a=[-0.5e-6, 0.1e-6, 0.3e-6]))
    pl = P.Plant(q)
    assert pl.pump16(-0.15) == pytest.approx(-0.2e-6)
    assert pl.pump16(0.1) == pytest.approx(0.2e-6)
    assert pl.pump16(0.5) == pytest.approx(0.3e-6) and pl.pump16(-1.0) == pytest.approx(-0.5e-6)
    d = P.Plant(p)                             # default: the tt shape times gm_eff
    assert d.pump16(0.25) == pytest.approx(0.98 * p["gm_eff"] * 0.25)
    assert d.pump16(-0.3) == pytest.approx(-0.969 * p["gm_eff"] * 0.3)
    assert d.pump16(1.0) == d.pump16(0.3)


def test_filter_keeps_charge(p):
    """The sub-sampling pump's charge per cycle lands on C1 + C2: i d T each cycle."""
    pl = P.Plant(p)
    pl.ph = -0.1 % 1.0
    q0 = pl.C1 * pl.v1 + pl.C2 * pl.v2
    o = dict(IDLE, ssen=1, pcode=16)
    i = pl.pump16(pl.held())
    pl.cycle(o)
    q1 = pl.C1 * pl.v1 + pl.C2 * pl.v2
    assert q1 - q0 == pytest.approx(i * p["d"] / p["f_ref"], rel=1e-6)
    pl2 = P.Plant(p)
    pl2.ph = 0.1                                # the other sign: charge leaves
    q0 = pl2.C1 * pl2.v1 + pl2.C2 * pl2.v2
    i = pl2.pump16(pl2.held()) * 31 / 16
    pl2.cycle(dict(o, pcode=31))
    assert pl2.C1 * pl2.v1 + pl2.C2 * pl2.v2 - q0 == pytest.approx(i * p["d"] / p["f_ref"], rel=1e-6)


@pytest.mark.parametrize("frc, pre, pcal, tap", [
    (1, 0, 0, "vlo"), (2, 0, 0, "vhi"), (3, 0, 0, "vmid"),     # lpf: 01 VLO, 10 VHI, 11 VMID
    (1, 1, 0, "vmid"), (0, 1, 1, "vmid"),                      # PRE over all
    (3, 0, 1, None), (0, 0, 0, None)])                         # PCAL over FRC; released
def test_lpf_decode(p, frc, pre, pcal, tap):
    """FRC, PRE and PCAL as ip/lpf.sp decodes them: a force holds VCTRL on its tap and the
    ring runs there, C1 keeps its charge; PRE puts both plates at VMID."""
    pl = P.Plant(p)
    pl.v1, pl.v2 = 0.30, 0.40
    o = dict(IDLE, frc=frc, pre=pre, pcal=pcal, cnten=1)
    _, tog = run(pl, o, 32)
    if tap is None and not pcal:
        assert pl.v1 == pytest.approx(pl.v2, abs=2e-3)           # released: R joins them
        return
    if pcal and not pre:
        assert (pl.v1, pl.v2) == (0.30, 0.40)                    # parked
        return
    v = getattr(pl, tap)
    assert pl.v2 == v
    assert pl.v1 == (v if pre else 0.30)
    f = P.Plant(p).ring_lin(IDLE["band"], v)[0]
    rises = sum(1 for _, lvl in tog if lvl == 1)
    assert abs(rises - P.count_window(f, 32, p["f_ref"])) <= 1


@pytest.mark.parametrize("early", [40e-12, 65e-12, 100e-12, 300e-12])
def test_pfd_dead_zone(p, early):
    """Ring at 16 f_ref, divided edge `early` before each REFCK edge: a DN pulse of that
    width. Inside the narrow zone (60 ps) or within the 10 ps runt past it: no charge and
    no FLAG; beyond: charge -Icp (early - 60 ps) at the edge, and FLAG."""
    pl = P.Plant(p)
    pl.freq_scale = 16 * p["f_ref"] / P.band_centres(p)[20]
    pl.dacc = early * 16 * p["f_ref"]            # the last divided edge `early` before t = 0
    pl.dn = -early                               # ... opened DN
    o = dict(IDLE, band=20, nsel=4)
    q0 = pl.C1 * pl.v1 + pl.C2 * pl.v2
    _, _, _, flag, _ = pl.cycle(dict(o, fllen=1))
    q1 = pl.C1 * pl.v1 + pl.C2 * pl.v2
    beyond = early - p["dz_narrow_s"]
    on = beyond > p["pfd_min_pulse_s"]
    assert flag == int(on)
    assert q1 - q0 == pytest.approx(-p["Icp"] * beyond if on else 0.0, rel=1e-6, abs=1e-22)
    _, _, _, flag_wide, _ = pl.cycle(dict(o, fllen=1, dzw=1))   # 0.675 ns: inside
    assert flag_wide == int(early > p["dz_wide_s"] + p["pfd_min_pulse_s"])


def test_vmon_window(p):
    pl = P.Plant(p)
    for v, lo, hi in ((0.35, 0, 0), (0.225, 1, 0), (0.235, 0, 0), (0.475, 0, 1), (0.465, 0, 0)):
        pl.v1 = pl.v2 = v
        _, vclo, vchi, _, _ = pl.cycle(IDLE)
        assert (vclo, vchi) == (lo, hi)


def rtl_count(pl, o, cycles):
    """freq_count's count over `cycles` at f/2: K = 8 (CNTCK rises) + u1 - u0, u = {~CNTCK,
    CNTQ1, CNTQ0}, count K / 2 (rtl/freq_count.sv), from the plant's chain."""
    def u():
        ck, q1, q0 = pl.chain()
        return 4 * (1 - ck) + 2 * q1 + q0
    u0 = u()
    _, tog = run(pl, dict(o, cnten=1), cycles)
    rises = sum(1 for _, lvl in tog if lvl == 1)
    run(pl, dict(o, cnten=0), 1)                  # the chain holds
    return (8 * rises + u() - u0) // 2


@pytest.mark.parametrize("start", [0.0, 2.7, 5.3])
def test_chain_count_at_f_over_2(p, start):
    """The logic's count from CNTCK's edges and the low bits is f/2 over the window, to one
    count, from any held state of the chain; a held chain gives no edges."""
    pl = P.Plant(p)
    pl.cacc = start
    pl.cntck = pl.chain()[0]
    f = P.band_centres(p)[20]
    assert abs(rtl_count(pl, IDLE, 8) - f / 2 * 8 / p["f_ref"]) < 1
    assert abs(rtl_count(pl, IDLE, 48) - f / 2 * 48 / p["f_ref"]) < 1
    held = pl.chain()
    assert run(pl, IDLE, 5)[1] == [] and pl.chain() == held


def test_pcal_pair_and_ka_nom(p):
    """The trim's pair over 128 cycles at +-VDD/7 into Rcal (330 k): D is f/2 of the nodes'
    difference, d gm (2 VDD/7) Rcal Kvco / 2 x 128 T, and KA_NOM (rtl/bw_trim.sv) is A D
    for K0 = 6.7e3 /s: (K0 / 2 pi)(128 / 7) Rcal (128 / f_ref)."""
    def pair(q, code=16):
        out = []
        for psgn in (1, 0):
            pl = P.Plant(q)
            pl.freq_scale = 4.0e9 / P.band_centres(q)[20]
            out.append(rtl_count(pl, dict(IDLE, band=20, pcal=1, psgn=psgn, pcode=code), 128))
        return out[0] - out[1]
    pl = P.Plant(p)
    dv = pl.cal_node(1) - pl.cal_node(0)
    assert dv == pytest.approx(p["pcal_gain"] * p["d"] * 0.98 * p["gm_eff"] * 2 * 0.1 * 330e3,
                               rel=1e-6)
    kv = pl.ring_lin(20, pl.vmid)[1] * 4.0e9 / P.band_centres(p)[20]
    want = dv * kv / 2 * 128 / p["f_ref"]
    assert abs(pair(p) - want) <= 1
    assert abs(pair(p, 24) - want * 24 / 16) <= 1.5
    ka = 6.7e3 / (2 * math.pi) * 128 / 7 * 330e3 * 128 / 250e6     # peak A_d, chord the locked gain
    assert P.KA_NOM == round(47.752 * 80.71 * 6.7e3 / 8774)          # the tt blocks (model.ka_nom)
    assert P.KA_NOM == pytest.approx(ka * p["peak_ratio"] * p["pcal_gain"], rel=0.005)


def test_garbled_parameters_fail(p):
    raw = json.loads(P.DEFAULT_PARAMS.read_text())
    with pytest.raises(P.PlantError, match="missing"):
        P.check({k: v for k, v in raw.items() if k != "A_d"})
    with pytest.raises(P.PlantError, match="unknown"):
        P.check(dict(raw, nosuch=1.0))
    with pytest.raises(P.PlantError, match="differ in length"):
        P.check(dict(raw, pump_curve_v=[0.0, 0.1], pump_curve_a=[0.0, 1e-7, 2e-7]))
    with pytest.raises(P.PlantError, match="rise"):
        P.check(dict(raw, pump_curve_v=[0.1, 0.0], pump_curve_a=[0.0, 1e-7]))
    with pytest.raises(P.PlantError, match="go together"):
        P.check(dict(raw, pump_curve_v=[0.0, 0.1]))
    with pytest.raises(P.PlantError, match="finite"):
        P.check(dict(raw, ring_scale="fast"))


def test_bench_script_refuses(tmp_path, capsys):
    assert bench_logic.main(["--case", "nosuch"]) == 2
    assert bench_logic.main(["--params", str(tmp_path / "missing.json")]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert bench_logic.main(["--params", str(bad)]) == 1
    assert bench_logic.main(["--n", "20", "--case", "cold_start"]) == 2
    with pytest.raises(ValueError):
        bench_logic.cold_start({"A_d": 0.25}, 16)
    assert set(bench_logic.CASES) >= {"reset_xz", "cold_start_n12", "cold_start_n16",
                                      "cal_fail_dead_ring", "cal_fail_out_of_band"}


def test_pfd_zones_default_to_the_plan_where_unmeasured():
    """The model bench's file has no pfd zones; the model's default of 0 would make the
    wide zone flag every edge and drop the sub-sampling loop at once (doc/failures.md)."""
    raw = json.loads((P.ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    assert "dz_wide_s" not in raw
    q = P.check(raw)
    assert (q["dz_narrow_s"], q["dz_wide_s"]) == (P.PFD_ZONES["dz_narrow_s"], P.PFD_ZONES["dz_wide_s"])
    plan = json.loads(P.DEFAULT_PARAMS.read_text())
    with pytest.raises(P.PlantError, match="zones"):
        P.check(dict(plan, dz_wide_s=0.0))
    with pytest.raises(P.PlantError, match="zones"):
        P.check(dict(plan, dz_narrow_s=0.7e-9))


def test_rtl_ka_nom_is_the_plants(tmp_path):
    import re
    sv = (P.ROOT / "rtl" / "bw_trim.sv").read_text()
    assert int(re.search(r"parameter int KA_NOM\s*=\s*(\d+)", sv).group(1)) == P.KA_NOM
    bad = tmp_path / "bw_trim.sv"
    bad.write_text(sv.replace(f"KA_NOM = {P.KA_NOM}", "KA_NOM = nominal"))
    with pytest.raises(P.PlantError):
        P.rtl_parameter("KA_NOM", bad)


def test_measured_ring_from_the_model_bench():
    """A model bench file runs the plant on its measured ring: f at VMID of a measured
    band, the band's points, and a local gain near the measured one at 3 and 4 GHz."""
    raw = json.loads((P.ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    q = P.check(raw)
    pl = P.Plant(q)
    assert (pl.vlo, pl.vmid, pl.vhi) == tuple(raw["_window_v"])
    for b, v, f in raw["_ring_points"]:
        assert pl.ring_hz(b, v) == pytest.approx(f, rel=1e-9)
    fc = P.band_centres(q)
    assert fc[19] == pytest.approx(math.sqrt(fc[18] * fc[20]))          # log-linear between
    for n in (12, 16):
        b = raw["_band_by_n"][str(n)]
        v = pl.vctrl_for(b, n * q["f_ref"])
        assert v == pytest.approx(raw["_vctrl_by_n"][str(n)], abs=0.012)
        assert pl.ring_hz(b, v) == pytest.approx(n * q["f_ref"], rel=1e-9)
    b12 = raw["_band_by_n"]["12"]
    k12 = pl.ring_lin(b12, pl.vctrl_for(b12, 3e9))[1]
    pts = sorted((v, f) for b, v, f in raw["_ring_points"] if b == b12)
    chord = [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(pts, pts[1:])
             if f0 <= 3e9 <= f1]                        # the file's own points about 3 GHz
    assert chord and k12 == pytest.approx(chord[0], rel=1e-6)
    with pytest.raises(P.PlantError, match="ring_points"):
        P.check(dict(raw, _ring_points=[[17, 0.2, 3.9e9], [17, 0.35, 4.0e9]]))


def test_pump_offset_and_gain_code_from_the_model_bench():
    """A seed's file: the pump's curve is zero at _v_offset, its gain at code 16 is
    gm_eff 16 / _pcode, and the held wave's amplitude puts A_d's slope at the offset."""
    seeds = json.loads((P.ROOT / "tests" / "cases" / "model_params_mc_tt.json").read_text())
    s = next(x for x in seeds if "_miss" not in x and abs(x["_v_offset"]) > 0.05)
    q = P.check(s)
    pl = P.Plant(q)
    v0 = s["_v_offset"]
    assert pl.pump16(v0) == pytest.approx(0.0, abs=1e-15)
    h = 1e-3
    slope = (pl.pump16(v0 + h) - pl.pump16(v0 - h)) / (2 * h)     # the tt shape: chord 0.98 to 0.25 V
    assert slope == pytest.approx(0.98 * s["gm_eff"] * 16 / s["_pcode"], rel=1e-6)
    assert pl.amp == s["A_d"]                  # the held wave's crossing slope
    plan = P.load()
    assert P.Plant(plan).amp == plan["A_d"] and P.Plant(plan).v0 == 0.0


def test_offset_null_shifts_the_pump(p):
    """ONULL (offset binary, 128 none, 2.5 mV a step) moves the pump's zero: a +100 mV
    offset nulled by ONULL = 168, a -60 mV one by ONULL = 104; the settled phase follows."""
    for v0, code in ((0.1, 168), (-0.06, 104)):
        pl = P.Plant(dict(p, pump_offset_v=v0))
        assert pl.pump16(0.0) != pytest.approx(0.0, abs=1e-9)
        pl.cycle(dict(IDLE, onull=code))
        assert pl.pump16(0.0) == pytest.approx(0.0, abs=1e-15)
        assert pl.cal_node(1) + pl.cal_node(0) == pytest.approx(2 * pl.vmid, abs=1e-6)
        assert pl.settled_phase_deg() == pytest.approx(0.0, abs=1e-6)
        pl.cycle(dict(IDLE, onull=code - 4))      # 10 mV short of the null
        assert pl.settled_phase_deg() == pytest.approx(math.degrees(math.asin(0.01 / p["A_d"])),
                                                       rel=1e-3)


def test_seeds_refuses_garbled_files(tmp_path):
    bad = tmp_path / "mc.json"
    bad.write_text("{}")
    assert bench_logic.main(["--seeds", str(bad)]) == 1
    assert bench_logic.main(["--seeds", str(tmp_path / "missing.json")]) == 1
    assert bench_logic.main(["--seeds", str(bad), "--jobs", "0"]) == 2
    only_misses = tmp_path / "misses.json"
    only_misses.write_text(json.dumps([{"_seed": 0, "_miss": "seed 0: cal_fail"}]))
    res = bench_logic.seeds(only_misses, 16)
    assert res[0][0] == 0 and math.isinf(res[0][1]) and "cal_fail" in res[0][2]
    with pytest.raises(bench_logic.LogicError, match="ring"):
        bench_logic.seeds(only_misses, 16, ring_from=P.DEFAULT_PARAMS)


def test_gm_code_from_the_model_bench_in_memory_or_in_file():
    raw = json.loads((P.ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    assert P.check(raw)["gm_code"] == min(raw["_pcodes_by_n"]["16"])
    mem = dict(raw, _pcodes_by_n={int(k): v for k, v in raw["_pcodes_by_n"].items()})
    assert P.check(mem)["gm_code"] == min(raw["_pcodes_by_n"]["16"])


def test_cold_starts_in_one_run_match_single_runs():
    """Many cold starts in one simulator run (the model bench's entry): each starts from
    reset with its own plant, so a job after another gives the time it gives alone. (The
    committed corner files are the old design's, A_d 0.05-0.17 V/rad, below the trim's
    codes; the plan's gains and a variant stand in.)"""
    tt = json.loads(P.DEFAULT_PARAMS.read_text())
    hot = dict(tt, A_d=0.28, Kvco_hz_per_v=2.0e9, pump_offset_v=0.05)
    alone = bench_logic.cold_start(tt, 16)
    both = bench_logic.cold_starts([(hot, 12), (tt, 16)])
    assert both[1] == pytest.approx(alone, abs=1e-9) and math.isfinite(alone)
    assert math.isfinite(both[0])
    with pytest.raises(ValueError):
        bench_logic.cold_starts([(tt, 16), ({"A_d": 0.25}, 16)])   # garbled: fails before the run


def test_settle_follows_the_null_steps():
    """The bench's settled phase (cases.Bench.settle) moves with each re-null step: a
    phase that steps 0.6 degree with the null is settled from where it entered 1 degree,
    and a step in the run's last cycles is judged before it."""
    from bench.logic_tb import cases as C
    b = object.__new__(C.Bench)
    err = [10.0 * 0.97 ** k for k in range(300)] + [0.6] * 400
    nd = [0.0] * 300 + [0.6] * 400
    b.tr = {"err": err, "null_deg": nd}
    ref, k = b.settle()
    assert ref == pytest.approx(0.6) and k == next(i for i, e in enumerate(err) if e < 1.0)
    b.tr = {"err": [0.0] * 600 + [0.6] * 50, "null_deg": [0.0] * 600 + [0.6] * 50}
    ref, k = b.settle()
    assert ref == pytest.approx(0.0) and k == 0
    b.tr = {"err": [0.0] * 600 + [1.5] * 400, "null_deg": [0.0] * 1000}   # not the null's
    assert b.settle()[1] == 600
    assert b.end() == 1000
    b.tr = {"null_deg": [0.0] * 900 + [0.6] * 100}
    assert b.end() == 900 and b.end(quiet=50) == 1000
