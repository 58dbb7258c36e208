# ==============================================================================
# Makefile  Build, tests and sign-off of BALSA
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT  := build/gds/lna_core.gds build/gds/tune_bank.gds

.PHONY: all rtl layout plots datasheet-plots flow test pytest kit_rules signoff crossings detector_sweeps iip3-sweep clean

all: rtl layout

# ------------------------------------------------------------------------------
# Icarus image of the search logic, loaded by d_cosim
# ------------------------------------------------------------------------------
rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------
layout: $(LAYOUT)

$(LAYOUT) &: layout/build.sh layout/balsa_cells.tcl
	sh layout/build.sh

# datasheet views, committed
plots: layout
	$(PYTHON) layout/plot.py build/gds/lna_core.gds doc/lna_core.png build/gds/tune_bank.gds doc/tune_bank.png

# ------------------------------------------------------------------------------
# Search logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
flow:
	sh flow/run.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest kit_rules signoff

pytest: all
	$(PYTHON) -m pytest -q tests

kit_rules: layout
	$(PYTHON) layout/kit_rules.py $(LAYOUT)

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS := slow_cold,fast_hot_low,ss_passive_fast,ff_passive_slow

crossings: all
	mkdir -p build
	signoff sim benches/crossings.toml strongarm track_hold env_detector tank ac power \
	    --corner $(CROSSINGS) -j 2 --out build/crossings > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log build/crossings/spec/table.md; exit $$status

# ------------------------------------------------------------------------------
# Detector phase and range-flip sweeps, outside CI
# ------------------------------------------------------------------------------
# The tone a quarter period later at tt, and the tone level stepped by 0.5 dB
# until the range step flips at ss_hot and ss_cold (up to 26 transients each).
detector_sweeps: all
	mkdir -p build
	BALSA_DETECTOR_SWEEPS=1 signoff sim signoff/balsa.toml detector \
	    --corner tt,ss_hot,ss_cold -j 3 --out build/detector_sweeps > build/detector_sweeps.log 2>&1; \
	status=$$?; cat build/detector_sweeps.log; exit $$status

# ------------------------------------------------------------------------------
# Two-tone level sweep of the intercept at tt on the schematic, outside CI
# ------------------------------------------------------------------------------
iip3-sweep: all
	mkdir -p build
	signoff sim benches/sweeps.toml iip3_sweep --corner tt --out build/iip3_sweep \
	    > build/iip3_sweep.log 2>&1; status=$$?; cat build/iip3_sweep.log; exit $$status

# ------------------------------------------------------------------------------
# Datasheet curves from the folders of a sign-off run
# ------------------------------------------------------------------------------
RUN   ?= build/signoff/balsa/spec
LABEL ?= signoff run signoff/balsa.toml

datasheet-plots:
	$(PYTHON) benches/datasheet_plots.py $(RUN) doc "$(LABEL)"

clean:
	rm -rf build
