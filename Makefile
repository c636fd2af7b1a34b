SHELL := /bin/bash
CONFIG := signoff/drocal.toml
CORNER ?= tt

RTL := rtl/drocal_seq.sv rtl/drocal_seq_cosim.sv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl pulse test signoff sim clean layout extract crossings lowcode sweep plots flow

all: rtl

rtl: build/rtl/drocal_seq.vvp

build/rtl/drocal_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s drocal_seq_cosim $(RTL)

# Full-scale pulse of 50 us a phase at the typical corner, on the extracted core
pulse: rtl layout extract
	signoff sim $(CONFIG) pulse_fs_50us --corner $(CORNER)

# One bench at one corner: make sim BENCH=droop CORNER=ss
sim: rtl layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Drawn core, and its extraction with parallel devices merged
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/drocal_core.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/drocal_core.gds || (tail -20 build/layout/magic.log; exit 1)

extract:
	rm -rf build/extracted
	mkdir -p build/extracted
	cd build/extracted && $(MAGIC) ../../layout/extract.tcl > magic.log 2>&1 < /dev/null
	python3 layout/merge_mult.py build/extracted/drocal_core_flat.spice spice/drocal_core.spice \
		build/extracted/drocal_core_merged.spice

# Runs kept out of CI, recorded in doc/crossings.rst
CROSSING_BENCHES := bias_dc bias_startup copy_ratio droop compliance edge_charge integrator_pm th_pedestal \
	comp_delay comp_offset ctl_stop pulse_fs_50us
crossings: rtl layout extract
	signoff sim crossings/drocal_crossings.toml $(CROSSING_BENCHES) \
		--corner slow_cold,fast_hot_low,slow_low_rc,fast_high_rc --out build/crossings

lowcode: rtl layout extract
	signoff sim $(CONFIG) pulse_fs_20us --corner tt --samples 20 --at code=2 --out build/lowcode

# Stock OpenROAD flow on the sequencer
flow:
	python3 benches/sequencer_flow.py build/flow

# Model over every code and width, from a fresh model bench run at tt
sweep: rtl layout extract
	signoff sim $(CONFIG) model --corner tt --out build/sweep
	python3 model/sweep.py build/sweep/spec/model/tt/command.log --out doc/model_sweep.csv

# Datasheet plots: a fresh pulse at tt, the model sweep, the layout, and the mismatch
# samples of a sign-off run given as SAMPLES=build/signoff/drocal/spec/pulse_fs_20us
plots: rtl layout extract
	signoff sim $(CONFIG) pulse_fs_20us --corner tt --samples 0 --out build/plots
	python3 doc/plots.py pulse build/plots/spec/pulse_fs_20us/tt
	python3 doc/plots.py sweep doc/model_sweep.csv
	$(PYTHON_EXE) layout/snapshot.py build/layout/drocal_core.gds doc/drocal_core.png
	python3 doc/plots.py mismatch $(SAMPLES)

test: rtl
	python3 -m pytest -q tests

signoff: rtl layout extract
	signoff run $(CONFIG)

clean:
	rm -rf build
