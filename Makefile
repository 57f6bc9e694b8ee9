SHELL := /bin/bash
# alcitrim: make test (python tests, the layout, then signoff on every configuration)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
# diff_core first: only its configuration (kind analog) runs DRC and LVS on the drawn core
CONFIGS := signoff/diff_core.toml $(filter-out signoff/diff_core.toml %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest gds layout signoff demo crossed trim-mc model-records cases results datasheet nodesets clean

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Drawn and extracted anew each time: a planted layout fault changes the script in a copy of
# the project. The channel's benches simulate Magic's extraction with each transistor's
# parallel fingers merged back into one device (layout/merge_fingers.py).
layout: gds
	rm -f build/extracted/diff_core.spice build/extracted/diff_core_fingers.spice
	signoff extract signoff/diff_core.toml diff_core
	$(PYTHON) -m layout.merge_fingers build/extracted/diff_core.spice build/extracted/diff_core_fingers.spice

# the drawing alone: a planted layout fault rebuilds only this, so that LVS judges it
gds:
	mkdir -p build; $(KLAYOUT_PYTHON) layout/diff_core.py build/diff_core.gds

doc/diff_core_layout.png: layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/diff_core.gds $@

# Only a last line of SIGNOFF PASS is signed off. The release bars hold: nothing may stand
# open, so OPEN is a failure too. Every configuration runs even after one fails.
signoff: layout
	mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run --release $$config | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF PASS' || status=1; \
	done; exit $$status

# the production trim at typical, then readings from 10 pA to 200 nA at the trimmed code
demo: layout
	$(PYTHON) -m benches.demo

# outside CI: each block's short bench at the crossed corners (doc/crossed-corners.md)
crossed:
	$(PYTHON) -m benches.crossed 4

# outside CI: five mismatch samples of the trim at typical (doc/trim-mc.md)
trim-mc:
	$(PYTHON) -m benches.trim_mc 5

# outside CI: long records on the real-number model at every corner (doc/model-records.md)
model-records:
	$(PYTHON) -m model.records 2

cases:
	$(PYTHON) tests/cases/make_cases.py

# the benches' starting guesses for the operating point (benches/nodesets*.spice, committed):
# again after a change of a cell, the harness or the layout; stale guesses only cost time
nodesets: layout
	$(PYTHON) -m benches.nodesets

clean:
	rm -rf build

results:
	$(PYTHON) -m reports.results_doc

# doc/datasheet.md from the last sign-off run (make test)
datasheet:
	$(PYTHON) -m reports.datasheet
