PYTHON ?= python3
CONFIG := signoff/ulutia.toml

.PHONY: all deps sim sizing test

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole channel at tt
sim: deps
	signoff sim $(CONFIG) channel --corner tt
	signoff sim $(CONFIG) ac --corner tt

sizing: deps
	$(PYTHON) model/sizing.py

# pytest, then every check of the configuration; signoff exits non-zero on FAIL or ERROR
test: deps
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
