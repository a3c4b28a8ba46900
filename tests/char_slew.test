package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases slew]
set scratch [file join $root build tests char slew]
file delete -force $scratch
file mkdir $scratch

set trinv [char::describe::load rm_trinv_1]
set dice [char::describe::load rm_dice]
set half [char::describe::read [file join $root tests cases char cells no_logic.tcl] no_logic]
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]

# Made-up tables, linear in slew (ns) and load (pF) over the cell's own grid, so that
# OpenSTA's extrapolation past the grid stays on the same lines
proc plane {cell base slope weight} {
    set rows {}
    foreach slew [dict get $cell grid slews] {
        set row {}
        foreach load [dict get $cell grid loads] {
            lappend row [expr {$base + $slope * $slew + $weight * $load}]
        }
        lappend rows $row
    }
    return $rows
}

proc madeup {cell} {
    set arcs {}
    foreach arc [dict get $cell arcs] {
        set tables [dict create cell_rise [plane $cell 0.04 0.3 10.0] cell_fall [plane $cell 0.02 0.1 5.0]]
        if {[dict get $arc type] ne "three_state_disable"} {
            dict set tables rise_transition [plane $cell 0.07 0.1 27.0]
            dict set tables fall_transition [plane $cell 0.03 0.05 11.0]
        }
        if {[dict get $arc type] eq "combinational"} {
            dict set tables rise_power [plane $cell 0.01 0.001 0.5]
            dict set tables fall_power [plane $cell -0.001 0.001 -1.0]
        }
        lappend arcs [list $arc $tables]
    }
    set energy {}
    foreach slew [dict get $cell grid slews] {
        lappend energy 0.003
    }
    return [dict create arcs $arcs \
        capacitance {A {rise 0.002 fall 0.0019} EN {rise 0.0009 fall 0.0008} ENB {rise 0.001 fall 0.0011} Z {rise 0.0005 fall 0.0005}} \
        leakage {!A&!EN&ENB 0.001 !A&EN&!ENB 0.002 A&!EN&ENB 0.003 A&EN&!ENB 0.004} \
        power [list [list {pin A when !EN&ENB} [list rise $energy fall $energy]]]]
}

# A second inverter on a grid of its own
proc regrid {cell name slews} {
    dict set cell name $name
    dict set cell grid name $name
    dict set cell grid slews $slews
    return $cell
}

set slow [regrid $trinv slow {0.02 0.1 0.5 1.5}]

proc library {path items} {
    global corner
    set channel [open $path w]
    puts -nonewline $channel [char::liberty::text rugged_match__tt_025C_1v80 $corner $items]
    close $channel
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [char::liberty::parse $text]
}

proc limits {library cell} {
    set result {}
    foreach pin [char::liberty::children [lindex [char::liberty::children $library cell $cell] 0] pin] {
        if {[char::liberty::has $pin max_transition]} {
            lappend result [lindex $pin 1 0] [char::liberty::attribute $pin max_transition]
        }
    }
    return $result
}

set path [file join $scratch trinv.lib]
set single [library $path [list [list $trinv 7.5072 [madeup $trinv]]]]
set both [library [file join $scratch both.lib] [list [list $trinv 7.5072 [madeup $trinv]] [list $slow 7.5072 [madeup $slow]]]]

# The case with its slew and load, in a script of its own
proc slewcheck {liberty slew load} {
    global cases scratch
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [file join $scratch check.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $liberty"
    puts $channel "set slew $slew"
    puts $channel "set load $load"
    puts $channel "source [file join $cases trinv_load.tcl]"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp -all -inline -line {^.*(?:Warning|Error).*$} $output] \
        [regexp -all -inline -line {^trinv/\S+\s+\S+\s+\S+\s+\S+ \(VIOLATED\)$} $output]
}

test char-slew-1 {the library default and every pin of rm_trinv_1 stop at the grid's largest slew} -body {
    list [char::liberty::attribute $single default_max_transition] [limits $single rm_trinv_1]
} -result {1.0000000000 {A 1.0000000000 EN 1.0000000000 ENB 1.0000000000 Z 1.0000000000}}

test char-slew-2 {a cell on another grid takes its own limit, and the default the least} -body {
    list [char::liberty::attribute $both default_max_transition] [limits $both rm_trinv_1] [limits $both slow]
} -result {1.0000000000 {A 1.0000000000 EN 1.0000000000 ENB 1.0000000000 Z 1.0000000000} {A 1.5000000000 EN 1.5000000000 ENB 1.5000000000 Z 1.5000000000}}

test char-slew-3 {max_capacitance stays the largest load} -body {
    set z [lindex [char::liberty::children [lindex [char::liberty::children $both cell slow] 0] pin Z] 0]
    char::liberty::attribute $z max_capacitance
} -result 0.0400000000

test char-slew-4 {a pin takes the greatest slew of its grid, in both orders} -body {
    list [char::liberty::SlewLimit [regrid $trinv one {1.5 0.3}] A] [char::liberty::SlewLimit [regrid $trinv two {0.3 1.5}] A]
} -result {1.5 1.5}

test char-slew-5 {the library default is the least cell limit, in both orders} -body {
    set fast [regrid $trinv fast {0.01 0.1 0.8}]
    list [char::liberty::DefaultLimit [list $trinv $fast]] [char::liberty::DefaultLimit [list $fast $trinv]] \
        [char::liberty::DefaultLimit [list $trinv $slow]] [char::liberty::DefaultLimit [list $slow $trinv]]
} -result {0.8 0.8 1.0 1.0}

test char-slew-6 {the enable and bit lines of a latch stop at the lesser of grid and constraint slews, in both orders} -body {
    set wide [dict replace $dice constraint {0.01 1.5}]
    set result {}
    foreach cell [list $dice $wide] {
        foreach pin {WL BL1 nBL2 A D} {
            lappend result [char::liberty::SlewLimit $cell $pin]
        }
    }
    set result
} -result {0.35 0.35 0.35 1.0 1.0 1.0 1.0 1.0 1.0 1.0}

test char-slew-7 {a cell with no logic carries no limit, nor does a library of such cells} -body {
    set result {}
    foreach pin {EN S Y} {
        lappend result [char::liberty::SlewLimit $half $pin]
    }
    lappend result [char::liberty::DefaultLimit [list $half]]
} -result {{} {} {} {}}

test char-slew-8 {an empty grid fails} -body {
    char::liberty::SlewLimit [regrid $trinv empty {}] A
} -returnCodes error -result "grid -slews of empty: no slews"

test char-slew-9 {a garbled slew fails} -body {
    char::liberty::DefaultLimit [list [regrid $trinv garbled {0.01 1.0x}]]
} -returnCodes error -result {grid -slews of garbled: "1.0x" is no slew}

test char-slew-10 {a zero slew fails} -body {
    char::liberty::SlewLimit [dict replace $dice constraint {0 0.35}] WL
} -returnCodes error -result {constraint -slews of rm_dice: "0" is no slew}

test char-slew-11 {OpenSTA and Yosys read both grids with no complaint} -body {
    foreach tool {sta yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set script [file join $scratch read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [file join $scratch both.lib]"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    append output [exec yosys -q -p "read_liberty -lib [file join $scratch both.lib]" 2>@1]
    regexp -all -inline -line {^.*(?:Warning|Error|ERROR).*$} $output
} -result {}

test char-slew-12 {OpenSTA flags A at 1.4 ns and Z driving 60 fF} -body {
    slewcheck $path 1.4 0.06
} -result {{} {{trinv/Z                                 1.000    1.844   -0.844 (VIOLATED)} {trinv/A                                 1.000    1.400   -0.400 (VIOLATED)}}}

test char-slew-13 {a slew on A just past the grid is flagged} -body {
    slewcheck $path 1.01 0.002
} -result {{} {{trinv/A                                 1.000    1.010   -0.010 (VIOLATED)}}}

test char-slew-14 {a slew on A just inside the grid passes} -body {
    slewcheck $path 0.99 0.002
} -result {{} {}}

# Z also carries its own 0.5 fF
test char-slew-15 {a load that takes Z just past the limit is flagged, and one just short passes} -body {
    list [slewcheck $path 0.1 0.0336] [slewcheck $path 0.1 0.0332]
} -result {{{} {{trinv/Z                                 1.000    1.001   -0.001 (VIOLATED)}}} {{} {}}}

cleanupTests
