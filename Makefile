CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build views signoff pelgrom test clean
.NOTPARALLEL:

all: build signoff pelgrom

build:
	python3 -m lacon build

# the committed xschem views, which signoff compares with the built ones
views: build
	cp build/xschem/*.sym build/xschem/*.sch xschem/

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
	python3 -m pytest -q

clean:
	rm -rf build
