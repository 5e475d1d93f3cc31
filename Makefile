MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PACKAGE = $(wildcard tcl/slabias/*.tcl)
PRIMITIVES = $(basename $(notdir $(shell grep -L '^generator abutment' cells/*.dict)))
ABUTMENTS = $(basename $(notdir $(shell grep -l '^generator abutment' cells/*.dict)))
DEVICELESS = $(basename $(notdir $(shell grep -l -E '^generator (guard_ring|tap_strip)' cells/*.dict)))
MATCHED = $(basename $(notdir $(shell grep -l '^matched' cells/*.dict)))
RINGED = $(basename $(notdir $(shell grep -L '^generator tap_strip' cells/*.dict)))
BLOCKS = $(basename $(notdir $(wildcard xschem/*.sch)))

# the primitives that a block schematic places
placed = $(sort $(filter $(PRIMITIVES),$(shell sed -n 's/^C {\([^}]*\)\.sym}.*/\1/p' xschem/$(1).sch)))

# a fault's command narrows these to the cell that it touches
CENTROID_CELLS = $(MATCHED)
NET_CELLS = $(DEVICELESS)
RING_CELLS = $(RINGED)
CONFIGS = primitives tcrs

# every target but clean needs the kit, and Magic without it loads a
# default tech and fails on the first layer it does not know
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(MAGICRC)),)
$(error $(if $(PDK_ROOT),PDK_ROOT=$(PDK_ROOT) holds no sky130A/libs.tech/magic/sky130A.magicrc,PDK_ROOT is not set); it must name the folder that holds the sky130A kit)
endif
endif

# the line a Magic script marks "error:", or the tail of its log
failure = { grep '^error: ' $(1) || tail -5 $(1); exit 1; }

.PHONY: all cells blocks test unit checks centroid nets ring xhigh mc characterise doc-tcrs sizing sizing-reference sizing-case study signoff clean
.DELETE_ON_ERROR:

all: cells blocks

cells: $(PRIMITIVES:%=build/mag/%.mag) $(ABUTMENTS:%=build/mag/%.mag)

blocks: $(BLOCKS:%=build/spice/%.spice)

build/mag/%.mag: cells/%.dict $(PACKAGE) layout/build_cell.tcl
	@mkdir -p build/log
	@echo "magic: $*"
	@SLABIAS_CELL=$* $(MAGIC) layout/build_cell.tcl > build/log/$*.log 2>&1 || $(call failure,build/log/$*.log)

# an abutment needs its primitives drawn first
$(ABUTMENTS:%=build/mag/%.mag): $(PRIMITIVES:%=build/mag/%.mag)

build/spice/%.spice build/xschem/%.sym: build/mag/%.mag ;

# a block's netlist is xschem's subcircuit followed by those of the
# primitives that it places; xschem can exit 0 without writing one
.SECONDEXPANSION:
$(BLOCKS:%=build/spice/%.spice): build/spice/%.spice: xschem/%.sch xschem/xschemrc \
		$$(foreach cell,$$(call placed,$$*),build/mag/$$(cell).mag)
	@mkdir -p build/log build/xschem/netlist $(HOME)/.xschem
	@echo "xschem: $*"
	@rm -f build/xschem/netlist/$*.spice
	@xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build/xschem/netlist --netlist_filename $*.spice $< > build/log/$*.xschem.log 2>&1 \
		|| $(call failure,build/log/$*.xschem.log)
	@test -s build/xschem/netlist/$*.spice || { echo "xschem wrote no netlist for $*"; tail -5 build/log/$*.xschem.log; exit 1; }
	@cat build/xschem/netlist/$*.spice $(foreach cell,$(call placed,$*),build/spice/$(cell).spice) > $@

test: unit checks sizing signoff

unit: cells blocks
	tclsh tests/all.tcl

# extraction of the cells in $(1) into the folder $(2)
define extract
	@rm -rf $(2) && mkdir -p $(2) build/log
	@SLABIAS_CELLS="$(1)" SLABIAS_MAG=build/mag SLABIAS_EXT=$(2) $(MAGIC) checks/cell_views.tcl \
		> $(2).log 2>&1 || $(call failure,$(2).log)
endef

# own checks; each prints a line per cell
checks: centroid nets ring xhigh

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
		|| $(call failure,build/checks/ring.log)
	@$(PYTHON_EXE) checks/ring.py build/checks/ring $(RING_CELLS)

# no res_xhigh_po anywhere in the reference, start-up included
xhigh: build/spice/tcrs.spice
	@tclsh checks/no_xhigh.tcl build/spice/tcrs.spice tcrs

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
	$(SIZING) check $(STUDY_CI) build/sizing/ci

study: $(STUDY_CASES:%=build/study/%.result)
	$(SIZING) report build/study doc/sizing_study.rst

build/study/%.result: $(wildcard sizing/*.tcl) tcl/slabias/resistor.tcl
	@mkdir -p build/study
	$(SIZING) case $* build/study

# every configuration runs whole, each in its own folder; a FAIL or ERROR
# fails the target once all have run
signoff: cells blocks
	@mkdir -p build/results
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/results/$$config.txt 2>&1 || status=1; \
		cat build/results/$$config.txt; \
	done; exit $$status

# the reference's schematic at tt with 300 mismatch samples, and the
# figures of its manual that no row holds
mc: blocks
	signoff sim signoff/tcrs.toml temp --corner tt --samples 300 -j 2

characterise: blocks
	signoff sim benches/characterise/tcrs.toml operating_point --schematic --samples 0 -j 2 --at temp=0,27,100
	signoff sim benches/characterise/tcrs.toml startup_current --schematic --samples 0 -j 2 --at temp=0,27,100

# the corner table of doc/tcrs.rst from the last signoff run of the
# reference, naming the commit that it ran on
doc-tcrs:
	tclsh doc/corner_table.tcl build/signoff/tcrs/spec/values.csv signoff/tcrs.limits.toml \
		doc/tcrs.rst $$(git rev-parse --short HEAD) $$(date +%F)

clean:
	rm -rf build
