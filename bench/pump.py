#!/usr/bin/env python3
"""Bench `pump`: the pump's full-scale current and linearity at code 16, and the spread
of its gain over mismatch seeds of sscp and bias."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench.run import BenchError, deck, figure, main, mismatch_copies  # noqa: E402


def bench_pump(run):
    """sscp at code 16 (bench/tb_sscp.sp, DC): the current at +-0.3 V and the linearity at
    +-0.25 V (about +-A_d): the second review's case that the pump must stay linear to the
    sampler's swing, so that handover's frequency error is inside the loop's pull-in."""
    text = deck("tb_sscp")
    text = re.sub(r"(?im)^\.endc\s*$", "echo RINGCLOCK DONE\n.endc", text, count=1)
    log = run.ngspice("pump", text, minutes=20)
    ifp, ifm = figure(log, "ifs_code16_p300mV_uA"), figure(log, "ifs_code16_m300mV_uA")
    lin = min(figure(log, "lin_ratio_p250mV"), figure(log, "lin_ratio_m250mV"))
    if ifp <= 0 or ifm >= 0:
        raise BenchError(f"pump current has the wrong sign: {ifp} uA at +0.3 V, {ifm} uA at -0.3 V")
    print(f"gm16_ua_per_v = {figure(log, 'gm_eff_code16_uA_per_V'):.4f}")
    print(f"fs_min_ua = {min(ifp, -ifm):.4f}")
    print(f"lin_min = {lin:.4f}")
    pump_mismatch(run)


# ---------------------------------------------------------------- the pump's gain under mismatch

MC_SEED0 = 1000        # seed k draws from numpy's default_rng(MC_SEED0 + k): fixed, the same at every corner


def pump_mismatch(run):
    """The second review's case R2-1: sscp's gain at code 16 for $SIGNOFF_MC_SAMPLES fixed
    seeds of threshold mismatch on sscp and bias (bias sets VBN), beside the matched pump,
    in one DC sweep (+-10 mV, as tb_sscp.sp's gm_eff). The loop budget holds gm x R to
    +-3 %; R does not move with mismatch, so the gain's spread is gm's."""
    samples = int(os.environ.get("SIGNOFF_MC_SAMPLES", "0"))
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT", "nan"))
    if samples < 2 or not sigma > 0:
        raise BenchError(f"pump mismatch: SIGNOFF_MC_SAMPLES {samples} and SIGNOFF_SIGMA_VT {sigma} "
                         "do not make a mismatch run")
    netlist = run.netlist.read_text()
    copies = [mismatch_copies(netlist, ["sscp", "bias"], sigma, np.random.default_rng(MC_SEED0 + k), f"m{k}")
              for k in range(samples)]
    (run.dir / "pump_mc_cells.spice").write_text(
        "* sscp and bias with one threshold draw a FinFET line (written by bench/pump.py)\n"
        + "".join(copies))
    # bench/tb_sscp.sp's sources and its matched pump (code 16, VCTRL 0.35 V), with one copy
    # of bias and sscp a seed on the same inputs and a VCTRL source of its own
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc[ \t]*\n", "", deck("tb_sscp"), count=1)
    extra = [".include pump_mc_cells.spice"]
    for k in range(samples):
        extra += [f"Xbm{k} VLOm{k} VMIDm{k} VHIm{k} VSWm{k} VBNm{k} VDD 0 bias_m{k}",
                  f"Xpm{k} VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCm{k} VBNm{k} VDD 0 sscp_m{k}",
                  f"Vom{k} VCm{k} 0 {{vc}}"]
    meters = {"nom": "Vout", **{f"m{k}": f"Vom{k}" for k in range(samples)}}
    extra += [".control", "dc Vd -0.01 0.01 0.01"]
    for tag, meter in meters.items():                  # gm_eff as tb_sscp.sp takes it, uA/V
        extra += [f"let i{tag} = i({meter})*1e6", f"meas dc ip{tag} FIND i{tag} AT=0.01",
                  f"meas dc im{tag} FIND i{tag} AT=-0.01", f"let g{tag} = (ip{tag}-im{tag})/0.02",
                  f"echo gm_{tag} = $&g{tag}"]
    extra += ["echo RINGCLOCK DONE", ".endc"]
    text = re.sub(r"(?im)^\.end\s*$", "\n".join(extra) + "\n.end", text, count=1)
    log = run.ngspice("pump_mc", text, minutes=10)
    gm = {tag: figure(log, f"gm_{tag}") for tag in meters}
    nominal = gm.pop("nom")
    if not nominal > 0:
        raise BenchError(f"pump mismatch: the matched pump's gain is {nominal} uA/V")
    rel = np.array(list(gm.values())) / nominal - 1
    print(f"gm16_mc_nominal_ua_per_v = {nominal:.4f}")
    print(f"gm16_mc_samples = {samples}")
    print(f"gm16_mc_sigma_pct = {100 * np.std(rel, ddof=1):.3f}")
    print(f"gm16_mc_3sigma_pct = {300 * np.std(rel, ddof=1):.3f}")
    print(f"gm16_mc_min_pct = {100 * rel.min():.3f}")
    print(f"gm16_mc_max_pct = {100 * rel.max():.3f}")


if __name__ == "__main__":
    main(bench_pump, sys.argv)
