package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tech tracks.tcl]
set cases [file join $root tests cases combine]
set scratch [file join $root build tests combine]
file delete -force $scratch
file mkdir $scratch

# Arcs of a description as: related, side state, related edge and Y's edge
proc arcs {cell} {
    set result {}
    foreach run [char::plan::runs $cell] {
        if {[dict get $run kind] ne "arc"} {
            continue
        }
        foreach case [dict get $run cases] {
            lappend result "[dict get $run arc related] [dict get $case levels] [dict get $case related_edge]>[dict get $case output_edge]"
        }
    }
    return $result
}

proc counts {cell kind} {
    set result {}
    foreach run [char::plan::runs $cell] {
        if {[dict get $run kind] eq $kind} {
            lappend result [dict get $run name] [llength [dict get $run cases]]
        }
    }
    return $result
}

test combine-1 {each rm_nand4_1 input reaches Y only while the other three are high} -body {
    arcs [char::describe::load rm_nand4_1]
} -result {{A B 1 C 1 D 1 rise>fall} {A B 1 C 1 D 1 fall>rise} {B A 1 C 1 D 1 rise>fall} {B A 1 C 1 D 1 fall>rise} {C A 1 B 1 D 1 rise>fall} {C A 1 B 1 D 1 fall>rise} {D A 1 B 1 C 1 rise>fall} {D A 1 B 1 C 1 fall>rise}}

test combine-2 {each rm_nor2_1 input reaches Y only while the other is low} -body {
    arcs [char::describe::load rm_nor2_1]
} -result {{A B 0 rise>fall} {A B 0 fall>rise} {B A 0 rise>fall} {B A 0 fall>rise}}

test combine-2a {each rm_nor2_2 input reaches Y only while the other is low} -body {
    arcs [char::describe::load rm_nor2_2]
} -result {{A B 0 rise>fall} {A B 0 fall>rise} {B A 0 rise>fall} {B A 0 fall>rise}}

test combine-3 {leakage of every input state, capacitance of every input in every side state} -body {
    list [counts [char::describe::load rm_nand4_1] leakage] [counts [char::describe::load rm_nand4_1] capacitance] \
        [counts [char::describe::load rm_nor2_1] leakage] [counts [char::describe::load rm_nor2_1] capacitance]
} -result {{leakage 16} {capacitance_A 16 capacitance_B 16 capacitance_C 16 capacitance_D 16} {leakage 4} {capacitance_A 4 capacitance_B 4}}

test combine-3a {leakage of every rm_nor2_2 input state, capacitance of each input in every side state} -body {
    list [counts [char::describe::load rm_nor2_2] leakage] [counts [char::describe::load rm_nor2_2] capacitance]
} -result {{leakage 4} {capacitance_A 4 capacitance_B 4}}

test combine-4 {input energy of rm_nand4_1 in all seven states that hold Y high, of rm_nor2_1 in the one that holds Y low} -body {
    list [counts [char::describe::load rm_nand4_1] power] [counts [char::describe::load rm_nor2_1] power]
} -result {{power_A 14 power_B 14 power_C 14 power_D 14} {power_A 2 power_B 2}}

test combine-4b {rm_nand4_2 has the arcs, leakage states, capacitances and input energies of rm_nand4_1} -body {
    set cell [char::describe::load rm_nand4_2]
    list [arcs $cell] [counts $cell leakage] [counts $cell capacitance] [counts $cell power]
} -result {{{A B 1 C 1 D 1 rise>fall} {A B 1 C 1 D 1 fall>rise} {B A 1 C 1 D 1 rise>fall} {B A 1 C 1 D 1 fall>rise} {C A 1 B 1 D 1 rise>fall} {C A 1 B 1 D 1 fall>rise} {D A 1 B 1 C 1 rise>fall} {D A 1 B 1 C 1 fall>rise}} {leakage 16} {capacitance_A 16 capacitance_B 16 capacitance_C 16 capacitance_D 16} {power_A 14 power_B 14 power_C 14 power_D 14}}

test combine-4a {input energy of rm_nor2_2 in the one state that holds Y low} -body {
    counts [char::describe::load rm_nor2_2] power
} -result {power_A 2 power_B 2}

test combine-5 {input energy taken in a state in which Y moves fails} -body {
    char::plan::runs [char::describe::read [file join $cases nand4_power_moves.tcl] rm_nand4_1]
} -returnCodes error -match glob -result {power A: output Y moves in state *}

test combine-6 {a NOR arc declared positive unate fails} -body {
    char::plan::runs [char::describe::read [file join $cases nor2_positive.tcl] rm_nor2_1]
} -returnCodes error -result {arc A to Y (combinational) is negative_unate, not positive_unate}

test combine-7 {a function over an input that is not described fails} -body {
    char::describe::read [file join $cases nand4_missing_input.tcl] rm_nand4_1
} -returnCodes error -match glob -result {*output Y: function uses D, which is no input}

# Layouts: Magic writes each cell into the scratch folder
if {![info exists env(PDK_ROOT)] || [auto_execok magic] eq ""} {
    error "the layout tests need Magic and PDK_ROOT"
}
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach name {rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2} {
    set env(CELL) $name
    set env(BUILD) $scratch
    exec magic -dnull -noconsole -rcfile $rc [file join $root layout make.tcl] </dev/null >[file join $scratch $name.log] 2>@1
}

# Size in sites, then each signal pin's met1 rectangles, left to right
proc abstract {name} {
    global scratch
    set channel [open [file join $scratch lef $name.lef]]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        error "$name: no SIZE"
    }
    set sites [expr {$width / $tracks::site_width}]
    set pins {}
    foreach {all pin body} [regexp -all -inline {PIN (\w+)\n(.*?)END \1\n} $text] {
        if {$pin in {VGND VPWR VNB VPB}} {
            continue
        }
        set boxes [regexp -all -inline {RECT ([-0-9. ]+) ;} $body]
        if {[llength $boxes] != 2 || ![regexp {LAYER met1 ;} $body]} {
            error "$name: pin $pin is not one met1 rectangle"
        }
        lappend pins [list $pin {*}[lindex $boxes 1]]
    }
    return [list [format %g $sites] [lsort -real -index 1 $pins]]
}

# Each pin as: name, centre x against the track table, width, and whether it spans the pin band
proc placed {name} {
    lassign [abstract $name] sites pins
    set result [list $sites]
    foreach pin $pins {
        lassign $pin pin x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        set table [tracks::pin_x $name $pin]
        set band [expr {abs($y1 - $tracks::met1_pin_bottom) < 1e-6 && abs($y2 - $tracks::met1_pin_top) < 1e-6}]
        lappend result [list $pin [expr {abs($centre - $table) < 1e-6}] [format %.3f [expr {$x2 - $x1}]] $band]
    }
    return $result
}

test combine-8 {rm_nand4_1 is five sites with A, B, Y, C, D where the track table puts them} -body {
    placed rm_nand4_1
} -result {5 {A 1 0.290 1} {B 1 0.290 1} {Y 1 0.290 1} {C 1 0.290 1} {D 1 0.290 1}}

test combine-8a {rm_nand4_2 is ten sites with A, B, Y, C, D where the track table puts them} -body {
    placed rm_nand4_2
} -result {10 {A 1 0.290 1} {B 1 0.290 1} {Y 1 0.290 1} {C 1 0.290 1} {D 1 0.290 1}}

test combine-9 {rm_nor2_1 is three sites with A, B, Y where the track table puts them} -body {
    placed rm_nor2_1
} -result {3 {A 1 0.290 1} {B 1 0.290 1} {Y 1 0.290 1}}

test combine-9a {rm_nor2_2 is five sites with A, B, Y where the track table puts them} -body {
    placed rm_nor2_2
} -result {5 {A 1 0.290 1} {B 1 0.290 1} {Y 1 0.290 1}}

# Rules that Magic's full DRC finds in each cell as written
set script [file join $scratch why.tcl]
set channel [open $script w]
puts $channel {
    gds read [file join $::env(BUILD) gds $::env(CELL).gds]
    load $::env(CELL)
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "rule: $why"
    }
    quit -noprompt
}
close $channel

proc rules {name} {
    global env rc scratch script
    set env(CELL) $name
    set env(BUILD) $scratch
    set output [exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1]
    set result {}
    foreach {all why} [regexp -all -inline -line {^rule: (.*)$} $output] {
        regexp {\((\S+)\)$} $why -> why
        lappend result $why
    }
    return [lsort $result]
}

test combine-10 {Magic's full DRC finds only the tap rules of a lone tapless cell} -body {
    list [rules rm_nand4_1] [rules rm_nand4_2] [rules rm_nor2_1] [rules rm_nor2_2]
} -result {{LU.2 LU.3 nwell.4} {LU.2 LU.3 nwell.4} {LU.2 LU.3 nwell.4} {LU.2 LU.3 nwell.4}}

cleanupTests
