PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

CELLS := $(foreach folder,$(wildcard cells/*),$(if $(wildcard $(folder)/$(notdir $(folder)).py),$(notdir $(folder))))
CONFIGS := signoff/cells.toml signoff/headroom.toml signoff/demo.toml
VENV := build/venv

BLOCK := bottomrail_demo
BLOCK_DIR := build/block
BLOCK_THREADS ?= 2
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
BLOCK_LEFS := lef/cml_site.lef $(CELLS:%=lef/%.lef)

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := tt slow
LIB := $(CORNERS:%=build/lib/bottomrail_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_CORES ?= $(shell nproc)
PROBES := $(CELLS:%=build/gds/%.em.json)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/cml_site.lef

.PHONY: all library lib views datasheets datasheet-check block block-levels block-em block-orders range-check sizing test pytest em signoff extract pitch-sweep review-study headroom-table clean

all: library

# LIBRARY

library: $(GDS) $(LEF) $(PROBES)

# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names and deletes them after loading, so two builds that share one folder can lose a module.
# Each cell build therefore gets a temporary folder of its own.
define cell_rule
build/gds/$(1).gds build/lef/$(1).lef build/gds/$(1).em.json &: cells/$(1)/$(1).py $(wildcard bottomrail/*.py)
	@mkdir -p build/tmp/$(1)
	TMPDIR=build/tmp/$(1) $$(PYTHON) -m bottomrail.build $(1) --gds build/gds/$(1).gds --lef build/lef/$(1).lef --em build/gds/$(1).em.json
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

build/lef/cml_site.lef: bottomrail/row.py bottomrail/lef.py
	$(PYTHON) -m bottomrail.lef --site $@

# Committed views are refreshed from the build on purpose only.
views: library lib
	cp build/lef/*.lef lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cells/*/*.spice) signoff/cells.toml
	signoff extract signoff/cells.toml

# CHARACTERISATION (doc/characterisation.rst)

lib: $(LIB) $(VERILOG)

build/lib/bottomrail_%.lib: $(EXTRACTED) bottomrail/characterise.py bottomrail/waveform.py signoff/cells.toml \
  benches/iref.spice $(CELLS:%=lef/%.lef) $(VENV)/bin/pytest
	@mkdir -p build/char
	$(VENV)/bin/python -m bottomrail.characterise --corner $* --run-dir build/char --lib-dir build/lib \
	  --cores $(CHAR_CORES)

# Characterised tables of the datasheets, and the second calculations of swing and maximum rate
datasheets: lib
	$(PYTHON) -m bottomrail.datasheet --lib-dir build/lib --char-dir build/char --write

datasheet-check: lib
	$(PYTHON) -m bottomrail.datasheet --lib-dir build/lib --char-dir build/char --check
	$(PYTHON) -m bottomrail.datasheet --lib-dir build/lib --char-dir build/char --check-figures

# The models take their delays from the typical corner's tables.
$(VERILOG) &: build/lib/bottomrail_tt.lib bottomrail/verilog.py bottomrail/liberty.py $(wildcard cells/*/*.spice)
	$(PYTHON) -m bottomrail.verilog build/lib/bottomrail_tt.lib --out build/verilog

# ROUTED BLOCK (doc/block.rst)

block: $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/$(BLOCK).spice

# Each OpenROAD step reads the database of the one before; a failed step names its log.
define block_step
$(BLOCK_DIR)/$(2): block/$(1).tcl block/common.tcl $(3)
	@mkdir -p $(BLOCK_DIR)
	@echo "block: $(1)"
	@BLOCK_DIR=$(BLOCK_DIR) BLOCK_THREADS=$(BLOCK_THREADS) BLOCK_TOP=$(BLOCK) \
	  BLOCK_VERILOG=block/$(BLOCK).v BLOCK_TECH_LEF=$(TECH_LEF) BLOCK_LEFS="$(BLOCK_LEFS)" \
	  openroad -exit -no_init block/$(1).tcl > $(BLOCK_DIR)/$(1).log 2>&1 \
	  || { echo "block: step $(1) failed, see $(BLOCK_DIR)/$(1).log"; tail -n 5 $(BLOCK_DIR)/$(1).log; exit 1; }
endef
$(eval $(call block_step,floorplan,1_floorplan.odb,block/$(BLOCK).v $(BLOCK_LEFS)))
$(eval $(call block_step,place,3_place.odb,$(BLOCK_DIR)/1_floorplan.odb))
$(eval $(call block_step,route,6_final.odb,$(BLOCK_DIR)/3_place.odb))

$(BLOCK_DIR)/6_final.gds: $(BLOCK_DIR)/6_final.odb block/merge.py $(GDS)
	@echo "block: merge"
	@$(PYTHON) block/merge.py --def $(BLOCK_DIR)/6_final.def --tech-lef $(TECH_LEF) --map $(LAYER_MAP) \
	  $(foreach cell,$(CELLS),--lef lef/$(cell).lef --gds build/gds/$(cell).gds) --out $@ \
	  > $(BLOCK_DIR)/merge.log 2>&1 \
	  || { echo "block: step merge failed, see $(BLOCK_DIR)/merge.log"; cat $(BLOCK_DIR)/merge.log; exit 1; }

# The schematic for LVS comes from the block's Verilog, never from its layout.
$(BLOCK_DIR)/$(BLOCK).spice: block/$(BLOCK).v bottomrail/schematic.py bottomrail/levels.py $(wildcard cells/*/*.spice)
	$(PYTHON) -m bottomrail.schematic block/$(BLOCK).v --out $@

block-levels:
	$(PYTHON) -m bottomrail.levels block/$(BLOCK).v

# EM of the block's power grid at every cell's worst current (doc/block.rst)
block-em: block
	$(PYTHON) -m bottomrail.block_em --def $(BLOCK_DIR)/6_final.def --pending signoff/pending \
	  $(foreach cell,$(CELLS),--lef lef/$(cell).lef --probes build/gds/$(cell).em.json)

# The same check on the worst orderings of every row cell on the block's rows and grid (doc/block.rst).
# It fails on the block's grid as drawn (design review B1), so test does not run it yet.
block-orders: block
	$(PYTHON) -m bottomrail.orderings --def $(BLOCK_DIR)/6_final.def \
	  $(foreach cell,$(CELLS),--lef lef/$(cell).lef --probes build/gds/$(cell).em.json) \
	  --stand-in cml_dff_1=cml_latch_1+cml_latch_1 --stand-in cml_buf_1=cml_mux2_1

# TESTS

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest numpy matplotlib

# The tests draw cells in their own process, so they get a temporary folder of their own too.
pytest: $(VENV)/bin/pytest library extract lib
	@mkdir -p build/tmp/pytest
	TMPDIR=build/tmp/pytest $(VENV)/bin/python -m pytest -q tests

em: library
	$(PYTHON) -m bottomrail.em --pending signoff/pending --block $(BLOCK) $(foreach cell,$(CELLS),--gds build/gds/$(cell).gds --probes build/gds/$(cell).em.json)

signoff: library block lib
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest datasheet-check em block-levels block-em signoff

# STUDIES

# Sizing study of cml_latch_1 on a divide-by-2 of extracted latches (doc/sizing.rst, not a CI
# stage); it writes the tables and plots of doc/sizing/ and reruns only what changed
SIZING_CORES ?= 2
sizing: $(VENV)/bin/pytest extract
	@mkdir -p build/sizing/tmp
	TMPDIR=build/sizing/tmp $(VENV)/bin/python -m bottomrail.sizing_study --run-dir build/sizing --doc doc/sizing \
	  --cores $(SIZING_CORES)

# Every stated range end of every generator through drc, lvs and EM (doc/row.rst, Range check)
range-check:
	@mkdir -p build/range/tmp
	TMPDIR=build/range/tmp $(PYTHON) -m bottomrail.range_check --run-dir build/range

pitch-sweep:
	$(PYTHON) -m bottomrail.pitch_sweep --run-dir build/pitch_sweep

review-study:
	$(PYTHON) benches/review/run.py --run-dir build/review

# Table of doc/headroom.rst, from the last run of signoff/headroom.toml
headroom-table:
	$(PYTHON) -m bottomrail.headroom table build/signoff/headroom/spec

clean:
	rm -rf build
