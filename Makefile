# Ranger-halve build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The machine's PDK names another kit, so every tool run here is told this one
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
LIBRARY := $(wildcard lib/*.tcl)
CONFIGS := primitives

.PHONY: all views test signoff lef clean
.SECONDARY:

# Build every view
all: views
	@echo "make: built $(words $(CELLS)) cells: $(CELLS)"

views: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

# Draw a cell from its geometry file
build/mag/%.mag: cells/%.tcl tests/cases/%.geom $(LIBRARY)
	@mkdir -p build/log build/mag
	@echo "make: drawing $*"
	@$(MAGIC) $< </dev/null >build/log/$*.draw.log 2>&1 || { cat build/log/$*.draw.log; exit 1; }
	@grep '^cell ' build/log/$*.draw.log

# Write its GDS and LEF
build/gds/%.gds build/lef/%.lef: build/mag/%.mag lib/export.tcl
	@echo "make: exporting $*"
	@RANGER_CELL=$* $(MAGIC) lib/export.tcl </dev/null >build/log/$*.export.log 2>&1 || { cat build/log/$*.export.log; exit 1; }
	@grep '^cell ' build/log/$*.export.log

# Run the project's own tests
test:
	@tclsh tests/all.tcl

# Sign off every configuration
signoff: views
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# Copy the built LEF views over the committed ones
lef: views
	cp $(CELLS:%=build/lef/%.lef) lef/

clean:
	rm -rf build
