MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PACKAGE = $(wildcard tcl/slabias/*.tcl)
PRIMITIVES = $(basename $(notdir $(shell grep -L '^generator abutment' cells/*.dict)))
ABUTMENTS = $(basename $(notdir $(shell grep -l '^generator abutment' cells/*.dict)))
CONFIGS = primitives

.PHONY: all cells test unit signoff clean
.DELETE_ON_ERROR:

all: cells

cells: $(PRIMITIVES:%=build/mag/%.mag) $(ABUTMENTS:%=build/mag/%.mag)

build/mag/%.mag: cells/%.dict $(PACKAGE) layout/build_cell.tcl
	@mkdir -p build/log
	SLABIAS_CELL=$* $(MAGIC) layout/build_cell.tcl > build/log/$*.log 2>&1 || { tail -5 build/log/$*.log; exit 1; }

# an abutment needs its primitives drawn first
$(ABUTMENTS:%=build/mag/%.mag): $(PRIMITIVES:%=build/mag/%.mag)

build/spice/%.spice: build/mag/%.mag ;

test: unit signoff

unit: cells
	tclsh tests/all.tcl

signoff: cells
	@mkdir -p build/results
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/results/$$config.txt 2>&1; \
		tail -n 40 build/results/$$config.txt; \
	done

clean:
	rm -rf build
