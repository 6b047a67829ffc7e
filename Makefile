# Falrin build and verification

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VDD ?= 1.2
T ?= 27
CORNER ?= typ
JOBS ?= $(shell nproc)
LAYOUT_CELLS := falrin_core falrin_ref falrin_det
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

include mk/logic.mk

.PHONY: all build test pytest signoff typical wake corners layout model datasheet tables shake clean

all: build

# Build everything the benches load
build: $(COSIM_VVP) $(SEQ_SPICE) $(LAYOUT_GDS) build/merged/falrin_core.spice build/merged/falrin_ref.spice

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

# Whole oscillator at typical, no mismatch samples
typical: build
	signoff sim signoff/falrin.toml wake --corner typ --samples 0

# Replay one wake-up, e.g. make wake VDD=1.08 T=85, or on another resonator with FS=2.0816e9 (its series resonance)
wake: build
	signoff sim signoff/falrin.toml wake --corner $(CORNER) --samples 0 --at vdd=$(VDD) --at temp=$(T) \
	  $(if $(FS),--at resonator_fs=$(FS))

# Draw the core, reference and detector, then DRC, LVS and extraction of each
layout: $(LAYOUT_GDS) build/merged/falrin_core.spice build/merged/falrin_ref.spice
	@status=0; for cell in $(LAYOUT_CELLS); do \
	  signoff run signoff/$$cell.toml | tee build/signoff-$$cell.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

build/gds/%.gds: layout/%.py layout/draw.py layout/pcells.py
	python3 layout/$*.py $@

# Merge the gate fingers in Magic's netlists, which signoff then reads as the extraction
build/merged/falrin_core.spice: build/gds/falrin_core.gds layout/merge_fingers.py
	signoff extract signoff/falrin_core.toml falrin_core -D netlist= --out build/signoff/extract_core --to build/magic
	python3 layout/merge_fingers.py build/magic/falrin_core.spice $@

build/merged/falrin_ref.spice: build/gds/falrin_ref.gds layout/merge_fingers.py
	signoff extract signoff/falrin_ref.toml falrin_ref --out build/signoff/extract_ref --to build/magic
	python3 layout/merge_fingers.py build/magic/falrin_ref.spice $@

# Block benches at the PVT corners and the crossings, and the detector's mismatch
# The detector draw uses the seed named detector_mismatch.
DETECTOR_MISMATCH_SEED := 2417
CORNER_BENCHES := core_block ref_loop det_threshold buf_shake chain_ripple rail_ac
corners: build
	signoff sim corners/crossings.toml $(CORNER_BENCHES) --samples 0 -j $(JOBS) --out build/corners/pvt \
	  --corner typ,slow_hot,slow_cold,fast_hot,fast_hot_low,slow_cold_bcs,fast_hot_wcs
	signoff sim signoff/falrin.toml det_threshold --corner typ --samples 50 --seed $(DETECTOR_MISMATCH_SEED) -j $(JOBS) \
	  --out build/corners/detector_mismatch

# Fit the model at the four corners, then rerun it on another resonator, e.g. make model MODEL_ARGS="--rm 1.2"
MODEL_ARGS ?=
model: build
	signoff sim signoff/falrin.toml model --corner typ,slow_hot,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/model
	python3 -m falrin.model build/model/spec/model/*/model_fit.json $(MODEL_ARGS)

# Datasheet from the last whole sign-off and make corners, neither of which it starts
datasheet:
	@test -f build/signoff/falrin/report.json || { echo "make datasheet: no sign-off run in build/signoff/falrin; run make signoff first" >&2; exit 1; }
	python3 scripts/datasheet.py --input build/signoff/falrin --blocks build/signoff --corners build/corners --readme README.md

# Regenerate committed tables and supply shake
tables:
	python3 scripts/gmid_tables.py --out tables

shake:
	python3 scripts/shake_levels.py wake_shake --out benches/data/wake_shake.inc

clean:
	rm -rf build
