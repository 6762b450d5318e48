# ringclock datasheet (first loop)

A 3.0-4.0 GHz sub-sampling ring PLL on ASAP7 at 0.7 V, reference 250 MHz, N = 12-16.
Pre-layout: every figure is from schematic netlists with stated wire loads at wscale = 1
(nothing analog is drawn; the wscale = 2 table is open in signoff/pending), or from the
model where marked. The specification's rows, with the run that made each figure, are
in the README's results table (a CI run of `signoff run` at the five corners); the
blocks' own figures are in doc/blocks.md.

## Operating point at tt, 4.0 GHz (schematic; loop bench in the CI run of commit "Pump bench: gm_eff over mc_samples fixed seeds of threshold mismatch on sscp and bias")

These figures are of the first loop (isobuf, the old pump and ring cell), before the R5
blocks; the R5 tree's figures are in the README's table (the CI rehearsal of commit 22c1d71).

| quantity | value | run |
|---|---|---|
| band for 4.0 GHz | 16 of 0-31 (17 on the ring bench's table, whose loads differ slightly) | loop bench, preset search on the ring deck |
| VCTRL at 4.0 GHz | 0.3765 V (0.3742 V on the ring deck; the whole loop runs 1150 ppm slower there) | loop bench, phase run |
| PCODE after the Kvco trim rule | 19 | loop bench (plan's rule: 16 x 2.3 GHz/V over the band's chord gain) |
| ring tap amplitude | 131 mV a side | loop bench, phase run (schematic) |
| sampling instant after REF's edge | 140 ps | loop bench, phase run (refbuf) |
| supply power of the whole loop, locked | 2.53 mW | loop bench, lock run (schematic) |
| reference spur | -73 dBc | loop bench, lock run (schematic) |

## Reference input

REF is driven as a 250 MHz square wave, 0..VDD, 25 ps edges, through 200 ohm into
refbuf's 2+2-fin input inverter; the source is taken as noiseless. Its transfer to the
output phase is the loop's jitter transfer (model/loop.py: 14.1 MHz, 0.42 dB with the
plan's gains; the measured gains are lower, see doc/design_review.rst, DR-2).

## Not yet characterised

Bandwidth and peaking after trim at each corner, cold start, jitter, duty cycle under
mismatch, the model's agreement with the transistors, and the table of every row at
wscale = 2: each is listed in signoff/pending with what it waits for.

## Temperature drift after lock

The band is chosen once, at lock; afterwards the loop holds 4.0 GHz by moving VCTRL as
temperature moves the ring. When VCTRL reaches one of vmon's trips (VLO + 20 mV, VHI -
20 mV) the logic steps the band and re-acquires, about 1.6 us without a valid clock
(design review R5-7; the logic bench's drift_band_step case, bench/logic_tb/cases.py,
shows the step and the re-lock). Not a row of the specification; a hitless tracking path
is later work. The table gives the drift a lock made at each corner's own temperature
holds before that step.

From schematic ring runs at wscale = 2: `python3 tools/drift.py` (bench/ring_tune.sp, the
ring with its loop loads, read until settled as the ring bench reads it; 52 points, 872
CPU-s of ngspice). Band: the one whose f at 0.5 VDD is nearest 4.0 GHz, its neighbours run
too. Lock VCTRL: from the quadratic through the band's points at the trips and the
centre, refitted until the point is within 300 ppm of 4.0 GHz. df/dT: at the lock VCTRL,
from runs at the corner's temperature and 20 K each way inside -40..105 C. Window: f at
the trips (VLO = 0.3 VDD, VHI = 0.7 VDD, ideal) against 4.0 GHz. Held drift: until f at
the trips, moved by the slope on that side, no longer brackets 4.0 GHz.

| corner | band | lock VCTRL (V) | df/dT (ppm/K) | window at the trips (%) | drift held up (K) | drift held down (K) |
|---|---|---|---|---|---|---|
| tt (25 C) | 17 | 0.3319 | -938 (-1021 below, -854 above) | -5.8 / +8.1 | > 80 (range end) | 61 |
| ss_cold (-40 C) | 28 | 0.3384 | -1481 | -8.0 / +8.8 | 54 | - (range end) |
| ss_hot (105 C) | 27 | 0.3358 | -312 | -7.3 / +6.4 | - (range end) | > 145 (range end) |
| ff_cold (-40 C) | 6 | 0.3463 | -1358 | -7.0 / +9.7 | 65 | - (range end) |
| ff_hot (105 C) | 12 | 0.3971 | -546 | -8.2 / +3.6 | - (range end) | > 145 (range end) |

Reading the table:

- The ring slows as it warms at every corner, and its slope steepens as it cools (tt:
  -1021 ppm/K below 25 C, -854 above; -1360 to -1480 ppm/K at -40 C, -310 to -550 at
  105 C). A held drift past the 20 K runs is a linear extrapolation of the near slope, so
  on cooling it is likely an upper bound: tt's 61 K is to -36 C, where R5-7's older
  ring stepped near -10 C.
- The hot corners' "> 145" rests on the 85-105 C slope alone. With the cold corners'
  slope instead the window's bottom is reached after 54 K (ss_hot, -7.3 % at -1481 ppm/K)
  and 66 K (ff_hot, -8.2 % at -1358 ppm/K) (arithmetic, not run).
- The trips are assumed to drift by the same fraction as f at the lock VCTRL; they were
  run at the corner's temperature only.
- Cooling spends the window's bottom (f rises, VCTRL falls toward VLO + 20 mV), warming
  its top. A band step at the centre is 2.0-5.6 % (ss_cold to ff_cold), so the nearest
  band's lock sits up to half that off the centre: at tt 18 mV below it, which leaves
  -5.8 % for cooling; at ff_hot 29 mV above it, +3.6 % for warming.
