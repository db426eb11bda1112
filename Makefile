# -----------------------------------------------------------------------------
# Makefile  builds netlists, logic and tests of devcoreldo
# -----------------------------------------------------------------------------

CELLS    := ldo_bias ldo_start ldo_assist ldo_core ldo_fast ldo_droop ldo_pass ldo_divider ldo_tapmux ldo_levelup ldo_comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists schematics logic layout regular deps test trim plots datasheet model-psrr model-histogram signoff clean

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

# -----------------------------------------------------------------------------
# Datasheet tables and plots from a whole sign-off run
# -----------------------------------------------------------------------------

RUN    ?= build/signoff/devcoreldo
COMMIT ?= $(shell git rev-parse --short HEAD)
NAME   ?= whole sign-off run of commit $(COMMIT)

plots: deps
	$(PYTHON) tools/plot_steps.py $(RUN) doc --name "$(NAME)"
	$(PYTHON) tools/plot_datasheet.py $(RUN) doc --name "$(NAME)"

datasheet: plots
	$(PYTHON) tools/datasheet_table.py $(RUN) $(COMMIT) --into doc/datasheet.md

# -----------------------------------------------------------------------------
# Model sweeps, too long for CI
# -----------------------------------------------------------------------------

SWEEPS := build/model_sweeps

# The sweep records a failed model_step run in doc/model_sweeps.md before make stops
model-psrr: netlists logic layout deps
	rm -rf $(SWEEPS)/blocks
	signoff sim signoff/devcoreldo.toml model_step --corner tt -j 1 --out $(SWEEPS)/blocks; \
	$(PYTHON) tools/model_sweeps.py psrr --blocks-from $(SWEEPS)/blocks --commit $(COMMIT) --status $$?

model-histogram: netlists logic layout deps
	rm -rf $(SWEEPS)/trim
	signoff sim signoff/devcoreldo.toml model_trim --corner tt --samples 200 -j 2 --out $(SWEEPS)/trim; \
	$(PYTHON) tools/model_sweeps.py histogram $(SWEEPS)/trim --commit $(COMMIT) --status $$?

# whole sign-off, as CI runs it
signoff: netlists logic layout
	signoff run signoff/devcoreldo.toml

clean:
	rm -rf build
