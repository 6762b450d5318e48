# ringclock blocks: datasheet (first cut)

One section per leaf of `ip/` (ring_cell and ring_bias with their parent ring). Every
figure is **schematic**: ngspice 45, ASAP7 BSIM-CMG through OSDI, no layout, wscale = 1
and no mismatch unless stated (the R5 sections name wscale = 2). Each table's first header cell names the deck that made
it; its rows or columns name the corner. Limits quoted are the plan's block budgets.
Design failures are in doc/failures.md.

## bias
Ports `VLO VMID VHI VSW VBN VDD VSS`. A 12k/8k/8k/12k ladder from VDD gives VLO, VMID, VHI
(source impedance 8.4k/10k/8.4k); VSW comes from its own 200k/200k ladder with 2 pF (gates
only); VBN is the nfin=2 diode's gate of a constant-gm reference with start-up, mirrored
by sscp and fllcp.

| bench/tb_bias.sp | VLO / VMID / VHI / VSW (x VDD) | VBN (V) | diode (uA) | supply (uA) | power (uW) |
|---|---|---|---|---|---|
| tt | 0.300 / 0.500 / 0.700 / 0.500 | 0.259 | 1.99 | 23.6 | 16.5 |
| ss_cold | same | 0.277 | 1.15 | 18.0 | 12.0 |
| ss_hot | same | 0.249 | 2.00 | 19.5 | 13.0 |
| ff_cold | same | 0.270 | 2.17 | 30.1 | 22.1 |
| ff_hot | same | 0.243 | 3.58 | 32.7 | 24.0 |

The reference starts at every corner (VBN read at 1.9 us). Open: VBN's current moves
1.15-3.58 uA over corners and the pumps' currents with it; no run at wscale = 2.

## refbuf
Ports `REF CK SMP SMPB PEN REFCK VDD VSS`. REF (0..VDD, 25 ps edges, behind 200 ohm) meets a
DC-coupled 2+2-fin inverter and a kit-cell chain. SMP is a pulse on REF's rise set by
three inverters and an RC; SMPB its break-before-make complement; REFCK rises with REF.
PEN: two kit flip-flops on CK (divbuf's ring clock); the first takes an arm that rises one
inverter after SMP's fall and holds while REF is high, the second takes q1 one CK period
later, and PEN = q1 AND NOT q2 (a NOR of qn1 and qn2 inverted), so PEN is high from the
first CK rise after SMP's fall to the next: one pulse a reference cycle, duty 1/N. Both PEN
edges start on a flip-flop's QN fall; the inverter on qn2 stands in for the NOR's slower
rise (with q2 taken straight from a QN rise, PEN was 6.5 ps short at tt, 11.2 at ss_hot).

bench/tb_refbuf.sp: CK at N fref + fref/8, so over 8 reference cycles the first CK rise
after SMP's fall takes 8 positions 31 ps apart (N = 16); PEN counted at 0.25, 0.5 and 0.75
VDD in every cycle; SMP and SMPB edges from one cycle.

| tb_refbuf, N = 16 | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CK period (ps) | 248.1 | 248.1 | 248.1 | 248.1 | 248.1 |
| PEN pulses a cycle at 0.25 / 0.5 / 0.75 VDD | 1 | 1 | 1 | 1 | 1 |
| PEN width - Tck (ps) | +1.6 .. +1.7 | -3.7 .. +2.7 | +2.3 .. +2.5 | +1.2 .. +1.4 | +1.5 .. +1.5 |
| CK rise to PEN rise (ps) | 99.5-99.5 | 139.7-146.0 | 124.8-125.0 | 71.3-71.5 | 80.4-80.4 |
| SMP's fall to PEN's rise (ps) | 120-337 | 141-352 | 133-350 | 73-290 | 98-315 |
| earliest CK rise that started PEN, after SMP's fall (ps) | 20.1 | -5.0 | 8.3 | 1.7 | 17.3 |
| cycles where the first CK rise after SMP's fall did not start PEN (of 8) | 0 | 0 | 0 | 0 | 0 |
| SMP width (ps) | 60.7 | 77.8 | 78.1 | 44.5 | 50.4 |
| SMPB break-before-make on / off (ps) | 17.0 / 31.4 | 27.2 / 45.3 | 24.9 / 39.8 | 9.9 / 21.7 | 12.3 / 25.0 |
| REF to SMP / REFCK rise (ps) | 94.7 / 58.7 | 133.8 / 79.8 | 120.1 / 72.2 | 67.4 / 43.6 | 76.9 / 48.6 |
| power (uW) | 18.8 | 16.5 | 16.3 | 21.5 | 22.1 |

CK's 8 positions are 31 ps apart, so a CK rise inside the flip-flop's window next to SMP's
fall was tried only where one of them fell there. The bench's SMP/SMPB loads are the first
cut's sspd (36 / 48 fins); the committed sspd puts about 50 / 16 on them (not re-run).
Open: N = 12..15 not run (PEN is one CK period by construction; the arm lasts 2 ns, six
periods at 3.0 GHz).

## sspd
Ports `INP INN SMP SMPB VSP VSN VDD VSS`. INP/INN are ring tap P0/N0 itself (isobuf is
gone). NMOS lvt switches (16 fins) into 8.5 fF holds (7.65 fF at cscale 0.9: kT/C 1.17 mV
rms differential at 105 C, 1.10 with the 1 fF wire, against 1.2), half-size dummies on SMPB. An
antiphase dummy sampler (equal switches and holds) tracks the tap while SMP is low, so the
tap carries one hold a side through the cycle. Its switches take SMP inverted inside sspd
(SMPB rises 31 ps after SMP's fall, 45 degrees past the crossing); its holds are shorted
while SMP is high by two series devices (SMP, and SMP inverted twice), off before the dummy
reconnects and on only after it is off. VSP/VSN sit at the tap's common mode (about
0.15 V), so their loads are PMOS-input.

### with the real ring (bench/tb_dr7.sp)
Ring (ip/ring.sp with today's ring_cell), bias, refbuf from REF behind 200 ohm with CK
from divbuf; sspd on tap 0, divbuf on tap 1, outbuf on tap 2 (30 fF a side), a second sspd
on tap 3 held with its antiphase sampler tracking (SMP at VSS), so tap 3 carries one hold a
side and no kick; VSP/VSN loaded by 30 PMOS fins a side; VCTRL held through 10k with
0.3 pF. Run 1: REF low, 14 ns (ring period, the tap's open slope). Run 2: REF period
16 T0 (1 + 1/(16 ns)), so the sampling instant walks 360/ns degrees a cycle over one ring
period. Edge shift of a sample: the line through the ring's quiet zero crossings after it
against the line before it, read at SMP's fall (lines fit to 2.8-2.9 fs rms). Spur if a
lock point's shift repeats each cycle: 20 log10(s / T0). Band and VCTRL from
bench/tb_ring_op.sp at the corner (sspd tracking on tap 0).

| tb_dr7, schematic | tt, dummy on SMPB (first cut) | tt, dummy on SMP inverted (committed) |
|---|---|---|
| band, VCTRL | 21, 0.3357 V | 21, 0.3357 V |
| ring frequency, free (GHz); tap 0 peak differential (mV) | 4.0227; 236 | 4.0216; 236 |
| samples a period (ns); SMP width (ps) | 16; 60.7 | 8; 60.6 |
| tap 0 open slope at its crossing (V/rad) | 0.2341 | 0.2339 |
| A_d, held curve, rising / falling crossing (V/rad) | 0.192 / 0.240 | 0.223 / 0.232 |
| held peaks (mV) | +231.7 / -232.9 | +218.5 / -224.9 |
| held zero crossings, tap phase (deg) | 11.9 / 193.2 | 15.1 / 193.4 |
| edge shift a sample over the phases (ps) | -8.30 .. -2.19 | -4.03 .. -0.74 |
| edge shift at the lock points (ps); spur if repeated (dBc) | -2.92 / -3.00; -38.6 / -38.4 | -1.33 / -0.98; -45.4 / -48.1 |
| SMP's fall to PEN's rise; PEN width (ps) | 98-323; 231-242 | 98-309; 238-242 |
| run time (s) | 1850 | 1064 |

ss_hot (band 31, VCTRL 0.420 V, tb_ring_op: 3.95 GHz, tap 43 mV peak at 3.5 ns): the ring
decayed to a 75 uV tap in tb_dr7's 14 ns free run, so no sampler figure there
(failures.md). A_d at 16 samples reads the same held curve as the 8-sample secant within
about 2.5 % for a sine; the first cut's uneven phase steps (26-34 degrees, from its
larger kicks) spread its two secants.

Reading: A_d is the tap's own slope less 1-5 % (tracking 0.995 at tt in tb_ring_op).
Every sample advances the ring (shift < 0 at every phase); switching the dummy on SMP
inverted rather than SMPB took the lock points from -3.0 ps to -1.0/-1.3 ps. The walk of
the sampling phase leaves the main hold at the previous sample's value (45 degrees back at
ns = 8), not the common mode it holds at lock, so its reconnection kick here is not the
locked one. Not run: R6-1's unshorted dummy (the same deck on an sspd without Nsa/Nsb);
16 samples with the committed sspd; N = 12 (3.0 GHz); ss_cold, ff_cold, ff_hot; mismatch;
the real sscp and sscmp on VSP/VSN; a locked run at a fixed phase; tb_sampler.sp (updated
for the tap, not run). tb_ring_op at tt with the sspd loads: 3.999 GHz, tap 233 mV peak
differential, A_d (tracking) 0.229 V/rad, tracking gain 0.995.

## sscp
Ports `VSP VSN PEN SSEN PCAL PSGN PCODE4..PCODE0 ONULL7..ONULL0 VCTRL VBN VDD VSS`. A pulsed
transconductor: an lvt PMOS pair with resistor-set tails (about 7.6 uA at tt) and Rg 235k
between the sources, stacked degenerated mirrors, five 2^i-fin slices onto VCTRL while PEN
(one ring period a reference cycle) and SSEN are high, a calibration input (PCAL, PSGN:
+-VDD/7 from a ladder) and an 8-bit resistor offset null ONULL into the pair's sources.
Currents are averages over a 4 ns cycle with PEN one 0.25 ns pulse. VSP > VSN charges VCTRL.

| pump bench (`signoff sim signoff/ringclock.toml pump`, schematic, wscale = 2; the CI rehearsal of commit 22c1d71) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| smaller current at +-0.3 V, code 16 (uA) | 0.5057 | 0.4352 | 0.3672 | 0.6739 | 0.5958 |
| linearity at +-0.25 V | 0.9744 | 0.9952 | 0.9719 | 0.9862 | 0.9585 |
| null step, codes 127-129 (mV) | 2.503 | 2.252 | 2.269 | 2.530 | 2.480 |
| null range, worse end (mV) | 287.9 | 260.7 | 266.5 | 309.7 | 314.4 |
| gm_eff at code 16, 3 sigma over 30 seeds (%) | 51.95 | 92.78 | 33.65 | 65.41 | 22.98 |
| offset before the null, sigma (mV) | 124.4 | 120.5 | 115.5 | - | - |
| offset after the null, 3 x RMS (% of 0.25 V) | 0.835 | 1.753 | 1.137 | 1.649 | 1.231 |
| matched pump's zero before the null (mV) | 25.3 | 26.6 | 36.6 | - | - |

"-": not copied from that run's log. Open: pump_full_scale at the ss corners and
pump_gain_mismatch (signoff/pending); the matched zero's cause is in doc/failures.md.
The bench's seeds run in four decks of 8 pumps (tt: gm 3 sigma 52.00 %, post-null offset
0.902 %; ss_hot 33.69 %, 1.152 %; ff_cold 65.39 %, 1.47 %); it costs 309-327 CPU-s a corner.

## lpf
Ports `VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD VSS`. R 10k and a series transmission gate
to C1 15 pF (`PLATE`), C2 0.3 pF behind its own series gate (`P2`). Priority PRE > PCAL >
FRC. FRC != 00 opens C1's gate and ties VCTRL to a tap. PCAL opens both gates (C1 and C2
keep their charge) and returns VCTRL to VMID through Rcal, 318k x rscale (330k x rscale
at VCTRL with the ladder's VMID tap), so the pump at code 16 moves VCTRL about +-60 mV.
PRE drives VCTRL from VMID and the plate from a switched 1.5k/1.5k divider whose switch
stacks have their middle node clamped to the far rail while PRE is low (off leakage).

Bench: bias block on the taps; VCTRL loaded by 20 fF (ring gates) and 16 gate fins;
PCAL run with FRC = 11 held (PCAL must win) and a pump stand-in of 0.25 ns pulses each
4 ns, 0.185 uA average, +56 then -56 cycles; leakage at DC with VCTRL held.

| bench/tb_lpf.sp (schematic, wscale = 2) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| force to a tap, within 2 mV, worst of six runs (ns; budget 32) | 10.2 | 13.9 | 11.8 | 7.1 | 8.7 |
| PRE from 0 V: plate / VCTRL within 2 mV of VMID (ns) | 93 / 56 | 129 / 83 | 175 / 83 | 50 / 32 | 74 / 47 |
| plate offset from VMID at the end of PRE (mV) | 4.0 | 3.7 | -0.9 | 8.1 | 6.7 |
| released leakage into VCTRL, largest over VLO..VHI / over 0.15-0.55 V (nA) | 0.13 / 0.16 | 0.08 / 0.11 | 0.26 / 2.17 | 0.15 / 0.17 | 0.33 / 0.75 |
| PCAL: VCTRL - VMID at +0.185 / -0.185 uA (mV) | 61.1 / -61.0 | 73.5 / -73.3 | 73.4 / -73.3 | 48.8 / -48.8 | 48.8 / -48.8 |
| PCAL: resistance seen at VCTRL (kohm; 330 x rscale) | 330.0 | 396.7 | 396.4 | 263.7 | 263.8 |
| PCAL: residual of the -120 mV reversal in cycle 9 (% of the swing) | 2.4 | 4.3 | 4.3 | 1.0 | 1.0 |
| PCAL: error of a settle 8 + count 48 window from that tail (%) | 0.15 | 0.30 | 0.31 | 0.05 | 0.05 |
| PCAL: ripple on VCTRL (mV p-p) | 23.9 | 24.3 | 24.2 | 23.4 | 23.4 |
| PCAL: C2 / plate drift while parked, 448 ns (mV) | -0.12 / 0.02 | -0.07 / 0.02 | -0.05 / 0.03 | -0.24 / 0.01 | -0.17 / 0.01 |
| plate step at the release (mV) | -0.10 | -0.14 | -0.19 | -0.04 | -0.05 |

The leakage in the window, 0.33 nA at most, holds a static error of about 0.04 degree
(0.27 V/rad x 1.85 uA/V); the plain PRE stacks gave 4.2 nA at ss_hot. 2.17 nA at 0.55 V
(ss_hot) is the PMOS force gates with VCTRL above VHI, outside the window.
Open: PRE takes 175 ns at ss_hot to 2 mV against the plan's 100 ns (the divider's offset
is pulled in through R C1); the series gates add about 1 % to R and do not follow rscale.

Force bench (bench/force.py, row force_tap): the codes rtl/ drives in PRE, band
search and FAIL (Icarus: a dead ring to cal_fail, NSEL written in FAIL, a live ring) on lpf
with the bias block, VCTRL against the VMID node 8 cycles after the code (PRE at its end,
24 cycles), from VCTRL and the plate at 0.6 and 0.1 V; worst start, mV. Schematic (lpf and
bias, wscale = 2) with the RTL's codes; `signoff sim signoff/ringclock.toml force --corner C`
on seq driving FRC 11, the same figures in the CI rehearsals of commits 2545d7d and 7548c6e;
the CPU row is 7548c6e's.

| bench/force.py | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| PRE / band search, FAIL | 0.76 / 0.01 | 2.02 / 0.06 | 1.14 / 0.05 | 0.66 / 0.00 | 0.76 / 0.01 |
| PRE read after 8 cycles instead (not judged) | 4.80 | 9.69 | 7.98 | 2.18 | 3.49 |
| CPU-s | 58.7 | 53.7 | 58.5 | 55.7 | 50.6 |

In PRE the plate pulls the VMID node itself through R and the force gate: 43 mV above
its ladder value after 8 cycles from 0.6 V at tt, 7 mV at PRE's end (the bench's printed
reads, schematic).

## ring_cell, ring_bias, ring
Ports: ring_cell `INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS`;
ring_bias `VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW VBP VHIG VDD VSS`; ring (parent)
`VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW P0 N0 P1 N1 P2 N2 P3 N3 VDD VSS`. Four cells: a
224-fin PMOS pair on a two-device 192-fin tail into a Min-Jeong load; every band segment
is its own linearized load (its own slvt diode on OUT with its own switch, its own VCTRL
stack); 55 fF a side; ring_bias is a device-for-device replica servoing the high level to
VSW. Taps loaded as in the top level: P0/N0 sspd, P1/N1 divbuf, P2/N2 outbuf, P3/N3 sspd.

| ring bench (`signoff sim signoff/ringclock.toml ring`, schematic, wscale = 2; the CI rehearsal of commit 22c1d71) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cover (GHz) | 1.614-6.156 | 1.185-4.685 | 1.249-4.656 | 2.517-9.451 | 1.923-6.955 |
| smallest overlap (%) | 7.598 | 10.795 | 6.600 | 7.959 | 4.455 |
| Kvco/f at the 4.0 GHz band (/V) | 0.549 | 0.786 | 0.557 | 0.641 | 0.498 |
| one cell's stage gain at that band | 3.352 | 3.399 | 2.402 | 4.637 | 2.767 |
| tap 0's differential peak (mV) | 268.0 | 253.9 | 239.5 | 282.4 | 268.0 |
| tap 0's slope over 2 pi f, A_d (V/rad) | 0.2587 | 0.2450 | 0.2364 | 0.2616 | 0.2616 |

Open: Kvco/f at ss_cold over the plan's 0.5-0.65 /V; the load's incremental-R spread at
the 4 GHz band is 12-47 % (base) against the paper's 10 % (doc/failures.md, issue 7).

## divbuf
Ports `INP INN CK VDD VSS`. PMOS slvt pair (nfin=4 a side, the tap's load), PMOS tail
gated at VSS, NMOS mirror load, two inverters; CK is full swing and rises with INP - INN.
CK loaded by div at N = 16; tap stand-in 0-0.35 V a side through 2 k.

| bench/tb_divbuf.sp | tt | ss_cold | ff_hot |
|---|---|---|---|
| CK / input frequency at 2.0, 4.0, 6.5 GHz (a) | 1.0000, 1.0000, 1.0002 | same | same |
| same, 0.05-0.30 V input, 6.5 GHz | 1.0002 | 1.0002 | 1.0002 |
| CK low / high at 6.5 GHz (mV) | -8 / 708 | -9 / 675 | -5 / 741 |
| CK duty at 4.0 / 6.5 GHz (%) | 52.1 / 52.1 | 51.2 / 51.1 | 53.0 / 52.9 |
| input zero crossing to CK rise, 4.0 / 6.5 GHz (ps) | 28.8 / 26.6 | 32.5 / 29.7 | 26.2 / 24.3 |
| power at 2.0 / 4.0 GHz (uW) | 29.9 / 35.4 | 20.3 / 24.9 | 45.1 / 51.8 |

(a) 1.0002 is the source's start-up inside the window; a lost cycle reads 1.1.
Open: not run on a real ring tap, nor at ss_hot, ff_cold or wscale = 2.

## div
Ports `CK NSEL2 NSEL1 NSEL0 CNTEN DIVCK CNTCK CNTQ1 CNTQ0 VDD VSS`. TSPC /4/5 prescaler and
a two-bit swallow counter of kit flip-flops, DIVCK retimed on CK (N = 12 + NSEL; NSEL2 = 1
gives 16), unchanged. Counting chain (R6-3): a kit clock gate on CNTEN, a TSPC toggle at
CK/2 (CNTQ0) and kit DFFHQNx1 toggles at CK/4 (CNTQ1) and CK/8 (CNTCK), each clocked by the
stage before's inverse: (CNTCK, CNTQ1, CNTQ0) counts the gated CK edges in binary. CNTEN
low holds the gated clock low; the TSPC stage is then static (output keeper) and the kit
flops are static at either clock level, so the outputs hold and the restart adds no edge.
CK from divbuf; DIVCK loads a DFFASRHQNx1 clock pin, CNTCK a DFFHQNx1, CNTQ1/CNTQ0 a 2+2-fin
gate each.

| bench/tb_div.sp chain section (schematic, wscale = 2), 3.0 / 4.0 / 6.5 GHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gated CK edges in two windows of 3 ns | 18 / 24 / 39 | 18 / 24 / - | 18 / 24 / 39 | 18 / 24 / - | 18 / 24 / - |
| cnt_err: 8 x CNTCK falls + end state - start state - gated edges | 0 / 0 / 0 | 0 / 0 / - | 0 / 0 / 0 | 0 / 0 / - | 0 / 0 / - |
| cnt_q0_err: CNTQ0 transitions - gated edges | 0 / 0 / 0 | 0 / 0 / - | 0 / 0 / 0 | 0 / 0 / - | 0 / 0 / - |
| state change while stopped (1.4 ns, CK running) | 0 / 0 / 0 | 0 / 0 / - | 0 / 0 / 0 | 0 / 0 / - | 0 / 0 / - |

Run: the deck's chain section alone (its ratio runs left out for CPU; 1.5-3 CPU-minutes an
11 ns run), one corner at a time; ss_hot's 6.5 GHz column from a run of the same count
stopped after that case. The start state is 6 at every run: `.ic` does not reach
the kit flops' inner latches, which flip QN2 and QN3 at 12-14 ps, before the first gated
edge (2.1 ns); the count starts where the start state is read.
At 6.5 GHz, ss_cold, ff_cold and ff_hot were not rerun with the new count (CPU): the earlier
chain runs (two 5 ns windows, 66 gated edges, every corner) went from state 6 to 7 after
33 edges and to 0 after 66, each (start + edges) mod 8, and held while stopped.
The 4.0 GHz cnt_err of 8 (the whole deck at tt) was the bench's count, not the chain
(doc/failures.md): the old count gave 8 again on the chain-only deck at tt, 4.0 GHz.
Earlier, at tt, the whole deck (820 s, 2 ps steps): N = 12, 16 at 4.0 GHz, 12, 15, 16 at
6.5 GHz exact, first period at N = 12 exact, CNTCK ratio 8.000 at both, CK to DIVCK 33.9 ps,
divbuf + div 72.2 / 52.7 uW with CNTEN high / low (N = 12, 4 GHz); not rerun since (the
netlist is unchanged, the bench changed in its chain section only).
Open: the ratio runs at the other corners with the new chain; a hold of microseconds at
105 C is by construction (every node static) but not simulated (doc/failures.md); NSEL 5-7
give N = 16, not 17-19.

## pfd
Ports `REFCK DIVCK DZW UP DN FLAG VDD VSS`. REFCK (from refbuf) and DIVCK (a full-swing high
pulse from div; the bench uses 300 ps) are full swing, rising edges compared; DZW is a
static level (0 narrow zone, 1 wide); UP and DN drive fllcp's 2-fin NAND gates; FLAG is
CMOS, updated once a reference cycle. No kit cells: 132 FinFET lines, 7 resistors, 5
designed capacitors. Two resettable TSPC-style flops (10 devices each, D high, a 1-fin
keeper on QN so no node floats while DIVCK sits low) and a NAND + three inverters give
RSTN, which gates UP/DN; one more inverter clears the flops, so the outputs close first.
UP = QA . QAS . !QB' . RSTN (DN the mirror): QAS is QA through the zone delay and a
transmission-gate mux, !QB' is QB through the same inverter and an always-on copy of the
mux, so the zone is the delay plus one inverter and a pulse is max(0, |e| - Tdz) wide.
Narrow delay: 23k into the gate of the 24-fin squaring inverter (spreads with R only,
0.8-1.2). Wide (DZW = 1): two 61k sections into 5.7 fF designed capacitors (spreads with
R x C, 0.72-1.32). FLAG: a sticky flop (the same cell, clocked by CKF = REFCK through 27k
into 3.7 fF and two inverters) set by any UP/DN pulse, loaded each CKF edge into a static
master-slave flop.

| bench/tb_pfd.sp (uic), schematic, narrow R 23k; dz = e - width at abs(e) = 150 / 1200 ps | wide R a section | narrow zone DN / UP (ps) | wide zone DN / UP (ps) | FLAG over the 15 points (d) |
|---|---|---|---|---|
| tt | 61k | 57.9 / 61.0 | 635 / 638 | as expected |
| ss_cold | 61k | 63.8 / 68.3 | 887 / 896 | 0 at +-90 ps (runts) |
| ff_cold | 61k | 50.7 / 52.9 | 461 / 463 | as expected |
| tt (e) | 63k | 57.8 / 60.9 | 652 / 656 | as expected |
| ss_hot (e) | 63k | 65.7 / 70.8 | 721 / 727 | 0 at +-90 ps (runts) |
| ff_hot (e) | 63k | 53.2 / 55.7 | 558 / 561 | as expected |
| ss_cold | 63k | 63.6 / 68.2 | 911 / 921 (over 900) | - |
| ff_cold | 63k | 50.6 / 52.8 | 474 / 477 | as expected |

Budgets: narrow 40-80 ps, wide 450-900 ps. The committed pfd has 61k (63k was the first
full set; failures.md, pfd P5); ss_hot and ff_hot ran with 63k only, and their wide zones
with 61k are an estimate from the R scaling (no run): about 700 and 540 ps. (d) points
e = 0, +-30, +-90, +-150, +-300 ps narrow and +-600, +-1200, +-1500 ps wide; "as
expected" is 1 outside the zone, 0 inside; flag_clear read 0 in every run. (e) the bench
without `uic` (its earlier form). Every corner run used the netlist with 18 unused
wire-load lines since removed (P6); the speed deck below gave the same waveforms at tt
after the removal, bench/tb_pfd.sp was not re-run. Beyond the zone the width grows with
slope 0.98-1.01 at every corner run; the other output carries no pulse (area < 0.03 ps);
UP's zone is 2.5-5 ps wider than DN's (REFCK also carries the CKF R-C). From all-zero node
voltages (speed deck, tt, ss_hot, ss_cold, ff_hot) the reset fires within ~5 ps, every
cycle ends with QA and QB low, FLAG reads 1 in the first cycle and 0 after.

Run time, a speed deck outside the repository (pfd alone, REFCK and DIVCK at 250 MHz from
PULSE sources through 6-fin inverters, DIVCK period 4.01 ns so the error steps +10 to
+100 ps, DZW = 0, 0.5 fF on UP/DN, `.tran 1p 40n 0 4p uic`, tt, one process on the
shared machine, the two runs back to back): first cut (kit DFFASRHQNx1 flops, AO22, AND4)
115.0 s, 24398 iterations; this cut 22.1 s, 23022 iterations: 5.2x (an earlier pair
126.3 / 23.8 s, 5.3x); 21.3 s after P6. bench/tb_pfd.sp (74.6 ns, 2 ps step): 96-110 s
a corner (tt 98 s), against about 8 min for the first cut at tt.

Open: wide-zone margins of a few ps at ss_cold (UP 896 ps, 4 ps under 900) and ff_cold
(DN 461 ps, 11 ps over 450), as R x C's 1.83x corner spread nearly fills the 2x window;
the step to try is the narrow path's gate-capacitor delay (R into a ~40-fin restoring
inverter), which spreads with R only; ss_hot's narrow UP zone 70.8 ps (9 ps under 80).
The speed deck at ff_cold (uic from all-zero voltages, PULSE sources) stopped at
1.614 ns with "Timestep too small" at DIVCK's fall after a first cycle that ended with
QA = QB = 0; bench/tb_pfd.sp ran ff_cold to the end; cause not found. FLAG misses pulses
under about 20 ps: near the zone edge (e = +-90 ps at ss_hot and ss_cold) UP/DN are runts
that do not reach the rail (ss_hot: UP area 0.4 ps, DN 4.7 ps). Not run: ss_hot and
ff_hot with 61k; bench/tb_pfd.sp after P6; wscale = 2; mismatch; the whole loop with
this pfd (the loop's run-time figures are the first cut's). Run times are wall and CPU
seconds on a shared machine.

## fllcp
Ports `UP DN FLLEN VCTRL VBN VDD VSS`. Two resistor-defined references (R3-9): a stacked
PMOS diode with RREFP 50k to VSS (8 uA) for the up source and a stacked NMOS diode fed by
RREFN 56k from VDD (7.5 uA) for the down sink; each output is one 5x self-cascode mirror of
its own diode (no PMOS-to-NMOS copy), near 8 uA a fin, steered to VCTRL (rvt switches) or
to a dump diode. VBN is unused. Current about 28 uA at tt, so that the helper's zeta holds
>= 0.7 with C1 = 15 pF (the arithmetic is in ip/fllcp.sp).

| bench/tb_fllcp.sp (schematic, wscale = 2; C1 15p) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Iup / Idn at 0.35 V (uA) | 28.0 / 28.5 | 20.2 / 20.7 | 21.7 / 21.8 | 37.5 / 38.6 | 39.9 / 39.9 |
| up/down mismatch, max over VLO..VHI / over 0.15-0.55 V | 6.6 / 17.3 % | 5.1 / 21.0 % | 10.9 / 39.4 % | 5.8 / 8.2 % | 8.4 / 16.0 % |
| off leakage, max (nA), the pump pin (f) | 0.15 | 0.14 | 0.46 | 0.16 | 0.23 |
| zeta N = 16 / 12 (Kvco 2.3 GHz/V) | 1.23 / 1.42 | 1.31 / 1.52 | 1.23 / 1.42 | 1.08 / 1.25 | 1.23 / 1.42 |
| Iup / Idn into the filter (uA) | 27.6 / 29.0 | 21.0 / 23.4 | 21.0 / 22.5 | 36.7 / 38.2 | 38.7 / 39.6 |

| bench/tb_fllcp_mc.py, 30 seeds (outside CI) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Iup at 0.35 V: sigma, min (uA) | 3.90, 18.2 | 3.41, 11.7 | 2.50, 15.4 | 6.02, 22.4 | 4.55, 28.4 |
| Idn at 0.35 V: sigma, min (uA) | 4.36, 18.0 | 3.80, 11.8 | 3.05, 14.4 | 6.25, 23.6 | 4.95, 27.7 |
| up/down mismatch at 0.35 V: sigma, worst | 19.2 %, -48.7 % | 23.4 %, -60.3 % | 16.6 %, +41.6 % | 21.5 %, -57.0 % | 15.5 %, -37.8 % |
| zeta N = 16: matched, min (seeds < 0.7) | 1.229, 0.985 (0) | 1.313, 0.998 (0) | 1.231, 1.002 (0) | 1.079, 0.834 (0) | 1.230, 1.025 (0) |

The last revision at 30 pF gave an up/down sigma of 48.7 % at tt and a worst zeta of 0.47
at ff_cold. (f) The forced node's own 10 Gohm shunt taken out; the shunts on the pump's
inner nodes still add about 0.1 nA at ss_hot (0.350 nA with 1 Tohm a node, a DC run that
converges at tt, ss_hot and ff_hot only: 0.039 and 0.121 nA there). Before, with the
forced node's shunt: 0.20 / 0.19 / 0.51 / 0.21 / 0.28 nA. The leak is the up switch's
subthreshold current at 0.115 V of reverse gate drive (VCTRL 0.55 V); a stacked switch
did not cure it (doc/failures.md). tb_fllcp.sp at all five corners after this change:
every other figure as in the table. Open: the mismatch's sigma (15-23 %) is over the plan's
10 %; off leakage 0.46 nA at ss_hot, 8 % under 0.5 as read; nominal mismatch 10.9 % at
ss_hot's VHI.

## sscmp
Ports `VSP VSN PEN THR6 THR5 THR4 THR3 THR2 THR1 THR0 SSERR CMPA SGN VDD VSS`; 112 FinFETs
(the first cut's 548). Threshold DAC: two 256-unit strings VDD..VSS (20k units, 0.14 uA
each, unit VDD/256). Each string from VSS: a fixed foot (1 unit P, 2 units N), a fine
section of 1, 2 and 4 units with rvt bypass switches (bits 2..0; in on bits high for P, low
for N), a 16-tap coarse ladder of 8-unit steps, the fine complement (lvt bypass, so the
string stays 256 units), the top resistor. The fine section lifts the coarse ladder; a
4-level rvt tree takes tap THR[6:3] (VRP) or 15 - THR[6:3] (VRN), carrying no current. VRP
sits THR + 1 units up, VRN 129 - THR, so VRP - VRN = (THR - 64) VDD/128 about 65/256 VDD.
Three PMOS-input StrongARMs (2-fin signal and reference pairs on one tail): A trips on VSP
- VSN > VRP - VRN (CMPA), B on VSN - VSP > VRP - VRN, S on VSP - VSN > 0 (reference pair
on a VDD/4 divider; SGN); NOR latches hold each decision; SSERR = A or B. Evaluate window:
from PEN's rise (NOR of PEN and a node S charged while PEN is high) until S decays through
120k / 6 fF, then reset for the rest of the cycle, so the reset's kick lands after the
pump's window.

| bench/tb_sscmp.sp, schematic, wscale 2 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DAC LSB (mV); over VDD/128 | 5.424; 0.992 | 5.145; 0.990 | not run | not run | not run |
| DAC range, code 0 / 127 (mV) | -347.2 / +341.7 | -329.3 / +324.1 | not run | not run | not run |
| DAC steps min / max; INL (LSB) | 0.952 / 1.245; 0.157 | 0.948 / 1.283; 0.182 | not run | not run | not run |
| CMPA nominal at code 118 (mV) | 295.3 | 280.5 | not run | not run | not run |
| CMPA trip, codes 10 / 64 / 118, 0.16 V (mV) | -281.0 / 0.43 / +280.1 | -260.9 / 1.19 / +258.5 | not run | not run | not run |
| CMPA gain, code 118, 0.12 / 0.16 / 0.20 V | 0.871 / 0.947 / 1.056 | 0.843 / 0.917 / 0.969 | not run | not run | not run |
| CMPA gain, code 118, at 65/256 VDD | 0.993 | 0.939 | not run | not run | not run |
| SSERR lower trip, code 118 (mV) | -279.8 | -260.0 | not run | not run | not run |
| SGN trip (mV) | 0.43 | -0.06 | not run | not run | not run |
| trips at a bracket's edge; latch presets failed | 0; 0 | 1; 0 | not run | not run | not run |
| decision at 1 mV, PEN to latch (ps) | not read (bench bug) | not read (bench bug) | not run | not run | not run |
| evaluate window (ps) | not read (bench bug) | not read (bench bug) | not run | not run | not run |
| CMPA held through reset (VDD) | not read (bench bug) | not read (bench bug) | not run | not run | not run |
| kick by PEN's end, diff / cm (mV) | -9.2 / +19.2 | -5.9 / +14.4 | not run | not run | not run |
| kick after reset, diff / cm (mV) | -0.05 / +0.58 | -0.10 / +1.54 | not run | not run | not run |
| input load VSP, reset / evaluated (fF) | 0.53 / 0.81 | 0.52 / 0.75 | not run | not run | not run |

Trips are the held vd (VSP - VSN just before PEN) to 1.25 mV, the holds charged through a
transmission gate (an NMOS alone did not pass 0.34 V at ss); the trip at a bracket's edge
at ss_cold is code 118 at 0.12 V (the gain is below the figure). The gain at the reference's
own common mode is 0.993 at tt, 0.939 at ss_cold (a part that is not the common mode acts
there): its spread over 0.12-0.20 V is the two pairs' overdrive ratio (failures.md), open. DAC, 40 codes about every coarse step at tt and ff_hot:
steps 0.969 / 0.968 min, 1.205 / 1.177 max (decks not committed); the largest step is
63 -> 64, the fine section's full swing. Decision time, window and hold at tt and ss_cold: not read,
the deck set the source vd 1 mV over the held trip, below it (fixed after these runs).
The deck takes 4.4 CPU-minutes at tt (10-13 with the first cut's 508-FinFET DAC).
Open: the gain over the common mode; the kick during PEN (the pump's window); the offsets
over seeds (bench/tb_sscmp_mc.py, written, not run).

## vmon
Ports `VCTRL VLO VHI REFCK VCLO VCHI VDD VSS`. A PMOS-input (low) and an NMOS-input (high)
StrongARM compare VCTRL with VLO/VHI, each reached through 100k into 200 fF, against taps
of an internal 700k ladder 20 mV inside the window; REFCK's rise evaluates, NOR2/NAND2
latches hold VCLO/VCHI. Taps from a copy of bias's 40k ladder; 2 mV resolution.

| bench/tb_vmon.sp, tt | VCTRL rising | VCTRL falling |
|---|---|---|
| VCLO trips at | VLO + 21.2 mV | VLO + 20.8 mV |
| VCHI trips at | VHI - 18.8 mV | VHI - 21.2 mV |

Kick on VLO / VHI 0.026 / 0.021 mV peak-to-peak; VCTRL moves 0.35 mV across an edge.
Open: other corners not run; no mismatch run.

## outbuf
Ports `INP INN CLKP CLKN VDD VSS`. Per side: 1 fF into a self-biased inverter kept linear
(100k), 5 fF into a second that squares, then 16/20- and 56/70-fin (N/P) drivers into the
ADC's 30 fF; cross-coupled pairs on the last three nodes make CLKP and CLKN switch
together. 4.0 GHz sine input.

| bench/tb_outbuf.sp | duty P / N (%) | rise / fall (ps) | skew (ps) | power (mW) | tap load (fF, uS) |
|---|---|---|---|---|---|
| tt | 50.04 / 50.04 | 8.55 / 8.33 | 0.11 | 0.230 | 1.53, 4.6 |
| ss_cold | 50.16 / 50.16 | 9.95 / 9.74 | 0.41 | 0.184 | 1.73, 7.9 |
| ss_hot | 49.97 / 49.97 | 12.44 / 11.59 | -0.09 | 0.199 | 1.42, 7.1 |
| ff_cold | 50.02 / 50.02 | 5.97 / 6.15 | 0.05 | 0.280 | 1.41, 2.4 |
| ff_hot | 50.05 / 50.05 | 7.41 / 7.30 | 0.13 | 0.305 | 1.60, 5.2 |
| tt, wscale = 2 | 50.06 / 50.06 | 9.03 / 8.81 | 0.14 | 0.242 | 2.07, 5.7 |

The same deck with a delvtrand draw on each of its 28 FinFET lines (seeds 1-10 a
corner): duty sigma 0.43-0.62 %, mean +- 3 sigma inside 48-52 % at every corner but
ss_hot's CLKN (52.00 %). At 3.0 GHz, tt: 49.99 / 50.00 %, 0.182 mW.

Open: jitter not simulated (budget 0.4 ps); with no input the DC point is metastable and
the idle state depends on the start; the tap load is heavier than the other taps'
stand-in; the seed loop is not a committed bench yet.
