# ringclock: design review table

Each fault the plan's review found (DR-1 to DR-11), and each case of the second review
of the plan (R2-1 to R2-3), with the test or run that settles it and its result, or
"open" with what it waits for. "Schematic" figures come from transistor netlists with
their stated wire loads at wscale = 1; "model" figures from `model/loop.py`.

## First review (DR-1 to DR-11)

| # | fault | run that settles it | result | status |
|---|---|---|---|---|
| DR-1 | first-cut loop at the 20 MHz ceiling | `python3 -m model.loop --params model/params_first_cut.json` against `model/params_plan.json` (model, tt, N = 16, plan gains typed in) | first cut 18.9 MHz, 0.94 dB; fix 14.1 MHz, 0.42 dB; fix over +-20% K and the four R/C corners with gm tracking 1/R: 10.3-18.5 MHz, <= 0.65 dB (`--spread`) | settled on the plan's gains; the model bench with measured gains is open (signoff/pending: model-bench) |
| DR-2 | trim could not hold the bandwidth window | model trim over Kvco x A_d x N x counter phase at each corner | not run: needs the logic's trim and the model bench. Block facts so far: sscp gm_eff x rscale within -3.7/+3.1% over the five corners (bench/tb_sscp.sp, schematic); isobuf A_d 0.236 V/rad at tt, 0.249 at ss_cold (bench/tb_sampler.sp, schematic), but -30/+26% over corners in a scratch isobuf-only deck that is not committed: the +-8% budget is not met | open |
| DR-3 | Kvco and band plan contradicted each other | `ring` bench at each corner prints `kvco_4g_ghz_per_v` and `kvco_4g_per_v` beside `overlap_min_pct` | `signoff run` in CI (schematic; figures of the ring bench): cover 1.73-5.98 GHz (tt), 1.16-4.61 (ss_cold), 1.36-4.53 (ss_hot), 2.72-9.15 (ff_cold), 2.17-6.57 (ff_hot); overlap >= 7.2 % at every corner; Kvco at 4.0 GHz 1.90 / 1.96 / 1.60 / 3.12 / 1.69 GHz/V, Kvco/f 0.47 / 0.49 / 0.40 / 0.78 / 0.42 /V | coverage and overlap met with margin; Kvco/f misses the plan's 0.5-0.65 /V at four corners (VCTRL trims only the base load, so Kvco is about constant across bands while f grows): open, the trim's code range carries it (PCODE 12-23 in the loop bench's presets) |
| DR-4 | handover at one dead zone | model with RTL, handover phase swept at N = 12, 16, both zones, slip injected | not run: needs the logic (rtl/) and the model bench. The pfd has the two zones (bench/tb_pfd.sp, schematic, second cut, tt: narrow 57.9/61.0 ps, wide 635/638 ps; docs/blocks.md gives every corner) | open |
| DR-5 | helper zeta 0.3 | `python3 -m model.loop --params model/params_plan.json --spread` (model); bench/tb_fllcp.sp (schematic) | model: zeta >= 0.758 over Kvco 1.7-2.3 GHz/V, N 12-16 and the R/C corners with Icp tracking 1/R (0.678 at ff_cold with a fixed Icp); fllcp measured 8.2-17.8 uA over the five corners, zeta from the measured current 0.97-1.34 (tb_fllcp.sp) | zeta settled; the cold-start run at ss_cold and ff_hot waits for the logic and the model bench (open) |
| DR-6 | a band's reach did not cover search error and drift | model calibrated at 25 C, ramped to 105 C and -40 C, then NSEL 16 to 15 | not run: needs the logic and the model bench | open |
| DR-7 | antiphase dummy sampler dumped charge | ring + isobuf + sspd at 4.0 GHz: held VSP-VSN against phase, and the ring's edge shift per reference cycle (bench/tb_dr7.sp) | tt and ss_cold (schematic; the figures come from the deck's first version, same circuit and transients, whose figure block was then rewritten: the committed deck was not re-run end to end; run-folder figures read by a short script outside the repository, the committed deck's own figure block resolves about 3 fs): held curve mean +0.16 / +0.50 mV over one period (no offset), its zero crossings 180.35 degrees apart; edge shift per sample -0.31 to +0.14 fs (tt), -0.24 to +0.75 fs (ss_cold), sub-fs at the lock points, below -110 dBc as a spur; sampled A_d 0.185 / 0.181 V/rad (tt) against isobuf's own 0.199, 8-17 % under it from the track bandwidth. Runs 1243 s (tt) and 1285 s (ss_cold) | settled: no offset, no kick at the zero crossing. New finding: A_d follows the ring's amplitude (0.18 V/rad at tt against 0.25), which is DR-2's open item |
| DR-8 | verification did not fit 30 minutes | run times in docs/runtime.md | the whole transistor loop runs at about 20 s of CPU a nanosecond at tt: the settling run would take hours, so the two-run scheme serves (docs/runtime.md) | settled: two-run scheme in `bench/loop.py` |
| DR-9 | kT/C budget line | bench/tb_sampler.sp prints `ktc_mv` | 0.907 mV rms differential at tt, 0.765 at ss_cold (schematic; 10 fF a side) | settled at tt and ss_cold; 105 C not run (1.02 mV by the formula) |
| DR-10 | a count that never ends hung the search | RTL time-out to cal_fail, tested in the logic bench | not run: needs the logic | open |
| DR-11 | splitting devices averages mismatch | tests/test_structure.py: no two FinFET lines of a leaf with the same terminals and model | passes on all fifteen leaves | settled |

## Second review of the plan (R2-1 to R2-3)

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
`pump_gain_mismatch` (signoff/ringclock.toml, bench `pump`): 30 fixed seeds of one
15 mV draw a FinFET line on sscp and bias, beside the matched pump in one DC sweep; at tt
(`signoff sim signoff/ringclock.toml pump --corner tt`, schematic) gm_eff's sigma is 52.8% (3 sigma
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
The handover cases at +-0.13% frequency error need the logic and the model with the
pump's measured current curve: listed in signoff/pending.

**R2-3 Loss-of-lock detection aborts normal settling right after handover.** After
handover the sampler can start at any phase (the helper leaves up to +-115 degrees); at
90 degrees the held voltage is A_d, above the 0.7 A_d threshold, for about 3.7 cycles,
so "SSERR in 2 of 8" drops SSEN during correct settling. It holds for the plan's rule.
The rule the logic will implement (listed in signoff/pending with the logic): SSERR is
ignored for a settling time after SSEN rises, lock is declared once SSERR has stayed low
for a stated count, and FLAG (wide zone) stays active throughout; the cold-start runs
sweep the handover phase over a full output cycle.
