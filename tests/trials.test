# Shortest simulations behind the second set of review cases, tt, hand netlist
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases trials]
set scratch [file join $root build tests trials]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set header [join [concat [list "* tt models"] [char::models::corner $corner] [list ".temp 25"]] \n]

# Run a trial deck and return its echoed lines as key value lists
proc trial {name} {
    global cases scratch header root
    set channel [open [file join $cases $name.sp]]
    set deck [read $channel]
    close $channel
    set deck [string map [list NETLIST [file join $root cells rm_dice.cdl]] $deck]
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 $header] \n]
    set path [file join $scratch $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set output [exec ngspice -b $path 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(late|load) } $line]} {
            lappend found $line
        }
    }
    if {![llength $found]} {
        error "no result in the output of $name"
    }
    return $found
}

proc high {value} {
    expr {$value > 1.62}
}

proc low {value} {
    expr {$value < 0.18}
}

test trials-1 {S-1: a group 2 pair 0.42 ns late loses the write of 1} -body {
    set result {}
    foreach line [trial late_pair] {
        lappend result [lindex $line 1] [expr {[high [lindex $line 3]] ? "stored" : [low [lindex $line 3]] ? "lost" : "between"}]
    }
    set result
} -result {0 stored 0.42n lost}

test trials-2 {S-3: 30 fF on every node needs a WL pulse over 60 ps} -body {
    set result {}
    foreach line [trial loaded_pulse] {
        lappend result [lindex $line 1] [lindex $line 3] [expr {[high [lindex $line 5]] ? "stored" : [low [lindex $line 5]] ? "lost" : "between"}]
    }
    set result
} -result {2f 60p stored 2f 600p stored 30f 60p lost 30f 600p stored}

cleanupTests
