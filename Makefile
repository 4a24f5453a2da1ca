# azocorereg: capless LDO on SKY130. `make` runs the main job, `make test` what CI runs.
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main test pytest signoff gds layout-png model plots gmid blocks crossings clean

all: main

# The main job: the whole regulator's enable bench (start-up and the main function) at tt.
main:
	signoff sim signoff/azocorereg.toml enable --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff run, whole, on each configuration in signoff/; the pending list is printed first.
signoff: gds
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The drawn core: build/gds/ea.gds and build/gds/divider.gds from the kit's unit devices. Always
# rebuilt (about a second), because a planted fault patches layout/core.py in a copy of build/.
gds:
	$(PYTHON) layout/core.py

# Both drawn cells side by side, for the datasheet.
layout-png: gds
	klayout -zz -r layout/plot.py -rd gds=build/gds -rd png=doc/core_layout.png

# The model of output error and noise at the four corners (build/model/spec/model/*/).
model: gds
	signoff sim signoff/azocorereg.toml model --corner tt,ss_cold,ff_hot,fs_hot

# The datasheet's curves (doc/plots/*.png), each from its bench at tt with the drawn core
# extracted; the runs are in build/plots/.
plots: gds layout-png
	$(PYTHON) tools/plots.py

# gm/ID sizing tables, one ngspice run a corner (build/gmid/).
gmid:
	$(PYTHON) tools/gmid.py | tee build/gmid-summary.txt

# The block benches at tt (design aids; not sign-off).
blocks:
	@set -e; for b in benches/blocks/*.sp; do echo "== $$b"; $(PYTHON) tools/blocksim.py $$b tt >/dev/null; done

# The regulator's benches at the crossings of the ranges against the locked corners, outside CI
# (build/crossings/table.md).
crossings: gds
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
