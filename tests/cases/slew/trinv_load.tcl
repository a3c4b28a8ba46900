# rm_trinv_1 with a slew (ns) on A and a load (pF) on Z, both set by the caller
read_verilog [file join [file dirname [info script]] trinv_load.v]
link_design trinv_load
set_input_transition $slew [get_ports A]
set_load $load [get_ports Z]
report_check_types -max_slew -violators -digits 3
