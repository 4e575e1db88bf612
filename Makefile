SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := trip_point mirror_ratio core_handoff core_recovery core_deadtime core_bank dark_supply kick_ramps
POWER_DOWN_BENCHES := off_supply wake_up sleep_glitches
CROSSINGS := sf fs ss_hot ff_hot_low_supply ss_cold_high_supply ff_hot_passives_high ss_cold_passives_low
RAMPS := ramp_1us ramp_100us ramp_1ms

.PHONY: all deps build layout model wire_loads layout_png datasheet sim test unit signoff pending blocks crossings clean

all: build

# the core's schematic is simulated with the wire loads of its drawing spliced in, and the build
# fails when the committed loads no longer match the drawn core
EXTRACT_CORE := $(SIGNOFF) extract signoff/empico_core.toml empico_core > build/extract.log
WIRE_LOADS := $(PYTHON) scripts/core_wire_loads.py --extracted build/extracted/empico_core.spice

build: layout model
	$(PYTHON) scripts/trim_array.py --check --netlist ip/empico_core.spice
	$(EXTRACT_CORE)
	$(WIRE_LOADS) --check --merge build/schematic/empico_core.spice

wire_loads: layout
	$(EXTRACT_CORE)
	$(WIRE_LOADS)

model: build/model/empico.osdi

build/model/empico.osdi: model/empico.va
	@mkdir -p build/model
	openvaf $< -o $@

# each script runs in build/layout, where save and gds write leave their files; the leaves are
# drawn first, and the macro, layout/empico.tcl, last, because it places their cells
LEAF_LAYOUTS := $(filter-out empico,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(LEAF_LAYOUTS) $(if $(wildcard layout/empico.tcl),empico)

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds build/layout/$$cell.mag; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$$cell.tcl \
	    > $$cell.log 2>&1 < /dev/null); \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; \
	    echo "layout: no GDS written for $$cell" >&2; exit 1; }; \
	done

layout_png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py --gds build/layout/empico_core.gds --out doc/plots/empico_core_layout.png

# plots of the datasheet from the run folders of the last signoff run of signoff/empico.toml
datasheet: model
	@test -d build/signoff/empico/spec/calibration || { echo "datasheet: run make test first" >&2; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet_plots.py --spec build/signoff/empico/spec --out doc/plots

sim: build
	$(SIGNOFF) sim signoff/empico.toml conversion --corner tt --samples 0

deps:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest

unit: deps
	$(PYTHON) -m pytest -q tests
	sh tests/logic/run_logic.sh

# the configurations run one after the other: side by side, each at full width, they overload
# the cores and the linearity runs pass signoff's 30 minute time-out (doc/notes/ci_time.rst)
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
	done; done

# one run a bench and corner, each in its own folder, so 'make -j8 crossings' runs them side by side;
# the calibration runs at each crossing and at its process at 27 C and 1.8 V, and the conversion
# bench's own search is run at both too
CROSSING_RUNS := $(foreach bench,$(BLOCK_BENCHES) $(POWER_DOWN_BENCHES) trim_range linearity calibration conversion, \
                   $(foreach corner,$(CROSSINGS),$(bench)@$(corner))) \
                 $(foreach corner,$(RAMPS),kick_ramps@$(corner))
ROOM_RUNS := $(foreach corner,$(CROSSINGS),conversion@$(corner))

crossings: $(CROSSING_RUNS:%=build/crossings/%.log) $(ROOM_RUNS:%=build/crossings/room/%.log)
	@cat $^ > build/crossings.log; echo "crossing runs logged to build/crossings.log"

build/crossings/%.log: build
	@mkdir -p build/crossings
	$(SIGNOFF) sim crossings/empico_crossings.toml $(firstword $(subst @, ,$*)) \
	  --corner $(lastword $(subst @, ,$*)) --samples 0 --out build/crossings/$* > $@ 2>&1 || true

build/crossings/room/%.log: build
	@mkdir -p build/crossings/room
	$(SIGNOFF) sim crossings/empico_crossings.toml $(firstword $(subst @, ,$*)) \
	  --corner $(lastword $(subst @, ,$*)) --at temp=27 --at vdd=1.8 --samples 0 \
	  --out build/crossings/room/$* > $@ 2>&1 || true

clean:
	rm -rf build
