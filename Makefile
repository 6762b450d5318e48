# ringclock: make demo (the loop at tt, with plots) and make check (what CI runs).
PYTHON ?= python3
CONFIG := signoff/ringclock.toml
DEMO := build/demo

.PHONY: check test signoff demo plots tables crossings clean

# What CI runs: the project's own tests, then the whole sign-off on every corner.
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending
	signoff run $(CONFIG)

# The ring's tuning table and the transistor loop at the typical corner, then the plots
# doc/tuning_tt.png and doc/lock_tt.png from those two runs.
demo:
	signoff sim $(CONFIG) ring loop --corner tt --out $(DEMO)
	$(MAKE) plots

plots:
	$(PYTHON) bench/plots.py $(DEMO) doc

# gm/ID and delay tables of the kit's devices, used to size the blocks.
tables:
	$(PYTHON) tools/devtables.py --corner tt --out doc/devtables.md

# Each block's short deck at the corner crossings the specification's ranges allow, beside
# tt, ss_cold and ff_hot (not part of CI; about 30 CPU-minutes). Writes build/crossings/;
# doc/crossings.md records the table.
crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
