SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

CARGO ?= cargo
KLAYOUT ?= klayout
SIGNOFF ?= signoff
KEMIQ := target/release/kemiq
RUST_SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views size signoff test unit kit clean
.DELETE_ON_ERROR:

all: views size signoff

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(KLAYOUT_PATH)" || { echo "no KLayout set-up at $(KLAYOUT_PATH)"; exit 1; }

$(KEMIQ): $(RUST_SOURCES)
	$(CARGO) build --release --locked
	@touch $@

build/devices/list: $(KEMIQ)
	$(KEMIQ) devices $@

build/devices/drawn: build/devices/list layout/devices.py | kit
	$(KLAYOUT) -zz -r layout/devices.py -rd list=build/devices/list -rd out=build/devices
	@touch $@

build/kemiq_gilbert.gds build/kemiq_gilbert.spice &: $(KEMIQ) build/devices/drawn
	$(KEMIQ) build --devices build/devices --out build

views: build/kemiq_gilbert.gds build/kemiq_gilbert.spice

size: $(KEMIQ) | kit
	$(KEMIQ) size --run build/size

signoff: views | kit
	$(SIGNOFF) run signoff/kemiq.toml

unit: | kit
	$(CARGO) test --locked --workspace

test: unit views size | kit
	tests/devices_script.sh
	$(SIGNOFF) run signoff/kemiq.toml

clean:
	rm -rf build target
