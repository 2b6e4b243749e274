# CRADIG build, tests and benches

PYTHON ?= python3
JOBS ?= 8
BUILD := build
CONFIG := signoff/cradig.toml

.PHONY: all setup corners gmid rtl layout test main signoff crossings clean

all: setup corners rtl layout

# PYTHON PACKAGES
setup: $(BUILD)/setup.done

$(BUILD)/setup.done: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# DESIGN SET-UP
corners: $(BUILD)/corners/tt.spice $(BUILD)/spice/.spiceinit

$(BUILD)/corners/tt.spice: signoff/cradig.limits.toml tools/corners.py
	$(PYTHON) tools/corners.py $(BUILD)/corners

$(BUILD)/spice/.spiceinit: tools/spiceinit
	mkdir -p $(BUILD)/spice
	cp tools/spiceinit $@

gmid: corners
	$(PYTHON) tools/gmid.py $(JOBS)

# SEQUENCER
# Compiled for Icarus, which the whole-channel benches run inside ngspice.
rtl: $(BUILD)/rtl/cradig_seq.vvp

$(BUILD)/rtl/cradig_seq.vvp: rtl/cradig_seq.sv rtl/cradig_seq_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/cradig_seq_cosim.sv rtl/cradig_seq.sv

# LAYOUT
# The drawn core, from its gdstk script, and its picture for the README.
layout: $(BUILD)/gds/cradig_core.gds

$(BUILD)/gds/cradig_core.gds: $(wildcard layout/*.py) netlist/cradig_switches.spice netlist/cradig_comparator.spice | setup
	$(PYTHON) layout/core.py $@

doc/core_layout.png: $(BUILD)/gds/cradig_core.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< cradig_core $@

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# A high-gain and a gain-switched frame at typical, with a plot of the output.
main: all
	signoff sim $(CONFIG) frame --corner tt
	$(PYTHON) tools/plot_frame.py $(BUILD)/signoff/cradig.sim.frame/spec/frame/tt/frame.txt doc/frame_tt.png

# CROSSINGS
# Each block's shortest bench once at the crossings of the ranges, outside CI.
crossings: all
	$(PYTHON) tools/crossings.py

# SIGN-OFF
signoff: all
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf $(BUILD)
