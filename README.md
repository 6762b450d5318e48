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

From `signoff run signoff/ringclock.toml` as CI runs it (`.ci/run` on a clean clone),
every figure from schematic netlists at wscale = 1. The loop rows come from the
specification's two-run scheme (docs/runtime.md): the whole transistor loop takes about
20 s of CPU a nanosecond, so the settling figures come from a run with a behavioural
oscillator and divider fitted to the corner's ring bench (every other block transistors),
and the spur, the power, the divider's count and the correction's sign from ten reference
cycles on transistors alone, started in lock. Rows not in this table (bandwidth, peaking,
cold start, jitter, duty, model agreement, the logic) have no bench yet and stand in
`signoff/pending`.

RESULTS_TABLE

The blocks' own figures are in docs/blocks.md, the design review's runs in
docs/design-review.md, the failures met in docs/failures.md.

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
| `bench/` | the plain ngspice decks, the one bench script `ringclock.py` (benches `ring` and `loop`), the measurement code `measure.py`, the block decks `tb_*.sp` |
| `model/` | the sampled z-domain loop model (`python3 -m model.loop --params model/params_plan.json`) |
| `tools/` | `devtables.py`: gm/ID and delay tables of the kit's devices (`docs/devtables.md`) |
| `tests/` | pytest: measurement code, model, structural rules of every leaf; `tests/cases/` inputs the project writes |
| `docs/` | datasheet, design review table, failures, run times, plots |
| `signoff/` | the configuration, the locked limits, the open list |
