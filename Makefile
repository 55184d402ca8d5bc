SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

CARGO ?= cargo
KLAYOUT ?= klayout
SIGNOFF ?= signoff
KEMIQ := target/release/kemiq
# the unit tests' build folder, which CI puts outside the project (.ci/run)
UNIT_TARGET_DIR ?= target

# the kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so
# every KLayout run of the project gets a folder of its own
KLAYOUT_TMP = mkdir -p build/tmp/$(1) && TMPDIR=$(abspath build/tmp/$(1))
RUST_SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views wires resistance shield size currents coupling limits signoff extracted-cells extracted-core hybrid-wiring hybrid-wiring-data wrap-sample bias-currents mixer-bias test unit kit clean
.DELETE_ON_ERROR:

all: views shield size signoff

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(KLAYOUT_PATH)" || { echo "no KLayout set-up at $(KLAYOUT_PATH)"; exit 1; }

$(KEMIQ): $(RUST_SOURCES)
	$(CARGO) build --release --locked
	@touch $@

build/devices/list: $(KEMIQ) data/hybrid_wiring.txt
	$(KEMIQ) devices $@

build/devices/drawn: build/devices/list layout/devices.py | kit
	$(call KLAYOUT_TMP,devices) $(KLAYOUT) -zz -r layout/devices.py -rd list=build/devices/list -rd out=build/devices
	@touch $@

SPIRALS := kemiq_spiral_default kemiq_spiral_two_turn kemiq_spiral_center_tap
CELL_VIEWS := build/kemiq_gilbert.gds build/kemiq_gilbert.spice build/spice/spirals.lib \
	build/kemiq_mixer_tail.gds build/kemiq_mixer_tail.spice \
	$(foreach cell,$(SPIRALS),build/$(cell).gds build/$(cell).spice build/$(cell).extracted.spice)
MIXER_VIEWS := build/kemiq_mixer_core.spice build/kemiq_mixer_core.gds build/kemiq_mixer.spice \
	build/kemiq_mixer_plates.spice build/tuned_load.txt build/tank_hand.txt

$(CELL_VIEWS) &: $(KEMIQ) build/devices/drawn data/current_limits.txt
	$(KEMIQ) build --devices build/devices --out build

# the mixer block's tuned load is sized on the output wiring of the extracted Gilbert cell
build/extracted/kemiq_gilbert.spice: build/kemiq_gilbert.gds build/kemiq_gilbert.spice signoff/kemiq.toml | kit
	$(SIGNOFF) extract signoff/kemiq.toml kemiq_gilbert

$(MIXER_VIEWS) &: $(KEMIQ) build/extracted/kemiq_gilbert.spice build/devices/drawn data/current_limits.txt data/bias_currents.txt
	$(KEMIQ) mixer --wiring build/extracted/kemiq_gilbert.spice --devices build/devices --out build

build/extracted/kemiq_mixer_core.spice: build/kemiq_mixer_core.gds build/kemiq_mixer_core.spice signoff/kemiq.toml | kit
	$(SIGNOFF) extract signoff/kemiq.toml kemiq_mixer_core

# the quadrature hybrid: its cap_cmims are sized on the node wiring of the extracted core in
# data/hybrid_wiring.txt, which make hybrid-wiring holds to a fresh extraction
HYBRID_VIEWS := build/kemiq_hybrid_core.gds build/kemiq_hybrid_core.spice \
	build/kemiq_hybrid.gds build/kemiq_hybrid.spice

# the mixer core's bias devices in one row, every wire sized from data/bias_currents.txt
MIXER_BIAS_VIEWS := build/kemiq_mixer_bias.gds build/kemiq_mixer_bias.spice

$(MIXER_BIAS_VIEWS) &: $(KEMIQ) build/devices/drawn data/current_limits.txt data/bias_currents.txt | kit
	$(KEMIQ) mixer-bias --out build

$(HYBRID_VIEWS) &: $(KEMIQ) build/devices/drawn data/hybrid_wiring.txt signoff/pending
	$(KEMIQ) hybrid --devices build/devices --wiring data/hybrid_wiring.txt --out build

build/extracted/kemiq_hybrid_core.spice: build/kemiq_hybrid_core.gds build/kemiq_hybrid_core.spice signoff/kemiq.toml | kit
	$(SIGNOFF) extract signoff/kemiq.toml kemiq_hybrid_core

# the block's netlist for sign-off: the extracted core with its spirals and their plates
build/kemiq_hybrid.extracted.spice: $(KEMIQ) build/extracted/kemiq_hybrid_core.spice
	$(KEMIQ) hybrid-assemble build/extracted/kemiq_hybrid_core.spice $@

views: $(CELL_VIEWS) $(MIXER_VIEWS) $(MIXER_BIAS_VIEWS) $(HYBRID_VIEWS) build/kemiq_hybrid.extracted.spice

# the node wiring that the hybrid's sizing took, against the extraction of the core it drew
hybrid-wiring: views | kit
	$(KEMIQ) hybrid-wiring build/extracted/kemiq_hybrid_core.spice build/hybrid_wiring.txt
	$(KEMIQ) hybrid-wiring-check data/hybrid_wiring.txt build/hybrid_wiring.txt

# writes data/hybrid_wiring.txt from the extraction of the core as now drawn; run it twice
# after a change of the hybrid, since the capacitors follow the wiring
hybrid-wiring-data: views | kit
	$(KEMIQ) hybrid-wiring build/extracted/kemiq_hybrid_core.spice data/hybrid_wiring.txt

# the wire inductance from each quad transistor to its port, compared between the device
# groups that share a kind of port against 2 % of the tuned load; in the core, on to each
# spiral terminal, each whole path against 5 % as well, the figures in build/wire_inductance.txt
wires: views | kit
	$(KEMIQ) wires --cell kemiq_gilbert --tuned-load build/tuned_load.txt --pending signoff/pending build/kemiq_gilbert.gds
	$(KEMIQ) wires --cell kemiq_mixer_core --tuned-load build/tuned_load.txt --pending signoff/pending build/kemiq_mixer_core.gds

# the resistance of the wires from each npn13G2 pin to its port, which Magic leaves out of
# the extracted netlist; printed, not judged
resistance: views | kit
	$(KEMIQ) resistance --cell kemiq_gilbert build/kemiq_gilbert.gds

shield: views | kit
	for cell in $(SPIRALS) kemiq_hybrid; do $(call KLAYOUT_TMP,shield) $(KLAYOUT) -zz -r layout/shield_check.py -rd gds=build/$$cell.gds; done

size: $(KEMIQ) | kit
	$(KEMIQ) size --run build/size

# the current-density check of every built cell; the spiral cells carry no DC in any built
# block and report their capacity, and the line of kemiq_mixer_core checks the core's own
# wires only
currents: views | kit
	$(KEMIQ) currents --cell kemiq_gilbert build/kemiq_gilbert.gds
	$(KEMIQ) currents --cell kemiq_mixer_tail build/kemiq_mixer_tail.gds
	$(KEMIQ) currents --cell kemiq_mixer_bias build/kemiq_mixer_bias.gds
	$(KEMIQ) currents --cell kemiq_mixer_core build/kemiq_mixer_core.gds
	for cell in $(SPIRALS); do $(KEMIQ) currents --cell $$cell build/$$cell.gds; done

# need poppler-utils; the tables are committed, so no build runs these
limits: | kit
	data/current_limits.sh
	data/wire_resistance.sh

signoff: views | kit
	$(SIGNOFF) run signoff/kemiq.toml

# the states bench on kemiq_mixer with the extracted kemiq_gilbert in both cells, at every
# corner; a miss of the tank or pout rows, or of the output-power margin at slow_hot, fails
# unless a row own:study:FIGURE of signoff/pending holds it
extracted-cells: views $(KEMIQ) | kit
	benches/extracted_cells.sh

# the states bench with the extracted kemiq_mixer_core in the block at every corner, printed
# beside the study on the extracted Gilbert cells; only a failed run or a missing figure fails
extracted-core: extracted-cells build/extracted/kemiq_mixer_core.spice
	benches/extracted_core.sh

# the netlist comes from make signoff; a pair over 10 % is reported, not failed
coupling: $(KEMIQ)
	$(KEMIQ) coupling build/signoff/kemiq/netlists/kemiq_gilbert.spice

unit: | kit
	$(CARGO) test --locked --workspace --target-dir $(UNIT_TARGET_DIR)

# the DC of every device pin of the mixer core at each corner at 3.0 V and 3.6 V, which sizes
# kemiq_mixer_bias; the table is committed, so no build runs this
bias-currents: $(MIXER_VIEWS) | kit
	python3 data/bias_currents.py

mixer-bias: $(MIXER_BIAS_VIEWS)

# every bias device of the mixer core wrapped, in one row through the kit's DRC deck and
# signoff's LVS
wrap-sample: build/kemiq_mixer_core.spice | kit
	tests/wrap_sample.sh

test: unit views size currents wires resistance hybrid-wiring build/extracted/kemiq_mixer_core.spice | kit
	python3 tests/compare_forms_test.py
	python3 tests/run_times_test.py
	python3 tests/judge_study_test.py
	python3 tests/compare_study_test.py
	python3 tests/balance_test.py
	python3 tests/crossings_test.py
	tests/devices_script.sh
	tests/shield_check.sh
	tests/wrap_sample.sh
	$(SIGNOFF) run signoff/kemiq.toml
	$(KEMIQ) coupling build/signoff/kemiq/netlists/kemiq_gilbert.spice
	$(KEMIQ) core-wiring build/extracted/kemiq_mixer_core.spice --wiring build/extracted/kemiq_gilbert.spice
	benches/extracted_cells.sh

clean:
	rm -rf build target
