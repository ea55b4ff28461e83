# Line buffer build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/linebuffer.toml

GENERATED := build/spice/array.spice build/spice/ctrl.spice

.PHONY: all update test checkerboard signoff clean layout crossings offset-plot layout-plots

LAYOUTS := build/layout/bitcell.gds build/layout/read_column.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: $(GENERATED) layout

layout: $(LAYOUTS)

# Drawn cells, placed from the kit's device generators
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -n 30 build/layout/$*.log; exit 1; }
	test -s $@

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

# Sense amplifier at the corner crossings, outside CI
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml bias loop offset --samples 0 --out build/crossings

# Offset before and after cancellation for one mismatch seed, for the datasheet
offset-plot: all
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 2 --out build/offset_plot
	$(PYTHON) -m lbmeas.offset_plot build/offset_plot/spec/offset/tt_sample_1 build/offset_plot/both doc/offset_before_after.png

# Pictures of the drawn cells for the README, with the klayout module's Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/bitcell.gds doc/bitcell_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/read_column.gds doc/read_column_layout.png
