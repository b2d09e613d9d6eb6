# orapa60 make targets
PYTHON ?= python3
BENCH ?= amplify
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff sim tables layout picture crossings datasheet touchstone records powerdown

GDS := build/gds/orapa60_core.gds

test: $(GDS)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in order when all are
# done. The tile's runs at a lower priority, because the amplifier's longest testbenches set
# the time of the whole and should keep their cores.
signoff: $(GDS)
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in orapa60_tile) priority=10;; *) priority=0;; esac; \
	  (nice -n $$priority signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

sim:
	signoff sim signoff/orapa60.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) -m orapa60.tables

$(GDS): layout/orapa60_core.py layout/bias_switch.py
	$(KLAYOUT_PYTHON) layout/orapa60_core.py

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

# The model testbench's run only lays out each corner's netlist for the records. Its row binds
# at tt alone, so a miss that --corner reports at slow_hot is ignored here, and
# orapa60.records checks the run folders itself.
records:
	-signoff sim signoff/orapa60.toml model --corner tt,slow_hot --samples 0
	$(PYTHON) -m orapa60.records

# wake-up from power-down with the tone through the IREF source's start, at tt (about 12 minutes)
POWERDOWN_RUN := build/records/powerdown
powerdown: $(GDS)
	signoff sim signoff/orapa60.toml wakeup_powerdown --corner tt --samples 0 --at tone=1 --out $(POWERDOWN_RUN)
	{ echo "# made by \`make powerdown\` at revision $$(git rev-parse --short HEAD), extracted core, tt:"; \
	  echo "# EN and the IREF source start together, -30 dBm at 60 GHz"; \
	  grep -h " = " $(POWERDOWN_RUN)/spec/wakeup_powerdown/*/command.log; } > doc/records/wakeup_powerdown_tt.txt

# the control logic's testbench in Icarus, and its OpenROAD flow with KLayout DRC (5 to 7 minutes)
.PHONY: logic flow

logic:
	$(PYTHON) -m orapa60.logicbench --out build/logic

flow:
	$(PYTHON) -m orapa60.flowbench --out build/flow

# The phase table: the search on the transistors at tt, then the generated include into rtl/.
# Run it after any change to pa_phase or pa_dac; the phase_table_current row fails until the
# committed table is the search's, so that row's miss is ignored here, and the copy fails if
# the search wrote no table.
TABLE_RUN := build/records/table
.PHONY: table
table:
	rm -f $(TABLE_RUN)/spec/phase_table/tt/tile_table.svh
	-signoff sim signoff/orapa60_tile.toml phase_table --corner tt --samples 0 --out $(TABLE_RUN)
	cp $(TABLE_RUN)/spec/phase_table/tt/tile_table.svh rtl/tile_table.svh
