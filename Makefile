MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PACKAGE = $(wildcard tcl/slabias/*.tcl)
PRIMITIVES = $(basename $(notdir $(shell grep -L '^generator abutment' cells/*.dict)))
ABUTMENTS = $(basename $(notdir $(shell grep -l '^generator abutment' cells/*.dict)))
DEVICELESS = $(basename $(notdir $(shell grep -l -E '^generator (guard_ring|tap_strip)' cells/*.dict)))
MATCHED = $(basename $(notdir $(shell grep -l '^matched' cells/*.dict)))
RINGED = $(basename $(notdir $(shell grep -L '^generator tap_strip' cells/*.dict)))
BLOCKS = $(basename $(notdir $(wildcard xschem/*.sch)))

# primitives placed in a block
placed = $(sort $(filter $(PRIMITIVES),$(shell sed -n 's/^C {\([^}]*\)\.sym}.*/\1/p' xschem/$(1).sch)))

# a fault's command narrows these to the cell that it touches
CENTROID_CELLS = $(MATCHED)
NET_CELLS = $(DEVICELESS)
RING_CELLS = $(RINGED)
CONFIGS = primitives tcrs

# .ci/run counts the lines "NAME CELL: pass" and "NAME CELL: FAIL" of these
CHECKS = centroid one_net ring no_xhigh

# every target but clean needs the kit, and Magic without it loads a
# default tech and fails on the first layer it does not know
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(MAGICRC)),)
$(error $(if $(PDK_ROOT),PDK_ROOT=$(PDK_ROOT) holds no sky130A/libs.tech/magic/sky130A.magicrc,PDK_ROOT is not set); it must name the folder that holds the sky130A kit)
endif
endif

# a Magic log's error line
failure = { grep '^error: ' $(1) || tail -5 $(1); exit 1; }

.PHONY: all cells blocks test unit checks $(CHECKS) mc characterise characterise-devices characterise-startup characterise-stack crossings design-rows attempts attempts-nodes attempts-unsolved doc-tcrs doc-devices sizing sizing-reference sizing-case study signoff clean
.DELETE_ON_ERROR:

all: cells blocks

cells: $(PRIMITIVES:%=build/mag/%.mag) $(ABUTMENTS:%=build/mag/%.mag)

blocks: $(BLOCKS:%=build/spice/%.spice)

# one Magic run writes all three views, so a missing one redraws the cell
build/mag/%.mag build/spice/%.spice build/xschem/%.sym: cells/%.dict $(PACKAGE) layout/build_cell.tcl
	@mkdir -p build/log
	@echo "magic: $*"
	@SLABIAS_CELL=$* $(MAGIC) layout/build_cell.tcl > build/log/$*.log 2>&1 || $(call failure,build/log/$*.log)

$(ABUTMENTS:%=build/mag/%.mag): $(PRIMITIVES:%=build/mag/%.mag)

# xschem exits 0 without a netlist, and with a symbol that it cannot find
# it writes a comment in place of the instance
.SECONDEXPANSION:
$(BLOCKS:%=build/spice/%.spice): build/spice/%.spice: xschem/%.sch xschem/xschemrc \
		$$(foreach cell,$$(call placed,$$*),build/xschem/$$(cell).sym build/spice/$$(cell).spice)
	@mkdir -p build/log build/xschem/netlist $(HOME)/.xschem
	@echo "xschem: $*"
	@rm -f $@ build/xschem/netlist/$*.spice
	@xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build/xschem/netlist --netlist_filename $*.spice $< > build/log/$*.xschem.log 2>&1 \
		|| $(call failure,build/log/$*.xschem.log)
	@test -s build/xschem/netlist/$*.spice || { echo "xschem wrote no netlist for $*"; tail -5 build/log/$*.xschem.log; exit 1; }
	@if grep -q 'IS MISSING' build/xschem/netlist/$*.spice; then \
		sed -n -E '/IS MISSING/{s/^\*+ *([^ ]+) +- +([^ ]+) +IS MISSING.*/error: $* places \1 as symbol \2, which xschem cannot find/;p}' \
			build/xschem/netlist/$*.spice; exit 1; fi
	@cat build/xschem/netlist/$*.spice $(foreach cell,$(call placed,$*),build/spice/$(cell).spice) > $@

test: unit checks sizing signoff

unit: cells blocks
	tclsh tests/all.tcl

# extract cells $(1) into folder $(2)
define extract
	@rm -rf $(2) && mkdir -p $(2) build/log
	@SLABIAS_CELLS="$(1)" SLABIAS_MAG=build/mag SLABIAS_EXT=$(2) $(MAGIC) checks/cell_views.tcl \
		> $(2).log 2>&1 || $(call failure,$(2).log)
endef

checks: $(CHECKS)

centroid: $(CENTROID_CELLS:%=build/mag/%.mag)
	$(call extract,$(CENTROID_CELLS),build/checks/centroid)
	@tclsh checks/centroid.tcl build/checks/centroid $(CENTROID_CELLS)

one_net: $(NET_CELLS:%=build/mag/%.mag)
	$(call extract,$(NET_CELLS),build/checks/nets)
	@tclsh checks/one_net.tcl build/checks/nets $(NET_CELLS)

ring: $(RING_CELLS:%=build/mag/%.mag)
	@test -n "$(PYTHON_EXE)" || { echo "ring: PYTHON_EXE is not set"; exit 1; }
	@rm -rf build/checks/ring && mkdir -p build/checks/ring
	@SLABIAS_CELLS="$(RING_CELLS)" SLABIAS_MAG=build/mag SLABIAS_GDS=build/checks/ring \
		$(MAGIC) checks/cell_views.tcl > build/checks/ring.log 2>&1 \
		|| $(call failure,build/checks/ring.log)
	@$(PYTHON_EXE) checks/ring.py build/checks/ring $(RING_CELLS)

no_xhigh: build/spice/tcrs.spice
	@tclsh checks/no_xhigh.tcl build/spice/tcrs.spice tcrs

# sizing reference and one study case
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

# every configuration runs whole, each in its own folder, and a FAIL or
# ERROR fails the target once all have run; the commit is kept in the run's
# folder, which the next run empties
signoff: cells blocks
	@mkdir -p build/results
	@status=0; for config in $(CONFIGS); do \
		commit=$$(git describe --always --dirty 2>/dev/null || echo unknown); \
		signoff run signoff/$$config.toml > build/results/$$config.txt 2>&1 || status=1; \
		if [ -d build/signoff/$$config ]; then echo $$commit > build/signoff/$$config/commit; fi; \
		cat build/results/$$config.txt; \
	done; exit $$status

# manual figures that no row holds
mc: blocks
	signoff sim signoff/tcrs.toml temp --corner tt --samples 300 -j 2

characterise: blocks
	signoff sim benches/characterise/tcrs.toml operating_point --schematic --samples 0 -j 2 --at temp=0,27,100
	signoff sim benches/characterise/tcrs.toml startup_current --schematic --samples 0 -j 2 --at temp=0,27,100
	signoff sim benches/characterise/resistors.toml resistor_types --schematic --corner tt --samples 0 -j 1

# the reference's new devices on their extracted cells at tt, ss and ff,
# with the commit kept beside the runs
DEVICE_CELLS = tcrs_m2_nvt tcrs_r1_ndhv tcrs_r1
DEVICE_RUNS = build/characterise/devices

characterise-devices: $(DEVICE_CELLS:%=build/mag/%.mag)
	@rm -rf $(DEVICE_RUNS) && mkdir -p $(DEVICE_RUNS)
	@git describe --always --dirty > $(DEVICE_RUNS)/commit 2>/dev/null || echo unknown > $(DEVICE_RUNS)/commit
	@for corner in tt ss ff; do \
		signoff sim benches/characterise/devices.toml native --corner $$corner --at temp=0,27,100 -j 2 \
			--out $(DEVICE_RUNS)/native_$$corner || exit 1; \
		signoff sim benches/characterise/devices.toml diffusion --corner $$corner -j 1 \
			--out $(DEVICE_RUNS)/diffusion_$$corner || exit 1; \
	done

# the reference with its diffusion sheet from one resistor corner file of
# the kit and its poly sheet from the other, at tt, ss and ff, beside the
# plain resistor corners; every point runs before a fault fails the target
KIT_PARAMETERS = $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
CROSSINGS = build/crossings
CROSSINGS_NETLIST = build/spice/tcrs.spice

crossings: blocks $(CROSSINGS_NETLIST)
	@rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)/sheets
	@git describe --always --dirty > $(CROSSINGS)/commit 2>/dev/null || echo unknown > $(CROSSINGS)/commit
	@echo $(CROSSINGS_NETLIST) > $(CROSSINGS)/netlist
	@for side in high low; do \
		grep '^\.param sw_rdn ' $(KIT_PARAMETERS)/parameters_res_$$side.spice > $(CROSSINGS)/sheets/diffusion_$$side.spice; \
		test "$$(wc -l < $(CROSSINGS)/sheets/diffusion_$$side.spice)" -eq 1 \
			|| { echo "crossings: parameters_res_$$side.spice of the kit gives sw_rdn other than once"; exit 1; }; \
	done
	@status=0; for process in tt ss ff; do \
		for diffusion in high low; do for poly in high low; do \
			point=$${process}_nd_$${diffusion}_po_$$poly; \
			signoff sim benches/characterise/crossings.toml temp segments --corner $${process}_po_$$poly \
				-D diffusion=$$diffusion -D netlist=$(CROSSINGS_NETLIST) --schematic -j 1 --out $(CROSSINGS)/$$point \
				> $(CROSSINGS)/$$point.log 2>&1 \
				|| { tail -5 $(CROSSINGS)/$$point.log; status=1; }; \
		done; done; \
	done; \
	tclsh benches/characterise/crossings.tcl $(CROSSINGS) signoff/tcrs.limits.toml \
		> $(CROSSINGS)/table.md || status=1; \
	cat $(CROSSINGS)/table.md; exit $$status

# the specification's rows and the least voltage on the schematic netlist
# DESIGN_NETLIST, so that a candidate runs beside the present design
DESIGN_NETLIST = build/spice/tcrs.spice
DESIGN_RUNS = build/designs/rows

design-rows: blocks $(DESIGN_NETLIST)
	@rm -rf $(DESIGN_RUNS) && mkdir -p $(DESIGN_RUNS)
	@git describe --always --dirty > $(DESIGN_RUNS)/commit 2>/dev/null || echo unknown > $(DESIGN_RUNS)/commit
	@status=0; for bench in temp line load startup; do \
		signoff sim benches/characterise/designs.toml $$bench -D netlist=$(DESIGN_NETLIST) --schematic -j 1 \
			--out $(DESIGN_RUNS)/$$bench > $(DESIGN_RUNS)/$$bench.log 2>&1 \
			|| { tail -5 $(DESIGN_RUNS)/$$bench.log; status=1; }; \
		grep '^row ' $(DESIGN_RUNS)/$$bench.log; \
	done; \
	tclsh benches/characterise/least_voltage.tcl $(DESIGN_RUNS)/line/spec/line signoff/tcrs.limits.toml || status=1; \
	exit $$status

# a candidate netlist: the reference's schematic netlist with the cells of
# benches/characterise/NAME/ in place of its own (make crossings
# CROSSINGS_NETLIST=build/designs/mixed_r3.spice CROSSINGS=build/crossings_mixed_r3)
build/designs/%.spice: build/spice/tcrs.spice benches/characterise/candidate.tcl $$(wildcard benches/characterise/%/*)
	@mkdir -p build/designs
	tclsh benches/characterise/candidate.tcl build/spice/tcrs.spice benches/characterise/$* $@

# the start-up's sizing run over stack lengths, its started-state current,
# and the core without its stack; a failed run fails the target once the
# tables have been tried
STARTUP_RUNS = build/characterise/startup
STACK_LENGTHS = 20 40 60 80 100 120 140 160 180 200
STARTUP_SIM = signoff sim --schematic --samples 0 -j 2
STARTUP_TABLES = tclsh benches/characterise/startup_tables.tcl

characterise-startup: build/spice/tcrs.spice
	@rm -rf $(STARTUP_RUNS) && mkdir -p $(STARTUP_RUNS)
	@git describe --always --dirty > $(STARTUP_RUNS)/commit 2>/dev/null || echo unknown > $(STARTUP_RUNS)/commit
	tclsh benches/characterise/netlists.tcl build/spice/tcrs.spice $(STARTUP_RUNS)/netlists \
		$(STACK_LENGTHS:%=loaded_l%) bare probe
	@corners=$$($(STARTUP_TABLES) corners signoff/tcrs.limits.toml) || exit 1; status=0; \
	for length in $(STACK_LENGTHS); do \
		echo "sizing run: diodes of 0.42/$$length"; \
		$(STARTUP_SIM) benches/characterise/variants.toml held_off startup_current -D variant=loaded_l$$length \
			--corner $$corners --at vdd=3.3 --at temp=0 --out $(STARTUP_RUNS)/sizing_l$$length \
			> $(STARTUP_RUNS)/sizing_l$$length.txt 2>&1 || status=1; \
	done; \
	echo "started-state current"; \
	$(STARTUP_SIM) benches/characterise/tcrs.toml startup_current --corner $$corners --at vdd=5.0 --at temp=100 \
		--out $(STARTUP_RUNS)/started > $(STARTUP_RUNS)/started.txt 2>&1 || status=1; \
	echo "zero probe"; \
	$(STARTUP_SIM) benches/characterise/zero_probe.toml zero_probe --corner $$corners --at vdd=3.3,5.0 --at temp=0,27,100 \
		--out $(STARTUP_RUNS)/zero > $(STARTUP_RUNS)/zero.txt 2>&1 || status=1; \
	echo "held-off run without the stack"; \
	$(STARTUP_SIM) benches/characterise/variants.toml held_off -D variant=bare --corner $$corners --at vdd=3.3,5.0 --at temp=0,27,100 \
		--out $(STARTUP_RUNS)/bare > $(STARTUP_RUNS)/bare.txt 2>&1 || status=1; \
	$(STARTUP_TABLES) tables $(STARTUP_RUNS) signoff/tcrs.limits.toml || status=1; \
	exit $$status

# the sign-off's rows, the held-off sizing run and the started-state current
# of a copy with another start-up stack: stack_lLENGTH (diodes LENGTH um long)
# or segments_COUNT (each diode as COUNT tcrs_su in series); the copy's name
# has no pending rows, so its layout rows fail and the verdict is not this
# target's status
STACK_VARIANT = segments_4
STACK_RUNS = build/characterise/stack_$(STACK_VARIANT)

characterise-stack: build/spice/tcrs.spice
	@rm -rf $(STACK_RUNS) && mkdir -p $(STACK_RUNS)
	@git describe --always --dirty > $(STACK_RUNS)/commit 2>/dev/null || echo unknown > $(STACK_RUNS)/commit
	tclsh benches/characterise/netlists.tcl build/spice/tcrs.spice $(STACK_RUNS)/netlists \
		$(STACK_VARIANT) loaded_$(STACK_VARIANT)
	-signoff run benches/characterise/stack.toml -D variant=$(STACK_VARIANT) -D netlists=$(STACK_RUNS)/netlists \
		-j 2 --only spec --out $(STACK_RUNS)/signoff
	@test -s $(STACK_RUNS)/signoff/spec/table.md || { echo "characterise-stack: the sign-off run wrote no table"; exit 1; }
	@cat $(STACK_RUNS)/signoff/spec/table.md
	@corners=$$($(STARTUP_TABLES) corners signoff/tcrs.limits.toml) || exit 1; \
	$(STARTUP_SIM) benches/characterise/variants.toml held_off -D variant=loaded_$(STACK_VARIANT) \
		-D netlists=$(STACK_RUNS)/netlists --corner $$corners --at vdd=3.3 --at temp=0 --out $(STACK_RUNS)/sizing \
		&& $(STARTUP_SIM) benches/characterise/variants.toml startup_current -D variant=$(STACK_VARIANT) \
		-D netlists=$(STACK_RUNS)/netlists --corner $$corners --at vdd=5.0 --at temp=100 --out $(STACK_RUNS)/started \
		&& $(STARTUP_SIM) benches/characterise/tcrs.toml stack_alone --corner $$corners --at vdd=3.3 --at temp=0 \
		--out $(STACK_RUNS)/stack_alone

# tables of doc/devices.rst
doc-devices:
	@test -s $(DEVICE_RUNS)/commit || { echo "doc-devices: $(DEVICE_RUNS) holds no run of make characterise-devices"; exit 1; }
	tclsh benches/device_table.tcl $(DEVICE_RUNS) doc/devices.rst $$(cat $(DEVICE_RUNS)/commit) \
		$$(date -r $(DEVICE_RUNS)/commit +%F)

# the reference's attempts toward 0.1 %, each solved for 10 uA and zero
# slope at 50 C and run through the specification's rows; signoff's exit 1
# is the expected FAIL of the layout rows, and the table judges its report
ATTEMPTS = adopted diffusion wide_m4 wide_m34 native_m1
UNSOLVED = wide_m1 native_m1_su3
ATTEMPT = tclsh benches/characterise/attempts/attempt.tcl

# make would drop the candidates as intermediate files
.SECONDARY: $(ATTEMPTS:%=build/attempts/%/tcrs.spice)

attempts: $(ATTEMPTS:%=build/attempts/%/signoff/report.json) $(ATTEMPTS:%=build/attempts/%/current.txt) \
		benches/characterise/attempts/table.tcl
	@git describe --always --dirty > build/attempts/commit 2>/dev/null || echo unknown > build/attempts/commit
	tclsh benches/characterise/attempts/table.tcl build/attempts $(ATTEMPTS)

build/attempts/%/tcrs.spice: benches/characterise/attempts/%.attempt benches/characterise/attempts/attempt.tcl \
		build/spice/tcrs.spice
	@mkdir -p build/attempts/$*
	$(ATTEMPT) candidate $< build/spice/tcrs.spice build/attempts/$* > build/attempts/$*/candidate.log 2>&1 \
		|| { tail -5 build/attempts/$*/candidate.log; exit 1; }

build/attempts/%/signoff/report.json: build/attempts/%/tcrs.spice benches/characterise/attempts/attempts.toml
	@rm -rf build/attempts/$*/signoff
	@signoff run benches/characterise/attempts/attempts.toml -D variant=$* -j 1 --out build/attempts/$*/signoff \
		> build/attempts/$*/signoff.txt 2>&1; status=$$?; tail -n 1 build/attempts/$*/signoff.txt; \
		if [ $$status -gt 1 ] || [ ! -s $@ ]; then echo "attempts: signoff did not judge $*"; exit 1; fi

# the start-up stack's current in the started state, at every corner
build/attempts/%/current.txt: build/attempts/%/tcrs.spice benches/characterise/attempts/current.toml \
		benches/characterise/startup_current.sp
	signoff sim benches/characterise/attempts/current.toml startup_current -D variant=$* --schematic --samples 0 \
		-j 1 --at temp=0,27,100 --out build/attempts/$*/current > $@.new 2>&1 || { tail -n 5 $@.new; exit 1; }
	@mv $@.new $@

# attempts whose solver finds no zero slope at 10 uA; the log of each is
# kept, and an attempt that solves or fails otherwise fails the target
attempts-unsolved: build/spice/tcrs.spice
	@for name in $(UNSOLVED); do \
		mkdir -p build/attempts/$$name; \
		if $(ATTEMPT) candidate benches/characterise/attempts/$$name.attempt build/spice/tcrs.spice build/attempts/$$name \
			> build/attempts/$$name/candidate.log 2>&1; then echo "$$name solves; list it in ATTEMPTS"; exit 1; fi; \
		grep -q '^attempt: no solution within 12 steps' build/attempts/$$name/candidate.log \
			|| { tail -n 5 build/attempts/$$name/candidate.log; exit 1; }; \
		echo "$$name: no solution, last $$(grep '^step' build/attempts/$$name/candidate.log | tail -n 1)"; \
	done

# V_GS1, V_DS2 and V_SG4 of each attempt at 5 V, tt and ss_low_r, 27 and
# 100 C, for the manual's headroom figures
attempts-nodes: $(ATTEMPTS:%=build/attempts/%/tcrs.spice)
	@for name in $(ATTEMPTS); do \
		signoff sim benches/characterise/attempts/nodes.toml nodes -D variant=$$name --schematic --samples 0 -j 1 \
			--corner tt,ss_low_r --at temp=27,100 --out build/attempts/$$name/nodes > build/attempts/$$name/nodes.txt 2>&1 \
			|| { tail -n 5 build/attempts/$$name/nodes.txt; exit 1; }; \
		echo $$name; grep '^nodes ' build/attempts/$$name/nodes.txt; \
	done

# corner table of doc/tcrs.rst
doc-tcrs:
	@test -s build/signoff/tcrs/commit || { echo "doc-tcrs: build/signoff/tcrs holds no run of make signoff"; exit 1; }
	tclsh benches/corner_table.tcl build/signoff/tcrs/spec/values.csv signoff/tcrs.limits.toml \
		doc/tcrs.rst $$(cat build/signoff/tcrs/commit) $$(date -r build/signoff/tcrs/commit +%F)

clean:
	rm -rf build
