package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cells [file join $root tests cases char cells]
set limits [file join $root signoff rugged_match.limits.toml]

# Expressions
test char-logic-1 {precedence: not, and, xor, or} -body {
    list [char::logic::evaluate "!A&B|C" {A 1 B 1 C 0}] \
        [char::logic::evaluate "!(A&B)" {A 1 B 1}] \
        [char::logic::evaluate "A^B&C" {A 1 B 1 C 0}] \
        [char::logic::evaluate "A|B^C" {A 0 B 1 C 1}]
} -result {0 0 1 0}

test char-logic-2 {garbled expressions fail} -body {
    set messages {}
    foreach text {"A&" "(A" "A+B" "A B" "" "&A"} {
        lappend messages [catch {char::logic::parse $text}]
    }
    set messages
} -result {1 1 1 1 1 1}

test char-logic-3 {a pin without a level fails} -body {
    char::logic::evaluate "A&B" {A 1}
} -returnCodes error -result "no level for pin B"

# Descriptions and states
test char-logic-4 {complement inputs follow their pair and are no state of their own} -body {
    set cell [char::describe::load rm_trinv_1]
    list [char::describe::independent $cell] [char::describe::states $cell {A} "EN&!ENB"] \
        [char::describe::complete $cell {A 0 EN 1}]
} -result {{A EN} {{EN 1}} {A 0 EN 1 ENB 0}}

test char-logic-5 {a when that names a moving pin fails} -body {
    char::describe::states [char::describe::load rm_trinv_1] {EN} "ENB"
} -returnCodes error -result {when "ENB" names ENB, which moves}

test char-logic-6 {runs of rm_trinv_1} -body {
    set names {}
    foreach run [char::plan::runs [char::describe::load rm_trinv_1]] {
        lappend names [dict get $run name] [llength [dict get $run cases]]
    }
    set names
} -result {A_Z_combinational 2 EN_Z_three_state_enable 2 EN_Z_three_state_disable 2 capacitance_A 2 capacitance_EN 4 capacitance_Z 4 leakage 4 power_A 2}

test char-logic-7 {enabling starts at the other rail, disabling pulls to the other rail} -body {
    set cell [char::describe::load rm_trinv_1]
    set result {}
    foreach name {EN_Z_three_state_enable EN_Z_three_state_disable} {
        foreach case [dict get [char::plan::run $cell $name] cases] {
            lappend result [dict get $case levels] [dict get $case related_edge] \
                [dict get $case output_edge] [dict get $case start] [dict get $case pull]
        }
    }
    set result
} -result {{A 0} rise rise 0 switched {A 1} rise fall 1 switched {A 0} fall fall 1 held {A 1} fall rise 0 held}

test char-logic-8 {a sense that goes against the function fails} -body {
    char::plan::runs [char::describe::read [file join $cells wrong_sense.tcl]]
} -returnCodes error -result "arc A to Z (combinational) is negative_unate, not positive_unate"

test char-logic-9 {an arc that its when never sensitises fails} -body {
    char::plan::runs [char::describe::read [file join $cells never.tcl]]
} -returnCodes error -result "arc A to Z (combinational) is never sensitised"

test char-logic-10 {side states are every state that sensitises the arc} -body {
    set cell [char::describe::read [file join $cells nand2.tcl]]
    set result {}
    foreach case [dict get [char::plan::run $cell A_Y_combinational] cases] {
        lappend result [dict get $case levels] [dict get $case related_edge]
    }
    set result
} -result {{B 1} rise {B 1} fall}

test char-logic-11 {listed leakage states keep their order and when strings} -body {
    set cell [char::describe::read [file join $cells nand2.tcl]]
    dict get [char::plan::run $cell leakage] cases
} -result {{levels {A 1 B 1} when A&B} {levels {A 0 B 0} when !A&!B}}

test char-logic-12 {an unknown option in a description fails} -body {
    char::describe::read [file join $cells unknown_option.tcl]
} -returnCodes error -match glob -result "*output Y: unknown option -tristate"

test char-logic-13 {a description cannot reach the file system} -body {
    set path [file join [temporaryDirectory] escape.tcl]
    makeFile {file delete nothing.txt} $path
    char::describe::read $path
} -returnCodes error -match glob -result {*invalid command name "file"*}

# Corners
test char-logic-14 {corners come from the limits file} -body {
    set result {}
    foreach corner [char::corners::read $limits] {
        lappend result [char::corners::condition $corner]
    }
    set result
} -result {tt_025C_1v80 ss_125C_1v60}

test char-logic-15 {a garbled corner line fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\nvdd = 1.8\ntemp = 25\n" garbled.toml]
    char::corners::read $path
} -returnCodes error -match glob -result {*cannot read value "tt"}

test char-logic-16 {a corner without a voltage fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\n" novdd.toml]
    char::corners::read $path
} -returnCodes error -match glob -result {*corner has no vdd}

test char-logic-17 {negative temperatures take an n} -body {
    char::corners::condition {process ff vdd 1.95 temp -40}
} -result ff_n40C_1v95

cleanupTests
