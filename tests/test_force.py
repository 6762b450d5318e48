"""bench/force.py's trace reading, read times, deck lines and figures on known inputs."""
from types import SimpleNamespace

import pytest

from bench import force
from bench.run import BenchError

C11P = force.Code(3, 1, 0)   # FRC 11 with PRE
C11 = force.Code(3, 0, 0)
C01 = force.Code(1, 0, 0)


def trace(rows, end=True):
    """Testbench lines from (path, state, frc, pre, pcal) rows."""
    lines = [f"force {p} {k + 1} {s} {f} {pr} {pc}" for k, (p, s, f, pr, pc) in enumerate(rows)]
    return "\n".join(lines + (["force end"] if end else [])) + "\n"


def full(frc="11"):
    """Every path of PATHS: dead (reset, PRE x3, BAND x2, FAIL), restart, live."""
    return ([("dead", "RESET", frc, 1, 0)] + [("dead", "PRE", frc, 1, 0)] * 3
            + [("dead", "BAND", frc, 0, 0)] * 2 + [("dead", "FAIL", frc, 0, 0)] * 2
            + [("restart", "BAND", frc, 0, 0), ("restart", "FAIL", frc, 0, 0)]
            + [("live", "PRE", frc, 1, 0)] * 3 + [("live", "BAND", frc, 0, 0), ("live", "TRIM", "00", 0, 1)])


def test_parse_trace_reads_codes():
    records = force.parse_trace(trace(full("01")))
    assert records[1] == force.Record("dead", 2, "PRE", force.Code(1, 1, 0))
    assert records[-1].code == force.Code(0, 0, 1)


@pytest.mark.parametrize("text", [
    "force dead 1 PRE 1x 1 0\nforce end\n",        # an X on frc
    "force dead 1 PRE 01 z 0\nforce end\n",        # a Z on pre
    "force dead 1 PRE 01 1\nforce end\n",          # a field missing
    "force dead 1 PRE 01 1 0\nVCD info: dumpfile\nforce end\n",
    "force dead 1 PRE 01 1 0\n",                   # no end: the run did not finish
    "force end\nforce dead 1 PRE 01 1 0\n",        # a line past the end
])
def test_parse_trace_refuses(text):
    with pytest.raises(BenchError):
        force.parse_trace(text)


def test_codes_by_state_sorts_codes_and_leaves_reset_and_trim_out():
    rows = full()
    rows[5] = ("dead", "BAND", "01", 0, 0)
    codes = force.codes_by_state(force.parse_trace(trace(rows)))
    assert codes == {"PRE": [C11P], "BAND": [C01, C11], "FAIL": [C11]}


@pytest.mark.parametrize("drop", [("dead", "FAIL"), ("restart", "BAND"), ("live", "PRE")])
def test_codes_by_state_refuses_a_state_never_reached(drop):
    rows = [r for r in full() if (r[0], r[1]) != drop]
    with pytest.raises(BenchError, match=drop[1]):
        force.codes_by_state(force.parse_trace(trace(rows)))


def test_dwell_counts_whole_stretches_only():
    records = force.parse_trace(trace(full()))
    assert force.dwell(records, "PRE") == 3
    assert force.dwell(records, "BAND") == 1          # restart's one cycle
    for state in ("FAIL", "TRIM"):                    # each stretch runs to its path's end
        with pytest.raises(BenchError, match="never ends"):
            force.dwell(records, state)
    assert force.read_cycles(records) == {"PRE": 3, "BAND": 8, "FAIL": 8}


def test_sim_points_one_deck_run_a_code_and_start():
    codes = {"PRE": [C11P], "BAND": [C11], "FAIL": [C11]}
    points = force.sim_points(codes, {"PRE": 24, "BAND": 8, "FAIL": 8})
    assert points == [(C11, 0.6, (8,)), (C11, 0.1, (8,)), (C11P, 0.6, (8, 24)), (C11P, 0.1, (8, 24))]


def test_control_sets_the_code_and_reads_at_the_cycles():
    lines = force.control([(force.Code(2, 1, 0), 0.1, (8, 24))])
    text = "\n".join(lines)
    for want in ("alterparam f1=1", "alterparam f0=0", "alterparam pr=1", "alterparam pc=0",
                 "alterparam vs=0.1", "set num_threads=1", "echo RINGCLOCK DONE"):
        assert want in lines, want
    assert f"tran 1p {force.T_CODE + 24 * force.T_REF + 0.5e-9:.5e} 0 5e-12" in lines
    assert f"meas tran p0_8_vctrl FIND v(VCTRL) AT={force.T_CODE + 8 * force.T_REF:.5e}" in lines
    assert f"meas tran p0_24_vmid FIND v(VMID) AT={force.T_CODE + 24 * force.T_REF:.5e}" in lines
    assert "v(xlpf.PLATE)" in text
    assert lines[0] == ".control" and lines[-1] == ".endc"


def volts_of(vctrl, vmid=0.35, vlo=0.21, vhi=0.49):
    return {"vctrl": vctrl, "vlo": vlo, "vmid": vmid, "vhi": vhi, "plate": 0.35}


def test_point_volts_reads_meas_lines_and_refuses_a_missing_one():
    points = [(C11, 0.6, (8,))]
    log = "\n".join(f"p0_8_{n} = {v} at= 3.301e-08" for n, v in volts_of(0.351).items())
    assert force.point_volts(log, points)[(C11, 0.6, 8)]["vctrl"] == pytest.approx(0.351)
    with pytest.raises(BenchError, match="p0_8_plate"):
        force.point_volts(log.replace("p0_8_plate", "other"), points)


def test_figures_take_the_meant_tap_worst_start_and_state():
    codes = {"PRE": [C11P], "BAND": [C01], "FAIL": [C01]}
    reads = {"PRE": 24, "BAND": 8, "FAIL": 8}
    volts = {(C01, 0.6, 8): volts_of(0.21), (C01, 0.1, 8): volts_of(0.2101),
             (C11P, 0.6, 8): volts_of(0.36), (C11P, 0.1, 8): volts_of(0.34),
             (C11P, 0.6, 24): volts_of(0.351), (C11P, 0.1, 24): volts_of(0.3498, vmid=0.3496)}
    got = dict(force.figures(codes, reads, volts))
    assert got["frc_band"] == 1 and got["pre_pre"] == 1 and got["codes_fail"] == 1
    assert got["read_pre_cycles"] == 24
    assert got["err_band_mv"] == pytest.approx(140.0)          # VLO, not the VMID meant
    assert got["err_pre_mv"] == pytest.approx(1.0)
    assert got["err_pre_at8_mv"] == pytest.approx(10.0)
    assert got["vctrl_err_mv"] == pytest.approx(140.0)
    assert [n for n, _ in force.figures(codes, reads, volts)][-1] == "vctrl_err_mv"


def test_figures_name_a_second_code():
    codes = {"PRE": [C11P], "BAND": [C01, C11], "FAIL": [C11]}
    volts = {(c, v, 8): volts_of(0.35) for c in (C01, C11, C11P) for v in force.STARTS_V}
    got = dict(force.figures(codes, {"PRE": 8, "BAND": 8, "FAIL": 8}, volts))
    assert got["codes_band"] == 2 and got["frc_band"] == 1 and got["frc_band_2"] == 3
    assert "err_pre_at8_mv" not in got


def test_rtl_trace_runs_the_logic(tmp_path):
    """The testbench on rtl/ as it stands: every path reaches its states, PRE's length is the
    logic's N_PRE less the half cycle of the reset's release."""
    records = force.parse_trace(force.rtl_trace(SimpleNamespace(dir=tmp_path)))
    codes = force.codes_by_state(records)
    assert all(len(c) == 1 for c in codes.values())
    assert codes["PRE"][0].pre == 1 and codes["BAND"][0].pre == 0
    assert codes["BAND"] == codes["FAIL"]
    assert force.dwell(records, "PRE") == 24


def test_rtl_trace_fails_on_a_build_error(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "x.sv").write_text("module x; syntax error here\nendmodule\n")
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "force_tb.sv").write_text("module force_tb; endmodule\n")
    monkeypatch.setattr(force, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="build: exit"):
        force.rtl_trace(SimpleNamespace(dir=tmp_path))
