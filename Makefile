SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/ulutia.toml
LEAVES := ulutia_bias ulutia_input_stage ulutia_output_stage ulutia_feedback
# extra flags of signoff sim, such as -j 1 on a shared machine
SIM_FLAGS ?=

.PHONY: all deps layout layout-png model records sim wires sizing noise-breakdown noise-schematic crossings mismatch mismatch-offset datasheet test

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# one gds a drawn leaf under build/gds
layout: deps
	$(PYTHON_EXE) layout/ulutia_layout.py

# pictures of the drawn leaves for the datasheet
layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py

# the channel model; the model bench compiles its own copy in each run folder
model: build/model/ulutia_tia.osdi

build/model/ulutia_tia.osdi: model/ulutia_tia.va
	mkdir -p build/model
	openvaf $< -o $@

# pulse train, linearity and the short train against the transistors, into doc/records.md
records: deps layout model
	$(PYTHON) model/records.py

# whole channel at tt
sim: layout
	signoff sim $(CONFIG) channel --corner tt
	signoff sim $(CONFIG) ac --corner tt

# schematic leaves with their wire estimates, and benches that read devices by name
wires:
	$(PYTHON) design/wires/estimates.py

sizing: deps wires
	$(PYTHON) model/sizing.py
	signoff sim signoff/design.toml sizing --schematic

noise-breakdown: deps wires
	signoff sim signoff/design.toml noise_breakdown --schematic --corner tt

# the noise row on the schematic leaves, which signoff run cannot hold once the leaves are drawn
noise-schematic: deps wires
	mkdir -p build
	signoff sim signoff/design.toml noise --schematic --corner tt | tee build/noise_schematic.log
	grep -q "^row noise, met on the schematic" build/noise_schematic.log

# shortest bench of each block at the corners that the five leave out
CROSSINGS := fast_lowvdd_hot typical_hot_rhigh slow_cold_rlow fast_hot_rhigh
CROSSING_BENCHES := loop switch step linearity tia_loop

crossings: deps
	mkdir -p build/crossings
	set -e; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner | tee build/crossings/$$bench.$$corner.log; \
	done; done

# 300 fixed-seed mismatch samples at tt
mismatch: mismatch-offset
	signoff sim $(SIM_FLAGS) $(CONFIG) ac --corner tt --samples 300 | tee build/mismatch/ac.log
	$(PYTHON) model/mismatch_summary.py build/signoff/ulutia.sim.ac/spec/ac zt_ratio --samples 300

mismatch-offset: deps
	mkdir -p build/mismatch
	signoff sim $(SIM_FLAGS) $(CONFIG) offset --corner tt --samples 300 | tee build/mismatch/offset.log
	$(PYTHON) model/mismatch_summary.py build/signoff/ulutia.sim.offset/spec/offset offset_mv --samples 300

# datasheet curves, from the benches of the rows and two of the datasheet's own. signoff sim
# empties a bench's run folders first, so the ac bench takes its five corners in one call
DATASHEET := signoff/datasheet.toml
DATASHEET_TT := loop tia_loop noise sag linearity step channel

datasheet: layout mismatch-offset
	signoff sim $(SIM_FLAGS) $(CONFIG) ac --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
	for bench in $(DATASHEET_TT); do signoff sim $(SIM_FLAGS) $(CONFIG) $$bench --corner tt || exit 1; done
	for bench in ds_psr ds_settle; do signoff sim $(SIM_FLAGS) $(DATASHEET) $$bench --corner tt || exit 1; done
	$(PYTHON) doc/plot_datasheet.py
	$(MAKE) layout-png

# pytest, then every check of the configuration; signoff exits non-zero on FAIL or ERROR
test: layout model
	$(PYTHON) -m pytest -q tests
	$(MAKE) noise-schematic
	for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml || exit 1; done
	signoff run $(CONFIG)
