MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PACKAGE = $(wildcard tcl/slabias/*.tcl)
PRIMITIVES = $(basename $(notdir $(shell grep -L '^generator abutment' cells/*.dict)))
ABUTMENTS = $(basename $(notdir $(shell grep -l '^generator abutment' cells/*.dict)))
DEVICELESS = $(basename $(notdir $(shell grep -l -E '^generator (guard_ring|tap_strip)' cells/*.dict)))
MATCHED = $(basename $(notdir $(shell grep -l '^matched' cells/*.dict)))
RINGED = $(basename $(notdir $(shell grep -L '^generator tap_strip' cells/*.dict)))

# a fault's command narrows these to the cell that it touches
CENTROID_CELLS = $(MATCHED)
NET_CELLS = $(DEVICELESS)
RING_CELLS = $(RINGED)
CONFIGS = primitives

.PHONY: all cells test unit checks centroid nets ring sizing sizing-reference sizing-case study signoff clean
.DELETE_ON_ERROR:

all: cells

cells: $(PRIMITIVES:%=build/mag/%.mag) $(ABUTMENTS:%=build/mag/%.mag)

build/mag/%.mag: cells/%.dict $(PACKAGE) layout/build_cell.tcl
	@mkdir -p build/log
	SLABIAS_CELL=$* $(MAGIC) layout/build_cell.tcl > build/log/$*.log 2>&1 || { tail -5 build/log/$*.log; exit 1; }

# an abutment needs its primitives drawn first
$(ABUTMENTS:%=build/mag/%.mag): $(PRIMITIVES:%=build/mag/%.mag)

build/spice/%.spice build/xschem/%.sym: build/mag/%.mag ;

test: unit checks sizing signoff

unit: cells
	tclsh tests/all.tcl

# extraction of the cells in $(1) into the folder $(2)
define extract
	@rm -rf $(2) && mkdir -p $(2) build/log
	@SLABIAS_CELLS="$(1)" SLABIAS_MAG=build/mag SLABIAS_EXT=$(2) $(MAGIC) checks/cell_views.tcl \
		> $(2).log 2>&1 || { tail -5 $(2).log; exit 1; }
endef

# own checks; each prints a line per cell
checks: centroid nets ring

centroid: $(CENTROID_CELLS:%=build/mag/%.mag)
	$(call extract,$(CENTROID_CELLS),build/checks/centroid)
	@tclsh checks/centroid.tcl build/checks/centroid $(CENTROID_CELLS)

nets: $(NET_CELLS:%=build/mag/%.mag)
	$(call extract,$(NET_CELLS),build/checks/nets)
	@tclsh checks/one_net.tcl build/checks/nets $(NET_CELLS)

ring: $(RING_CELLS:%=build/mag/%.mag)
	@test -n "$(PYTHON_EXE)" || { echo "ring: PYTHON_EXE is not set"; exit 1; }
	@rm -rf build/checks/ring && mkdir -p build/checks/ring
	@SLABIAS_CELLS="$(RING_CELLS)" SLABIAS_MAG=build/mag SLABIAS_GDS=build/checks/ring \
		$(MAGIC) checks/cell_views.tcl > build/checks/ring.log 2>&1 \
		|| { tail -5 build/checks/ring.log; exit 1; }
	@$(PYTHON_EXE) checks/ring.py build/checks/ring $(RING_CELLS)

# sizing in ngspice: the reference's coefficients, relation (16) and the
# slope check, and one case of the study; `make study` runs all of them
SIZING = tclsh sizing/main.tcl
STUDY_CASES = $(shell tclsh sizing/cases.tcl)
STUDY_CI = case05

sizing: sizing-reference sizing-case

sizing-reference:
	@mkdir -p build/sizing
	$(SIZING) reference build/sizing/reference

sizing-case:
	@mkdir -p build/sizing/ci
	$(SIZING) case $(STUDY_CI) build/sizing/ci

study: $(STUDY_CASES:%=build/study/%.result)
	$(SIZING) report build/study doc/sizing_study.rst

build/study/%.result: $(wildcard sizing/*.tcl) tcl/slabias/resistor.tcl
	@mkdir -p build/study
	$(SIZING) case $* build/study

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
