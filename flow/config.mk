# rm_cam on sky130hd: the soft word and two compact words

export DESIGN_NAME = rm_cam
export PLATFORM = sky130hd

RM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
RM_ROOT := $(abspath $(RM_FLOW)/..)
RM_CELLS := rm_dice rm_trinv_1 rm_group1 rm_group2 rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2
export RM_TRACKS = $(RM_ROOT)/tech/tracks.tcl

# structural netlist, taken through synthesis unchanged
export SYNTH_NETLIST_FILES = $(RM_ROOT)/flow/rm_cam.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(RM_FLOW)/constraint.sdc

# the library's views beside the kit's
export ADDITIONAL_LEFS = $(RM_CELLS:%=$(RM_ROOT)/lef/%.lef)
export ADDITIONAL_LIBS = $(RM_ROOT)/lib/rugged_match__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(RM_CELLS:%=$(RM_ROOT)/build/gds/%.gds)

# floorplan, in um on the site grid
export DIE_AREA = 0 0 124.2 62.56
export CORE_AREA = 10.12 10.88 114.08 51.68
# Spread wide for the router: at 0.45 the detailed route took 88 s on 8
# threads, at 0.30 18 s on 4
export PLACE_DENSITY = 0.30

export PRE_FLOORPLAN_TCL = $(RM_FLOW)/keep.tcl
export POST_FLOORPLAN_TCL = $(RM_FLOW)/release.tcl
export POST_TAPCELL_TCL = $(RM_FLOW)/place_word.tcl
export PDN_TCL = $(RM_FLOW)/pdn.tcl

# The resizer's own choice of port buffer is the delay cell clkdlybuf4s50_1
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
