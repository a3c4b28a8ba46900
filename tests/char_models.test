package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases char models]
set library [file join $cases fake.lib.spice]

proc relative {lines} {
    global cases
    return [string map [list $cases/ ""] $lines]
}

test char-models-1 {a section keeps its params, resolves includes and expands a nested section} -body {
    relative [char::models::section $library tt]
} -result [list \
    ".param corner_factor=1" \
    ".include continuous/parameters_res_nom.spice" \
    ".include continuous/parameters_cap_nom.spice" \
    ".include rescap/res_typical__cap_typical.spice" \
    ".param nested=1 more=2" \
    ".include continuous/parameters_res_nom.spice"]

test char-models-2 {high res and cap swap every name, in the nested section too} -body {
    relative [char::models::section $library tt high high]
} -result [list \
    ".param corner_factor=1" \
    ".include continuous/parameters_res_high.spice" \
    ".include continuous/parameters_cap_high.spice" \
    ".include rescap/res_high__cap_high.spice" \
    ".param nested=1 more=2" \
    ".include continuous/parameters_res_high.spice"]

test char-models-3 {the section name picks its own section} -body {
    lindex [char::models::section $library ss] 0
} -result ".param corner_factor=2"

test char-models-4 {an include that is missing fails} -body {
    char::models::section $library broken
} -returnCodes error -match glob -result "*missing.spice of section broken is missing"

test char-models-5 {a swap to a file the kit lacks fails} -body {
    char::models::section $library tt low low
} -returnCodes error -match glob -result "*parameters_res_low.spice of section tt is missing"

test char-models-6 {a line other than param, include or lib fails} -body {
    char::models::section $library odd
} -returnCodes error -match glob -result "cannot use line \".option scale=1e-6\"*"

test char-models-7 {a section without .endl fails} -body {
    char::models::section $library open
} -returnCodes error -match glob -result "section open * has no .endl"

test char-models-8 {an unknown section fails} -body {
    char::models::section $library ff
} -returnCodes error -match glob -result "no section ff in *"

test char-models-9 {the kit's ss corner with high res and cap, as the limits give it} -body {
    set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] ss]
    set lines [char::models::corner $corner]
    list [llength [lsearch -all -glob $lines "*_nom*"]] [llength [lsearch -all -glob $lines "*typical*"]] \
        [llength [lsearch -all -glob $lines "*res_high__cap_high.spice"]] \
        [llength [lsearch -all -glob $lines "*parameters_fet_ss.spice"]] \
        [llength [lsearch -all -regexp $lines {^\.include /}]]
} -result {0 0 1 1 13}

test char-models-10 {the tt corner keeps the nominal files} -body {
    set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
    set lines [char::models::corner $corner]
    list [llength [lsearch -all -glob $lines "*parameters_res_nom.spice"]] \
        [llength [lsearch -all -glob $lines "*res_typical__cap_typical.spice"]]
} -result {1 1}

cleanupTests
