package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches joint.tcl]
source $script
source [file join $root char char.tcl]
set cases [file join $root tests cases joint]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests joint [pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder holding good_run.txt with lines replaced; a line given as "" is dropped
proc folder {name args} {
    global cases scratch
    set lines [split [slurp [file join $cases good_run.txt]] \n]
    foreach {from to} $args {
        set index [lsearch -regexp $lines "^$from\\s*="]
        if {$index < 0} {
            error "no line $from in good_run.txt"
        }
        if {$to eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $to
        }
    }
    set path [file join $scratch $name]
    file mkdir $path
    spill [file join $path run.log] [join $lines \n]
    return $path
}

proc level {name value} {
    return [format "%-20s=  %e" $name $value]
}

# Exit status and output of the post script; an empty value unsets a variable
proc post {path args} {
    global root script
    set settings [dict merge [dict create SIGNOFF_DIR $path SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt] $args]
    set unset {}
    set command {}
    dict for {name value} $settings {
        if {$value eq ""} {
            lappend unset -u $name
        } else {
            lappend command $name=$value
        }
    }
    set here [pwd]
    cd $root
    set status [catch {exec env {*}$unset {*}$command [info nameofexecutable] $script 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Judgement of constructed logs

test joint-good-1 {every level on its rail gives no failure and the figures of good_run.txt} -body {
    lassign [post [folder good]] status output
    list $status [lmap name {failures key_rise_ps key_fall_ps ref_rise_ps ref_fall_ps key_energy_fj ref_energy_fj} {
        figure $output $name
    }]
} -result {0 {0 170.00 90.00 150.00 120.00 13.763 16.875}}

test joint-checks-1 {the deck prints 52 node levels and 8 match levels} -body {
    set checks [joint::checks]
    list [dict size $checks] [llength [lsearch -all -regexp [dict keys $checks] {^y_}]] \
        [dict get $checks w1_late2_a] [dict get $checks w1_late2_b] [dict get $checks w0_late1_c] \
        [dict get $checks y_q1_k01] [dict get $checks y_q1_k10] [dict get $checks y_q0_k01] [dict get $checks y_q0_k10]
} -result {60 8 1 0 0 0 1 1 0}

test joint-node-1 {a high node 10% of vdd plus 0.1 mV below its rail fails, 0.1 mV less does not} -body {
    set past [post [folder node_high_past w1_early_a [level w1_early_a 1.6199]]]
    set inside [post [folder node_high_inside w1_early_a [level w1_early_a 1.6201]]]
    list [figure [lindex $past 1] failures] [figure [lindex $inside 1] failures]
} -result {1 0}

test joint-node-2 {a low node 10% of vdd plus 0.1 mV above its rail fails, 0.1 mV less does not} -body {
    set past [post [folder node_low_past w0_late2_c [level w0_late2_c 0.1801]]]
    set inside [post [folder node_low_inside w0_late2_c [level w0_late2_c 0.1799]]]
    list [figure [lindex $past 1] failures] [figure [lindex $inside 1] failures] \
        [regexp -line {^wrong: w0_late2_c at 0.1801 V, expected 0.0000 V$} [lindex $past 1]]
} -result {1 0 1}

test joint-y-1 {a low match node just past 10% of vdd fails, just inside does not} -body {
    set past [post [folder y_low_past y_q1_k01 [level y_q1_k01 0.1801]]]
    set inside [post [folder y_low_inside y_q1_k01 [level y_q1_k01 0.1799]]]
    list [figure [lindex $past 1] failures] [figure [lindex $inside 1] failures]
} -result {1 0}

test joint-y-2 {a high match node just past 10% of vdd fails, just inside does not} -body {
    set past [post [folder y_high_past y_q0_k00 [level y_q0_k00 1.6199]]]
    set inside [post [folder y_high_inside y_q0_k00 [level y_q0_k00 1.6201]]]
    list [figure [lindex $past 1] failures] [figure [lindex $inside 1] failures]
} -result {1 0}

test joint-y-3 {the limit scales with vdd: 0.1601 V fails at 1.6 V and passes at 1.8 V} -body {
    set path [folder y_scaled y_q0_k11 [level y_q0_k11 0.1601]]
    set log [file join $path run.log]
    spill $log [string map {1.799991e+00 1.599991e+00 1.800000e+00 1.600000e+00} [slurp $log]]
    set low [post $path SIGNOFF_VDD 1.6]
    set path [folder y_unscaled y_q0_k11 [level y_q0_k11 0.1601]]
    list [figure [lindex $low 1] failures] [figure [lindex [post $path] 1] failures]
} -result {1 0}

test joint-count-1 {every wrong level counts} -body {
    set path [folder three init_b [level init_b 0.9] w1_late1_d [level w1_late1_d 1.8] y_q1_k00 [level y_q1_k00 0]]
    figure [lindex [post $path] 1] failures
} -result 3

# Worst of the two stored states, in both orders

test joint-slower-1 {the slower state sets each delay, whichever state it is} -body {
    set path [folder swapped ours_q1_rise_s [level ours_q1_rise_s 1.8e-10] ours_q0_fall_s [level ours_q0_fall_s 9.5e-11] \
        ref_q1_rise_s [level ref_q1_rise_s 1.6e-10] ref_q0_fall_s [level ref_q0_fall_s 1.3e-10]]
    set output [lindex [post $path] 1]
    lmap name {key_rise_ps key_fall_ps ref_rise_ps ref_fall_ps} {figure $output $name}
} -result {180.00 95.00 160.00 130.00}

test joint-energy-1 {a key source counts only the charge it delivers, and leakage over the window comes off} -body {
    set values [joint::read [file join [folder energy] run.log]]
    list [format %.4f [expr {[joint::energy $values ours q1_fall 1.8] * 1e15}]] \
        [format %.4f [expr {[joint::energy $values ours q1_rise 1.8] * 1e15}]] \
        [format %.6f [expr {[joint::energy $values ref q0_fall 1.8] * 1e15}]]
} -result {8.0946 19.2492 8.099946}

test joint-window-1 {a delay just inside its 3 ns window counts, one just past it or negative fails} -body {
    set inside [post [folder window_inside ours_q0_rise_s [level ours_q0_rise_s 2.9999e-9]]]
    set past [post [folder window_past ours_q0_rise_s [level ours_q0_rise_s 3.0001e-9]]]
    set negative [post [folder window_negative ref_q1_fall_s [level ref_q1_fall_s -1e-11]]]
    list [figure [lindex $inside 1] key_rise_ps] $past $negative
} -result {2999.90 {1 {joint: ours_q0_rise_s 3.0001e-9 s is not inside its window of 3e-9 s}} {1 {joint: ref_q1_fall_s -1e-11 s is not inside its window of 3e-9 s}}}

# Inputs that must fail

test joint-fail-1 {a missing level fails} -body {
    post [folder missing_level w1_late2_c ""]
} -match glob -result {1 {joint: *: no value for w1_late2_c}}

test joint-fail-2 {a missing delay or charge fails} -body {
    list [post [folder missing_delay ref_q0_fall_s ""]] [post [folder missing_charge ours_q1_rise_c_in2 ""]]
} -match glob -result {{1 {joint: *: no value for ref_q0_fall_s}} {1 {joint: *: no value for ours_q1_rise_c_in2}}}

test joint-fail-3 {a garbled level fails} -body {
    post [folder garbled w1_late2_c "w1_late2_c          =  1.79x"]
} -match glob -result {1 {joint: *w1_late2_c: "1.79x" is not a number}}

test joint-fail-4 {a level with no number fails} -body {
    post [folder empty_value y_q0_k10 "y_q0_k10            ="]
} -match glob -result {1 {joint: *: cannot read "y_q0_k10            ="}}

test joint-fail-5 {a missing run.log fails} -body {
    set path [file join $scratch empty]
    file mkdir $path
    post $path
} -match glob -result {1 {joint: cannot read */empty/run.log}}

test joint-fail-6 {a check the bench does not know fails the count} -body {
    post [folder extra w0_late1_d "[level w0_late1_d 1.8]\n[level w0_late3_a 0]"]
} -match glob -result {1 {joint: *: 61 checks where 60 were expected, unknown w0_late3_a}}

test joint-fail-7 {a level printed twice fails} -body {
    post [folder twice y_q1_k11 "[level y_q1_k11 0]\n[level y_q1_k11 0]"]
} -match glob -result {1 {joint: *: y_q1_k11 printed twice}}

test joint-fail-8 {an ngspice error line fails} -body {
    post [folder error_line ours_q0_fall_s "Error: measure  ours_q0_fall_s  (TRIG) : out of interval"]
} -match glob -result {1 {joint: *ngspice reports 1 error lines*}}

test joint-fail-9 {a deck supply 0.5 mV past 1% off SIGNOFF_VDD fails, one 0.5 mV inside does not} -body {
    set past [post [folder supply_past supply_v [level supply_v 1.8185]]]
    set inside [post [folder supply_inside supply_v [level supply_v 1.8175]]]
    list [lindex $past 0] [lindex $past 1] [figure [lindex $inside 1] failures]
} -result {1 {joint: the deck's supply is 1.8185 V where SIGNOFF_VDD is 1.8 V} 0}

test joint-fail-10 {no SIGNOFF_VDD or SIGNOFF_DIR fails} -body {
    set path [folder unset]
    list [post $path SIGNOFF_VDD ""] [post $path SIGNOFF_DIR ""]
} -result {{1 {joint: SIGNOFF_VDD is not set}} {1 {joint: SIGNOFF_DIR is not set}}}

test joint-fail-11 {wrong levels are listed even when a failed measure then stops the run} -body {
    post [folder listed y_q1_k01 [level y_q1_k01 0.9] ours_q1_fall_s "Error: measure  ours_q1_fall_s  trig(TARG) : out of interval"]
} -match glob -result {1 {wrong: y_q1_k01 at 0.9000 V, expected 0.0000 V
joint: *ngspice reports 1 error lines*}}

# The deck on the schematics at tt, against a hand deck

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set header [concat [char::models::corner $corner] [list ".temp 25" ".param vdd=1.8"]]

# Kit cells the deck names, from the kit's SPICE
proc kitcells {names} {
    global env scratch
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set kept {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name in $names}]
        }
        if {$inside} {
            lappend kept $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    set result [file join $scratch kit.spice]
    spill $result [join $kept \n]\n
    return $result
}

# A deck run as signoff runs it: models, temperature, vdd and cells after the title
proc simulate {name deck} {
    global root scratch header
    set folder [file join $scratch $name]
    file mkdir $folder
    set includes {}
    foreach cell {rm_group1 rm_group2 rm_nand4_2} {
        lappend includes ".include [file join $root cells $cell.cdl]"
    }
    lappend includes ".include [kitcells {sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__nand4_1}]"
    set lines [split [slurp $deck] \n]
    spill [file join $folder run.sp] [join [concat [lrange $lines 0 0] $header $includes [lrange $lines 1 end]] \n]
    spill [file join $folder .spiceinit] [char::deck::spiceinit]
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    return $folder
}

set bench [simulate bench [file join $root benches joint.sp]]
set hand [simulate hand [file join $cases key_rise.sp]]

test joint-deck-1 {the deck at tt writes and matches on the schematics} -body {
    lassign [post $bench] status output
    list $status [figure $output failures]
} -result {0 0}

test joint-deck-2 {key_rise_ps agrees with the hand deck within 3%, which key_fall_ps does not} -body {
    set output [lindex [post $bench] 1]
    if {![regexp -line {^delay\s*=\s*(\S+)} [slurp [file join $hand run.log]] -> delay]} {
        error "no delay in the hand deck's log"
    }
    set delay [expr {$delay * 1e12}]
    set rise [figure $output key_rise_ps]
    set fall [figure $output key_fall_ps]
    list [expr {abs($rise / $delay - 1) < 0.03}] [expr {abs($fall / $delay - 1) < 0.03}]
} -result {1 0}

test joint-deck-3 {the energy of the q0_rise key edge agrees with the hand deck within 5%, which q0_fall's does not} -body {
    set output [lindex [post $bench] 1]
    if {![regexp -line {^energy\s*=\s*(\S+)} [slurp [file join $hand run.log]] -> energy]} {
        error "no energy in the hand deck's log"
    }
    set energy [expr {$energy * 1e15}]
    if {![regexp -line {^ours:.*q0_rise\s+\S+ ps\s+(\S+) fJ\s+q0_fall\s+\S+ ps\s+(\S+) fJ} $output -> rise fall]} {
        error "no edge energies in the bench's output"
    }
    list [expr {abs($rise / $energy - 1) < 0.05}] [expr {abs($fall / $energy - 1) < 0.05}]
} -result {1 0}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
