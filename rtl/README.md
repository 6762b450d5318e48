# rtl: start-up and lock logic

Synthesisable SystemVerilog, one module a file, REFCK domain, active-low async reset
`rst_n`. Top: `ringclock_ctrl`. Modules: `seq`, `band_search`, `freq_count`, `bw_trim`,
`lock_det`, `regs`. Checked: `verilator --lint-only -Wall rtl/*.sv --top-module
ringclock_ctrl` (clean) and Yosys `read_slang`/`synth` with no `$dlatch`/`$sr` cells.
Not yet simulated: the cocotb bench (tests/logic/, bench/logic.py) is not written.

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

PRE (25 cycles, PRE high, FRC VMID) -> band search (5 trials MSB first and one final
count, each settle 2 + count 32; keep a bit when count <= 4N; final count more than
8 % off 4N is cal_fail) -> pump trim (PCAL; Cp and Cm at PCODE 16, settle 8 + count 128
each; PCODE = round(16 D_NOM / D), clipped to 4..31, cal_fail outside or D <= 0) ->
helper acquisition (DZW narrow), handover after 32 FLAG-low cycles (DZW wide, SSEN
high), SSERR ignored 64 cycles, lock after 32 SSERR-low cycles. Loss of lock (FLAG, or
SSERR in 2 of the last 8 cycles) re-acquires through the helper. While locked VCLO/VCHI
step the band down/up by one and re-acquire. A count with no CNTCK echo times out in
the REFCK domain and raises cal_fail (DR-10).
