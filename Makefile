# ----------------------------------------------------------------------------
# Makefile
# Build, test and sign off the irstack HV library
# ----------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eo pipefail -c

PYTHON3     ?= python3.11
PDK_ROOT    ?= /opt/pdk
KLAYOUT     ?= klayout
JOBS        ?= $(shell nproc)
CONFIG      := signoff/irstack_hv.toml

export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH   := $(CURDIR)

VENV        := .venv/bin/python
VENV_HDL21  := .venv-hdl21/bin/python

# cells and logic cells, from the recipes
CELLS := $(shell $(PYTHON3) -c 'import tomllib; print(" ".join(k for k in tomllib.load(open("cells/cells.toml", "rb")) if k != "units"))')
LOGIC := $(shell $(PYTHON3) -c 'import tomllib; t = tomllib.load(open("cells/cells.toml", "rb")); print(" ".join(k for k, v in t.items() if k != "units" and v.get("kind", "logic") == "logic"))')

.PHONY: all setup cells networks netlists layouts lefs extract verilog signoff test check update-views clean

all: cells verilog extract

# ----------------------------------------------------------------------------
# Environments
# ----------------------------------------------------------------------------

setup: .venv/done .venv-hdl21/done

.venv/done: requirements.txt
	rm -rf .venv
	$(PYTHON3) -m venv .venv
	.venv/bin/pip install --quiet --no-input --disable-pip-version-check -r requirements.txt
	touch $@

# hdl21 pins its own pydantic, so it lives in a venv of its own; without it the
# netlists come from irstack/netlist/cdl.py, which writes the same text.
.venv-hdl21/done: requirements-hdl21.txt
	rm -rf .venv-hdl21
	$(PYTHON3) -m venv .venv-hdl21
	if .venv-hdl21/bin/pip install --quiet --no-input --disable-pip-version-check -r requirements-hdl21.txt; then \
	  echo hdl21 > $@; \
	else \
	  echo "setup: hdl21 could not be installed, netlists use the CDL fallback"; echo fallback > $@; \
	fi

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: networks netlists layouts lefs

networks: setup
	$(VENV) -m irstack.build --out build

netlists: networks
	mkdir -p build/spice
	if [ "$$(cat .venv-hdl21/done)" = hdl21 ]; then \
	  writer="$(VENV_HDL21) -m irstack.netlist.hdl"; echo "netlists: hdl21"; \
	else \
	  writer="$(VENV) -m irstack.netlist.cdl"; echo "netlists: CDL fallback, hdl21 is not installed"; \
	fi; \
	for cell in $(CELLS); do $$writer build/network/$$cell.json build/spice/$$cell.spice; done

layouts: networks
	$(VENV) -m irstack.layout.runs --jobs $(JOBS) --klayout $(KLAYOUT) --plans build/plan --out build/gds $(CELLS)

lefs: layouts
	mkdir -p build/lef
	$(VENV) -m irstack.views.lef --site build/lef/irstack_hv_site.lef
	for cell in $(CELLS); do \
	  $(VENV) -m irstack.views.lef build/gds/$$cell.gds build/lef/$$cell.lef --network build/network/$$cell.json; \
	done

verilog: networks
	mkdir -p build/verilog
	for cell in $(LOGIC); do $(VENV) -m irstack.views.verilog build/network/$$cell.json build/verilog/$$cell.v; done

extract: cells
	signoff extract $(CONFIG)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup
	$(VENV) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Each step's wall time is printed, for the CI budget.
check:
	for step in setup test cells verilog extract signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step; \
	  echo "check: $$step took $$(( $$(date +%s) - start )) s"; \
	done

# Committed views change only on purpose, never in CI.
update-views:
	cp build/spice/*.spice cells/spice/
	cp build/stick/*.txt cells/stick/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
