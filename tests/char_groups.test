package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char groups]
file delete -force $scratch
file mkdir $scratch

set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set group1 [char::describe::load rm_group1]
set group2 [char::describe::load rm_group2]

proc describe {name} {
    global cases
    char::describe::read [file join $cases cells $name]
}

proc tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
}

# Descriptions
test char-groups-1 {each group is a three-state inverter on its key, judged with WL low and B equal to D} -body {
    set result {}
    foreach cell [list $group1 $group2] {
        lappend result [dict get $cell pins Y function] [dict get $cell pins Y three_state] [dict get $cell legal] \
            [char::describe::independent $cell] [char::describe::names [dict get $cell nodes]] \
            [dict get $cell pins B direction] [dict get $cell pins D direction]
    }
    set result
} -result {!IN1 !B !WL {WL BL1 IN1 B} A inout inout !IN2 D !WL {WL BL2 IN2 D} C inout inout}

test char-groups-2 {an inout in a cell with logic reads} -body {
    set cell [describe no_logic_inout.tcl]
    list [dict get $cell logic] [dict get $cell pins S direction] [char::describe::inputs $cell]
} -result {{} inout {EN S}}

foreach {number name message} {
    3 legal_garbled.tcl {*legal: expression "!A&" ends early}
    4 legal_unknown.tcl {*legal: Q is no input or inout}
    5 legal_output.tcl {*legal: Y is no input or inout}
    6 legal_twice.tcl {*legal: a cell has one legal rule}
    7 logic_node.tcl {*node N: SB must be an independent input or inout}
    8 legal_absent.tcl {no description *legal_absent.tcl}
} {
    test char-groups-$number "$name fails" -body [list describe $name] -returnCodes error -match glob -result $message
}

# Legal states. In legal_enable.tcl A may be high only while EN is, so a move of EN with A
# high leaves the legal states on one side.
test char-groups-9 {an arc keeps the side states legal on both sides of its move, a capacitance those legal on one} -body {
    set cell [describe legal_enable.tcl]
    list [char::describe::states $cell {EN}] [char::describe::states $cell {EN} "" any] \
        [char::describe::states $cell {A}] [char::describe::states $cell {}]
} -result {{{A 0}} {{A 0} {A 1}} {{EN 1}} {{A 0 EN 0} {A 0 EN 1} {A 1 EN 1}}}

test char-groups-10 {runs of a cell with a legal rule} -body {
    set result {}
    foreach run [char::plan::runs [describe legal_enable.tcl]] {
        lappend result [dict get $run name] [llength [dict get $run cases]]
    }
    set result
} -result {A_Z_combinational 2 EN_Z_three_state_enable 1 capacitance_EN 4 leakage 3}

test char-groups-11 {the groups' WL moves only in a capacitance run} -body {
    list [llength [char::describe::states $group1 {WL}]] [llength [char::describe::states $group1 {WL} "" any]] \
        [llength [char::describe::states $group2 {WL}]] [llength [char::describe::states $group2 {WL} "" any]]
} -result {0 8 0 8}

foreach {number name message} {
    12 legal_arc.tcl {arc WL to Y (three_state_disable) is never sensitised}
    13 legal_leakage.tcl {leakage state "WL&A" must name exactly one legal state, not 0}
    14 inout_sense.tcl {arc B to Y (three_state_enable) is positive_unate, not negative_unate}
} {
    test char-groups-$number "runs of $name fail" -body [list char::plan::runs [describe $name]] \
        -returnCodes error -result $message
}

# Runs of the groups
test char-groups-15 {runs of the groups} -body {
    set result {}
    foreach cell [list $group1 $group2] {
        foreach run [char::plan::runs $cell] {
            lappend result [dict get $run name] [llength [dict get $run cases]]
        }
    }
    set result
} -result [list IN1_Y_combinational 4 B_Y_three_state_enable 4 B_Y_three_state_disable 4 capacitance_WL 8 \
    capacitance_BL1 8 capacitance_IN1 8 capacitance_B 4 capacitance_Y 8 leakage 8 power_IN1 4 power_BL1 8 \
    IN2_Y_combinational 4 D_Y_three_state_enable 4 D_Y_three_state_disable 4 capacitance_WL 8 \
    capacitance_BL2 8 capacitance_IN2 8 capacitance_D 4 capacitance_Y 8 leakage 8 power_IN2 4 power_BL2 8]

test char-groups-16 {the key arc runs with the group enabled and the write shut} -body {
    set result {}
    foreach {cell name} [list $group1 IN1_Y_combinational $group2 IN2_Y_combinational] {
        foreach case [dict get [char::plan::run $cell $name] cases] {
            lappend result [dict get $case levels]
        }
    }
    lsort -unique $result
} -result {{WL 0 BL1 0 B 1} {WL 0 BL1 1 B 1} {WL 0 BL2 0 D 0} {WL 0 BL2 1 D 0}}

test char-groups-17 {B rising enables group 1 and D falling enables group 2, each from the other rail} -body {
    set result {}
    foreach {cell names} [list $group1 {B_Y_three_state_enable B_Y_three_state_disable} \
            $group2 {D_Y_three_state_enable D_Y_three_state_disable}] {
        foreach name $names {
            set case [lindex [dict get [char::plan::run $cell $name] cases] 1]
            lappend result [dict get $case levels] [dict get $case related_edge] [dict get $case output_edge] \
                [dict get $case start] [dict get $case pull]
        }
    }
    set result
} -result {{WL 0 BL1 0 IN1 1} rise fall 1 switched {WL 0 BL1 0 IN1 1} fall rise 0 held {WL 0 BL2 0 IN2 1} fall fall 1 switched {WL 0 BL2 0 IN2 1} rise rise 0 held}

# Decks
test char-groups-18 {the enable deck of group 2 ramps D and B down together with WL low and nBL2 against BL2} -body {
    set run [char::plan::run $group2 D_Y_three_state_enable]
    set text [char::deck::text $group2 $corner [file join $root cells rm_group2.cdl] $run]
    set case [lindex [regexp -inline {\* case 1:.*?\* case 2:} $text] 0]
    list [regexp -all -inline -line {^\s*alter @v_[BD]\[pulse\].*$} $case] \
        [regexp -all -inline -line {^\s*alter @v_(?:WL|nBL2)\[pulse\].*$} $case] \
        [regexp -all -line {^\s*meas tran delay trig v\(D\) val=0.9 fall=1 targ v\(Y\) val=0.9 fall=1$} $case]
} -result {{{    alter @v_D[pulse] = [ 1.8 0 1e-10 $&ramp $&ramp 1 2 ]} {    alter @v_B[pulse] = [ 1.8 0 1e-10 $&ramp $&ramp 1 2 ]}} {{alter @v_WL[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]} {alter @v_nBL2[pulse] = [ 1.8 1.8 0 1e-12 1e-12 1 2 ]}} 1}

# Liberty from made-up figures: every table rises along both axes
proc madeup {cell inouts} {
    set slews [llength [dict get $cell grid slews]]
    set loads [llength [dict get $cell grid loads]]
    set data [dict create arcs {} capacitance {} leakage {} power {} pulse {} constraints {}]
    foreach pin [dict keys [dict get $cell pins]] {
        dict set data capacitance $pin {rise 0.0010 fall 0.0012}
    }
    dict for {pin values} $inouts {
        if {[dict exists $cell pins $pin]} {
            dict set data capacitance $pin $values
        }
    }
    foreach case [char::plan::LeakageCases $cell] {
        dict lappend data leakage [dict get $case when] 0.004
    }
    foreach run [char::plan::runs $cell] {
        switch -- [dict get $run kind] {
            arc {
                set type [dict get $run arc type]
                set tables {}
                foreach edge {rise fall} {
                    if {[llength [char::liberty::Cases $run output_edge $edge]] == 0} {
                        continue
                    }
                    set rows {}
                    for {set i 0} {$i < $slews} {incr i} {
                        set row {}
                        for {set j 0} {$j < $loads} {incr j} {
                            lappend row [expr {0.02 * ($i + 1) + 0.01 * ($j + 1)}]
                        }
                        lappend rows $row
                    }
                    dict set tables cell_$edge $rows
                    if {$type ne "three_state_disable"} {
                        dict set tables ${edge}_transition $rows
                    }
                    if {$type eq "combinational"} {
                        dict set tables ${edge}_power $rows
                    }
                }
                dict lappend data arcs [list [dict get $run arc] $tables]
            }
            power {
                set row {}
                for {set i 0} {$i < $slews} {incr i} {
                    lappend row [expr {0.001 * ($i + 1)}]
                }
                dict lappend data power [list [dict get $run entry] [dict create rise $row fall $row]]
            }
        }
    }
    return $data
}

# The same group as it was before it had logic: ports, capacitance and leakage only
proc unlogical {cell} {
    dict set cell logic none
    dict set cell arcs {}
    dict set cell power {}
    dict set cell verilog ""
    dict set cell legal ""
    dict unset cell pins Y function
    return $cell
}

proc library {path cells} {
    global corner
    set items {}
    foreach cell $cells {
        lappend items [list $cell 12.512 [madeup $cell {B {rise 0.0015 fall 0.0035} D {rise 0.0061 fall 0.0010}}]]
    }
    set channel [open $path w]
    puts -nonewline $channel [char::liberty::text rugged_match__tt_025C_1v80 $corner $items]
    close $channel
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set trinv [char::describe::load rm_trinv_1]
set nand4 [char::describe::load rm_nand4_1]
set nor2 [char::describe::load rm_nor2_1]
set path [file join $scratch groups.lib]
set library [char::liberty::parse [library $path [list $group1 $group2]]]

proc pin {cell name} {
    global library
    lindex [char::liberty::children [lindex [char::liberty::children $library cell $cell] 0] pin $name] 0
}

proc timings {cell} {
    set result {}
    foreach timing [char::liberty::children [pin $cell Y] timing] {
        set line {}
        foreach key {related_pin timing_type timing_sense when} {
            if {[char::liberty::has $timing $key]} {
                lappend line [char::liberty::attribute $timing $key]
            }
        }
        lappend result $line
    }
    return $result
}

test char-groups-19 {Y states the key's inverse, three-state off the shared node, and a load limit} -body {
    set result {}
    foreach cell {rm_group1 rm_group2} {
        foreach key {function three_state max_capacitance} {
            lappend result [char::liberty::attribute [pin $cell Y] $key]
        }
    }
    set result
} -result {!IN1 !B 0.0400000000 !IN2 D 0.0400000000}

test char-groups-20 {Y's arcs: the key when enabled, and enable and disable from the shared node} -body {
    list [timings rm_group1] [timings rm_group2]
} -result {{{IN1 combinational negative_unate B&D} {B three_state_enable positive_unate} {B three_state_disable negative_unate}} {{IN2 combinational negative_unate !B&!D} {D three_state_enable negative_unate} {D three_state_disable positive_unate}}}

test char-groups-21 {the disable arc has a zero slew table and the enable arc its own slews} -body {
    set result {}
    foreach timing [lrange [char::liberty::children [pin rm_group1 Y] timing] 1 2] {
        set names {}
        foreach child [lindex $timing 3] {
            lappend names [lindex $child 0] [lindex $child 1 0]
        }
        lappend result $names
    }
    set result
} -result {{cell_rise delay_5x5 rise_transition delay_5x5 cell_fall delay_5x5 fall_transition delay_5x5} {cell_rise delay_5x5 rise_transition scalar cell_fall delay_5x5 fall_transition scalar}}

test char-groups-22 {an inout of a cell with logic takes the lesser edge, in both orders} -body {
    set result {}
    foreach cell {rm_group1 rm_group2} {
        foreach name {B D} {
            lappend result [char::liberty::attribute [pin $cell $name] capacitance] \
                [char::liberty::has [pin $cell $name] rise_capacitance]
        }
    }
    set result
} -result {0.0015000000 0 0.0010000000 0 0.0015000000 0 0.0010000000 0}

test char-groups-23 {the key's energy: on the arc while enabled, on the pin while disabled} -body {
    set result {}
    foreach {cell key} {rm_group1 IN1 rm_group2 IN2} {
        foreach group [char::liberty::children [pin $cell Y] internal_power] {
            lappend result Y [char::liberty::attribute $group related_pin] [char::liberty::attribute $group when]
        }
        foreach group [char::liberty::children [pin $cell $key] internal_power] {
            lappend result $key [char::liberty::attribute $group when]
        }
    }
    set result
} -result {Y IN1 B&D IN1 !B&!D Y IN2 !B&!D IN2 B&D}

test char-groups-24 {the groups add no template, so the other cells' Liberty is unchanged beside them} -body {
    set alone [library [file join $scratch alone.lib] [list $trinv $nand4 $nor2]]
    set beside [library [file join $scratch beside.lib] [list $group1 $group2 $trinv $nand4 $nor2]]
    set result {}
    foreach name {rm_trinv_1 rm_nand4_1 rm_nor2_1} {
        set pattern "\n    cell \\(\"$name\"\\) \\{\n.*?\n    \\}\n"
        lappend result [expr {[regexp -inline $pattern $alone] eq [regexp -inline $pattern $beside]}]
    }
    set head {^.*?\n\n}
    lappend result [expr {[regexp -inline $head $alone] eq [regexp -inline $head $beside]}]
} -result {1 1 1 1}

test char-groups-25 {OpenSTA reads the groups with no complaint, and takes the two Y pins as three-state drivers} -body {
    tool sta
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

test char-groups-26 {Yosys reads the groups} -body {
    tool yosys
    set output [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $output
} -result {}

# Verilog models
set models {}
foreach cell [list $group1 $group2] {
    set model [file join $scratch [dict get $cell name].v]
    char::verilog::write $cell $path $model
    lappend models $model
}

proc lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    lrange [split [string trimright $text \n] \n] 12 end
}

test char-groups-27 {each model drives Y from its key while its shared node enables it, with six delays from that node} -body {
    list [lines [lindex $models 0]] [lines [lindex $models 1]]
} -result [list [list "    assign Y = B ? ~IN1 : 1'bz;" "" "    specify" "        (IN1 => Y) = (0.09, 0.09);" \
    "        (B => Y) = (0.09, 0.09, 0.09, 0.09, 0.09, 0.09);" "    endspecify" "endmodule"] \
    [list "    assign Y = D ? 1'bz : ~IN2;" "" "    specify" "        (IN2 => Y) = (0.09, 0.09);" \
    "        (D => Y) = (0.09, 0.09, 0.09, 0.09, 0.09, 0.09);" "    endspecify" "endmodule"]]

test char-groups-28 {the two models and the pair compile with plain iverilog} -body {
    tool iverilog
    exec iverilog -o [file join $scratch pair.out] {*}$models [file join $cases group_pair.v] 2>@1
} -result {}

# Each lone model through every legal state, against the function and three-state condition
# that its Liberty states
proc simulate {cell model} {
    global scratch library
    set name [dict get $cell name]
    set inputs [char::describe::inputs $cell]
    set states [char::describe::states $cell {}]
    set lines [list "module bench;"]
    foreach input $inputs {
        lappend lines "    reg level_$input;" "    wire $input = level_$input;"
    }
    lappend lines "    wire Y;"
    set ports {}
    foreach input $inputs {
        lappend ports ".$input\($input\)"
    }
    lappend lines "    $name unit ([join $ports {, }], .Y(Y));" "    initial begin"
    foreach levels $states {
        set assignments {}
        dict for {input level} [char::describe::complete $cell $levels] {
            lappend assignments "level_$input = $level;"
        }
        lappend lines "        [join $assignments { }] #1 \$display(\"%b\", Y);"
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    set bench [file join $scratch $name.bench.v]
    set channel [open $bench w]
    puts $channel [join $lines \n]
    close $channel
    exec iverilog -o [file join $scratch $name.vvp] $model $bench 2>@1
    set seen [regexp -all -inline -line {^[01xz]$} [exec vvp -n [file join $scratch $name.vvp]]]

    set liberty [pin $name Y]
    set function [char::liberty::attribute $liberty function]
    set floating [char::liberty::attribute $liberty three_state]
    set wrong {}
    foreach levels $states value $seen {
        set known [char::describe::complete $cell $levels]
        set expected [expr {[char::logic::evaluate $floating $known] ? "z" : [char::logic::evaluate $function $known]}]
        if {$value ne $expected} {
            lappend wrong "$known: Y is $value, not $expected"
        }
    }
    return [list [llength $states] [llength $seen] $wrong]
}

test char-groups-29 {each model agrees with its Liberty in all eight legal states} -body {
    tool iverilog
    tool vvp
    list [simulate $group1 [lindex $models 0]] [simulate $group2 [lindex $models 1]]
} -result {{8 8 {}} {8 8 {}}}

test char-groups-30 {a model that drives Y while its group is off disagrees} -body {
    tool iverilog
    tool vvp
    set channel [open [lindex $models 0]]
    set text [string map [list "B ? ~IN1 : 1'bz" "~IN1"] [read $channel]]
    close $channel
    set wrong [file join $scratch rm_group1_wrong.v]
    set channel [open $wrong w]
    puts -nonewline $channel $text
    close $channel
    lassign [simulate $group1 $wrong] count seen disagreements
    list $count $seen [llength $disagreements] [lindex $disagreements 0]
} -result {8 8 4 {WL 0 BL1 0 IN1 0 B 0 nBL1 1 D 0: Y is 1, not z}}

# Timing through one bit of the soft word
proc search {liberty} {
    global scratch cases
    set script [file join $scratch search.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $liberty"
    puts $channel "read_verilog [file join $cases soft_bit.v]"
    puts $channel "link_design soft_bit"
    puts $channel "create_clock -name virtual -period 5"
    puts $channel "set_input_delay 1 -clock virtual \[all_inputs\]"
    puts $channel "set_output_delay 1 -clock virtual \[all_outputs\]"
    puts $channel "report_checks -from IN1 -to MATCH"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp -all -inline -line {^.*(?:Warning|Error).*$} $output] \
        [regexp -all -inline -line {No paths found\.} $output] \
        [regexp -all -inline -line {\S+/[A-Z]+ \([a-z0-9_]+\)} $output]
}

test char-groups-31 {OpenSTA times the search path from IN1 through group 1 to MATCH} -body {
    tool sta
    set lib [file join $scratch bit.lib]
    library $lib [list $group1 $group2 $nand4 $nor2]
    search $lib
} -result {{} {} {{g1/Y (rm_group1)} {combine/Y (rm_nand4_1)} {word/Y (rm_nor2_1)}}}

test char-groups-32 {with the groups as they were, with no logic, OpenSTA finds no path} -body {
    tool sta
    set lib [file join $scratch unlogical.lib]
    library $lib [list [unlogical $group1] [unlogical $group2] $nand4 $nor2]
    search $lib
} -result {{} {{No paths found.}} {}}

# Signoff simulates no three_state_disable arc, and no capacitance of the groups' WL, which
# its legal rule holds low. One point of each against a deck written by hand.
proc hand {name netlist} {
    global cases scratch env
    set folder [file join $scratch hand_[file rootname $name]]
    file mkdir $folder
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [string map [list @COMBINED@ $combined @CELL@ $netlist] $text]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [char::deck::spiceinit]
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    char::results::log [file join $folder run.log]
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set result {}
    foreach {whole key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $log] {
        dict set result $key $value
    }
    return $result
}

proc engine {cell name} {
    global corner root scratch
    set run [char::plan::run $cell $name]
    set folder [file join $scratch engine_[dict get $cell name]_$name]
    char::deck::write $cell $corner [file join $root cells [dict get $cell name].cdl] $run $folder
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    char::results::log [file join $folder run.log]
    return [list $run [char::results::table $cell $corner $run [file join $folder results.part]]]
}

proc within {value reference share} {
    if {abs($value - $reference) > $share * abs($reference)} {
        return "$value against $reference"
    }
    return ok
}

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set disables {}
foreach {cell name deck level} [list $group1 B_Y_three_state_disable group1_disable.sp 1.65 \
        $group2 D_Y_three_state_disable group2_disable.sp 0.08] {
    dict set cell grid slews {0.04}
    dict set cell grid loads {0.006}
    lassign [engine $cell $name] run table
    set tables [char::liberty::ArcTables $cell $corner $run $table]
    set measured [hand $deck [file join $root cells [dict get $cell name].cdl]]
    lappend disables [dict get $cell name] [dict get $tables cell_rise] [dict get $tables cell_fall] \
        [dict get $measured origin] [expr {[dict get $measured disable] * 1e9}] $level
}

test char-groups-33 {each hand deck's Y stands within 5 mV of the level its target assumes} -body {
    set result {}
    foreach {name rise fall origin disable level} $disables {
        lappend result [expr {abs($origin - $level) < 0.005 ? "ok" : "$name: Y at $origin V"}]
    }
    set result
} -result {ok ok}

test char-groups-34 {B to Y disable from 1 and D to Y disable from 0 agree with the hand decks within 3%} -body {
    lassign $disables name1 rise1 fall1 origin1 disable1 level1 name2 rise2 fall2 origin2 disable2 level2
    list [within [lindex $fall1 0 0] $disable1 0.03] [within [lindex $rise2 0 0] $disable2 0.03]
} -result {ok ok}

test char-groups-35 {the two disable edges of group 1 differ by more than the tolerance, so a swap would show} -body {
    lassign $disables name rise fall
    expr {abs([lindex $rise 0 0] - [lindex $fall 0 0]) > 0.06 * [lindex $fall 0 0]}
} -result 1

test char-groups-36 {WL rising over lines at the stored levels takes the hand deck's charge within 3%, and writes nothing} -body {
    set cell $group1
    dict set cell capacitance [list [dict create pin WL when "!BL1&!IN1&B"]]
    lassign [engine $cell capacitance_WL] run table
    set measured [hand group_wl.sp [file join $root cells rm_group1.cdl]]
    set reference [expr {abs([dict get $measured charge]) / 1.8 * 1e12}]
    list [llength [dict get $run cases]] [within [dict get [char::liberty::Capacitances $corner $run $table] WL rise] $reference 0.03] \
        [expr {[dict get $measured node] < 0.18}]
} -result {2 ok 1}

cleanupTests
