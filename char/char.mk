# Characterisation: decks per corner, cell and run, ngspice in parallel, then Liberty and Verilog

TOP ?= .
BUILD ?= build
CELLS ?= rm_dice rm_trinv_1 rm_group1 rm_group2 rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2
CHAR_CELLS ?= $(CELLS)
NETLIST_rm_trinv_1 ?= $(BUILD)/extracted/rm_trinv_1.spice
CHAR_LIMITS ?= $(TOP)/signoff/rugged_match.limits.toml
CHAR_LIBRARY ?= rugged_match
CHAR_VERILOG_CORNER ?= tt
TCLSH ?= tclsh
NGSPICE ?= ngspice

CHAR := $(TCLSH) $(TOP)/char/char.tcl --limits $(CHAR_LIMITS) --build $(BUILD)
CHAR_DECK_SOURCES := $(addprefix $(TOP)/char/,char.tcl logic.tcl corners.tcl models.tcl describe.tcl plan.tcl deck.tcl latch.tcl results.tcl)
CHAR_RESULT_SOURCES := $(addprefix $(TOP)/char/,char.tcl results.tcl liberty.tcl describe.tcl plan.tcl latch.tcl)

# Netlist and LEF of a cell, each a variable of its own. SIZE_<cell>="WIDTH HEIGHT" in um
# stands in for the LEF's area until the layout exists, and only when given.
char_netlist = $(or $(NETLIST_$(1)),$(BUILD)/extracted/$(1).spice)
char_lef = $(or $(LEF_$(1)),$(BUILD)/lef/$(1).lef)
char_area = $(if $(SIZE_$(1)),,$(call char_lef,$(1)))

# Corners and their Liberty names, from the limits file
CHAR_PAIRS := $(shell $(CHAR) --library $(CHAR_LIBRARY) corners)
ifneq ($(.SHELLSTATUS),0)
$(error char: cannot read the corners of $(CHAR_LIMITS))
endif
CHAR_CORNERS := $(foreach pair,$(CHAR_PAIRS),$(firstword $(subst :, ,$(pair))))
char_lib = $(BUILD)/lib/$(lastword $(subst :, ,$(filter $(1):%,$(CHAR_PAIRS)))).lib
CHAR_LIBS := $(foreach corner,$(CHAR_CORNERS),$(call char_lib,$(corner)))

# Runs of each cell, from its description, as NAME or NAME:RUN where it takes another run's results
define char_cell_runs
CHAR_PLAN_$(1) := $$(shell $(CHAR) --cell $(1) runs)
ifneq ($$(.SHELLSTATUS),0)
$$(error char: cannot plan the runs of $(1))
endif
CHAR_RUNS_$(1) := $$(foreach entry,$$(CHAR_PLAN_$(1)),$$(firstword $$(subst :, ,$$(entry))))
endef
$(foreach cell,$(CHAR_CELLS),$(eval $(call char_cell_runs,$(cell))))

char_folder = $(BUILD)/char/$(1)/$(2)/$(3)
char_results = $(foreach cell,$(CHAR_CELLS),$(foreach run,$(CHAR_RUNS_$(cell)),$(call char_folder,$(1),$(cell),$(run))/results.txt))
char_after = $(foreach entry,$(filter $(2):%,$(CHAR_PLAN_$(1))),$(word 2,$(subst :, ,$(entry))))

# The netlist's path is kept in a file that changes with it, so that switching netlists remakes the decks
define char_netlist_record
$(BUILD)/char/$(1).netlist: char-netlist-path
	@mkdir -p $$(@D)
	@echo '$(call char_netlist,$(1))' | cmp -s - $$@ || echo '$(call char_netlist,$(1))' > $$@
endef
$(foreach cell,$(CHAR_CELLS),$(eval $(call char_netlist_record,$(cell))))

.PHONY: char-netlist-path
char-netlist-path:

# One deck and one ngspice process a folder
define char_run
$(call char_folder,$(1),$(2),$(3))/deck.sp: $(TOP)/char/cells/$(2).tcl $(CHAR_DECK_SOURCES) $(CHAR_LIMITS) $(call char_netlist,$(2)) $(BUILD)/char/$(2).netlist \
		$(foreach after,$(call char_after,$(2),$(3)),$(call char_folder,$(1),$(2),$(after))/results.txt)
	$(CHAR) --corner $(1) --cell $(2) --run $(3) --netlist $(call char_netlist,$(2)) deck

$(call char_folder,$(1),$(2),$(3))/results.txt: $(call char_folder,$(1),$(2),$(3))/deck.sp
	cd $$(@D) && rm -f results.part results.txt && $(NGSPICE) -b deck.sp > run.log 2>&1
	$(CHAR) --corner $(1) --cell $(2) --run $(3) check
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(foreach run,$(CHAR_RUNS_$(cell)),\
	$(eval $(call char_run,$(corner),$(cell),$(run))))))

# One Liberty file a corner
define char_liberty
$(call char_lib,$(1)): $(call char_results,$(1)) $(foreach cell,$(CHAR_CELLS),$(call char_area,$(cell)) $(TOP)/char/cells/$(cell).tcl) $(CHAR_RESULT_SOURCES)
	$(CHAR) --library $(CHAR_LIBRARY) --corner $(1) --cells "$(CHAR_CELLS)" \
		--lef "$(foreach cell,$(CHAR_CELLS),$(if $(SIZE_$(cell)),,$(cell) $(call char_lef,$(cell))))" \
		$(if $(strip $(foreach cell,$(CHAR_CELLS),$(SIZE_$(cell)))),--size "$(foreach cell,$(CHAR_CELLS),$(if $(SIZE_$(cell)),$(cell) {$(SIZE_$(cell))}))") \
		--out $$@ liberty
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call char_liberty,$(corner))))

# Verilog models from the typical Liberty
CHAR_VERILOG := $(foreach cell,$(CHAR_CELLS),$(BUILD)/verilog/$(cell).v)
$(BUILD)/verilog/%.v: $(call char_lib,$(CHAR_VERILOG_CORNER)) $(TOP)/char/cells/%.tcl $(addprefix $(TOP)/char/,verilog.tcl liberty.tcl logic.tcl describe.tcl)
	$(TCLSH) $(TOP)/char/verilog.tcl --liberty $< --cell $* --out $@

.PHONY: char
char: $(CHAR_LIBS) $(CHAR_VERILOG)
