package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools unsimulated.tcl]
source $script
set cases [file join $root tests cases unsimulated]

# Exit status and output of the tool on a case
proc run {name args} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

test unsimulated-1 {a clean report passes and counts each cell's delay items} -body {
    run clean.json rm_dice rm_trinv_1
} -result {0 {rm_dice: 4 delay items (tt 2, ss 2)
rm_trinv_1: 4 delay items (tt 2, ss 2)}}

test unsimulated-2 {a note naming a delay arc of the cell fails, naming the arc} -body {
    run dice_arc.json rm_dice
} -result {1 {rm_dice: 4 delay items (tt 2, ss 2)
rm_dice: delay arcs not simulated: rm_dice WL-A/rise}}

test unsimulated-3 {another cell's arcs pass when only rm_dice is asked for} -body {
    run trinv_arcs.json rm_dice
} -result {0 {rm_dice: 4 delay items (tt 2, ss 2)}}

test unsimulated-4 {the same note fails for the cell it names} -body {
    lindex [run trinv_arcs.json rm_dice rm_trinv_1] 0
} -result 1

test unsimulated-5 {capacitance, energy and leakage of the cell pass} -body {
    run dice_capacitance.json rm_dice
} -result {0 {rm_dice: 4 delay items (tt 2, ss 2)}}

test unsimulated-6 {a cut-off note that lists places of the cell fails} -body {
    run cut.json rm_dice
} -match glob -result {1 {rm_dice: 4 delay items (tt 2, ss 2)
rm_dice: a note names its places and is cut off, so more may be delay arcs: *and 5 more}}

test unsimulated-7 {a cut-off note that lists only another cell passes} -body {
    lindex [run cut_trinv.json rm_dice] 0
} -result 0

test unsimulated-8 {a place of the cell that is neither an arc nor a known kind fails} -body {
    run dice_unknown.json rm_dice
} -match glob -result {1 {*places not simulated that are not understood: rm_dice WL/rise}}

test unsimulated-9 {a note on what is not simulated that names the cell otherwise fails} -body {
    run dice_prose.json rm_dice
} -match glob -result {1 {*names it in a way not understood: rm_dice WL-A/rise is not simulated}}

test unsimulated-9a {the note that constraints are left to the bench passes} -body {
    run dice_constraints_note.json rm_dice
} -result {0 {rm_dice: 4 delay items (tt 2, ss 2)}}

test unsimulated-9b {that note beside a delay arc note still fails} -body {
    run dice_constraints_and_arc.json rm_dice
} -match glob -result {1 {*delay arcs not simulated: rm_dice BL1-B/fall}}

test unsimulated-10 {a missing report fails} -body {
    run absent.json rm_dice
} -match glob -result {1 {unsimulated: cannot read report *absent.json}}

test unsimulated-11 {garbled JSON fails} -body {
    run garbled.json rm_dice
} -match glob -result {1 {unsimulated: *garbled.json is not JSON}}

test unsimulated-12 {JSON with text after it fails} -body {
    run trailing.json rm_dice
} -match glob -result {1 {unsimulated: *trailing.json is not JSON}}

test unsimulated-13 {a report with no arcs check fails} -body {
    run no_arcs.json rm_dice
} -result {1 {unsimulated: report has no arcs check}}

test unsimulated-14 {an arcs check with no notes fails} -body {
    run no_notes.json rm_dice
} -result {1 {unsimulated: report has no arcs notes}}

test unsimulated-15 {notes that are not a list fail} -body {
    run notes_text.json rm_dice
} -result {1 {unsimulated: arcs notes is not a list}}

test unsimulated-16 {a cell with no delay item at one corner fails} -body {
    run dice_no_ss.json rm_dice
} -result {1 {rm_dice: 2 delay items (tt 2, ss 0)
rm_dice: no delay item at ss}}

test unsimulated-17 {a cell with no delay item at all fails} -body {
    run dice_no_delay.json rm_dice
} -result {1 {rm_dice: 0 delay items (tt 0, ss 0)
rm_dice: no delay item in the arcs check}}

test unsimulated-18 {a cell the report does not hold fails} -body {
    lindex [run clean.json rm_word8] 0
} -result 1

test unsimulated-19 {no cell named is a usage error} -body {
    run clean.json
} -match glob -result {1 {unsimulated: usage: *}}

test unsimulated-20 {delay arcs and other places} -body {
    lmap place {{rm_dice WL-A/rise} {rm_dice A-Z@EN&!ENB/fall} {rm_dice EN-Z~pos/fall} {rm_dice capacitance/A}
        {rm_dice setup/BL1/rise} {rm_dice leakage} {rm_dice2 WL-A/rise} {rm_dice WL/rise}} {
        unsimulated::kind $place rm_dice
    }
} -result {delay delay delay other other other {} unknown}

test unsimulated-21 {places of a note, with and without a cut} -body {
    list [unsimulated::places "not simulated, since no allowed input sequence shows them: a B-C/rise, a leakage and 12 more"] \
        [unsimulated::places "entry types that are not simulated: three_state_disable"] \
        [unsimulated::places "antenna rules are not run"]
} -result {{places {{a B-C/rise} {a leakage}} cut 1} {places three_state_disable cut 0} {places {} cut 0}}

cleanupTests
