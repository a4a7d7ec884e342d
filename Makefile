CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The project runs in its own environment, so a Python that refuses system-wide
# installs (PEP 668) serves as well as one that allows them.
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed

.PHONY: all venv build views signoff pelgrom check test sizing search-record datasheet clean
.NOTPARALLEL:

all: build signoff pelgrom check

$(INSTALLED): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test,plot]'
	touch $@

venv: $(INSTALLED)

build: $(INSTALLED)
	$(PYTHON) -m lacon build

# the committed xschem views, which signoff compares with the built ones
views: build
	cp build/xschem/*.sym build/xschem/*.sch xschem/
	cp build/benches/*.sp benches/

# Every configuration is run, and any failure fails the target. The sign-off's own
# scripts call python3, so the environment goes first on PATH.
signoff: $(INSTALLED)
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done; \
	exit $$status

pelgrom: $(INSTALLED)
	$(PYTHON) -m lacon check pelgrom build/signoff/primitives/report.json

# own checks on the built cells, and on the op-amp's extracted netlist
check: $(INSTALLED)
	$(PYTHON) -m lacon check bins --least-l 0.35 build/spice/*.spice
	signoff extract signoff/miller_ota.toml miller_ota
	$(PYTHON) -m lacon check bins --least-l 0.35 build/extracted/miller_ota.spice
	$(PYTHON) -m lacon check rings build/gds/miller_ota.gds
	$(PYTHON) -m lacon check ring-resistance --cell 'lacon_ring_*' build/gds/lacon_pair_cc.gds build/gds/lacon_pair_pmos.gds

# Two tests read built files, so a missing build/ is built first.
test: $(INSTALLED)
	@test -d build || $(MAKE) build
	$(PYTHON) -m pytest -q -rxX $(PYTEST_ARGS)

# the op-amp's datasheet from its last sign-off run
datasheet: $(INSTALLED)
	$(PYTHON) doc/write_datasheet.py

# gm/ID tables, the hand pass and its record over every condition; not part of CI
sizing: $(INSTALLED)
	$(PYTHON) -m lacon tables
	$(PYTHON) -m lacon hand
	$(PYTHON) -m lacon corners designs/miller_ota/hand.toml --passives

# the search against its random baseline over 10 seeds; not part of CI
search-record: $(INSTALLED)
	$(PYTHON) -m lacon search --record --budget 400 --workers 4

clean:
	rm -rf build
