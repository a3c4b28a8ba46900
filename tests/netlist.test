package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch build/tests/netlist
file delete -force $scratch
file mkdir $scratch

# flow/netlist.tcl in a copy of the tree whose interleave list is edited
proc netlist {name {edit {}}} {
    global scratch
    set tree [file join $scratch $name]
    file mkdir $tree/flow $tree/tech
    file copy -force flow/netlist.tcl $tree/flow/
    set channel [open tech/tracks.tcl]
    set text [read $channel]
    close $channel
    if {$edit ne ""} {
        lassign $edit from to
        if {[string first $from $text] < 0} {
            error "no $from in the track table"
        }
        set text [string map [list $from $to] $text]
    }
    set channel [open $tree/tech/tracks.tcl w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec [info nameofexecutable] $tree/flow/netlist.tcl $tree/rm_cam.v 2>@1} output]
    return [list $status $output [file join $tree rm_cam.v]]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test netlist-1 {the committed netlist is the generated one} -body {
    lassign [netlist plain] status output path
    expr {$status == 0 && [slurp $path] eq [slurp flow/rm_cam.v]}
} -result 1

test netlist-2 {every cell of the three words, once for each bit; words 1 and 3 take the interleave list's combine, and MISS one more rm_nor2_1} -body {
    set text [slurp flow/rm_cam.v]
    lmap cell {rm_group1 rm_group2 rm_dice rm_trinv_1 rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2} {
        regexp -all -line "^  $cell " $text
    }
} -result {8 8 16 32 2 4 2 2}

test netlist-3 {each match node has two three-state drivers and one NAND4 input} -body {
    set text [slurp flow/rm_cam.v]
    set counts {}
    foreach word {w1 w2 w3} {
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend counts [regexp -all "\\(${word}_b${bit}_Y\\)" $text]
        }
    }
    lsort -unique $counts
} -result 3

test netlist-4 {a group placed twice fails} -body {
    lassign [netlist twice {{{3 1 rm_group2 0}} {{3 0 rm_group2 0}}}] status output
    list $status [string match {*bit 0 group 2 appears twice*} $output]
} -result {1 1}

test netlist-5 {a group left out fails} -body {
    lassign [netlist short {{{18 6 rm_group1 1}} {}}] status output
    list $status [string match {*15 groups for 8 bits*} $output]
} -result {1 1}

test netlist-6 {a track table that can't be read fails} -body {
    lindex [netlist garbled {{variable interleave} {variable interleave \{}}] 0
} -result 1

cleanupTests
