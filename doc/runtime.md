# ringclock: run times (DR-8)

Wall-clock times on this project's 8-core machine, one ngspice thread a run
(`set num_threads=1`), with other runs sharing the cores at the same time (so each time
is an upper figure for a quiet machine). Schematic netlists at wscale = 1.

## The whole transistor loop (measured first, at tt)

| run | what | time |
|---|---|---|
| operating point of the whole loop (bench/loop.sp, tt) | gmin and source stepping, then the transient fallback | 9 min 52 s, and it failed (singular matrix in pfd's MOS capacitors; dynamic flops) |
| 20 ns of bench/loop.sp from initial conditions (`uic`), tt, first-cut pfd with kit flip-flops | the whole loop, about 800 FinFETs and the kit cells' extracted networks | 7 min 2 s (about 21 s a nanosecond) |
| 50 ns of bench/loop.sp at ss_cold | DR-8's run | not run as such; in CI the ss_cold lock run (bench/loop.sp, 51 ns, the whole loop in transistors, second-cut pfd) took 757 s and its 18 ns phase run 356 s, with the cores shared by ten bench runs |

At about 20 s a nanosecond, a settling run from a phase error (300 ns or more, about
75 reference cycles) takes about 2 hours a corner. That is past the specification's 30
minutes, so the `loop` bench uses the specification's two-run scheme, and each figure
names its run:

- **lock run** (bench/loop.sp, transistors alone): ten reference cycles started in lock
  (REF placed so the first sample sits 30 degrees past the isobuf output's zero crossing,
  the divided edge beside REFCK): the divider's count, the sign of the correction, the
  reference spur and the power.
- **settle run** (bench/loop_settle.sp): the oscillator and the divider as behaviour
  fitted to the corner's ring bench (f(VCTRL) as a quadratic through the band's points,
  the tap's amplitude and common mode, the divider's delay) and every other block in
  transistors: start error, phase wander and frequency error.

## Parts of the loop

| run | time |
|---|---|
| pfd alone, 40 ns, tt, first cut (three kit DFFASRHQNx1: extracted netlists, ~530 parasitic R and ~420 coupling C each) | 105 s (115 s in the speed deck below) |
| settling deck without pfd and fllcp, 20 ns, tt | 46 s |
| settling deck with the first-cut pfd and fllcp, 20 ns, tt | 160-180 s |
| settling deck without pfd and fllcp, 200 ns, tt | 9 min 53 s |
| pfd alone, 40 ns, tt, second cut (own flops, no kit cell), in one speed deck beside the first cut | 22.1 s against 115.0 s (5.2 times) |

## Benches (signoff sim signoff/ringclock.toml BENCH --corner tt)

| bench | time at tt |
|---|---|
| ring: 32 bands at VLO and VHI plus the 4.0 GHz bands at VMID, two ngspice processes, 5 ns a point | about 9 min wall alone at tt; 18 min a corner in CI with all ten bench runs sharing 8 cores (`ring_sweep_s`, summed over the two processes, 1075-1113 s) |
| loop: preset search, phase run (18 ns), then the lock run (51 ns) beside the settle run (320 ns, 4 ps steps) | in CI, tt: phase 378 s, lock 743 s, settle 910 s; about 25 min a corner with the preset search |
| loop, settle run alone (bench/loop_settle.sp, 420 ns), ff_cold, with three other ngspice runs on the machine | 4 ps steps: stopped at 44 ns (doc/failures.md); 3 ps steps: about 23 min; 2 ps steps (the committed deck): about 34 min |
| loop at tt (`signoff sim ... loop --corner tt`, 420 ns settle run with 4 ps steps, beside an ff_cold loop bench) | phase 217 s, lock 649 s, settle 1025 s |
| one duty seed (bench/tb_outbuf.sp with delvtrand, ss_cold) | 13 s (9-16 s over the five corners); 30 seeds at one corner about 6.5 min |
| loop in CI, 420 ns settle runs with 2 ps steps (commit "Settle run: the behavioural divider drives DIVCK through 1 kohm") | phase 244-381 s, lock 800-897 s, settle 2362-2473 s a corner, the five corners side by side |
| whole CI (.ci/run on a clean clone: installs, pytest, signoff run at five corners) | 62 min 16 s (02:15:54 to 03:18:10) with the pump's mismatch run added (settle 2463-2682 s a corner); 56 min 56 s (01:10:52 to 02:07:48) with 420 ns settle runs at 2 ps steps; earlier 29 min 51 s with 320 ns settle runs at 4 ps steps |

## CPU budget (R3-14): 240 CPU-minutes for the whole of .ci/run

| run | CPU | wall |
|---|---|---|
| CI rehearsal of commit 4c00c34 (`.ci/run` on a clean clone, empty HOME, wscale = 2 at every corner; `/usr/bin/time` around `make check`) | 311.6 CPU-minutes (user 18660 s, system 37 s): over the 240 budget, listed in signoff/pending as ci-cpu-budget | 54.7 min on 8 cores |

## The ring's tuning table: 4 ns a point, then each point read until settled (R3-14)

| run | CPU | figures |
|---|---|---|
| `signoff sim signoff/ringclock.toml ring --corner tt` (schematic, wscale = 2), 5 ns a point read from 2 ns, two ngspice processes beside five other runs | 11.6 CPU-minutes (user 695.8 s), 5 min 55 s wall | cover 1.6773-5.7780 GHz, overlap 8.205 % |
| the same with 4 ns a point read from 1 ns (commit "Ring table: 4 ns a point") | 9.9 CPU-minutes (user 594.8 s), 5 min 1 s wall | cover 1.6774-5.7779 GHz, overlap 8.206 % |

The 1-4 ns read agrees with the 2-5 ns read within 130 ppm on six points at tt (bands 0,
10, 18, 31) and on band 0 at VLO and VHI at ss_cold (1.12 GHz, the slowest point: three
rising edges from 1 ns, amplitude settled within 1 ns), from one 2 ps-step run of each
point read over both windows. A 5 ps step cap instead reads up to 2362 ppm low at the
top band (trapezoidal phase error), so the 2 ps cap stays.

Each point read until it has settled (commit caae78f, "Ring bench: looks every 0.25 ns
from 2 to 3 ns"): the point still starts from its own operating point and kick, but its
ngspice runs in pipe mode and stops at the first look (every 0.25 ns from 2 to 3 ns, then
3.5, 4, 5, 6 and 8 ns) where the read from 1 ns holds at least three periods and its two
halves agree within 200 ppm; a point not settled by 8 ns fails the bench. The fixed 4 ns
had to fit the slowest point (band 0 at VLO at ss_cold), so the fast bands ran about 2 ns
past a settled read. One transient a band with VCTRL stepped VLO -> VHI saves nothing:
after the step the ring's bias loop takes 1.3-2 ns to come within 20-50 ppm (run at tt,
bands 18 and 0), longer than a point's own 1 ns start-up.

| run (`signoff sim signoff/ringclock.toml ring --corner C`, schematic, wscale = 2, user + sys, machine shared) | before (commit 8502a84) | after (commit caae78f) | simulated ns |
|---|---|---|---|
| tt | 614.9 CPU-s (an earlier run 567.8) | 308.8 CPU-s | 272 -> 151.3 |
| ss_cold | 536.2 CPU-s (an earlier run 577.3) | 393.7 CPU-s | 276 -> 175.5 |

Against the 4 ns table at every point: worst +66.4 ppm at tt (band 7 at VLO) and -202.7
ppm at ss_cold (band 27 at VLO, whose top bands still rise about 100 ppm a ns at 2 ns).
The largest split between a read's halves is 186 ppm (tt) and 193 ppm (ss_cold), printed
as ring_split_ppm_max; the old 1-4 ns reads, measured the same way, reached 173 and 237
ppm. Figures at tt before -> after: cover 1.6774-5.7779 -> 1.6774-5.7776 GHz, overlap
8.206 -> 8.208 %, Kvco 1.8743 -> 1.8736 GHz/V, band 18 both; at ss_cold cover
1.1227-4.4641 -> 1.1226-4.4633 GHz, overlap 8.575 -> 8.577 %, band 28 both.

## The loop bench after R3-14 (settle run and lock run)

ngspice's own user + system seconds (one thread a run), schematic, wscale = 2, runs of the
settle deck and of the loop bench from the branches merged in commit 621e01f:

| run | before | after | figures before -> after |
|---|---|---|---|
| settle run at tt (420 ns; the phase node holds only the deviation from f0 t, step cap 2 -> 5 ps) | 1999 CPU-s | 761 CPU-s | start 88.665 -> 90.292 deg, wander 0.7504 -> 0.7647 deg, 6.724 -> 6.856 ppm |
| settle run at ff_cold | 1844 CPU-s | 912 CPU-s | 86.075 -> 87.467 deg, 0.4433 -> 0.4494 deg, 3.978 -> 4.035 ppm |
| settle run at ss_hot | 2016 CPU-s | 646 CPU-s | 60.725 -> 62.062 deg, 2.1939 -> 2.2715 deg, 20.978 -> 21.711 ppm |
| phase + lock at tt (two runs, each from initial conditions -> one ngspice run in pipe mode: the phase part until the ring's frequency settles, two presets of VCTRL, ten locked cycles) | about 870 CPU-s (CI rehearsal of 4c00c34, not re-measured) | 641-709 CPU-s | lock figures in signoff/pending and the README |
| phase + lock at ss_hot | not measured (estimated 900) | 756 CPU-s (phase part to 22 ns) | |
| phase + lock at tt, step cap 2 -> 3 ps (every step sat at the 2 ps cap: 30557 points over 60.7 ns, median 2.000 ps; commit 326d4a7) | 778.6 CPU-s (phase part 161.4) | 548.8 CPU-s (phase part 121.6) | count 0 / 0, sign 1 / 1, spur -64.74 / -64.64 dBc, power 2.6268 / 2.6280 mW, lock start -16.44 / -16.35 deg; the transistor ring 318 ppm slower, read against itself in the same run |
| whole loop bench at tt (`signoff sim signoff/ringclock.toml loop --corner tt`, commits 8502a84 -> 326d4a7) | 1775.9 CPU-s | 1507.8 CPU-s | the settle run (about 900 CPU-s, every step at its 5 ps cap) is now the largest part |

The 5 ps step moves the settle run's lock point: 170 ns cuts at tt sit 0.41, 0.95 and
1.70 deg from the 2 ps deck at 3, 4 and 5 ps (the new deck at 2 ps matches the old one
within 0.002 deg). Every settle figure keeps its side of its limit; 8 and 10 ps stopped at
ff_cold ("Timestep too small" at the first REF edge). doc/failures.md has the record.

| bench | CPU a corner (helper runs) |
|---|---|
| model (block gains, trim, model, 30 seeds) | tt 517.7 s, ss_hot 449.8 s, ff_cold 512.3 s |
| model, each die's pump, helper and ring point as decks of their own (commit 41420ca: the 31-copy pump deck gave way to 31 small decks, a seed whose pump alone fails the trim skips its ring deck; cold starts added, one Icarus build and run each) | tt 461 -> 442 user-s (the cold starts 117 CPU-s of it); ss_cold 408 user-s (it ran past 10 minutes before) |
| model, the cold starts in two Icarus runs (bench/logic.py cold_starts, commit "Cold starts for the model bench in one Icarus run each"), D_NOM 31 | tt 320.4 user-s, 179.8 s wall (10 cold starts 20 CPU-s) |
| logic (11 cases, Icarus, no corners) | 28 s |
| logic (12 cases with offset_null, commit abeed25) | 33 CPU-s (40 s wall) |
| one cold start through the RTL (`bench.logic.cold_start(params, 16)`, tt's model bench parameters) | 13.2 CPU-s (12.1 s wall) |
| pump (DC, 30 seeds) | 110 s at tt |

## CPU budget after R3-14 (whole CI)

| run | CPU | wall |
|---|---|---|
| CI rehearsal of commit c6a392c (`.ci/run` on a clean clone, empty HOME; the model bench and its fault added; the model bench's ss_cold pump deck ran to its 10-minute limit twice, in the sign-off and in the fault) | 275.2 CPU-minutes (user 16468.8 s, system 43.5 s) | 48.3 min on 8 cores |
| CI run of commit 855f3a0 (the same, with its first 12 minutes beside the rehearsal's last, which shared the 8 cores) | 337.2 CPU-minutes (user 20172.8 s, system 56.3 s) | 56.2 min on 8 cores |

| CI run of commit db4e397 (the same, with the ring bench mended; its last 30 minutes beside bench runs at tt of ring, loop, model and logic, which share the cores) | 281.3 CPU-minutes (user 16802.3 s, system 77.9 s): over the 240 budget; SIGNOFF OPEN, rc 0 | 50.4 min on 8 cores |
| CI run of commit 0bf82d3 (`.ci/run` on a clean clone, empty HOME; /usr/bin/time around `make check`; the ring table read until settled, the lock run at 3 ps, the model bench's decks a die and batched cold starts) | 226.0 CPU-minutes (user 13494.5 s, system 63.2 s) | 35.8 min on 8 cores |

Both earlier runs are over the 240 CPU-minute budget (signoff/pending: ci-cpu-budget). The
run of commit 0bf82d3 is under it, but its ring bench stopped early at two corners (at
ss_hot on the first point, at ff_hot on the 61st of 68: a point still drifting at 8 ns;
commit 89422bc mends it). The mended ring bench run alone at those corners (`signoff sim
signoff/ringclock.toml ring --corner ss_hot|ff_hot`, beside other runs) summed 634.7 and
376.6 ngspice seconds over its two processes, so a whole run of 89422bc is estimated at
about 235 CPU-minutes; it has not been measured. Per corner in the run of 0bf82d3: the
lock run 574-614 CPU-s, the model bench 321-374 CPU-s (each run twice, the second time in
the lpf_r_ohms fault), the faults 561 s wall in all. Per corner in
the rehearsal: ring bench 963-1054 s of ngspice time (two processes), model bench 431-493 CPU-s
(ss_cold: stopped at 10 minutes), and the loop bench's settle run at 5 ps steps with the
merged phase and lock run. The model bench runs twice (its fault reruns it at every corner).

## The R5 blocks (issue 13)

Bench costs on the R5 tree (isobuf removed, sspd on the tap, pulsed sscp, 224-fin ring cell,
sscmp's 112-FinFET DAC, C1 15 pF), schematic, wscale = 2, on a shared machine unless said.

| run | CPU | note |
|---|---|---|
| loop, `signoff sim ... loop --corner tt` (R5 blocks, sscmp's 548-FinFET DAC) | 5141 CPU-s (86 CPU-minutes): phase part 354, lock run about 1180, settle run about 3500 | the settle run at its 5 ps cap all through; larger caps fail Newton at refbuf's logic edges |
| loop, the same on the old blocks with the preset's ring points in one process and KLU | 2640 CPU-s | preset 193 -> 92 CPU-s |
| loop, lock run at 5 ps steps (tt) | failed after 469 CPU-s | the phase part's frequency reads scatter +-60 ppm |
| loop in the CI rehearsal of commit 22c1d71, phase part | 262-361 CPU-s a corner | settle runs about 30 CPU-minutes at 10:45 and still going at tt, ss_cold, ss_hot; stopped at ff_cold and ff_hot (pending) |
| ring, CI rehearsal of commit 22c1d71 | ring_sweep_s 1799-2126 s a corner (two processes, shared 8 cores) | the new cell costs 1.45x the old per simulated ns |
| model, CI rehearsal of commit 22c1d71 | 351-397 CPU-s a corner (tt, ss_hot, ff_hot) | ss_cold and ff_cold stopped early (pending) |
| pump, `signoff sim ... pump` | 4.4-6.2 CPU-minutes a corner | 30 seeds of 31 pumps in transients |
| logic (16 cases) | 106 CPU-s | |
| sscmp's bench (tb_sscmp.sp) | 4.4 CPU-minutes at tt (was 10-13) | outside CI |
| drift (tools/drift.py, five corners, 52 ring points) | 872 CPU-s | outside CI |
| CI rehearsal of commit 22c1d71 (`.ci/run` on a clean clone, shared beside it, empty HOME; /usr/bin/time around `make check`), not on a quiet machine: a loop bench run at tt beside it for about its first 50 minutes and a model bench run at tt for 6 minutes | 440.2 CPU-minutes (user 26343.4 s, system 68.8 s): over the 240 budget | 75.1 min on 8 cores (spec check 3682 s, faults 756 s) |

## Other benches after the cuts of this round (runs by bench, schematic, wscale = 2, machine shared)

| run | CPU | note |
|---|---|---|
| pump, `signoff sim ... pump` at tt / ss_hot / ff_cold (seeds in decks of 8 pumps, two side by side; `noopiter`) | 309 / 322 / 327 CPU-s (before 385 / 266 / 361, runs under other loads) | seeds' first transient tt 133 -> 104 CPU-s in back-to-back runs; about 60 % of the bench is three transient cycles of 31 pumps at a 10 ps cap |
| model, `signoff sim ... model` at ss_cold / ff_cold / tt (both corners now run to the end) | 478 / 444 / 551 CPU-s | a seed ring at ss_cold: about 1.75 CPU-s operating point, 2.75 CPU-s transient |
| loop, `signoff sim ... loop --corner ff_cold` (the settle run at a 3 ps cap at both ff corners) | 5207 CPU-s (phase 377.9, lock 1518.0, settle about 3500) | 70 min wall; at a 5 ps cap the settle run stopped at 12 ns (doc/failures.md) |
| loop, settle run profile at tt (400 ns, 5 ps cap) | 81204 points, 97.5 % at the cap; 3.09 Newton iterations a step; device evaluation 80 % of CPU | 1102 FinFETs: sscmp 356, refbuf 278, sscp 138, pfd 132, lpf 74, vmon 74, fllcp 32, sspd 12, bias 6 |
| loop, `signoff sim ... loop --corner tt` on the ping-pong sspd (branch s3-kick, a scratch copy of its decks; not merged: with the ring bench of this round its sampler stops the ring table at tt, singular matrix at its flops) | about 69 CPU-minutes (phase 294, lock 1357 CPU-s) | |
| CI run of commit e132a00 (`.ci/run` on a clean clone, shared beside it, empty HOME; /usr/bin/time around `make check`; every settle run to its end, 3 ps at the ff corners) | 643.2 CPU-minutes (user 38491.4 s, system 102.9 s): 2.7 times the 240 budget | 108.9 min wall for `make check`, 109.8 min for the whole of `.ci/run` (CI's limit 120); red: the fault sscp_rg_short's pump bench crashed (KLU singular in the seeds' operating points), mended in the next commit |
| CI rehearsal of commit 4ce5c92 (`.ci/run` on a clean clone, shared beside it, empty HOME; /usr/bin/time around `make check`; a quiet 8-core machine, nothing else running; pump decks on Sparse, the model bench's start from each band's nodesets) | 385.6 CPU-minutes (user 23060.5 s, system 75.0 s): 1.6 times the 240 budget | 63.9 min wall for `make check`, 64.3 min for the whole of `.ci/run` (00:29:41 to 01:33:58); faults 500 s; SIGNOFF OPEN, rc 0 |
| CI rehearsal of commit f2c30a4 (the same as 4ce5c92 with text and one constant moved; `.ci/run` on a clean clone, shared beside it, empty HOME, CI=true; nothing else running on 8 cores) | 395.9 CPU-minutes (user 23676.3 s, system 76.4 s): 1.6 times the 240 budget, about 198 minutes on 2 cores | 66.4 min wall for `make check`, 66.8 min for the whole of `.ci/run` (01:44:22 to 02:51:12); spec 3496 s, faults 448 s; SIGNOFF OPEN, rc 0; every figure the same as 4ce5c92's |
| CI rehearsal of commit 2545d7d (f2c30a4 with the force bench, its row force_tap and its fault seq_frc_vlo, seq's FRC 11 and the plant's lpf decode; `.ci/run` on a clean clone, shared beside it, empty HOME, CI=true; nothing else running on 8 cores) | 427.3 CPU-minutes (user 25555.1 s, system 85.6 s): 1.8 times the 240 budget, about 214 minutes on 2 cores | 71.2 min wall for `make check`, 71.7 min for the whole of `.ci/run` (16:25:22 to 17:37:05); spec 3638 s, faults 588 s; SIGNOFF OPEN, rc 0; pytest 382 passed; the force bench 43.4-58.1 CPU-s a corner (again 43.3-61.0 in its fault); every other figure the same as 4ce5c92's |
| CI rehearsal of commit 7548c6e (2545d7d with review mends: one cpu_seconds for two benches, the plant's force pinned once a cycle, text; the same command, nothing else started on 8 cores) | 463.7 CPU-minutes (user 27730.3 s, system 92.8 s): 1.9 times the 240 budget, about 232 minutes on 2 cores | 77.0 min wall for `make check`, 77.5 min for the whole of `.ci/run` (17:56:45 to 19:14:15); spec 4024 s, faults 544 s; SIGNOFF OPEN, rc 0; pytest 382 passed; every figure the same as 2545d7d's, but each deck took 10-20 % more CPU (model 306-339 against 232-298 CPU-s a corner, lock run 1062-1182 against 1001-1083, force 51-59 against 43-58): the same decks on a machine running slower, whose cause this run cannot tell |

## Settle run: the step cap (R3-14)

The settle deck alone (`ngspice -b settle.sp`, copies of the decks this branch's loop bench
wrote at tt and ff_cold, the step cap set by a last `.param tmax`), user + system CPU, up
to three such runs side by side on the shared machine:

| run | CPU | figures |
|---|---|---|
| tt, 400 ns, 5 ps cap (the bench's) | 1405 CPU-s, 81202 points | start 80.519 deg, wander 0.4575 deg, 4.279 ppm, settle_err 0.6347 deg |
| tt, 400 ns, 4 ps cap | 1837 CPU-s, 101201 points | start 79.625 deg, wander 0.4867 deg, 4.551 ppm, settle_err 0.7040 deg |
| tt, 400 ns, 3 ps cap | 2160 CPU-s, 134402 points | start 79.065 deg, wander 0.4732 deg, 4.429 ppm, settle_err 0.6385 deg |
| tt, 400 ns, 5 ps cap and breakpoints every 2 ps over each REF rise's first 150 ps | 1889 CPU-s, 111662 points | start 78.475 deg, wander 0.3938 deg, 3.640 ppm, settle_err 1.0646 deg (fit 0.4549) |
| tt, 6, 8 and 10 ps caps | stopped at 4.45, 4.09 and 4.37 ns | |
| ss_cold, 8 and 10 ps caps | stopped at 8.45 and 4.51 ns | |
| ff_cold, 4, 5 and 10 ps caps | stopped at 8.16, 12.04 and 4.06 ns | |
| ff_cold, 30 ns at 3 ps | 153.6 CPU-s | |

Over 3, 4 and 5 ps at tt the figures read against the run's own settled value scatter
with the cap, without a trend: wander 0.4575-0.4867 deg, settle_err 0.6347-0.7040 deg,
4.28-4.55 ppm (3 and 5 ps agree within 0.016 deg, 0.004 deg and 0.15 ppm; 4 ps reads
settle_err 0.07 deg higher). The lock point converges: from 50 ns on the 5 ps run's phase
sits 1.35-1.47 deg and the 4 ps run's 0.51-0.55 deg from the 3 ps run's, and the start
error reads that much more. So a shorter cap would not bring these figures closer than
about 0.07 deg; the cap is set by Newton, with little margin: 6 ps already stops at tt's
first reference edge, 4 ps at ff_cold's second (doc/failures.md, "Settle run's step cap:
the stop is a NaN iterate"). Short steps about the sampling edge alone bring the 5 ps lock
point within 0.25 deg of 3 ps's for 200 ns but move the tail (settle_err 1.06 deg from the
held error), so the deck keeps one cap. The caps stay 5 ps, and 3 ps at the ff corners;
the settle run's CPU is not cut.
