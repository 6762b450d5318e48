# ringclock datasheet (first loop)

A 3.0-4.0 GHz sub-sampling ring PLL on ASAP7 at 0.7 V, reference 250 MHz, N = 12-16.
Pre-layout: every figure is from schematic netlists with stated wire loads at wscale = 1
(nothing analog is drawn; the wscale = 2 table is open in signoff/pending), or from the
model where marked. The specification's rows, with the run that made each figure, are
in the README's results table (a CI run of `signoff run` at the five corners); the
blocks' own figures are in docs/blocks.md.

## Operating point at tt, 4.0 GHz (schematic; loop bench in the CI run of commit "Pump bench: gm_eff over mc_samples fixed seeds of threshold mismatch on sscp and bias")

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
