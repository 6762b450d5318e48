# ringclock: make demo (the loop at tt, with plots) and make check (what CI runs).
PYTHON ?= python3
CONFIG := signoff/ringclock.toml
DEMO := build/demo

.PHONY: check test signoff demo plots tables clean

# What CI runs: the project's own tests, then the whole sign-off on every corner.
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending
	signoff run $(CONFIG)

# The ring's tuning table and the transistor loop at the typical corner, then the plots
# docs/tuning_tt.png and docs/lock_tt.png from those two runs.
demo:
	signoff sim $(CONFIG) ring loop --corner tt --out $(DEMO)
	$(MAKE) plots

plots:
	$(PYTHON) bench/plots.py $(DEMO) docs

# gm/ID and delay tables of the kit's devices, used to size the blocks.
tables:
	$(PYTHON) tools/devtables.py --corner tt --out docs/devtables.md

clean:
	rm -rf build
