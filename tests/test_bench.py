"""The bench script's netlist code: mismatch copies of the leaves (bench/run.py)."""
import re
from pathlib import Path

import numpy as np
import pytest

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
