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

Figures of the CI rehearsal of commit 22c1d71 (`.ci/run` on a clean clone with shared
beside it and an empty HOME, `signoff run signoff/ringclock.toml` at the five corners of
the locked limits, every corner at wscale = 2: doubled wire loads stand in for layout),
written from that run's folder by `python3 tools/results_table.py
build/signoff/ringclock`. The tree has moved since (signoff/pending holds the newer
figures with their runs): sscmp's S-reference divider is in megohm now (the table's 102 W
was that slip; the lock run reads about 2.5 mW), the trim's KA_NOM is 2943 (the model rows
at tt, ss_cold, ff_cold and ff_hot in the CI run of commit 6706b61: bandwidth 8.53-19.12
MHz), the model bench runs at ss_cold and ff_cold and stops at ss_hot, and the settle run
steps at 3 ps at both ff corners (ff_cold's lock rows met). "-" is a corner with no value
in the rehearsal. Every row not met stands in `signoff/pending` with its reason. power
and lock_typical are judged at tt alone (their other cells are the same runs' printed
figures); cold_start_mismatch prints inf where a seed never locks.

The loop rows come from the specification's two-run scheme (doc/runtime.md): the
settle run has a behavioural oscillator and divider fitted to the corner (every other
block transistors, 400 ns from 90 degrees, 5 ps steps, 3 ps at ff); the lock run is ten reference
cycles of the whole loop on transistors alone (3 ps steps), started in lock from a step.
The model rows come from the model bench: the blocks that set the loop measured on the
schematic at the corner, the trim as rtl/bw_trim.sv runs it, model/loop.py's sampled
loop, and the cold start through the RTL in Icarus at the corner's gains; its mismatch
rows take 30 fixed seeds of 15 mV a FinFET line.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| band_low | <= 3.0 GHz | 1.6136 | 1.1845 | 1.2493 | 2.5167 | 1.9225 | schematic, ring bench |
| band_high | >= 4.0 GHz | 6.1555 | 4.685 | 4.6558 | 9.4507 | 6.9547 | schematic, ring bench |
| band_overlap | >= 3.0 % | 7.598 | 10.795 | 6.6 | 7.959 | 4.455 | schematic, ring bench |
| bandwidth_low | >= 10.0 MHz | 17.4453 | - | 19.3083 | - | 11.1800 | model (block gains from the schematic) |
| bandwidth_high | <= 20.0 MHz | 23.2261 | - | 24.4882 | - | 22.8088 | model (block gains from the schematic) |
| peaking | <= 1.5 dB | 0.6232 | - | 0.5527 | - | 0.9190 | model (block gains from the schematic) |
| cold_start | <= 5.0 us | 4.4760 | - | 4.1840 | - | 4.9240 | model (block gains from the schematic) |
| bandwidth_mismatch_low | >= 10.0 MHz | 0.0000 | - | 0.0000 | - | 0.0000 | model (block gains from the schematic) |
| bandwidth_mismatch_high | <= 20.0 MHz | 41.1041 | - | 28.1111 | - | 25.3947 | model (block gains from the schematic) |
| peaking_mismatch | <= 1.5 dB | 0.6371 | - | 0.5531 | - | 0.8776 | model (block gains from the schematic) |
| cold_start_mismatch | <= 5.0 us | inf | - | inf | - | inf | model (block gains from the schematic) |
| jitter | <= 4.0 ps | - | - | - | - | - | noise |
| jitter_stretch | <= 3.0 ps | - | - | - | - | - | noise |
| spur | <= -32.0 dBc | -29.56 | -26.69 | -27.74 | - | - | lock run: schematic, transistors alone |
| spur_stretch | <= -35.0 dBc | -29.56 | -26.69 | -27.74 | - | - | lock run: schematic, transistors alone |
| duty_low | >= 47.0 % | - | - | - | - | - | duty |
| duty_high | <= 53.0 % | - | - | - | - | - | duty |
| power | <= 20.0 mW | 102085.8148 | 76777.4687 | 76777.3433 | - | - | lock run: schematic, transistors alone |
| lock_typical | <= 1.0 deg | 0.4576 | 0.4141 | 0.5961 | - | - | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_corners | <= 1.0 deg | 0.4576 | 0.4141 | 0.5961 | - | - | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_frequency | <= 100.0 ppm | 4.280 | 3.878 | 5.588 | - | - | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_start | >= 45.0 deg | 80.542 | 73.287 | 75.788 | - | - | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_settled | <= 1.0 deg | 0.6348 | 0.7173 | 0.9057 | - | - | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_count | <= 0 cycles | 0 | 0 | 0 | - | - | lock run: schematic, transistors alone |
| lock_sign | >= 1 | -1 | -1 | -1 | - | - | lock run: schematic, transistors alone |
| model_agreement | <= 20.0 % | 4670.48 | 1442.52 | 1430.26 | - | - | model against the lock run (schematic) |
| logic_bench | <= 0 cases | 0.0 | - | - | - | - | RTL, logic bench |
| logic_cases | >= 6 cases | 16.0 | - | - | - | - | RTL, logic bench |
| logic_routed | <= 0 violations | - | - | - | - | - | flow |
| logic_setup | >= 0.0 ns | - | - | - | - | - | flow |
| logic_hold | >= 0.0 ns | - | - | - | - | - | flow |
| ring_stage_gain | >= 2.3 | 3.352 | 3.399 | 2.402 | 4.637 | 2.767 | schematic, ring bench |
| ring_tap_amplitude | mV | 268.0 | 253.9 | 239.5 | 282.4 | 268.0 | schematic, ring bench |
| ring_tap_slope | V/rad | 0.2587 | 0.245 | 0.2364 | 0.2616 | 0.2616 | schematic, ring bench |
| pump_full_scale | >= 0.45 uA | 0.5057 | 0.4352 | 0.3672 | 0.6739 | 0.5958 | schematic, pump bench |
| pump_gain_mismatch | <= 3 % | 51.954 | 92.784 | 33.652 | 65.41 | 22.977 | schematic, pump bench |
| pump_linearity | >= 0.95 | 0.9744 | 0.9952 | 0.9719 | 0.9862 | 0.9585 | schematic, pump bench |
| pump_offset_null | <= 10 % | 0.835 | 1.753 | 1.137 | 1.649 | 1.231 | schematic, pump bench |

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
