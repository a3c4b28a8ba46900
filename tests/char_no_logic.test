package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char no_logic]
file delete -force $scratch
file mkdir $scratch

set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set group1 [char::describe::load rm_group1]
set group2 [char::describe::load rm_group2]

proc describe {name} {
    global cases
    char::describe::read [file join $cases cells $name]
}

# Descriptions
test char-no-logic-1 {a description with no logic reads, with inouts and an inner node} -body {
    set cell [describe no_logic.tcl]
    list [dict get $cell logic] [char::describe::inputs $cell] [char::describe::outputs $cell] \
        [char::describe::names [dict get $cell nodes]] [char::describe::independent $cell]
} -result {none {EN S SB} Y N {EN S}}

test char-no-logic-2 {its runs are capacitance and leakage only, and the inouts move together} -body {
    set cell [describe no_logic.tcl]
    set result {}
    foreach run [char::plan::runs $cell] {
        lappend result [dict get $run name] [llength [dict get $run cases]]
    }
    set case [lindex [dict get [char::plan::run $cell capacitance_S] cases] 0]
    lappend result [dict get $case pins] [dict get $case edges]
} -result {capacitance_EN 4 capacitance_S 2 capacitance_Y 4 leakage 2 {S SB} {S rise SB fall}}

foreach {number name message} {
    3 no_logic_function.tcl {*output Y: a cell with logic none has no -function}
    4 no_logic_missing.tcl {*output Y: no -function}
    5 no_logic_arc.tcl {*a cell with logic none takes no arcs}
    7 no_logic_node.tcl {*node N: Q must be an independent input or inout}
    8 no_logic_follow.tcl {*inout S: complement EN must be an independent inout}
    9 no_logic_kind.tcl {*logic: the only kind is none, not "partial"}
    10 no_logic_verilog.tcl {*a cell with logic none takes no verilog}
    11 no_logic_garbled.tcl {*missing close-brace*}
    12 no_logic_absent.tcl {no description *no_logic_absent.tcl}
    13 no_logic_settles.tcl {*output Y: -settles is for a cell with logic none}
} {
    test char-no-logic-$number "$name fails" -body [list describe $name] -returnCodes error -match glob -result $message
}

test char-no-logic-14 {a driven output with no level stops the capacitance deck} -body {
    set cell [describe no_logic_driven.tcl]
    char::deck::CapacitanceControl $cell $corner [char::plan::run $cell capacitance_EN]
} -returnCodes error -match glob -result {output Y: driven in *, with no -settles level}

test char-no-logic-15 {each group's pins come in the schematic's order, less the supplies} -body {
    set result {}
    foreach cell [list $group1 $group2] {
        set name [dict get $cell name]
        set ports [char::deck::ports [file join $root cells $name.cdl] $name]
        set supplies [char::describe::names [dict get $cell supplies]]
        set signals {}
        foreach port $ports {
            if {$port ni $supplies} {
                lappend signals $port
            }
        }
        lappend result [expr {$signals eq [dict keys [dict get $cell pins]]}]
    }
    set result
} -result {1 1}

test char-no-logic-16 {the deck drives B and D from sources and reads the inner node} -body {
    set text [char::deck::text $group1 $corner [file join $root cells rm_group1.cdl] [char::plan::run $group1 capacitance_IN1]]
    list [regexp -line {^v_B B 0 pulse} $text] [regexp -line {^v_D D 0 pulse} $text] \
        [regexp -line {^let node_A = v\(x_cell\.A\)} $text]
} -result {1 1 1}

# Inner node levels, held to within a tenth of vdd of the stored level
proc group_table {name file} {
    global group1 corner cases
    char::results::table $group1 $corner [char::plan::run $group1 $name] [file join $cases results $file]
}

test char-no-logic-17 {leakage with A at its level gives every state} -body {
    dict size [group_table leakage group_leakage.txt]
} -result 8

test char-no-logic-18 {A just inside a tenth of vdd of both rails passes} -body {
    dict size [group_table leakage group_leakage_inside.txt]
} -result 8

foreach {number file message} {
    19 group_leakage_low.txt {*case 0 leaves A at 0.181 V, not at 0}
    20 group_leakage_high.txt {*case 4 leaves A at 1.619 V, not at 1}
    21 group_leakage_no_node.txt {*no level of A in case 3}
} {
    test char-no-logic-$number "$file fails" -body [list group_table leakage $file] -returnCodes error -match glob -result $message
}

test char-no-logic-22 {a move of B and D that A follows passes} -body {
    dict size [group_table capacitance_B group_b.txt]
} -result 8

test char-no-logic-23 {a move of B and D that leaves A where it was fails} -body {
    group_table capacitance_B group_b_stuck.txt
} -returnCodes error -match glob -result {*case 0 leaves A at 1.79982 V, not at 0}

# Liberty and Verilog from made-up figures, of the groups as they were before they had logic
proc unlogical {cell} {
    dict set cell logic none
    dict set cell arcs {}
    dict set cell power {}
    dict set cell verilog ""
    dict set cell legal ""
    dict unset cell pins Y function
    return $cell
}
set none1 [unlogical $group1]
set none2 [unlogical $group2]

proc madeup {cell inouts} {
    set capacitance {}
    foreach pin [dict keys [dict get $cell pins]] {
        dict set capacitance $pin {rise 0.0010 fall 0.0012}
    }
    dict for {pin values} $inouts {
        dict set capacitance $pin $values
    }
    set leakage {}
    foreach case [char::plan::LeakageCases $cell] {
        lappend leakage [dict get $case when] 0.004
    }
    return [dict create arcs {} capacitance $capacitance leakage $leakage power {} pulse {} constraints {}]
}

set inouts {B {rise 0.0015 fall 0.0035} D {rise 0.0061 fall 0.0010}}
set path [file join $scratch groups.lib]
set channel [open $path w]
puts -nonewline $channel [char::liberty::text rugged_match__tt_025C_1v80 $corner \
    [list [list $none1 12.512 [madeup $none1 $inouts]] [list $none2 12.512 [madeup $none2 $inouts]]]]
close $channel
set channel [open $path]
set library [char::liberty::parse [read $channel]]
close $channel

proc pin {cell name} {
    global library
    lindex [char::liberty::children [lindex [char::liberty::children $library cell $cell] 0] pin $name] 0
}

test char-no-logic-24 {OpenSTA reads the groups with no complaint, and takes the two Y pins as three-state drivers} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [file join $scratch pair.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path"
    puts $channel "read_verilog [file join $cases group_pair.v]"
    puts $channel "link_design group_pair"
    puts $channel "report_checks"
    puts $channel "report_net -digits 5 Y"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp -all -inline -line {^.*(?:Warning|Error).*$} $output] \
        [regexp -all -inline -line {^\s*Number of drivers: \d+} $output] \
        [regexp -all -inline -line {^\s*group\d/Y tristate.*$} $output]
} -result [list {} [list { Number of drivers: 2}] \
    [list { group1/Y tristate (rm_group1) 0.00100-0.00120} { group2/Y tristate (rm_group2) 0.00100-0.00120}]]

test char-no-logic-25 {Yosys reads the groups} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set output [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $output
} -result {}

test char-no-logic-26 {an inout takes the lesser edge, in both orders} -body {
    list [char::liberty::attribute [pin rm_group1 B] capacitance] [char::liberty::attribute [pin rm_group1 D] capacitance] \
        [char::liberty::has [pin rm_group1 B] rise_capacitance]
} -result {0.0015000000 0.0010000000 0}

test char-no-logic-27 {pins say direction and capacitance, and Y only its three-state condition} -body {
    set result {}
    foreach name {WL B Y} {
        set group [pin rm_group1 $name]
        lappend result [char::liberty::attribute $group direction] [llength [char::liberty::children $group timing]]
        foreach key {function max_capacitance three_state} {
            if {[char::liberty::has $group $key]} {
                lappend result $key [char::liberty::attribute $group $key]
            }
        }
    }
    lappend result [char::liberty::attribute [pin rm_group2 Y] three_state]
} -result {input 0 inout 0 output 0 three_state !B D}

test char-no-logic-28 {a library of cells with no logic has no table templates} -body {
    list [llength [char::liberty::children $library lu_table_template]] [llength [char::liberty::children $library power_lut_template]]
} -result {0 0}

test char-no-logic-29 {an inout with no capacitance fails} -body {
    set data [madeup $none1 $inouts]
    dict unset data capacitance D
    char::liberty::text x $corner [list [list $none1 1 $data]]
} -returnCodes error -result "inout D has no capacitance"

set verilog [file join $scratch rm_group1.v]
char::verilog::write $none1 $path $verilog
char::verilog::write $none2 $path [file join $scratch rm_group2.v]

test char-no-logic-30 {the Verilog model holds ports and directions, and nothing else} -body {
    set channel [open $verilog]
    set text [read $channel]
    close $channel
    lrange [split $text \n] 1 end
} -result [list "`timescale 1ns/1ps" "" "module rm_group1 (WL, BL1, nBL1, IN1, B, D, Y);" \
    "    input WL;" "    input BL1;" "    input nBL1;" "    input IN1;" "    inout B;" "    inout D;" "    output Y;" "" \
    "    // No logic of its own: ports and directions only" "endmodule" ""]

test char-no-logic-31 {the two models and the pair compile} -body {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on PATH"
    }
    exec iverilog -g2012 -o [file join $scratch pair.out] $verilog [file join $scratch rm_group2.v] [file join $cases group_pair.v] 2>@1
} -result {}

test char-no-logic-32 {a Liberty pin of another direction stops the model} -body {
    set channel [open $path]
    set text [string map {{direction : "inout";} {direction : "input";}} [read $channel]]
    close $channel
    char::verilog::text $none1 [char::liberty::parse $text]
} -returnCodes error -result {pin B is input in Liberty and inout in the description}

# IN1 against the gate charge of its two devices, each alone. A factor of 2 either way must
# fail, so the bound is signoff's own factor for capacitance, 1.35.
if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set run [char::plan::run $group1 capacitance_IN1]
set folder [file join $scratch capacitance_IN1]
char::deck::write $group1 $corner [file join $root cells rm_group1.cdl] $run $folder
exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
char::results::log [file join $folder run.log]
set measured [dict get [char::liberty::Capacitances $corner $run \
    [char::results::table $group1 $corner $run [file join $folder results.part]]] IN1]

set folder [file join $scratch gate_charge]
file mkdir $folder
set channel [open [file join $cases gate_charge.sp]]
set text [read $channel]
close $channel
set channel [open [file join $folder deck.sp] w]
puts -nonewline $channel [string map [list @COMBINED@ [file join $env(PDK_ROOT) sky130A libs.tech combined]] $text]
close $channel
set channel [open [file join $folder .spiceinit] w]
puts -nonewline $channel [char::deck::spiceinit]
close $channel
exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
char::results::log [file join $folder run.log]
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel

# Gate capacitance per um2 of drawn gate, overlap included, times the gate areas of XNK and XPK
set hand 0.0
set perarea {}
foreach {device width} {nfet 0.42 pfet 0.75} {
    if {![regexp -line "^$device\\s+=\\s+(\\S+)" $log -> charge]} {
        error "the gate charge deck printed no $device"
    }
    set area [expr {$width * 0.15}]
    dict set perarea $device [expr {abs($charge) / 1.8 / $area * 1e12}]
    set hand [expr {$hand + [dict get $perarea $device] * $area}]
}

test char-no-logic-33 {IN1 lies within a factor of 1.35 of the hand figure on both edges} -body {
    set result {}
    foreach edge {rise fall} {
        set ratio [expr {[dict get $measured $edge] / $hand}]
        lappend result [expr {$ratio > 1 / 1.35 && $ratio < 1.35 ? "ok" : "$edge [dict get $measured $edge] pF against $hand pF"}]
    }
    set result
} -result {ok ok}

# The model cards' oxide, toxe 4.148 nm (nfet_01v8) and 4.23 nm (pfet_01v8_hvt), gives the
# capacitance per area of a gate in inversion, in pF/um2
test char-no-logic-34 {each device's capacitance per area lies within a factor of 1.35 of its oxide's} -body {
    set result {}
    foreach {device toxe} {nfet 4.148e-9 pfet 4.23e-9} {
        set oxide [expr {3.9 * 8.854e-12 / $toxe}]
        set ratio [expr {[dict get $perarea $device] / $oxide}]
        lappend result [expr {$ratio > 1 / 1.35 && $ratio < 1.35 ? "ok" : "$device [dict get $perarea $device] against $oxide"}]
    }
    set result
} -result {ok ok}

cleanupTests
