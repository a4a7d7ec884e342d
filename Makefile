CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build signoff test clean
.NOTPARALLEL:

all: build signoff

build:
	python3 -m lacon build

# every configuration is run, and any failure fails the target
signoff:
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

test:
	python3 -m pytest -q

clean:
	rm -rf build
