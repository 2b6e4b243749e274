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
# Each drawn cell comes from its own gdstk script, layout/NAME.py for cradig_NAME, which reads
# the sizes of its devices from the cell's netlist.
DRAWN := core ota load sh bias channel
layout: $(DRAWN:%=$(BUILD)/gds/cradig_%.gds)

$(BUILD)/gds/cradig_%.gds: layout/%.py $(wildcard layout/*.py) $(wildcard netlist/*.spice) | setup
	$(PYTHON) layout/$*.py $@

doc/%_layout.png: $(BUILD)/gds/cradig_%.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< cradig_$* $@

# LOGIC
# The sequencer's testbench and reset test in Icarus, and its run through the stock OpenROAD flow.
.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The frame bench at typical, both modes, with a plot of the output under build/.
MAIN_RUN := $(BUILD)/main
main: all
	@echo "main: the frame bench at tt, the whole channel from power-down through four standard and six low-noise frames"
	@echo "main: one ngspice run of about 7 minutes on one core, quiet until it ends"
	signoff sim $(CONFIG) frame --corner tt --out $(MAIN_RUN)
	$(PYTHON) tools/plot_frame.py $(MAIN_RUN)/spec/frame/tt/frame.txt $(BUILD)/frame_tt.png "make main"
	$(PYTHON) tools/plot_lownoise.py $(MAIN_RUN)/spec/frame/tt/frame.txt $(BUILD)/lownoise_tt.png "make main"
	@echo "main: plots in $(BUILD)/frame_tt.png and $(BUILD)/lownoise_tt.png, figures and log under $(MAIN_RUN)/spec"

# CROSSINGS
# Each block's shortest bench once at the crossings of the ranges, outside CI.
crossings: all
	$(PYTHON) tools/crossings.py

# COLUMN
# The two-frame column bench at tt and at slow, outside CI, recorded in doc/column_tt.md and
# doc/column_slow.md.
.PHONY: column-tt column-slow
column-tt column-slow: column-%: all
	$(PYTHON) tools/column_run.py $* $(BUILD)/column_$* doc/column_$*.md

# MODEL
# Records of the model at tt, slow and fast, written to doc/ with their checks, failed or not.
# Each run of model-parameters has signoff simulate the blocks again for the model's parameters.
# signoff sim exits 1 when model_hg_inl is missed as well as when a run fails, so its status is
# left to the records, which fail on a corner whose parameter file is missing.
MODEL_RUNS := $(BUILD)/model

.PHONY: model-parameters model-curve model-ratio model-inl
model-parameters: all
	for corner in tt slow fast; do \
		rm -rf $(MODEL_RUNS)/$$corner; \
		signoff sim $(CONFIG) modelcurve --corner $$corner --out $(MODEL_RUNS)/$$corner; \
	done

model-curve: model-parameters
	$(PYTHON) tools/model_records.py curve $(MODEL_RUNS)

model-ratio: model-parameters
	$(PYTHON) tools/model_records.py ratio $(MODEL_RUNS)

model-inl: model-parameters
	$(PYTHON) tools/model_records.py inl $(MODEL_RUNS)

# SIGN-OFF
signoff: all
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf $(BUILD)

# DATASHEET
# Results, transfer and frame plots from the spec folders of a whole `signoff run` of the channel
# and of the column; RUN names the run.
SPEC ?= $(BUILD)/signoff/cradig/spec
COLUMN_SPEC ?= $(BUILD)/signoff/column/spec
RUN ?= signoff run signoff/cradig.toml and signoff/column.toml
# The committed frame plots are remade only here, from the frame bench of that run.
.PHONY: datasheet frame-plot
datasheet: frame-plot
	$(PYTHON) tools/datasheet.py $(SPEC),$(COLUMN_SPEC) "$(RUN)" doc/datasheet.md
	$(PYTHON) tools/plot_transfer.py $(SPEC) doc/transfer_corners.png "Transfer bench, extracted channel and bias ($(RUN))"

frame-plot:
	$(PYTHON) tools/plot_frame.py $(SPEC)/frame/tt/frame.txt doc/frame_tt.png "$(RUN)"
	$(PYTHON) tools/plot_lownoise.py $(SPEC)/frame/tt/frame.txt doc/lownoise_tt.png "$(RUN)"
