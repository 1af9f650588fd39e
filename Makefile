PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

CELLS := cml_bias cml_latch_1
CONFIGS := signoff/cells.toml
VENV := build/venv

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/cml_site.lef

.PHONY: all library views test pytest signoff extract pitch-sweep review-study clean

all: library

# LIBRARY

library: $(GDS) $(LEF)

define cell_rule
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).py $(wildcard bottomrail/*.py)
	$$(PYTHON) -m bottomrail.build $(1) --gds build/gds/$(1).gds --lef build/lef/$(1).lef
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

pytest: $(VENV)/bin/pytest library
	$(VENV)/bin/python -m pytest -q tests

signoff: library
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# STUDIES

pitch-sweep:
	$(PYTHON) -m bottomrail.pitch_sweep --run-dir build/pitch_sweep

review-study:
	$(PYTHON) benches/review/run.py --run-dir build/review

clean:
	rm -rf build
