# -----------------------------------------------------------------------------
# Makefile  builds netlists, logic and tests of devcoreldo
# -----------------------------------------------------------------------------

CELLS    := ldo_bias ldo_core ldo_pass ldo_divider ldo_tapmux ldo_levelup ldo_comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists schematics clean

all: netlists

# -----------------------------------------------------------------------------
# Netlists from the xschem schematics
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

# Schematics are typed out from the cell descriptions
schematics: $(wildcard cells/src/*.cell) tools/schgen.py
	for source in cells/src/*.cell; do \
		$(PYTHON) tools/schgen.py $$source cells/$$(basename $$source .cell).sch || exit 1; \
	done

clean:
	rm -rf build
