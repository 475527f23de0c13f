# ----------------------------------------------------------------------------
# Makefile  Builds, tests and signs off the idulc library
# ----------------------------------------------------------------------------

CELLS    := idulc_levelup_1 idulc_leveldown_1 idulc_universal_1
# Cells with Liberty and Verilog so far. The others stand in signoff/pending.
TIMED    := idulc_levelup_1 idulc_leveldown_1 idulc_universal_1
CORNERS  := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C fast_1p32V_3p60V_m40C
TYPICAL  := typ_1p20V_3p30V_25C
PYTHON   := python3
VENV     := .venv
TOOLS    := $(VENV)/tools/bin/python
HDL21    := $(VENV)/hdl21/bin/python
STAMPS   := $(VENV)/tools/installed $(VENV)/hdl21/installed
PIP      := --quiet --no-cache-dir --disable-pip-version-check
JOBS     := $(shell nproc)

export PDK_ROOT     ?= /opt/pdk
export PDK          := ihp-sg13g2
export HDL21_PYTHON := $(abspath $(HDL21))

GDS       := $(CELLS:%=build/gds/%.gds)
CDL       := $(CELLS:%=build/cdl/%.cdl)
LEF       := $(CELLS:%=build/lef/%.lef) build/lef/idulc_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTER := $(foreach corner,$(CORNERS),$(TIMED:%=build/char/$(corner)/%.json))
RECORDS   := lib/characterisation
LIB       := $(CORNERS:%=build/lib/idulc_%.lib)
VERILOG   := $(TIMED:%=build/verilog/%.v)
SOURCES   := idulc/invariants.py idulc/rules.py idulc/layers.py
TABLES    := idulc/cells.py signoff/idulc.corners.toml

# Kit files that idulc/invariants.py and idulc/rules.py read. Every target
# whose output takes a value from them depends on them, so that a change of
# the kit's pad width or rule values rebuilds the views it reaches.
KIT       := $(PDK_ROOT)/ihp-sg13g2
DECKS     := $(KIT)/libs.tech/klayout/tech/drc/rule_decks
KIT_FILES := $(KIT)/libs.ref/sg13g2_io/lef/sg13g2_io.lef \
             $(DECKS)/sg13g2_tech_default.json \
             $(DECKS)/sg13g2_maximal.drc

# The central block: netlist, scripts and outputs.
BLOCK         := build/block/central
BLOCK_TOP     := idulc_central
BLOCK_SOURCES := blocks/central/central.v blocks/central/flow.tcl
STDCELL       := $(KIT)/libs.ref/sg13g2_stdcell
STDCELL_VIEWS := $(STDCELL)/lef/sg13g2_tech.lef $(STDCELL)/lef/sg13g2_stdcell.lef \
                 $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BLOCK_LEF     := $(STDCELL)/lef/sg13g2_tech.lef $(STDCELL)/lef/sg13g2_stdcell.lef \
                 $(filter %site.lef,$(LEF)) $(filter-out %site.lef,$(LEF))
BLOCK_GDS     := $(STDCELL)/gds/sg13g2_stdcell.gds $(GDS)

# A stage prints its name and its time in seconds, and keeps its exit status.
stage = start=$$(date +%s); $(2); status=$$?; \
        echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.SECONDEXPANSION:
.PHONY: all views build drawn test pytest built pinaccess oxide spec datasheets datasheets-check \
        times kit block signoff pending setup clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# signoff's spec check runs every bench of the specification once, and the
# datasheets read their figures from that run.

SIGNOFF_RUN := build/signoff/central
KIT_REPORT  := studies/kit_cells/figures.csv

all: build views spec datasheets

views: build
	mkdir -p lef cdl lib verilog $(CORNERS:%=$(RECORDS)/%)
	cp $(filter %.lef,$(LEF)) lef/
	cp $(CDL) cdl/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	for corner in $(CORNERS); do cp build/char/$$corner/*.json $(RECORDS)/$$corner/; done

spec: build
	signoff run signoff/central.toml --only spec

build: $(GDS) $(CDL) $(LEF) $(EXTRACTED) $(LIB) $(VERILOG)

# The views that signoff's drawn checks read, for the fault select_swapped.
drawn: $(GDS) $(CDL) $(LEF)

build/gds/%.gds: cells/$$*/$$*.stick idulc/stick.py $(SOURCES) $(KIT_FILES) | $(STAMPS)
	$(TOOLS) -m idulc.stick $< $@

build/cdl/%.cdl: cells/$$*/schematic.py idulc/cdl.py | $(STAMPS)
	$(HDL21) -m idulc.cdl $< $* $< $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl idulc/lef.py $(SOURCES) $(KIT_FILES) | $(STAMPS)
	$(TOOLS) -m idulc.lef $< build/cdl/$*.cdl $* $@

build/lef/idulc_site.lef: idulc/lef.py $(SOURCES) $(KIT_FILES) | $(STAMPS)
	$(TOOLS) -m idulc.lef --site $@

# signoff extract writes the netlist that every simulation of a cell uses.
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract signoff/central.toml $*

# Characterisation, one corner and cell a target: build/char/CORNER/CELL.json.
# A committed record whose inputs equal this build's is used again.
build/char/%.json: build/extracted/$$(notdir $$*).spice idulc/characterise.py $(TABLES) | $(STAMPS)
	$(TOOLS) -m idulc.characterise $(notdir $*) $(patsubst %/,%,$(dir $*)) $< $@ --reuse $(RECORDS)/$*.json

build/lib/idulc_%.lib: $$(foreach cell,$$(TIMED),build/char/$$*/$$(cell).json) idulc/liberty.py $(TABLES) \
                       $(SOURCES) $(KIT_FILES) | $(STAMPS)
	$(TOOLS) -m idulc.liberty $* $@ $(filter build/char/%.json,$^)

build/verilog/%.v: build/lib/idulc_$(TYPICAL).lib idulc/verilog.py $(TABLES) | $(STAMPS)
	$(TOOLS) -m idulc.verilog $* $< $@

# ----------------------------------------------------------------------------
# Central block
# ----------------------------------------------------------------------------
# OpenROAD places and routes the block on the invariant tracks, and KLayout
# merges the routed DEF with the cells' GDS. The flow's log keeps the
# router's violation count of every iteration, printed again here.

block: $(BLOCK)/$(BLOCK_TOP).gds

$(BLOCK)/invariants.tcl: blocks/central/invariants_tcl.py $(SOURCES) $(KIT_FILES) | $(STAMPS)
	PYTHONPATH=. $(TOOLS) blocks/central/invariants_tcl.py $@

$(BLOCK)/$(BLOCK_TOP).odb $(BLOCK)/$(BLOCK_TOP).def $(BLOCK)/access.txt &: \
        $(BLOCK_SOURCES) $(BLOCK)/invariants.tcl $(LEF) build/lib/idulc_$(TYPICAL).lib $(STDCELL_VIEWS)
	openroad -exit -no_init blocks/central/flow.tcl > $(BLOCK)/flow.log 2>&1 || \
	    { tail -n 20 $(BLOCK)/flow.log; rm -f $(BLOCK)/$(BLOCK_TOP).odb $(BLOCK)/$(BLOCK_TOP).def $(BLOCK)/access.txt; exit 1; }
	@grep -E "DRT-0195|DRT-0199|detailed route:" $(BLOCK)/flow.log

$(BLOCK)/$(BLOCK_TOP).gds: $(BLOCK)/$(BLOCK_TOP).def blocks/central/merge_gds.py $(BLOCK_LEF) $(BLOCK_GDS) | $(STAMPS)
	$(TOOLS) blocks/central/merge_gds.py $< $@ --lef $(BLOCK_LEF) --gds $(BLOCK_GDS)

# ----------------------------------------------------------------------------
# Datasheets and the kit's figures
# ----------------------------------------------------------------------------
# The kit's cells on the project's decks depend on the kit and the decks
# alone, so `make kit` runs them outside CI into a committed report.

datasheets: | $(STAMPS)
	$(TOOLS) -m idulc.datasheet $(SIGNOFF_RUN) $(KIT_REPORT) doc/datasheets $(LIB)

datasheets-check: | $(STAMPS)
	$(TOOLS) -m idulc.datasheet $(SIGNOFF_RUN) $(KIT_REPORT) build/datasheets $(LIB)
	$(TOOLS) -m idulc.datasheet --compare doc/datasheets build/datasheets

kit: | $(STAMPS)
	$(TOOLS) -m idulc.bench --kit build/kit --report $(KIT_REPORT)

# The characterisation runs exist only where a record was made anew.
times: | $(STAMPS)
	$(TOOLS) -m idulc.results --times $(SIGNOFF_RUN)/spec $(wildcard build/char/work)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	@$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	@$(call stage,build,$(MAKE) --no-print-directory -j$(JOBS) build)
	@$(call stage,pinaccess,$(MAKE) --no-print-directory pinaccess)
	@$(call stage,oxide,$(MAKE) --no-print-directory oxide)
	@$(call stage,block central,$(MAKE) --no-print-directory block)
	@$(call stage,signoff central,$(MAKE) --no-print-directory signoff)
	@$(call stage,built,$(MAKE) --no-print-directory built)
	@$(call stage,datasheets,$(MAKE) --no-print-directory datasheets-check)
	@$(MAKE) --no-print-directory times

pytest: | $(STAMPS)
	$(TOOLS) -m pytest -q tests --ignore=tests/built

# Tests that read what the build and signoff's run wrote.
built: | $(STAMPS)
	$(TOOLS) -m pytest -q tests/built

pinaccess: $(LEF) | $(STAMPS)
	$(TOOLS) -m idulc.pinaccess $(LEF)

oxide: $(CDL) $(EXTRACTED) | $(STAMPS)
	$(TOOLS) -m idulc.oxide $(CDL) $(EXTRACTED)

signoff: build block
	signoff run signoff/central.toml

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Environments
# ----------------------------------------------------------------------------

setup: $(STAMPS)

$(VENV)/tools/installed: requirements/tools.txt
	rm -rf $(VENV)/tools
	$(PYTHON) -m venv --system-site-packages $(VENV)/tools
	$(TOOLS) -m pip install $(PIP) -r $<
	date > $@

$(VENV)/hdl21/installed: requirements/hdl21.txt
	rm -rf $(VENV)/hdl21
	$(PYTHON) -m venv $(VENV)/hdl21
	$(HDL21) -m pip install $(PIP) -r $<
	date > $@

clean:
	rm -rf build
