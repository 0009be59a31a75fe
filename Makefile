# trevet: layouts and netlists into build/, then tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
# Magic's rc file and signoff read the kit from the environment
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build

# Every Python step runs in a project environment under build/, because the
# distribution's own python3 refuses a global pip install (PEP 668). The
# environment sees the system's packages, which hold the klayout module.
SYSTEM_PYTHON ?= python3
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

LAYOUT_SOURCES := $(wildcard layout/*.tcl) sizing/column.params
CELLS := $(shell tclsh layout/list_cells.tcl)
ifneq ($(.SHELLSTATUS),0)
$(error layout/list_cells.tcl failed)
endif
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
MAG := $(CELLS:%=$(BUILD)/mag/%.mag)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)

# every cell but the ring cells, whose probe device is no matched structure
RING_CHECKED := $(filter-out $(BUILD)/gds/trevet_ring_%,$(GDS))

.PHONY: all layout netlists venv test unit sizing sizing-run sizing-update check-rings signoff clean

all: layout netlists

layout: $(BUILD)/gds/.stamp
netlists: $(SPICE)

# Magic exits 0 after most errors, so its log is checked line by line
$(BUILD)/gds/.stamp: $(LAYOUT_SOURCES)
	rm -f $@
	mkdir -p $(BUILD)/gds
	TREVET_OUT=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > $(BUILD)/layout.log 2>&1 < /dev/null || (cat $(BUILD)/layout.log; rm -f $(GDS) $(MAG); exit 1)
	tclsh layout/check_log.tcl $(BUILD)/layout.log || (cat $(BUILD)/layout.log; rm -f $(GDS) $(MAG); exit 1)
	@for cell in $(CELLS); do test -s $(BUILD)/gds/$$cell.gds || { echo "missing $$cell.gds"; rm -f $(GDS) $(MAG); exit 1; }; done
	touch $@

$(BUILD)/spice/%.spice: $(LAYOUT_SOURCES)
	tclsh layout/netlist.tcl $(BUILD)/spice $*

test: all sizing unit check-rings signoff

venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	touch $@

# The sizing's outputs are committed, since the layout reads sizing/column.params;
# a run whose outputs differ from them fails.
SIZING_WORKERS ?= 2

sizing-run: venv
	$(PYTHON) -m sizing.column --out $(BUILD)/sizing --workers $(SIZING_WORKERS) --figures $(BUILD)/sizing/kit_figures.json

sizing: sizing-run
	@cmp -s $(BUILD)/sizing/column.params sizing/column.params || \
		{ diff $(BUILD)/sizing/column.params sizing/column.params; echo "sizing/column.params is stale: make sizing-update"; exit 1; }
	@cmp -s $(BUILD)/sizing/sizing.md doc/sizing.md || \
		{ diff $(BUILD)/sizing/sizing.md doc/sizing.md; echo "doc/sizing.md is stale: make sizing-update"; exit 1; }
	@$(PYTHON) -m sizing.kit $(BUILD)/sizing/kit_figures.json tests/cases/sizing/kit_figures.json || \
		{ echo "tests/cases/sizing/kit_figures.json is stale: make sizing-update"; exit 1; }

sizing-update: sizing-run
	cp $(BUILD)/sizing/column.params sizing/column.params
	cp $(BUILD)/sizing/sizing.md doc/sizing.md
	mkdir -p tests/cases/sizing
	cp $(BUILD)/sizing/kit_figures.json tests/cases/sizing/kit_figures.json

# pytest-xdist workers; each keeps its own run folders under pytest's temporary root
PYTEST_WORKERS ?= 2

unit: venv
	$(PYTHON) -m pytest -q -n $(PYTEST_WORKERS) --durations=10 tests

check-rings: layout venv
	$(PYTHON) checks/guard_rings.py $(RING_CHECKED)

signoff: all
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'
	signoff run signoff/primitives.toml

clean:
	rm -rf $(BUILD)
