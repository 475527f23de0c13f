# ----------------------------------------------------------------------------
# Makefile  Builds, tests and signs off the idulc library
# ----------------------------------------------------------------------------
# make        builds every view of every cell built so far, and refreshes the
#             committed views (lef/, cdl/) from build/
# make test   runs the tests, builds into build/, checks pin access and runs
#             signoff on what it has just built

CELLS    := idulc_levelup_1
PYTHON   := python3
VENV     := .venv
TOOLS    := $(VENV)/tools/bin/python
HDL21    := $(VENV)/hdl21/bin/python
STAMPS   := $(VENV)/tools/installed $(VENV)/hdl21/installed
PIP      := --quiet --no-cache-dir --disable-pip-version-check

export PDK_ROOT     ?= /opt/pdk
export PDK          := ihp-sg13g2
export HDL21_PYTHON := $(abspath $(HDL21))

GDS      := $(CELLS:%=build/gds/%.gds)
CDL      := $(CELLS:%=build/cdl/%.cdl)
LEF      := $(CELLS:%=build/lef/%.lef) build/lef/idulc_site.lef
SOURCES  := idulc/invariants.py idulc/rules.py idulc/layers.py

# A stage prints its name and its time in seconds, and keeps its exit status.
stage = start=$$(date +%s); $(2); status=$$?; \
        echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.SECONDEXPANSION:
.PHONY: all views build test pytest pinaccess signoff pending setup clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: build views

views: build
	mkdir -p lef cdl
	cp $(filter %.lef,$(LEF)) lef/
	cp $(CDL) cdl/

build: $(GDS) $(CDL) $(LEF)

build/gds/%.gds: cells/$$*/$$*.stick idulc/stick.py $(SOURCES) | $(STAMPS)
	$(TOOLS) -m idulc.stick $< $@

build/cdl/%.cdl: cells/$$*/schematic.py idulc/cdl.py | $(STAMPS)
	$(HDL21) -m idulc.cdl $< $* $< $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl idulc/lef.py $(SOURCES) | $(STAMPS)
	$(TOOLS) -m idulc.lef $< build/cdl/$*.cdl $* $@

build/lef/idulc_site.lef: idulc/lef.py $(SOURCES) | $(STAMPS)
	$(TOOLS) -m idulc.lef --site $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	@$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	@$(call stage,build,$(MAKE) --no-print-directory build)
	@$(call stage,pinaccess,$(MAKE) --no-print-directory pinaccess)
	@$(call stage,signoff central,$(MAKE) --no-print-directory signoff)

pytest: | $(STAMPS)
	$(TOOLS) -m pytest -q tests

pinaccess: $(LEF) | $(STAMPS)
	$(TOOLS) -m idulc.pinaccess $(LEF)

signoff: build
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
