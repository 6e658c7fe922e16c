# FAIT project build

IVERILOG ?= iverilog
SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/fait.toml

BENCH ?= counts
CORNER ?= tt
JOBS ?= 8

OPENVAF ?= openvaf
MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/fait_channel.osdi

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/fait_cal_cosim.vvp

# The wrapper is listed first so that its timescale carries over to fait_cal.
COSIM_SOURCES := rtl/fait_cal_cosim.sv rtl/fait_cal.sv

# Drawn blocks: one Magic script each, writing build/layout/NAME.gds
LAYOUT_BLOCKS := tia postamp bias trim_dac discriminator
LAYOUT_DIR := build/layout
MAGIC ?= magic
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cosim model layout extracted flow scurve pileup calyield drift characteristics bench counts crossings test signoff pending check plots layout-plots clean

all: cosim model layout extracted

# Calibration logic for the d_cosim model
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES) | $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s fait_cal_cosim -o $@ $(COSIM_SOURCES)

$(COSIM_DIR):
	mkdir -p $@

# Channel model, compiled from source
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/fait_channel.va | $(MODEL_DIR)
	$(OPENVAF) $< -o $@

$(MODEL_DIR):
	mkdir -p $@

# Layout, one block at a time. Magic's own EXTBlock output changed with the environment, so
# scripts/extblock.py redraws it over every rppd body and fails when the count of shapes differs
# from the schematic's rppd devices; a failed check removes the GDS.
layout: $(LAYOUT_BLOCKS:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/lib.tcl circuits/%.spice scripts/extblock.py | $(LAYOUT_DIR)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $<
	test -s $@
	$(PYTHON) scripts/extblock.py add $@ || { rm -f $@; exit 1; }
	$(PYTHON) scripts/extblock.py check $@ circuits/$*.spice || { rm -f $@; exit 1; }

$(LAYOUT_DIR):
	mkdir -p $@

# Extracted blocks for the channel's configuration. Magic gives every finger of a multi-finger
# device its own instance, and every transient of the channel evaluates each one, so the
# parallel fingers are merged again and dummies with every terminal on one net are dropped;
# every capacitor of the extraction is kept.
EXTRACTED_DIR := build/extracted
extracted: layout
	for block in $(LAYOUT_BLOCKS); do \
	  $(SIGNOFF) extract signoff/$$block.toml || exit 1; \
	  $(TCLSH) scripts/merge_fingers.tcl $(EXTRACTED_DIR)/$$block.spice \
	    $(EXTRACTED_DIR)/$$block.merged.spice || exit 1; \
	done

# One testbench at one corner, e.g. make bench BENCH=zt CORNER=ss_hot
bench: cosim model extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The main job: the whole channel counting pulses at the typical corner
counts: cosim model extracted
	$(SIGNOFF) sim $(CONFIG) counts --corner tt

# Block testbenches once at the crossings of the supply, temperature and process ranges, on the
# extracted channel with two mismatch samples; not part of CI (results in doc/crossings.rst)
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_fastpass_hot_lv,ff_slowpass_cold_hv,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := zt noise tia_loop replica_loop dac discriminator startup trip counts

crossings: cosim model extracted
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 2 -j $(JOBS) --out build/crossings

# Calibration logic through the stock OpenROAD flow (build/flow)
flow:
	$(TCLSH) flow/flow.tcl

# Long records on the channel model, not part of CI (results in the datasheet)
scurve: model
	$(TCLSH) scripts/scurve.tcl

pileup: model
	$(TCLSH) scripts/pileup.tcl

# 1000 calibrations at each dark-count rate on the model
CALYIELD_JOBS ?= 3
calyield: cosim model
	$(TCLSH) scripts/cal_yield.tcl $(CALYIELD_JOBS)

# Threshold drift after a calibration at tt, on the extracted channel, not part of CI (results in
# the datasheet)
drift: cosim model extracted
	$(SIGNOFF) sim records/drift.toml drift --corner tt --out build/drift

# Tests of the measurement scripts
test:
	$(TCLSH) tests/run_tests.tcl

# Whole sign-off of every configuration
signoff: cosim model extracted
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Datasheet plots from the last sign-off run (needs gnuplot), and pictures of the drawn blocks
plots:
	$(TCLSH) scripts/plots.tcl

# Datasheet table of every row from the last sign-off's reports; RUN names that run
characteristics:
	test -n "$(RUN)"
	$(TCLSH) scripts/characteristics.tcl "$(RUN)" build/signoff/fait/report.json \
	  $(LAYOUT_BLOCKS:%=build/signoff/%/report.json) > build/characteristics.rst
	mv build/characteristics.rst doc/characteristics.rst

# Whole blocks, then their matched arrays (windows in um: the TIA's npn array, the post-amplifier's
# cross-quad, the bias pair with its dummies, the trim DAC's unit array)
layout-plots: layout
	for block in $(LAYOUT_BLOCKS); do \
	  $(PYTHON) scripts/layout_png.py $(LAYOUT_DIR)/$$block.gds doc/$${block}_layout.png || exit 1; \
	done
	$(PYTHON) scripts/layout_png.py $(LAYOUT_DIR)/tia.gds doc/tia_array.png --window -8 -7.5 42 42.5
	$(PYTHON) scripts/layout_png.py $(LAYOUT_DIR)/postamp.gds doc/postamp_quad.png --window 0 10.3 21 27.3
	$(PYTHON) scripts/layout_png.py $(LAYOUT_DIR)/bias.gds doc/bias_array.png --window 0 5 36 29
	$(PYTHON) scripts/layout_png.py $(LAYOUT_DIR)/trim_dac.gds doc/trim_dac_array.png --window 1 0 53 32

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs: the script tests, the whole sign-off, and the open items, which are printed
# whatever the verdict
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
