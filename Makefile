PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := INV_X1 LSUP_X1 LSDN_X1 ISOLO_X1 TAP FILL1 FILL2 FILL4
CORNERS := typ slow
JOBS ?= $(shell nproc)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/nuxio_site.lef
CDL := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/nuxio_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.SECONDEXPANSION:

.PHONY: all gds lef extract lib verilog views block datasheets sizing sizing-drawn rules test pytest signoff pending review clean

all: gds lef lib verilog

# LAYOUT
gds: $(GDS)

build/gds/%.gds: cells/%/layout.py nuxio/draw.py nuxio/rules.py nuxio/layers.py rules/sg13g2.toml
	$(PYTHON) $< $@

# ABSTRACTS
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl nuxio/lef.py
	$(PYTHON) -m nuxio.lef --gds-dir build/gds --cdl-dir cells --out build/lef $*

build/lef/nuxio_site.lef: nuxio/lef.py rules/sg13g2.toml
	$(PYTHON) -m nuxio.lef --out build/lef --site

# EXTRACTION AND CHARACTERISATION
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CDL)
	signoff extract signoff/nuxio.toml $(CELLS)

lib: $(LIB)

build/lib/nuxio_%.lib: $(EXTRACTED) $(LEF) $(CDL) nuxio/characterize.py nuxio/cdl.py nuxio/function.py nuxio/spice.py
	$(PYTHON) -m nuxio.characterize --corner $* --workers $(JOBS) $(CELLS)

verilog: $(VERILOG)

$(VERILOG) &: build/lib/nuxio_typ.lib $(CDL) nuxio/verilog.py nuxio/liberty.py
	$(PYTHON) -m nuxio.verilog --lib build/lib/nuxio_typ.lib $(CELLS)

# CENTRAL BLOCK
# OpenROAD places and routes block/central.v on the committed views (block/flow.tcl), KLayout merges our
# cells' GDS into the routed DEF, and the routed netlist is held to block/central.v. The OpenRCX rules are
# copied from the kit's platform into the run folder.
BLOCK_DIR := build/block
FLOW_HOME ?= /opt/orfs/flow

block: $(BLOCK_DIR)/central.gds

$(BLOCK_DIR)/template.tcl: nuxio/block.py nuxio/rules.py rules/sg13g2.toml
	mkdir -p $(BLOCK_DIR)
	$(PYTHON) -m nuxio.block template $@

# A failed check removes the database, so the next make runs the flow again.
$(BLOCK_DIR)/central.odb: block/central.v block/flow.tcl block/checks.tcl $(BLOCK_DIR)/template.tcl \
		$(wildcard views/lef/*.lef) views/lib/nuxio_typ.lib nuxio/blocknetlist.py
	cp $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules $(BLOCK_DIR)/rcx.rules
	BLOCK_DIR=$(BLOCK_DIR) openroad -exit -no_init -threads $(JOBS) block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 \
		|| { tail -n 40 $(BLOCK_DIR)/flow.log; rm -f $@; exit 1; }
	grep -E "^(detailed route violations|rows|antenna violations|flow done)" $(BLOCK_DIR)/flow.log
	$(PYTHON) -m nuxio.blocknetlist block/central.v $(BLOCK_DIR)/central.v || { rm -f $@; exit 1; }

$(BLOCK_DIR)/central.gds: $(BLOCK_DIR)/central.odb block/merge_gds.py $(GDS)
	$(PYTHON) block/merge_gds.py $(BLOCK_DIR)/central.def build/gds $@

# Committed views are refreshed from a build; signoff's rebuilt check holds them equal.
views: lef lib verilog
	mkdir -p views/lef views/lib views/verilog
	cp $(LEF) views/lef/
	cp $(LIB) views/lib/
	cp $(VERILOG) views/verilog/

# The energy bench places the kit's inverter beside each cell.
build/extracted/sg13g2_inv_1.spice:
	signoff extract signoff/nuxio.toml sg13g2_inv_1

# Datasheets read the committed Liberty, so run them after make views.
datasheets: $(GDS) $(EXTRACTED) build/extracted/sg13g2_inv_1.spice
	$(PYTHON) -m nuxio.pictures --out doc/datasheets/pictures $(CELLS)
	$(PYTHON) -m nuxio.datasheet --workers $(JOBS) $(CELLS)

# Sizing studies of LSUP_X1: on its schematic over both cores, and on the drawn cell
sizing: build/extracted/sg13g2_inv_1.spice
	$(PYTHON) -m nuxio.sizing

sizing-drawn: build/extracted/sg13g2_inv_1.spice
	$(PYTHON) -m nuxio.drawn_sizing --workers $(JOBS)

rules:
	$(PYTHON) rules/transcribe.py

# TESTS
pytest:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: pytest gds extract block
	$(PYTHON) -m pytest -q --durations=3 tests

# SIGN-OFF
signoff: all
	signoff run signoff/nuxio.toml

# Design review studies on the extracted INV_X1
review: gds
	signoff extract signoff/nuxio.toml INV_X1
	$(PYTHON) -m nuxio.review --workers 4

pending:
	@cat signoff/pending

clean:
	rm -rf build
