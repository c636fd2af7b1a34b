SHELL := /bin/bash
CONFIG := signoff/drocal.toml
CORNER ?= tt

RTL := rtl/drocal_seq.sv rtl/drocal_seq_cosim.sv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl pulse test signoff sim clean layout extract

all: rtl

rtl: build/rtl/drocal_seq.vvp

build/rtl/drocal_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s drocal_seq_cosim $(RTL)

# Full-scale pulse of 50 us a phase at the typical corner, from schematics
pulse: rtl
	signoff sim $(CONFIG) pulse_fs_50us --corner $(CORNER)

# One bench at one corner: make sim BENCH=droop CORNER=ss
sim: rtl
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

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
