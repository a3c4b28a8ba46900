# Characterisation: decks per corner, cell and run, ngspice in parallel, then Liberty and Verilog

TOP ?= .
BUILD ?= build
CELLS ?= rm_trinv_1
NETLIST_rm_trinv_1 ?= $(BUILD)/extracted/rm_trinv_1.spice
CHAR_LIMITS ?= $(TOP)/signoff/rugged_match.limits.toml
CHAR_LIBRARY ?= rugged_match
CHAR_VERILOG_CORNER ?= tt
TCLSH ?= tclsh
NGSPICE ?= ngspice

CHAR := $(TCLSH) $(TOP)/char/char.tcl --limits $(CHAR_LIMITS) --build $(BUILD)
CHAR_DECK_SOURCES := $(addprefix $(TOP)/char/,char.tcl logic.tcl corners.tcl models.tcl describe.tcl plan.tcl deck.tcl)
CHAR_RESULT_SOURCES := $(addprefix $(TOP)/char/,char.tcl results.tcl liberty.tcl describe.tcl plan.tcl)

# Netlist and LEF of a cell, each a variable of its own
char_netlist = $(or $(NETLIST_$(1)),$(BUILD)/extracted/$(1).spice)
char_lef = $(or $(LEF_$(1)),$(BUILD)/lef/$(1).lef)

# Corners and their Liberty names, from the limits file
CHAR_PAIRS := $(shell $(CHAR) --library $(CHAR_LIBRARY) corners)
ifneq ($(.SHELLSTATUS),0)
$(error char: cannot read the corners of $(CHAR_LIMITS))
endif
CHAR_CORNERS := $(foreach pair,$(CHAR_PAIRS),$(firstword $(subst :, ,$(pair))))
char_lib = $(BUILD)/lib/$(lastword $(subst :, ,$(filter $(1):%,$(CHAR_PAIRS)))).lib
CHAR_LIBS := $(foreach corner,$(CHAR_CORNERS),$(call char_lib,$(corner)))

# Runs of each cell, from its description
define char_cell_runs
CHAR_RUNS_$(1) := $$(shell $(CHAR) --cell $(1) runs)
ifneq ($$(.SHELLSTATUS),0)
$$(error char: cannot plan the runs of $(1))
endif
endef
$(foreach cell,$(CELLS),$(eval $(call char_cell_runs,$(cell))))

char_folder = $(BUILD)/char/$(1)/$(2)/$(3)
char_results = $(foreach cell,$(CELLS),$(foreach run,$(CHAR_RUNS_$(cell)),$(call char_folder,$(1),$(cell),$(run))/results.txt))

# The netlist's path is kept in a file that changes with it, so that switching netlists remakes the decks
define char_netlist_record
$(BUILD)/char/$(1).netlist: char-netlist-path
	@mkdir -p $$(@D)
	@echo '$(call char_netlist,$(1))' | cmp -s - $$@ || echo '$(call char_netlist,$(1))' > $$@
endef
$(foreach cell,$(CELLS),$(eval $(call char_netlist_record,$(cell))))

.PHONY: char-netlist-path
char-netlist-path:

# One deck and one ngspice process a folder
define char_run
$(call char_folder,$(1),$(2),$(3))/deck.sp: $(TOP)/char/cells/$(2).tcl $(CHAR_DECK_SOURCES) $(CHAR_LIMITS) $(call char_netlist,$(2)) $(BUILD)/char/$(2).netlist
	$(CHAR) --corner $(1) --cell $(2) --run $(3) --netlist $(call char_netlist,$(2)) deck

$(call char_folder,$(1),$(2),$(3))/results.txt: $(call char_folder,$(1),$(2),$(3))/deck.sp
	cd $$(@D) && rm -f results.part results.txt && $(NGSPICE) -b deck.sp > run.log 2>&1
	$(CHAR) --corner $(1) --cell $(2) --run $(3) check
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CELLS),$(foreach run,$(CHAR_RUNS_$(cell)),\
	$(eval $(call char_run,$(corner),$(cell),$(run))))))

# One Liberty file a corner
define char_liberty
$(call char_lib,$(1)): $(call char_results,$(1)) $(foreach cell,$(CELLS),$(call char_lef,$(cell)) $(TOP)/char/cells/$(cell).tcl) $(CHAR_RESULT_SOURCES)
	$(CHAR) --library $(CHAR_LIBRARY) --corner $(1) --cells "$(CELLS)" \
		--lef "$(foreach cell,$(CELLS),$(cell) $(call char_lef,$(cell)))" --out $$@ liberty
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call char_liberty,$(corner))))

# Verilog models from the typical Liberty
CHAR_VERILOG := $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v)
$(BUILD)/verilog/%.v: $(call char_lib,$(CHAR_VERILOG_CORNER)) $(TOP)/char/cells/%.tcl $(addprefix $(TOP)/char/,verilog.tcl liberty.tcl logic.tcl describe.tcl)
	$(TCLSH) $(TOP)/char/verilog.tcl --liberty $< --cell $* --out $@

.PHONY: char
char: $(CHAR_LIBS) $(CHAR_VERILOG)
