# ringclock blocks: datasheet (first cut)

One section per leaf of `ip/` (ring_cell and ring_bias with their parent ring). Every
figure is **schematic**: ngspice 45, ASAP7 BSIM-CMG through OSDI, no layout, wscale = 1
and no mismatch unless stated. Each table's first header cell names the deck that made
it; its rows or columns name the corner. Limits quoted are the plan's block budgets.
Design failures are in docs/failures.md.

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
Ports `REF SMP SMPB PEN REFCK VDD VSS`. REF (0..VDD, 25 ps edges, behind 200 ohm) meets a
DC-coupled 2+2-fin inverter and a kit-cell chain. SMP is a pulse on REF's rise set by
three inverters and an RC; SMPB its break-before-make complement; PEN is low from before
SMP's rise to >= 150 ps after its fall; REFCK rises with REF. One cycle read at 9 ns.

| bench/tb_refbuf.sp | SMP width (ps) | PEN high after SMP fall (ps) | PEN fall to SMP rise (ps) | BBM on / off (ps) | REF to REFCK (ps) | power (uW) |
|---|---|---|---|---|---|---|
| tt | 57.3 | 232 | 17.2 | 18.7 / 19.4 | 55.2 | 7.6 |
| ff_cold | 42.1 | 162 | 10.9 | 11.7 / 13.6 | 41.2 | 8.9 |
| ss_cold | 73.5 | 298 | 23.8 | 26.2 / 24.9 | 67.6 | 6.5 |

Open: ss_hot and ff_hot not run on this netlist; SMP's width spans 1.75:1 against the
2:1 window (40-80 ps); the plan's AC-coupled self-biased input is not in this cut.

## isobuf
Ports `INP INN VSW ISOP ISON VDD VSS`. Two degenerated PMOS stages from one ring tap
(stage 1, slvt nfin=4 a side, is the tap's load) into sspd's holds (700 ohm loads); a
replica tail servoed to VSW sets I0 x R2L = 0.4 VSW, so the output common mode and the
linear range track VSW. VSW meets one gate.

| bench/tb_sampler.sp (with sspd, refbuf; 4.0 GHz tap stand-in through 2 k) | A_d (V/rad) | held peaks (mV) | isobuf power (mW) |
|---|---|---|---|
| tt | 0.236 | +-189.6 | 0.31 |
| ss_cold | 0.249 | +-203 | 0.233 |

Open: A_d over corners (DR-2, +-8 %) is not met: the gain is mostly gm x R and the
replica holds I x R, not gm (a gain replica or a limiter is the next step); A_d at tt is
6 % under 0.25 V/rad, and with the real ring tap 0.18 V/rad at tt, 0.17 at ss_cold
(bench/tb_dr7.sp, under sspd), as A_d follows the tap's amplitude; ff_hot, 3.0 GHz and
reverse isolation (3 fC kick) not run; the tap-load dummy isobuf in ringclock.sp doubles
the power (stage 1 alone would do).

## sspd
Ports `ISOP ISON SMP SMPB VSP VSN VDD VSS`. NMOS switches (lvt, 16 fins) into 10 fF holds,
half-size dummies on SMPB; no antiphase dummy sampler (DR-7). VSP/VSN sit at isobuf's
common mode, so their loads are PMOS-input. VDD is unused inside.

| bench/tb_sampler.sp | kT/C, differential (mV rms; budget 1.1) | held offset (mV) |
|---|---|---|
| tt | 0.907 | < 0.01 |
| ss_cold | 0.765 | - |

Open: track bandwidth (budget > 12 GHz) not simulated (in the DR-7 run below the
sampled slope is 7-9 % under isobuf's open slope at tt, 17 % at ss_cold).

### sampling path with the real ring (bench/tb_dr7.sp)
DR-7's case: ring (real tap loads as in ringclock.sp: isobuf, divbuf, outbuf, a dummy
isobuf), bias, refbuf from REF (25 ps edges, 200 ohm), isobuf on tap 0, sspd; VSP/VSN
loaded by a PMOS gate stand-in of 24 + 6 fins a side (heavier than sscp's and sscmp's
2 + 4); VCTRL held through 10k with 0.3 pF, no pump. Run 1: REF low, 14 ns (ring period,
isobuf's open slope). Run 2: REF period 16 T0 (1 + 1/256), so the sampling instant walks
22.5 degrees a cycle, 16 samples over one ring period (69.6 ns). Edge shift of sample k:
the line through the ring's quiet zero crossings after it against the line before it,
read at SMP's fall (lines fit to 0.3-0.4 fs rms; 2.3 fs in the first, settling interval).

| bench/tb_dr7.sp, first version (below), schematic | tt | ss_cold |
|---|---|---|
| band, VCTRL | 17, 0.332 V | 28, 0.303 V |
| ring frequency (GHz) | 4.00308 | 4.00279 |
| tap 0 / isobuf output, peak differential, free (mV) | 262.1 / 162.7 | 233.6 / 173.0 |
| isobuf open slope at its zero crossing (V/rad) | 0.1986 | 0.2107 |
| SMP width (ps) | 57.0 | 73.4 |
| A_d, held curve, secant at rising / falling zero crossing (V/rad) | 0.1846 / 0.1813 | 0.1737 / 0.1749 |
| held peaks; mean over the 16 phases (mV) | +158.31 / -158.16; +0.164 | +163.91 / -163.43; +0.50 |
| held zero crossings, tap phase (deg) | 32.90 / 213.25 (180.35 apart) | 40.17 / 220.20 (180.03 apart) |
| edge shift a sample: mean; range (fs) | 0.00; -0.85 .. +2.11 | 0.62; -0.28 .. +6.74 (c) |
| edge shift at the lock points (fs); spur if repeated each cycle | -0.65 / +0.03; < -110 dBc | 0.40 / 0.47; < -114 dBc |
| run time (s) | 1243 | 1285 |

(c) +6.74 fs is sample 1, in the settling interval (line residual 5.7 fs; 1.13 fs against
the free run); samples 2-15: -0.24 .. +0.75 fs. At tt the 1-2 fs of samples 0 and 1 are
also at their interval's residual.

The figures come from the deck's first version, with the same circuit, sources and
transients; its figure block failed after the runs (failures.md, sspd) and was then
rewritten, so the committed deck was not re-run end to end. The phases, A_d and edge
shifts were read from that version's waveforms by a short script outside the repository,
with the committed deck's definitions. The committed figure block, run in ngspice on the
tt waveforms (`load`), prints the same held curve, A_d 0.1847 / 0.1813 V/rad and zero
crossings 32.90 / 213.26 deg, but shifts of -3.5 .. +3.3 fs (line residual 2.6 fs rms):
ngspice's interpolated crossings resolve about 3 fs, so the fine edge-shift figures are
the script's.

Reading: the sampler leaves no offset at this resolution (mean 0.16 mV, 0.05 degree at
0.18 V/rad; mismatch not included) and does not move the ring: under 2.1 fs at any phase,
under 0.7 fs at the lock points, with no structure against phase above 0.3-0.4 fs (spur
limit -32 dBc). The sampled slope is 7-9 % under isobuf's open slope at tt and 17 % at
ss_cold, consistent with the track pole (about 14 ps, (700 ohm + ~400 ohm switch) x
~12.5 fF, an estimate with no run). With the real tap (262 mV peak differential at tt
against tb_sampler.sp's 350 mV stand-in) A_d is about 25 % under tb_sampler.sp's: A_d
follows the ring's amplitude (isobuf's open item). Not run: ss_hot, ff_cold, ff_hot;
N = 12 (3.0 GHz); a second SMP width at one corner; mismatch; the real sscp/sscmp on
VSP/VSN; a free run as long as the kicked run; a separate reverse-isolation (3 fC) bench.

## sscp
Ports `VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCTRL VBN VDD VSS`. A PMOS slvt
pair degenerated by Rg = 390k, self-cascode mirrors into five binary up/down slices
steered by rvt switches to VCTRL or a mid-rail dump (PEN or SSEN low dumps all). VSP > VSN
charges VCTRL. Code 16 unless stated, VCTRL 0.35 V, input common mode 0.20 V.

| bench/tb_sscp.sp | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gm_eff code 1 / 16 / 31 (uA/V) | 0.110 / 1.759 / 3.41 | 0.090 / 1.436 / 2.79 | 0.141 / 2.243 / 4.35 | 0.089 / 1.411 / 2.74 | 0.142 / 2.266 / 4.40 |
| gm_eff(16) x rscale (uA/V) | 1.759 | 1.723 (-2.0 %) | 1.795 (+2.0 %) | 1.693 (-3.7 %) | 1.813 (+3.1 %) |
| linearity at +0.25 / -0.25 V | 0.98 / 0.98 | 0.98 / 0.98 | 0.98 / 0.99 | 0.96 / 0.97 | 0.99 / 0.99 |
| output offset, no mismatch (nA) | 2.9 | 19.7 | 4.0 | -4.1 | 51.4 |
| leakage, PEN low, code 31 (nA) | 0.016 | 0.069 | 0.021 | 0.010 | 0.032 |
| effective duty d, PEN at 250 MHz | 0.98 | 0.96 | 0.99 | 0.96 | 0.99 |
| supply (uA) | 8.1 | 7.8 | 9.3 | 4.9 | 14.4 |

Open: mismatch is in no committed bench; a twenty-draw DC check (not committed) gave an
offset sd of 0.82 uA and a gm_eff sd of 62 %: neither is held. Input common mode only at
0.20 V; no .noise; no wscale = 2.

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

## ring_cell, ring_bias, ring
Ports: ring_cell `INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS`;
ring_bias `VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW VBP VHIG VDD VSS`; ring (parent)
`VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW P0 N0 P1 N1 P2 N2 P3 N3 VDD VSS`. Four cells: a
PMOS pair (56 fins, 96-fin tail) into a Min-Jeong load (VCTRL on the triode stack's slvt
bottom device), a fixed stack, five binary band stacks, 49 fF a side; ring_bias servoes a
replica's high level to VSW through VBP. Taps swing about VSS..VSW.

bench/tb_ring.sp at tt, all 32 codes x 5 VCTRL points: 1.731 GHz (band 0, VLO) to
5.970 GHz (band 31, VHI), monotonic in the code, step 6.8 % (bottom) to 1.9 % (top),
overlap at least 8.3 % (bands 30-31) and 10.7 % over 3-4 GHz; Kvco at 4.0 GHz 1.93 GHz/V
(band 17, chord), 0.48 /V. Per corner below: the same deck on codes 0, 8, 16, 24, 31
(window 0.30-0.70 VDD), tb_ring_op.sp (band nearest 4.0 GHz), tb_ring_load.sp (BAND 15).

| tb_ring.sp (reduced), tb_ring_op.sp, tb_ring_load.sp | f range (GHz) | margin under 3.0 / over 4.0 GHz | Kvco chord near 4 GHz | band, VCTRL at 4.0 GHz | peak diff. amplitude (V) | rise / fall (ps) | ring + bias power (mW) | replica / VSW (V) | load R: chord difference / incremental spread |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.73-5.97 | 73 % / 49 % | 1.93 GHz/V (0.48 /V) | 17, 0.332 V | 0.262 | 52.3 / 49.6 | 1.59 | 0.352 / 0.350 | 11 % / 38 % |
| ss_cold | 1.16-4.60 | - / 15 % | 1.66 GHz/V (0.42 /V) | 28, 0.303 V | 0.234 | 54.1 / 48.1 | 1.48 | 0.332 / 0.333 | 18 % / 57 % |
| ss_hot | 1.36-4.50 | - / 12.5 % | 1.59 GHz/V (0.40 /V) | 28, 0.289 V | 0.142 | 51.8 / 50.2 | 1.38 | 0.332 / 0.333 | 11 % / 41 % |
| ff_cold | 2.72-9.13 | 10.4 % / - | 2.9 GHz/V (about 0.72 /V) | 5, 0.349 V | 0.303 | 50.7 / 52.4 | 1.56 | 0.371 / 0.367 | 7.7 % / 29 % |
| ff_hot | 2.17-6.56 | 38 % / - | 1.88 GHz/V (0.47 /V) | 13, 0.331 V | 0.258 | 50.9 / 51.0 | 1.97 | 0.374 / 0.367 | 5.1 % / 22 % |
| tt, wscale = 2 | 1.69-5.80 | 78 % / 45 % | 1.91 GHz/V (0.48 /V) | not run | | | | | |

Open: Kvco/f falls as 1/f across bands (VCTRL in the base load only): 0.40-0.72 /V at
4 GHz over corners against DR-3's 0.5-0.65; load linearity misses 10 %; rise and fall
12 % apart at ss_cold; small amplitude at ss_hot; ff_cold's top bands reach 9.1 GHz,
above divbuf/div's 6.5 GHz; the 32-code table ran at tt only; no phase noise, mismatch
or supply run.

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
Ports `CK NSEL2 NSEL1 NSEL0 CNTEN DIVCK CNTCK VDD VSS`. TSPC /4/5 prescaler and a two-bit
swallow counter of kit flip-flops, DIVCK retimed on CK (N = 12 + NSEL; NSEL2 = 1 gives 16);
a kit clock gate and three TSPC toggles give CNTCK = CK/8, static while CNTEN is low.
CK from divbuf; DIVCK loads a DFFASRHQNx1 clock pin, CNTCK a DFFHQNx1.

| bench/tb_div.sp | tt (b) | ss_cold | ff_hot |
|---|---|---|---|
| N = 12, 16 at 4.0 GHz; 12, 15, 16 at 6.5 GHz; first period at N = 12 | exact | exact | exact |
| CNTCK ratio at 4.0 / 6.5 GHz; CNTCK swing, CNTEN low | 8.000 / 8.000; 0.0 mV | same | same |
| CK rise to DIVCK rise at 4 GHz (ps) | 25.4 | 29.5 | 22.3 |
| divbuf + div power, N = 12, 4 GHz, CNTEN high / low (uW) | 58.8 / 48.2 | 44.4 / 35.6 | 81.2 / 68.1 |

(b) the bench one revision earlier: same netlists, DIVCK loaded by a DFFHQNx1.
Open: decks with div need `.option rshunt=1e9` or `.ic` on its flop outputs; NSEL 5-7
give N = 16, not 17-19; start-up from arbitrary states ran only in a deck not committed;
ss_hot, ff_cold and wscale = 2 not run.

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
Ports `UP DN FLLEN VCTRL VBN VDD VSS`. Reference of about 2.3 uA defined by a resistor
(RREF, 190k, from the stacked PMOS diode's gate at about 0.44 V to VSS, review R3-9); VBN is
no longer used and stays in the port list. The diode is mirrored into self-cascode
sources, up ~5.2x and down 5x, always on, steered to VCTRL (rvt switches) or to a dump
diode; FLLEN low opens the reference and parks the source and sink gates at their rails.

Nominal: bench/tb_fllcp.sp on ip/fllcp.sp (schematic, wscale = 2), each corner's header
as `signoff sim signoff/ringclock.toml pump --corner C` writes it (a run outside CI of
the commit "fllcp: resistor-defined reference"; its folders are not kept).

| bench/tb_fllcp.sp | Iup / Idn at 0.35 V (uA) | up/down mismatch, max over 0.15-0.55 V | off leakage, max (nA) | zeta N = 16 / 12 (Kvco 2.3 GHz/V) | Iup / Idn into the filter (uA) |
|---|---|---|---|---|---|
| tt | 12.20 / 11.91 | 6.6 % | 0.189 | 1.13 / 1.31 | 12.08 / 12.40 |
| ss_hot | 10.34 / 10.09 | 8.2 % | 0.389 | 1.19 / 1.37 | 10.37 / 10.91 |
| ff_hot | 17.98 / 17.66 | 8.3 % | 0.242 | 1.16 / 1.34 | 17.56 / 17.68 |
| ff_cold | 15.31 / 14.97 | 5.9 % | 0.198 | 0.96 / 1.11 | 14.85 / 14.76 |
| ss_cold | 8.57 / 8.31 | 6.0 % | 0.182 | 1.19 / 1.38 | 9.46 / 10.67 |

Over mismatch: `python3 bench/tb_fllcp_mc.py HEADER_DIR OUT_DIR [--ip FILE] [--bias]`
(30 fixed seeds, numpy default_rng(1000 + k), 15 mV a FinFET line on fllcp; VBN from the
bench's unmatched resistor-fed diode; schematic, wscale = 2). "Before" is ip/fllcp.sp at
commit d9d78c0 (VBN copied by one nmos_lvt nfin=2), "after" this schematic.

| run (bench/tb_fllcp_mc.py, outside CI; folders not kept) | Iup at 0.35 V: sigma, min (uA) | Idn: sigma, min (uA) | up/down mismatch at 0.35 V: sigma, worst | zeta N = 16: matched, min (seeds < 0.7) |
|---|---|---|---|---|
| tt, before (fllcp_mc_before_tt) | 5.44, 2.95 | 7.42, 1.03 | 53.6 %, -101.6 % | 1.118, 0.334 (3) |
| tt, before, bias drawn too (fllcp_mc_before_bias_tt) | 14.33, 0.17 | 14.93, 0.06 | 58.3 %, -115.4 % | 1.118, 0.077 (8) |
| tt, after (fllcp_mc_after_tt) | 3.88, 5.69 | 5.45, 3.76 | 48.7 %, +113.8 % | 1.133, 0.637 (3) |
| tt, after, bias drawn too (fllcp_mc_after_bias_tt) | same as after: VBN unused | | | |
| ff_cold, before (fllcp_mc_before_ff_cold) | 8.31, 2.82 | 11.26, 0.71 | 63.3 %, +119.4 % | 0.970, 0.210 (8) |
| ff_cold, after (fllcp_mc_after_ff_cold) | 5.98, 5.64 | 8.29, 3.56 | 57.8 %, +132.9 % | 0.964, 0.470 (9) |

ff_cold is the worst corner (lowest nominal zeta). The resistor-defined reference removes
the bias block's spread and the VBN copy's (the worst seed's current rose from 0.06 to
3.6 uA), but the mirrors' own mismatch (about 30 % sigma each of up and down, 49-58 %
sigma up/down) is not reduced. Open: helper zeta >= 0.7 and up/down mismatch < 10 %
over mismatch are not met (3 seeds of 30 at tt and 9 at ff_cold under 0.7; 28-29 of 30
over 10 %). A degenerated version (resistors of 35-60 mV in place of the triode source
devices) gave at tt sigma 27.6 % up/down and zeta min 0.896 but broke the nominal
compliance (docs/failures.md); the cure left is a trim or a calibrated (current-copier)
sink. The leakage holds up to 55 pA of the bench's rshunt; the loop bench was not rerun.

## sscmp
Ports `VSP VSN PEN THR6 THR5 THR4 THR3 THR2 THR1 THR0 SSERR CMPA SGN VDD VSS`.
Threshold DAC: a 129-tap ladder from VSS to VDD/2 (2.7k units, 128 units above it, 1 uA);
two 7-level NMOS tree muxes take VRP = tap THR and VRN = tap 128 - THR, so
VRP - VRN = (THR - 64) VDD/128 about VDD/4, monotonic by construction. Three PMOS-input
StrongARMs (2-fin signal and reference pairs on one tail): A trips on VSP - VSN > VRP -
VRN (CMPA), B on VSN - VSP > VRP - VRN, S on VSP - VSN > 0 (reference pair on the VDD/4
tap; SGN); NOR latches hold each decision; SSERR = A or B. Evaluate window: from PEN's
rise (NOR of PEN and a node S charged while PEN is high) until S decays through 120k /
6 fF, then reset for the rest of the cycle, so the reset's kick lands after the pump's
window.

| bench/tb_sscmp.sp, schematic, wscale 2 | tt |
|---|---|
| DAC LSB (mV); over VDD/128 | 5.424; 0.992 |
| DAC range (mV), code 0 / 127; code 64 | -347.1 / +341.7; -0.003 |
| DAC steps (LSB), min / max; INL (LSB) | 0.997 / 1.003; 0.046 |
| CMPA trip, code 10 / 64 / 118 at 0.16 V common mode (mV; nominal -295.3 / 0 / +295.3) | -290.0 / -0.3 / +290.0 |
| CMPA trip at code 118, common mode 0.12 / 0.20 V (mV) | < 275.6 / > 315.0 (outside the +-20 mV bracket) |
| SSERR lower trip, code 118 (mV) | -288.8 |
| SGN trip (mV) | -0.3 |
| decision, PEN's rise to the latch, 1 mV over the trip at code 118 (ps) | 94 |
| evaluate window, PEN's rise to reset (ps) | 960 |

All 128 codes at tt (a run of the deck's first version): steps 0.997-1.004 LSB,
monotonic. Trip points to 0.6 mV (six bisection steps).
Open: the threshold's gain follows the input common mode (failures.md); the other
corners; the offsets over seeds (bench/tb_sscmp_mc.py, not yet run).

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
