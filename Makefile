# Falrin build and verification

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VDD ?= 1.2
T ?= 27
CORNER ?= typ

include mk/logic.mk

.PHONY: all build test pytest signoff typical wake corners layout model datasheet tables shake clean

all: build

# Build everything the benches load
build: $(COSIM_VVP)

# Run the measurement tests, then sign-off on every configuration
test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# Whole oscillator at typical
typical: build
	signoff sim signoff/falrin.toml wake --corner typ

# Replay one wake-up, e.g. make wake VDD=1.08 T=85
wake: build
	signoff sim signoff/falrin.toml wake --corner $(CORNER) --at vdd=$(VDD) --at temp=$(T)

corners layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

# Regenerate committed tables and supply shake
tables:
	python3 scripts/gmid_tables.py --out tables

shake:
	python3 scripts/shake_levels.py wake_shake --out benches/data/wake_shake.inc

clean:
	rm -rf build
