# ratchop: build the logic netlist, run the whole circuit at typical, run the tests.
#   make        build, then the whole circuit at tt_27C_1v80: gain and output amplitude
#   make test   the test command: build, then the unit tests
#   make layout the GDS of the drawn core, build/layout/core.gds
#   make crossings  the block benches and start-up at every crossing of the ranges (records)
#   make flow   the logic through the stock OpenROAD flow, into build/flow
#   make records-model  the model curves at three corners (records), then the datasheet plots
#   make records-trim   the trim of 100 samples at the slow and fast corners (records)
PYTHON ?= python3
PLOT_PYTHON ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIG := signoff/ratchop.toml
TYPICAL := tt_27C_1v80
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

CTRL_SP := build/ctrl/ratchop_ctrl.sp
CTRL_FLOW := build/ctrl/flow
CTRL_ROUTED := $(CTRL_FLOW)/results/sky130hd/ratchop_ctrl/base
CTRL_SOURCES := rtl/ratchop_ctrl.sv scripts/synth_ctrl.tcl ratchop/flow_bench.py $(wildcard flow/*)
CORE_GDS := build/layout/core.gds

.PHONY: all build layout typical test crossings flow records-model records-trim plots clean

all: typical

build: $(CTRL_SP) build/gen/caps.sp layout

# Logic: synthesised and placed and routed by the stock flow as `make flow` runs
# it, each tool under a time limit, then the routed netlist and its extracted
# wiring become a SPICE subcircuit of the kit's cells as Magic extracts them
# from the kit's layouts, simulated as transistors.
$(CTRL_SP): $(CTRL_SOURCES) scripts/ctrl_spice.py
	$(PYTHON) -m ratchop.flow_bench $(CTRL_FLOW)
	$(PYTHON) scripts/ctrl_spice.py $(CTRL_ROUTED)/6_final.v $(CTRL_ROUTED)/6_final.spef $@ build/ctrl/cells

# The MIM arrays are typed out by a script. Its output is committed as
# netlist/caps.sp, and sign-off compares that copy with this one.
build/gen/caps.sp: scripts/caps_netlist.py
	mkdir -p build/gen
	$(PYTHON) scripts/caps_netlist.py $@

# The core's GDS is redrawn on every call (about a second), so a patched
# script never meets a GDS that only looks newer.
layout:
	$(PYTHON) layout/core.py $(CORE_GDS)

typical: build
	$(SIGNOFF) sim $(CONFIG) amp --corner $(TYPICAL) --out build/sim/amp
	$(SIGNOFF) sim $(CONFIG) fullscale --corner $(TYPICAL) --out build/sim/fullscale

test: build
	$(PYTHON) -m pytest -q tests

# About 90 CPU minutes, so it is recorded in the README and not run in CI.
crossings: build
	$(PYTHON) scripts/crossings.py

# The stock flow on a netlist synthesised from the RTL in its own folder, and
# the timing of the routed logic at the slow and fast corners
flow:
	$(PYTHON) -m ratchop.flow_bench build/flow

# Model curves: the block runs at five output levels for each corner, one
# after the other, the corners side by side (about 6 minutes). Two mismatch
# samples at tt_27C_1v80 follow for the ripple against code (5 more).
MODEL_CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98
MODEL_RUNS := $(addprefix model-,$(MODEL_CORNERS))
MODEL_SAMPLES := build/records/samples_$(TYPICAL)

records-model: build
	$(MAKE) -k -j3 $(MODEL_RUNS)
	$(SIGNOFF) sim records/ratchop_records.toml model_curves --corner $(TYPICAL) --samples 2 --out $(MODEL_SAMPLES)
	$(MAKE) plots

.PHONY: $(MODEL_RUNS)
$(MODEL_RUNS): model-%:
	$(SIGNOFF) sim records/ratchop_records.toml model_curves --corner $* --out build/records/model_$*

# Trim tails: the trim bench on 100 samples at each corner, the corners side
# by side, then the largest ripple of each. A corner that stops early still
# leaves its samples to the summary, which lists every failure.
TRIM_CORNERS := ss_n40C_1v62 ff_85C_1v98
TRIM_SAMPLES ?= 100
TRIM_JOBS ?= 3
TRIM_RUNS := $(addprefix trim-,$(TRIM_CORNERS))

records-trim: build
	-$(MAKE) -k -j2 $(TRIM_RUNS)
	$(PYTHON) -m ratchop.trim_records --samples $(TRIM_SAMPLES) $(addprefix build/records/trim_,$(TRIM_CORNERS))

.PHONY: $(TRIM_RUNS)
$(TRIM_RUNS): trim-%:
	$(SIGNOFF) sim records/ratchop_records.toml trim --corner $* --samples $(TRIM_SAMPLES) -j $(TRIM_JOBS) --out build/records/trim_$*

# Datasheet plots: the model curves from build/records, the core from its GDS.
# The fullscale and startup plots need a sign-off run's folders (FULLSCALE, STARTUP).
plots:
	$(PLOT_PYTHON) scripts/plots.py --model build/records --samples $(MODEL_SAMPLES) \
		$(if $(FULLSCALE),--fullscale $(FULLSCALE)) $(if $(STARTUP),--startup $(STARTUP)) doc/plots
	$(PYTHON) scripts/plot_layout.py $(CORE_GDS) doc/plots/core_layout.png

clean:
	rm -rf build
