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

.PHONY: all setup tables bench-tables netlist cells layout test signoff check clean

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

# fresh netlists for the rebuilt check; `make cells` refreshes the committed ones
netlist: setup
	$(call stage,netlist,$(ODELTA) netlist --out build/cells)

cells: setup
	$(ODELTA) netlist --out cells

layout: setup
	$(call stage,layout,$(ODELTA) layout --out build/gds)

test: setup $(TABLES)
	$(call stage,test,$(PYTHON) -m pytest -q)

signoff: netlist layout
	$(call stage,signoff,signoff run signoff/tia.toml)

check: test signoff

clean:
	rm -rf build
