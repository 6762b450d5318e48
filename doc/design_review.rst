ringclock: design review table
==============================

Each fault the plan's review found (DR-1 to DR-11), each case of the second review of
the plan (R2-1 to R2-3), each finding of the review of the first loop (R3-1 to R3-14)
and of the review of the plan's changes (R4-1 to R4-5), with the test or run that settles
it and its result, or "open" with what it waits for. The findings are stated in the
specification's design review; this table holds the project's answers. "Schematic" figures come from transistor netlists with their stated
wire loads, "model" figures from ``model/loop.py``, "RTL" figures from the logic bench.
Figures in the DR and R2 rows were made at wscale = 1 unless they say otherwise; the
R3 and R4 rows at wscale = 2 (the locked corners).

First review (DR-1 to DR-11)
----------------------------

.. list-table:: First review
   :header-rows: 1
   :widths: 6 18 28 34 14

   * - #
     - fault
     - run that settles it
     - result
     - status
   * - DR-1
     - first-cut loop at the 20 MHz ceiling
     - ``python3 -m model.loop --params model/params_first_cut.json`` against ``model/params_plan.json`` (model, tt, N = 16, plan gains typed in)
     - first cut 18.9 MHz, 0.94 dB; fix 14.1 MHz, 0.42 dB; fix over +-20% K and the four R/C corners with gm tracking 1/R: 10.3-18.5 MHz, <= 0.65 dB (``--spread``)
     - settled on the plan's gains; the model bench with measured gains is open (signoff/pending: model-bench)
   * - DR-2
     - trim could not hold the bandwidth window
     - model trim over Kvco x A_d x N x counter phase at each corner
     - not run: needs the logic's trim and the model bench. Block facts so far: sscp gm_eff x rscale within -3.7/+3.1% over the five corners (bench/tb_sscp.sp, schematic); isobuf A_d 0.236 V/rad at tt, 0.249 at ss_cold (bench/tb_sampler.sp, schematic), but -30/+26% over corners in a scratch isobuf-only deck that is not committed: the +-8% budget is not met
     - open
   * - DR-3
     - Kvco and band plan contradicted each other
     - ``ring`` bench at each corner prints ``kvco_4g_ghz_per_v`` and ``kvco_4g_per_v`` beside ``overlap_min_pct``
     - ``signoff run`` in CI (schematic; figures of the ring bench): cover 1.73-5.98 GHz (tt), 1.16-4.61 (ss_cold), 1.36-4.53 (ss_hot), 2.72-9.15 (ff_cold), 2.17-6.57 (ff_hot); overlap >= 7.2 % at every corner; Kvco at 4.0 GHz 1.90 / 1.96 / 1.60 / 3.12 / 1.69 GHz/V, Kvco/f 0.47 / 0.49 / 0.40 / 0.78 / 0.42 /V
     - coverage and overlap met with margin; Kvco/f misses the plan's 0.5-0.65 /V at four corners (VCTRL trims only the base load, so Kvco is about constant across bands while f grows): open, the trim's code range carries it (PCODE 12-23 in the loop bench's presets)
   * - DR-4
     - handover at one dead zone
     - model with RTL, handover phase swept at N = 12, 16, both zones, slip injected
     - logic bench (cocotb on Icarus around the plant of model/loop.py at the plan's gains, RTL): cases handover_phase_sweep (8 phases x N = 12, 16) and slip_after_lock pass: worst lock 4.408 us, at most 27 ppm at handover, lock drops 4 cycles after a slip and returns in 1.268 us. A second handover rule (64 cycles with no two FLAG cycles in a row) was added in rtl/lock_det.sv: with 32 quiet cycles alone the cold start took 5.16 us
     - settled around the plant (RTL); at each corner's measured gains open with the model bench's cold start
   * - DR-5
     - helper zeta 0.3
     - ``python3 -m model.loop --params model/params_plan.json --spread`` (model); bench/tb_fllcp.sp (schematic)
     - model: zeta >= 0.758 over Kvco 1.7-2.3 GHz/V, N 12-16 and the R/C corners with Icp tracking 1/R (0.678 at ff_cold with a fixed Icp); fllcp measured 8.2-17.8 uA over the five corners, zeta from the measured current 0.97-1.34 (tb_fllcp.sp)
     - zeta settled; the cold-start run at ss_cold and ff_hot waits for the logic and the model bench (open)
   * - DR-6
     - a band's reach did not cover search error and drift
     - model calibrated at 25 C, ramped to 105 C and -40 C, then NSEL 16 to 15
     - logic bench case drift_band_step (RTL): a ring at x0.9 steps band 20 -> 22 and relocks at VCTRL 0.383 V, x1.1 steps 20 -> 18 and relocks at 0.282 V
     - settled around the plant (RTL); the temperature ramp at corner gains is open
   * - DR-7
     - antiphase dummy sampler dumped charge
     - ring + isobuf + sspd at 4.0 GHz: held VSP-VSN against phase, and the ring's edge shift per reference cycle (bench/tb_dr7.sp)
     - tt and ss_cold (schematic; the figures come from the deck's first version, same circuit and transients, whose figure block was then rewritten: the committed deck was not re-run end to end; run-folder figures read by a short script outside the repository, the committed deck's own figure block resolves about 3 fs): held curve mean +0.16 / +0.50 mV over one period (no offset), its zero crossings 180.35 degrees apart; edge shift per sample -0.31 to +0.14 fs (tt), -0.24 to +0.75 fs (ss_cold), sub-fs at the lock points, below -110 dBc as a spur; sampled A_d 0.185 / 0.181 V/rad (tt) against isobuf's own 0.199, 8-17 % under it from the track bandwidth. Runs 1243 s (tt) and 1285 s (ss_cold)
     - settled: no offset, no kick at the zero crossing. New finding: A_d follows the ring's amplitude (0.18 V/rad at tt against 0.25), which is DR-2's open item
   * - DR-8
     - verification did not fit 30 minutes
     - run times in doc/runtime.md
     - the whole transistor loop runs at about 20 s of CPU a nanosecond at tt: the settling run would take hours, so the two-run scheme serves (doc/runtime.md)
     - settled: two-run scheme in ``bench/loop.py``
   * - DR-9
     - kT/C budget line
     - bench/tb_sampler.sp prints ``ktc_mv``
     - 0.907 mV rms differential at tt, 0.765 at ss_cold (schematic; 10 fF a side)
     - settled at tt and ss_cold; 105 C not run (1.02 mV by the formula)
   * - DR-10
     - a count that never ends hung the search
     - RTL time-out to cal_fail, tested in the logic bench
     - logic bench case cal_fail_dead_ring (RTL): the count time-out raises cal_fail at 0.248 us with SSEN never high
     - settled (RTL)
   * - DR-11
     - splitting devices averages mismatch
     - tests/test_structure.py: no two FinFET lines of a leaf with the same terminals and model
     - passes on all fifteen leaves
     - settled

Second review of the plan (R2-1 to R2-3)
----------------------------------------

Cases found by reading the plan; each was checked against the design as it now stands.

**R2-1 Mismatch moves the loop gain outside the trim budget, and no row sees it.** The
plan's weak-inversion pair from a constant-gm reference gives gm = I/(n kT/q); two
devices at 15 mV sigma in series with a 39 mV drop move it about 50% at one sigma, while
the trim measures only Kvco. It held for the plan. The pump was built instead with its
gain set by a resistor (a PMOS pair degenerated by 390 k, gm_eff ~ 1/Rs), so gm x R
tracks the filter's R over corners (-3.7/+3.1%, tb_sscp.sp, schematic). A 20-draw check
of sscp at tt (15 mV a device; a script outside the repository, not committed) still
gave gm_eff a 62% sigma and an offset of 0.82 uA sigma: the output mirrors run at 25 nA
a fin, where 15 mV moves each copy by about 45%. The case is now the project's own row
``pump_gain_mismatch`` (signoff/ringclock.toml, bench ``pump``): 30 fixed seeds of one
15 mV draw a FinFET line on sscp and bias, beside the matched pump in one DC sweep; at tt
(``signoff sim signoff/ringclock.toml pump --corner tt``, schematic) gm_eff's sigma is 52.8% (3 sigma
158% against 3%; seeds from -69% to +126%), unmet and on signoff/pending. So the case is
still open: the mirrors need larger overdrive (more current a fin, or degeneration), or
the trim must measure the pump with the filter. The run through the model's bandwidth
and peaking (seeds of bias, sscp and isobuf) waits for the model bench; listed in
signoff/pending.

**R2-2 A saturating pump lets handover admit more error than the loop captures.** A
weak-inversion pair at code 16 saturates near 0.1 uA, so the sub-sampling loop can pull
only about 2.3 MHz, while handover admits 0.13% (5.2 MHz at 4 GHz). It held for the
plan. The resistor-degenerated pump stays linear to the sampler's swing: +0.515/-0.511 uA
at code 16 for +-0.3 V at tt, +0.437/-0.398 uA at ss_hot, linearity 0.98 at +-0.25 V
(tb_sscp.sp, schematic); ss_hot's -0.398 uA is under the 0.45 uA the case asks for.
The logic bench's case handover_freq_error (RTL, around the plant with the pump's ss_hot
curve from doc/blocks.md typed in) passes at +-0.13 % at N = 12 and 16: lock 0.87-1.02 us
after handover with no loss of lock. The same case at each corner's measured gains waits
for the model bench's cold start (signoff/pending: handover-cases).

**R2-3 Loss-of-lock detection aborts normal settling right after handover.** After
handover the sampler can start at any phase (the helper leaves up to +-115 degrees); at
90 degrees the held voltage is A_d, above the 0.7 A_d threshold, for about 3.7 cycles,
so "SSERR in 2 of 8" drops SSEN during correct settling. It holds for the plan's rule.
The rule is in rtl/lock_det.sv (rtl/README.md): SSERR is ignored for 64 cycles after
SSEN rises, lock is declared once SSERR has stayed low for 32 cycles, and FLAG (wide zone)
stays active throughout, ignored only for the 4 cycles its synchroniser and the pfd's
latch take after handover. The logic bench's case handover_phase_sweep (RTL, 8 phases
over a full output cycle at N = 12 and 16) passes with no FLAG after SSEN; the fault
sserr_window_off (tests/faults/sserr_window_off.patch, the ignore window off) fails 6 of
the bench's 11 cases. Sweeps at each corner's measured gains wait for the model bench's
cold start (signoff/pending: lock-detect-rule).

Review of the first loop (R3-1 to R3-14) and of the plan's changes (R4-1 to R4-5)
-------------------------------------------------------------------------------

.. list-table:: Third and fourth reviews
   :header-rows: 1
   :widths: 6 18 28 34 14

   * - #
     - finding
     - run that settles it
     - result
     - status
   * - R3-1
     - the lock figure is a drift rate, not settling
     - loop bench, settle run (behavioural oscillator and divider, other blocks schematic): ``settle_err_deg`` from an exponential fit of the phase's last 200 ns and from the held error's tail, the larger of the two (bench/measure.py, tests/test_settle.py)
     - tt 2.3164, ss_cold 2.1577, ss_hot 0.9277, ff_cold 0.9515, ff_hot 3.1296 deg against 1.0 (settle run: behavioural oscillator and divider, other blocks schematic, 5 ps steps; CI run of commit 0bf82d3). The plate and VCTRL already start at the settled state; the tail is the phase step's own (R C1 about 266 ns at tt). Three recorded attempts in doc/failures.md (preset; a 60-degree start and a 540 ns run, neither kept)
     - open: lock_settled on signoff/pending; needs R3-7 then R4-3
   * - R3-2
     - the ten-cycle transistor run's count and sign gate nothing
     - loop bench, lock run (transistors alone): phase and lock parts as one ngspice run, the ring's frequency read once settled (1 ns groups within 50 ppm), VCTRL preset twice by the secant; ``count_err`` and ``correction_sign`` (bench/measure.py, tests/test_lock.py)
     - tt: ring +12.8 ppm after the second preset, count_err 0, correction_sign 1, start -11.45 deg, VCTRL step +0.360 mV; ss_hot: phase part to 22 ns, -22.2 ppm, count_err 0, correction_sign 1 (schematic). (lock run on transistors, schematic, runs outside CI). In the CI runs of commits 855f3a0 and 0bf82d3: count_err 0 and correction_sign 1 at all five corners (schematic; the latter with the pump enabled at the preset and a -15 degree step). One sign of start error only (CPU)
     - rows lock_count and lock_sign built; the other corners are judged by CI
   * - R3-3
     - the settle run's oscillator is only partly fitted
     - settle run prints the tap's slope at its zero crossings in the real ring (phase run), in the deck's sine and at isobuf's input
     - settle/ring slope 0.975 (tt), 0.999 (ss_hot), 0.982 (ff_hot) (settle and phase runs outside CI, schematic); output resistance (1 kohm) and VCTRL's load (1 fF) are still the deck's values, printed as such
     - partly done: review-r3 on signoff/pending
   * - R3-4
     - bias: the reference is defined by about 43 mV
     - bench/tb_bias.sp at five corners; the reference current over the model bench's 30 seeds (bias alone, schematic, runs outside CI); the loop bench at tt
     - attempt 1 (doc/failures.md): I = 0.3 VDD / Rb through a two-stage resistor-loaded amplifier, defined by 194-223 mV against 64 mV of 3-sigma offset; over 30 seeds at ss_cold 0.056-3.45 -> 1.34-1.78 uA. Not kept: the loop's settle run at tt did not settle with it (wander 9.5 deg, 86 ppm at 420 ns, the block's nets preset at their operating point). The model bench's stop at ss_cold was its 31-copy pump deck's sweep, now a deck a die, and does not depend on it
     - open
   * - R3-5
     - sscp: offset under mismatch beyond full scale
     - pump bench over 30 seeds before and after the null (row pump_offset_null); see R5-1
     - superseded by R5-1: the pulsed pump with its 8-bit null leaves 0.84-1.75 % of the linear range at 3 sigma (pump bench, five corners, schematic); the matched pump's own zero (+24.9 mV at tt) and the seeds' positive zeros in the model bench are open (signoff/pending sscp-offset)
     - see R5-1
   * - R3-6
     - sscmp can never assert SSERR
     - tb_sscmp.sp at five corners (first cut) and tt, ss_cold (second cut); rtl/bw_trim.sv sets SSERR's window from the measured peak after the null
     - sscmp has a signed 7-bit threshold DAC (LSB 0.990-0.992 VDD/128, range -329..+324 mV at ss_cold) and SSERR = either side of +-T; the window is 0.7 of the peak the trim measured (RTL). Threshold gain 0.92-0.96 at the sampler's common mode (signoff/pending sscmp-gain)
     - built; gain open
   * - R3-7
     - ring_bias: replica misses the tail headroom at ss_hot
     - ring bench: stage gain and the tap's amplitude at each corner's 4.0 GHz band; see R5-4
     - superseded by R5-4: stage gain 2.473-4.794, tap 253-297 mV, A_d 0.259-0.284 V/rad over five corners (ring bench, schematic)
     - met (R5-4)
   * - R3-8
     - vmon: comparator offset swamps its margin
     - bench/tb_vmon.sp at five corners; bench/tb_vmon_mc.py (30 seeds in one transient) committed with tests of its functions, its run not finished (2 ps steps ran past 28 minutes at tt)
     - matched trips 17.8-22.7 mV inside the window at five corners (schematic, outside CI). Attempt 1, an auto-zeroed preamp before each StrongARM, not kept: 18-28 mV of hysteresis at ss_cold and ff_hot and 27-34 nA drawn from VCTRL (doc/failures.md)
     - open
   * - R3-9
     - fllcp: mirrors move about 40 % under mismatch
     - bench/tb_fllcp.sp at five corners; bench/tb_fllcp_mc.py, 30 seeds (schematic)
     - reference now a 190 kohm-defined current in the block (15 mV moves it about 3 %); budget met at all five corners (zeta 0.96-1.19, up/down <= 8.3 %); over seeds up/down sigma 53.6 -> 48.7 % and the worst zeta 0.334 -> 0.637 at tt: the mirrors' own spread remains
     - partly done
   * - R3-10
     - the bench's measurements have no tests
     - tests/test_lock.py, tests/test_settle.py, tests/test_model_bench.py, tests/test_logic.py
     - settled frequency, count between samples, correction sign, tail fit, held-error settled value, model gap, the model bench's gain measures and the logic plant are functions with closed-form and garbled-input cases
     - settled for the functions added; older printing code in bench/pump.py keeps its arithmetic inline
   * - R3-11
     - the ring bench does not load blocks with their next stage
     - ring bench loads each tap with its next stage: P0/N0 sspd, P1/N1 divbuf, P2/N2 outbuf, P3/N3 a second sspd
     - built into bench/ring.py and the loop decks (the ring bench of this tree at five corners, schematic)
     - done
   * - R3-12
     - the linearized load is not linear as built
     - ring bench prints the load's incremental-R spread at the 4 GHz band (bench/tb_ring_load.sp); see R5-5
     - every band segment carries its own diode and switch; spread 11.9-47 % (base) and 9.7-40.7 % (segment 4) over tt, ss_cold, ff_hot; segment 0 over-corrected (53-61 %)
     - partly done (issue 7 owns the linearity run)
   * - R3-13
     - outbuf duty at the real ss_hot tap
     - not run (issue 8's duty bench)
     - none yet
     - open
   * - R3-14
     - CI time
     - doc/runtime.md: settle run integrates the phase's deviation (5 ps steps), phase and lock runs merged, ring table read a point until settled (commit caae78f); CI's CPU under /usr/bin/time
     - settle run at tt 1999 -> 761 CPU-s (schematic runs outside CI); the whole of CI 275.2 and 337.2 CPU-minutes, then 226.0 in the CI run of commit 0bf82d3 with the ring table read until settled, the lock run at 3 ps and the model bench's decks a die; that run's ring bench stopped early at two corners, so a whole run of the mended tree is estimated at about 235 (doc/runtime.md)
     - see signoff/pending ci-cpu-budget
   * - R4-1
     - a trim integrating into the filter is too slow and measures the wrong path
     - model bench runs the trim as rtl/bw_trim.sv does
     - rtl/bw_trim.sv still counts at code 16 into the calibration resistor (Kvco gm, not A_d); D_NOM 24 -> 31, the plan's gain at code 16 with the 600 kohm resistor, read by the model bench from the RTL. The model bench's bandwidth_high misses at ff_cold (A_d 0.277 there, unseen by the count)
     - open
   * - R4-2
     - A_d is in the loop gain and nothing measures it
     - model bench measures A_d at the real tap
     - measured in the bench, not in the logic
     - open
   * - R4-3
     - the zero moved toward the crossover costs peaking
     - model bench peaking
     - peaking 0.6337 (tt), 1.4743 (ss_hot), 0.5254 (ff_cold), 0.8408 (ff_hot) dB at the trimmed code (model, CI run of commit 855f3a0; ss_cold has no value); C1 unchanged
     - open until R3-7
   * - R4-4
     - strong-inversion pump mirrors neither fit nor beat the offset
     - logic bench case offset_null (RTL around the plant, +-120 mV past sscmp's threshold at A_d 0.1)
     - rtl/bw_trim.sv sets ONULL (5 mV a step) from the trim's sum count against the band search's count at VMID; the case locks at 4.096 and 3.952 us with ONULL 20 and -29 (RTL). sscp has no null input yet (R3-5's attempt 1 was not merged), so the null acts in the plant only; the re-null while locked is not built (one 5 mV step moves the locked phase 1.7 deg at tt)
     - partly built: RTL
   * - R4-5
     - a replica threshold for sscmp still fails at ss_hot
     - not built
     - none yet
     - open

Review of the corners (R5-1 to R5-14) and of the plan's changes after it (R6-1 to R6-5)
--------------------------------------------------------------------------------------

The rows issue 13 owes (R5-1 to R5-5, R5-7, R5-8, R5-14, R6-1 to R6-5). Block runs are
schematic at wscale = 2, outside CI unless they name the CI run; ``signoff sim
signoff/ringclock.toml BENCH --corner C`` is a bench run at one corner.

.. list-table:: Review of the corners and of the plan's changes after it
   :header-rows: 1
   :widths: 6 18 28 34 14

   * - #
     - finding
     - run that settles it
     - result
     - status
   * - R5-1
     - the pump's offset is six weak-inversion mirrors of equal weight
     - pump bench (``signoff sim ... pump``, five corners): the offset over 30 seeds before and after the null, row pump_offset_null; the model bench's seeds
     - sscp is a pulsed transconductor (degenerated lvt pair steering its whole tail, stacked resistor-degenerated mirrors, 2^i-fin slices, PEN one ring period) with an 8-bit resistor null (LSB 2.25-2.53 mV). Offset before the null sigma 115-133 mV (largest 276-302 mV); after it 0.84-1.75 % of the 0.25 V linear range at 3 sigma (row met at five corners). The model bench finds the seeds' pump zeros all positive at tt (+31 to +272 mV, mean about +130 mV): a systematic part, so one seed at tt and one at ss_hot lie past the null's range
     - built; systematic offset open (signoff/pending)
   * - R5-2
     - isobuf spreads A_d 2.7x
     - isobuf removed; sspd on ring tap P0/N0 with an antiphase dummy sampler (shorted holds); ring bench prints the tap's slope; model bench prints model.a_d_vprad
     - ring bench, five corners: A_d 0.259-0.284 V/rad (tt 0.2804); model bench (tap loaded by sspd and its dummy): tt 0.2506, ss_hot 0.2309, ff_cold 0.2580 V/rad, -7.9/+3.0 % about tt, inside the +-10 % budget (ss_cold has no model-bench figure, ff_hot not run by the model bench outside CI)
     - met where run
   * - R5-3
     - the trim cannot see A_d, and its counts use a third of the gain window
     - sscmp with a signed 7-bit threshold DAC, CMPA and SGN; rtl/bw_trim.sv: pick and final count pairs through Rcal at f/2 resolution, A from both peaks of a set beat on CMPA; logic bench case trim_ad; model bench runs the same trim on the blocks
     - logic bench (RTL around the plant): A read within -0.47/+0.62 % over 3 beat phases x 2 offset signs. Model bench at tt: the trim's beat search ends in cal_fail for 16 of 30 seeds and for one counter phase of the matched die at N = 13 (the beat's sign unread); sscmp's threshold gain is 0.92-0.96 at a 0.16 V common mode (tb_sscmp.sp), a gain error of A in the trim
     - built; bandwidth rows open (signoff/pending)
   * - R5-4
     - the ring cell has too little gain at ss_hot
     - ring bench prints ring.stage_gain_4g (project row ring_stage_gain, min 2.3) and the tap's amplitude at each corner's 4.0 GHz band
     - pair 224 fins, two-device tail: stage gain 3.415 (tt), 3.498 (ss_cold), 2.473 (ss_hot), 4.794 (ff_cold), 2.823 (ff_hot); tap 253-297 mV differential peak (ring bench, five corners, schematic)
     - met
   * - R5-5
     - the band segments are still bare triode stacks
     - every band segment its own slvt diode on OUT with its own switch and its own VCTRL stack; ring bench prints the load's incremental-R spread (bench/tb_ring_load.sp) at the 4 GHz band
     - R spread over 10-90 % of the swing, base / segment 4 / segment 0: 25.3 / 19.2 / 53.4 % (tt), 47 / 40.7 / 60.9 % (ss_cold), 11.9 / 9.7 / 58 % (ff_hot) (ring bench; ss_hot and ff_cold not printed); bare segments were 92-115 %. Segment 0's one-fin diode is twice its share (over-corrected)
     - improved; the paper's < 10 % not reached (issue 7)
   * - R5-7
     - temperature drift after lock costs a loss of lock
     - tools/drift.py: the ring at each corner's 4.0 GHz band and lock VCTRL at the corner's temperature and +-20 K, and at vmon's trips; table in doc/datasheet.md
     - see doc/datasheet.md, "Temperature drift after lock" (schematic ring runs); a band step re-acquires (logic bench case drift_band_step, RTL)
     - stated in the datasheet
   * - R5-8
     - at ss_hot the loop cannot pull in what handover admits
     - logic bench's handover cases; pump bench's full scale
     - the pump's average full scale at code 16 is 0.367 uA at ss_hot and 0.435 at ss_cold (0.506 at tt) against 0.45 (pump bench), so the proportional step there is under the plan's; the logic bench's handover cases pass at the plan's gains and have not been run at the corners' measured gains (issue 14)
     - open (pump_full_scale on signoff/pending)
   * - R5-14
     - CI costs about twice its budget
     - /usr/bin/time around ``make check`` in .ci/run; doc/runtime.md
     - see doc/runtime.md for the CI run of this tree; the mismatch rows' figures are named for the bench ``model`` in the locked limits (model.bw_mc_lo_mhz and the rest), so the seeds cannot move to a bench of their own and the filter fault still reruns them
     - see signoff/pending ci-cpu-budget
   * - R6-1
     - neither way of holding the tap's load constant works as first written
     - bench/tb_dr7.sp: ring with sspd at the 4.0 GHz band, the ring's edge shift each reference cycle at the lock points; the loop bench's spur row
     - tb_dr7.sp at tt on the earlier ring cell: -1.33 / -0.98 ps a cycle at the lock points, spur -45.4 / -48.1 dBc with the dummy on SMP inverted (-38.6 dBc with the dummy on SMPB, which rose 31 ps after SMP's fall). On the new ring cell in the whole transistor loop at tt the sampler advanced the ring 10.8-12.9 ps a cycle (spur -25.2 dBc, loop bench outside CI); with the dummy on SMP inverted the CI rehearsal of commit 22c1d71 gives -29.56 (tt), -26.69 (ss_cold), -27.74 (ss_hot) dBc and correction_sign -1 at the three. A ping-pong sspd (branch h-kick, not merged) gave -45.2 to -48.5 dBc in a short ring-and-sampler run
     - open: see the loop bench's spur row
   * - R6-2
     - the A_d search cannot find the peak during the counts
     - rtl/bw_trim.sv: its own dwell at a beat the logic sets and checks (CMPA's period, 17-24 cycles), 24 samples a step, both peaks on CMPA; logic bench case trim_ad; model bench
     - RTL: within 2 % of the plant's A_d over 3 start phases and both offset signs. On the blocks the beat's first aim lands 50-77 MHz off and the search runs out of tries for 16 of 30 seeds at tt (model bench)
     - built; open on the blocks
   * - R6-3
     - counts of +-2 % at the picked code do not fit the start-up budget
     - div: a TSPC ripple stage at f/2 (CNTQ0), then f/4 (CNTQ1) and f/8 (CNTCK) as kit flip-flops, static while CNTEN is low; bench/tb_div.sp at 3.0, 4.0 and 6.5 GHz; the logic's counts at f/2 resolution; cold starts in the logic bench
     - chain count error 0 at 6.5 GHz at five corners (tb_div.sp); logic bench cold starts 4.012 us (N = 12) and 4.544 us (N = 16), RTL at the plan's gains
     - built
   * - R6-4
     - a re-null while locked would trip loss of lock and step the phase
     - sscmp's SGN on its own comparator; rtl/renull.sv reads SGN in one cycle of 16 that lock_det masks and steps ONULL by one LSB (2.25-2.53 mV) only on a majority of 64 reads; logic bench case renull_locked
     - RTL: three steps while locked, largest phase move 0.60 degree, no loss of lock
     - built
   * - R6-5
     - the loop budget still assumed the old pump
     - model/loop.py re-centred (duty 1/N, Td 0.25 ns, K0 6.7e3 /s, C1 15 pF): ``python3 -m model.loop --params model/params_plan.json --spread``
     - 11.54-18.98 MHz, peaking <= 1.045 dB over x0.8-1.2 and the R/C corners (model, plan gains); tt 14.92 MHz, 0.68 dB
     - settled on the plan's gains

Found by the project's benches
------------------------------

.. list-table:: Found by the project's benches
   :header-rows: 1
   :widths: 6 18 28 34 14

   * - #
     - fault
     - run that settles it
     - result
     - status
   * - B-1
     - the logic's VMID force was lpf's VLO code
     - force bench (row force_tap); logic bench with lpf's decode
     - seq drives 11. CI rehearsal of 7548c6e: 0.66-2.02 mV, five corners (schematic, RTL codes); 16 cases pass (RTL)
     - settled
