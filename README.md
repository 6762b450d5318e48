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

Figures of the CI run of commit 0bf82d3 ("pending from the final tree's bench runs",
`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/ringclock.toml` at the
five corners of the locked limits, every corner at wscale = 2: doubled wire loads stand
in for layout), written from that run's folder by `python3 tools/results_table.py
build/signoff/ringclock`. That run ended SIGNOFF FAIL: the ring bench stopped at ss_hot
and ff_hot on its own settling gate (a point read from 1 ns still drifting at 8 ns), so
the band rows had no value there. The next commit (89422bc) reads a late point's last 4
ns and looks on to 16 ns; the cells marked * are from `signoff sim signoff/ringclock.toml
ring --corner ss_hot|ff_hot` on that commit (schematic), and the same command at tt,
ss_cold and ff_cold gave the CI run's figures exactly. No whole CI run has been made of
89422bc. Every row not met stands in `signoff/pending` with its reason; "-" is a corner
with no value. power and lock_typical are judged at tt alone (their other cells are the
same runs' printed figures); cold_start_mismatch prints inf where a seed never locks.

The loop rows come from the specification's two-run scheme (docs/runtime.md): the
settle run has a behavioural oscillator and divider fitted to the corner (every other
block transistors, 420 ns from 90 degrees, 5 ps steps); the lock run is ten reference
cycles of the whole loop on transistors alone (3 ps steps), started in lock from a
-15 degree step after a phase part that runs until the ring's frequency has settled. The
model rows come from the model bench: the blocks that set the loop measured on the
schematic at the corner, the trim as rtl/bw_trim.sv runs it, model/loop.py's sampled
loop, and the cold start through the RTL in Icarus around the plant at the corner's
gains; its mismatch rows take 30 fixed seeds of 15 mV a FinFET line.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| band_low | <= 3.0 GHz | 1.6774 | 1.1226 | 1.3153* | 2.6290 | 2.1042* | schematic, ring bench |
| band_high | >= 4.0 GHz | 5.7776 | 4.4633 | 4.3560* | 8.8205 | 6.3700* | schematic, ring bench |
| band_overlap | >= 3.0 % | 8.208 | 8.577 | 8.219* | 8.067 | 7.390* | schematic, ring bench |
| bandwidth_low | >= 10.0 MHz | 9.6073 | 12.0453 | 2.8786 | 20.761 | 7.757 | model (block gains from the schematic) |
| bandwidth_high | <= 20.0 MHz | 14.8695 | 17.0673 | 5.9715 | 28.0225 | 10.7054 | model (block gains from the schematic) |
| peaking | <= 1.5 dB | 0.5267 | 0.3707 | 1.2121 | 0.4275 | 0.6727 | model (block gains from the schematic) |
| cold_start | <= 5.0 us | 4.088 | 4.832 | 4.876 | 3.76 | 4.02 | model (block gains from the schematic) |
| bandwidth_mismatch_low | >= 10.0 MHz | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | model (block gains from the schematic) |
| bandwidth_mismatch_high | <= 20.0 MHz | 22.8289 | 31.9823 | 6.1299 | 61.3782 | 15.4881 | model (block gains from the schematic) |
| peaking_mismatch | <= 1.5 dB | 0.6762 | 1.0239 | 1.1852 | 3.3912 | 0.6504 | model (block gains from the schematic) |
| cold_start_mismatch | <= 5.0 us | inf | inf | inf | inf | inf | model (block gains from the schematic) |
| jitter | <= 4.0 ps | - | - | - | - | - | noise |
| jitter_stretch | <= 3.0 ps | - | - | - | - | - | noise |
| spur | <= -32.0 dBc | -63.46 | -65.78 | -65.17 | -64.69 | -69.38 | lock run: schematic, transistors alone |
| spur_stretch | <= -35.0 dBc | -63.46 | -65.78 | -65.17 | -64.69 | -69.38 | lock run: schematic, transistors alone |
| duty_low | >= 47.0 % | - | - | - | - | - | duty |
| duty_high | <= 53.0 % | - | - | - | - | - | duty |
| power | <= 20.0 mW | 2.6328 | 2.2644 | 2.1986 | 2.9519 | 3.4100 | lock run: schematic, transistors alone |
| lock_typical | <= 1.0 deg | 0.7244 | 0.4774 | 1.1778 | 0.4237 | 1.0310 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_corners | <= 1.0 deg | 0.7244 | 0.4774 | 1.1778 | 0.4237 | 1.031 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_frequency | <= 100.0 ppm | 6.481 | 4.278 | 10.097 | 3.792 | 9.416 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_start | >= 45.0 deg | 88.571 | 82.027 | 89.1 | 85.752 | 84.113 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_settled | <= 1.0 deg | 2.3164 | 2.1577 | 0.9277 | 0.9515 | 3.1296 | settle run: behavioural oscillator and divider, other blocks schematic |
| lock_count | <= 0 cycles | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | lock run: schematic, transistors alone |
| lock_sign | >= 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | lock run: schematic, transistors alone |
| model_agreement | <= 20.0 % | 4.09 | 5.28 | 79.96 | 3.77 | 4.53 | model against the lock run (schematic) |
| logic_bench | <= 0 cases | 0.0 | - | - | - | - | RTL, logic bench |
| logic_cases | >= 6 cases | 12.0 | - | - | - | - | RTL, logic bench |
| logic_routed | <= 0 violations | - | - | - | - | - | flow |
| logic_setup | >= 0.0 ns | - | - | - | - | - | flow |
| logic_hold | >= 0.0 ns | - | - | - | - | - | flow |
| pump_full_scale | >= 0.45 uA | 0.5109 | 0.3933 | 0.3978 | 0.6521 | 0.6138 | schematic, pump bench |
| pump_gain_mismatch | <= 3 % | 158.275 | 227.978 | 123.89 | 214.334 | 115.84 | schematic, pump bench |
| pump_linearity | >= 0.95 | 0.9816 | 0.9639 | 0.9803 | 0.9817 | 0.9855 | schematic, pump bench |

Not built yet (signoff/pending): the noise bench (jitter), the duty bench, the logic's
layout (flow).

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
| `ip/` | one block a file (the fourteen leaves), and the parents `ring.sp` and `ringclock.sp`; rules and ports in `ip/README.md` |
| `bench/` | the plain ngspice decks; one script a bench (`ring.py`, `loop.py` with `loop_lock.py` and `loop_settle.py`, `pump.py`, `model_bench.py`, `logic.py` with `logic_tb/`) over the shared run module `run.py`; the measurement code `measure.py`; the block decks `tb_*.sp` |
| `rtl/` | the logic (synthesisable SystemVerilog, one module a file); ports, registers and the start-up sequence in `rtl/README.md` |
| `model/` | the sampled z-domain loop model (`python3 -m model.loop --params model/params_plan.json`) |
| `tools/` | `devtables.py`: gm/ID and delay tables of the kit's devices (`docs/devtables.md`); `results_table.py`: the table below from a sign-off run's folder; `crossings.py`: the corner crossings (`make crossings`); `drift.py`: the temperature drift a lock holds (docs/datasheet.md) |
| `tests/` | pytest: measurement code, model, structural rules of every leaf; `tests/cases/` inputs the project writes |
| `docs/` | datasheet, blocks' figures, failures, run times, plots |
| `doc/` | the design review table (`design_review.rst`) |
| `signoff/` | the configuration, the locked limits, the open list |
