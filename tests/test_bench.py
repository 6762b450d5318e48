"""The bench script's netlist code: mismatch copies of the leaves (bench/run.py)."""
import re
from pathlib import Path

import numpy as np
import pytest

from bench import measure
from bench import run as rc
from bench.run import BenchError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "mc_cells.spice").read_text()


def draws(text):
    return {m[0]: float(m[1]) for m in re.findall(r"(?m)^(\S+) .* delvtrand=(\S+)$", text)}


def test_mismatch_copies_one_draw_a_finfet_line():
    out = rc.mismatch_copies(NETLIST, ["pair", "ref"], 0.015, np.random.default_rng(7), "m3")
    assert ".subckt pair_m3 A B OUT VB VDD VSS" in out and ".ends pair_m3" in out
    assert ".subckt ref_m3 VB VDD VSS" in out and ".ends ref_m3" in out
    assert "other" not in out                                  # only the cells asked for
    assert set(draws(out)) == {"N1", "N2", "nt", "Np"}        # FinFET lines, any case
    assert out.count("delvtrand") == 4
    assert "R1 VDD OUT {10k*rscale}\n" in out and "C_w_T T 0 {0.2f*wscale}\n" in out
    assert "Xb VB VDD VSS ref_m3\n" in out                    # a call between copied cells
    assert "INVx1_ASAP7_75t_R\n" in out                       # kit cells stay shared


def test_mismatch_copies_fixed_seed_and_sigma():
    a = draws(rc.mismatch_copies(NETLIST, ["pair"], 0.015, np.random.default_rng(1000), "a"))
    b = draws(rc.mismatch_copies(NETLIST, ["pair"], 0.015, np.random.default_rng(1000), "b"))
    c = draws(rc.mismatch_copies(NETLIST, ["pair"], 0.015, np.random.default_rng(1001), "c"))
    assert a == b and a != c
    many = [v for k in range(400)
            for v in draws(rc.mismatch_copies(NETLIST, ["pair"], 0.015, np.random.default_rng(k), "x")).values()]
    assert abs(np.std(many) - 0.015) < 0.0015 and abs(np.mean(many)) < 0.0015   # 1200 draws
    big = draws(rc.mismatch_copies(NETLIST, ["pair"], 0.030, np.random.default_rng(1000), "d"))
    assert big == pytest.approx({k: 2 * v for k, v in a.items()}, abs=2e-6)


def test_mismatch_copies_refuses():
    with pytest.raises(BenchError, match="no subcircuit"):
        rc.mismatch_copies(NETLIST, ["nosuch"], 0.015, np.random.default_rng(0), "m0")
    twice = NETLIST.replace("nmos_lvt nfin=2\nN2", "nmos_lvt nfin=2 delvtrand=0.01\nN2")
    with pytest.raises(BenchError, match="delvtrand already"):
        rc.mismatch_copies(twice, ["pair"], 0.015, np.random.default_rng(0), "m0")


# ---------------------------------------------------------------- the ring bench's read

def tap(f0, slope=0.0, t_stop=4e-9, step=2e-12):
    """A differential tap of 0.3 V whose frequency is f0 + slope t (Hz, Hz/s)."""
    t = np.arange(0.0, t_stop + step / 2, step)
    return t, 0.3 * np.sin(2 * np.pi * (f0 * t + slope * t * t / 2))


def test_ring_read_known_frequency():
    f, split, periods = rc.ring_read(*tap(3.0e9), 1e-9)
    assert f == pytest.approx(3.0e9, rel=2e-6)
    assert abs(split) < 2 and periods == 8                 # rises at 1.0, 1.33, ... 3.67 ns
    assert rc.ring_settled((f, split, periods))


def test_ring_read_sees_a_ring_still_settling():
    # 1000 ppm/ns upward: the halves' centres sit (last - first edge) / 2 apart
    t, v = tap(2.0e9, slope=2.0e9 * 1e-3 / 1e-9)
    f, split, periods = rc.ring_read(t, v, 1e-9)
    edges = 1e-9 + np.arange(periods + 1) * 0.5e-9       # about: a 2 GHz ring from 1 ns
    assert split == pytest.approx(1e3 * 1e9 * (edges[-1] - edges[0]) / 2, rel=0.05)
    assert not rc.ring_settled((f, split, periods))
    assert not rc.ring_settled((f, 0.0, rc.RING_PERIODS - 1))     # too few periods read
    assert rc.ring_settled((f, -rc.RING_SPLIT_PPM, rc.RING_PERIODS))


def test_ring_read_refuses_garbled_input():
    t, v = tap(3.0e9)
    with pytest.raises(measure.MeasureError, match="need 2"):
        rc.ring_read(*tap(1.0e9, t_stop=2.5e-9), 1e-9)           # 1.5 ns of 1 GHz: one period
    with pytest.raises(measure.MeasureError, match="need 2"):
        rc.ring_read(t, np.zeros_like(v), 1e-9)                  # a ring that does not oscillate
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        rc.ring_read(t, bad, 1e-9)
    back = t.copy()
    back[900] = back[899] - 1e-12
    with pytest.raises(measure.MeasureError, match="increasing"):
        rc.ring_read(back, v, 1e-9)
    with pytest.raises(measure.MeasureError, match="against"):
        rc.ring_read(t, v[:-1], 1e-9)


def test_bias_nodes_reads_the_blocks_own_nets(tmp_path):
    from bench import run as brun
    got = brun.bias_nodes()
    assert {"pbm", "rs", "su"} <= set(got)                  # the reference and its start-up
    assert not {"vlo", "vmid", "vhi", "vsw", "vbn", "vdd", "vss", "0"} & set(got)   # ports, rails
    sub = tmp_path / "bias.sp"
    sub.write_text(".subckt bias VLO VMID VHI VSW VBN VDD VSS\nR1 VDD A {1k}\nNa VBN A VSS VSS nmos_lvt nfin=1\n"
                   "C1 A VSS 1f $ a comment\n.ends\n")
    assert brun.bias_nodes(sub) == ["a"]
    assert brun.bias_ic({"xbias.a": 0.25, "vbn": 0.3}, "xpll.") == ".ic v(xpll.vbn)=0.30000 v(xpll.xbias.a)=0.25000"
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt bias VLO VMID VHI VSW VBN VDD VSS\nR1 VDD\n.ends\n")
    with pytest.raises(brun.BenchError):
        brun.bias_nodes(bad)
    bad.write_text("* no subcircuit here\n")
    with pytest.raises(brun.BenchError):
        brun.bias_nodes(bad)
    with pytest.raises(brun.BenchError):
        brun.bias_ic({})


def test_ring_read_window_slides_only_past_five_ns():
    from bench import run as brun
    assert brun.read_from(2e-9) == brun.RING_FROM == 1e-9
    assert brun.read_from(5e-9) == 1e-9
    assert brun.read_from(8e-9) == pytest.approx(4e-9)
    assert brun.read_from(16e-9) == pytest.approx(12e-9)
    assert brun.RING_LOOKS == sorted(brun.RING_LOOKS)


def test_ngspice_batch_judges_the_run(tmp_path):
    import os
    from bench import run as brun
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\necho RINGCLOCK DONE\n.endc\n.end\n"
    (tmp_path / "good.sp").write_text(good)
    assert "RINGCLOCK DONE" in brun.ngspice_batch(tmp_path, "good", dict(os.environ), minutes=1)
    (tmp_path / "short.sp").write_text(good.replace("echo RINGCLOCK DONE\n", ""))
    with pytest.raises(brun.BenchError, match="did not finish"):
        brun.ngspice_batch(tmp_path, "short", dict(os.environ), minutes=1)
    (tmp_path / "bad.sp").write_text(good.replace("R2 b 0 1k", "R2 b 0 xyz"))
    with pytest.raises(brun.BenchError):
        brun.ngspice_batch(tmp_path, "bad", dict(os.environ), minutes=1)
