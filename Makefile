# orapa60 make targets
PYTHON ?= python3
BENCH ?= amplify
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff sim tables

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim:
	signoff sim signoff/orapa60.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) -m orapa60.tables
