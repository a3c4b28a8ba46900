# rugged-match: layouts, views and Liberty of every cell

SHELL := /bin/bash
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/rugged_match.toml
CELLS := rm_dice rm_trinv_1
JOBS ?= $(shell nproc)

.PHONY: all layouts extracted views unit check test clean
.DELETE_ON_ERROR:

all: layouts extracted char

# layouts, GDS and LEF
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: layout/%.tcl layout/paint.tcl tech/tracks.tcl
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

check:
	signoff run $(CONFIG)

# Unit tests, a whole build and a whole sign-off run. Every step runs
# even after a failure, and the test line comes last.
test:
	@status=0; mkdir -p build; \
	tclsh tests/all.tcl >build/unit.log 2>&1 || status=1; \
	cat build/unit.log; \
	$(MAKE) -j$(JOBS) all || status=1; \
	signoff run $(CONFIG) || status=1; \
	tclsh tools/unsimulated.tcl build/signoff/rugged_match/report.json rm_dice || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	tail -n 1 build/unit.log; \
	exit $$status

clean:
	rm -rf build
