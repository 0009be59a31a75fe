# trevet: layouts and netlists into build/, then tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build
PYTHON ?= python3

LAYOUT_SOURCES := layout/trevet.tcl layout/cells.tcl
CELLS := $(shell tclsh layout/list_cells.tcl)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)

.PHONY: all layout netlists test unit signoff clean

all: layout netlists

layout: $(BUILD)/gds/.stamp
netlists: $(SPICE)

$(BUILD)/gds/.stamp: $(LAYOUT_SOURCES) layout/build.tcl
	mkdir -p $(BUILD)/gds
	TREVET_OUT=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > $(BUILD)/layout.log 2>&1 || (cat $(BUILD)/layout.log; exit 1)
	grep -E '^trevet_.*: drc' $(BUILD)/layout.log
	@for cell in $(CELLS); do test -s $(BUILD)/gds/$$cell.gds || { echo "missing $$cell.gds"; exit 1; }; done
	touch $@

$(BUILD)/spice/%.spice: $(LAYOUT_SOURCES) layout/netlist.tcl
	tclsh layout/netlist.tcl $(BUILD)/spice $*

test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'
	signoff run signoff/primitives.toml

clean:
	rm -rf $(BUILD)
