SHELL := /bin/bash
# alcitrim: make test (python tests, then the sign-off run), make demo (the channel at typical)
PYTHON ?= python3
CONFIG := signoff/alcitrim.toml

.PHONY: test pytest signoff demo cases results clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# only a last line of SIGNOFF PASS is signed off; OPEN means every failure is on the pending list
signoff:
	mkdir -p build; signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' && exit $$status; exit 1

# the production trim at typical, then readings from 10 pA to 200 nA at the trimmed code
demo:
	signoff sim $(CONFIG) trim --corner tt | $(PYTHON) -m alcitrim.demo

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

results:
	$(PYTHON) -m alcitrim.results_doc
