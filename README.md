# ringclock

```
make demo     # the ring's bands and the transistor loop at tt; writes doc/tuning_tt.png, doc/lock_tt.png
make check    # the tests, then the whole sign-off at every corner (what CI runs)
```

Both make their own Python environment (build/venv, with numpy, scipy, control,
matplotlib, pytest and cocotb) when it is missing and put it first on the benches' PATH;
they need ngspice, Icarus Verilog, `signoff` and the kit under $PDK_ROOT on the machine.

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
 REF -->[refbuf]--SMP/SMPB---------------+                    (sub-sampling loop)
 200 ohm   |  \--PEN (one ring period)--+ |
           |                           v v
           |   [sscp] <---VSP/VSN-----[sspd]<----tap P0/N0------+
           |     | PCODE, ONULL, PCAL      |                     |   VCTRL
           |     v                         +->[sscmp]-SSERR,CMPA,SGN  +------+
           |   VCTRL --[lpf]---------------------------------+---+->[ring: 4 x ring_cell + ring_bias]
           |     ^  FRC, PRE, PCAL   [vmon]-VCLO/VCHI        |  BAND[4:0]  |
           |     |                                                        +-->[outbuf]--> CLKP/CLKN
           +--REFCK-->[pfd]-UP/DN->[fllcp]  (DZW: narrow/wide)            |    (30 fF each)
                        ^  \FLAG                                          +-->[divbuf]--CK-->[div]--DIVCK (f/N)
                        +---------DIVCK-----------------------------------------------------+ \-CNTQ0/CNTQ1/CNTCK (f/2, f/4, f/8)
```

## Results

Figures of the CI rehearsal of commit 7548c6e (`.ci/run` on a clean clone with shared
beside it and an empty HOME, `signoff run signoff/ringclock.toml` at the five corners of
the locked limits, every corner at wscale = 2: doubled wire loads stand in for layout;
SIGNOFF OPEN, 463.7 CPU-minutes, 77 minutes on 8 cores; the rehearsal of 2545d7d gave the
same figures in 427.3), written from that run's folder by
`python3 tools/results_table.py build/signoff/ringclock`. "-" is a row with no bench yet.
Every row not met stands in `signoff/pending` with its reason. power and lock_typical are
judged at tt alone (their other cells are the same runs' printed figures);
cold_start_mismatch prints inf where a seed never locks.

The loop rows come from the specification's two-run scheme (doc/runtime.md): the
settle run has a behavioural oscillator and divider fitted to the corner (every other
block transistors, 400 ns from 90 degrees, 5 ps steps, 3 ps at ff); the lock run is ten reference
cycles of the whole loop on transistors alone (3 ps steps), started in lock from a step.
The model rows come from the model bench: the blocks that set the loop measured on the
schematic at the corner, the trim as rtl/bw_trim.sv runs it, model/loop.py's sampled
loop, and the cold start through the RTL in Icarus at the corner's gains; its mismatch
rows take 30 fixed seeds of 15 mV a FinFET line. force_tap puts the codes the logic (RTL
in Icarus) drives in PRE, band search and FAIL on lpf with the bias block (schematic).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| band_low | <= 3.0 GHz | 1.6136 | 1.1845 | 1.2493 | 2.5167 | 1.9225 | schematic, ring bench |
| band_high | >= 4.0 GHz | 6.1555 | 4.685 | 4.6558 | 9.4507 | 6.9547 | schematic, ring bench |
| band_overlap | >= 3.0 % | 7.598 | 10.795 | 6.6 | 7.959 | 4.455 | schematic, ring bench |
| bandwidth_low | >= 10.0 MHz | 11.9519 | 12.9746 | 13.6524 | 8.8168 | 9.0406 | model (block gains from the schematic) |
| bandwidth_high | <= 20.0 MHz | 15.2341 | 16.3373 | 16.6262 | 13.8236 | 16.7885 | model (block gains from the schematic) |
| peaking | <= 1.5 dB | 0.7951 | 0.6128 | 0.6877 | 1.2803 | 1.0698 | model (block gains from the schematic) |
| cold_start | <= 5.0 us | 4.304 | 4.668 | 4.316 | 4.308 | 4.944 | model (block gains from the schematic) |
| bandwidth_mismatch_low | >= 10.0 MHz | 11.3364 | 10.4928 | 12.683 | 0.0 | 9.1973 | model (block gains from the schematic) |
| bandwidth_mismatch_high | <= 20.0 MHz | 19.8906 | 21.8289 | 21.577 | 20.1735 | 20.3408 | model (block gains from the schematic) |
| peaking_mismatch | <= 1.5 dB | 0.825 | 0.7069 | 0.721 | 1.3901 | 1.0572 | model (block gains from the schematic) |
| cold_start_mismatch | <= 5.0 us | 5.3880 | 6.4240 | 5.8600 | inf | 5.0920 | model (block gains from the schematic) |
| jitter | <= 4.0 ps | - | - | - | - | - | noise |
| jitter_stretch | <= 3.0 ps | - | - | - | - | - | noise |
| spur | <= -32.0 dBc | -29.56 | -26.69 | -27.74 | -32.35 | -31.59 | lock run: schematic, transistors alone |
| spur_stretch | <= -35.0 dBc | -29.56 | -26.69 | -27.74 | -32.35 | -31.59 | lock run: schematic, transistors alone |
| duty_low | >= 47.0 % | - | - | - | - | - | duty |
| duty_high | <= 53.0 % | - | - | - | - | - | duty |
| power | <= 20.0 mW | 2.4815 | 2.2952 | 2.1698 | 2.5443 | 3.0836 | lock run: schematic, transistors alone |
| lock_typical | <= 1.0 deg | 0.4575 | 0.4144 | 0.5961 | 0.3349 | 0.4510 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_corners | <= 1.0 deg | 0.4575 | 0.4144 | 0.5961 | 0.3349 | 0.451 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_frequency | <= 100.0 ppm | 4.279 | 3.88 | 5.588 | 3.242 | 4.27 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_start | >= 45.0 deg | 80.519 | 73.311 | 75.788 | 78.599 | 75.642 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_settled | <= 1.0 deg | 0.6347 | 0.7173 | 0.9057 | 0.2889 | 0.4988 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_count | <= 0 cycles | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | lock run: schematic, transistors alone |
| lock_sign | >= 1 | -1.0 | -1.0 | -1.0 | -1.0 | -1.0 | lock run: schematic, transistors alone |
| model_agreement | <= 20.0 % | 4668.23 | 1433.41 | 1430.28 | 11490.18 | 54713.87 | model against the lock run (schematic) |
| logic_bench | <= 0 cases | 0.0 | - | - | - | - | RTL, logic bench |
| logic_cases | >= 6 cases | 16.0 | - | - | - | - | RTL, logic bench |
| logic_routed | <= 0 violations | - | - | - | - | - | flow |
| logic_setup | >= 0.0 ns | - | - | - | - | - | flow |
| logic_hold | >= 0.0 ns | - | - | - | - | - | flow |
| ring_stage_gain | >= 2.3 | 3.352 | 3.399 | 2.402 | 4.637 | 2.767 | schematic, ring bench |
| ring_tap_amplitude | mV | 268.0 | 253.9 | 239.5 | 282.4 | 268.0 | schematic, ring bench |
| ring_tap_slope | V/rad | 0.2587 | 0.245 | 0.2364 | 0.2616 | 0.2616 | schematic, ring bench |
| pump_full_scale | >= 0.45 uA | 0.5057 | 0.4352 | 0.3672 | 0.6739 | 0.5958 | schematic, pump bench |
| pump_gain_mismatch | <= 3 % | 52.002 | 92.899 | 33.695 | 65.391 | 22.997 | schematic, pump bench |
| pump_linearity | >= 0.95 | 0.9744 | 0.9952 | 0.9719 | 0.9862 | 0.9585 | schematic, pump bench |
| pump_offset_null | <= 10 % | 0.902 | 1.751 | 1.152 | 1.47 | 1.182 | schematic, pump bench |
| force_tap | <= 5 mV | 0.755 | 2.02 | 1.143 | 0.663 | 0.755 | schematic (lpf, bias) and RTL, force bench |

Not built yet (signoff/pending): the noise bench (jitter), the duty bench, the logic's
layout (flow).

The blocks' own figures are in doc/blocks.md, the design review's runs in
doc/design_review.rst, the failures met in doc/failures.md.

## Sign-off

The project needs `signoff` (installed on this kind of machine; `signoff help`): it runs
the benches of `signoff/ringclock.toml` at the five corners of the locked limits
(`signoff/ringclock.limits.toml`, a byte copy of the locked file) and holds each figure
to the specification. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list `signoff/pending`,
which CI prints on every run; nothing else is skipped. It also needs ngspice 45 with
the ASAP7 kit under `$PDK_ROOT`, and Python 3.11; the Python packages go into build/venv
(`make venv`, which make check, make demo and `.ci/run` run first).

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one block a file (the fourteen leaves), and the parents `ring.sp` and `ringclock.sp`; rules and ports in `ip/README.md` |
| `bench/` | the plain ngspice decks; one script a bench (`ring.py`, `loop.py` with `loop_lock.py` and `loop_settle.py`, `pump.py`, `model_bench.py`, `logic.py` with `logic_tb/`) over the shared run module `run.py`; the measurement code `measure.py`; the block decks `tb_*.sp` |
| `rtl/` | the logic (synthesisable SystemVerilog, one module a file); ports, registers and the start-up sequence in `rtl/README.md` |
| `model/` | the sampled z-domain loop model (`python3 -m model.loop --params model/params_plan.json`) |
| `tools/` | `devtables.py`: gm/ID and delay tables of the kit's devices (`doc/devtables.md`); `results_table.py`: the table below from a sign-off run's folder; `crossings.py`: the corner crossings (`make crossings`); `drift.py`: the temperature drift a lock holds (doc/datasheet.md) |
| `tests/` | pytest: measurement code, model, structural rules of every leaf; `tests/cases/` inputs the project writes |
| `doc/` | the one documents folder: datasheet, blocks' figures, design review table (`design_review.rst`), failures, run times, plots |
| `signoff/` | the configuration, the locked limits, the open list |
