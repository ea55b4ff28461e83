# Line buffer build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/linebuffer.toml

GENERATED := build/spice/array.spice build/spice/ctrl.spice
MODELS := build/model/access_tb.vvp build/model/linebuffer_tb.vvp build/model/reset_tb.vvp

.PHONY: all update test checkerboard signoff clean layout crossings offset-plot layout-plots

LAYOUTS := build/layout/bitcell.gds build/layout/read_column.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: $(GENERATED) layout $(MODELS)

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

# Model and its testbenches, compiled with every corner figure unset; the benches set them
build/model/access_tb.vvp: model/access_tb.sv model/linebuffer.sv rtl/ctrl.sv
	mkdir -p build/model
	iverilog -g2012 -s access_tb -o $@ $^

build/model/%_tb.vvp: tb/%_tb.sv model/linebuffer.sv rtl/ctrl.sv
	mkdir -p build/model
	iverilog -g2012 -s $*_tb -o $@ $^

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

# Datasheet curves, each drawn from its own sweep. signoff exits 1 when a row misses its limit,
# as clock-to-data does at the slow corner, so that status is let through. The plot step still
# fails on any point that signoff did not record.
.PHONY: c2d-plot power-plot budget-plot

c2d-plot: all
	$(SIGNOFF) sim $(CONFIG) access --corner ss --at temp=-40,-15,10,35,60,85 -j 3 --out build/plots/access || test $$? -eq 1
	$(PYTHON) -m lbmeas.plots c2d build/plots/access doc/c2d_temperature.png

# Run two checkerboards at a time, because each holds about 3.5 GB on a shared machine
power-plot: all
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner tt --at period_ns=16,10,8,6.667,5 -j 2 --out build/plots/power || test $$? -eq 1
	$(PYTHON) -m lbmeas.plots power build/plots/power doc/power_frequency.png

budget-plot: all
	$(SIGNOFF) sim $(CONFIG) bias latch offset --corner tt,ss,ff,sf,fs --samples 30 -j 4 --out build/plots/budget || test $$? -eq 1
	$(PYTHON) -m lbmeas.plots budget build/plots/budget doc/offset_budget.png
