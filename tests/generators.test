package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests generators [pid]]
file delete -force $scratch
file mkdir $scratch

proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    }
    return [list $code $output]
}

# Builds a cell with Magic from a copy of the layout and the track table in
# which the sizes entry of one cell reads as given
proc build_with {cell entry sizes} {
    global scratch
    set tree [file join $scratch $cell.$entry]
    file delete -force $tree
    file mkdir $tree
    file copy layout tech $tree
    set path [file join $tree tech tracks.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regsub -line "^(\\s*$entry\\s+)\\{\[^\}\]*\\}" $text "\\1{$sizes}" text] != 1} {
        error "no sizes of $entry in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    run env CELL=$cell BUILD=[file join $tree build] magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $tree layout make.tcl] </dev/null
}

# The line the generator stops with, or the whole output
proc refusal {result} {
    lassign $result code output
    if {[regexp -line {^layout \S+: (.*)$} $output -> line]} {
        return [list $code $line]
    }
    return [list $code $output]
}

test generators-1 {rm_group1 with its XNOR pull-ups at 0.75 um stops and names the width} -body {
    refusal [build_with rm_group1 rm_group {n 0.42 p 0.75}]
} -result {1 {rm_group: the XNOR half is drawn for p 1.0 um, not 0.75 um}}

test generators-2 {rm_group2 with its XNOR pull-downs at 0.65 um stops and names the width} -body {
    refusal [build_with rm_group2 rm_group {n 0.65 p 1.0}]
} -result {1 {rm_group: the XNOR half is drawn for n 0.42 um, not 0.65 um}}

test generators-3 {rm_group1 at the table's own sizes builds with no Magic DRC error} -body {
    lassign [build_with rm_group1 rm_group {n 0.42 p 1.0}] code output
    list $code [regexp -line {^rm_group1: Magic full DRC count 0 } $output]
} -result {0 1}

test generators-4 {a track table whose rm_group entry cannot be found is a test fault, not a pass} -body {
    build_with rm_group1 rm_nokit {n 0.42 p 1.0}
} -returnCodes error -match glob -result {no sizes of rm_nokit in *}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
