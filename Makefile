PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

CELLS := $(foreach folder,$(wildcard cells/*),$(if $(wildcard $(folder)/$(notdir $(folder)).py),$(notdir $(folder))))
CONFIGS := signoff/cells.toml signoff/headroom.toml
VENV := build/venv

GDS := $(CELLS:%=build/gds/%.gds)
PROBES := $(CELLS:%=build/gds/%.em.json)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/cml_site.lef

.PHONY: all library views test pytest em signoff extract pitch-sweep review-study headroom-table clean

all: library

# LIBRARY

library: $(GDS) $(LEF) $(PROBES)

define cell_rule
build/gds/$(1).gds build/lef/$(1).lef build/gds/$(1).em.json &: cells/$(1)/$(1).py $(wildcard bottomrail/*.py)
	$$(PYTHON) -m bottomrail.build $(1) --gds build/gds/$(1).gds --lef build/lef/$(1).lef --em build/gds/$(1).em.json
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

build/lef/cml_site.lef: bottomrail/row.py bottomrail/lef.py
	$(PYTHON) -m bottomrail.lef --site $@

# Committed views are refreshed from the build on purpose only.
views: library
	cp build/lef/*.lef lef/

extract: library
	signoff extract signoff/cells.toml

# TESTS

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest

pytest: $(VENV)/bin/pytest library extract
	$(VENV)/bin/python -m pytest -q tests

em: library
	$(PYTHON) -m bottomrail.em --pending signoff/pending $(foreach cell,$(CELLS),--gds build/gds/$(cell).gds --probes build/gds/$(cell).em.json)

signoff: library
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest em signoff

# STUDIES

pitch-sweep:
	$(PYTHON) -m bottomrail.pitch_sweep --run-dir build/pitch_sweep

review-study:
	$(PYTHON) benches/review/run.py --run-dir build/review

# Table of doc/headroom.rst, from the last run of signoff/headroom.toml
headroom-table:
	$(PYTHON) -m bottomrail.headroom table build/signoff/headroom/spec

clean:
	rm -rf build
