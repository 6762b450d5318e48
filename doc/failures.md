# Design failures

Each failure met so far, one entry each: symptom, cause, fix. Figures are schematic
(ngspice 45, ASAP7 BSIM-CMG through OSDI, wscale = 1) unless marked model, and name the
deck and corner that made them. "Not fixed" entries are open; the block's open list in
doc/blocks.md carries them.

## Kit cells (every block and deck that holds them)

- **Kit cells would not load.** Symptom: "incorrect model type" (or "model type
  mismatch") on every transistor of the kit's cells, then "unknown parameter (w)".
  Cause: asap7sc7p5t_28_R.sp writes `M` lines with `W=`; the OSDI BSIM-CMG models need
  `N` lines and take `nfin`, not `w`. Fix: a run folder's cells.spice takes a copy with
  M renamed to N and W dropped, as signoff does to the cells it supplies. sscp's decode
  gates were written as FinFET lines instead.
- **Operating point fails with kit cells.** Symptom: "Transient op failed, timestep too
  small" at ss_cold on the benches with kit cells (tb_pfd.sp, tb_sscmp.sp,
  tb_vmon.sp); a 5 ps maximum step aborted at the first edge. Cause: not analysed
  (the same extracted cells stop refbuf's operating point, below). Fix: `.options
  rshunt=1e10` (tb_fllcp.sp too) and a step of 2 ps or less.

## refbuf

- **No operating point.** Symptom: every bench with refbuf stopped before time zero
  ("Transient op failed, timestep too small", NaN on every node), with the AC-coupled
  self-biased input of the plan. Cause: ngspice's operating-point search (gmin, source
  stepping, pseudo-transient) did not converge on the chain of extracted kit cells with
  internal wire loads; a self-biased inverter at its trip point feeding four more made it
  worse. Fix: the input inverter is two FinFET lines, DC-coupled (REF is full swing); the
  benches start from `uic`. The plan's AC-coupled input is not in this cut.
- **PEN released too early at ff_cold.** Symptom: PEN high 145 ps after SMP's fall
  (tb_refbuf.sp, ff_cold; Rdl 8 k, 16 weak inverters; limit >= 150 ps). Cause: the
  inverter chain runs at 0.70x its tt delay at ff_cold. Fix: 18 stages; Rdl 7 k
  centres SMP's width (42.1 ps ff_cold to 73.5 ps ss_cold, tb_refbuf.sp).

- **PEN short of a CK period.** Symptom: width Tck - 6.5 ps at tt, Tck - 11.2 ps at
  ss_hot (-17.5 ps with CK at SMP's fall; tb_refbuf.sp, N = 16). Cause: PEN rose from
  the first flip-flop's QN fall through the NOR's series PMOS and fell from the second's
  QN rise through its NMOS. Fix: the second flip-flop takes q1, so both PEN edges start
  on a QN fall, and an inverter on its output stands in for the NOR's slower rise:
  Tck + 2.7 ps at ss_hot (-3.7 ps with CK at SMP's fall).

## isobuf

- **Gain a third of the target.** Symptom: differential gain 0.33 at tt (isobuf alone,
  4 GHz, 12 fF loads; a deck not committed): held amplitude near 0.12 V against
  0.25 V/rad. Cause: gm overestimated: the 4-fin slvt pair at 40 uA runs at gm/ID ~ 7
  (2/gm ~ 7.5 k), larger than the 8 k degeneration. Fix: R1S 8 k -> 4 k, R2S 1.4 k ->
  300 ohm; A_d 0.236 V/rad at tt (tb_sampler.sp). gm now sets most of the gain, so A_d
  moves with gm over corners (not fixed, DR-2).
- **Held samples 0.0 mV at start (bench).** Symptom: the first tb_sampler.sp runs held
  0.0 mV for 9-11 of 16 samples, then a lopsided curve. Cause: under `uic` the servo
  started with VBP at VDD (tails off); an `.ic` on VBP alone was undone by VDD's step
  through Ccomp; the bench's VSW ladder (50 k x 1 pF) ramped for ~50 ns. Fix: `.ic` on
  VBP, VSW and the supply nodes; VBP reads 0.2848 V at 9 ns and at 70 ns (tt).

## sspd (bench/tb_dr7.sp, DR-7)

- **Phases and shifts printed as 0.** Symptom: the deck's first version printed the
  held values right but every phase ~0 degrees and every edge shift 0. Cause: the
  control block defined `tkick` before the second `tran`; the new run's plot did not
  hold it, the crossing loop's condition found no vector and the loop never ran. Fix:
  the committed deck re-defines every scalar it needs after the second `tran` (`let
  tkick = $tkicks`, run 1's vectors read as `tran1.<name>`); that run's waveforms were
  read with the same definitions by a short script outside the repository, and the
  committed deck was not re-run end to end.
- **False edge shift of 40-67 fs.** Symptom: against a 14 ns free run extended by a
  fitted line, every sample seemed to shift the ring by 40-67 fs, nearly the same at
  every phase (tt). Cause: the ring still settles after `uic`: its period grows by
  0.003 ps over 5-13 ns and 0.0004 ps over 13-69 ns (tt), so a line fitted to 4-14 ns
  drifts from the real free ring by ~50 fs per 16 cycles. Fix: shifts from lines fitted
  to each quiet interval of the kicked run (residual 0.3-0.4 fs rms), checked against
  the free run where both exist (sample 1: 1.80 against 2.11 fs).

- **Antiphase dummy kicked the ring 3 ps a cycle (R6-1).** Symptom: with sspd on the tap
  and the dummy sampler switched by SMPB, every sample advanced the ring 2.2-8.3 ps,
  -2.9/-3.0 ps at the lock points (-38.5 dBc; tb_dr7.sp, tt, 16 samples). Cause: SMPB
  rises 31 ps after SMP's fall (break-before-make for the half-size dummies), so the
  dummy reconnected at the common mode 45 degrees past the crossing, and the tap went
  unloaded for 48 ps a cycle. Fix: the dummy's switches take SMP inverted inside sspd,
  its short is two series devices (SMP, SMP inverted twice): -1.3/-1.0 ps at the lock
  points (-45/-48 dBc, 8 samples). Not fixed: the shift stays one-signed (-0.7 to -4.0
  ps over the phases); its source is not yet separated (main hold reconnecting, channel
  charge, the remaining gap).
- **No ss_hot figures: the ring stops.** Symptom: at ss_hot (band 31, VCTRL 0.420 V from
  tb_ring_op.sp, where the tap read 43 mV peak at 3.5 ns) tb_dr7.sp's ring decayed to a
  75 uV tap by 14 ns, so A_d and the shifts are noise. Cause: today's ring_cell (stage
  gain 1.46 at ss_hot, R5) with one 8.5 fF hold a side on taps 0 and 3. Not fixed here:
  the cell is being redesigned; the deck is cell-agnostic and runs as it is.

## ring_cell, ring_bias, ring

- **Ring at 30-38 GHz.** Cause: with device and wire capacitance only (~5 fF a node) a
  1 kohm load gives a 3-4 ps stage. Fix: a 49 fF node capacitor a side, so 4 GHz falls
  at the budget current (~0.45 mA a cell); wire load becomes a small part of the node.
- **Ring did not start** (outputs parked at 0.06-0.14 V). Cause: a 16-fin pair at high
  overdrive, gm/ID too low for a stage gain above sqrt(2) at 0.35 V swing. Fix: pair of
  48, then 56 fins (moderate inversion).
- **Min-Jeong stack tuned far too much.** Symptom: with an lvt bottom device at VCTRL
  the stack current moved 20-50x over 0.21-0.49 V (subthreshold at VLO). Fix: slvt
  bottom device, two upper devices at VHIG, and a fixed triode stack beside it carrying
  the base current: +-7 % over the window (chord 1.93 GHz/V, band 17, tb_ring.sp, tt).
- **VCTRL stack in every band segment did not fit.** Cause: a stack of one-fin devices
  already changes ~5 uA over the window, while the LSB segment carries ~13.5 uA with
  ~2 uA of tuning. Fix (compromise): VCTRL acts in the base load only; Kvco in Hz/V is
  nearly flat over bands and Kvco/f falls as 1/f (not fixed, DR-3).
- **Top band compressed at ss_hot.** Symptom: band 31 at 4.00-4.20 GHz, replica 11 mV
  short of VSW, VBP 0.18-0.21 V. Cause: a 64-fin tail starved at 105 C and 0.665 V.
  Fix: tail 96 fins, pair 56: band 31 at 4.13-4.50 GHz, VBP 0.27 V (reduced tb_ring.sp
  run, ss_hot).
- **Band placement off-centre.** Symptom: with 46 fF, ff_cold's band 0 at VLO sat only
  4.9 % under 3.0 GHz (2.86 GHz), against 22 % over 4.0 GHz at ss_cold. Fix: 49 fF:
  margins 10.4 % (ff_cold, low end) and 12.5 % (ss_hot, high end).
- **Bench read f = 0 and stale values.** Symptom: a 2.3 ns window with four rises
  printed f = 0 under 1.74 GHz; `let` vectors vanished when each `tran` opened a new
  plot. Fix: two periods (valid above ~1.3 GHz); codes and levels in shell variables
  (`set`); `let f = 0` before every point.

## ring_cell, ring_bias, ring bench (review R5-4, R5-5)

- **Stage gain 1.46 at ss_hot (R5-4).** Cause: the 56-fin pair ran near 3.5 uA a fin,
  moderate inversion; at 112 fins a side gm/ID was still 13 /V at ss_hot (gain 2.14 at
  its 4 GHz band). Fix: pair 224 fins a side, about 1 uA a fin; tail a two-device stack
  of 192 fins each; node capacitor 49 -> 55 fF. Gain 3.38 at tt (ring bench). A wider
  pair (300) left the ss_hot tap where it was (A_d 0.241 against 0.242, scratch deck):
  there the tap follows VSW, not the gain.
- **Band segments bare triode stacks (R5-5).** Fix: each segment has its own slvt diode
  on OUT (half a fin a unit, one fin at least) with its own switch to VSS (3x the diode)
  and its own VCTRL stack. Incremental R over 10-90 % of VSW (tb_ring_load.sp, tt, the
  4 GHz VCTRL): base 25 %, segment 4 19 %, segment 0 53 % (its one-fin diode is twice
  the share; the upper half's R falls).
- **Band 0 and 1 did not overlap.** Symptom: 0.5-1 % (DC tail current over the window,
  tt). Cause: a base of about 10 LSB units against bit 0 at 1.3 units (its diode and
  switch). Fix: base fixed stack 8 -> 12 fins: base about 13 units, overlap 5.9 %.
- **Kvco/f 0.87 /V at 4 GHz (first commit).** Cause: VCTRL stacks with the bottom slvt
  as wide as the uppers: f(VCTRL) compressive (0.87 /V in the lower half, 0.50 in the
  upper, band 14, tt). Fix: uppers about 3.5-4x the bottom; DC tail current 0.50-0.55 /V
  in both halves at every band.
- **Kvco/f 0.75 /V at ss_cold (not fixed).** Symptom: band 25 at ss_cold, 3.651, 3.947,
  4.347 GHz at VLO, VMID, VHI: 0.56 /V in the lower half, 0.75 in the upper, where 4.0 GHz
  falls (ring bench); ss_hot 0.559, ff_cold 0.544. Cause: the slvt VCTRL devices sit near
  threshold at -40 C, so f(VCTRL) is expansive there and compressive at 105 C (DC tail
  current, upper half: 0.59-0.69 /V at ss_cold, 0.39-0.44 at ff_hot; the lower half
  0.47-0.53 at every corner). Tried (DC only): rvt uppers, same fins: ss_cold 0.53-0.57
  but tt 0.42-0.44 and ss_hot 0.39-0.43; rvt uppers 1.5x: as lvt. Fix: open.
- **Operating point failed at band 0, VLO** ("Timestep too small; trouble with node
  vsw"), also at band 31, VHI, with gmin and source stepping (scratch deck, tt). Cause:
  the ring's balanced point at a stage gain of 3-4. Fix: `.options rshunt=1e10` in the
  ring decks (35 pA at 0.35 V).

## bias, lpf, sscp

- **lpf: force through the ladder too slow.** Symptom: an estimate from tau = R C
  (no run): 1.3-1.5 us to settle C1 = 30 pF through a 10 k tap, against 32 ns. Cause:
  30 pF behind a ladder carrying 17.5 uA. Fix: a series gate isolates C1 while forced
  (VCTRL, C2 and the ring's gates move alone); PRE drives the plate from a switched
  local 1.5 k/1.5 k divider.
- **lpf: released drift at ss_hot.** Symptom: 0.33 mV/us (10 nA) (tb_lpf.sp, ss_hot).
  Cause: single rvt PRE switches (24 and 16 fins) leaking into C1 at Vgs = 0. Fix:
  stacked switches: 4.2 nA, 0.14 mV/us.
- **lpf: 4.2 nA into C1 at ss_hot (0.15 V).** Cause: the stacked PMOS PRE switch (24 fins
  rvt) still leaked 4.3 nA at Vgs = 0 (found by removing device groups at DC). Fix: the
  stacks' middle nodes clamped to the far rail while PRE is low (1-fin switch), half the
  fins for the 15 pF C1: 0.26 nA in VLO..VHI at ss_hot (tb_lpf.sp).
- **lpf: Rcal read 3.6 % high.** Symptom: 342k at VCTRL for 330k (tb_lpf.sp, tt). Cause:
  the ladder's VMID tap (about 10k x rscale) and the switch in series. Fix: Rcal 318k:
  330.0k at tt, within 0.2 % at every corner.
- **tb_lpf.sp: no operating point at ss_cold; precharge aborted at ff_cold.** Cause: VCTRL
  floating at DC (pA of leakage); "timestep too small" at PRE's edge with a 20 ps
  maximum step. Fix: VCTRL held through Rk = 1 ohm for the operating points; 10 ps.
- **sscp: PMOS lines named P...** Symptom: "model type mismatch". Cause: a FinFET line
  must start with N. Fix: PMOS names begin NP.
- **sscp: offset and gain off in the first cut.** Symptom: output offset 0.29 uA and
  gm_eff 2.64 uA/V (target 1.75) at tt. Cause: single-device mirrors in weak inversion
  with drains at 0.18 V (diode) against 0.52 V (copy): DIBL gave the up path +11 %.
  Fix: two-device stacks, drain-side device 4x wider; a 38-fin up copy against 40-fin
  diodes: offset 2.9 nA, gm_eff 1.76 uA/V (tb_sscp.sp, tt).
- **sscp: gm x R spread.** Symptom: -6.6 % to +8.2 % over corners (rscale-corrected)
  with a VDD-referenced bias. Cause: the tails' output conductance adds to 2/Rg (+6 % at
  ff_hot); the pair's 2/gm (~10 % of Rg) followed a bias current that does not scale as
  UT/R; the mirror ratio moved +-3 % with VDD. Fix: self-cascode tails and mirrors, a
  constant-gm reference in bias: -3.7 % to +3.1 % (tb_sscp.sp, five corners).
- **sscp under mismatch.** Symptom: twenty delvtrand draws (sigma 15 mV, tt, code 16, a
  DC check not committed): offset sd 0.82 uA, gm_eff sd 62 %. Cause: the output copies
  run at 25 nA a fin in weak inversion, where 15 mV moves a copy by 45 %; the up path
  has two copies in series. Not fixed.
- **Bench control (tb_sscp.sp, tb_lpf.sp).** Symptom: `if $run eq name` never matched,
  so settle figures printed empty; a vector made in the op plot was not visible in the
  tran plot. Fix: runs unrolled in the deck; the DC current carried as a variable.

## pfd

First cut (kit flip-flops):

- **Narrow zone too wide.** Symptom: 102 ps at tt (limit 40-80). Cause: the zone was
  the R-C delay plus every gate on the starting path less the ending path's (none);
  those gates alone spread 2x over corners. Fix: matched INV + AO22 copies on the
  ending path; R 16 k -> 19 k -> 12 k: 55.9/61.9 ps (tb_pfd.sp cut, tt).
- **Wide zone too wide.** Symptom: 0.86 ns at tt, 0.96 ns at ss_cold (limit 0.9).
  Fix: 64 k -> 47 k a section: 700 ps at tt.
- **Bench too slow.** Symptom: tb_pfd.sp took 12-25 s per simulated ns. Cause: the kit
  flip-flops' extracted networks at a 1 ps step. Fix: 2 ps step (v(UP) at 2.5 ns within
  0.1 % of the 1 ps run on a 3 ns check, tt; widths not compared), 18 cycles instead
  of 50. The loop's run time (loop, below) led to the second cut.

Second cut (own resettable TSPC-style flops, no kit cells; "speed deck" is the pfd-alone
run-time deck outside the repository, doc/blocks.md):

- **P1. Speed deck stopped at a PWL corner.** Symptom: "Timestep too small" (trouble at
  refck, xdr.n_m0_d or vdzw#branch) at a PWL corner (e.g. 34.99 ns) while every node was
  static, with the first and the second cut alike, with and without rshunt, trap or
  gear. Cause not found; the stop followed the PWL corner when every PWL time was
  shifted by 0.37 ps. Fix: PULSE sources in the speed deck (DIVCK period 4.01 ns for the
  stepping error).
- **P2. Bench stopped at time zero.** Symptom: bench/tb_pfd.sp stopped at the initial
  time point at ff_cold and ss_cold ("trouble with node xdr.n_m0_d", a kit INVx2
  driver). Cause: the operating point with the new flops' latches and the kit drivers.
  Fix: the bench starts with `uic` (filter set by `.ic`), as the loop decks do.
- **P3. Narrow zone spread with R x C.** Symptom: with 1.7 fF designed capacitors the
  narrow zone was 38.7 / 41.7 ps at tt with 17k and 62.5 / 65.6 ps with 29k; a zone
  that is all R x C spreads 0.72-1.32, about 82 ps at ss_cold (an estimate, no run).
  Cause: a `{C*cscale}` capacitor adds cscale's spread to rscale's. Fix: the narrow
  capacitor is the gate of the 24-fin squaring inverter (spreads with R only; a used
  device, so the "singular matrix ... #di" warnings of the stand-alone MOS capacitors
  are gone), R 23k: 57.8 / 60.9 ps at tt, 50.6-70.8 ps over five corners (tb_pfd.sp).
- **P4. Own flops alone not fast enough.** Symptom: with the kit AO22 and AND4 kept,
  3.9x faster, not 5x (speed deck, tt). Cause: every kit cell is an extracted network
  too. Fix: no kit cell at all (transmission-gate mux, own NAND4 + inverter, own FLAG
  flops); cutting the device count from 200 to 132 alone did not change the run time
  within the machine's noise (25-39 s for the same deck).
- **P5. Wide zone over 900 ps at ss_cold.** Symptom: 911 / 921 ps at ss_cold with 63k a
  section (limit 900), 474 / 477 ps at ff_cold (tb_pfd.sp). Cause: the R x C spread
  0.72-1.32 (1.83x) nearly fills the 2x window, centred a little high. Fix: 61k:
  887 / 896 ps at ss_cold, 461 / 463 ps at ff_cold; margins of a few ps stay open.
- **P6. Wire loads on unused nets.** Symptom: 18 wire-load lines (C_w_XAB, C_w_NA1X, ...)
  on nets no device used, each a node held by one capacitor only. Cause: left from the
  first own-flop version (static AOI flops). Fix: removed. Every corner run of
  tb_pfd.sp was made with them in; after the removal the speed deck at tt gave the same
  waveforms (UP 3.9 / 24.4 ps at +80 / +90 ps) in 21.3 s, and the ff_cold speed deck
  still stopped at 1.614 ns (below).
- **Speed deck stops at ff_cold.** Symptom: from all-zero node voltages (uic, PULSE
  sources) the speed deck stopped at 1.614 ns, "Timestep too small" at DIVCK's fall,
  after a first cycle that ended with QA = QB = 0; tb_pfd.sp (uic, kit drivers, rshunt)
  ran ff_cold to the end. Cause not found. Not fixed.

## fllcp

- **Pump off when enabled.** Symptom: pump current 1.7 nA. Cause: the PMOS that parks
  the source gate at VDD when disabled had its gate on !FLLEN. Fix: gate on FLLEN.
- **Up/down mismatch.** Symptom: 16 % at VCTRL 0.55 V (tt), 16.6 % (ss_hot). Cause:
  equal-size stacks of low output resistance, 0.115 V of PMOS headroom at 0.665 V. Fix:
  self-cascodes (narrow source device, 4x wider drain device), wider switches, up ratio
  5.2x: 5.9-8.2 % over five corners (tb_fllcp.sp).
- **Off leakage.** Symptom: 1.32 nA at ss_hot, VCTRL 0.55 V (limit 0.5). Cause:
  subthreshold current of the lvt PMOS steering switch. Fix: rvt steering switches:
  0.225 nA (tb_fllcp.sp, ss_hot).
- **Transient current misread (bench).** Symptom: 66 / 126 uA. Cause: VCTRL read 2.5 ns
  after the last pulse, before C2's charge had shared into C1 (R C2 = 3 ns). Fix: read
  18 ns after each train: 11.8 / 12.1 uA (tb_fllcp.sp, tt).
- **Off leakage 0.51 nA at ss_hot (VCTRL 0.55 V, limit 0.5), mostly the bench's.** The
  read included rshunt (10 Gohm a node): 55 pA on the forced node itself and about 0.1 nA
  more through the pump's inner nodes, which sit on currents of tens of pA; with 1 Tohm a
  node ss_hot reads 0.350 nA (tt 0.039, ff_hot 0.121), currents and mismatch unchanged,
  but the cold corners' FLLEN-low operating point does not converge at 0.1 or 1 Tohm.
  What the pump leaks is the up switch's subthreshold current at only 0.115 V of reverse
  gate drive (without the switch: 0.14 nA). Tried, on DC sweeps at ss_hot: the up switch
  stacked with a 48-fin rvt (0.47 nA, window mismatch 12.7 %) or a 24- or 32-fin lvt
  enable device (0.59-0.67 nA: the gain of a stack is DIBL alone at 105 C, and the wider
  device loses it); the dump switches opened with FLLEN low so SP (and SN) float (1.7-2.1 nA:
  the off source's own leakage pulls SP to 0.61 V). Fix (bench): the leakage is the pump
  pin's current, the forced node's shunt taken out: 0.46 nA at ss_hot (tb_fllcp.sp).

## sscmp

- **Threshold's gain is under 1 and follows the input common mode.** Symptom (first
  interface): +175 / 155 / 210 mV at common mode 0.20 / 0.15 / 0.25 V. With the signed
  DAC, CMPA's trip at code 118 over its nominal (held vd): 0.878 / 0.949 / 1.031 at 0.12
  / 0.16 / 0.20 V at tt; 0.919-0.959 at 0.16 V over the five corners (tb_sscmp.sp); A_d's
  read moves with it. Cause (second cut, tb_sscmp.sp, tt): the reference pair sits at the
  DAC's common mode (65/256 VDD, 0.178 V), the signal pair at the held one; on one tail
  the trip is vd = T (Vov of the reference pair over Vov of the signal pair). At 0.178 V
  the gain is 0.993; 0.871 / 0.947 / 1.056 at 0.12 / 0.16 / 0.20 V, about 2.3 % per 10 mV
  of difference. The kick is not the cause once VRP / VRN carry the holds' 7.3 fF (without
  it the gain was 0.85 with the tree's 1 MOhm source). A 20k source resistor on each input
  device (gm R about 3) did not help (a deck not committed). Not fixed: the reference's
  common mode must follow the held one (a string whose foot follows (VSP + VSN)/2 through
  a gate-only sense), or a preamp.
- **Bypass-string DAC not monotonic (second cut, first try).** Symptom: two strings with
  bits 6..0 as binary segments (64..1 units) each with a bypass switch: the 63 -> 64 step
  0.70 LSB at tt (4-fin lvt, 50k units), 0.01 LSB with 8 fins and 100k (all 128 codes, op,
  decks not committed). Cause: the off switch across the 64-unit segment leaks a share of
  the string's 30-60 nA; leak error times Ron error per segment does not depend on nfin or
  the unit, about one unit at the corners' extremes. Fix: bypass switches only for bits
  2..0 (at most 4 units, near VSS), the coarse bits by a 16-tap tree without current.
- **DAC step at 63 -> 64 at ff_hot.** Symptom: 0.54 LSB with lvt tree switches (ff_hot, 40
  codes, op). Cause: the 15 off branches of each tree leak into coarse taps of about 1 MOhm.
  Fix: rvt tree and rvt fine bypass: 0.968 LSB (ff_hot).
- **Input load over 0.5 fF.** Symptom: 0.59 fF a side with PEN high (.ac at 1 GHz, tt,
  a deck not committed). Cause: two 3-fin gates plus Miller in the latched state. Fix:
  2-fin pairs: 0.46 fF (latched), 0.29 fF (reset), 0.2 fF of it the leaf's wire load.
- **Bench: bisection never moved (ngspice).** Symptom: every trip at its bracket's edge.
  Cause: `>` in a control line is a redirection in ngspice (`let high = dq > x` wrote a
  file). Fix: `gt` and `lt`.

## vmon

- **Kick on the ladder taps.** Symptom: 287 mV on VLO/VHI from a bare 1 Mohm bench
  ladder, 81-89 mV from a copy of bias's 40 k ladder; VCLO never tripped. Cause: the
  StrongARM's drain swings couple through the input gates onto an undecoupled tap at
  the decision. Fix: 100 k into 200 fF inside vmon between each tap port and its gate:
  0.026 / 0.021 mV, trips 19-21 mV inside the window (tb_vmon.sp, tt).
- **Offset swamps the 20 mV margin (review R3-8, not fixed).** Symptom (review, not
  measured here): four input lines at 15 mV give about 30 mV sigma, so at 3 sigma VCHI
  trips near the tt lock points (0.35-0.42 V) and VCLO below the pump's compliance (0.15 V).
  Cause: a defining voltage of 20 mV against an offset of at least 21 mV sigma (one pair);
  no trip point can hold both sides (VCHI's would need VHI - 20 mV - 90 mV > 0.42 V and
  + 90 mV < 0.55 V). Tried (commit d5a9140, reverted): each side a resistor-loaded preamp
  (gain about 5) with output offset storage on 2 fF in the REFCK-low half, a StrongARM
  on REFCK delayed 0.7 ns. Schematic, tb_vmon.sp (VCTRL up / down, mV inside the window):
  tt VCLO 20.5 / 23.8, VCHI 21.9 / 20.5; ss_cold VCLO 11.3 / 29.4, VCHI 29.1 / 11.1;
  ff_hot VCLO 9.6 / 29.2, VCHI 37.3 / 11.1 (18-28 mV of hysteresis, not traced), and
  VCTRL's mean load 27-34 nA against 0.2 nA (the signal gate is switched between VCTRL
  and VLO each cycle: C (VCTRL - VLO) a cycle), its kick 0.18-0.30 mV against 0.005-0.04.
  Not kept. The kept (unchanged) block, matched (tb_vmon.sp with steps in the REFCK-low
  half, headers written by hand as tools/crossings.py does, schematic, commit d5a9140's
  bench): VCLO up / down, VCHI up / down (mV inside): tt 20.3 / 19.7, 19.7 / 20.3;
  ss_cold 19.8 / 18.2, 18.2 / 19.8; ss_hot 20.2 / 17.8, 17.8 / 20.2; ff_cold 22.7 / 21.2,
  19.2 / 20.7; ff_hot 22.5 / 21.5, 19.5 / 20.5; VCTRL load 0.17-0.22 nA. The mismatch
  run (bench/tb_vmon_mc.py, 31 copies in one transient) did not finish at either
  design: with steps over 2 ps it stops at the first edges ("timestep too small" at
  the matched copy's VLOF), at 2 ps it ran past 28 minutes at tt and was stopped, so
  no before/after over seeds exists yet. Fix: open; a switched-gate cure needs VCTRL's
  load budgeted with the pump's offset, or the logic's consecutive trips (rtl/ change).

## divbuf, div

- **div had no operating point.** Symptom: "Transient op failed, timestep too small",
  every node NaN, CK held at a rail. Cause: a TSPC flop's output floats while its clock
  is low; a floating output that clocks the next toggle flop puts that clock at
  mid-rail, where the flop's three stages form a ring oscillator, and the DC problem is
  near singular. Fix: weak keepers (two stacked single fins a side) on U1, DQ, C1Q, C2Q,
  C3Q; they fixed the /8 alone, so decks with div also set the start state by `.ic` and
  use `.option rshunt=1e9` (at most 0.7 nA, under 1 % of a held charge).
- **tb_div.sp printed no ratios.** Cause: `print` of several vectors gave a table, and
  `vdd` in .control is the node vector v(vdd). Fix: one `print` a figure; the supply
  voltage from a `meas avg`.
- **tb_divbuf.sp read the 2 GHz duty on the wrong edge** at tt. Fixed in the bench
  before the ss_cold and ff_hot runs; tt not rerun.
- **div: a TSPC toggle at CK/4 or CK/8 does not hold when stopped.** Cause (by analysis,
  before the f/2 chain was built): a TSPC stage is static only with its clock low, and
  the clock of the second and third stages is the stage before's inverse, high in half
  the held states, where the stage's middle nodes float. Fix: kit flip-flops (static in
  both clock levels) at CK/4 and CK/8; the TSPC stage at CK/2 is clocked by the gated CK,
  low while stopped, and its output keeper holds it.
- **tb_div.sp: the chain's CNTEN windows came out inverted** (cnt_err 1 and 4, the
  outputs moving while "stopped", tt): the PWL on the logic inverter's input was written
  for CNTEN itself. Fixed; tt then gave cnt_err 0.
- **tb_div.sp: a 5 us hold with CK stopped did not run.** "Timestep too small" at 13-26
  ps, node inp, whatever the step, uic or not (ff_hot, a slow sine as the stopped CK).
  Not solved; the hold is shown over 3.4 ns with CK running (cnt_stop_swing).
- **tb_div.sp: cnt_err 8 at 4.0 GHz (tt), 0 at 6.5 GHz.** The chain counted right: the
  bench's count was wrong. Cause: `.ic` sets QN2 and QN3 but not the kit flops' inner
  latches, which flip them at 12-14 ps (CNTEN low, first gated edge at 2.1 ns), so the
  start state read at 1.9 ns is 6, not 0; the bench counted CNTCK's rising edges from
  t = 0 (that start-up edge included) as the counter's wraps, which only come out right
  when the rises happen to equal the falls (6.5 GHz). Fix (bench): edges counted from the
  start state's read to the end state's, wraps as CNTCK's falling edges, and a second
  check, CNTQ0 transitions = gated edges; the chain-only deck at tt gave cnt_err 8 with
  the old count and 0 with the new, at 4.0 GHz (24 gated edges).

## outbuf

- **Duty spread too wide with one self-biased stage.** Symptom: sigma 0.75 % / 0.64 %
  (P/N) over 10 seeds, tt, mean +- 3 sigma 48.0-52.5 % (first cut: CC 10 fF, RF 500 k).
  Cause: S1's output clipped, so its feedback biased it at VDD x duty, not at its trip;
  its offset reached the duty. Fix: S1 kept linear (CC1 1 fF, RF1 100 k), a second
  AC-coupled stage S2 that clips, faster S3/S4, cross pairs on the outputs: sigma
  0.51 / 0.48 % (tb_outbuf.sp with delvtrand, tt).
- **Both outputs high too long.** Symptom: duty 50.56 / 50.57 %, CLKN falling 1.4 ps
  after CLKP rises (tt). Cause: the driver's rise and fall cross VDD/2 at different
  delays, after the last cross pair. Fix: S4's P:N fins set for equal edges (70:56).
- **Duty trimmed on a shaped input.** Symptom: trimmed to 50.0 % with a 10 % second
  harmonic, the duty read 49.57 % on a pure sine. Cause: the cross pairs remove only
  ~85 % of a shape error. Fix: trim on a pure sine (h2 = 0, the bench default).
- **Bench read the wrong edges.** Symptom: duty_n 299 % and 149 %, rise -242 ps
  (ff_hot). Cause: `rise=k` counted from a moving `td`; a 20-80 % pair started on a
  half-finished edge. Fix: CLKN's low time is the first rise after each fall; edge
  points taken in order after the first full crossing.

## Measurement code (bench/measure.py) and tests

- **Phase at half a period.** Symptom: a clock 125 ps late at 4 GHz read -180 at some
  edges, +180 at others. Cause: the wrap boundary and edge-time rounding. Fix: the
  tests check 124 and 126 ps; a locked loop sits near 0.
- **Spur read low over few periods.** Symptom: beta = 0.01 read -47.4 dBc over 2
  reference periods, -46.23 over 5 (true -46.02; synthetic edges). Cause: over a short
  record a sinusoid is not orthogonal to a ramp, so a period fitted first absorbs part
  of it. Fix: line and sinusoids fitted together by least squares: exact to 0.01 dB
  from M = 2.
- **ngspice -b ran a deck twice.** Symptom: every figure printed twice, the second
  `failed`. Cause: in batch mode a deck with `.meas` cards and a `.control` section that
  runs the analysis is simulated again after it (ngspice 45). Fix: end the control
  section with `quit`; `parse_figures` raises on a doubled, different value.
- **kvco_at's return type.** Symptom: bench/ringclock.py unpacks a tuple, the first
  version returned a dict. Fix: (kvco, kvco / f, band); the control voltage moved to
  `vctrl_at`.
- **Group comments.** Symptom: outbuf's CCN and RFN failed the size-comment check
  though a `*` line above each pair gives the reason. Fix: a `*` line covers the run of
  like cards under it.

## Loop model (model/loop.py)

- **Spread 8-23 MHz (model).** Symptom: the first `--spread` of the plan gave bw
  8.03-22.98 MHz against the review's 10.5-18.9. Cause: gm_eff held fixed while R moved
  +-20 %; the plan's gm ~ 1/Rb cancels the resistor spread in gm R. Fix: the spread
  divides gm_eff and Icp by rscale (`--fixed-gm` keeps the other case): 10.34-18.50 MHz.
- **Decay test failed on overshoot.** Cause: at 14 MHz the 90 degree response crosses
  zero at cycle 9 (-4.4 degrees). Fix: the test holds the first 5 cycles and the final
  value.
- **ODE cross-check warning.** Symptom: LSODA "illegal input". Cause: a 1e-24 s
  interval where a pulse ends on the next edge in floating point. Fix: cuts closer than
  1e-6 T merge; Radau; each piece asserts success.

## Loop (bench/loop.sp, bench/loop_settle.sp)

- **No operating point for the whole loop.** Symptom: the operating point ran 10
  minutes and failed (singular matrix at a MOS capacitor's internal node in pfd, in the
  dynamic flops, in an oscillator). Cause: a PLL with dynamic TSPC flops and a
  free-running ring has no meaningful DC point. Fix: the loop decks start from initial
  conditions with the supply on (`uic`), the presets set by `.ic`.
- **Transistor loop too slow.** Symptom: 20 ns of the whole transistor loop took 7
  minutes at tt (about 20 s of CPU a nanosecond): the settling run would take hours a
  corner. Cause: about 800 BSIM-CMG devices at 2-4 ps steps; the three kit flip-flops of
  pfd (extracted netlists: 33 devices, ~530 parasitic resistors and ~420 coupling caps
  each) cost more than all the other transistor blocks of the settling run together.
  Fix: the specification's two-run scheme (bench/loop_settle.sp: settling with a
  behavioural oscillator and divider; bench/loop.sp: ten reference cycles on
  transistors alone), and pfd redrawn as the project's own transistors with no kit
  cell: 5.2 times faster alone (115 s against 22 s for 40 ns at tt, a speed deck
  outside the repository; doc/blocks.md, pfd).
- **Sampler held nothing for 130 ns.** Symptom: in the first settling run (tt) VSP-VSN
  stayed at 0.0 mV for the first 30 reference cycles, then the loop started. Cause: the
  run starts from `uic`, and VSW (bias block: 200 k / 200 k with 2 pF) rises with a
  400 ns time constant, so isobuf had no swing reference. Fix: the loop decks start VSW
  and the isobuf replicas' VBP at their settled values (`.ic`); the next run locked
  from 126 degrees (bench/loop_settle.sp, tt, helper-loop pumps left out).
- **Every ring point gave the same frequency.** Symptom: the ring bench's table showed
  two values for all 64 points. Cause: `alterparam a=1 b=2` on one line sets nothing
  (ngspice takes one parameter a command). Fix: one `alterparam` line a parameter.
- **Loop waveform refused as garbled.** Symptom: `time not increasing at data row 3532`
  on the lock run's wrdata file. Cause: ngspice steps at a breakpoint in intervals finer
  than its printed digits, so a time repeats. Fix: measure.read_wrdata takes repeated
  times as one instant (the last row); a decreasing time still fails.
- **Loop gain below the plan.** Symptom: in the phase run (bench/loop.sp, tt, pumps
  off) the isobuf output swings 0.197 V peak to peak differential, an A_d of about
  0.10 V/rad against the plan's 0.25, so the loop's K is about 0.5 of the plan even
  after the Kvco trim (PCODE 19). Cause: isobuf's gain was set on a stand-in tap of
  0.05-0.40 V; the ring's real tap swings 0.03-0.29 V, and the replica holds the
  output's common mode, not its slope (DR-2). Fix: open (isobuf's replica must set the
  gain); the settling run is made long enough for the slower loop.

- **isobuf dead in the loop at ss_cold.** Symptom: in the phase run at ss_cold the isobuf
  output swung 3 mV; the ring swung normally. Cause: the loop decks forced the replica
  loops' VBP nodes to their operating-point values at t = 0 while the amplifiers driving
  them started from zero; isobuf's replica latched with no output (a ring-and-loads deck
  at ss_cold: 0.000 V with the forced VBP, 0.131 V without). Fix: only VSW and VHIG start
  at their operating point; the VBP nodes are left to their amplifiers.
- **Lock run refused for a missing divided edge.** Symptom: "the divider gives 1 edges
  after 11 ns" at tt, ss_cold and ss_hot in CI. Cause: the bench asked for two divided
  edges in the phase run's last 7 ns, where a 4 ns period leaves one or two. Fix: one
  edge is enough (only the last is used).
- **Settle run stopped at ff_cold.** Symptom: "Timestep too small; time = 1.063e-09 ...
  trouble with node ref" in bench/loop_settle.sp at ff_cold (CI run). Cause not found:
  the first reference edge at 1 ns met the blocks' start from initial conditions. Fix:
  the settle run's first reference edge comes at 4 ns; an 8 ns cut of the same deck at
  ff_cold then runs through (at 1 ns it stops the same way, and with gear integration
  sooner). That fix did not hold: see the next entry.
- **Settle run stopped at ff_cold again.** Symptom: in the CI run of commit "README and
  pending: the 420 ns settle run at tt" the settle run stopped at ff_cold with "Timestep
  too small; time = 4.4055e-08 ... trouble with node ref", 55 ps after the eleventh
  reference edge; the same deck stopped at the same instant alone. Cause, as far as
  found: at that instant REFCK rises and the behavioural DIVCK rises within a few ps of
  it (in lock the two edges meet at pfd by design), pfd's QBM falls, and Newton found no
  solution however short the step; node ref (behind the source's 200 ohm, a 0.2 ps RC)
  rang step to step by +-0.3 mV under trap integration with 4 ps steps through the whole
  run. Tried on the deck cut at 50 ns, each stopping: itl4 = 50 (same instant),
  rshunt = 1e10 (48.055 ns), xmu = 0.45 (4.063 ns), 5 fF more on REF (4.283 ns), gear
  (22 ps). Fix: the settle run steps at 2 ps at most, as the lock run (bench/loop.sp)
  always has: the ff_cold deck, run alone outside the bench script (behavioural
  oscillator and divider, other blocks schematic), then ran its 420 ns through (phase wander 0.491 degrees,
  start error 94.2 degrees, 4.41 ppm; with 3 ps steps also through, 0.495 degrees), at
  about 1.9 times the run time of 4 ps steps.
- **Settle run stopped at ss_hot with 2 ps steps.** Symptom: in the CI run of commit
  "Settle run steps at 2 ps at most" the settle run stopped at ss_hot with "Timestep too
  small; time = 6e-09, timestep = 2.5e-24: trouble with node bdiv#branch", at the first
  reference edge's fall (a breakpoint); a 20 ns cut of that deck stopped the same way.
  Cause: the behavioural divider's B-source drove pfd's input gates with no resistance,
  so its branch current is C/h times the rounding error of its voltage (a function of the
  phase node, tens to hundreds of volts): once the step shrank, the current's Newton test
  failed the harder the shorter the step, down to 2.5e-24 s. Fix: DIVCK behind 1 kohm, as
  the transistor divider's output driver and the deck's other logic-level sources; the
  20 ns cut at ss_hot then ran through. The same resistor alone did not cure the ff_cold
  stop with 4 ps steps (still at 44.055 ns), so both fixes stay.
- **lock_typical missed by 1.6 %.** Symptom: phase wander 1.016 degrees over the last 20
  cycles of a 320 ns settle run at tt (CI run). Cause: the loop settles to 0.8 degrees by
  cycle 36, then creeps on its slow tail (the filter's zero, R C1 = 300 ns, with the loop
  gain at about 0.7 of the plan since A_d is 0.18 V/rad): the wander of 20 cycles fell
  from 1.31 to 1.02 degrees between 240 and 320 ns. Fix: the settle run lasts 420 ns;
  in the CI run of commit "Settle run: the behavioural divider drives DIVCK through
  1 kohm" lock_typical is met at 0.7052 degrees (settle run: behavioural oscillator and
  divider, other blocks schematic).

## Logic (rtl/, found by the logic bench)

RTL in Icarus under cocotb around the plant of bench/logic_tb/plant.py at
model/params_plan.json (`python3 bench/logic.py`, RTL).

- **Cold start over 5 us.** Symptom: first run of the bench: lock within 1 degree at
  5.160 us (N = 16) and 5.112 us (N = 12); handover at about 4.8 us. Cause: mostly the
  helper's tail: the pfd passes only the part of a pulse past its zone, so the divided
  edge settles onto the narrow zone's edge and keeps making short pulses every few
  cycles long after the frequency is right (under 100 ppm); 32 FLAG-low cycles in a row
  came only once the error was about 5 ppm, some 300 cycles later. Also the band
  search counted its final band again (34 cycles) and the trim divided by repeated
  subtraction (up to 32 cycles; the plan gives the trim 2). Fix: lock_det also hands
  over after 64 cycles with no two FLAG cycles in a row (the bound is in lock_det.sv;
  the bench checks the frequency error at handover, at most 27 ppm); band_search reuses
  the last kept trial's count; bw_trim divides one quotient bit a cycle. Cold start now
  3.996 us (N = 16), 4.108 us (N = 12), at most 4.408 us over the handover sweep.
- **Loss of lock right after handover.** Symptom: N = 16 cold start, one loss 3 cycles
  after SSEN rose, then re-acquisition (0.2 us lost, 16 FLAG cycles from the kick).
  Cause: FLAG reaches lock_det 3 cycles late (the pfd's per-cycle latch and the
  two-flop synchroniser), so a narrow-zone FLAG made just before handover arrived in
  SETTLE and counted as a wide-zone FLAG. Fix: lock_det ignores FLAG for the first
  N_BLANK = 4 cycles of SETTLE.

- **Lock run started off lock at ss_hot (second review R3-2).** Symptom: in the CI
  rehearsal of commit 4c00c34 the ss_hot lock run's ring ran at 3.939 GHz and spur_dbc
  refused its edges. Cause: the phase run read the ring's frequency from 11 ns while the
  ring was still starting (at ss_hot its 1 ns groups of periods agree within 50 ppm only
  from 16.9 ns), and the lock run started the whole loop again from initial conditions.
  Fix: the phase part runs on, 2 ns at a time, until the ring's frequency has settled
  (14 ns at tt, 22 ns at ss_hot), and the lock part goes on in the same ngspice run
  (pipe mode) from there (bench/loop_lock.py).
- **The first preset missed 4.0 GHz by about 290 ppm.** Symptom: VCTRL moved by the
  phase part's frequency error over the ring bench's gain left the whole loop's ring at
  +287 ppm at tt and +294 ppm at ss_hot (preset, phase and lock parts of bench/loop.py
  run by a driver outside the repository, no settle run, schematic). Cause: the whole loop's ring gains 2.39 GHz/V at tt and 2.10 at ss_hot
  against the ring bench's 1.90 and 1.56 (its loads differ, R3-11). Fix: a second preset
  by the secant through the two frequencies read while the ring ran free: +12.8 ppm at
  tt, -22.2 ppm at ss_hot (same runs).
- **The lock run printed the settle run's figure name.** Symptom: commit 17e86eb's lock
  run printed `start_err_deg` (6.08 degrees at tt), the name the settle run prints for the
  row lock_start (min 45 degrees). Cause: two runs of one bench, one name. Fix: the lock
  run prints `lock_start_err_deg`.
- **The pump's first pulse pulls VCTRL down whatever the held sign (not fixed).**
  Symptom: in the lock part at tt (driver run outside the repository, schematic) the first sample held
  +35.2 mV (ring lagging 11.45 degrees), yet VCTRL fell 0.6 mV as PEN rose about 0.5 ns
  after REF and stayed down: its mean over the first cycle was 0.60 mV under the free
  ring's, the ring ran -338 and -349 ppm in the first two cycles and the error grew to
  -15.6 degrees before the loop turned it (-8.95 after ten cycles). The model from the same
  start corrects at once, so model_err_pct is 82 % at tt (8.0 % at ss_hot, d2_ss). In
  an earlier driver run (SSEN raised 0.3 ns before REF, ring leading 7.5 degrees) VCTRL had
  fallen 0.67 mV before the first sample. Cause: not isolated; the likely one is sscp's
  slices parked at the dump node sharing charge with VCTRL as PEN returns (R3-5), largest
  at the first enable after SSEN was low. Fix: open (sscp, R3-5); the bench now raises
  SSEN after the first sampling instant, so the first pulse takes the first sample.

- **Settle run needed 2 ps steps (R3-14).** Symptom: the settle run took 1844-2016 s of
  CPU a corner at 2 ps steps, about 70 % of CI; at 4 ps it stopped at ff_cold (above).
  Cause: the behavioural oscillator's node phi held the whole phase, about 1700 cycles at
  420 ns, and ngspice's relative tolerances (reltol x |v|) on that node then allowed
  errors of a cycle or more, so only a small step kept the phase right. Fix: phi
  integrates only the deviation k1 (VCTRL - vc0) + k2 (VCTRL - vc0)^2 from zero; the
  taps and the divider read f0 time + phi0 + v(phi), and the bench adds F_TARGET t + phi0
  back when it reads the output edges (interpolated on the phase, not on the sine's
  samples); the step cap is 5 ps (50 a 4 GHz cycle). At ff_cold 8 and 10 ps stopped at
  the first reference edge (4.04 and 4.10 ns, "Timestep too small", node ref), 4, 5 and
  6 ps ran an 8 ns cut through, 5 ps the whole 420 ns. Runs (settle deck alone on one
  preset and phase run a corner, behavioural oscillator and divider, other blocks
  schematic, wscale = 2; runs outside CI at 2 ps with the old deck and at 5 ps with the
  new one, folders not kept):
  tt 1999 -> 761 s CPU, ff_cold 1844 -> 912 s, ss_hot 2016 -> 646 s. Figures old / new:
  tt start 88.665 / 90.292 deg, wander 0.7504 / 0.7647 deg, 6.724 / 6.856 ppm;
  ff_cold 86.075 / 87.467, 0.4433 / 0.4494, 3.978 / 4.035; ss_hot 60.725 / 62.062,
  2.1939 / 2.2715, 20.978 / 21.711. The new deck's phase sits 1.4-1.7 deg from the old
  one's from the pull-in on (tt: -0.10 deg at 44 ns, -1.70 at 164 ns, -1.65 at 416 ns),
  so the tail is the same and the start error moves by that offset. The offset comes from
  the step in the transistor blocks, not from the phase node: 170 ns cuts of the new deck
  at tt (q_tt_Np_170) sit 0.002, 0.41, 0.95 and 1.70 deg from the old 2 ps deck at 168 ns
  with 2, 3, 4 and 5 ps steps (613, 547 and 456 s of CPU for 2, 3 and 4 ps). At ff_hot
  the new deck (v4_ff_hot, 843 s) gives start 86.151 deg, wander 1.1119 deg, 10.163 ppm
  (CI rehearsal at 2 ps: 84.8, 1.0995, 10.050).
- **The settle run ends on the loop's tail (R3-1, R4-3; not fixed).** Symptom:
  settle_err_deg (the end phase's distance from its settled value, from an exponential
  fit of the last 200 ns and from the held error's lock value) 2.34 deg at tt, 1.01 at
  ff_cold, 2.57 at ss_hot, 3.86 at ff_hot (v3_tt, v2_ff_cold, v3_ss_hot, v4_ff_hot
  above); at ff_hot the wander stays over 1 deg (1.1119) with the same preset. Cause: not the preset:
  the plate (lpf's node PLATE, `.ic v(xlpf.plate)`) and VCTRL already start at vc0,
  where the behavioural oscillator runs at f0, and the plate ends within 0.1 mV of it
  (ff_cold: 384.056 mV at the start, 383.999 mV at 420 ns against vc0 = 384.07 mV).
  The tail is the phase step's own: the pull-in's held error charges the plate (ff_cold:
  down 0.38 mV by 60 ns), which the loop returns with tau about R C1 (fits: 266 ns at
  tt, 204 ns at ff_cold); at ff_cold the tail starts 5.5 deg (6 % of the 87 deg step)
  from the settled value and is 1.0 deg at 420 ns. At ss_hot the loop's gain is so low
  that the pull-in itself lasts the whole run. Fix: in the loop (R3-7's gain trim, then
  the zero, R4-3), or a longer run.

- **Model bench: thirty seeds in one ring deck found no operating point in minutes.**
  Symptom: the first cut of the model bench's mismatch run put thirty copies of ring,
  isobuf, sspd and bias (one threshold draw a FinFET line) in one deck; at tt its
  operating point was still in dynamic gmin stepping after more than four minutes of CPU,
  and the run was stopped. Cause: thirty rings with their bias loops in one matrix (a
  single copy finds its operating point at once). Fix: one deck a seed
  (bench/model_bench.py, `seed_ring_deck`), two at a time: about 9 s of CPU a seed for three
  ring points.
- **Model bench: a seed's operating point judged failed though source stepping found it.**
  Symptom: at tt seed 8's ring deck stopped the bench with "singular matrix" although
  ngspice went on (dynamic and true gmin stepping failed, source stepping completed) and
  ran the transient. Cause: bench/measure.py's `check_log` accepts a singular matrix only
  when the first stepping after it completes. Fix: bench/model_bench.py judges its ring decks
  with `judge_log`, which accepts any later stepping of the same operating point that
  completes (tests/test_model_bench.py); bench/measure.py is unchanged.
- **Model bench: no operating point at ff_cold.** Symptom: the ring point of the band
  search at ff_cold stopped with "Transient op failed" after gmin and source stepping
  failed, singular at the internal nodes of the sscp/sscmp gate-load devices (FinFETs
  with drain and source tied, as bench/tb_dr7.sp loads VSP/VSN). Fix: the loads as
  1.5 fF capacitors a side (30 fins at about 50 aF a fin, doc/devtables.md).
- **Model bench: the band's parabola misread the local Kvco.** Symptom: at tt the Kvco
  at 4.0 GHz read 2.149 GHz/V from a parabola through VMID -+ 0.1 V and 1.923 GHz/V from
  one through VLO, VMID and VHI (11 % apart; the loop's bandwidth moves with it). Cause:
  f(VCTRL) of a band is not a parabola over the window. Fix: the ring is also run at each
  lock point -+ 20 mV and Kvco and A_d are read there; the parabola serves only the
  band search's and the trim's counts (the trim's own chord).

## fllcp (review R3-9)

bench/tb_fllcp_mc.py (30 seeds, 15 mV a FinFET line) and bench/tb_fllcp.sp on each
corner's signoff header, schematic, wscale = 2; runs outside CI, folders not kept.

- **Helper current set by the bias block's reference.** Symptom: over 30 seeds at tt the
  up current ran 2.9-21.5 uA on fllcp's own mismatch and 0.17-63.6 uA with bias drawn
  too; zeta (N = 16) fell to 0.33 (0.08 with bias). Cause: the 2 uA reference was a
  one-device copy of VBN in weak inversion (about 45 % a 15 mV offset) from a constant-gm
  reference defined by about 43 mV (R3-4). Fix: the reference is RREF (190k) from the
  PMOS diode's gate, about 0.44 V over a resistor; VBN is unused. Worst seed's zeta now
  0.64 at tt, 0.47 at ff_cold (still open: the mirrors).
- **Source degeneration lost the compliance.** Symptom: resistors in place of the triode
  source devices (60 mV, then 35-40 mV) halved the up/down spread at tt (sigma 27.6 %,
  zeta min 0.90) but the nominal up/down mismatch at 0.55 V reached -11.8 % at tt and
  -17.1 % at ss_hot (budget 10 %). Cause: a plain device on a resistor has less output
  resistance than the self-cascode, and at ss_hot (0.665 V, 105 C) the 115 mV of PMOS
  headroom leaves it out of saturation. Fix: self-cascodes kept; the mirrors' mismatch
  is open (trim or a calibrated sink).
- **Helper zeta at C1 = 15 pF.** Symptom: over 30 seeds at ff_cold the weakest seed's zeta
  was 0.27 at about 15 uA with two references (tb_fllcp_mc.py, a candidate). Cause: the
  mirrors at 0.6 uA a fin, in weak inversion (sigma 40-45 %). Fix: 8 uA a fin (1/4-fin
  diodes, 5/20-fin outputs), 30-40 uA: sigma 16 %, weakest zeta 0.83 at ff_cold.

## ring bench's CPU (R3-14)

`signoff sim signoff/ringclock.toml ring --corner tt` and `--corner ss_cold`, schematic,
wscale = 2, branch h-ringcost (before: commit 8502a84); CPU is user + system of the whole
command under /usr/bin/time, with other runs sharing the machine. The VCTRL step ran in
a deck outside the bench (bench/ring_tune.sp with a PWL VCTRL and a 30 ohm path across
its 10 kohm during the step), not kept.

- **The ring table paid a fixed 4 ns a point.** Symptom: 567.8 and 614.9 CPU-s at tt,
  577.3 and 536.2 at ss_cold (two runs each of commit 8502a84) for 68-69 points, each a
  4 ns transient at 2 ps steps (about 2 CPU-s a simulated ns; a point's operating point
  0.6 s). Cause: the run's length was set by the slowest point (band 0 at VLO, 1.12 GHz
  at ss_cold, three rising edges from 1 ns), so the fast bands ran on well past a
  settled read (from 1 ns their 1.5 ns halves agree within 40 ppm at tt). Tried first: one run a band with VCTRL stepped VLO -> VHI
  (tt, bands 0 and 18): after the step the ring took 1.3 ns (band 18) to 2 ns (band 0)
  to come within 20-50 ppm, the replica bias loop moving VBP and the tail, longer than
  the 1 ns start-up from the point's own operating point, so it saved nothing. Fix:
  each point keeps its operating point and kick and runs in an ngspice pipe (stop
  when, resume) until its read from 1 ns holds three periods or more whose first and
  second half agree within 200 ppm (looks every 0.25 ns from 2 to 3 ns, then 3.5, 4, 5,
  6 and 8 ns; past 8 ns the bench fails). The 1-4 ns reads' own worst split was 173 ppm
  at tt and 237 ppm at ss_cold; no check held it. Result (each run just after the
  second run above): tt 308.8 CPU-s, 151.3 simulated ns against 272; ss_cold 393.7
  CPU-s, 175.5 ns against 276 (band 0 at VLO runs to 6 ns). Against the 4 ns runs every
  point agrees within 66 ppm at tt and 203 ppm at ss_cold (its top bands still rise about
  100 ppm a ns at 2 ns; split at most 186 and 193 ppm); cover_hi 5.7779 -> 5.7776 and
  4.4641 -> 4.4633 GHz, overlap 8.206 -> 8.208 and 8.575 -> 8.577 %, Kvco at 4 GHz
  1.8743 -> 1.8736 and 1.9462 -> 1.9461 GHz/V (tt, ss_cold); cover_lo, band_4g same.

## Logic bench at the model bench's gains (bench/logic_tb/plant.py, RTL)

`python3 bench/logic.py --case cold_start --params tests/cases/model_params_<corner>.json
--n 12|16` (RTL in Icarus around the plant; the files are the model bench's output of a
CI run of main at 8502a84, wscale = 2, see tests/cases/README.md).

- **No cold start ever locked at a corner's gains.** Symptom: lock_us = inf at N = 12
  and 16 at tt, ss_hot, ff_cold and ff_hot. At tt, N = 16: band 20, PCODE 17, handover
  at 3.664 us (36 ppm), then 34 losses of lock, each 5 cycles after SSEN rose, with FLAG
  every cycle though DZW was wide. Cause: the model bench's file carries no pfd zones
  (it does not measure the pfd yet) and the plant took the loop model's default of 0
  for both, so a wide zone of 0 flagged every divided edge more than the 10 ps runt
  from the reference: the sub-sampling loop's first pull (the helper leaves the output
  about 120 degrees from the sampler's zero) moved the edge past it within 3 cycles.
  model/loop.py alone locks these gains from 90 degrees in 0.43-1.03 us (its
  step_response), so the loop itself was never the fault. Fix: the plant takes the
  plan's zones (60 ps, 0.675 ns) where the file gives none and refuses zones outside
  0 < narrow < wide. Cold start now 4.144 (tt), 4.664 (ss_hot), 3.700 (ff_cold) and
  3.972 us (ff_hot) at N = 16; 4.220, 4.744, 3.640 and 4.068 us at N = 12.
- **The plant's ring was not the measured one.** Symptom: with the zones in, N = 12 at
  the tt file picked PCODE 24 where the model bench's own trim picks 15-16, and a tt
  seed (17) that locks at N = 16 failed its trim at N = 12 (PCODE past 31). Cause: the
  plant ran the plan's normalised gain (DR-3: the gain at 3 GHz 0.75 of the 4 GHz one)
  on geometric bands from 2 to 6 GHz; the measured ring's gain is about constant in
  Hz/V (tt 2.48 GHz/V at 3.0 GHz, 2.24 at 4.0; ss_hot 1.94 and 1.95) and its bands sit
  elsewhere (ss_hot reaches 4.0 GHz at band 29, ff_cold 3.0 GHz at band 0). Fix: the
  plant runs on the file's `_ring_points` and `_window_v` where it has them. The seeds'
  files carry no ring, so their N = 12 runs still use the normalised law (open: the
  model bench could write each seed's ring points).
- **D_NOM aimed below the plan's gain.** Symptom: the model bench's trim with its
  600 kohm calibration resistor (R4-1's 60 R) reads D = 30.9 counts at the plan's gains,
  so D_NOM = 24 trimmed the loop to 0.78 of the plan's gain; the logic bench hid it by
  choosing its own Rcal (466 kohm) to fit D_NOM. Fix: D_NOM = 31 in rtl/bw_trim.sv and
  Rcal = 60 R in the plant (bench/model_bench.py keeps its own D_NOM = 24 until it is
  changed with it).
- **Pump offsets beyond sscmp's threshold never locked (R4-4).** Symptom: at the seeds'
  gains and offsets (tests/cases/model_params_mc_<corner>.json, their `_v_offset`), tt
  seeds 11 (-102 mV, A_d 0.080) and 22 (+149 mV, 0.052), ss_hot 5 and ff_hot 5 never
  locked: the loop settles where the held error equals the pump's input offset, beyond
  0.7 of the held wave's amplitude, so SSERR fired while locked. Fix: bw_trim sets an
  input-referred offset null ONULL (5 mV a step) from the trim's sum count against the
  band search's count at VMID, when the estimate is 50 mV or more, and counts the gain
  again with the null in only when the first D would give a code past 31 (the offset
  clipped the trim's node); figures in rtl/README.md. Not done: the re-null while locked from
  the held error's sign (a 5 mV step moves the locked phase 1.7 degrees at tt's
  amplitude and 5.8 at ss_hot's, beyond the 1-degree lock; it needs a finer step and an
  auto-zeroed sign comparator, R4-5).
- **Not fixed: the logic bench's cases at the corners' gains.** `python3 bench/logic.py
  --params tests/cases/model_params_<corner>.json` (RTL, branch h-coldstart, commit
  "Logic bench: --seeds ..."): tt passes all 12 cases; ss_hot fails 4, ff_cold 2,
  ff_hot 2. At ss_hot's A_d (0.049 V/rad, a fifth of the plan's) the sub-sampling loop
  does not capture a +-0.13 % handover with the pump's ss_hot curve (15-25 losses a
  run, R2-2), the handover sweep's worst start is 5.720 us, and 4.0 GHz sits at band
  30 of 31, so a 10 % slow drift runs out of bands (VCTRL 0.530 V): R4-2 and R3-7 (the
  gain with A_d in it is not trimmed) and the ring's band plan. ff_hot loses lock once
  in one +-0.13 % handover. offset_null's residual is 35-45 mV at ss_hot and ff_hot
  against 40: where D is small (PCODE 26-31) C32's +-1 count is +-44 mV of offset; a
  128-cycle count at VMID would cut it to about +-11 mV for 0.54 us more. At ff_cold
  the ring spans 3.0-7.3 GHz at VMID, so cal_fail_out_of_band's half-speed ring still
  finds band 28 and drift_band_step's 10 % fast drift stays inside one band's window
  (Kvco 3.8 GHz/V): the cases' premises, not the logic.

## bias and the model bench's seeds (review R3-4)

Runs outside CI on the branch h-model: bench/tb_bias.sp on each corner's header, and the
bias block alone over the model bench's 30 seeds (rng 2000 + k, its draws for bias), the
reference current read in the VBN diode; schematic, wscale = 2; folders not kept.

- **Model bench stopped at ss_cold in its pump deck.** Symptom: `signoff sim
  signoff/ringclock.toml model --corner ss_cold` stopped in pump_codes (sscp and bias,
  matched and 30 seed copies, one DC sweep nested over the five codes): gmin and source
  stepping failed and the transient operating point ran past 10 minutes. Cause: the
  sweep carried each solution from +0.2 V at one code to -0.2 V at the next; a seed
  whose bias loop sits far from the matched one found no point there (seed 16 at ss_cold
  alone: "trouble with node xb.vx" at vsel = 2, though every point solves from
  scratch), and one seed stopped all 31 dies. With the constant-gm bias the 31-copy
  operating point alone took 39 s at ss_cold and every seed's own deck solved. Fix: one
  deck a die (pump, helper and ring), two at a time; one DC sweep a code, each from its
  own operating point; a deck whose log says it found no solution is that seed's miss,
  any other failure stops the bench.
- **bias: the reference was defined by about 43 mV.** Symptom: the diode current over
  the 30 seeds ran 0.056-3.45 uA at ss_cold (matched 1.15 uA; sigma 96 %) and
  0.21-4.62 uA at tt (matched 1.99; sigma 73 %). Cause: I Rb = n UT ln 4 (36-43 mV)
  against the offset of four devices (3 sigma 90 mV). Fix: I = 0.3 VDD / Rb, Rb's foot
  held at the swing ladder's 0.7 VDD tap by a two-stage resistor-loaded NMOS amplifier,
  a PMOS pass device into the VBN diode: 198-226 mV against the first pair's 64 mV
  (3 sigma). Now 1.35-1.86 uA at ss_cold (matched 1.57, sigma 8.8 %) and 1.73-2.41 uA at
  tt (matched 2.01, sigma 8.9 %); no start-up circuit (all of its biases come from
  resistors).
- **One stage left 25 mV.** Symptom: with a single resistor-loaded pair VX sat 25 mV
  above its tap at ss_cold and 22 mV below at ff_hot (the matched current 12 % low at
  ss_cold). Cause: a resistor load's gain is its drop over n UT (about 10), and the pass
  gate needs its own voltage. Fix: a second differential stage; VX now within
  -6.9..+1.1 mV of the tap at the five corners.
- **A pmos_slvt pass device broke the ring deck's operating point.** Symptom: with the
  new reference's pass device a pmos_slvt (8 fins), the model bench's band search at
  ss_cold stopped: the transient operating point of bench/tb_model_ring.sp (band 22,
  VMID, .ic on the ring) failed after gmin and source stepping, every node nan; the
  same point solved with `op` alone, and with the constant-gm bias. Cause: not found
  (neither the amplifier's gain nor its impedances: both cut five times still failed);
  only the pass device's flavour mattered. Fix: pmos_lvt, 16 fins (|VGS| about 0.17 V);
  that deck's six search decks then solved.
- **Seeds without a ring operating point at ss_cold.** Symptom: with the new bias, the
  ring decks of seeds 0 and 25 at ss_cold (bench/tb_model_ring.sp, the ring held by
  .ic) found no operating point at one point (gmin and source stepping and the
  transient op failed, "trouble" at vsw and xbias.vrf), though seed 0 solved at the
  same band 40 mV lower in VCTRL. Cause: Newton's first guess, not the circuit. Fix: the
  deck sets .nodeset on the swing ladder's two nodes at their DC values (0.5 and 0.7
  VDD; gates only, so exact); both decks then ran all three points.
- **The .nodeset above moved the failure, it did not end it.** Symptom: with the deck's
  .nodeset, the band search's decks at ss_cold found no point at band 22 (trouble at
  xbias.vrf), which had solved without it; seed 14 then failed at its first point with
  either guess alone. Cause: the swing ladder at 400k with the reference's amplifier on
  VRF; which first guess converges varies point to point. Fix: the swing ladder at 100k
  (7 uA; Csw 8 pF keeps its 0.8 MHz pole), one ring deck a point, and a point that finds
  no solution runs once more with the ladder's DC values as first guess (the .nodeset
  left the deck); at ss_cold seed 14's first point needed the second try, and no point
  failed both.

## ring_cell, ring_bias: A_d over corners (review R3-7)

bench/tb_ring_op.sp (the ring with its loop loads, isobuf into sspd tracking; the deck
finds the corner's 4.0 GHz band and VCTRL itself) with `ngspice -b` on a header of each
locked corner (model card, temperature, supply, rscale, cscale, wscale = 2, as
tools/crossings.py writes it), schematic; runs outside CI, folders not kept. "Before" is
the circuit of commit 8502a84 (the one kept), "168 fins" that of d52ea6f (not kept, below). A_d is the tracked hold's slope
at its zero crossings over 2 pi f (the model bench's A(0)); tap slope is the same on the
tap itself; isobuf gain is their ratio.

| corner | band | A_d before | A_d 168 fins | tap slope before | tap slope 168 fins | isobuf gain 168 fins |
|---|---|---|---|---|---|---|
| tt | 18 / 17 | 0.169 | 0.175 | 0.266 | 0.278 | 0.629 |
| ss_cold | 29 / 27 | 0.169 | 0.174 | 0.235 | 0.249 | 0.701 |
| ss_hot | 29 / 28 | 0.051 | 0.101 | 0.116 | 0.249 | 0.406 |
| ff_cold | 5 / 5 | 0.277 | 0.268 | 0.307 | 0.289 | 0.928 |
| ff_hot | 13 / 13 | 0.136 | 0.149 | 0.258 | 0.289 | 0.518 |

- **The ring's swing collapsed at ss_hot; the replica's headroom was not the cause.**
  Symptom: at ss_hot the tap swung 0.117 V differential peak (tt 0.259) and A_d was
  0.051 V/rad, as the model bench found (0.049). Cause: the review's suspect, the
  replica's on-gate at VSS while the cells' inputs sit higher, was checked and is not it:
  the replica's tail node sat at 0.489 V and the cells' at 0.484 V (lowest 0.481), and
  the replica held VSW within 1 mV (0.3315 against 0.3325). The taps did not reach the
  low rail (lowest 0.087 V, tt 0.030): the 56-fin pair, about 8 uA a fin, had too little
  gm/I at 105 C to steer the whole tail within a stage delay at 4 GHz, so the stage gain
  sat near sqrt(2) and the amplitude settled where the pair is nearly linear. Tried at
  ss_hot: an slvt pair of 56 fins, 0.107 V (no help); 112 fins, 0.234 V; 168 fins,
  0.246 V. Tried: the pair (and the replica's) 168 fins, the node capacitor 49 -> 46.5 fF
  so that the bands stay where they were (tt's 4.0 GHz band 17): tap slope 0.249-0.289
  V/rad over the five corners (0.116-0.307 before); ring and bias 1.61 mW at tt (1.64);
  ring bench (`signoff sim signoff/ringclock.toml ring --corner C`, commit d52ea6f):
  cover 1.6883-5.8612 GHz, overlap 7.765 % (tt); 1.3406-4.3794, 7.578 % (ss_hot);
  2.6091-9.0073, 8.008 % (ff_cold); 2.1578-6.3785, 6.837 % (ff_hot). Not kept: at
  ss_cold the ring bench stopped, "Transient op failed, timestep too small" at band 0,
  VHI (gmin and source stepping failed); 112 fins failed at the same point, 144 fins
  (47 fF) at bands 4, 5 and 9 at VLO. The 56-fin ring needs dynamic gmin stepping there
  too; with either isobuf (tap 0 or the dummy on tap 3) left out of the deck the 168-fin
  operating point converges, so the point is marginal, not a second state. Fix: open;
  the wider pair comes back with an operating point that converges at every band and
  corner (isobuf's servo, or the ring deck's start), then the ring bench at all five
  corners.
- **A_d follows isobuf's gain (not fixed).** Symptom: with the tap held (168 fins), A_d still runs
  0.101 (ss_hot) to 0.268 V/rad (ff_cold) against 0.25 +-8 %. Cause: isobuf's gain from
  the tap to the tracked hold is 0.41-0.93; at ss_hot both stages fall (stage 1 0.82 ->
  0.67, stage 2 0.77 -> 0.62 at 4 GHz, tt -> ss_hot). Each stage is loaded by a resistor
  at a fixed output common mode (0.2 V, 0.14 V), so its gain is about gm/I times that
  voltage, and gm/I follows temperature (-40 to 105 C: about 1.6x) and process. A bias
  that holds gm (a constant-gm reference) would be defined by a few n UT, which mismatch
  swamps (R3-4). Fix: open; the trim measures A_d and the code takes it up (R4-2), or a
  stage whose gain is a resistor ratio (gm R_S >> 2) within the current and bandwidth.
- **ring_bias: the amplifier's offset sets the swing (not fixed).** Symptom: a 3-sigma
  offset on the amplifier's pair alone (63.6 mV: two device lines at 15 mV, on NaA) moved
  the replica's level to 0.290 / 0.415 V against VSW 0.350 V and A_d to 0.141 / 0.206
  V/rad against 0.175 (tt, tb_ring_op.sp, the 168-fin circuit of d52ea6f; -19 / +18 %), outside the swing budget
  0.30-0.40 V. Cause: the defining voltage is VSW itself (0.33-0.37 V) against an offset
  of at least 21 mV sigma (the pair; the mirror adds about half its own through gm
  ratio); more fins do not reduce it. Fix: open; offset cancellation of the amplifier
  (auto-zero in the bias-settle step) or the A_d trim above.
- **ring_bias: the replica's tail device sets every cell's current (not fixed).** Symptom:
  in the model bench's mismatch seeds (`signoff sim signoff/ringclock.toml model --corner
  tt`, the 168-fin ring of commit a77f024, schematic) the tap's peak ran 0.146-0.388 V differential over the
  seeds that lock (0.276 matched); seed 1 (0.146 V, held mean -52 mV at the pump's
  offset) read A_d 0.044-0.092 V/rad and set peaking_mismatch to 1.569 dB at tt
  (1.2808 in the CI run of 855f3a0). Cause: the replica's tail (one line, 96 fins, about
  6 uA a fin in moderate inversion) copies its current into the four cells' tails through
  VBP; 45 mV on it (3 sigma of one line) moved the tap slope from 0.278 to 0.129 V/rad
  (tb_ring_op.sp, tt, 168 fins). Tried: a source resistor under every tail and the replica's, 200 ohm:
  0.278 -> 0.202 with the same 45 mV, but at ss_hot the amplifier reaches its floor
  (VBP 0.200 V, replica 13 mV short of VSW); 100 ohm: 0.177, and 4 mV short at ss_hot.
  At 0.665 V the tail can hold about 0.1 V of degeneration, far from the 0.5 V a +-8 %
  swing would need at 3 sigma, so it was not kept. Fix: open; with the amplifier's offset
  above, the swing is held over corners but not over mismatch: the trim must measure A_d
  (R4-2; the amplitude sscmp's threshold is taken from, R4-5) or the replica be
  auto-zeroed against the ring's own level.

## Loop bench: CPU (R3-14) and the lock rows (R3-1, R4-3)

Runs, schematic, wscale = 2, each with `set num_threads=1`, CPU as user + system seconds:
"before" is `signoff sim signoff/ringclock.toml loop --corner tt` on commit 8502a84,
"after" the same on commit 326d4a7; "driver" runs call bench/loop.py's own functions
from a script outside the repository (preset, phase and lock parts alone, or the whole
bench serially, or the settle deck the bench wrote, alone), on the header and netlist
signoff writes for the corner; their folders are not kept.

- **Every step of the phase and lock run sat at the 2 ps cap (R3-14).** Symptom: the
  phase and lock run (bench/loop.sp, transistors alone) took 778.6 CPU-s at tt, the
  largest part of the bench after the settle run; its 30557 time points over 60.7 ns
  have a median step of 2.000 ps (before run). Cause: the cap, not the error control, set
  the steps. Fix: 3 ps (83 steps a 4 GHz cycle; after run: 21775 points over 64.7 ns,
  median 3.000 ps). The transistor ring runs 318 ppm slower at 3 ps (phase part:
  3.995503 -> 3.994231 GHz), but every figure of the run reads the ring against itself in
  the same run. Same code (commit 326d4a7) at 2 and 3 ps, tt, driver run of the lock part
  alone against the after run: count_err 0 / 0, correction_sign 1 / 1, spur_dbc -64.74 /
  -64.64 dBc, power_mw 2.6268 / 2.6280, lock_start_err_deg -16.44 / -16.35, lock_end_err_deg
  -7.17 / -7.17, ad_loop 0.1926 / 0.1923 V/rad, hold, REFCK, isobuf and PEN delays within
  0.5 ps, model_err_pct 38.10 / 37.06; phase part 161.9 -> 121.6 CPU-s, phase and lock
  774.9 -> 548.8 CPU-s. The settle run takes the phase part's VCTRL at 4.0 GHz (0.38290 ->
  0.38357 V) as its vc0 (where its oscillator runs at f0 by construction): the after run's
  settle deck alone with the 2 ps run's vc0, k1 and phi0 gave start 59.523 / 59.319 deg,
  wander 0.5103 / 0.5092 deg, 4.513 / 4.500 ppm, settle_err 1.5568 / 1.5512 deg.
  Whole bench at tt, before -> after: 1775.9 -> 1507.8 CPU-s (1210.9 -> 1196.7 s wall,
  beside other runs); the settle run's CPU is unchanged by this.
- **The lock part's pump turned on at the step (model_agreement, tt 82.11 %).** Symptom:
  from a lagging start (-11.44 deg, held +35.2 mV) the ring's error grew to -15.61 deg in
  three cycles before the loop turned it (before run). Causes found, in the bench: (1)
  SSEN rose at the step, and sscp's first enable after the phase part moved VCTRL -0.6 mV
  and the plate with it; (2) the free run's samples held -115 mV, and the pump's mirrors
  (about 25 nA a fin, R3-5) lag such a jump of the held voltage by about 1.5 ns: in the
  first pulse after the step the pump sank current (VCTRL fell 0.42 mV and went on
  falling for 1.5 ns with +48.5 mV held, driver run of the lock part, tt); (3) the model
  settles at zero error while the pump's offset (DC and the charge its slices move at each
  enable) holds the loop at -4.9 deg at tt (the settle run's held voltage at lock, 16.3 mV,
  over the isobuf slope, 3.36 mV/deg) and +6.3 deg at ff_hot; (4) the model took the ring
  bench's Kvco (1.90 GHz/V at tt) where the whole loop's ring gains 2.39 (R3-11).
  Attempts:
  1. SSEN raised at the first preset with the preset switches held closed until the step's
     first sample (the pump runs, its current into the preset source), errors about the
     settled error, the whole loop's Kvco, LOCK_ERR_DEG -10 -> -15: 70.04 % at tt (driver
     run of the lock part, 2 ps; the pump's lag of cause 2 remained).
  2. As 1, and REF's new waveform starts one period before the step's edge, so that the
     free ring is sampled at the step's phase and the pump has settled when the switches
     open (commit 326d4a7): tt 37.06 % (after run; 38.10 % at 2 ps), ff_hot 14.46 %
     (driver run of the whole bench, serial), met there (41.51 % in CI). At tt the loop's
     first correction still lags the model's by about a cycle: about the settled error
     -11.49, -11.90, -11.45, -10.36, -9.00 ... -3.09 deg against the model's -11.49, -10.43,
     -8.44, -6.45, -4.74 ... -0.49; VCTRL's mean over the first cycle falls 0.13 mV where
     the pump's +53.8 mV held should raise it about 0.69 mV. VCTRL ramps almost linearly
     through the first pulse and settles with R C2 = 3.0-3.1 ns only from the fourth
     (fits of each pulse, after run). With the ring bench's Kvco the gap is 26.78 %.
  3. As 2, and FLLEN raised with SSEN at the first preset (the helper's enable kept away
     from the step too): 38.04 % at tt (driver run of the lock part): not the helper.
  Not met at tt after three attempts; the remaining cause is in sscp's first pulses after
  the switches open (likely its weak-inversion output mirrors and dump node, R3-5, R4-4),
  not found.
- **The settle run's tail (lock_settled, R3-1, R4-3).** Symptom: settle_err_deg 2.34 at
  tt, 3.84 at ff_hot (CI rehearsal of commit c6a392c). Cause: the plate and VCTRL already
  start at the settled state (vc0), but from 90 degrees the sampler's held error stays
  past -100 mV (its limit about -150 mV at tt) for some 40 ns: 72 % of the held error's
  integral over the pull-in came before the phase reached 45 degrees (before run). That
  integral is the plate's excursion (-0.40 mV at tt), which returns with tau about R C1
  (266 ns) as the tail. Attempts:
  1. The plate and VCTRL preset to the loop's settled state (already in the deck; the
     earlier entry): tt 2.3407, ff_hot 3.8376 deg (CI rehearsal of commit c6a392c).
  2. The step from 60 degrees (START_DEG; lock_start asks 45 or more, CI's starts fell up
     to 7.3 degrees short of their aim; the plate's excursion at tt -0.28 mV against
     -0.40): tt 1.5512 deg (after run; start 59.319, wander
     0.5092 deg, 4.500 ppm), ff_hot 2.3174 deg (driver run, serial; start 54.852, wander
     0.7239 deg, 6.586 ppm). lock_corners at ff_hot: 0.7239 deg against 1.1090 in CI.
  3. As 2, the run 540 ns long in place of 420 (the after run's settle deck alone, tt):
     1.0570 deg (start 58.753, wander 0.3300 deg, 2.850 ppm; settled value -13.164 deg
     from the fit, -13.150 from the held error, against -13.240 and -13.222 at 420 ns),
     1061.6 CPU-s (1090.7 s wall; the after run's 420 ns: 959.9 s wall, another load on the
     machine). The tail would need about 560 ns
     at tt and 650 ns at ff_hot (tau 266 and 269 ns), a third to a half more of the
     largest run, against R3-14's budget: not kept.
  Not met after three attempts: tt 1.5512, ff_hot 2.3174 deg (ss_cold, ss_hot, ff_cold not
  rerun). The fix is the loop's (R3-7's gain, then the zero, R4-3).
  Attempt 2 is not kept either: a 60-degree start shortens the tail by a milder stimulus,
  not by a better loop, and the figures above at 60 degrees would read lock_corners met at
  ff_hot on that milder step. The merged bench starts from 90 degrees again (START_DEG in
  bench/loop_settle.py, the phase of the earlier deck), with the 3 ps lock run, the pump
  enabled at the first preset and the model about the settled error kept; its figures are
  the CI run's.
- **The same code at ss_cold, ss_hot and ff_hot (commit 326d4a7, driver runs of the whole
  bench, serial; ff_cold not run).** The 3 ps lock run kept count_err 0 and correction_sign
  1 at all three; spur_dbc -67.58 / -66.53 / -72.24 dBc and power_mw 2.2616 / 2.1937 /
  3.4017 (CI rehearsal of commit c6a392c at 2 ps: -67.82 / -66.92 / -72.69, 2.2607 /
  2.1931 / 3.3996). Settle run from 60 degrees: start_err_deg 51.866 / 56.520 / 54.852
  (lock_start met), phase_wander_deg 0.3147 / 0.2644 / 0.7239 (lock_corners met at ff_hot,
  1.1090 in CI), settle_err_deg 1.3007 / 0.5452 / 2.3174 (CI: 1.8123 / 0.9594 / 3.8376).
  model_err_pct 25.12 / 26.12 / 14.46 % (CI: 17.78 / 8.02 / 41.51): worse at both ss
  corners, where the loop sits -4.3 and -9.3 deg off the isobuf crossing (at ss_hot A_d is
  0.056 V/rad, so 0.5 mV of held offset is a degree); with the ring bench's Kvco 8.48 /
  36.70 / 4.76 %, with the errors about zero 36.04 / 6.28 / 21.92 %. No one comparison
  meets 20 % at every corner: the model's pump has neither the offset's dynamics nor the
  first pulses' lag (attempt 2 above).

## sscp: the offset null in the circuit (R3-5, R4-4), attempt 1, not merged

Symptom: under 15 mV a device line the pump's input offset spreads far past the sampler's
held swing (R3-5). Tried (an unmerged branch, schematic, wscale = 2, `signoff sim
signoff/ringclock.toml pump --corner tt`): ports ONULL5..ONULL0 taking rtl/bw_trim.sv's
code as it is (two's complement, 5 mV a step), each unit two rail-switched resistors of
46 Mohm x rscale into the pair's sources, so no transistor mismatch enters the step
(measured 4.93 mV at tt, 4.66 at ss_cold, 4.72 at ss_hot); Rg 390k -> 420k and the tails
1 -> 1.33 uA for full scale at ss (pump_full_scale 0.614 uA tt, 0.499 ss_cold, 0.465
ss_hot, met; linearity 0.983 tt). Result: the offset is sigma 264 mV, 3 sigma 792 mV at tt
(one 15 mV line each: about 145 mV from slice 4's down and up mirrors and the up path's
NMOS copy, 92 mV from each mirror diode, 58 mV from the tails, 15 mV from the input pair;
root sum about 317 mV), so 20 of 30 seeds lie beyond the null's +-160 mV; the 10 in range
null to 2.42 mV at most. pump_gain_mismatch rose from 153 to 320 % (3 sigma), and the
bench's mismatch decks found no operating point at ss_cold, so that corner's pump rows
would have had no value. Not merged: the null's range is a sixth of what the mirrors'
offset needs. Next: a coarse null at the mirror diodes with a wider code, or fewer
mirrors in series (R4-4); the model bench applies no null until the circuit has one.

## bias: the resistor-defined reference (R3-4), attempt 1, not kept

The reference of the model bench's branch (I = 0.3 VDD / Rb through a two-stage
resistor-loaded amplifier into the VBN diode, 194-223 mV against 64 mV of 3-sigma offset;
over 30 seeds at ss_cold 1.34-1.78 uA against 0.056-3.45 uA before; entries above) was
merged and run through the loop bench at tt (`signoff sim signoff/ringclock.toml loop
--corner tt`, schematic). Symptom: the lock run's correction came out of sign (-1, VCTRL
-0.135 mV) and the settle run ended 4.40 deg from settled with 2.87 deg of wander. Cause,
first part: its amplifier takes 0.17-0.49 us from zero, longer than the loop's runs, which
start from initial conditions; fix: the loop bench presets the bias block's nets at their
operating point (bench/run.py bias_nodes, kept). With that, the lock run was right again
(count 0, sign 1, step +0.458 mV), but the settle run still did not settle: wander 9.517
deg and 86.3 ppm at 420 ns, and the tail fit found no end. Cause not traced (the
amplifier's response to the pumps' kicks on VBN is the first suspect: 0.2-2.5 mV 50 ns after
a 20 uA x 1 ns kick, tb_bias.sp). The constant-gm reference of commit 8502a84 is back; the
model bench's deck split, which ended its stop at ss_cold, does not depend on it.

## isobuf: gain by a ratio (R3-7, attempt 2), not merged

Symptom: A_d spreads 0.05-0.28 V/rad over the corners (isobuf-ad); bench/tb_ring_op.sp
(schematic, outside CI) put isobuf's gain at 0.41-0.93 over the corners, the larger term
beside the ring's swing at ss_hot. Tried (an unmerged branch): two source followers (a PMOS
follower from the tap, an NMOS follower into the holds) in place of the resistor-loaded
pairs, so the gain is a ratio of conductances; the replica servo kept. Result: isobuf's
gain 0.74-0.87 (+-8.3 %), A_d 0.210 tt, 0.181 ss_cold, 0.087 ss_hot, 0.268 ff_cold, 0.204
ff_hot V/rad; its output common mode 0.16-0.23 V, inside the sampler's range. The model
bench gave bw_lo 12.19 MHz at tt (met) and 5.17 at ss_hot; the loop bench at tt
(`signoff sim signoff/ringclock.toml loop --corner tt` on the branch merged with main):
lock_settled 1.7327 deg (2.3164 without it), wander 0.5309 deg, model_agreement 3.06 %.
Costs: the pseudo-differential followers pass each side's offsets (held offset sigma 36 mV
against 23 mV over 30 seeds on isobuf alone at tt) and isolate the ring 8-12 times less
(3 fC moves the tap 1.5-2.5 mV; tb_dr7.sp at tt: edge shift 6.3 fs, spur -92 dBc). Not
merged: at ss_hot the loop bench's settle run ended on a ramp (wander 1.5635 deg at 420
ns, the tail fit found no end), so that corner's loop rows would have had no value. Cause
not traced (A_d at ss_hot rose from 0.05 to 0.09 V/rad, which moves the tail's time
constant; the run may simply need to be longer there).

## sscp: the pulsed pump (R5-1, R5-8, R6-5)

Figures from DC scratch decks (PEN held high, code 16, VCTRL 0.35 V, wscale = 2) unless
they name the pump bench (`signoff sim signoff/ringclock.toml pump --corner C`).

- **Pair soft well before full swing.** Symptom: linearity 0.70 at +-0.25 V (tt) with 4 uA
  tails and gm Rg/2 about 2. Cause: the on-side device went triode (its diode's drain at
  0.27-0.33 V against a source of 0.35 V with the gate near 0 V), and the null DAC's
  conductance to VDD/2 took common-mode current from the tails. Fix: lvt pair (sources 60 mV
  higher), 12-fin diodes over 7k, the DAC's fixed units lifting its level to 0.63 VDD, tails
  of 7.6 uA so that +-0.25 V is about 40 % of the steer: 0.974 (bench, tt).
- **Tails at ss_cold.** Symptom: 2.8 uA against 5 uA at tt, linearity 0.88. Cause: bias's
  constant-gm current falls with temperature. Fix: a resistor-set part, (VDD - Vgs)/R, beside
  VBN's copy: linearity 1.00 at ss_cold.
- **DIBL offset.** Symptom: 2.3 uA output offset at zero input with one-device mirrors. Cause:
  N3's drain at 0.44 V against the D2 diode's 0.21 V. Fix: two-device stacks (drain side
  2x): 0.1 uA.
- **Offset before the null (R5-1).** One device at a time (+15 mV, tt): sigma 100 mV; the tails
  40 mV each, the mirrors' ratio devices 23-30 mV, their drain-side devices 17-19 mV, the pair
  15 mV. More source degeneration has no headroom at 0.665 V. Bench (tt, 30 seeds): sigma 124
  mV, largest 285 mV against the null's +-0.29 V; the null leaves 2.1 mV at 3 sigma (0.8 %).
- **Transients stopped at PEN's edges.** Symptom: "Timestep too small ... trouble with node
  vbn" at a maximum step of 15 ps or more. Cause: a kit INVx1 as PEN's load, its output node
  a fraction of a fF. Fix: 1 fF for sscmp's input; maximum step 10 ps.
- **Transient stalled at a PCAL step.** The nominal deck ran 10 min at 104 ns (PCAL 0 to 1).
  Fix: the calibration input measured at DC, where it is static.
- **Seeds' deck read the matched gain 6 % low.** Cause: 31 pumps on one PEN driver slowed its
  edges (duty 0.0577 against 0.0616). Fix: a PEN driver and input resistors per pump.
- **Off leakage near the limit.** 0.43 nA at ss_hot, code 31, VCTRL 0.55 V with lvt switches on
  VCTRL (the PMOS there sits at Vsg -0.115 V); 4-fin switches on slice 4 gave 0.57 nA. rvt VCTRL
  switches gave 0.11 nA, but every transient ran 37x slower (1.2 ns: 30 s against 0.8 s, tt),
  so they were not kept: lvt, 2 fins on slice 4.
- **Leakage read 0.63 nA at tt in the bench.** Cause: the deck's `.options rshunt=1e10` put
  about 1.1 nS on VCTRL. Fix: the DC checks run without it (0.024 nA); the transients keep it
  (about 0.4 nA at 0.35 V in every average, 0.2 mV input-referred).
- **Small codes high (not fixed).** Average gm_eff at code 1 is 0.150 uA/V against 1/16 of code
  16's 0.117 (bench, tt). Cause: the dump takes the other slices' signal current, moves with
  the input, and each enabled slice's switched nodes carry that swing onto VCTRL every cycle.
  A lower-impedance or VCTRL-following dump would remove it.
- **Systematic pulsed offset (R6-5, not fixed).** Symptom: the model bench's seeds' zeros at
  +31 to +272 mV (tt); the matched block's pulsed zero +27 mV at tt against -3 mV from its DC
  current (scratch deck: PEN from kit INVx1/INVx2, vcm 0.16 V, code 16, ONULL 128, VCTRL
  0.35 V, +-50 mV for gm). Cause: ON lags ONB by an inverter, so the down path breaks before it
  makes at PEN's rise: W4 falls toward VSS with neither path and Ndo4 draws it back up from
  VCTRL, a sinking charge every cycle (the up path's gap is at the fall, into DMP). DMP's level
  (0.338 V against 0.35 V) is not it. Tried: the down dump switch on ONBB = not ON (both gaps
  at the fall, into DMP), Nh4n 2 fins, Rp3 7.8k: scratch-deck zeros +8.2 mV tt, -13.0 ff_hot
  (22 mV spread left over corners). Not kept: the pump bench's pulsed run then stopped at
  PEN's first rise at tt (timestep too small at vout#branch, trap with klu, 10 ps).
- **Pulsed offset, second attempt (R5-1, not fixed).** Symptom: the zero stays at +24.9 mV
  (tt). Tried: the down dump switch on a new signal not-ON (the transient then stops at PEN's
  first rise, "timestep too small ... vbn", whatever the step or method); dump switches of the
  other type (clean run, but +24.4 mV, gm16 2.31 uA/V, linearity 0.873). Not kept. Cause left:
  the slice nodes U4 and W4 park at 0.426 and 0.286 V against VCTRL 0.35 V and share charge
  with it at each rise; next, a dump held at VCTRL's level.
- **Pulsed offset, third attempt (R6-5, taken back).** Cause: W4's gap at PEN's rise (Ndd4 off on
  ONB, Ndo4 on a stage later on ON) draws about I x t_inv from VCTRL every cycle. Fix tried:
  Ndd's gate on ONB through 150k (make before break): pulsed zero +24.8 -> +2.7 mV (tt), +12.1
  (ss_cold), -7.5 (ff_hot), pump bench schematic. An OTA holding DMP at VCTRL left +-9 mV and an
  inverter-made OND stopped every transient: neither kept. Taken back with the trim changes
  below (cold start).
- **Pump bench CPU (R5-14, not met).** Symptom: 266-385 CPU-s a corner. Cause: three
  transient cycles of 31 pumps at a 10 ps cap (about 60 %), and each operating point began
  with a 100-iteration Newton that never converged. Fix: `noopiter` and the seeds in decks of 8
  (tt 385 -> 309 CPU-s, the figures unchanged). A 50 ps cap with breakpoints moved gm16 0.3 %:
  not kept. Left: the null search's operating points as one DC sweep a deck.
- **Fault copy crashed the pump bench.** Symptom: with tests/faults/sscp_rg_short.patch applied, the
  seeds' operating points stopped ("singular matrix" at n.xpm15.nd1a#t, tt), so the fault's
  pump_linearity had no value and the fault caught nothing (the project's CI run of e132a00).
  Cause: KLU; the same deck on Sparse solves (Newton first or not). At ff_cold the seeds'
  transient then failed its start under KLU ("Timestep too small", vbn). Fix: every pump deck
  on Sparse (the seeds' transient about 1.2x the CPU); the pump bench's figures unchanged at
  all five corners, the fault's copy fails linearity at all five, 0.7821-0.8671 (schematic).
- **Full scale at ss (R5-8, not fixed).** ss_hot's two signs average 0.419 uA (0.3672 and
  0.4706): even with a zero offset it misses 0.45. Its gm16 1.454 uA/V is 0.775 of tt's: 1/1.2
  by design (rscale), 0.945 from the DC gain (the pair's 2/gm and the up path's headroom at
  0.665 V) and 0.98 from the duty. 0.45 uA needs about 1.56 uA/V at ss_hot with tt held at
  1.85-1.88 (R6-5): the loss outside rscale must halve. Not attempted in this session.
- **Gain mismatch (R2-1, analysis, no third attempt).** 23-93 % at 3 sigma against 3 %. The
  mirrors' twelve lines (D1, D2, N3, P3 and slice 4's up and down stacks) carry the spread; 3 %
  at 3 sigma needs each under about 0.3 % at 15 mV, an effective overdrive plus degeneration of
  about 5 V, which 0.665 V cannot hold. Only a per-die gain measurement reaches it: the trim
  (rtl/bw_trim.sv) already sets PCODE from the pump's gain counted through PCAL, so the loop sees
  the post-trim spread (the model bench's mismatch rows); the row as locked judges the raw
  pump at code 16.

## Model bench on the R5 blocks (R6-5, R5-2, R5-3, R5-14)

- Pulsed pump run stopped at PEN's first edge (timestep too small, trouble at VBN) with
  trap at 20 ps steps and 15 ps edges; 5 ps steps ran but cost 12.7 s a run. Fix: gear
  and 40 ps edges in bench/tb_model_fllcp.sp (3.3-4.0 s a run at tt).
- Every deck's operating point began with a failed Newton try (100 iterations) before
  gmin stepping; a pump deck of eleven analyses took 9 s at tt. Fix: `.options noopiter`
  in both model decks, four analyses a seed (pump 3.9 -> 2.4 s, ring 5.1 -> 3.4 s, the
  same figures to 1e-9).
- Rcal's probe current (0.5 uA into lpf's VCTRL, returned to the ladder's VMID) moved the
  pump's pulsed gain 4 % when left on: the calibration current loads the bias ladder that
  sets the pump (an interaction for lpf and bias; the trim's 0.19 uA gives about 1.5 %).
  Fix in the bench: the probe off again before the pulsed runs.
- A seed's frequency from half periods was 1 % off: a tap with an offset crosses 0 at
  unequal halves (129 and 114 ps). Fix: whole periods, rising and falling pooled.
- The band's parabola through VLO, VMID, VHI gave Kvco 1.77 GHz/V where the ring's own
  slope at the lock point was 2.37 (the old ring at tt). Fix: monotone cubic through
  VMID -+ 0.1 V and the lock point -+ 20 mV of each measured band.
- At tt on the merged blocks (e33e1ed) the trim's A dwell ends in cal_fail on the matched
  die at one counter phase (N = 13) and on 16 of 30 seeds: from the pick pair's first code
  the beat lands 50-77 MHz above N f_ref, the secant overshoots below, and the correction
  (the period cannot tell the beat's sign) walks further down; near 0 MHz the steps of one
  or two codes use up N_TRY = 5. Cause: the node's null step is not D / 80 where the pump's
  offset sits (seeds' zeros +31 to +272 mV at code 16, one past the null's range). Open:
  rtl/bw_trim.sv's beat search and sscp's offset (not the model's files).
- With rtl/bw_trim.sv's new beat search (a miss counted for its sign, the measured slope,
  N_TRY 6; commit 715a80a), mirrored in set_beat: at tt the matched die trims at every N
  and counter phase (the rows printed: 1-3 checks, 51-272 cycles), 28 of 30 seeds trim. Seed 1 at N = 12
  ends in cal_fail: ONULL alternates 122 (+8.0 MHz, P 31) and 124 (+19.9 MHz, P 13). Cause:
  a code moves this node about 6 MHz, more than the pass band's 4.3 MHz; two codes apart
  the points are 2.3 ring cycles, under the 4 that re-measure the slope, each move flips
  the beat's side (no doubling), and the kept slope rounds each correction to two codes, so
  123 is never tried. Open: rtl/bw_trim.sv (a step that flips the side could halve).
- The same run: the bench's ka_nom at tt is 2943 (A 47.75 x D1 80.71 at code 16, K 8774 /s)
  against the RTL's KA_NOM 3955 (D1 96.45, K 7736 /s): codes 16-18, bandwidth 17.4-23.2 MHz,
  over the 20 MHz row. Open: KA_NOM against the merged blocks (rtl/, not this bench).
- At ss_cold the pump deck found no operating point (gmin, true gmin and source stepping
  failed, trouble at VHI) while it held lpf with PCAL high for Rcal's probe; bias and lpf
  alone fail the same way, the deck without lpf solves in 0.8 s. Fix in the bench: Rcal
  from lpf's netlist line plus the VMID tap's 12 k (the tt probe's 330.0 k). lpf's DC
  point with PCAL high at ss_cold is open for lpf's designer.
- At ss_cold the matched pump deck's pulsed runs stop at their first time point (trouble at
  VBN), with PEN's DC value low as well as high, gear or trap, 5-20 ps steps; one DC
  analysis of the matched deck failed too. Fix (below): the pulsed runs from the DC deck's
  state.
- At ss_cold the matched ring stopped at band 26's operating point (gmin, true gmin and
  source stepping failed, trouble at VSW; seven other bands had solved), and with that
  fixed seed 19's ring and seed 14's pump found none (VSW, VBN). Cause: each point's
  operating point from scratch, and noopiter sent even a good start straight to gmin
  stepping. Fix: one operating point of the ring deck (band 16, VMID, the kick held) as
  .nodeset for every ring point and seed, Newton tried first; a pump deck with no
  operating point runs once more from bias's nodes so set; the pulsed runs start from the
  DC deck's state at code 16, PEN high (.ic, uic). The bench now ends at ss_cold.
- With the straight chord, tt's matched rows hold (17.44-23.23 MHz, 0.623 dB) but the
  seeds move (misses 2 -> 4, highest 41.10 -> 29.31 MHz): a seed whose null sits far from
  128 puts the trim's calibration node past VMID + 0.1 V (to the 0.55 V compliance), where
  no band is measured, so its counts follow the chord, not PCHIP's end cubic. Open: the
  measured bands at the trim's compliance ends (0.15, 0.55 V), six points a corner.
- At ff_cold ka_nom stopped: "band 5 does not reach 4.00 GHz inside VLO..VHI", though band
  5 gives 4.009 GHz at 0.449 V. Cause: the band's PCHIP extrapolated its end cubic, fitted
  over the 1.5 mV between VMID + 0.1 V and the lock point + 20 mV, out to VHI: 1.40 GHz
  there. Fix: a straight chord past the end points (to the first point 50 mV in); band 5
  then locks at 0.444 V (ff_cold). Measuring the bands at VLO and VHI as well (six points,
  about 36 CPU-s) moved tt's band 10 curve enough that its beat search at N = 13 (one
  counter phase) fell into a limit cycle (ONULL 131/134); not kept.
- At ss_hot the matched ring deck stopped at band 18 (singular matrix at sspd's dummy,
  n.xpdd.ndn#t, in true gmin stepping). Cause: the nodesets pinned each band segment's
  nodes behind its switches (ring_cell's xs, xr, xv, xd; ring_bias's replica) at band 16's
  values, wrong at every other band, so Newton first failed at every point off band 16
  (29 of 30 at tt, every seed ring) and gmin stepping began from its last iterate; at
  ss_hot that start was singular. Fix: a second state at band 15 (every bit flipped, found
  from band 16's by gmin stepping); a point's segment nodes come from the state with its
  bit, one deck a band (the matched pipe loads it when the band changes); gmin stepping
  from them, not Newton first.
- With those nodesets Newton first converged at every point (tt 238.7 -> 182.5 CPU-s) but
  stopped within reltol: VBP 58 uV off the true point (reltol 1e-5 run) at ff_hot's band
  5, which moved N = 12's Kvco 0.7 % and the cold start 4.944 -> 5.004 us. Gmin stepping
  from the same nodesets lands on it: tt's, ss_cold's and ff_hot's rows as before to the
  last digit, CPU as before (tt 241.1, ss_cold 267.9, ff_hot 240.2 CPU-s); at ss_cold seed
  19's ring found no point from them and ran again from scratch (16 and 24 did before).
- KLU in the ring decks (the same seed ring as Sparse to 1 ppb, about 5 % less CPU) lost
  ff_cold's band 4 operating point (true gmin stepping singular at a ring cell's internal
  node, source stepping failed); Sparse solves it. Not kept.
- At ff_cold the band search kept no bit at N = 12 (band 0, never tried), which had no
  VMID point for its curve. Fix: each measured band's VMID point run with its others.

## Loop bench on the R5 blocks (R5-14, R6-1)

- **The sampler advances the ring.** Symptom: in the whole transistor loop at tt (loop bench,
  R5 blocks with sspd's dummy on SMPB) the ring period holding SMP is 10-12 ps short every
  reference cycle; the loop pulls about -3400 ppm instead of correcting its -16.6 degree step:
  correction_sign -1, spur -25.21 dBc, model_err 526 %. Cause, in a short ring-and-sampler run
  (tb_dr7 loads): at SMP's rise the main hold, still at the last sample (the common mode),
  meets the tap near its peak and shares charge; the limiting ring turns that into a phase
  advance (about 2.5 ps a cycle there; the rest of the loop's 11 ps not traced). Fix tried: a
  ping-pong sspd (two hold pairs swapped just after SMP's fall, both at the common mode at
  lock): 1.0-1.5 ps a cycle at tt, ss_hot, ff_cold; on branch h-kick, not merged (A_d not
  measured, flops start in an unknown state, refbuf's PEN must move about 60 ps later).
- **Lock run at 5 ps steps.** Symptom: the phase part's 1 ns frequency reads scatter +-60 ppm
  and never settle within 50 ppm by 30 ns (tt, bench failed after 469 CPU-s). Cause: the
  step size. Kept at 3 ps.
- **Settle run from 60 degrees.** model/loop.py (C1 15 pF, x0.8 gain) settles within 1
  degree 320 ns after the first sample from 60 degrees against 376 ns from 90; a 60-degree,
  350 ns settle run is on branch h-top2, not merged (its tt run had not ended at the
  freeze). The bench keeps 90 degrees and 400 ns: the starts fall short of their aim by
  the lock point's offset (CI rehearsal of 22c1d71 from 90: tt 80.54, ss_cold 73.29,
  ss_hot 75.79 degrees), so a 60-degree aim gives about 51, 43 and 46 against lock_start's
  45 on the present sampler.
- **Settle run stopped at both ff corners.** Symptom: in the CI rehearsal of 22c1d71 the
  settle run stopped at ff_cold (12.04 ns) and ff_hot (272.2 ns), "Timestep too small" at
  node ref. Cause, as far as found: Newton fails on a 5 ps step through a clocked latch's
  decision and each shorter retry starts from the failed iterate; the node named is only the
  first checked (without vmon or pfd, with gear, xmu or itl4 the run still stopped). Fix: a
  3 ps cap at both ff corners, where the lock run already holds the same blocks at 3 ps; the
  CI run of 6706b61 ran both to the end, at about 1.7 times the settle run's CPU.
- **Settle run's step cap: the stop is a NaN iterate (R3-14, not cured).** Symptom: the settle
  deck stops at caps of 6-10 ps at tt, 8-10 at ss_cold and 4-10 at ff_cold ("trouble with node
  ref"). Cause: with `set ngdebug`, a Newton iterate of a step across a logic edge turns NaN and
  every shorter retry is NaN again; bsimcmg.va has no $limit, and the kit cells' diffusion
  nodes carry aF (no junctions in the cards). No single node: refbuf's kit cells, pfd, sscmp,
  sscp in turn. 0.3 fF probes on every kit-cell node ran 5 ps at ff_cold but not 10 ps;
  itl4, trtol, gear and breakpoints did not help. Fix: none; the caps stay (doc/runtime.md).

## The trim on the CI rehearsal's blocks (R5-3, R4-1, R4-2)

- **Beat search in a limit cycle.** Symptom: seed 1 at tt (model bench, CI rehearsal of
  22c1d71) and the logic bench's trim_beat at chord 0.865 end in cal_fail, ONULL 122 (+8.0
  MHz) and 124 (+19.9 MHz) in turn. Cause: a code moves the node 5.6-6 MHz, more than the
  pass band (17-24 cycles, about 5 MHz), and nothing kept the search between codes it had
  tried. Fix: half codes (ONULL one higher on every other cycle) and a bracket of the misses,
  its midpoint when the secant aims outside, its nearer end when it is one half code wide.
  Seed 1 now trims; logic bench 16 of 16 (a null step x2 and x4 included).
- **KA_NOM 1.35x high.** Symptom: bandwidth_high 23.23 (tt), 24.49 MHz (ss_hot). Cause: KA_NOM
  3955 from an earlier run's blocks; these give 2943 (A 47.75 x D1 80.71, K 8774 /s at code
  16). Fix: KA_NOM 2943, the logic plant at peak 1.019 and chord 0.876: tt 11.62-15.46, ss_hot
  14.76-18.01 MHz.
- **Codes under 16 lose the null.** Symptom: with KA_NOM 2943 the trim picks 12-15 (no MSB
  slice): seed 11 at tt reads PCODE 28 at N = 14 (39.98 MHz), seed 8 at ss_hot 21-23 (27.29
  MHz), seed 2 has no pump zero at code 14, seed 15 PCODE 59. Cause: sscp's slices 1-8 have a
  zero apart from slice 16's (matched die +36 mV at tt; seeds 2, 8, 11 +150 to +300 mV and
  more), so the null the pick pair sets at code 16 leaves the final pair's node on sscp's
  0.15 V compliance and D1 low. Seed 15's pick pair clips at 0.55 V (zero about +215 mV at
  code 16). Tried in the mirror alone, not kept: a re-null from the final pair and a second
  count (seed 11 overshoots to ONULL 247 and still reads 28). Open: sscp.
- **Codes under 16: the zeros agree in the circuit.** The matched pump's pulsed zero is the same
  at every code (scratch deck, tt, before the fix: +24.8, +21.1, +21.3, +21.6, +24.7 mV at codes
  16, 15, 12, 8, 1), but the model bench's Pump charges every enabled slice code 16's switching
  charge (injection x slices on), so its zeros read +26.9, +125.3, +77.1, +57.2 mV at 16, 15, 12,
  8: that, more than the slices' own spread, put the seeds' final pairs on the compliance. That spread
  of the small slices' DC zero from slice 16's is sigma 58 mV (-89 to +141 mV, tt). With the
  pulsed zero near 0 (sscp, third attempt) every seed trims and locks at tt.
- **Peak search repeats.** Symptom: after the fix the slowest seeds' cold starts read 5.0-6.2 us
  (tt: seeds 10, 12, 20, 21, 28). Cause: A far from A_NOM (about 40 or 63 steps against 48) sent
  both peaks' searches past their first window, and a peak on a window's edge went down and back
  up (seed 28). Fix: P- seeded at 128 - P+, a repeat never turning back: only seed 10 stays over,
  5.584 us (its beat takes four checks).
- **A pick pair near the pump's saturation.** Symptom: ff_hot seed 5 (zero about -200 mV) ends in
  cal_fail in the RTL's cold start: P1 27, PCODE past 31. Cause: at ONULL 128 one count of the
  pick pair sits 300 mV off the pump's zero, on its saturated end, so S and D, the null and P1
  are wrong and the final pair runs onto the compliance. Fix: where |S| > 1.25 D the pair counts
  again at its first null (112 cycles more, only for such seeds): seed 5 locks in 4.74 us.
- **Left open after these fixes (model bench, 30 seeds).** Every seed trims and locks at tt,
  ss_cold and ff_hot; at ff_cold seed 2 does not: its small slices' DC zero is +280 mV (slice 16's
  +144 mV), so at code 11 it sits at the null's and the sweep's edge. Seeds 8 and 11 (small
  slices +90 and +141 mV from slice 16 at tt) still read PCODE high at P1 under 16
  (bandwidth_mismatch_high 22.50 MHz at ss_cold, 20.12 at tt). Both want the small slices'
  spread cut in sscp (sigma 58 mV, 15 mV a device line on mirrors of 53 mV degeneration) or a
  null taken at P1. Cold starts over 5 us: matched ss_cold 5.352 (4.70 with the old sscp: its
  beat search now takes three checks, not two), seeds to 5.58 (tt), 6.50 (ss_cold), 5.08
  (ff_hot); the beat search's checks and the re-count set them.
- **The model's pump injection by slice count (kept).** Symptom: the model bench's zeros at
  codes under 16 read +57 to +125 mV where the circuit's are +21 to +25 mV (above). Cause:
  `Pump.avg` added code 16's injection once a slice on; a slice's charge scales with its
  weight. Fix: injection x code / 16. CI rehearsal of 4ce5c92 (model): every seed trims and
  locks at tt, ss_cold, ss_hot and ff_hot (ff_cold: seed 2); the matched rows move under 1 MHz,
  cold start as before; bandwidth_mismatch_high 19.89 (tt) to 21.83 MHz (ss_cold).
- **Taken back (cold start).** The three fixes above were merged (commit b58b3d6) and taken
  back in the next commit: the matched cold start rose over 5 us, 5.352 us at ss_cold with
  them, and with sscp's fix alone on the old trim 5.272 (ss_cold) and 5.152 us (ss_hot)
  against 4.668 and 4.316 (`signoff sim ... model --corner C` of each tree); cold_start is
  met at all five corners without them. sscp's fix alone: every seed trims at tt, ss_cold
  and ss_hot (bandwidth_mismatch_low 11.24, 11.14, 12.59 MHz), seed 2 still misses at
  ff_cold; the pump bench (all five corners) keeps its met rows, pump_linearity 0.9508 at
  ss_hot. Next: the beat search's checks on the re-centred null, then both back.
  The model bench's injection by slice count: mended (above).
- **ff_hot under 10 MHz at N = 12.** Symptom: with KA_NOM 2943, ff_hot reads 8.53-16.09 MHz
  (bandwidth_low 8.53 at N = 12, PCODE 17). Cause: the band search keeps the band just under
  N f_ref at VMID, so the lock sits above VMID, here 0.463 V (VHI 0.515) where Kvco is 0.94
  GHz/V against about 2 at VMID, where the trim's pairs count. The blocks' own ka_nom spans
  2889 (ss_hot) to 3729 (ff_hot) and the three corners' bandwidths at 2943 span 8.53-18.01
  MHz, more than 2:1, so no one KA_NOM fits them. Open: a band search that rounds to the
  nearest band (lock within half a band step of VMID), or a ring more linear to VHI.

## Ring bench start near the running state, and the ping-pong sspd: taken back

- **Ring table stops: singular matrix.** Symptom: the ring bench of branch s3-ring (each point
  started near its running state: off segments' diode nodes set by .ic to the last point's
  level, VHIG and VBP held 0.25 ns, `noopiter`; tt 1334.7 -> 794.8 CPU-s, ss_cold 1400.3 ->
  1085.3 CPU-s) stopped at ss_hot (node n.xring.xc2.nq1n) and ff_cold (n.xring.xc1.nq4p) in
  the CI run of commit 6706b61, "Warning: singular matrix" at a point's operating point; it
  had been run at tt and ss_cold only. With branch s3-kick's ping-pong sspd on top it stopped
  at tt too (n.xpdd.ndy1p). Cause not traced (the forced start under `noopiter` is the
  first suspect). Fix: none yet; the ring bench is back to the rehearsal's, and the ping-pong
  sspd (on a copy of the loop decks at tt: correction_sign +1, spur -72.88 dBc, power 2.487
  mW, the settle figures met) stays on branch s3-kick until it is run with that bench.

## seq and lpf: the force code (logic bench, force bench)

The logic bench (`signoff sim signoff/ringclock.toml logic`, RTL around the plant) and the
force bench (the logic's codes from rtl/ in Icarus on lpf with the bias block,
bench/tb_force.sp, schematic, wscale = 2; `signoff sim signoff/ringclock.toml force --corner C`).

- **Band search at VLO.** Symptom: VCTRL 140 mV under VMID in band search and FAIL at tt
  (133-147 mV over the five corners, force bench); with the plant decoding as lpf, 14 of
  the logic bench's 16 cases fail (cold starts never lock: bands 14 / 22 at N = 12 / 16,
  PCODE 16; offset_null's ONULL -40 and +0, residuals +300 and -200 mV). Cause: seq drove
  FRC 01 in PRE, band search and FAIL and meant VMID by it; lpf decodes 01 as VLO and 11 as
  VMID (PRE hides it: PRE forces VMID whatever FRC says). The plant decoded FRC as the logic
  meant it, and no bench put the logic's code on the transistor lpf. Fix: seq drives 11; the
  plant decodes FRC, PRE and PCAL as lpf does; the force bench's row force_tap (0.66-2.02
  mV) and its fault seq_frc_vlo. Logic bench after it: 16 cases pass, cold starts as before
  (3.876 / 3.852 us); nsel_16_to_12 3.568 us (3.628 while the plant reset C1 in band search).
  The model bench's rows are unchanged at the five corners.
- **PRE read after 8 cycles missed 5 mV.** Symptom: with FRC 11, VCTRL 9.69 mV (ss_cold) and
  7.98 mV (ss_hot) from the VMID node 32 ns into PRE, from 0.6 V. Cause: PRE ties VCTRL to
  the plate through R while the divider precharges C1 (the plate at 0.459 V then, VMID
  0.333 V); the logic holds PRE 25 cycles. Fix: PRE is read at its end as the RTL holds it (24
  cycles after the code's edge): 0.66-2.02 mV.
- **Timestep too small at PRE's edge.** Symptom: "timestep too small, trouble with node vhi"
  5-40 ps after a code with PRE rises, with a 10 ps largest step (ff_cold, tt). Cause not
  traced (not the taps' gate loads: it stops without them too; gear and slower edges stop
  too). Fix: a 5 ps largest step, which runs every code at the five corners (43-61 CPU-s a
  corner).
