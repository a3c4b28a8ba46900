package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool tools/pin_access.tcl
set cases tests/cases/pin_access
set cells {rm_dice rm_trinv_1 rm_group1 rm_group2 rm_nand4_1 rm_nand4_2 rm_nor2_1 rm_nor2_2}

# Exit code and the tool's own lines, without OpenROAD's banner and log
proc run {args} {
    global tool
    set saved [array get ::env PIN_ACCESS_LEFS]
    if {[llength $args]} {
        set ::env(PIN_ACCESS_LEFS) [join $args]
    } else {
        unset -nocomplain ::env(PIN_ACCESS_LEFS)
    }
    set status [catch {exec openroad -exit -no_init $tool 2>@1} output options]
    unset -nocomplain ::env(PIN_ACCESS_LEFS)
    array set ::env $saved
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return [list failed $output]
        }
        set code [lindex $error 2]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(pin_access: |\S+: pin \S+ in \S+ has no access point$)} $line]} {
            lappend lines $line
        }
    }
    return [list $code [join $lines \n]]
}

proc case {name} {
    global cases
    return [file join $cases $name.lef]
}

# the committed LEF before the repair, and the rebuilt ones

test pin_access-1 {the rm_dice LEF with B clipped to 0.03 um fails on B in every orientation} -body {
    run tests/cases/lef/rm_dice_hide.lef
} -result {1 {rm_dice: pin B in N has no access point
rm_dice: pin B in FN has no access point
rm_dice: pin B in FS has no access point
rm_dice: pin B in S has no access point
pin_access: 4 of 36 signal pins without an access point}}

test pin_access-2 {the rebuilt LEF of every cell passes} -body {
    if {[catch {exec make {*}[lmap cell $cells {file join build lef $cell.lef}] 2>@1} output]} {
        return "make: $output"
    }
    run {*}[lmap cell $cells {file join build lef $cell.lef}]
} -result {0 {pin_access: 172 signal pins of 8 cells in N FS FN S, each with an access point}}

test pin_access-3 {the rebuilt rm_dice LEF alone passes} -body {
    run build/lef/rm_dice.lef
} -result {0 {pin_access: 36 signal pins of 1 cell in N FS FN S, each with an access point}}

# met1 is at least 0.14 um wide in sky130, so a narrower pin takes no access

test pin_access-10 {a 0.14 um met1 pin strip passes} -body {
    run [case strip_140]
} -result {0 {pin_access: 4 signal pins of 1 cell in N FS FN S, each with an access point}}

test pin_access-11 {a 0.135 um met1 pin strip fails in every orientation} -body {
    run [case strip_135]
} -result {1 {strip_135: pin A in N has no access point
strip_135: pin A in FN has no access point
strip_135: pin A in FS has no access point
strip_135: pin A in S has no access point
pin_access: 4 of 4 signal pins without an access point}}

test pin_access-12 {a failing cell read first, then a passing one, fails on the first only} -body {
    run [case strip_135] [case strip_140]
} -result {1 {strip_135: pin A in N has no access point
strip_135: pin A in FN has no access point
strip_135: pin A in FS has no access point
strip_135: pin A in S has no access point
pin_access: 4 of 8 signal pins without an access point}}

test pin_access-13 {a passing cell read first, then a failing one, fails on the second only} -body {
    run [case strip_140] [case strip_135]
} -result {1 {strip_135: pin A in N has no access point
strip_135: pin A in FN has no access point
strip_135: pin A in FS has no access point
strip_135: pin A in S has no access point
pin_access: 4 of 8 signal pins without an access point}}

# inputs that cannot be checked

test pin_access-20 {a missing LEF cannot be checked} -body {
    run [case strip_140] [case missing]
} -result {2 {pin_access: tests/cases/pin_access/missing.lef: no such file}}

test pin_access-21 {a LEF with a RECT that is no number cannot be checked} -body {
    run [case garbled]
} -match glob -result {2 {pin_access: tests/cases/pin_access/garbled.lef: not readable as LEF, *}}

test pin_access-22 {a LEF with no MACRO cannot be checked} -body {
    run [case no_macro]
} -result {2 {pin_access: tests/cases/pin_access/no_macro.lef: no MACRO}}

test pin_access-23 {no LEF named cannot be checked} -body {
    run
} -result {2 {pin_access: PIN_ACCESS_LEFS names no LEF}}

test pin_access-24 {no FLOW_HOME cannot be checked} -body {
    set saved $::env(FLOW_HOME)
    unset ::env(FLOW_HOME)
    set result [run [case strip_140]]
    set ::env(FLOW_HOME) $saved
    set result
} -result {2 {pin_access: FLOW_HOME is not set}}

cleanupTests
