#!/usr/bin/env python3
"""Bench `ring`: the ring's tuning table over the 32 bands and the control window VLO..VHI
(cover_lo_ghz, cover_hi_ghz, overlap_min_pct, and Kvco at 4.0 GHz beside them); at the
corner's 4.0 GHz band and VCTRL, the tap's amplitude and slope (A_d) and one cell's stage
gain (DC transfer with the replica's VBP, bench/ring_gain.sp) and the load's linearity
(incremental R over 10-90 % of VSW: base, band segments 4 and 0, bench/tb_ring_load.sp).

Each point runs from its own operating point and kick, read from 1 ns until at least
three periods agree with themselves (bench/run.py, ring_sweep): a fast band stops at 2 ns,
the slowest at 4 ns or later. ring_split_ppm_max is the largest gap between the frequency
over a read's first and second half: the ring had settled that far."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import measure  # noqa: E402
from bench.run import (BANDS, F_TARGET, BenchError, band_bits, deck, figure, main, read_from,  # noqa: E402
                       ring_sweep, tap_swing, window)

RING_JOBS = 2          # ngspice processes for the ring's 64-point table (CI has 8 cores, 10 bench runs)


def bench_ring(run):
    vlo, vhi, vsw = window(run)
    # Every band at the window's two ends gives coverage and overlap; the bands that hold
    # 4.0 GHz get the window's middle too, for the local Kvco there.
    rows = ring_sweep(run, [(b, v) for b in BANDS for v in (vlo, vhi)], "ring", jobs=RING_JOBS)
    f_at = {(b, v): f for b, v, f, _, _ in rows}
    near = [b for b in BANDS if min(f_at[b, vlo], f_at[b, vhi]) <= F_TARGET <= max(f_at[b, vlo], f_at[b, vhi])]
    if not near:
        raise BenchError("no band holds 4.0 GHz inside the window")
    rows += ring_sweep(run, [(b, (vlo + vhi) / 2) for b in near], "ringmid", jobs=min(RING_JOBS, len(near)))
    table = measure.band_table([(b, v, f) for b, v, f, _, _ in rows])
    cover = measure.coverage(table, vlo, vhi)
    kvco, kvco_rel, band = measure.kvco_at(table, F_TARGET, vlo, vhi)
    vc4, _ = measure.vctrl_at(table, F_TARGET, vlo, vhi)
    # the 4.0 GHz point once more, for the tap's waveform, and one cell's DC gain there
    (_, _, f4, _, t4), = ring_sweep(run, [(band, vc4)], "ring4g")
    wave = measure.read_wrdata(run.dir / "ring4g_000.txt", ["time", "v(p0)", "v(n0)"])
    amp, a_d, _ = tap_swing(wave["time"], wave["v(p0)"] - wave["v(n0)"], read_from(t4))
    gain_log = run.ngspice("ringgain", deck("ring_gain", **band_bits(band), vc=f"{vc4:.5f}"),
                           minutes=2, transient=True)
    # the load's linearity at that VCTRL: the base, the largest and the smallest segment
    load_log = run.ngspice("ringload", deck("tb_ring_load", vc=f"{vc4:.5f}"), minutes=2, transient=True)
    with open(run.dir / "ring_table.csv", "w") as out:
        out.write("band,vctrl_v,f_hz,split_ppm,t_end_ns\n")
        out.writelines(f"{b},{v:.5f},{f:.6e},{s:.1f},{t * 1e9:.3f}\n" for b, v, f, s, t in rows)
    print(f"vlo_v = {vlo:.4f}")
    print(f"vhi_v = {vhi:.4f}")
    print(f"cover_lo_ghz = {cover['cover_lo'] / 1e9:.4f}")
    print(f"cover_hi_ghz = {cover['cover_hi'] / 1e9:.4f}")
    print(f"overlap_min_pct = {cover['overlap_min_pct']:.3f}")
    print(f"kvco_4g_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kvco_4g_per_v = {kvco_rel:.4f}")
    print(f"band_4g = {band}")
    print(f"vctrl_4g_v = {vc4:.4f}")
    print(f"f_4g_ghz = {f4 / 1e9:.4f}")
    print(f"tap_amp_mv = {amp * 1e3:.1f}")
    print(f"tap_ad_v_per_rad = {a_d:.4f}")
    print(f"stage_gain_4g = {figure(gain_log, 'stage_gain'):.3f}")
    print(f"stage_vbp_v = {figure(gain_log, 'gain_vbp'):.4f}")
    for name in ("r_base_dev_pct", "r_seg4_dev_pct", "r_seg0_dev_pct"):
        print(f"{name} = {figure(load_log, name):.1f}")
    print(f"ring_split_ppm_max = {max(abs(s) for _, _, _, s, _ in rows):.1f}")
    print(f"ring_sim_ns = {sum(t for _, _, _, _, t in rows) * 1e9:.1f}")
    print(f"ring_sweep_s = {sum(run.seconds.values()):.1f}")


if __name__ == "__main__":
    main(bench_ring, sys.argv)
