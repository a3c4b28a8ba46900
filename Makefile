# rugged-match: layouts, views and Liberty of every cell

SHELL := /bin/bash
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/rugged_match.toml
CELLS := rm_dice rm_trinv_1 rm_group1 rm_group2 rm_nand4_1 rm_nor2_1
JOBS ?= $(shell nproc)

.PHONY: all layouts extracted views unit rails check test clean
.DELETE_ON_ERROR:

all: layouts extracted char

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

unit:
	tclsh tests/all.tcl

# rails, wells and implant edges of every row cell against the kit's
rails: $(CELLS:%=build/gds/%.gds)
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE is not set" >&2; exit 1)
	$(PYTHON_EXE) tools/rails.py $^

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
	signoff run $(CONFIG) || status=1; \
	tclsh tools/unsimulated.tcl build/signoff/rugged_match/report.json rm_dice || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	tail -n 1 build/unit.log; \
	exit $$status

clean:
	rm -rf build
