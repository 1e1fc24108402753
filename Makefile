PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: setup tran selftest plots test pytest signoff pending layout

# MAIN JOB: the whole modulator at the typical corner
tran: setup layout
	signoff sim signoff/vouch_notch.toml tran --corner tt

# SELF-TEST: TEST high at code 0 on transistors, the bits through the RTL (several hours on one thread)
selftest: setup layout
	signoff sim signoff/vouch_notch.toml selftest --corner tt

# DATASHEET CURVES: the model's plain runs at the four corners, then the PNGs in doc/
MODEL_RUNS := build/signoff/vouch_notch.sim.model/spec/model
plots: setup layout
	signoff sim signoff/vouch_notch.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0
	$(PYTHON) -m vouch_notch.plots doc $(foreach corner,tt ss_hot ss_cold ff_cold,$(MODEL_RUNS)/$(corner)/model.json)

# TESTS: product-code tests, then sign-off of every configuration
test: setup layout pytest signoff pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LAYOUT: the GDS of every drawn leaf, in build/gds
layout: setup
	$(PYTHON) layout/build.py build/gds

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations share no runs, so they go side by side; each log is printed whole
signoff:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
