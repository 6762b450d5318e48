# rtl: start-up and lock logic

Synthesisable SystemVerilog, one module a file, REFCK domain, active-low async reset
`rst_n`. Top: `ringclock_ctrl`. Modules: `seq`, `band_search`, `freq_count`, `bw_trim`,
`lock_det`, `regs`. Checked: `verilator --lint-only -Wall rtl/*.sv --top-module
ringclock_ctrl` (clean) and Yosys `read_slang`/`synth` with no `$dlatch`/`$sr` cells.
Simulated by the logic bench (below): RTL in Icarus under cocotb around a plant of the
loop model.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| refck | in | reference clock, 250 MHz |
| rst_n | in | active-low asynchronous reset |
| cntck | in | f_out/8 from the divider, enabled by cnten |
| flag | in | PFD: divided edge outside the dead zone (two-flop synchronised) |
| sserr | in | sscmp: held voltage beyond 0.7 A_d (synchronised) |
| vclo, vchi | in | vmon: VCTRL below / above its window (synchronised) |
| nsel_strap[2:0] | in | NSEL at reset, N = 12 + NSEL |
| addr[2:0], wdata[7:0], we | in | register bus |
| rdata[7:0] | out | register read data (combinational) |
| band[4:0] | out | ring band |
| pcode[4:0] | out | sub-sampling pump code (16 during trim) |
| onull[5:0] | out | sub-sampling pump's input offset null, 5 mV a step, two's complement (R4-4; set by the trim, 0 from reset and at each trim's start; not readable on the register bus) |
| nsel[2:0] | out | divider setting in use |
| ssen | out | sub-sampling pump enable |
| fllen | out | helper pump enable |
| dzw | out | PFD dead zone: 0 narrow, 1 wide |
| frc[1:0] | out | VCTRL force: 00 free, 01 VMID (10 VLO, 11 VHI reserved) |
| pre | out | C1 precharge (first 25 cycles) |
| cnten | out | CNTCK divider enable (while a count runs) |
| pcal, psgn | out | pump calibration mode and input sign |
| lock | out | locked |
| cal_fail | out | calibration failed (band, trim or count time-out) |

## Registers

| Addr | Access | Bits |
|---|---|---|
| 0 | rw | [0] BAND override, [1] PCODE override, [2] NSEL override (a change restarts from band search) |
| 1 | rw | [4:0] BAND override value |
| 2 | rw | [4:0] PCODE override value (reset 16) |
| 3 | rw | [2:0] NSEL override value; a write restarts from band search |
| 4 | ro | [0] lock, [1] cal_fail, [2] ssen |
| 5 | ro | [4:0] band in use |
| 6 | ro | [4:0] pcode in use |
| 7 | ro | [2:0] nsel in use |

## Sequence

PRE (25 cycles, PRE high, FRC VMID) -> band search (5 trials MSB first, each settle 2 +
count 32; keep a bit when count <= 4N; the final band is the last kept trial, whose
count is reused; only when no bit is kept is band 0 counted once more; a final count
more than 8 % off 4N is cal_fail) -> pump trim (PCAL; Cp and Cm at PCODE 16, settle 8 +
count 128 each; the offset's count S = Cp + Cm - 8 C32, C32 the band search's final
count at VMID; ONULL estimate E = round(20 |S| / max(D, D_NOM / 2)) steps of 5 mV, 6
cycles; when E >= 10 (50 mV, above C32's quantisation of about 32 mV) and the band
search ran, ONULL takes it, and only if D < (D_NOM + 1) / 2 as well (a code past 31: the offset clipped the
calibration node) are Cp and Cm counted again with the null in (1.1 us more); PCODE =
round(16 D_NOM / D), D_NOM = 31, by restoring division in 6 cycles, clipped to 4..31,
cal_fail outside or D <= 0) -> helper acquisition (DZW narrow). Handover
(DZW wide, SSEN high) after 32 FLAG-low cycles, or after 64 cycles with no two FLAG
cycles in a row (the helper's tail, where the divided edge sits on the zone's edge with
sparse short pulses; both bound the frequency error well inside 0.13 %, reasoning in
lock_det.sv). After handover FLAG is ignored 4 cycles (the narrow zone's FLAG still in
the pfd's latch and the synchroniser) and SSERR 64 cycles; lock after 32 SSERR-low
cycles. Loss of lock (FLAG, or SSERR in 2 of the last 8 cycles) re-acquires through the
helper. While locked VCLO/VCHI step the band down/up by one and re-acquire. A count
with no CNTCK echo times out in the REFCK domain and raises cal_fail (DR-10).

## Logic bench (`logic`)

`python3 bench/logic.py [--params FILE] [--case NAME]` (signoff bench `logic`, rows
logic_bench and logic_cases, RTL): builds rtl/*.sv in Icarus (cocotb 2.x runner) and
runs the cases of bench/logic_tb/cases.py around the plant of bench/logic_tb/plant.py,
the loop model's equations (model/loop.py) per reference cycle: ring f(BAND, VCTRL) per
band, divider (N = 12 + NSEL) and CNTCK = f/8, the sampler (A_d sin of the phase error),
the sub-sampling pump's current curve with saturation, the pfd's dead zones (pulse past
the zone, FLAG) and fllcp, sscmp (0.7 of the held wave's amplitude), vmon's window, the
filter R, C1, C2 exactly discretised. Gains come from a model parameter file (default
model/params_plan.json); the plant's own keys and defaults are in plant.py. A file from
the model bench (bench/model_bench.py's model_params.json, or a seed of its
model_params_mc.json) also brings its measured ring (`_ring_points`, `_window_v`), the
pump's offset (`_v_offset`) and the code its gm_eff was read at (`_pcode`,
`_pcodes_by_n`); the pfd's zones, which it does not measure, are then the plan's. Prints `cases`, `failures` and a
`note:` line per failed case; exits non-zero when the simulator can't run or a case
crashes. `--case cold_start --n 16 --params FILE` prints `lock_us` (also
`bench.logic.cold_start(params, n)`, for the model bench). `--seeds MC_FILE --n N
[--ring-from FILE] [--jobs 2]` runs it for each seed of a model bench seeds file and
prints `seeds_locked` and `seeds_locked_5us` (a seed without gains counts as not
locked; the seeds' files carry no ring, so --ring-from puts the matched die's measured
ring under them).

Cases (each pass/fail): `reset_xz` (no X/Z on any output in reset, through a cold start,
at every read address, and in a reset while locked), `cold_start_n12`, `cold_start_n16`
(within 1 degree of the settled phase and lock high within 5 us; frequency error at
handover under 0.13 %), `cal_fail_dead_ring` and `cal_fail_out_of_band` (cal_fail with
SSEN low), `handover_freq_error` (R2-2: +-0.13 % at handover with the pump's measured
ss_hot curve, no loss of lock), `handover_phase_sweep` (R2-3, DR-4: 8 handover phases
over an output cycle at N = 12 and 16, each a cold start within 5 us with no loss),
`slip_after_lock` (DR-4: one output cycle gained over 8 cycles must drop lock and lock
again), `drift_band_step` (DR-6: the ring drifts -10 % and +10 % while locked; the band
steps and the loop locks again), `nsel_16_to_12`, `loss_and_recovery`, `offset_null`
(R4-4: a pump offset of -+0.12 V at A_d 0.1 V/rad, past sscmp's threshold unless
nulled: ONULL within 40 mV of it, lock within 5 us, no loss).

Results (RTL, plant at model/params_plan.json, `signoff sim signoff/ringclock.toml logic
`, branch h-coldstart, commit "Logic bench: offset_null case ..."): 12 cases, 0
failures; cold start 4.160 us (N = 12) and 4.132 us (N = 16); worst over the handover
sweep 4.472 us, frequency error at handover at most 33 ppm, no FLAG after SSEN; +-0.13 %
handovers lock 0.88-1.02 us after handover with no loss; offset_null: ONULL 20 and -29
for +-120 mV, lock 4.096 and 3.952 us. About 33 CPU-seconds (40 s wall, with other
work on the machine). Earlier (commit "Logic bench: cold_start() puts the project's root on the
runner's path", D_NOM 24 with its own Rcal): the plant's assumed 10 ps runt
(pfd_min_pulse_s) moved the sweep's worst to 4.516 us at 5 ps and 4.240 us at 20 ps;
`cold_start` at the plan's gains with rscale 1.2, cscale 1.1: 4.704 us.

At the corners' measured gains (`python3 bench/logic.py --case cold_start --params
tests/cases/model_params_<corner>.json --n 12|16`, the model bench's files of a CI run
of main at 8502a84, wscale = 2, schematic gains; same commit), lock within 1 degree:

| corner | N = 12 | N = 16 | band (12 / 16) | PCODE (12 / 16) |
|---|---|---|---|---|
| tt | 4.088 us | 3.964 us | 9 / 18 | 20 / 19 |
| ss_hot | 4.876 us | 4.492 us | 18 / 30 | 25 / 28 |
| ff_cold | 3.760 us | 3.604 us | 0 / 5 | 13 / 12 |
| ff_hot | 3.268 us | 4.044 us | 5 / 14 | 20 / 20 |

Seeds (`python3 bench/logic.py --seeds tests/cases/model_params_mc_<corner>.json --n 16
--jobs 2`, and `--n 12 --ring-from tests/cases/model_params_<corner>.json`; commit
"Logic bench: --seeds ..."): every seed the model bench gave gains locks, at N = 16
within 5 us (tt 7, ss_hot 3, ff_cold 12, ff_hot 6 of 30; worst 4.312, 4.452, 3.756,
4.012 us), at N = 12 on the matched die's ring the same counts, tt's seed 22 at 5.364 us
(+149 mV offset: the null's second round). The other seeds have no gains from the model
bench (its trim's cal_fail, mostly offset-clipped counts, a few with no lock point or
no oscillation), so they count as never locking here.

One such call of `bench.logic.cold_start(params, n)`: about 12 s wall and 13 CPU-s
(tt, N = 16). Before the plant took the plan's pfd zones for a file without them, none
of these locked (docs/failures.md).

Plant simplifications: FRC VMID settles at once; while PCAL is high the filter holds its
charge and the ring runs on the calibration node (VMID + i(+-0.1 V) Rcal, Rcal = 60 R of
the filter's kind, R4-1, inside the pump's compliance 0.15-0.55 V); helper charge lands
as an impulse; the pump is linear in its code (no slice errors) and its offset null an
input-referred shift; the pfd's zones are the plan's unless the file gives them; no
noise; mismatch only as a seed's gains and offset.
