# ----------------------------------------------------------------------
# Makefile  layouts, netlists, views, tests and sign-off
# ----------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD      := build
CELLS      := $(shell tclsh tcl/cells.tcl)
LIBRARY    := $(wildcard tcl/lazuli/*.tcl tcl/lazuli/*.py) $(wildcard lib/*.tcl)
GDS        := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all layouts test signoff clean

all: layouts

layouts: $(GDS)

# ---- layouts, one Magic run folder a cell ----------------------------

$(BUILD)/gds/%.gds: $(LIBRARY) tcl/build.tcl
	@rm -f $@ && mkdir -p $(BUILD)/run/$*
	cd $(BUILD)/run/$* && LAZULI_CELL=$* LAZULI_OUT=../.. \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../../tcl/build.tcl \
	    > magic.log 2>&1 || { tail -5 magic.log; exit 1; }

clean:
	rm -rf $(BUILD)
