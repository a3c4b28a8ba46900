package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char liberty]
file delete -force $scratch
file mkdir $scratch

set cell [char::describe::load rm_trinv_1]
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]

# Made-up figures of the right shape: tables rise along both indices
proc grid {base} {
    set rows {}
    foreach slew {1 2 3 4 5} {
        set row {}
        foreach load {1 2 3 4 5} {
            lappend row [expr {$base * $slew + 0.01 * $load}]
        }
        lappend rows $row
    }
    return $rows
}

proc madeup {cell} {
    set arcs {}
    foreach arc [dict get $cell arcs] {
        set tables [dict create cell_rise [grid 0.02] cell_fall [grid 0.01]]
        if {[dict get $arc type] ne "three_state_disable"} {
            dict set tables rise_transition [grid 0.03]
            dict set tables fall_transition [grid 0.015]
        }
        if {[dict get $arc type] eq "combinational"} {
            dict set tables rise_power [grid 0.001]
            dict set tables fall_power [grid -0.001]
        }
        lappend arcs [list $arc $tables]
    }
    return [dict create arcs $arcs \
        capacitance {A {rise 0.002 fall 0.0019} EN {rise 0.0009 fall 0.0008} ENB {rise 0.001 fall 0.0011} Z {rise 0.0005 fall 0.0005}} \
        leakage {!A&!EN&ENB 0.001 !A&EN&!ENB 0.002 A&!EN&ENB 0.003 A&EN&!ENB 0.004} \
        power [list [list {pin A when !EN&ENB} {rise {-0.003 -0.003 -0.003 -0.003 -0.003} fall {0.003 0.003 0.003 0.003 0.003}}]]]
}

set data [madeup $cell]
set path [file join $scratch made_up.lib]
set channel [open $path w]
puts -nonewline $channel [char::liberty::text rugged_match__tt_025C_1v80 $corner [list [list $cell 7.5072 $data]]]
close $channel

test char-liberty-1 {OpenSTA reads the Liberty with no complaint} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [file join $scratch read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    regexp -all -inline -line {^.*(?:Warning|Error).*$} $output
} -result {}

test char-liberty-2 {Yosys reads the Liberty} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set output [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $output
} -result {}

test char-liberty-3 {the reader gives back what the writer wrote} -body {
    set channel [open $path]
    set library [char::liberty::parse [read $channel]]
    close $channel
    set group [lindex [char::liberty::children $library cell rm_trinv_1] 0]
    set z [lindex [char::liberty::children $group pin Z] 0]
    set timings [char::liberty::children $z timing]
    list [char::liberty::attribute $group area] [char::liberty::attribute $group cell_leakage_power] \
        [char::liberty::attribute $z three_state] [llength $timings] \
        [lindex [char::liberty::values [lindex [char::liberty::children [lindex $timings 0] cell_rise] 0]] 2 2]
} -result {7.5072000000 0.0025000000 !EN 3 0.0900000000}

test char-liberty-4 {units, thresholds and supplies are as signoff reads them} -body {
    set channel [open $path]
    set library [char::liberty::parse [read $channel]]
    close $channel
    set result {}
    foreach name {time_unit capacitive_load_unit leakage_power_unit input_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise nom_voltage default_operating_conditions} {
        if {[char::liberty::has $library $name]} {
            lappend result [char::liberty::attribute $library $name]
        } else {
            lappend result [lsearch -inline -index 0 [lindex $library 2] $name]
        }
    }
    set group [lindex [char::liberty::children $library cell rm_trinv_1] 0]
    foreach supply {VPWR VGND VPB VNB} {
        lappend result [char::liberty::attribute [lindex [char::liberty::children $group pg_pin $supply] 0] pg_type]
    }
    set result
} -result {1ns {1 pf} 1nW 50 20 80 1.8000000000 tt_025C_1v80 primary_power primary_ground nwell pwell}

test char-liberty-5 {an input without capacitance fails} -body {
    set broken [dict remove [dict get $data capacitance] ENB]
    char::liberty::text x $corner [list [list $cell 1 [dict replace $data capacitance $broken]]]
} -returnCodes error -result "input ENB has no capacitance"

test char-liberty-6 {area is width by height of the LEF macro} -body {
    format %.4f [char::liberty::lefarea [file join $cases rm_trinv_1.lef] rm_trinv_1]
} -result 7.5072

test char-liberty-7 {a missing LEF fails} -body {
    char::liberty::lefarea [file join $cases absent.lef] rm_trinv_1
} -returnCodes error -match glob -result "no LEF * for the area of rm_trinv_1"

test char-liberty-8 {a LEF without the macro fails} -body {
    char::liberty::lefarea [file join $cases rm_trinv_1.lef] rm_dice
} -returnCodes error -match glob -result "*no SIZE for MACRO rm_dice"

# Verilog model
set verilog [file join $scratch rm_trinv_1.v]
char::verilog::write $cell $path $verilog

test char-liberty-9 {the Verilog model compiles} -body {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on PATH"
    }
    exec iverilog -g2012 -o [file join $scratch model.out] $verilog 2>@1
} -result {}

test char-liberty-10 {specify delays are the table centres, six for the enable pin} -body {
    set channel [open $verilog]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^\s+\((?:A|EN) => Z\).*$} $text
} -result [list {        (A => Z) = (0.09, 0.06);} {        (EN => Z) = (0.09, 0.06, 0.09, 0.09, 0.06, 0.06);}]

test char-liberty-11 {the header and the function come from the description} -body {
    set channel [open $verilog]
    set lines [split [read $channel] \n]
    close $channel
    list [string match "// Generated by char/verilog.tcl from the tt Liberty*do not edit*" [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines 3] [lsearch -inline $lines "*assign*"]
} -result [list 1 "`timescale 1ns/1ps" "module rm_trinv_1 (A, EN, ENB, Z);" "    assign Z = EN ? ~A : 1'bz;"]

test char-liberty-12 {a negative centre cannot be a specify delay} -body {
    char::verilog::centre [list values {} {values {"1, 2, 3" "1, -2, 3" "1, 2, 3"}} {}]
} -returnCodes error -match glob -result "centre of values is negative*"

cleanupTests
