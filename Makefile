SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := trip_point mirror_ratio core_handoff core_deadtime kick_ramps
CROSSINGS := sf fs ss_hot ff_hot_low_supply ss_cold_high_supply ff_hot_passives_high ss_cold_passives_low
RAMPS := ramp_1us ramp_100us ramp_1ms

.PHONY: all deps build sim test unit signoff pending blocks crossings clean

all: build

build:
	$(PYTHON) scripts/trim_array.py --check --netlist ip/empico_core.spice

sim: build
	$(SIGNOFF) sim signoff/empico.toml conversion --corner tt --samples 0

deps:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(RUN_CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending (open items):"; grep -v '^\s*\(#\|$$\)' signoff/pending

test: build unit signoff pending

blocks: build
	@mkdir -p build; for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/empico.toml $$bench --corner $$corner --samples 0 | tee -a build/blocks.log; \
	done; done; \
	$(SIGNOFF) sim signoff/empico.toml trip_point --corner tt,ss_cold,ff_hot --samples 0 \
	  --at vdd=1.71,1.8,1.89 --at temp=-40,27,85 | tee -a build/blocks.log

crossings: build
	@mkdir -p build; for bench in $(BLOCK_BENCHES); do for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/empico_crossings.toml $$bench --corner $$corner --samples 0 | tee -a build/crossings.log; \
	done; done; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/empico_crossings.toml trim_range --corner $$corner --samples 0 | tee -a build/crossings.log; \
	done; for corner in $(RAMPS); do \
	  $(SIGNOFF) sim crossings/empico_crossings.toml kick_ramps --corner $$corner --samples 0 | tee -a build/crossings.log; \
	done

clean:
	rm -rf build
