package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases char results]

set cell [char::describe::load rm_trinv_1]
dict set cell grid slews {0.04}
dict set cell grid loads {0.002 0.006}
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set run [char::plan::run $cell A_Z_combinational]

proc table {name} {
    global cell corner run cases
    char::results::table $cell $corner $run [file join $cases $name]
}

# Results files
test char-results-1 {a complete file gives every point} -body {
    set table [table good.txt]
    list [dict size $table] [dict get $table {1 0 1} delay]
} -result {4 1.58634e-10}

foreach {number name message} {
    2 missing_value.txt {*"" is not a number}
    3 failed_value.txt {*"failed" is not a number}
    4 nan_value.txt {*"nan" is not a number}
    5 garbled_word.txt {*cannot read "x"}
    6 garbled_line.txt {*cannot read "Error: measure delay failed!"}
    7 unfinished.txt {*the run did not finish}
    8 missing_point.txt {*no result for 1/0/1}
    9 twice.txt {*record 1 0 0 given twice}
    10 unsettled.txt {*output did not settle*}
    11 missing_field.txt {*record 0 0 1 has no transition}
    12 other_corner.txt {*first line is not "begin rm_trinv_1 tt A_Z_combinational"}
    13 empty.txt {*first line is not*}
    14 absent.txt {no results file *absent.txt}
} {
    test char-results-$number "$name fails" -body [list table $name] -returnCodes error -match glob -result $message
}

# ngspice logs
test char-results-15 {a clean log passes} -body {
    char::results::log [file join $cases log_clean.txt]
} -result {}

foreach {number name message} {
    16 log_failed_measure.txt {*2 error lines, first: Error: measure*}
    17 log_timestep.txt {*first: doAnalyses: TRAN:  Timestep too small*}
    18 log_ignored_line.txt {*ignored!}
    19 log_absent.txt {no ngspice log *}
} {
    test char-results-$number "$name fails" -body [list char::results::log [file join $cases $name]] \
        -returnCodes error -match glob -result $message
}

# Worst and greatest picks, in both orders
proc arc_run {type edges} {
    set list {}
    foreach edge $edges {
        lappend list [dict create output_edge $edge related_edge [char::plan::Opposite $edge] levels {EN 1}]
    }
    return [dict create name test kind arc arc [dict create type $type related A output Z] cases $list]
}

proc point {delay transition {energy 0}} {
    return [dict create delay $delay transition $transition energy $energy leakage 0 window 1e-9]
}

test char-results-20 {the slowest state gives delay and slew, greatest energy, first order} -body {
    set table [dict create {0 0 0} [point 2e-11 9e-11 1e-15] {0 0 1} [point 5e-11 2e-11 1e-15] \
        {1 0 0} [point 3e-11 1e-11 2e-15] {1 0 1} [point 4e-11 3e-11 0]]
    set tables [char::liberty::ArcTables $cell $corner [arc_run combinational {rise rise}] $table]
    list [dict get $tables cell_rise] [dict get $tables rise_transition]
} -result {{{0.03 0.05}} {{0.01 0.02}}}

test char-results-21 {the slowest state gives delay and slew, other order} -body {
    set table [dict create {0 0 0} [point 3e-11 1e-11] {0 0 1} [point 4e-11 3e-11] \
        {1 0 0} [point 2e-11 9e-11] {1 0 1} [point 5e-11 2e-11]]
    set tables [char::liberty::ArcTables $cell $corner [arc_run combinational {rise rise}] $table]
    list [dict get $tables cell_rise] [dict get $tables rise_transition]
} -result {{{0.03 0.05}} {{0.01 0.02}}}

test char-results-22 {output energy is the greatest over states, less leakage and half CV2, both orders} -body {
    set result {}
    foreach energies {{2e-14 3e-14} {3e-14 2e-14}} {
        set table {}
        foreach case {0 1} energy $energies {
            dict set table [list $case 0 0] [dict create delay 1e-11 transition 1e-11 energy $energy leakage 1e-6 window 1e-9]
            dict set table [list $case 0 1] [dict create delay 1e-11 transition 1e-11 energy 0 leakage 0 window 1e-9]
        }
        set tables [char::liberty::ArcTables $cell $corner [arc_run combinational {rise rise}] $table]
        lappend result [format %.6f [lindex [dict get $tables rise_power] 0 0]]
    }
    set result
} -result {0.025760 0.025760}

test char-results-23 {cell_rise and cell_fall come from their own output edges} -body {
    set table [dict create {0 0 0} [point 1e-11 1e-11] {0 0 1} [point 1e-11 1e-11] \
        {1 0 0} [point 7e-11 1e-11] {1 0 1} [point 8e-11 1e-11]]
    set tables [char::liberty::ArcTables $cell $corner [arc_run combinational {fall rise}] $table]
    list [dict get $tables cell_fall] [dict get $tables cell_rise]
} -result {{{0.01 0.01}} {{0.07 0.08}}}

proc charge_run {} {
    return [dict create cases [list \
        [dict create mover EN edge rise pins {EN ENB} edges {EN rise ENB fall}] \
        [dict create mover EN edge rise pins {EN ENB} edges {EN rise ENB fall}] \
        [dict create mover EN edge fall pins {EN ENB} edges {EN fall ENB rise}]]]
}

proc charges {first second} {
    set table {}
    foreach case {0 1} charge [list $first $second] {
        dict set table [list $case EN] [dict create charge [expr {-$charge}] standing 0 window 1e-9]
        dict set table [list $case ENB] [dict create charge $charge standing 0 window 1e-9]
    }
    dict set table {2 EN} [dict create charge 1.8e-15 standing 0 window 1e-9]
    dict set table {2 ENB} [dict create charge -1.8e-15 standing 0 window 1e-9]
    return $table
}

test char-results-24 {capacitance is the greatest charge over swing, both orders, each pin its own edge} -body {
    set result {}
    foreach pair {{0.9e-15 1.8e-15} {1.8e-15 0.9e-15}} {
        set values [char::liberty::Capacitances $corner [charge_run] [charges {*}$pair]]
        foreach pin {EN ENB} {
            foreach edge {rise fall} {
                lappend result [format %.4f [dict get $values $pin $edge]]
            }
        }
    }
    set result
} -result {0.0010 0.0010 0.0010 0.0010 0.0010 0.0010 0.0010 0.0010}

test char-results-25 {a rising edge that gives back charge fails} -body {
    char::liberty::Capacitances $corner [charge_run] [charges -0.9e-15 1.8e-15]
} -returnCodes error -match glob -result "capacitance of EN: a rise edge took a charge of -*"

test char-results-26 {standing current is taken out of the charge} -body {
    set table [dict create {0 A} [dict create charge -2.8e-15 standing -1e-6 window 1e-9] \
        {1 A} [dict create charge 1.8e-15 standing 0 window 1e-9]]
    set run [dict create cases [list [dict create mover A edge rise pins A edges {A rise}] [dict create mover A edge fall pins A edges {A fall}]]]
    format %.4f [dict get [char::liberty::Capacitances $corner $run $table] A rise]
} -result 0.0010

test char-results-27 {input energy is the greatest over states, both orders} -body {
    set input [dict create cases [list [dict create edge rise] [dict create edge rise] [dict create edge fall]]]
    set result {}
    foreach energies {{1e-15 3e-15} {3e-15 1e-15}} {
        set table {}
        foreach case {0 1} energy $energies {
            dict set table [list $case 0 0] [dict create energy $energy leakage 1e-6 window 1e-9]
        }
        dict set table {2 0 0} [dict create energy -2e-15 leakage 0 window 1e-9]
        lappend result [lmap value [dict values [char::liberty::InputEnergy $cell $input $table]] {format %.6f [lindex $value 0]}]
    }
    set result
} -result {{0.002000 -0.002000} {0.002000 -0.002000}}

test char-results-28 {negative leakage fails} -body {
    char::liberty::Leakages [dict create cases [list [dict create when A]]] [dict create {0} [dict create power -1e-12]]
} -returnCodes error -match glob -result "leakage of A is negative*"

# The step after ngspice
proc leakage_folder {log} {
    global root cases
    set build [file join $root build tests char results]
    set folder [file join $build char tt rm_trinv_1 leakage]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder results.part] w]
    puts $channel "begin rm_trinv_1 tt leakage"
    foreach case {0 1 2 3} {
        puts $channel "leakage case=$case power=4.2E-14"
    }
    puts $channel "end"
    close $channel
    file copy [file join $cases $log] [file join $folder run.log]
    return [list $build $folder]
}

proc check {build} {
    global root
    char::command_check [dict create limits [file join $root signoff rugged_match.limits.toml] build $build \
        corner tt cell rm_trinv_1 run leakage]
}

test char-results-29 {a clean run becomes results.txt} -body {
    lassign [leakage_folder log_clean.txt] build folder
    check $build
    list [file exists [file join $folder results.txt]] [file exists [file join $folder results.part]]
} -result {1 0}

test char-results-30 {a run whose log holds an error leaves no results.txt} -body {
    lassign [leakage_folder log_failed_measure.txt] build folder
    list [catch {check $build}] [file exists [file join $folder results.txt]]
} -result {1 0}

cleanupTests
