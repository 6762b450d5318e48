# rtl: start-up and lock logic

Synthesisable SystemVerilog, one module a file, REFCK domain, active-low async reset
`rst_n`. Top: `ringclock_ctrl`. Modules: `seq`, `band_search`, `freq_count`, `bw_trim`,
`udiv`, `renull`, `lock_det`, `regs`. Checked: `verilator --lint-only -Wall rtl/*.sv --top-module
ringclock_ctrl` (clean) and Yosys `read_slang`/`synth` with no `$dlatch`/`$sr` cells.
Simulated by the logic bench (below): RTL in Icarus under cocotb around a plant of the
loop model.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| refck | in | reference clock, 250 MHz |
| rst_n | in | active-low asynchronous reset |
| cntck | in | div's counting chain, f/8 (its bit 2); runs while cnten is high, holds when low |
| cntq1, cntq0 | in | the chain's f/4 and f/2 stages (bits 1, 0); read only while the chain stands still |
| flag | in | PFD: divided edge outside the dead zone (two-flop synchronised) |
| sserr | in | sscmp: held voltage above T or below -T (synchronised) |
| cmpa | in | sscmp: held voltage above T (synchronised) |
| sgn | in | sscmp: held voltage above zero (synchronised) |
| vclo, vchi | in | vmon: VCTRL below / above its window (synchronised) |
| nsel_strap[2:0] | in | NSEL at reset, N = 12 + NSEL |
| addr[2:0], wdata[7:0], we | in | register bus |
| rdata[7:0] | out | register read data (combinational) |
| band[4:0] | out | ring band |
| pcode[4:0] | out | sub-sampling pump code (16 in the pick pair and the A_d dwell, P1 in the final pair) |
| onull[7:0] | out | sscp's input offset null, offset binary (128 none), 2.5 mV a step; a code above 128 adds (code - 128) x 2.5 mV to VSP - VSN as the pump sees it; 128 from reset and at each trim's start |
| thr[6:0] | out | sscmp's threshold, offset binary (64 = 0), T = (THR - 64) VDD / 128 |
| nsel[2:0] | out | divider setting in use |
| ssen | out | sub-sampling pump enable |
| fllen | out | helper pump enable |
| dzw | out | PFD dead zone: 0 narrow, 1 wide |
| frc[1:0] | out | VCTRL force, as lpf decodes it: 00 free, 01 VLO, 10 VHI, 11 VMID; 11 in PRE, band search and FAIL, 00 elsewhere |
| pre | out | C1 precharge (first 25 cycles) |
| cnten | out | counting chain enable (exactly the count's window) |
| pcal | out | pump calibration: inputs from the +-VDD/7 ladder, output into Rcal, C1 and C2 parked |
| psgn | out | with pcal: +VDD/7 (1) or -VDD/7 (0) |
| lock | out | locked |
| cal_fail | out | calibration failed (band, trim, beat, count with no CNTCK edge) |

## Registers

| Addr | Access | Bits |
|---|---|---|
| 0 | rw | [0] BAND override, [1] PCODE override (no trim: ONULL 128, THR window from A_NOM), [2] NSEL override (a change restarts from band search) |
| 1 | rw | [4:0] BAND override value |
| 2 | rw | [4:0] PCODE override value (reset 16) |
| 3 | rw | [2:0] NSEL override value; a write restarts from band search |
| 4 | ro | [0] lock, [1] cal_fail, [2] ssen |
| 5 | ro | [4:0] band in use |
| 6 | ro | [4:0] pcode in use |
| 7 | ro | [2:0] nsel in use |

## Counts

A count is the ring over a window of REFCK cycles at f/2 (freq_count): CNTEN is high for
exactly the window; the CNTCK side counts CNTCK's rising edges E and is never cleared;
at the window's start and one cycle after its end (the chain static) the logic reads E
and u = {~CNTCK, CNTQ1, CNTQ0}; ring cycles K = 8 (E1 - E0) + u1 - u0 and the count is
K / 2 (floor), so N f_ref gives 4N over 8 cycles, 24N over 48 and 64N over 128; the beat
uses K itself (Kp). No CNTCK edge in
a window is a dead ring: cal_fail (DR-10).

## Sequence

| Step | REFCK cycles (plan gains, N = 16) | Outputs | What |
|---|---|---|---|
| PRE | 25 | PRE, FRC 11 (VMID) | bias settle, C1 precharge |
| band search | 5 x (2 + 8 + 1) = 55 | FRC 11 (VMID), BAND trial | MSB first; keep a bit when count <= 4N; the last kept trial is the band and its count C_mid (more than 8 % off 4N: cal_fail); band 0 counted again only when no bit is kept |
| pick pair | 2 x (8 + 48 + 1) = 114 | PCAL, PSGN 1 then 0, PCODE 16, ONULL 128, THR 64 | Cp, Cm; D = Cp - Cm (<= 0: cal_fail); S = Cp + Cm - 12 C_mid (0 with a band override) |
| beat | 11 + 11 + 25-40 a check; a miss 49 + 1 + 11 more | PCAL, PSGN 1, PCODE 16, THR 64 | in half codes O (ONULL = O / 2, one more on every other REFCK cycle when O is odd: half a step on the node's average): O = 256 + round(2 (1920 N + 96 - 40 Kp) / D), Kp = 2 Cp with its half bit: the node at N f_ref + 12.5 MHz (a code moves Cp by D / 80); settle 8 beside ONULL_null = 128 - round(40 S / D); CMPA's period P (first edge to the next of the same sense): 17..24 cycles (10.4-14.7 MHz, either sign) passes. A miss counts the node (48 cycles, Kq), whose sign against 48 N the period cannot give; the beat left over E = 40 dK is 1920 N + 96 - 40 Kq when far (P < 8 or \|Kq - 48 N\| >= 5), 96 with no period (under 5.2 MHz), else 96 - sgn 1920 / P; O aims round(E sO / (40 sK)) on (at least one half code), the slope sK / sO the last two counted points' (from (256, Kp)) when 4 ring cycles or more apart and rising, else the one before (first D / 80), doubled when a move too short to measure it left the beat on the same side; each miss is an end of a bracket (E >= 0 the lower), an aim not strictly inside it takes its midpoint, and a bracket one half code wide ends the search on its nearer end (\|E\| / P, checked already); cal_fail after 6 checks |
| A_d peak search | about 190 | PCAL, PSGN 1, THR search | 24 samples a step after 3 dropped, a step ending at its deciding sample; P+ = largest THR at which CMPA fires at least once, P- = largest THR at which it fires in all 24; 4-step searches seeded at 64 +- A_NOM, 15 codes on (twice at most) when one ends at its range's edge; A2 = P+ - P- (<= 0: cal_fail) |
| P1 | 11 | | P1 = round(12 KA_NOM / (A2 D)), held to 1..31 |
| final pair | 2 x (8 + 128 + 1) = 274 | PCAL, PSGN 1 then 0, PCODE P1, ONULL_null | D1; PCAL falls as the last count ends |
| code | 11, beside the helper | FLLEN | PCODE = round(2 P1 KA_NOM / (A2 D1)), cal_fail outside 1..31; THR window 64 + round(7 A2 / 20) (0.7 A), mid code (P+ + P-) / 2; SSERR counts from here (win_en) |
| helper | about 300-370 (plan file, C1 30 pF) | FLLEN, DZW narrow | handover (DZW wide, SSEN) after 32 FLAG-low cycles, or 64 with no two FLAG cycles in a row |
| settle, lock | 96 and on | SSEN | FLAG ignored 4 cycles, SSERR 64; lock after 32 SSERR-low cycles; loss: FLAG, or SSERR in 2 of the last 8 counted cycles |
| locked | | | re-null: one cycle in 16 THR at the mid code, SSERR of that sample and the next masked, SGN read; after 64 reads ONULL + 1 on at least 41 high, - 1 on at most 23; VCLO/VCHI step the band by exactly one (R5-10) and re-acquire |

A write of NSEL aborts the band search, the trim and the count in flight (seq's abort, in
the write's cycle) and restarts from band search a cycle later (band override: from the
trim), R5-9.

## Design constants

| Constant | Where | Value | Meaning |
|---|---|---|---|
| KA_NOM | bw_trim.sv | 2943 | A D1 (THR LSBs x 128-cycle counts at code 16) for K0 = 6.7e3 /s on the tt blocks (model bench, CI rehearsal of 22c1d71, model.ka_nom): 47.75 x 80.71 x 6.7e3 / 8774 (K at code 16, R 10 k); (K0 / 2 pi)(128 / 7)(Rcal 330 k)(128 / f_ref) = 3295 takes the peak as A_d and the chord's gain as the locked one, the blocks give 1.019 and 0.876 of them (ss_hot 2889, ff_hot 3729 the same way); the logic bench's plant runs at these two |
| A_NOM | bw_trim.sv | 48 | peak search seed and the window without a trim: A_d 0.25-0.29 V over VDD / 128 |
| P_LO, P_HI, P_TMO, N_TRY | bw_trim.sv | 17, 24, 48, 6 | the beat's CMPA period, REFCK cycles, and checks before cal_fail |
| TIE | renull.sv | 8 | re-null tie band (of 64 reads) |
| N_QUIET, N_ISO, N_SETTLE, N_LOCK, N_BLANK | lock_det.sv | 32, 64, 64, 32, 4 | handover and lock |
| TOL_PCT | band_search.sv | 8 | band search's final count against 4N |
| VDD/7, 2.5 mV, VDD/128 | sscp, sscmp (bench/logic_tb/plant.py PCAL_FRAC, ONULL_STEP_V) | | the arithmetic's 40, 80, 1920, 96 and 7/20 follow from them |

## Logic bench (`logic`)

`python3 bench/logic.py [--params FILE] [--case NAME]` (signoff bench `logic`, rows
logic_bench and logic_cases, RTL): builds rtl/*.sv in Icarus (cocotb 2.x runner) and
runs the cases of bench/logic_tb/cases.py around the plant of bench/logic_tb/plant.py,
the loop model's equations (model/loop.py) per reference cycle: ring f(BAND, VCTRL) per
band, divider (N = 12 + NSEL) and the counting chain (ring cycles mod 8, CNTCK its bit 2,
held while CNTEN is low), the sampler (slope A_d at the crossing, peak peak_ratio A_d,
1.033 on the tt blocks, by a third harmonic), the pulsed pump (its
current curve times PCODE / 16 for d T each cycle, its input offset and ONULL's 2.5 mV
steps), PCAL (the average current from +-VDD/7 into Rcal = 33 R to VMID times pcal_gain,
the chord's gain over the locked one, 1.16 on the tt blocks; the filter parked), sscmp (CMPA, SSERR, SGN against THR's signed threshold with a comparator offset),
the pfd's dead zones (pulse past the zone, FLAG) and fllcp, vmon's window, lpf's decode of FRC, PRE and PCAL (ip/lpf.sp's priority), the filter R,
C1, C2 exactly discretised. Gains come from a model parameter file (default
model/params_plan.json); the plant's own keys and defaults are in plant.py. Prints
`cases`, `failures` and a `note:` line per failed case (a failing case stays in as a
listed miss); exits non-zero when the simulator can't run or a case crashes.
`--case cold_start --n 16 --params FILE` prints `lock_us` (also
`bench.logic.cold_start(params, n)`, for the model bench); `--seeds` as before.

Lock is judged as the phase within 1 degree of its settled value, the settled value
moved by each re-null step (asin of the held voltage at which the pump's current is zero,
with the null in force), and lock high.

| Case | Checks |
|---|---|
| reset_xz | no X/Z on any output in reset, through a cold start, at every read address, in a reset while locked |
| cold_start_n12, cold_start_n16 | lock within 5 us, no loss, frequency error at handover under 0.13 % |
| cal_fail_dead_ring, cal_fail_out_of_band | cal_fail with SSEN low (no CNTCK edge; ring x0.5, x3) |
| handover_freq_error | +-0.13 % at handover with ss_hot's measured pump curve (the pump before R5, scaled by the plan's gm over its tt 1.75 uA/V), N = 12 and 16: no loss |
| handover_phase_sweep | 8 handover phases, N = 12 and 16, each locked within 5 us with no loss |
| slip_after_lock | one output cycle gained over 8 cycles drops lock, and the loop locks again |
| drift_band_step | the ring drifts -10 % and +10 % while locked: the band steps, the loop locks again |
| nsel_16_to_12 | NSEL written while locked: locks at 3.0 GHz within 5 us |
| nsel_write_sweep | R5-9: NSEL written 16 to 12 at cycles 50 to 650 after reset, steps of 100 (band search, pick pair, beat, peak search, final pair): no cal_fail, locks at N = 12 within 5 us of the write |
| loss_and_recovery | VCTRL and C1 jump 60 mV: loss seen, lock again within 5 us |
| offset_null | pump offset -+0.2 V (3 sigma before the null): null residual within (12 + 2) / D counts of VDD/7, lock within 5 us, no loss |
| trim_ad | A = A2 / 2 THR LSBs against the plant's peak (peak_ratio A_d) within 2 %, ring phase at reset 0, 1/3, 2/3 of a cycle, pump and comparator offsets +0.1 V/+20 mV and -0.1 V/-20 mV; beat and PCODE printed |
| trim_beat | the pump's gain x k+ above zero, x k- below (1.5, 3; 2, 1; 0.5, 3), and the null's step x2, x4 and x8 on the second ("coarse", "wide": 5.6 and 11 MHz a code, wider than the pass band; "closed": 22 MHz, no half code in the band, the search ends on its bracket's nearer end, A not judged): A within 2 % of the plant's peak, no cal_fail, and bench/model_bench.py's set_beat fed the RTL's periods and counts picks the RTL's half codes; first aim, checks and trim end printed |
| renull_locked | locked at the plan's gains, the re-null steps ONULL; lock held to the end, the phase within 1 degree of its value before each step for 1000 cycles after it |

Results (RTL, plant at model/params_plan.json as committed: K 2.3 GHz/V, A_d 0.27 V/rad,
gm_eff 27.52 uA/V at d 0.0625, C1 15 pF; pcal_gain 0.876, peak_ratio 1.019, the tt blocks';
`signoff sim signoff/ringclock.toml logic` on the commit "seq: drive FRC 11 (lpf's VMID) ..."):

| Figure | Value |
|---|---|
| cases, failures | 16, 0 |
| cold start N = 12 / 16 | 3.876 / 3.852 us (band 11 / 19, PCODE 22 / 17); handover 3.492 / 3.468 us |
| handover sweep, worst | 3.968 us; frequency error at handover at most 304 ppm; no FLAG after SSEN |
| A error over trim_ad's 6 runs | -0.62 % of the peak in each; beat 12.2 MHz; PCODE 17 against the exact 16.63 (K0 at the locked gain) |
| trim_beat (first aim +39.3 / -28.0 / -11.2 MHz; null step x2, x4 from -140.1, -313.9 MHz) | 3 / 2 / 1 / 4 / 4 checks, each ending +11.3 to +12.0 MHz; A -0.62 to +0.38 %; the mirror picks the RTL's half codes in all six |
| trim_beat "closed" (null step x8) | 6 checks (-414.8, -28.0, +39.3, +5.7, +22.5 MHz, then the nearer end +5.7): no cal_fail, A -7.57 % (24 samples over half a beat) |
| offset_null, -+0.2 V | ONULL +86 / -74 after the trim, residual -15.0 / -15.0 mV; lock 3.984 / 3.916 us |
| renull_locked | ONULL +6 -> +3 in three steps at 7.96, 12.06, 16.16 us; largest phase move 0.57 degree; no loss |
| nsel_16_to_12, nsel_write_sweep | 3.568 us; worst 4.708 us |
| run time | 47 CPU-s (47 s wall) |
| fault sserr_window_off (tests/faults) | 10 of 16 cases fail |

A check that misses costs a count (49 cycles) and a division beside the 8 settle cycles
more than the first: trim_beat's trims end 95-215 cycles (0.4-0.9 us) after a first-aim
pass, so a die whose first aim misses by 50 MHz locks near 4.6-5.0 us at N = 16 on the
plan's other gains.

Cold starts off the plan (bench.logic.cold_starts, one run on the earlier plan file and RTL,
commit "Trim: a division starts as its state is entered ..."; not run again):

| Plant | N = 12 | N = 16 |
|---|---|---|
| C1 15 pF (the plan after R5; the file not yet moved) | 3.848 us | 3.936 us |
| A_d 0.29 V/rad | 4.444 us | 4.408 us |
| A_d 0.21 V/rad (past the seeded range: both searches go on 15 codes) | 5.508 us | 5.084 us |
| rscale 1.2, cscale 1.1 | 5.484 us | 5.648 us |
| pump +0.25 V, comparator -40 mV (past 3 sigma; the pick pair's -VDD/7 side saturates) | 5.312 us | 5.344 us |
| pump -0.25 V, comparator +40 mV | 5.008 us | 5.856 us |
| tt's measured ring (tests/cases), A_d 0.27 | 4.520 us | 4.988 us |
| Kvco 1.7 GHz/V at 4 GHz (1.28 at 3 GHz) | cal_fail (a code past 31) | 4.444 us |

The committed corner files (tests/cases/model_params_<corner>.json) are the design before
R5 (A_d 0.05-0.17 V/rad): the trim now reads that A_d and asks a code past 31, cal_fail
(tt: P1 29, PCODE 31+). They come back with the model bench's files of the new blocks.

The null's residual: S = Cp + Cm - 12 C_mid carries C_mid's one count (8 cycles at f/2)
times 12: up to 12 / D counts of VDD/7, about +-50 mV at D = 24 (the plan file's gains),
-12.5 mV in these runs; the re-null then walks it out at one step (0.6 degree) in about
4.1 us.

Plant simplifications: a force and the calibration node settle at once; the filter holds
its charge while PCAL is high; helper charge lands as an impulse; the pump is linear in its
code (no slice errors); its offset null an input-referred shift; the pfd's zones are the
plan's unless the file gives them; SGN's latch its own offset (sgn_offset_v); no DAC
settling (the trim drops the first 3 samples after a THR change anyway); no noise;
mismatch only as a seed's gains and offset.
