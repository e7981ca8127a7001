# ----------------------------------------------------------------------
# Makefile  layouts, netlists, views, tests and sign-off
# ----------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
BUILD      := build
CELLS      := $(shell tclsh tcl/cells.tcl || echo CELLS_FAILED)
ifneq ($(filter CELLS_FAILED,$(CELLS)),)
$(error tcl/cells.tcl could not list the cells of lib/)
endif
ifeq ($(CELLS),)
$(error lib/ describes no cell)
endif
LIBRARY    := $(wildcard tcl/lazuli/*.tcl tcl/lazuli/*.py) $(wildcard lib/*.tcl)
GDS        := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all layouts netlists geometry test signoff clean

all: layouts netlists

layouts: $(GDS)

# ---- layouts, one Magic run folder a cell ----------------------------

$(BUILD)/gds/%.gds: $(LIBRARY) tcl/build.tcl
	@rm -f $@ && mkdir -p $(BUILD)/run/$*
	cd $(BUILD)/run/$* && LAZULI_CELL=$* LAZULI_OUT=../.. \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../../tcl/build.tcl \
	    > magic.log 2>&1 || { tail -5 magic.log; exit 1; }

# ---- sensor sizes ----------------------------------------------------

SIZES      := $(BUILD)/sizing/sizes.tcl

$(SIZES): sizing/size.py sizing/plan.toml sizing/kit.toml $(LIBRARY)
	python3 sizing/size.py --out $@

# ---- bench and block netlists, one xschem run folder a schematic -----

XSCHEMRC   := xschem/xschemrc
SYMBOLS    := $(wildcard xschem/lazuli/*.sym) $(wildcard xschem/blocks/*.sym)
BENCHES    := $(wildcard xschem/benches/*.sch)
NETLISTS   := $(BENCHES:xschem/benches/%.sch=$(BUILD)/xschem/%.spice)
BLOCKS     := $(wildcard xschem/blocks/*.sch)
BLOCK_NETS := $(BLOCKS:xschem/blocks/%.sch=$(BUILD)/spice/%.spice)

netlists: $(NETLISTS) $(BLOCK_NETS)

# Netlists $< in run folder $(1) with the Tcl $(2), leaving $(1)/$*.spice.
# Without -r, xschem closes a redirected stdout and the log stays empty.
# It also exits 0 when a symbol is missing or a tcleval() attribute fails,
# so the log and the netlist are searched for those marks.
define xschem_netlist
	@rm -rf $(1) && mkdir -p $(1) "$$HOME/.xschem"
	cd $(1) && xschem -n -s -q -x -r \
	    --rcfile $(abspath $(XSCHEMRC)) --tcl '$(2)' \
	    -o . -N $*.spice $(abspath $<) \
	    > xschem.log 2>&1 || { tail -5 xschem.log; exit 1; }
	@cd $(1) && if grep -Ei -A1 'error|warning|not found' xschem.log \
	    || grep -E '^\?|IS MISSING' $*.spice || [ ! -s $*.spice ]; then \
	    echo "xschem: $< did not netlist cleanly"; exit 1; fi
endef

$(BUILD)/xschem/%.spice: xschem/benches/%.sch $(SYMBOLS) $(BLOCKS) $(XSCHEMRC) $(LIBRARY) $(SIZES)
	@rm -f $@ && mkdir -p $(BUILD)/xschem
	$(call xschem_netlist,$(BUILD)/run/xschem_$*,set undo_type memory)
	cp $(BUILD)/run/xschem_$*/$*.spice $@

# A block is netlisted as its own subcircuit, followed by the subcircuit
# of every generator cell that it names, so that the file stands alone.
$(BUILD)/spice/%.spice: xschem/blocks/%.sch $(SYMBOLS) $(BLOCKS) $(XSCHEMRC) $(LIBRARY) $(SIZES) tcl/block.tcl
	@rm -f $@ && mkdir -p $(BUILD)/spice
	$(call xschem_netlist,$(BUILD)/run/block_$*,set undo_type memory; set top_is_subckt 1)
	tclsh tcl/block.tcl $(SIZES) $(BUILD)/run/block_$*/$*.spice $@

clean:
	rm -rf $(BUILD)

# ---- tests and sign-off ----------------------------------------------

GROUPED    := $(shell tclsh tcl/cells.tcl grouped || echo CELLS_FAILED)
ifneq ($(filter CELLS_FAILED,$(GROUPED)),)
$(error tcl/cells.tcl could not list the cells with matched groups)
endif
RINGS      := $(filter guardring_%,$(CELLS))
RING_PAIRS := $(foreach cell,$(RINGS),$(BUILD)/gds/$(cell).gds $(BUILD)/spice/$(cell).spice)

# A gate holds no matched group and writes no description, so only the
# cells of GROUPED are checked.
geometry: $(GDS)
	$(PYTHON_EXE) geometry/check.py $(foreach cell,$(GROUPED),\
	    $(BUILD)/gds/$(cell).gds $(BUILD)/groups/$(cell).json)

test: all
	tclsh tests/unit/run.tcl
	python3 tests/test_cells_listed.py
	tests/unit/magic_cleanup.sh
	tests/test_symbols.sh
	tests/test_cappair_hand_cases.sh
	tests/test_respair_hand_cases.sh
	python3 tests/test_resistor_study.py
	python3 tests/test_lock.py
	python3 tests/test_sizing.py
	python3 tests/test_blocks.py
	python3 tests/test_load_bench.py
	python3 tests/test_decision_bench.py
	tests/test_bare_lvs.sh
	python3 tests/test_mirror_hand.py --cases
	python3 tests/test_ringstage_hand.py --cases
	python3 tests/test_preamp_hand.py --cases
	checks/bare_lvs.sh $(BUILD)/run/bare_lvs $(RING_PAIRS)
	$(MAKE) geometry
	tests/test_geometry.sh
	$(MAKE) signoff
	python3 tests/test_respair_hand.py
	python3 study/resistor/study.py --short
	python3 analysis/lock/derive.py
	python3 analysis/lock/check.py
	python3 analysis/lock/swing.py
	python3 tests/test_cappair_hand.py
	python3 tests/test_mirror_hand.py
	python3 tests/test_ringstage_hand.py
	signoff sim signoff/primitives.toml preamp_op --schematic --corner tt
	python3 tests/test_preamp_hand.py

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/tsense.toml
