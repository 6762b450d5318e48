# Corner crossings

Each block's short deck (bench/tb_*.sp) run once, outside CI, at the crossings of the
specification's ranges that the locked corners do not take, beside tt. Every figure is
**schematic**: ngspice 45, ASAP7 BSIM-CMG through OSDI, the netlists of ip/ at this branch's
commit, wscale = 2, no mismatch drawn, `.option seed=1`. Budgets are the plan's block
budgets (../shared/architecture.md, doc/blocks.md); a limit row of the specification is
named where one applies. What was not run is listed below the table.

## The run

    python3 tools/crossings.py --corners tt                  (tt, with the 32-code tb_ring.sp)
    python3 tools/crossings.py --corners x1_ss_cold_rclow --decks bias refbuf sampler sscp lpf ring ring_op ring_load pfd fllcp sscmp vmon outbuf
    python3 tools/crossings.py --corners x2_ff_hot_lowv
    python3 tools/crossings.py --corners x3_ss_hot_chigh --decks ring ring_op ring_load

run on 2026-12-22 (17:50-19:25 UTC), one ngspice process at a time, in build/crossings/
(not committed). `make crossings` runs the three crossings with each one's deck list (the
neighbours tt, ss_cold and ff_hot on request with --corners). The script writes each
corner's header.spice as signoff writes it (model card, seed, temperature, vdd, rscale,
cscale, wscale = 2, sigma_vt, mc_samples), cells.spice from the fifteen leaves of
signoff/ringclock.toml and the kit cells they and the decks use (from the kit's
asap7sc7p5t_28_R.sp, M devices as OSDI N instances without W, as signoff's cells.spice has
them), and a .spiceinit that loads the OSDI models with num_threads=1 and the project on the
source path (SPICE_USERINIT_DIR). A deck whose ngspice exits non-zero or whose log holds an
error (bench.measure.check_log) is reported as failing; its figures are still collected.

| corner | process | temp (C) | VDD (V) | rscale | cscale | why |
|---|---|---|---|---|---|---|
| tt | tt | 25 | 0.700 | 1.0 | 1.0 | locked corner, the reference column |
| x1_ss_cold_rclow | ss | -40 | 0.665 | 0.8 | 0.9 | slow devices, cold, low supply; R and C against the devices |
| x2_ff_hot_lowv | ff | 105 | 0.665 | 1.2 | 1.1 | fast devices, hot, low supply; R and C against the devices |
| x3_ss_hot_chigh | ss | 105 | 0.665 | 1.2 | 1.1 | added: the ring's top band is lowest at ss_hot (4.50 GHz, doc/blocks.md), which the locked corners give cscale 0.9; the ranges allow 1.1, which loads the ring's 49 fF nodes more |

Not run, with the reason:
- ss_cold and ff_hot (the neighbours): the tt column alone took 30.5 CPU-minutes (tb_ring.sp
  over 32 codes 795 s, tb_div.sp 329 s, tb_sampler.sp 238 s, each over the brief's 3 minutes),
  and the crossings came first. Their figures at wscale = 1 are in doc/blocks.md.
- tb_dr7.sp at every corner: about 21 minutes a corner (1243 s at tt, doc/blocks.md);
  tb_sampler.sp runs the same sampling path (refbuf, isobuf, sspd) on a tap stand-in.
- tb_div.sp and tb_divbuf.sp at x1: neither the two cells nor their decks hold an R or C, so at
  x1 they are the locked ss_cold's circuit (ss, -40 C, 0.665 V).
- x3 runs the ring's three decks only (its reason is the ring).
- tb_ring.sp ran on all 32 codes at tt only; the crossings run it on codes 0, 1, 8, 16, 24,
  30, 31 (five VCTRL points each, 30-70 % of VDD), so the overlap is the smallest of the pairs
  0-1 and 30-31 (the top pair is the smallest at tt) and the 3.0-4.0 GHz gap check needs all
  codes. tb_ring_op.sp takes the band whose 0.5 VDD point is nearest 4.0 GHz (log f
  interpolated between the codes run); at tt it ran with band 17 (a parse slip in the first
  version of the script, since fixed, fell back to tt's band; band 18 is nearest at
  wscale = 2, and band 17 holds 4.0 GHz at 0.375 V).

## Table

| block | figure | tt | x1_ss_cold_rclow | x3_ss_hot_chigh | x2_ff_hot_lowv | budget |
|---|---|---|---|---|---|---|
| bias | VLO / VDD (tb_bias) | 0.300 | 0.300 | not run | 0.300 | 0.30 VDD |
| bias | VHI / VDD (tb_bias) | 0.700 | 0.700 | not run | 0.700 | 0.70 VDD |
| bias | diode current (uA) (tb_bias) | 1.987 | 1.759 | not run | 2.220 | (pumps follow it) |
| bias | start-up: mirror copy at 1.9 us (uA) (tb_bias) | 2.403 | 2.063 | not run | 2.710 | starts (> 0.1 uA) |
| refbuf | SMP width (ps) (tb_refbuf) | 61.7 | 64.5 | not run | 65.8 | 40-80 ps |
| refbuf | SMPB break-before-make, on / off, smaller (ps) (tb_refbuf) | 19.8 | 29.7 | not run | 16.6 | > 0 |
| refbuf | PEN low before SMP rise (ps) (tb_refbuf) | 18.1 | 27.2 | not run | 15.1 | > 0 |
| refbuf | PEN low after SMP fall (ps) (tb_refbuf) | 284.5 | 367.8 | not run | 258.8 | >= 150 ps |
| isobuf + sspd | A_d rising / falling, smaller (V/rad) (tb_sampler) | 0.231 | 0.188 | not run | 0.216 | (A_d) |
| isobuf + sspd | A_d against tt (%) (tb_sampler) | 0 | **-18.3 miss** | not run | -6.131 | +-8 % (DR-2) |
| isobuf + sspd | kT/C, differential (mV rms) (tb_sampler) | 0.907 | 0.846 | not run | 0.974 | <= 1.1 mV |
| isobuf + sspd | held offset (mV) (tb_sampler) | -0.001 | 0.000 | not run | -0.007 | (no budget) |
| sscp | gm_eff code 16 (uA/V) (tb_sscp) | 1.759 | 2.068 | not run | 1.518 | (1.75 at tt) |
| sscp | gm_eff(16) x rscale against tt (%) (tb_sscp) | 0 | **-5.927 miss** | not run | **3.606 miss** | gm R +-3 % |
| sscp | full scale at +-0.3 V, smaller (uA) (tb_sscp) | 0.511 | 0.576 | not run | **0.409 miss** | >= 0.45 uA (R2-2) |
| sscp | linearity at +-0.25 V, worse (tb_sscp) | 0.982 | 0.965 | not run | 0.987 | >= 0.95 (R2-2) |
| sscp | off leakage, PEN low, largest (nA) (tb_sscp) | 0.016 | 0.010 | not run | 0.114 | < 0.5 nA |
| lpf | force settle, slowest of six (ns) (tb_lpf) | 9.379 | 8.287 (deck fails) | not run | 10.5 | <= 32 ns (8 cycles) |
| lpf | force error at 39 ns, largest (mV) (tb_lpf) | 0.000 | 0.000 (deck fails) | not run | 0.009 | <= 2 mV |
| lpf | PRE: plate within 2 mV (ns) (tb_lpf) | 128.5 | 115.9 (deck fails) | not run | 152.5 | (100 ns plan, open) |
| lpf | released leakage, larger (nA) (tb_lpf) | 0.133 | 0.124 (deck fails) | not run | 5.000 | (no budget) |
| ring | codes run (of 32) (tb_ring) | 32 | 7 | 7 | 7 | (5 points each) |
| ring | points not oscillating (tb_ring) | 0 | 0 | 0 | 0 | 0 |
| ring | lowest frequency in the window (GHz) (tb_ring) | 1.687 | 1.343 | 1.115 | 1.803 | <= 3.0 GHz (band_low) |
| ring | highest frequency in the window (GHz) (tb_ring) | 5.795 | 5.270 | **3.690 miss** | 5.682 | >= 4.0 GHz (band_high) |
| ring | 3.0-4.0 GHz not reached by any band (MHz; all 32 codes only) (tb_ring) | 0 | no figure | no figure | no figure | 0 (covered) |
| ring | smallest adjacent-band overlap (%; pairs run) (tb_ring) | 8.178 | 8.771 | 7.209 | 7.798 | >= 5 % plan (3 % limit) |
| ring | band at 4.0 GHz (tb_ring_op) | 17 | 22 | 31 | 18 |  |
| ring | VCTRL at 4.0 GHz (V) (tb_ring_op) | 0.375 | 0.326 | 0.603 | 0.315 |  |
| ring | frequency reached (GHz) (tb_ring_op) | 4.001 | 3.998 | **3.755 miss** | 4.000 | 4.0 GHz (+-1 %, one secant step) |
| ring | Kvco / f at 4 GHz (/V) (tb_ring_op) | 0.618 | 0.619 | **0.431 miss** | 0.614 | 0.5-0.65 /V (DR-3, open) |
| ring | peak differential amplitude (V) (tb_ring_op) | 0.259 | 0.243 | 0.043 | 0.216 | (A_d follows it) |
| ring | rise / fall difference (%) (tb_ring_op) | 5.149 | **12.5 miss** | 7.737 | 2.059 | within 10 % |
| ring | replica high level (V) (tb_ring_op) | 0.352 | 0.332 | 0.329 | 0.336 | swing 0.30-0.40 V |
| ring | ring + bias power (mW) (tb_ring_op) | 1.629 | 1.283 | 1.602 | 1.672 | (1.5 mW at tt) |
| ring | load R, chord difference (%) (tb_ring_load) | **11.1 miss** | **17.7 miss** | **11.2 miss** | 7.562 | within 10 % (open) |
| divbuf | CK / input period, worst off 1 at 2.0-6.5 GHz (tb_divbuf) | 0.000 | not run | not run | 0.000 | every cycle passed (< 0.01) |
| divbuf | CK duty at 4.0 GHz (%) (tb_divbuf) | 52.0 | not run | not run | 51.5 | (no budget) |
| divbuf | CK high at 6.5 GHz (mV) (tb_divbuf) | 707.1 | not run | not run | 670.7 | (full swing) |
| div | N = 12 / 16 at 4.0 GHz, worst off (tb_div) | 0 | not run | not run | 0 | exact (< 0.01) |
| div | N = 12 / 15 / 16 at 6.5 GHz, worst off (tb_div) | 0.000 | not run | not run | 0.000 | exact to 6.5 GHz |
| div | CNTCK ratio at 4.0 / 6.5 GHz, worst off 8 (tb_div) | 0.000 | not run | not run | 0.000 | 8 (< 0.01) |
| pfd | narrow zone DN / UP, smaller (ps) (tb_pfd) | 58.9 (deck fails) | 40.5 (deck fails) | not run | 80.2 (deck fails) | 40-80 ps |
| pfd | narrow zone DN / UP, larger (ps) (tb_pfd) | 63.2 (deck fails) | 49.9 (deck fails) | not run | **83.5 miss** (deck fails) | 40-80 ps |
| pfd | wide zone DN / UP, smaller (ps) (tb_pfd) | 661.7 (deck fails) | 561.5 (deck fails) | not run | 823.4 (deck fails) | 450-900 ps |
| pfd | wide zone DN / UP, larger (ps) (tb_pfd) | 666.7 (deck fails) | 570.7 (deck fails) | not run | 830.8 (deck fails) | 450-900 ps |
| pfd | FLAG at +-300 ps narrow, +-1500 ps wide, smallest (tb_pfd) | 1.000 (deck fails) | 1.000 (deck fails) | not run | 1.000 (deck fails) | 1 outside the zone |
| pfd | FLAG at 0 ps, narrow (tb_pfd) | 0.000 (deck fails) | 0.000 (deck fails) | not run | 0.000 (deck fails) | 0 inside the zone |
| fllcp | Iup / Idn at 0.35 V, smaller (uA) (tb_fllcp) | 11.6 | 11.2 | not run | 10.7 | (10 uA plan) |
| fllcp | up/down mismatch, max over 0.15-0.55 V (%) (tb_fllcp) | 6.561 | 6.269 | not run | 7.516 | < 10 % |
| fllcp | off leakage (nA) (tb_fllcp) | 0.189 | 0.182 | not run | 0.543 | (no budget) |
| fllcp | zeta, N = 16, Kvco 2.3 GHz/V (tb_fllcp) | 1.118 | 0.833 | not run | 1.352 | >= 0.7 (DR-5) |
| sscmp | threshold +/- at 0.20 V common mode, smaller (mV) (tb_sscmp) | 180 | 175 | not run | 175 |  |
| sscmp | threshold over tb_sampler's held peak (tb_sscmp) | 0.951 | 1.155 | not run | 0.976 | 0.7 A_d (stand-in tap) |
| sscmp | SSERR clears at zero input, largest (tb_sscmp) | 0.000 | 0.000 | not run | 0.000 | 0 (clears) |
| vmon | VCLO trips inside VLO, up / down (mV) (tb_vmon) | 18.8 | 18.4 | not run | 19.2 | 20 mV inside (+-4) |
| vmon | VCLO, larger (mV) (tb_vmon) | 21.2 | 19.6 | not run | 20.7 | 20 mV inside (+-4) |
| vmon | VCHI trips inside VHI, smaller (mV) (tb_vmon) | 18.8 | 18.4 | not run | 17.2 | 20 mV inside (+-4) |
| vmon | VCHI, larger (mV) (tb_vmon) | 21.2 | 19.6 | not run | 18.8 | 20 mV inside (+-4) |
| outbuf | duty P / N, lower (%) (tb_outbuf) | 50.1 | 50.1 | not run | 50.1 | 48-52 % (3 sigma; none drawn here) |
| outbuf | duty P / N, higher (%) (tb_outbuf) | 50.1 | 50.1 | not run | 50.1 | 48-52 % |
| outbuf | rise / fall into 30 fF, slower (ps) (tb_outbuf) | 9.030 | 10.5 | not run | 8.500 | (4 GHz edge) |
| outbuf | power (mW) (tb_outbuf) | 0.242 | 0.198 | not run | 0.238 | (1.2 mW plan at tt) |

Run time of each corner (tools/crossings.py, one ngspice process at a time):

| corner | decks run | failing | wall (s) | CPU (s) |
|---|---|---|---|---|
| tt | 15 | tb_pfd (log line 41: measure failed: Error: measure  fc_wide_p1500  find(AT) : out of interval) | 1833 | 1832 |
| x1_ss_cold_rclow | 13 | tb_lpf (log line 35: Warning: singular matrix:  check node nglo#t), tb_pfd (log line 41: measure failed: Error: measure  fc_wide_p1500  find(AT) : out of interval) | 903 | 903 |
| x3_ss_hot_chigh | 3 | none | 203 | 203 |
| x2_ff_hot_lowv | 15 | tb_pfd (log line 41: measure failed: Error: measure  fc_wide_p1500  find(AT) : out of interval) | 1261 | 1260 |
| all | | | | 4198 (70.0 min) |

A bold cell is outside the budget beside it; "(deck fails)" marks figures of a deck whose
log holds an error. Kvco / f is the secant between VMID - 50 mV and VMID over the frequency
reached, not the window chord of doc/blocks.md.

## Verdicts

Against tt in the same run; "works" means the block does what it is for at the crossing
(the ring oscillates at every point run, the bias starts, the divider divides, the
comparators switch and clear, the pumps source both signs) and every figure with a budget
is inside it.

- bias: **works** at x1 and x2. Taps at 0.300 / 0.700 VDD; the reference starts from a supply
  ramp (mirror copy 2.06 / 2.71 uA at 1.9 us).
- refbuf: **works** at x1 and x2. SMP 64.5 / 65.8 ps (40-80), break-before-make and PEN's lead
  positive, PEN high 368 / 259 ps after SMP's fall (>= 150).
- isobuf + sspd (tb_sampler.sp): x1 **misses A_d**: 0.188 V/rad, 18.3 % under tt's 0.231
  (budget +-8 % over corners, DR-2); x2 works (-6.1 %). kT/C 0.85 / 0.97 mV (<= 1.1). The locked
  ss_cold was not run here, so how much of the 18 % the crossing adds over ss_cold is open.
- sscp: x1 **misses gm R**: gm_eff(16) x rscale 5.9 % under tt (budget +-3 %): gm_eff rises
  only 18 % for a resistor 20 % lower (gm Rg is about 10, so 2/gm adds to Rg). x2 **misses gm R
  and the full scale**: gm_eff(16) x rscale 3.6 % over tt, and the smaller full-scale current
  at +-0.3 V is 0.409 uA against the 0.45 uA of the project's row pump_full_scale (R2-2).
  Linearity 0.965 / 0.987 (>= 0.95) and off leakage 0.010 / 0.114 nA (< 0.5) hold.
- lpf: works at x2 (slowest force settle 10.5 ns, <= 32). At x1 the **deck fails** at its
  first operating point (no DC point, below); the force transients that follow settle in
  8.3 ns at most, error under 2 mV, so the force path works there.
- ring (tb_ring.sp, tb_ring_op.sp, tb_ring_load.sp): oscillates at every point run at x1, x2
  and x3; 4.0 GHz reached in band 22 (x1) and 18 (x2) at VCTRL 0.326 / 0.315 V. x1 **misses**
  rise / fall within 10 % (12.5 %; doc/blocks.md has 12 % at ss_cold, so this is the slow
  corner's open item, not the crossing's) and the load linearity (chord difference 17.7 %
  against 10 %; open at every corner, 11.1 % at tt). x2 works (rise / fall 2.1 %, chord 7.6 %).
  Band reach 1.34-5.27 GHz (x1), 1.80-5.68 GHz (x2), overlaps of the pairs run >= 7.8 %.
- ring at x3 (ss, 105 C, 0.665 V, cscale 1.1): **misses band_high, so the loop cannot reach
  4.0 GHz there**: the highest frequency in the window is 3.690 GHz (band 31 at 0.70 VDD)
  against the specification's >= 4.0 GHz (row band_high); tb_ring_op.sp, sent to band 31,
  reaches 3.755 GHz at VCTRL 0.603 V (outside the window) with a peak differential amplitude
  of 0.043 V. It still oscillates at every point run. Load chord 11.2 % (open item).
- divbuf: works at x2 (every cycle passes at 2.0-6.5 GHz, also at the smallest swing; CK high
  671 mV at 6.5 GHz). Not run at x1 (ss_cold's circuit).
- div: **works** at x2: N = 12 and 16 exact at 4.0 GHz, 12, 15 and 16 exact at 6.5 GHz, CNTCK
  divides by 8. Not run at x1 (ss_cold's circuit).
- pfd: the **deck fails** at every corner (its own last measure, below); the figures before it
  stand. x1 works: narrow zone 40.5 / 49.9 ps (40-80; 0.5 ps of margin on the low side, R at
  0.8 with slow devices), wide 562 / 571 ps (450-900), FLAG 1 outside and 0 inside the zone.
  x2 **misses the narrow zone**: 80.2 / 83.5 ps against 80 ps (the narrow delay is R into a
  gate, R at 1.2 with low supply); wide 823 / 831 ps holds, FLAG as expected.
- fllcp: **works** at x1 and x2: 11.2 / 10.7 uA, up/down mismatch 6.3 / 7.5 % (< 10 %), zeta
  at N = 16 0.83 / 1.35 (>= 0.7); off leakage 0.18 / 0.54 nA (no budget; the bench's rshunt
  adds up to 55 pA).
- sscmp: **works** at x1 and x2 (switches at 175 / 175 mV, SSERR clears at zero input). Its
  threshold over tb_sampler.sp's held peak is 1.16 / 0.98 against the plan's 0.7 A_d (0.95 at
  tt): the threshold is fixed at VDD/4 (open item in doc/blocks.md), with a tap stand-in.
- vmon: **works** at x1 and x2: trips 18.4-19.6 mV (x1) and 17.2-20.7 mV (x2) inside the
  window (20 mV; 2 mV steps).
- outbuf: **works** at x1 and x2: duty 50.1 % (no mismatch drawn), 10.5 / 8.5 ps edges.

Run time: 70.0 CPU-minutes in all (tt 30.5, x1 15.1, x2 21.0, x3 3.4): over the brief's 30.
`make crossings` (the three crossings with their deck lists) takes about 40.

## Faults found in files this work could not edit

- bench/tb_pfd.sp fails at every corner run: `.meas tran fc_wide_p1500 find v(flag)
  at=78.500n` reads past the deck's `.tran 2p 74.6n`, so ngspice prints `Error: measure
  fc_wide_p1500 find(AT) : out of interval`. The zone and FLAG figures before it are
  unaffected; the last flag_clear reading is lost. Mended after this table: the deck now runs
  to 78.6 ns with one more REF cycle and an aligned DIV edge at 74 ns, so that cycle clears
  FLAG. `python3 tools/crossings.py --corners tt --decks pfd` then ran clean (69 CPU-s,
  schematic): narrow zone 58.85 / 63.25 ps and the wide zone as in the table, FLAG at +1500 ps
  1.000 and cleared the cycle after (1.5e-7). The crossings' columns above are from the deck
  before the mend and were not re-run.
- bench/tb_lpf.sp at x1: ngspice finds no operating point for the first `op` (bias block
  and lpf with the 4-fin gate loads on VLO/VHI, whose source, drain and bulk all sit at 0:
  "singular matrix: check node nglo#t", then gmin and source stepping fail, "Timestep too
  small; trouble with node vhi"), so vlo_v, vmid_v, vhi_v print empty. The force, precharge
  and leakage transients start from .ic with uic and ran.
