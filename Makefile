VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
ODELTA = $(PYTHON) -m odelta.cli

# stage NAME, COMMAND: run and print the elapsed time
define stage
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

JOBS ?= $(shell nproc)
TABLES = build/tables/.done

DESIGN = build/tia/design.json

.PHONY: all setup tables bench-tables size netlist cells predict layout test signoff check clean

all: netlist layout signoff

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(call stage,setup,python3 -m venv $(VENV) && $(PYTHON) -m pip install --quiet -e '.[test]')
	touch $@

# gm/ID tables, rebuilt when their generator changes
tables: $(TABLES)

$(TABLES): odelta/characterise.py odelta/devices.py | setup
	$(call stage,tables,$(ODELTA) characterise --out build/tables --jobs $(JOBS))
	touch $@

bench-tables: setup
	@start=$$(date +%s); $(ODELTA) characterise --out build/bench-tables --jobs $(JOBS) >/dev/null \
		|| exit 1; echo "bench-tables: 45 tables in $$(( $$(date +%s) - start )) s on $(JOBS) cores"

# sized TIA, from the tables and specs/tia.toml
size: $(DESIGN)

$(DESIGN): $(TABLES) specs/tia.toml signoff/tia.limits.toml odelta/sizing.py odelta/noise.py odelta/tables.py \
		odelta/topology.py odelta/topologies/*.toml
	$(call stage,size,$(ODELTA) size specs/tia.toml --out $@)

# fresh netlists for the rebuilt check; `make cells` refreshes the committed ones
netlist: setup $(DESIGN)
	$(call stage,netlist,$(ODELTA) netlist --out build/cells)

cells: setup $(DESIGN)
	$(ODELTA) netlist --out cells

# sized points against the benches
predict: setup $(TABLES)
	$(call stage,predict,$(ODELTA) predict tests/cases/points.toml --out build/predict)

# the drawn C_F bank as sign-off extracts it, which the loop probe simulates in place of the schematic bank
layout: setup
	$(call stage,layout,$(ODELTA) layout --out build/gds && signoff extract signoff/tia.toml cf_bank)

test: setup $(TABLES) $(DESIGN) layout
	$(call stage,test,$(PYTHON) -m pytest -q)

signoff: netlist layout
	$(call stage,signoff,signoff run signoff/tia.toml)

check: test signoff

clean:
	rm -rf build
