CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build views signoff pelgrom test sizing search-record datasheet clean
.NOTPARALLEL:

all: build signoff pelgrom

build:
	python3 -m lacon build

# the committed xschem views, which signoff compares with the built ones
views: build
	cp build/xschem/*.sym build/xschem/*.sch xschem/
	cp build/benches/*.sp benches/

# every configuration is run, and any failure fails the target
signoff:
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pelgrom:
	python3 -m lacon check pelgrom build/signoff/primitives/report.json

test:
	python3 -m pytest -q -rxX

# the op-amp's datasheet from its last sign-off run
datasheet:
	python3 doc/write_datasheet.py

# gm/ID tables, the hand pass and its record over every condition; not part of CI
sizing:
	python3 -m lacon tables
	python3 -m lacon hand
	python3 -m lacon corners designs/miller_ota/hand.toml --passives

# the search against its random baseline over 10 seeds; not part of CI
search-record:
	python3 -m lacon search --record --budget 400 --workers 4

clean:
	rm -rf build
