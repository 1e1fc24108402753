PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: setup tran test pytest signoff pending layout

# MAIN JOB: the whole modulator at the typical corner
tran: setup layout
	signoff sim signoff/vouch_notch.toml tran --corner tt

# TESTS: product-code tests, then sign-off of every configuration
test: setup layout pytest signoff pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LAYOUT: the GDS of every drawn leaf, in build/gds
layout: setup
	$(PYTHON) layout/build.py build/gds

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
