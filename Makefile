SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps rtl layout crossings sim model records plots flow test logic check signoff clean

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

# channel GDS, drawn with the klayout module, and the channel's LEF from Magic
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/.klayout
	rm -f build/layout/*.lef
	$(LAYOUT_PYTHON) layout/core.py build/layout
	LEF_CELL=channel LEF_FOLDER=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
		> build/layout/lef.log 2>&1 || { cat build/layout/lef.log; exit 1; }
	test -s build/layout/channel.lef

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

# model bench at one corner: block runs, fitted parameters, model against transistors
model: deps rtl layout
	signoff sim signoff/channel.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

# long records on the model, outside CI, with each corner's fitted parameters
RECORD_CORNERS := tt slow fast

records: deps rtl layout
	@mkdir -p build/records
	@for corner in $(RECORD_CORNERS); do \
		signoff sim signoff/channel.toml model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
		$(PYTHON) model/records.py build/model/$$corner/spec/model/$$corner/model.params build/records/$$corner \
			> build/records/$$corner.txt; status=$$?; cat build/records/$$corner.txt; \
		[ $$status -eq 0 ] || exit 1; \
	done

# sequencer through the stock OpenROAD flow, and its routed layout
flow: build/.klayout
	flow/run.sh
	$(LAYOUT_PYTHON) flow/plot.py build/flow/results/sky130hd/sequencer/base/6_final.gds doc/sequencer_layout.png

# datasheet plots from the last signoff run of the channel
plots: deps
	$(PYTHON) doc/plots.py build/signoff/channel doc

test: deps
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tb/logic.py

# every configuration at once, each printed whole when all have ended
signoff: rtl layout
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: test logic signoff

clean:
	rm -rf build
