# -----------------------------------------------------------------------------
# Makefile  builds netlists, logic and tests of devcoreldo
# -----------------------------------------------------------------------------

CELLS    := ldo_bias ldo_start ldo_assist ldo_core ldo_fast ldo_droop ldo_pass ldo_divider ldo_tapmux ldo_levelup ldo_comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists schematics logic layout regular deps test trim plots signoff clean

all: netlists logic

# -----------------------------------------------------------------------------
# Netlists from the xschem schematics
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

# -----------------------------------------------------------------------------
# Layout of the drawn core
# -----------------------------------------------------------------------------

PYTHON_EXE ?= python3

layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/ldo_core.py $@

# picture of the drawn core for the documents
doc/core_layout.png: build/gds/ldo_core.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

# -----------------------------------------------------------------------------
# Trim logic for d_cosim
# -----------------------------------------------------------------------------

LOGIC := rtl/ldo_trim.sv rtl/ldo_trim_cosim.sv

logic: build/logic/ldo_trim_cosim.vvp

build/logic/ldo_trim_cosim.vvp: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -s ldo_trim_cosim -o $@ $(LOGIC)

# -----------------------------------------------------------------------------
# Generated sources
# -----------------------------------------------------------------------------

regular: tools/gen_regular.py
	$(PYTHON) tools/gen_regular.py cells/src

# Schematics are typed out from the cell descriptions
schematics: $(wildcard cells/src/*.cell) tools/schgen.py
	for source in cells/src/*.cell; do \
		$(PYTHON) tools/schgen.py $$source cells/$$(basename $$source .cell).sch || exit 1; \
	done

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------

# pytest for the tests, matplotlib for the plots
deps:
	@$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import matplotlib" > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib

# trim search of the whole circuit at the typical corner
trim: netlists logic
	signoff sim signoff/devcoreldo.toml trim --corner tt

test: deps logic
	$(PYTHON) -m pytest -q tests/measure
	bash tests/logic/run.sh

# load-step and start-up waves of a sign-off run
RUN ?= build/signoff/devcoreldo

plots: deps
	$(PYTHON) tools/plot_steps.py $(RUN) doc $(if $(NAME),--name "$(NAME)")

# whole sign-off, as CI runs it
signoff: netlists logic layout
	signoff run signoff/devcoreldo.toml

clean:
	rm -rf build
