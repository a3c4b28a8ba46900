# Two three-state drivers share each match node, and the floorplan's
# dead-logic removal deletes one of them. Both are kept until the
# floorplan is written, and released then, because global connection
# leaves the supply pins of a dont_touch instance open.
set ::rm_three_state [get_cells -filter "ref_name =~ rm_group* || ref_name == rm_trinv_1" *]
if {[llength $::rm_three_state] != 48} {
    error "keep.tcl: [llength $::rm_three_state] three-state drivers, expected 48, two in each bit of three words"
}
set_dont_touch $::rm_three_state
