package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool tools/lefcover.py
set cases build/tests/lefcover
set cells {rm_dice rm_trinv_1 rm_group1 rm_group2 rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2}

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# Exit code and output of a command
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output "" output
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list failed $output]
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# The pad cell's GDS against one LEF case
proc cover {name {gds pad}} {
    global cases tool
    run [python] $tool [file join $cases $gds.gds] [file join $cases $name.lef]
}

test lefcover-0 {the cases are generated} -body {
    file delete -force $cases
    run [python] tests/cases/lefcover/make_cases.py $cases
} -result {0 {}}

# our own cells

test lefcover-1 {the rm_dice LEF before the repair leaves 0.385475 um2 of met1 uncovered} -body {
    if {[catch {exec make build/gds/rm_dice.gds 2>@1} output]} {
        return "make: $output"
    }
    run [python] $tool build/gds/rm_dice.gds tests/cases/lef/rm_dice_hide.lef
} -result {1 {rm_dice: met1 0.385475 um2 under no PIN or OBS: (0.735 1.585 1.025 1.695), (0.735 1.695 1.015 1.905), (1.780 0.770 1.935 0.950), (1.935 0.815 2.630 0.950), (3.385 1.765 4.235 1.860), (4.505 0.770 4.660 0.950), (5.135 1.630 5.415 1.860)}}

test lefcover-2 {the rebuilt LEF of every cell covers all its metal} -body {
    if {[catch {exec make {*}[lmap cell $cells {file join build gds $cell.gds}] 2>@1} output]} {
        return "make: $output"
    }
    set pairs {}
    foreach cell $cells {
        lappend pairs build/gds/$cell.gds build/lef/$cell.lef
    }
    run [python] $tool {*}$pairs
} -result {0 {rm_dice: ok
rm_trinv_1: ok
rm_group1: ok
rm_group2: ok
rm_nand4_1: ok
rm_nand4_2: ok
rm_nor2_1: ok
rm_nor2_2: ok}}

# coverage

test lefcover-10 {a pin and obstructions over all metal pass} -body {
    cover ok
} -result {0 {pad: ok}}

test lefcover-11 {a POLYGON port covers as a RECT does} -body {
    cover polygon
} -result {0 {pad: ok}}

test lefcover-12 {a RECT with a MASK covers as a plain one does} -body {
    cover mask
} -result {0 {pad: ok}}

test lefcover-13 {an OBS 0.005 um short of a met2 edge fails} -body {
    cover obs_short
} -result {1 {pad: met2 0.001500 um2 under no PIN or OBS: (1.195 0.500 1.200 0.800)}}

test lefcover-14 {a 0.005 um corner of a pin left out fails} -body {
    cover corner
} -result {1 {pad: met1 0.000025 um2 under no PIN or OBS: (0.595 1.495 0.600 1.500)}}

test lefcover-15 {a 1 nm square left out is within the 1e-6 um2 allowance} -body {
    cover corner_1nm
} -result {0 {pad: ok}}

test lefcover-16 {a 1 by 2 nm corner left out is past the allowance} -body {
    cover corner_2nm
} -result {1 {pad: met1 0.000002 um2 under no PIN or OBS: (0.598 1.499 0.600 1.500)}}

test lefcover-17 {met1 drawn only on the pin purpose counts as metal} -body {
    cover drawing_only
} -result {1 {pad: met1 0.030000 um2 under no PIN or OBS: (0.300 1.400 0.600 1.500)}}

test lefcover-18 {an OBS away from the met2 fails on all of it} -body {
    cover no_obs
} -result {1 {pad: met2 0.300000 um2 under no PIN or OBS: (0.200 0.500 1.200 0.800)}}

# several cells

test lefcover-20 {a failing cell then a passing one exits 1 with both lines} -body {
    run [python] $tool $cases/pad.gds $cases/corner.lef $cases/pad.gds $cases/ok.lef
} -result {1 {pad: met1 0.000025 um2 under no PIN or OBS: (0.595 1.495 0.600 1.500)
pad: ok}}

test lefcover-21 {a passing cell then a failing one exits 1 with both lines} -body {
    run [python] $tool $cases/pad.gds $cases/ok.lef $cases/pad.gds $cases/obs_short.lef
} -result {1 {pad: ok
pad: met2 0.001500 um2 under no PIN or OBS: (1.195 0.500 1.200 0.800)}}

# inputs that cannot be checked

test lefcover-30 {an unknown statement in a MACRO cannot be checked} -body {
    cover unknown
} -result {1 {unknown: cannot check build/tests/lefcover/unknown.lef, line 12: unknown statement DENSITYFACTOR in MACRO pad}}

test lefcover-31 {a RECT with a non-number cannot be checked} -body {
    cover not_number
} -result {1 {not_number: cannot check build/tests/lefcover/not_number.lef, line 18: RECT with a non-number 0.6OO}}

test lefcover-32 {a RECT with three numbers cannot be checked} -body {
    cover short_rect
} -result {1 {short_rect: cannot check build/tests/lefcover/short_rect.lef, line 18: RECT with 3 numbers in PIN A of MACRO pad}}

test lefcover-33 {an ORIGIN other than 0 0 cannot be checked} -body {
    cover origin
} -result {1 {origin: cannot check build/tests/lefcover/origin.lef, line 8: ORIGIN 0.000 0.100 in MACRO pad, only 0 0 is read}}

test lefcover-34 {a LEF cut short cannot be checked} -body {
    cover truncated
} -result {1 {truncated: cannot check build/tests/lefcover/truncated.lef, the file ends where END pad was due}}

test lefcover-35 {a LEF with no MACRO cannot be checked} -body {
    cover no_macro
} -result {1 {no_macro: cannot check build/tests/lefcover/no_macro.lef, no MACRO}}

test lefcover-36 {a missing LEF cannot be checked} -body {
    cover missing
} -result {1 {missing: cannot check build/tests/lefcover/missing.lef, no such file}}

test lefcover-37 {a missing GDS cannot be checked} -body {
    cover ok missing
} -result {1 {pad: cannot check build/tests/lefcover/missing.gds, no such file}}

test lefcover-38 {a garbled GDS cannot be checked} -body {
    cover ok garbled
} -match glob -result {1 {pad: cannot check build/tests/lefcover/garbled.gds, not readable as GDS, *}}

test lefcover-39 {a GDS without the MACRO's cell cannot be checked} -body {
    cover other_cell
} -result {1 {pads: cannot check build/tests/lefcover/pad.gds, no cell pads (top cells: pad)}}

test lefcover-40 {a cell with no met1 cannot be checked} -body {
    cover ok no_met1
} -result {1 {pad: cannot check build/tests/lefcover/no_met1.gds, no met1 68/20 in cell pad}}

test lefcover-41 {a GDS without its LEF is a usage error} -body {
    run [python] $tool $cases/pad.gds
} -result {2 {lefcover: usage: lefcover.py CELL.gds CELL.lef ...}}

cleanupTests
