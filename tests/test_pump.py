"""bench/pump.py's measurement code on signals with known answers."""
import numpy as np
import pytest

from bench import measure, pump
from tools import crossings
from bench.run import BenchError

T = pump.T_CYC


def test_window_averages_of_a_pulse_train():
    """1 uA for 0.25 ns in each 4 ns cycle, then 3 uA: averages 62.5 nA and 187.5 nA."""
    t = np.linspace(0, 2 * T, 8001)
    i = np.where((t % T > 1.9e-9) & (t % T < 2.15e-9), 1e-6, 0.0)
    i[t >= T] *= 3
    avg = pump.window_averages(t, i, [0, 1])
    assert avg == pytest.approx([62.5e-9, 187.5e-9], rel=1e-2)


def test_window_averages_reject_a_cycle_outside_the_run_and_bad_time():
    t = np.linspace(0, T, 101)
    with pytest.raises(measure.MeasureError):
        pump.window_averages(t, np.zeros_like(t), [1])
    with pytest.raises(measure.MeasureError):
        pump.window_averages(t[::-1], np.zeros_like(t), [0])
    with pytest.raises(measure.MeasureError):
        pump.window_averages(t, np.zeros(5), [0])


def test_zero_crossing_both_orders_and_flat():
    assert pump.zero_crossing(0.28, -1.0, 0.33, 4.0) == pytest.approx(0.29)
    assert pump.zero_crossing(0.33, 4.0, 0.28, -1.0) == pytest.approx(0.29)
    with pytest.raises(measure.MeasureError):
        pump.zero_crossing(0.28, 1.0, 0.33, 1.0)


def test_nearest_zero_picks_the_smaller_current_in_either_order():
    assert pump.nearest_zero([127, 128, 129], [-3e-9, 1e-9, 5e-9]) == ((128, 1e-9), True)
    assert pump.nearest_zero([129, 128, 127], [5e-9, -1e-9, -3e-9]) == ((128, -1e-9), True)
    # zero not between two neighbouring codes: the edge wins but is flagged
    assert pump.nearest_zero([10, 11, 12], [9e-9, 6e-9, 3e-9]) == ((12, 3e-9), False)
    with pytest.raises(measure.MeasureError):
        pump.nearest_zero([5, 5], [1.0, 2.0])


def test_pwl_steps_at_cycle_starts():
    text = pump.pwl([0, 0.7, 0.7])
    assert text.startswith("PWL(0 0 ")
    assert f"{T:.6e} 0 {T + pump.T_EDGE:.6e} 0.7" in text
    with pytest.raises(BenchError):
        pump.pwl([])


def test_bits_and_range():
    assert pump.bits(128, 8) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert pump.bits(19, 5) == [1, 1, 0, 0, 1]
    with pytest.raises(BenchError):
        pump.bits(256, 8)


KIT = """* kit
.subckt PM_INVx1_ASAP7_75t_R%A vss 22 10
c1 22 vss 0.01f
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
.ends
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
M0 a b c d nmos_rvt W=1e-08 nfin=1
.ends
"""


def test_kit_cells_renames_devices_and_drops_w():
    out = "\n".join(crossings.kit_cells(["INVx1_ASAP7_75t_R"], KIT))
    assert "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in out
    assert "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3" in out
    assert "W=" not in out and "BUFx2" not in out
    assert out.index(".subckt PM_INVx1_ASAP7_75t_R%A") < out.index(".subckt INVx1_ASAP7_75t_R")
    with pytest.raises(SystemExit):
        crossings.kit_cells(["NAND9_ASAP7_75t_R"], KIT)


def test_schedules_name_every_cycle_once():
    for sched in (pump.nominal_schedule(), pump.compliance_schedule()):
        tags = [t for t, _ in sched]
        assert len(tags) == len(set(tags))
        assert all(0 <= c["code"] < 32 and 0 <= c["onull"] < 256 for _, c in sched)


def test_sweep_zero_finds_one_crossing_in_either_direction():
    v = np.linspace(-0.4, 0.4, 161)
    assert pump.sweep_zero(v, 2e-6 * (v - 0.2875)) == pytest.approx(0.2875)
    assert pump.sweep_zero(v, -2e-6 * (v + 0.2925)) == pytest.approx(-0.2925)
    # a current that keeps its sign: unmeasured, not a number
    assert pump.sweep_zero(v, 1e-6 + 0 * v) is None
    with pytest.raises(measure.MeasureError):
        pump.sweep_zero(v, np.sin(20 * v) + 0.1)
    with pytest.raises(measure.MeasureError):
        pump.sweep_zero(v, v[:5])


def test_read_sweep_reads_and_rejects(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(vout)\n -4.0e-01 -1e-6\n -3.95e-01 -0.9e-6\n -3.9e-01 -0.8e-6\n")
    v, i = pump.read_sweep(good)
    assert list(v) == pytest.approx([-0.4, -0.395, -0.39]) and i[0] == pytest.approx(-1e-6)
    for text in (" v-sweep i(vout)\n 0.1 1\n 0.2\n 0.3 1\n", " v-sweep i(vout)\n 0.1 1\n 0.2 x\n 0.3 1\n",
                 " v-sweep i(vout)\n 0.2 1\n 0.1 1\n 0.3 1\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            pump.read_sweep(bad)
    with pytest.raises(measure.MeasureError):
        pump.read_sweep(tmp_path / "none.txt")


def test_groups_keep_every_pump_once_with_the_matched_one_first():
    tags = ["nom"] + [f"m{k}" for k in range(30)]
    parts = pump.groups(tags)
    assert parts[0][0] == "nom"
    assert [t for p in parts for t in p] == tags
    assert all(0 < len(p) <= pump.GROUP for p in parts)
    assert pump.groups(["nom"]) == [["nom"]]
