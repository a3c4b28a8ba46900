# rugged-match: layouts, views and Liberty of every cell

SHELL := /bin/bash
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/rugged_match.toml
CELLS := rm_dice rm_trinv_1 rm_group1 rm_group2 rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2
JOBS ?= $(shell nproc)

.PHONY: all layouts extracted views unit rails cover access block check test clean
.DELETE_ON_ERROR:

all: layouts extracted char block

# layouts, GDS and LEF
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: layout/%.tcl layout/paint.tcl layout/dice_half.tcl layout/joint_group.tcl tech/tracks.tcl
	@test -n "$(PDK_ROOT)" || (echo "PDK_ROOT is not set" >&2; exit 1)
	@mkdir -p build/log
	CELL=$* BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) layout/make.tcl \
	    </dev/null >build/log/layout_$*.log 2>&1 || (cat build/log/layout_$*.log; exit 1)
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# the netlist that characterisation and sign-off simulate
extracted: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

include char/char.mk

# committed views, after a change that moves them
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/
	cp build/block/rm_cam.v flow/

unit:
	tclsh tests/all.tcl

# rails, wells and implant edges of every row cell against the kit's
rails: $(CELLS:%=build/gds/%.gds)
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE is not set" >&2; exit 1)
	$(PYTHON_EXE) tools/rails.py $^

# every drawn metal shape of a row cell under a PIN or OBS of its LEF
cover: $(CELLS:%=build/gds/%.gds)
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE is not set" >&2; exit 1)
	$(PYTHON_EXE) tools/lefcover.py $(foreach cell,$(CELLS),build/gds/$(cell).gds lef/$(cell).lef)

# an access point for every signal pin of every row cell in all four orientations
access:
	PIN_ACCESS_LEFS="$(CELLS:%=lef/%.lef)" openroad -exit -no_init tools/pin_access.tcl

# Routed block: OpenROAD-flow-scripts on sky130hd with our views beside the
# kit's. Each run starts from an empty work folder. The flow's steps depend on
# each other's side files, so it runs outside our job server, one step at a time.
FLOW_RESULTS = build/flow/results/sky130hd/rm_cam/base

block: build/block/6_final.odb

build/block/rm_cam.v: flow/netlist.tcl tech/tracks.tcl
	@mkdir -p build/block
	tclsh flow/netlist.tcl $@

build/block/6_final.odb: flow/rm_cam.v flow/config.mk flow/constraint.sdc flow/keep.tcl flow/release.tcl \
        flow/place_word.tcl flow/pdn.tcl tech/tracks.tcl lib/rugged_match__tt_025C_1v80.lib \
        $(CELLS:%=lef/%.lef) $(CELLS:%=build/gds/%.gds) build/block/rm_cam.v
	@test -n "$(FLOW_HOME)" || (echo "FLOW_HOME is not set" >&2; exit 1)
	@cmp -s flow/rm_cam.v build/block/rm_cam.v || (echo "flow/rm_cam.v is not the netlist that flow/netlist.tcl writes" >&2; exit 1)
	rm -rf build/flow
	@mkdir -p build/log build/block
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/flow) \
	    NUM_CORES=$(JOBS) >build/log/block.log 2>&1 || (tail -n 40 build/log/block.log; exit 1)
	cp $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def $(FLOW_RESULTS)/6_final.v \
	    $(FLOW_RESULTS)/6_final.sdc $(FLOW_RESULTS)/6_final.spef build/block/
	tclsh tools/orientations.tcl build/block/6_final.def $(CELLS)
	SEARCH_NETLIST=build/block/6_final.v SEARCH_TOP=rm_cam SEARCH_SDC=build/block/6_final.sdc \
	    SEARCH_SPEF=build/block/6_final.spef SEARCH_OUTPUTS="MATCH1 MATCH2 MATCH3" SEARCH_KEYS="IN1 IN2" \
	    SEARCH_LIBERTY="$(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib lib/rugged_match__tt_025C_1v80.lib" \
	    sta -no_init -exit tools/search_paths.tcl >build/block/search_paths.txt 2>&1 || (cat build/block/search_paths.txt; exit 1)
	grep -E '^MATCH' build/block/search_paths.txt
	cp $(FLOW_RESULTS)/6_final.odb $@

check:
	signoff run $(CONFIG)

# Unit tests, a whole build and a whole sign-off run. Every step runs
# even after a failure, and the test line comes last.
test:
	@status=0; mkdir -p build; \
	tclsh tests/all.tcl >build/unit.log 2>&1 || status=1; \
	cat build/unit.log; \
	$(MAKE) -j$(JOBS) all || status=1; \
	$(MAKE) rails || status=1; \
	$(MAKE) cover || status=1; \
	$(MAKE) access || status=1; \
	signoff run $(CONFIG) || status=1; \
	tclsh tools/unsimulated.tcl build/signoff/rugged_match/report.json rm_dice || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	tail -n 1 build/unit.log; \
	exit $$status

clean:
	rm -rf build
