PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := INV_X1 TAP FILL1 FILL2 FILL4
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/nuxio_site.lef

.SECONDEXPANSION:

.PHONY: all gds lef views rules test pytest signoff pending review clean

all: gds lef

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

# Committed views are refreshed from a build; signoff's rebuilt check holds them equal.
views: lef
	mkdir -p views/lef
	cp $(LEF) views/lef/

rules:
	$(PYTHON) rules/transcribe.py

# TESTS
pytest:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: pytest gds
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
