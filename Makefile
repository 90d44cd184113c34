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
CORNERS     := typ_3p30V_25C slow_3p00V_125C fast_3p60V_m40C
TYPICAL     := build/lib/irstack_hv_typ_3p30V_25C.lib

export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH   := $(CURDIR)

VENV        := .venv/bin/python
VENV_HDL21  := .venv-hdl21/bin/python

# cells and logic cells, from the recipes
# CELLS can be set on the command line to remake only some cells, as the
# faults of signoff/irstack_hv.toml do.
CELLS := $(shell $(PYTHON3) -c 'import tomllib; print(" ".join(k for k in tomllib.load(open("cells/cells.toml", "rb")) if k != "units"))')
LOGIC := $(shell $(PYTHON3) -c 'import tomllib; t = tomllib.load(open("cells/cells.toml", "rb")); print(" ".join(k for k, v in t.items() if k != "units" and v.get("kind", "logic") in ("logic", "tie")))')

.PHONY: all setup cells networks netlists layouts lefs extract characterise liberty verilog platform block \
        cases signoff-cases studies signoff test check update-views clean

all: cells extract liberty verilog block

# Each step needs the one before it. make check runs the steps one by one with
# STEPS=alone, so that none runs twice and each one's time is printed.
STEPS ?= chained
ifeq ($(STEPS),chained)
extract: cells
characterise: extract
liberty: characterise
verilog: liberty
block: verilog
cases: cells
signoff-cases: cases
endif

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
	$(VENV) -m irstack.build --out build $(CELLS)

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

extract:
	signoff extract $(CONFIG)

# ----------------------------------------------------------------------------
# Characterisation and timing views
# ----------------------------------------------------------------------------

characterise: setup
	$(VENV) -m irstack.characterise.library -j $(JOBS) --build build --out build/characterise

liberty: setup
	mkdir -p build/lib
	for corner in $(CORNERS); do \
	  $(VENV) -m irstack.views.liberty build/characterise/$$corner.json build/lib/irstack_hv_$$corner.lib; \
	done
	$(VENV) -m irstack.characterise.report $(foreach corner,$(CORNERS),build/characterise/$(corner).json) \
	  | tee build/characterise/datasheet.rst

# One run writes every model, so that the Liberty is parsed once.
verilog: setup
	$(VENV) -m irstack.views.verilog --liberty $(TYPICAL) --out build/verilog $(LOGIC:%=build/network/%.json)

# ----------------------------------------------------------------------------
# Block: aon_ctrl placed and routed on the library
# ----------------------------------------------------------------------------

# The platform is assembled at run time from block/platform, the kit's
# technology LEF and KLayout files, and the views just built; the kit's
# files are never committed.
FLOW_HOME     ?= /opt/orfs/flow
KIT_LEF       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_LYT       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
PLATFORM      := $(CURDIR)/build/platform
BLOCK_WORK    := $(CURDIR)/build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/irstack_hv/aon_ctrl/base
ORFS           = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
                 DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_DIR=$(CURDIR)/block \
                 PLATFORM_DIR=$(PLATFORM) WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(JOBS)

platform:
	rm -rf $(PLATFORM)
	mkdir -p $(PLATFORM)/lef $(PLATFORM)/lib $(PLATFORM)/gds
	cp block/platform/*.mk block/platform/*.tcl block/platform/*.v $(PLATFORM)/
	cp $(KIT_LEF) $(PLATFORM)/lef/
	sed 's#<map-file>sg13g2.map</map-file>#<map-file>$(KIT_LYT)/sg13g2.map</map-file>#' \
	  $(KIT_LYT)/sg13g2.lyt > $(PLATFORM)/sg13g2.lyt
	grep -q '<map-file>$(KIT_LYT)/sg13g2.map</map-file>' $(PLATFORM)/sg13g2.lyt
	cp $(KIT_LYT)/sg13g2.lyp $(PLATFORM)/
	cp build/lef/irstack_hv_site.lef $(PLATFORM)/lef/
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef $(PLATFORM)/lef/; cp build/gds/$$cell.gds $(PLATFORM)/gds/; \
	done
	cp build/lib/*.lib $(PLATFORM)/lib/

block: platform
	rm -rf $(BLOCK_WORK)
	$(ORFS) finish
	for file in 6_final.odb 6_final.gds 6_final.v 6_final.def 6_final.sdc; do cp $(BLOCK_RESULTS)/$$file $(BLOCK_WORK)/; done
	RESULTS_DIR=$(BLOCK_RESULTS) PLATFORM_DIR=$(PLATFORM) TIMING_OUT=$(BLOCK_WORK)/timing \
	  openroad -exit -no_init block/timing.tcl > $(BLOCK_WORK)/timing.log
	$(VENV) -m irstack.block.timing $(BLOCK_WORK)/timing.txt
	$(VENV) -m irstack.block.taps --def $(BLOCK_WORK)/6_final.def --gds-dir $(PLATFORM)/gds \
	  --reach $$(sed -n 's/^export TAP_REACH *= *//p' block/platform/config.mk)

# ----------------------------------------------------------------------------
# Case set
# ----------------------------------------------------------------------------

# A case that fails to draw stays in: the sign-off run of signoff/cases.toml
# then fails on it, and signoff/pending says why.
CASE_FILE  := tests/cases/expressions.toml
CASE_CELLS  = $(shell $(PYTHON3) -c 'import tomllib; print(" ".join(tomllib.load(open("$(CASE_FILE)", "rb"))))')
CASE_CHECKS := drc,abutment,lvs,pex,lef,logic,rebuilt,faults

cases: setup
	$(VENV) -m irstack.build --recipes $(CASE_FILE) --units cells/cells.toml --out build/cases
	mkdir -p build/cases/spice build/cases/lef build/cases/verilog
	for cell in $(CASE_CELLS); do \
	  $(VENV) -m irstack.netlist.cdl build/cases/network/$$cell.json build/cases/spice/$$cell.spice; \
	done
	$(VENV) -m irstack.views.verilog --function-only --out build/cases/verilog $(CASE_CELLS:%=build/cases/network/%.json)
	$(VENV) -m irstack.layout.runs --jobs $(JOBS) --klayout $(KLAYOUT) --plans build/cases/plan \
	  --out build/cases/gds $(CASE_CELLS) || echo "cases: some cases were not drawn, see above"
	for cell in $(CASE_CELLS); do \
	  if [ -f build/cases/gds/$$cell.gds ]; then \
	    $(VENV) -m irstack.views.lef build/cases/gds/$$cell.gds build/cases/lef/$$cell.lef \
	      --network build/cases/network/$$cell.json; \
	  fi; \
	done
	$(VENV) -m irstack.studies.cases --build build/cases | tee build/cases/datasheet.rst

signoff-cases:
	signoff extract signoff/cases.toml || echo "cases: extraction failed for some cases"
	signoff run signoff/cases.toml --only $(CASE_CHECKS)

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

# The ordering study's cells are extracted into build/extracted beside the
# library's, under names of their own. The studies need the library's
# build (tap cell, site LEF and extracted netlists), and are not part of
# make check.
STUDY := build/studies/ordering

studies: setup
	cells=$$($(VENV) -m irstack.studies.ordering recipes --out $(STUDY)); \
	$(VENV) -m irstack.build --recipes $(STUDY)/recipes.toml --units cells/cells.toml --out $(STUDY) $$cells; \
	mkdir -p $(STUDY)/spice $(STUDY)/lef; \
	for cell in $$cells; do \
	  $(VENV) -m irstack.netlist.cdl $(STUDY)/network/$$cell.json $(STUDY)/spice/$$cell.spice; \
	done; \
	$(VENV) -m irstack.layout.runs --jobs $(JOBS) --klayout $(KLAYOUT) --plans $(STUDY)/plan --out $(STUDY)/gds $$cells; \
	for cell in $$cells; do \
	  $(VENV) -m irstack.views.lef $(STUDY)/gds/$$cell.gds $(STUDY)/lef/$$cell.lef --network $(STUDY)/network/$$cell.json; \
	done; \
	signoff extract $(STUDY)/signoff.toml $$cells
	$(VENV) -m irstack.studies.ordering measure --build $(STUDY) -j $(JOBS)
	$(VENV) -m irstack.studies.ordering report $(STUDY)/results.json | tee $(STUDY)/table.rst
	$(VENV) -m irstack.studies.leakage study --out build/studies/leakage -j $(JOBS)
	$(VENV) -m irstack.studies.leakage report build/studies/leakage/results.json | tee build/studies/leakage/tables.rst
	$(VENV) -m irstack.studies.hot_leakage --out build/studies/leakage | tee build/studies/leakage/hot.rst

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup
	$(VENV) -m pytest -q -n $(JOBS) --dist loadfile tests

signoff:
	signoff run $(CONFIG)

# Each step's wall time is printed, for the CI budget.
check:
	for step in setup cells extract characterise liberty verilog block cases test signoff signoff-cases; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory STEPS=alone $$step; \
	  echo "check: $$step took $$(( $$(date +%s) - start )) s"; \
	done

# Committed views change only on purpose, never in CI.
update-views:
	cp build/spice/*.spice cells/spice/
	cp build/stick/*.txt cells/stick/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/cases/spice/*.spice tests/cases/spice/

clean:
	rm -rf build
