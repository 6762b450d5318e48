"""bench/tb_sscmp_mc.py: the offset deck it writes for one seed."""
import re

import numpy as np

from bench import tb_sscmp_mc as mc
from bench.run import mismatch_copies
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_deck_bisects_each_comparator():
    text = mc.deck("sscmp_m3", 0.7, 6, 0.048)
    assert "X vsp vsn pen hi 0 0 0 0 0 0 sserr cmpa sgn vdd 0 sscmp_m3" in text
    for name in mc.NAMES:
        assert f"let {name} = 1000*((lo + hi)/2 + dh)" in text
    assert text.count("while it lt 6") == 3
    assert text.count("tran 2p 0.7n 0 2p") == 3
    assert "let lo = -0.048" in text and "let hi = 0.048" in text
    # a bare > or < in a control line is a redirection in ngspice, not a comparison
    control = text.split(".control", 1)[1]
    assert not re.search(r"(?m)^\s*(if|while|let)\b[^\n]*[<>]", control)
    assert text.rstrip().endswith(".end") and "RINGCLOCK DONE" in text


def test_seed_copies_draw_every_finfet_line_of_sscmp():
    ip = re.sub(r"(?m)\s+\$.*$", "", (ROOT / "ip" / "sscmp.sp").read_text())
    a = mismatch_copies(ip, ["sscmp"], 0.015, np.random.default_rng(mc.MC_SEED0), "m0")
    finfets = len(re.findall(r"(?m)^N\S+ .* nfin=\d+$", ip))
    assert a.count("delvtrand=") == finfets > 0
    assert ".subckt sscmp_m0 VSP VSN PEN THR6" in a
