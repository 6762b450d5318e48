# ringclock: make demo (the loop at tt, with plots) and make check (what CI runs).
CONFIG := signoff/ringclock.toml
DEMO := build/demo

# The Python packages the project imports, in a venv of its own under build/, made when
# missing and put first on PATH, so the benches' python3 is the venv's.
VENV := build/venv
PACKAGES := numpy scipy control matplotlib pytest cocotb
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := $(abspath $(VENV))/bin/python

.PHONY: check test signoff demo plots tables crossings clean venv

# What CI runs: the project's own tests, then the whole sign-off on every corner.
check: test signoff

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending
	signoff run $(CONFIG)

# The ring's tuning table and the transistor loop at the typical corner, then the plots
# doc/tuning_tt.png and doc/lock_tt.png from those two runs.
demo: venv
	signoff sim $(CONFIG) ring loop --corner tt --out $(DEMO)
	$(MAKE) plots

plots: venv
	$(PYTHON) bench/plots.py $(DEMO) doc

# gm/ID and delay tables of the kit's devices, used to size the blocks.
tables: venv
	$(PYTHON) tools/devtables.py --corner tt --out doc/devtables.md

# Each block's short deck at the corner crossings the specification's ranges allow, beside
# tt, ss_cold and ff_hot (not part of CI; about 30 CPU-minutes). Writes build/crossings/;
# doc/crossings.md records the table.
crossings: venv
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
