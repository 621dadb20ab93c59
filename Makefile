SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps rtl layout crossings sim test logic check signoff clean

all: rtl

# python packages the scripts import
deps: build/.deps

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --break-system-packages pytest numpy matplotlib
	$(PYTHON) -c "import pytest, numpy, matplotlib"
	@touch $@

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# integrator core GDS, drawn with the klayout module
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/.klayout
	$(LAYOUT_PYTHON) layout/core.py build/layout

build/.klayout:
	@mkdir -p build
	$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
		$(LAYOUT_PYTHON) -m pip install -q --disable-pip-version-check --break-system-packages klayout
	$(LAYOUT_PYTHON) -c "import klayout.db"
	@touch $@

# block benches at the crossings that the three corners never visit, outside CI
crossings: rtl layout
	benches/crossings.sh

# four-lane transient at typical, held outputs and plot
sim: deps rtl layout
	signoff sim signoff/channel.toml steps --corner $(CORNER)
	$(PYTHON) benches/plot_steps.py build/signoff/channel.sim.steps/spec/steps/$(CORNER)/channel.txt doc/steps.png

test: deps
	$(PYTHON) -m pytest -q tests

logic: build/sequencer_tb.vvp
	vvp -n $<

signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: test logic signoff

clean:
	rm -rf build
