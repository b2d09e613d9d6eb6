# orapa60 make targets
PYTHON ?= python3
BENCH ?= amplify
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff sim tables layout picture crossings datasheet touchstone records powerdown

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

# wake-up from power-down with the tone through the IREF source's start, at tt (about 12 minutes)
POWERDOWN_RUN := build/records/powerdown
powerdown: layout
	signoff sim signoff/orapa60.toml wakeup_powerdown --corner tt --samples 0 --at tone=1 --out $(POWERDOWN_RUN)
	{ echo "# made by \`make powerdown\` at revision $$(git rev-parse --short HEAD), extracted core, tt:"; \
	  echo "# EN and the IREF source start together, -30 dBm at 60 GHz"; \
	  grep -h " = " $(POWERDOWN_RUN)/spec/wakeup_powerdown/*/command.log; } > doc/records/wakeup_powerdown_tt.txt
