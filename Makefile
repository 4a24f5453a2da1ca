# azocorereg: capless LDO on SKY130. `make` runs the main job, `make test` what CI runs.
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main test pytest signoff gmid blocks crossings clean

all: main

# The main job: the whole regulator's enable bench (start-up and the main function) at tt.
main:
	signoff sim signoff/azocorereg.toml enable --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff run, whole, on each configuration in signoff/; the pending list is printed first.
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# gm/ID sizing tables, one ngspice run a corner (build/gmid/).
gmid:
	$(PYTHON) tools/gmid.py | tee build/gmid-summary.txt

# The block benches at tt (design aids; not sign-off).
blocks:
	@set -e; for b in benches/blocks/*.sp; do echo "== $$b"; $(PYTHON) tools/blocksim.py $$b tt >/dev/null; done

# The regulator's benches at the crossings of the ranges against the locked corners, outside CI
# (build/crossings/table.md).
crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
