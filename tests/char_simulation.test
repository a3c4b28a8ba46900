package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char simulation]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set netlist [file join $root cells rm_trinv_1.cdl]
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]

# One grid point of the A to Z arc through the characteriser
set cell [char::describe::load rm_trinv_1]
dict set cell grid slews {0.04}
dict set cell grid loads {0.006}
set run [char::plan::run $cell A_Z_combinational]
set folder [file join $scratch engine]
char::deck::write $cell $corner $netlist $run $folder
exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
char::results::log [file join $folder run.log]
set table [char::results::table $cell $corner $run [file join $folder results.part]]
set tables [char::liberty::ArcTables $cell $corner $run $table]

# The same point from a deck written by hand
set folder [file join $scratch hand]
file mkdir $folder
set channel [open [file join $cases a_to_z.sp]]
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
set hand {}
foreach name {fall rise fallslew riseslew} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
        error "the hand deck printed no $name"
    }
    dict set hand $name [expr {$value * 1e9}]
}

proc within {value reference share} {
    if {abs($value - $reference) > $share * abs($reference)} {
        return "$value against $reference"
    }
    return ok
}

test char-simulation-1 {A to Z fall delay agrees with the hand deck within 2%} -body {
    within [lindex [dict get $tables cell_fall] 0 0] [dict get $hand fall] 0.02
} -result ok

test char-simulation-2 {A to Z rise delay agrees with the hand deck within 2%} -body {
    within [lindex [dict get $tables cell_rise] 0 0] [dict get $hand rise] 0.02
} -result ok

test char-simulation-3 {output slews agree with the hand deck within 2%} -body {
    list [within [lindex [dict get $tables fall_transition] 0 0] [expr {abs([dict get $hand fallslew])}] 0.02] \
        [within [lindex [dict get $tables rise_transition] 0 0] [dict get $hand riseslew] 0.02]
} -result {ok ok}

test char-simulation-4 {the two edges differ by more than the tolerance, so a swap would show} -body {
    expr {abs([dict get $hand rise] - [dict get $hand fall]) > 0.04 * [dict get $hand fall]}
} -result 1

# The disable arc, which signoff does not simulate, against its own hand deck
set run [char::plan::run $cell EN_Z_three_state_disable]
set folder [file join $scratch disable_engine]
char::deck::write $cell $corner $netlist $run $folder
exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
char::results::log [file join $folder run.log]
set table [char::results::table $cell $corner $run [file join $folder results.part]]
set disable [char::liberty::ArcTables $cell $corner $run $table]

set folder [file join $scratch disable_hand]
file mkdir $folder
set channel [open [file join $cases disable.sp]]
set text [read $channel]
close $channel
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
if {![regexp -line {^disable\s+=\s+(\S+)} $log -> value]} {
    error "the hand deck printed no disable"
}
set hand_disable [expr {$value * 1e9}]

test char-simulation-5 {EN to Z disable from 1 agrees with the hand deck within 3%} -body {
    within [lindex [dict get $disable cell_fall] 0 0] $hand_disable 0.03
} -result ok

cleanupTests
