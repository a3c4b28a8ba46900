package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches path.tcl]
source $script
source [file join $root char char.tcl]
set cases [file join $root tests cases path]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests path [pid]]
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

proc value {name number} {
    return [format "%-20s=  %e" $name $number]
}

# Exit status and output of the judge; an empty value unsets a variable
proc post {path args} {
    global script
    set settings [dict merge [dict create SIGNOFF_DIR $path SIGNOFF_VDD 1.8] $args]
    set unset {}
    set assign {}
    dict for {name value} $settings {
        if {$value eq ""} {
            lappend unset -u $name
        } else {
            lappend assign $name=$value
        }
    }
    set command [concat env $unset $assign]
    set status [catch {exec {*}$command [info nameofexecutable] $script 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# The judge's reading of good_run.txt

test path-good-1 {good_run.txt gives its worst delays, mean leakages and their ratios} -body {
    lassign [post [folder good]] status output
    list $status [figure $output ours_delay_ps] [figure $output ref_delay_ps] [figure $output delay_ratio] \
        [figure $output ours_leakage_pa] [figure $output ref_leakage_pa] [figure $output leakage_ratio]
} -result {0 565.64 502.12 1.1265 51.936 84.195 0.6169}

test path-checks-1 {the deck prints 212 levels and 82 measures, and the judge reads each of them} -body {
    list [expr {[llength [path::checks]] / 2}] [llength [path::measures]] \
        [llength [path::edges]] [expr {[llength $path::leakage_states] / 2}]
} -result {212 82 32 8}

test path-checks-2 {every key edge of a phase belongs to one bit, and every bit has a miss and a match edge in each phase} -body {
    set counts [dict create]
    foreach edge [path::edges] {
        lassign $edge phase index miss
        dict incr counts $phase.$index.$miss
    }
    list [dict size $counts] [lsort -unique [dict values $counts]]
} -result {32 1}

# Levels: just past 10% of vdd off a rail fails, just inside does not

test path-level-1 {a low MATCH level 10% of vdd plus 0.1 mV off its rail fails, 0.1 mV less does not} -body {
    set fail [post [folder level1f ours_p1_b3_miss_v [value ours_p1_b3_miss_v 0.1801]]]
    set pass [post [folder level1p ours_p1_b3_miss_v [value ours_p1_b3_miss_v 0.1799]]]
    list [lindex $fail 0] [string match "*wrong: ours_p1_b3_miss_v at 0.1801 V, expected 0.0000 V*" [lindex $fail 1]] [lindex $pass 0]
} -result {1 1 0}

test path-level-2 {a high MATCH level of the reference 10% of vdd plus 0.1 mV below its rail fails, 0.1 mV less does not} -body {
    set fail [post [folder level2f ref_p2_b6_match_v [value ref_p2_b6_match_v 1.6199]]]
    set pass [post [folder level2p ref_p2_b6_match_v [value ref_p2_b6_match_v 1.6201]]]
    list [lindex $fail 0] [string match "*wrong: ref_p2_b6_match_v*" [lindex $fail 1]] [lindex $pass 0]
} -result {1 1 0}

test path-level-3 {MATCH must be high before each phase} -body {
    lindex [post [folder level3 ours_start2 [value ours_start2 0.9]]] 0
} -result 1

test path-level-4 {an operating point whose storage or flip-flop is not in the stored word fails} -body {
    list [lindex [post [folder level4b leak2_b5 [value leak2_b5 1.8]]] 0] \
        [lindex [post [folder level4q leak6_q0 [value leak6_q0 1.8]]] 0]
} -result {1 1}

test path-level-5 {a miss state whose MATCH reads high fails on either side} -body {
    list [lindex [post [folder level5o leak1_match [value leak1_match 1.8]]] 0] \
        [lindex [post [folder level5r leak3_rmatch [value leak3_rmatch 1.8]]] 0]
} -result {1 1}

test path-level-6 {the rail limit scales with vdd: 0.1601 V fails at 1.6 V and passes at 1.8 V} -body {
    set path [folder level6 ours_p1_b0_miss_v [value ours_p1_b0_miss_v 0.1601] supply_v [value supply_v 1.6]]
    set low [post $path SIGNOFF_VDD 1.6]
    set path [folder level6h ours_p1_b0_miss_v [value ours_p1_b0_miss_v 0.1601]]
    list [lindex $low 0] [lindex [post $path] 0]
} -result {1 0}

# Worst delay, whichever edge holds it

test path-worst-1 {the worst delay is picked when it is the first edge and when it is the last} -body {
    set first [lindex [post [folder worst1 ours_p1_b0_miss_s [value ours_p1_b0_miss_s 7.0e-10]]] 1]
    set last [lindex [post [folder worst2 ours_p2_b7_match_s [value ours_p2_b7_match_s 7.0e-10]]] 1]
    list [figure $first ours_delay_ps] [string match "*worst 700.0 ps (p1_b0_miss)*" $first] \
        [figure $last ours_delay_ps] [string match "*worst 700.0 ps (p2_b7_match)*" $last]
} -result {700.00 1 700.00 1}

test path-worst-2 {a slow miss edge moves MATCH's fall and not its rise} -body {
    set output [lindex [post [folder worst3 ref_p2_b4_miss_s [value ref_p2_b4_miss_s 6.0e-10]]] 1]
    regexp -line {^ref: .*} $output line
    set line
} -match glob -result {ref: worst 600.0 ps (p2_b4_miss), MATCH rise 502.1 ps, fall 600.0 ps, *}

test path-ratio-1 {the delay ratio is ours over the reference's, the leakage ratio likewise} -body {
    set lines {}
    foreach edge [path::edges] {
        lassign $edge phase index miss
        set name [path::Edge $phase $index $miss]
        lappend lines ours_${name}_s [value ours_${name}_s 3.0e-10] ref_${name}_s [value ref_${name}_s 4.0e-10]
    }
    for {set number 0} {$number < 8} {incr number} {
        lappend lines leak${number}_ours_a [value leak${number}_ours_a 2.0e-11] leak${number}_ref_a [value leak${number}_ref_a 8.0e-11]
    }
    set output [lindex [post [folder ratio {*}$lines]] 1]
    list [figure $output delay_ratio] [figure $output leakage_ratio]
} -result {0.7500 0.2500}

test path-leak-1 {leakage is the mean over the eight states: one state 8 pA higher moves it by 1 pA} -body {
    set value [expr {[lindex [regexp -inline -line {^leak5_ours_a\s*=\s*(\S+)} [slurp [file join $cases good_run.txt]]] 1] + 8e-12}]
    figure [lindex [post [folder leak1 leak5_ours_a [value leak5_ours_a $value]]] 1] ours_leakage_pa
} -result 52.936

test path-leak-2 {a supply that delivers no current fails} -body {
    list [lindex [post [folder leak2z leak4_ref_a [value leak4_ref_a 0]]] 0] \
        [lindex [post [folder leak2n leak0_ours_a [value leak0_ours_a -1e-11]]] 0]
} -result {1 1}

test path-slot-1 {a delay just inside its slot counts, one at its slot or negative fails} -body {
    set inside [post [folder slot1 ours_p1_b2_match_s [value ours_p1_b2_match_s 2.4999e-9]]]
    set at [post [folder slot2 ours_p1_b2_match_s [value ours_p1_b2_match_s 2.5e-9]]]
    set negative [post [folder slot3 ref_p1_b2_match_s [value ref_p1_b2_match_s -1e-11]]]
    list [lindex $inside 0] [lindex $at 0] [lindex $negative 0] [string match "*not inside its slot*" [lindex $at 1]]
} -result {0 1 1 1}

# Inputs that must fail

test path-fail-1 {a missing level fails} -body {
    post [folder fail1 leak7_q7 ""]
} -match glob -result {1 {*no value for leak7_q7*}}

test path-fail-2 {a missing delay fails} -body {
    post [folder fail2 ref_p2_b3_miss_s ""]
} -match glob -result {1 {*no value for ref_p2_b3_miss_s*}}

test path-fail-3 {a garbled value fails} -body {
    post [folder fail3 leak2_ref_a "leak2_ref_a = 8.6e-1x1"]
} -match glob -result {1 {*"8.6e-1x1" is not a number*}}

test path-fail-4 {a value printed twice fails} -body {
    set path [folder fail4]
    set channel [open [file join $path run.log] a]
    puts $channel [value ours_p1_b0_miss_s 3e-10]
    close $channel
    post $path
} -match glob -result {1 {*ours_p1_b0_miss_s printed twice*}}

test path-fail-5 {a missing run.log fails} -body {
    set path [file join $scratch fail5]
    file mkdir $path
    post $path
} -match glob -result {1 {*no ngspice log*}}

test path-fail-6 {an ngspice error line fails} -body {
    set path [folder fail6]
    set channel [open [file join $path run.log] a]
    puts $channel "Error: no such vector v(xf3.a_1591_413)"
    close $channel
    post $path
} -match glob -result {1 {*error lines*}}

test path-fail-7 {a deck supply 0.5 mV past 1% off SIGNOFF_VDD fails, one 0.5 mV inside does not} -body {
    list [lindex [post [folder fail7f supply_v [value supply_v 1.8185]]] 0] \
        [lindex [post [folder fail7p supply_v [value supply_v 1.8175]]] 0]
} -result {1 0}

test path-fail-8 {no SIGNOFF_VDD or SIGNOFF_DIR fails} -body {
    list [post [folder fail8] SIGNOFF_VDD ""] [post [folder fail8] SIGNOFF_DIR ""]
} -match glob -result {{1 {path: SIGNOFF_VDD is not set*}} {1 {path: SIGNOFF_DIR is not set*}}}

test path-fail-9 {a value with no number fails} -body {
    post [folder fail9 slot_s "slot_s ="]
} -match glob -result {1 *}

# The deck

test path-deck-1 {benches/path.sp is what benches/path_deck.tcl writes} -body {
    expr {[path::deck] eq [slurp [file join $root benches path.sp]]}
} -result 1

test path-deck-2 {the deck's combine cells are the interleave list's} -body {
    set deck [path::deck]
    list [regexp -line "^xn0 .* [path::combine rm_nand4]\$" $deck] [regexp -line "^xo .* [path::combine rm_nor2]\$" $deck]
} -result {1 1}

# The deck on the schematics at tt, against a hand deck of one edge

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set header [concat [char::models::corner $corner] [list ".temp 25" ".param vdd=1.8"]]
set kit_cells {sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nor2_1}
set nand [path::combine rm_nand4]
set nor [path::combine rm_nor2]

# Kit cells the deck names, from the kit's SPICE, whose inner nets end in #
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
            lappend kept [string map {# {}} $line]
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
proc simulate {name text} {
    global root scratch header kit_cells nand nor
    set folder [file join $scratch $name]
    file mkdir $folder
    set includes {}
    foreach cell [list rm_group1 rm_group2 $nand $nor] {
        lappend includes ".include [file join $root cells $cell.cdl]"
    }
    lappend includes ".include [kitcells $kit_cells]"
    set lines [split $text \n]
    spill [file join $folder run.sp] [join [concat [lrange $lines 0 0] $header $includes [lrange $lines 1 end]] \n]
    spill [file join $folder .spiceinit] [char::deck::spiceinit]
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    return $folder
}

# The bench with one match and one miss state of its leakage, and its transient
# cut after bit 0's first two edges, to keep the test short: on the schematics a
# whole transient takes over three minutes
set path::leakage_states {0xA5 0xA5 0xA5 0xA7}
set cut [expr {[lindex [path::edges] 1 3] + $path::slot}]
set text [path::deck]
if {[regsub -line {^tran 5p \S+ 0 100p$} $text "tran 5p ${cut}n 0 100p" text] != 1} {
    error "no transient line in the deck"
}
set bench [simulate bench $text]
set hand [simulate hand [string map [list NAND4 $nand NOR2 $nor] [slurp [file join $cases hand.sp]]]]

proc measured {path name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" [slurp [file join $path run.log]] -> value]} {
        error "no $name in [file join $path run.log]"
    }
    return $value
}

test path-deck-3 {on the schematics at tt, MATCH and the stored words read as they should before the cut and at both operating points} -body {
    set wrong {}
    foreach {name level} [path::checks] {
        if {![regexp {^(ours|ref)_(start1|p1_b0_\w+)$|^leak[01]_} $name]} {
            continue
        }
        set value [measured $bench $name]
        if {abs($value - 1.8 * $level) > 0.18} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test path-deck-4 {each side's delay of bit 0's first match edge agrees with the hand deck within 3%, its miss edge does not} -body {
    set result {}
    foreach side {ours ref} {
        set hand_delay [measured $hand $side]
        set match [measured $bench ${side}_p1_b0_match_s]
        set miss [measured $bench ${side}_p1_b0_miss_s]
        lappend result [expr {abs($match / $hand_delay - 1) < 0.03}] [expr {abs($miss / $hand_delay - 1) < 0.03}]
    }
    set result
} -result {1 0 1 0}

# The kit's Liberty leakage of the reference's 19 cells, in A at vdd
proc liberty_leakage {cells} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set text [slurp $path]
    if {![regexp {leakage_power_unit\s*:\s*"1nW"} $text]} {
        error "$path: leakage is not in nW"
    }
    set total 0.0
    foreach {name count} $cells {
        set start [string first "cell (\"$name\")" $text]
        if {$start < 0 || ![regexp -start $start {cell_leakage_power\s*:\s*([0-9.eE+-]+)} $text -> value]} {
            error "$path: no cell_leakage_power of $name"
        }
        set total [expr {$total + $count * $value}]
    }
    return [expr {$total * 1e-9 / 1.8}]
}

test path-deck-5 {the reference's leakage on the schematics is within a factor of 2 of the kit's Liberty sum, which misses it without the flip-flops} -body {
    set whole [liberty_leakage {sky130_fd_sc_hd__edfxtp_1 8 sky130_fd_sc_hd__xnor2_1 8 sky130_fd_sc_hd__nand4_1 2 sky130_fd_sc_hd__nor2_1 1}]
    set path_only [liberty_leakage {sky130_fd_sc_hd__xnor2_1 8 sky130_fd_sc_hd__nand4_1 2 sky130_fd_sc_hd__nor2_1 1}]
    set bench_ref [expr {([measured $bench leak0_ref_a] + [measured $bench leak1_ref_a]) / 2}]
    list [expr {$bench_ref / $whole > 0.5 && $bench_ref / $whole < 2.0}] [expr {$bench_ref / $path_only > 2.0}]
} -result {1 1}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
