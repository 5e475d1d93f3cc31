MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PACKAGE = $(wildcard tcl/slabias/*.tcl)
PRIMITIVES = $(basename $(notdir $(shell grep -L '^generator abutment' cells/*.dict)))
ABUTMENTS = $(basename $(notdir $(shell grep -l '^generator abutment' cells/*.dict)))
DEVICELESS = $(basename $(notdir $(shell grep -l -E '^generator (guard_ring|tap_strip)' cells/*.dict)))
CONFIGS = primitives

.PHONY: all cells test unit checks signoff clean
.DELETE_ON_ERROR:

all: cells

cells: $(PRIMITIVES:%=build/mag/%.mag) $(ABUTMENTS:%=build/mag/%.mag)

build/mag/%.mag: cells/%.dict $(PACKAGE) layout/build_cell.tcl
	@mkdir -p build/log
	SLABIAS_CELL=$* $(MAGIC) layout/build_cell.tcl > build/log/$*.log 2>&1 || { tail -5 build/log/$*.log; exit 1; }

# an abutment needs its primitives drawn first
$(ABUTMENTS:%=build/mag/%.mag): $(PRIMITIVES:%=build/mag/%.mag)

build/spice/%.spice: build/mag/%.mag ;

test: unit checks signoff

unit: cells
	tclsh tests/all.tcl

# own checks; each prints a line per cell
checks: cells
	@rm -rf build/checks && mkdir -p build/checks build/log
	@SLABIAS_CELLS="$(DEVICELESS)" SLABIAS_MAG=build/mag SLABIAS_EXT=build/checks/ext \
		$(MAGIC) checks/extract.tcl > build/log/checks_extract.log 2>&1 \
		|| { tail -5 build/log/checks_extract.log; exit 1; }
	tclsh checks/one_net.tcl build/checks/ext $(DEVICELESS)

# every configuration runs whole, each in its own folder; a FAIL or ERROR
# fails the target once all have run
signoff: cells
	@mkdir -p build/results
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/results/$$config.txt 2>&1 || status=1; \
		cat build/results/$$config.txt; \
	done; exit $$status

clean:
	rm -rf build
