# Ranger-halve build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The machine's PDK names another kit, so every tool run here is told this one
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# Python with the klayout module
PYTHON := $(or $(PYTHON_EXE),python3)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
SPIRALS := $(sort $(basename $(notdir $(shell grep -l '^family *spiral' tests/cases/*.geom))))
TILES := $(sort $(basename $(notdir $(shell grep -l '^family *floorplan' tests/cases/*.geom))))
# Cells whose extraction puts an inductor2 in place of each spiral's turns
WOUND := $(sort $(basename $(notdir $(shell grep -lE '^family *(spiral|floorplan|tank)\b' tests/cases/*.geom))))
STRAPS := $(sort $(basename $(notdir $(shell grep -l '^family *strap' tests/cases/*.geom))))
BLOCKS := $(filter-out $(TILES),$(CELLS))
GEOMETRY := $(wildcard tests/cases/*.geom)
# The extraction step's scripts are no part of the drawing library
EXTRACTION := lib/extract.tcl lib/assemble.tcl
LIBRARY := $(filter-out $(EXTRACTION),$(wildcard lib/*.tcl))
CONFIGS := primitives pfd

.PHONY: all views models sizes extracted full controller budgets test rules strap-margin signoff lef commit-models commit-sizes commit-budgets clean
.SECONDARY:

# Build every view
all: views models sizes extracted controller
	@echo "make: built $(words $(CELLS)) cells: $(CELLS)"
	@echo "make: wrote the inductor model inductor2 and its table for $(SPIRALS)"
	@echo "make: sized the divider into build/sizing/sizes.spice"
	@echo "make: built the trim controller into build/controller/trim_controller.so"

views: $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/lef/%.lef)

models: build/models/inductor2.spice

sizes: build/sizing/sizes.spice

extracted: $(WOUND:%=build/extracted/%.spice)

controller: build/controller/trim_controller.so

# Magic's extraction of each such cell whole, which the tests compare with
full: $(WOUND:%=build/extract/full/%.spice)

# Draw a cell from its geometry file
#
# A cell may read other cells' geometry files, as the floorplan reads
# its spirals', so every cell depends on them all.
build/mag/%.mag: cells/%.tcl $(GEOMETRY) $(LIBRARY)
	@mkdir -p build/log build/mag
	@echo "make: drawing $*"
	@$(MAGIC) $< </dev/null >build/log/$*.draw.log 2>&1 || { cat build/log/$*.draw.log; exit 1; }
	@grep '^cell ' build/log/$*.draw.log

# Write its GDS and LEF, make the GDS edits that Magic cannot, and fill a tile
build/gds/%.gds build/lef/%.lef: build/mag/%.mag lib/export.tcl lib/extra.py lib/fill.py
	@echo "make: exporting $*"
	@RANGER_CELL=$* $(MAGIC) lib/export.tcl </dev/null >build/log/$*.export.log 2>&1 || { cat build/log/$*.export.log; exit 1; }
	@grep '^cell ' build/log/$*.export.log
	@if [ -f build/mag/$*.extra ]; then $(PYTHON) lib/extra.py build/gds/$*.gds build/mag/$*.extra || exit 1; fi
	@if [ -f build/mag/$*.fill ]; then $(PYTHON) lib/fill.py build/gds/$*.gds build/mag/$*.fill || exit 1; fi

# Write the parametric spiral model and each spiral's table
build/models/inductor2.spice: sizing/inductor.tcl $(SPIRALS:%=tests/cases/%.geom) $(LIBRARY)
	@mkdir -p build/models build/log
	@echo "make: modelling inductor2"
	@tclsh sizing/inductor.tcl build/models $(SPIRALS:%=tests/cases/%.geom) >build/log/inductor2.model.log 2>&1 || { cat build/log/inductor2.model.log; exit 1; }

# Copy a cell's GDS without its turn metal, and its turns alone
#
# The drawing records each spiral it places in build/mag/NAME.spirals,
# which the cut and the assembly read.
build/extract/cut/%.gds build/extract/turns/%.gds: build/gds/%.gds build/mag/%.mag lib/cut.py checks/layout.py
	@mkdir -p build/extract/cut build/extract/turns
	@$(PYTHON) lib/cut.py $< build/mag/$*.spirals build/extract/cut/$*.gds build/extract/turns/$*.gds

# Extract a cell, its cut copy and its turns with Magic, with capacitance
build/extract/full/%.spice: build/gds/%.gds lib/extract.tcl
	@mkdir -p build/extract/full build/log
	@echo "make: extracting $* in full"
	@RANGER_CELL=$* RANGER_GDS=$< RANGER_NETLIST=$@ $(MAGIC) lib/extract.tcl </dev/null >build/log/$*.full.log 2>&1 || { cat build/log/$*.full.log; exit 1; }
	@grep '^cell ' build/log/$*.full.log

build/extract/cut/%.spice: build/extract/cut/%.gds lib/extract.tcl
	@mkdir -p build/log
	@echo "make: extracting $* without its turns"
	@RANGER_CELL=$* RANGER_GDS=$< RANGER_NETLIST=$@ $(MAGIC) lib/extract.tcl </dev/null >build/log/$*.cut.log 2>&1 || { cat build/log/$*.cut.log; exit 1; }
	@grep '^cell ' build/log/$*.cut.log

build/extract/turns/%.spice: build/extract/turns/%.gds lib/extract.tcl
	@mkdir -p build/log
	@echo "make: extracting the turns of $*"
	@RANGER_CELL=$* RANGER_GDS=$< RANGER_NETLIST=$@ $(MAGIC) lib/extract.tcl </dev/null >build/log/$*.turns.log 2>&1 || { cat build/log/$*.turns.log; exit 1; }
	@grep '^cell ' build/log/$*.turns.log

# Write a cell's netlist for signoff's extracted key
build/extracted/%.spice: build/mag/%.mag build/extract/cut/%.spice build/extract/turns/%.spice lib/assemble.tcl $(GEOMETRY) $(LIBRARY)
	@tclsh lib/assemble.tcl build/mag/$*.spirals build/extract/cut/$*.spice build/extract/cut/$*.ext build/extract/turns/$*.spice $@

# Size the divider from inductor2 at the spirals' geometry and the strap sweep
build/sizing/sizes.spice: sizing/size.tcl sizing/tank.tcl sizing/inductor.tcl sizing/passives.tcl sizing/straps.tcl runs/strapsweep.txt $(SPIRALS:%=tests/cases/%.geom) $(LIBRARY)
	@mkdir -p build/sizing build/log
	@echo "make: sizing the divider"
	@tclsh sizing/size.tcl build/sizing >build/log/sizes.log 2>&1 || { cat build/log/sizes.log; exit 1; }

# Build the trim controller for ngspice's d_cosim
#
# vlnggen runs Verilator and g++ in the working folder, and it refuses a
# folder that holds headers of an earlier run, so it starts from an empty
# one. It can end with status 0 after a failure, so the library itself
# is checked.
build/controller/trim_controller.so: controller/trim_controller.v
	@rm -rf build/controller
	@mkdir -p build/controller build/log
	@echo "make: building the trim controller for d_cosim"
	@cd build/controller && ngspice vlnggen ../../controller/trim_controller.v >../log/controller.log 2>&1 || { cat ../log/controller.log; exit 1; }
	@test -f $@ || { cat build/log/controller.log; echo "make: vlnggen wrote no $@"; exit 1; }

# Run the trim, residue, drive and oxide budgets
#
# The drive and oxide budgets read the threshold and divide runs
# recorded in runs/. The trim and residue budgets simulate, for a few
# seconds.
budgets: sizes
	@mkdir -p build/sizing
	@tclsh sizing/budgets.tcl build/sizing

# Run the project's own tests, on the built views and spiral netlists
test: views models sizes extracted full controller
	@tclsh tests/all.tcl

# Run the project's layout rules on the built cells
rules: views extracted
	@$(PYTHON) checks/shield.py --strict $(WOUND:%=--netlist build/extracted/%.spice) $(WOUND:%=build/gds/%.gds)
	@$(PYTHON) checks/inductor.py --strict $(SPIRALS:%=build/gds/%.gds) $(TILES:%=build/gds/%.gds)
	@$(PYTHON) checks/guard.py --strict $(CELLS:%=build/gds/%.gds)
	@$(PYTHON) checks/strap.py --strict $(STRAPS:%=build/gds/%.gds)

# Hold the straps of Z3 in series to half the least r_stop of the strap sweep
#
# This is the project's own strap limit, which the fault strap_one_via_margin
# runs, since signoff takes no goal as a fault's check.
strap-margin: views
	@$(PYTHON) checks/strap_margin.py $(STRAPS:%=build/gds/%.gds)

# Sign off every configuration
signoff: views sizes extracted controller
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# Copy the built LEF views over the committed ones
lef: views
	cp $(BLOCKS:%=build/lef/%.lef) lef/

# Copy the built inductor model over the committed one
commit-models: models
	cp build/models/inductor2.spice models/

commit-sizes: sizes
	cp build/sizing/sizes.spice sizing/out/

# Copy the budgets table only, since its ngspice run folders stay in build
commit-budgets: budgets
	cp build/sizing/budgets.txt sizing/out/

clean:
	rm -rf build
