# Our cells against the kit's cells of the same function, at one table point (OpenSTA)
#   COMPARE_OURS=our.lib COMPARE_KIT=kit.lib COMPARE_DIR=folder sta -no_init -exit tools/kit_compare.tcl

# Each pair: our cell, its arc, the pins held and their levels; then the kit's
set pairs {
    rm_nand4_1 {A Y} {B 1 C 1 D 1}  sky130_fd_sc_hd__nand4_1 {A Y} {B 1 C 1 D 1}
    rm_nand4_2 {A Y} {B 1 C 1 D 1}  sky130_fd_sc_hd__nand4_2 {A Y} {B 1 C 1 D 1}
    rm_nor2_1 {A Y} {B 0}  sky130_fd_sc_hd__nor2_1 {A Y} {B 0}
    rm_nor2_2 {A Y} {B 0}  sky130_fd_sc_hd__nor2_2 {A Y} {B 0}
    rm_group1 {IN1 Y} {WL 0 BL1 0 nBL1 1 B 1 D 1}  sky130_fd_sc_hd__einvp_1 {A Z} {TE 1}
    rm_group2 {IN2 Y} {WL 0 BL2 0 nBL2 1 B 0 D 0}  sky130_fd_sc_hd__einvp_1 {A Z} {TE 1}
    rm_trinv_1 {A Z} {EN 1 ENB 0}  sky130_fd_sc_hd__einvp_1 {A Z} {TE 1}
}
set slew 0.12
set load 0.006

# exit 2 is a comparison that cannot run
proc give_up {message} {
    puts "kit_compare: $message"
    exit 2
}

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        give_up "$name is not set"
    }
    return [string trim $::env($name)]
}

set ours [setting COMPARE_OURS]
set kit [setting COMPARE_KIT]
set folder [setting COMPARE_DIR]
foreach path [list $ours $kit] {
    if {![file isfile $path]} {
        give_up "$path: no such file"
    }
}

# Area and leakage of a cell, read from its Liberty text; leakage in the file's unit
proc figures {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {leakage_power_unit\s*:\s*"1nW"} $text]} {
        give_up "$path: leakage is not in nW"
    }
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        give_up "$path: no cell $cell"
    }
    if {![regexp -start $start {area\s*:\s*([0-9.eE+-]+)} $text -> area]
            || ![regexp -start $start {cell_leakage_power\s*:\s*([0-9.eE+-]+)} $text -> leakage]} {
        give_up "$path: no area or cell_leakage_power of $cell"
    }
    return [list $area $leakage]
}

# A one-cell design with every pin on a port, its held pins at their levels
proc design {cell pins} {
    global folder
    set name design_$cell
    set ports [lsort -unique $pins]
    set lines [list "module $name ([join $ports {, }]);"]
    foreach port $ports {
        lappend lines "  inout $port;"
    }
    set connections {}
    foreach port $ports {
        lappend connections ".$port\($port\)"
    }
    lappend lines "  $cell unit ([join $connections {, }]);" "endmodule"
    set path [file join $folder $name.v]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $name $path]
}

# Rise and fall delay of the output, in ns, from report_dcalc
proc delays {cell arc held} {
    global slew load
    lassign $arc from to
    set pins [concat [list $from $to] [dict keys $held]]
    lassign [design $cell $pins] name path
    if {[catch {read_verilog $path; link_design $name} message]} {
        give_up "cannot link $cell: $message"
    }
    set_input_transition $slew [get_ports $from]
    set_load $load [get_ports $to]
    dict for {pin level} $held {
        set_case_analysis $level [get_ports $pin]
    }
    sta::redirect_string_begin
    set status [catch {report_dcalc -from unit/$from -to unit/$to -digits 4} message]
    set report [sta::redirect_string_end]
    if {$status} {
        give_up "report_dcalc on $cell: $message"
    }
    set result {}
    foreach edge {rise fall} mark {^ v} {
        set header "$from [expr {$mark eq "^" ? "v" : "^"}] -> $to $mark"
        set start [string first $header $report]
        if {$start < 0 || ![regexp -start $start {Delay = ([0-9.eE+-]+)} $report -> delay]} {
            give_up "$cell: no $to $edge from $from in report_dcalc"
        }
        lappend result $delay
    }
    return $result
}

file mkdir $folder
read_liberty $ours
read_liberty $kit
puts [format "%-11s %-26s %9s %9s %9s %9s %9s %9s %9s %9s" cell kit area kit_area rise_ps kit_rise fall_ps kit_fall leak_pw kit_leak]
foreach {cell arc held kit_cell kit_arc kit_held} $pairs {
    lassign [figures $ours $cell] area leakage
    lassign [figures $kit $kit_cell] kit_area kit_leakage
    lassign [delays $cell $arc $held] rise fall
    lassign [delays $kit_cell $kit_arc $kit_held] kit_rise kit_fall
    puts [format "%-11s %-26s %9.3f %9.3f %9.1f %9.1f %9.1f %9.1f %9.3f %9.3f" $cell $kit_cell $area $kit_area \
        [expr {$rise * 1e3}] [expr {$kit_rise * 1e3}] [expr {$fall * 1e3}] [expr {$kit_fall * 1e3}] \
        [expr {$leakage * 1e3}] [expr {$kit_leakage * 1e3}]]
}
exit 0
