SHELL := bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/ulutia.toml
# every configuration in signoff/ is signed off whole by make test
SIGNOFF := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# extra flags of signoff sim and signoff run, such as -j 2 on a shared machine
SIM_FLAGS ?=

# the project's Python packages live in a virtual environment, because a system Python may
# refuse pip. its bin comes first on PATH, so the command benches' python3 is the venv's too
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# the layout script needs the klayout module, which the kit's tools carry in PYTHON_EXE
PYTHON_EXE ?= $(PYTHON)

.PHONY: all deps layout layout-png model model-params records sim wires sizing noise-breakdown crossings mismatch mismatch-offset datasheet results test

all: test

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one gds a drawn leaf under build/gds
layout: deps
	$(PYTHON_EXE) layout/ulutia_layout.py

# pictures of the drawn leaves for the datasheet
layout-png: layout
	$(PYTHON) doc/plot_layout.py

# the channel model; the model bench compiles its own copy in each run folder
model: build/model/ulutia_tia.osdi

build/model/ulutia_tia.osdi: model/ulutia_tia.va
	mkdir -p build/model
	openvaf $< -o $@

# the model bench's fitted parameters at the five corners, committed under model/fitted
model-params: deps layout
	signoff sim $(SIM_FLAGS) $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
	$(PYTHON) -m model.params

# pulse train, linearity and the short train against the transistors, into doc/records.md
records: deps layout model
	$(PYTHON) -m model.records

# whole channel at tt
sim: layout
	signoff sim $(SIM_FLAGS) $(CONFIG) channel ac --corner tt

# schematic leaves with their wire estimates, and benches that read devices by name
wires: deps
	$(PYTHON) design/wires/estimates.py

sizing: deps wires
	$(PYTHON) -m model.sizing
	signoff sim $(SIM_FLAGS) sweeps/design.toml sizing --schematic

noise-breakdown: deps wires
	signoff sim $(SIM_FLAGS) sweeps/design.toml noise_breakdown --schematic --corner tt

# shortest bench of each block at the corners that the five leave out
CROSSINGS := fast_lowvdd_hot typical_hot_rhigh slow_cold_rlow fast_hot_rhigh fast_lowvdd_hot_rhigh
CROSSING_BENCHES := loop switch step linearity tia_loop

crossings: deps layout
	mkdir -p build/crossings
	set -e; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim $(SIM_FLAGS) sweeps/crossings.toml $$bench --corner $$corner | tee build/crossings/$$bench.$$corner.log; \
	done; done

# 300 fixed-seed mismatch samples at tt
mismatch: mismatch-offset
	signoff sim $(SIM_FLAGS) $(CONFIG) ac --corner tt --samples 300 | tee build/mismatch/ac.log
	$(PYTHON) -m model.mismatch_summary build/signoff/ulutia.sim.ac/spec/ac zt_ratio --samples 300

mismatch-offset: deps layout
	mkdir -p build/mismatch
	signoff sim $(SIM_FLAGS) $(CONFIG) offset --corner tt --samples 300 | tee build/mismatch/offset.log
	$(PYTHON) -m model.mismatch_summary build/signoff/ulutia.sim.offset/spec/offset offset_mv --samples 300

# datasheet curves, from the benches of the rows and one of the datasheet's own. signoff sim
# empties a bench's run folders first, so the ac bench takes its five corners in one call
DATASHEET := sweeps/datasheet.toml
DATASHEET_TT := loop tia_loop noise sag linearity step channel psr

datasheet: layout mismatch-offset
	signoff sim $(SIM_FLAGS) $(CONFIG) ac --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
	for bench in $(DATASHEET_TT); do signoff sim $(SIM_FLAGS) $(CONFIG) $$bench --corner tt || exit 1; done
	signoff sim $(SIM_FLAGS) $(DATASHEET) ds_settle --corner tt
	$(PYTHON) -m doc.plot_datasheet
	$(MAKE) layout-png

# the results tables of the README and the datasheet, from the last signoff run of the channel
results: deps
	$(PYTHON) doc/results.py

# pytest, then every configuration of signoff/, each whole; signoff exits non-zero on FAIL or ERROR
test: deps layout model
	$(PYTHON) -m pytest -q tests
	for config in $(SIGNOFF); do signoff run $(SIM_FLAGS) $$config || exit 1; done
