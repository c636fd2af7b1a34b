SHELL := /bin/bash
CONFIG := signoff/drocal.toml
CORNER ?= tt

RTL := rtl/drocal_seq.sv rtl/drocal_seq_cosim.sv

.PHONY: all rtl pulse test signoff sim clean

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

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
