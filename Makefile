# orapa60 make targets
PYTHON ?= python3
BENCH ?= amplify
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff sim tables layout picture crossings datasheet touchstone records

test: layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim:
	signoff sim signoff/orapa60.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) -m orapa60.tables

layout:
	$(KLAYOUT_PYTHON) layout/orapa60_core.py

picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py

crossings:
	$(PYTHON) crossings/run.py

datasheet:
	$(PYTHON) -m orapa60.datasheet
	$(PYTHON) -m orapa60.characteristics

touchstone:
	$(PYTHON) -m orapa60.touchstone

records:
	signoff sim signoff/orapa60.toml model --corner tt,slow_hot --samples 0
	$(PYTHON) -m orapa60.records
