package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char setup]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set netlist [file join $root cells rm_dice.cdl]
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]

# One WL slew and one line slew, 40 ps each; every node at max_capacitance, 1 written over 0
set cell [char::describe::load rm_dice]
dict set cell constraint {0.04}

proc simulate {run pulses} {
    global cell corner netlist scratch
    set folder [file join $scratch [dict get $run name]]
    char::deck::write $cell $corner $netlist $run $folder $pulses
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    char::results::log [file join $folder run.log]
    return [char::results::table $cell $corner $run [file join $folder results.part]]
}

set run [char::plan::run $cell pulse_WL]
dict set run cases [lrange [dict get $run cases] 0 0]
set pulse [char::latch::shortest $cell $run [simulate $run {}]]
set run [char::plan::run $cell setup_BL1_1]
dict set run cases [lrange [dict get $run cases] 0 0]
set setup [lindex [char::latch::worst setup_BL1_1 [char::latch::bounds $run [simulate $run $pulse]] 1 1] 0 0]

set run [char::plan::run $cell setup_all_1]
dict set run cases [lrange [dict get $run cases] 0 0]
set together [lindex [char::latch::worst setup_all_1 [char::latch::bounds $run [simulate $run $pulse]] 1 1] 0 0]

# The same write in a deck written by hand, with the late lines 5% early and 30% late of the
# setup: pair 1 alone, or all four lines
proc hand {name setup} {
    global cases scratch netlist env pulse
    set pairs [dict get {pair {{bl2 nbl2} {bl2 nbl2}} all {{bl1a nbl1a} {bl1b nbl1b}}} $name]
    set channel [open [file join $cases dice_setup.sp]]
    set text [read $channel]
    close $channel
    set early [expr {$setup + 0.05 * abs($setup)}]
    set short [expr {$setup - 0.3 * abs($setup)}]
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set folder [file join $scratch hand_$name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [string map [list @COMBINED@ $combined @CELL@ $netlist @WIDTH@ ${pulse}n @EARLY@ ${early}n @SHORT@ ${short}n \
        @PAIR2EARLY@ [lindex $pairs 0] @PAIR2SHORT@ [lindex $pairs 1]] $text]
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
    foreach copy {early short} {
        foreach node {a b c d} {
            if {![regexp -line "^${copy}_$node\\s+=\\s+(\\S+)" $log -> value]} {
                error "the hand deck $name printed no ${copy}_$node"
            }
            lappend result $value
        }
    }
    return $result
}
set width $pulse
set hand [hand pair $setup]
set handall [hand all $together]

proc stored {volts} {
    set result {}
    foreach value $volts level {1 0 1 0} {
        lappend result [expr {abs($value - 1.8 * $level) < 0.18}]
    }
    return $result
}

test char-setup-1 {the setup lies between nothing and the whole pulse with its ramps} -body {
    list [expr {$setup > 0}] [expr {$setup < $width + 0.04 / 0.6}]
} -result {1 1}

test char-setup-2 {pair 1 5% earlier than the setup writes 1 in the hand deck} -body {
    stored [lrange $hand 0 3]
} -result {1 1 1 1}

test char-setup-3 {pair 1 30% later than the setup does not write in the hand deck} -body {
    expr {0 in [stored [lrange $hand 4 7]]}
} -result 1

test char-setup-4 {all four lines 5% earlier than their setup write 1 in the hand deck} -body {
    stored [lrange $handall 0 3]
} -result {1 1 1 1}

test char-setup-5 {all four lines 30% later than their setup do not write in the hand deck} -body {
    expr {0 in [stored [lrange $handall 4 7]]}
} -result 1

test char-setup-6 {all four lines late need a longer setup than pair 1 late alone} -body {
    expr {$together > $setup}
} -result 1

cleanupTests
