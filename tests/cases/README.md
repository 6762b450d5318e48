# tests/cases: test inputs the project writes itself

None of these is a design block or a bench; each serves the test named beside it.

## ngspice outputs (tests/test_measure.py)

Written by ngspice 45 (`ngspice -b`) through `make_cases.sh`, which runs the decks
below in a temporary folder; rerun it to regenerate them. The logs hold ngspice's own
lines as written, machine-dependent memory figures included.

| file | written from | used by |
|---|---|---|
| `wrdata_rc.txt` | `wrdata_rc.sp` (250 MHz, 10 ps edges, into 1k and 20 fF): its `wrdata` file with `wr_singlescale` and `wr_vecnames`, header and rows up to 150 ps | `read_wrdata`, `crossings` |
| `meas_rc.log` | `meas_rc.sp`: `.meas` lines with `targ/trig`, `at=` and `from/to` tails, one `.meas` that fails (`t_never`), a control `meas`, `echo` and `print` | `parse_figures`, `check_log` |
| `meas_rc_twice.log` | `meas_rc.sp` without its closing `quit`: `ngspice -b` runs the deck a second time, and the second pass prints `f_a_hz = failed` | `parse_figures` must raise |

## Leaf netlists (tests/test_structure.py)

Written by hand; each file's first line says what it holds. `leaf_good.sp` keeps every
rule of ip/README.md; each `leaf_bad_*.sp` is that leaf with one planted violation,
which the checker must report, alone:

| file | planted violation |
|---|---|
| `leaf_bad_vsource.sp` | a V element inside the leaf |
| `leaf_bad_nowire.sp` | net `s1` has no wire load |
| `leaf_bad_thinwire.sp` | the wire load on `s1` is 0.1 fF |
| `leaf_bad_split.sp` | one device split into two parallel lines, d and s swapped (DR-11) |
| `leaf_bad_nonfin.sp` | a FinFET without `nfin=` |
| `leaf_bad_rscale.sp` | a resistor that does not scale with `rscale` |
| `leaf_bad_kitpins.sp` | a kit cell instance with a pin missing |
| `leaf_bad_param.sp` | a `.param` line inside the leaf |
| `leaf_bad_nocomment.sp` | a FinFET with no comment on its size |

`leaf_good.sp`, `leaf_bad_split.sp` and `leaf_bad_thinwire.sp` were loaded and run in
ngspice 45 at tt with the kit's cells (their M devices renamed N and `w=` dropped, as
signoff does for ASAP7), in a 400 ps transient: they are valid netlists.

## Netlists for the bench script (tests/test_bench.py)

| file | what | used by |
|---|---|---|
| `mc_cells.spice` | written by hand: two small subcircuits (`pair` calls `ref` and a kit inverter) and a third that is not asked for; FinFET lines in both letter cases, a resistor and a wire load | `mismatch_copies` |

## Model parameter files (tests/test_model.py)

Written by hand in the format bench/model_bench.py dumps ($SIGNOFF_DIR/model_params.json, the
format of model/params_first_cut.json); each must be refused by `model.loop.load_params`
and by `python3 -m model.loop --params`:

| file | garbled |
|---|---|
| `params_bad_units.json` | the pump's gain typed as a string with a SPICE suffix (`"1.73u"`) |
| `params_truncated.json` | the file cut off mid-write (no closing brace) |

## Model bench parameters (tests/test_logic.py, bench/logic.py's cold_start)

Copied unchanged from a CI run of main as this branch was cut from it (commit 8502a84,
`wscale = 2`, schematic): the files bench/model_bench.py wrote at each corner it
finished (ss_cold stopped in that run, see signoff/pending).

| file | the model bench's output |
|---|---|
| `model_params_<corner>.json` | `model_params.json`: the matched die's gains at N = 16 (tt, ss_hot, ff_cold, ff_hot) |
| `model_params_mc_<corner>.json` | `model_params_mc.json`: the 30 seeds, each its gains or `_miss` with the reason it never locks |

They carry no pfd zones (`_not_measured`): the plant gives them the plan's (bench/logic_tb/plant.py, PFD_ZONES).
