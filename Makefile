# Line buffer build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/linebuffer.toml

GENERATED := build/spice/array.spice build/spice/ctrl.spice

.PHONY: all update test checkerboard signoff clean

all: $(GENERATED)

# Generated netlists
build/spice/array.spice: spice/gen_array.py
	mkdir -p $(dir $@)
	$(PYTHON) spice/gen_array.py > $@

build/ctrl/ctrl_synth.v: rtl/ctrl.sv rtl/synth.ys
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s rtl/synth.ys

build/spice/ctrl.spice: build/ctrl/ctrl_synth.v spice/ctrl_spice.py
	mkdir -p $(dir $@)
	$(PYTHON) spice/ctrl_spice.py build/ctrl/ctrl_synth.v > $@

# Copy rebuilt netlists over the committed ones
update: $(GENERATED)
	cp build/spice/array.spice spice/array.spice
	cp build/spice/ctrl.spice spice/ctrl.spice

test:
	$(PYTHON) -m pytest -q tests

# Main job: checkerboard at the typical corner
checkerboard: all
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
