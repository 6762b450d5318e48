# ringclock

```
make demo     # the ring's bands and the transistor loop at tt; writes docs/tuning_tt.png, docs/lock_tt.png
make check    # the tests, then the whole sign-off at every corner (what CI runs)
```

ringclock is a 3.0 to 4.0 GHz sub-sampling ring PLL on ASAP7 FinFETs at 0.7 V (+-5%,
-40 to 105 C) that clocks the track-and-hold of a time-interleaved ADC. Reference
250 MHz, N = 12 to 16 in 250 MHz steps. Locked, a sampler reads the ring's differential
waveform at each reference edge and a transconductor pump steers the ring's control
voltage; no divider sits in that path. A frequency-locked helper (TSPC divider, PFD with
a narrow and a wide dead zone, pump) pulls the ring in and hands over. The ring's delay
cell uses the linearized load of Min and Jeong (a diode-connected device beside a series
stack of triode devices, the last gate at VCTRL) with 32 switched bands.

It is a pre-layout design: every analog block is a hand-written ngspice subcircuit of
ASAP7 FinFETs, kit cells, R and C in `ip/`, with stated wire loads on every net;
nothing analog is drawn, and doubled wire loads (wscale = 2) stand in for layout.

```
 REF -->[refbuf]--SMP/SMPB----------+                         (sub-sampling loop)
 200 ohm   |  \--PEN----------+     |
           |                  v     v
           |   [sscp] <-VSP/VSN-[sspd]<--ISO--[isobuf]<--+
           |     | PCODE[4:0], SSEN   |                   |   VCTRL
           |     v                    +->[sscmp]-SSERR    |  +------+
           |   VCTRL --[lpf]--------------------------+---+->[ring: 4 x ring_cell + ring_bias]
           |     ^  FRC, PRE    [vmon]-VCLO/VCHI      |  BAND[4:0]  |
           |     |                                                   +-->[outbuf]--> CLKP/CLKN
           +--REFCK-->[pfd]-UP/DN->[fllcp]  (DZW: narrow/wide)       |    (30 fF each)
                        ^  \FLAG                                     +-->[divbuf]-->[div]--DIVCK (f/N)
                        +---------DIVCK----------------------------------------------+ \-CNTCK (f/8)
```

## Results

Note: the corners now carry wscale = 2 (the locked limits); the table below is still the
last landed CI run at wscale = 1. The CI rehearsal of commit 4c00c34 at wscale = 2 gave
the figures named in signoff/pending (lock_typical 0.7504 deg at tt from the settle run:
behavioural oscillator and divider, other blocks schematic; the loop bench stops at
ss_hot). From `signoff run signoff/ringclock.toml` as CI runs it (`.ci/run` on a clean clone),
every figure from schematic netlists at wscale = 1. The loop rows come from the
specification's two-run scheme (docs/runtime.md): the whole transistor loop takes about
20 s of CPU a nanosecond, so the settling figures come from a run with a behavioural
oscillator and divider fitted to the corner's ring bench (every other block transistors),
and the spur, the power, the divider's count and the correction's sign from ten reference
cycles on transistors alone, started in lock. Rows not in this table (bandwidth, peaking,
cold start, jitter, duty, model agreement, the logic) have no bench yet and stand in
`signoff/pending`.

Figures of the CI run of commit "Pump bench: gm_eff over mc_samples fixed seeds of
threshold mismatch on sscp and bias" (`.ci/run` on a clean clone with an empty HOME,
`signoff run` at all five corners, 62 min 16 s; verdict SIGNOFF OPEN, every miss on
signoff/pending). The CI run of the commit before it ("Settle run: the behavioural divider
drives DIVCK through 1 kohm", 56 min 56 s) gave the same figures for every row it had. The settle runs last
420 ns with steps of 2 ps at most and start the reference at 4 ns; the lock runs last ten
reference cycles. docs/tuning_tt.png and docs/lock_tt.png are drawn from the tt folders of the
earlier of the two runs (`python3 bench/plots.py <run>/build/signoff/ringclock docs`).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| band_low | <= 3.0 GHz | 1.7306 | 1.1554 | 1.3619 | 2.7185 | 2.1653 | schematic, ring bench |
| band_high | >= 4.0 GHz | 5.9812 | 4.6112 | 4.5256 | 9.1475 | 6.5734 | schematic, ring bench |
| band_overlap | >= 3 % | 8.007 | 8.367 | 7.579 | 7.865 | 7.225 | schematic, ring bench |
| (Kvco at 4.0 GHz, GHz/V) | plan 1.7-2.3 | 1.8996 | 1.9648 | 1.6010 | 3.1175 | 1.6938 | schematic, ring bench |
| lock_typical / lock_corners | <= 1.0 deg | 0.7052 | 0.4735 | 1.0127 | 0.4911 | 1.0455 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_frequency | <= 100 ppm | 6.367 | 4.304 | 8.323 | 4.412 | 9.569 | settle run |
| lock_start | >= 45 deg | 92.496 | 85.322 | 103.461 | 94.232 | 88.848 | settle run |
| spur | <= -32 dBc | -73.07 | -81.89 | -65.55 | -66.84 | -87.24 | lock run: schematic, transistors alone |
| power (tt) | <= 20 mW | 2.5256 | 2.1849 | 2.1009 | 2.8285 | 3.2827 | lock run: schematic |
| (divider count in lock) | 16 | 16 | 16 | 16 | 16 | 16 | lock run: schematic |
| (held error shrinks past its peak) | 1 | 1 | 0 (1) | 0 (1) | 1 | 1 | lock run: schematic |
| pump_full_scale | >= 0.45 uA | 0.5109 | 0.3933 | 0.3978 | 0.6521 | 0.6138 | schematic, pump bench |
| pump_gain_mismatch (3 sigma of gm_eff, 30 seeds) | <= 3 % | 158.28 | 227.98 | 123.89 | 214.34 | 115.84 | schematic, pump bench |
| pump_linearity | >= 0.95 | 0.9816 | 0.9639 | 0.9803 | 0.9817 | 0.9855 | schematic, pump bench |

lock_corners is missed at ss_hot (1.0127 degrees) and ff_hot (1.0455 degrees) and stays
on signoff/pending; pump_full_scale is missed at both ss corners and pump_gain_mismatch
at every corner (gm_eff's sigma 39-76 % over 30 seeds of 15 mV threshold mismatch; both
pending too).
(1) The sampler's held error in the ten-cycle lock run: at ss_cold it grows from -1.18 to
-18.72 mV and at ss_hot it swings from -8.34 to +13.25 mV, each largest at the run's last
sample, so the ten cycles do not show it turning. The settle runs at those corners end
4.3 and 8.3 ppm off 4.0 GHz with 0.47 and 1.01 degrees of wander. The lock run is too short
to judge the correction there, and this figure is not a row of the specification.


The blocks' own figures are in docs/blocks.md, the design review's runs in
doc/design_review.rst, the failures met in docs/failures.md.

## Sign-off

The project needs `signoff` (installed on this kind of machine; `signoff help`): it runs
the benches of `signoff/ringclock.toml` at the five corners of the locked limits
(`signoff/ringclock.limits.toml`, a byte copy of the locked file) and holds each figure
to the specification. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list `signoff/pending`,
which CI prints on every run; nothing else is skipped. It also needs ngspice 45 with
the ASAP7 kit under `$PDK_ROOT`, and Python 3.11 with numpy, scipy, control, matplotlib
and pytest (`.ci/run` installs them).

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one block a file (the fifteen leaves), and the parents `ring.sp` and `ringclock.sp`; rules in `ip/README.md` |
| `bench/` | the plain ngspice decks; one script a bench (`ring.py`, `loop.py` with `loop_lock.py` and `loop_settle.py`, `pump.py`) over the shared run module `run.py`; the measurement code `measure.py`; the block decks `tb_*.sp` |
| `model/` | the sampled z-domain loop model (`python3 -m model.loop --params model/params_plan.json`) |
| `tools/` | `devtables.py`: gm/ID and delay tables of the kit's devices (`docs/devtables.md`) |
| `tests/` | pytest: measurement code, model, structural rules of every leaf; `tests/cases/` inputs the project writes |
| `docs/` | datasheet, design review table, failures, run times, plots |
| `signoff/` | the configuration, the locked limits, the open list |
