package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches constraints.tcl]
source $script
source [file join $root char models.tcl]
set cases [file join $root tests cases constraints]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests constraints [pid]]
file delete -force $scratch
file mkdir $scratch

# Corner header as signoff writes it
set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] tt]
set header [file join $scratch tt.spice]
set channel [open $header w]
puts $channel [join [char::models::corner $corner] \n]
puts $channel ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]"
close $channel
set netlist [file join $root cells rm_dice.cdl]
set description [dict get $constraints::cells rm_dice]

# Test Liberty at tt, 30 fF on each node: the hand netlist stores at each value, with its pair
# late alone and with all four lines late, and not 30% short. Every line late, a search of
# the hand netlist found setup edges at 260.3 and 343.0 ps and hold edges at -23.5 and
# -59.8 ps, at 10 and 100 ps slews.
set defaults {load 0.03 pulse 0.3 last_setup 0.38 last_hold -0.054}
foreach pin {BL1 nBL1 BL2 nBL2} {
    foreach edge {rise fall} {
        dict set defaults setup_${pin}_$edge 0.29
        dict set defaults hold_${pin}_$edge -0.020
        dict set defaults slew_setup_${pin}_$edge 0.01
        dict set defaults slew_hold_${pin}_$edge 0.01
    }
}

proc liberty {name args} {
    global cases scratch defaults
    set channel [open [file join $cases rm_dice.lib.in]]
    set text [read $channel]
    close $channel
    foreach {key value} [dict merge $defaults $args] {
        set text [string map [list @$key@ $value] $text]
    }
    set path [file join $scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc edit {name path from to} {
    global scratch
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "no \"$from\" in $path"
    }
    set path [file join $scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Exit status and output of the bench; an empty value unsets a variable
proc bench {liberty args} {
    global root script header netlist scratch
    set folder [file join $scratch run[incr ::runs]]
    set settings [dict merge [dict create SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 \
        SIGNOFF_TEMP 25 SIGNOFF_SEED 1 SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder] $args]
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
    set status [catch {exec env {*}$unset {*}$command [info nameofexecutable] $script --liberty $liberty 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

proc figure {output} {
    if {![regexp -line {^dice_failures = (\d+)$} $output -> value]} {
        error "no dice_failures in: $output"
    }
    return $value
}

# Result column by constraint and written value, at the 10 ps point with the pair late alone
proc results {output} {
    set result {}
    dict for {key row} [rows $output] {
        lassign $key name slews late data
        if {($late eq "pair" && $slews eq "10.0/10.0") || ([string match pulse* $name] && $slews eq "10.0")} {
            dict set result "$name $data" [lindex $row 2]
        }
    }
    return $result
}

# Outcomes at the stated and the short value and the result, by constraint, slews, late lines
# and written value
proc rows {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^((?:setup|hold|pulse) \S+ (?:rise|fall))\s+(\S+)\s+(pair|all)\s+([01])\s+\S+\s+(not stored|stored|moving)\s+\S+\s+(not stored|stored|moving)\s+(.+)$} $line -> name slews late data stated short verdict]} {
            dict set result [list $name $slews $late $data] [list $stated $short $verdict]
        }
    }
    return $result
}

set fake [file join $cases fake]
set fakepath "$fake:$env(PATH)"
set good [liberty good]

# Short values

test constraints-short-1 {the 5 ps floor rules up to 16.7 ps, 30% above} -body {
    lmap value {0 16e-12 17e-12 -17e-12 1e-10} {format %.2f [expr {[constraints::short $value] * 1e12}]}
} -result {-5.00 11.00 11.90 -22.10 70.00}

# Judgement

test constraints-stored-1 {a node just inside 10% of its rail counts, just outside it does not} -body {
    list [constraints::outcome $description 1 {1.621 0.179 1.8 0 0 0 0 0} 1.8] \
        [constraints::outcome $description 1 {1.619 0 1.8 0 0 0 0 0} 1.8] \
        [constraints::outcome $description 1 {1.8 0.181 1.8 0 0 0 0 0} 1.8] \
        [constraints::outcome $description 0 {0.179 1.8 0 1.621 0 0 0 0} 1.8] \
        [constraints::outcome $description 0 {0 1.8 0.181 1.8 0 0 0 0} 1.8]
} -result {stored lost lost stored lost}

test constraints-stored-2 {a node that moved just under 1% of vdd in the window is still, one just over is moving} -body {
    list [constraints::outcome $description 1 {1.8 0 1.8 0 0.0179 0 0 0} 1.8] \
        [constraints::outcome $description 1 {1.8 0 1.8 0 0.0181 0 0 0} 1.8] \
        [constraints::outcome $description 0 {0 1.8 0 1.8 0 0 0 0.0179} 1.8] \
        [constraints::outcome $description 0 {0 1.8 0 1.8 0 0 0 0.0181} 1.8]
} -result {stored moving stored moving}

test constraints-stored-3 {a point inside the rails but still moving is not stored, whichever node moves} -body {
    set result {}
    foreach swings {{0.05 0 0 0} {0 0 0 0.05}} {
        set outcome [constraints::outcome $description 1 [concat {1.75 0.02 1.79 0} $swings] 1.8]
        lappend result $outcome [constraints::verdict [list [expr {$outcome eq "stored"}]] {0}]
    }
    set result
} -result {moving {{not stored at the stated value}} moving {{not stored at the stated value}}}

test constraints-stored-4 {a lost node outweighs a moving one, in both orders} -body {
    list [constraints::outcome $description 1 {1.5 0 1.8 0 0 0 0.05 0} 1.8] \
        [constraints::outcome $description 1 {1.8 0 1.5 0 0.05 0 0 0} 1.8]
} -result {lost lost}

test constraints-stored-5 {a run without its swings, or with a negative swing, fails} -body {
    list [catch {constraints::outcome $description 1 {1.8 0 1.8 0} 1.8} message] $message \
        [catch {constraints::outcome $description 1 {1.8 0 1.8 0 0 -0.001 0 0} 1.8} message] $message
} -result {1 {4 values where 4 levels and 4 swings were expected} 1 {B has a negative swing, -0.001 V}}

test constraints-rule-1 {the bench judges and integrates as the characteriser's searches do} -body {
    source [file join $root char latch.tcl]
    set result {}
    foreach {bench searches} {settle after window window still still rail rail options options step step} {
        if {[set constraints::$bench] ne [set char::latch::$searches]} {
            lappend result "$bench [set constraints::$bench] against $searches [set char::latch::$searches]"
        }
    }
    set result
} -result {}

test constraints-verdict-1 {a constraint fails on any run not stored at its value, in either order} -body {
    list [constraints::verdict {1 0} {0 0}] [constraints::verdict {0 1} {0 0}] [constraints::verdict {1 1} {0 0}]
} -result {{{not stored at the stated value}} {{not stored at the stated value}} {}}

test constraints-verdict-2 {short of its value, one run not stored is enough, in either order} -body {
    list [constraints::verdict {1 1} {1 0}] [constraints::verdict {1 1} {0 1}] [constraints::verdict {1 1} {1 1}]
} -result {{} {} {{still stored when short}}}

test constraints-data-1 {setup writes the level its edge brings, hold the level its edge leaves} -body {
    lmap case {{setup BL1 rise} {setup nBL1 rise} {setup BL2 fall} {hold BL1 rise} {hold nBL2 fall} {pulse WL rise}} {
        lassign $case kind pin edge
        constraints::written $description [dict create kind $kind pin $pin edge $edge]
    }
} -result {1 0 0 0 0 {1 0}}

# Stimulus

test constraints-ramp-1 {ramps follow the library's thresholds and derating} -body {
    set library [char::liberty::parse {library (x) {
        input_threshold_pct_rise : 40; input_threshold_pct_fall : 60;
        slew_lower_threshold_pct_rise : 10; slew_upper_threshold_pct_rise : 90;
        slew_lower_threshold_pct_fall : 30; slew_upper_threshold_pct_fall : 70;
        slew_derate_from_library : 0.5;
    }}]
    # Rise: 0.5 * 100 / 80 of 100 ps is 62.5 ps, 40% of it before 1 ns; fall: 125 ps, 40% before 2 ns
    set wave [constraints::waveform BL1 0 1.8 [constraints::thresholds $library] {{1e-9 rise 1e-10} {2e-9 fall 1e-10}}]
    lmap value [dict get $wave points] {format %.2f [expr {$value > 1 ? $value : $value * 1e12}]}
} -result {0.00 0.00 975.00 0.00 1037.50 1.80 1950.00 1.80 2075.00 0.00}

test constraints-ramp-2 {an edge that starts before the one ahead of it starts cannot be built} -body {
    constraints::waveform WL 1 1.8 {rise {input 0.5 ramp 1.6667} fall {input 0.5 ramp 1.6667}} {{1e-9 fall 1e-10} {0.9e-9 rise 1e-11}}
} -returnCodes error -match glob -result {edges of WL overlap*}

# A 100 ps pulse on 200 ps ramps (20-80% slew 120 ps) turns at 150 ps, three quarters up
test constraints-ramp-3 {a pulse narrower than its ramps turns where they cross, and keeps its 50% times} -body {
    set thresholds {rise {input 0.5 ramp 1.6667} fall {input 0.5 ramp 1.6667}}
    set wave [constraints::waveform WL 0 1.8 $thresholds {{1.1e-9 rise 1.2e-10} {1.2e-9 fall 1.2e-10}}]
    lmap value [dict get $wave points] {format %.2f [expr {$value > 1e-6 ? $value : $value * 1e12}]}
} -result {0.00 0.00 1000.00 0.00 1150.00 1.35 1300.00 0.00}

# Times of the moving pair's edge and of the last WL fall, and the WL pulse width, in ps
proc timeline {kind pin edge value} {
    global description
    set thresholds {rise {input 0.5 ramp 1.6667} fall {input 0.5 ramp 1.6667}}
    set constraint [dict create kind $kind pin $pin edge $edge related 1e-11 constrained 2e-11]
    set data [lindex [constraints::written $description $constraint] 0]
    set run [constraints::run $description $constraint $value $data 3e-10 $thresholds]
    set wl [dict get $run edges WL]
    set fall [lindex $wl end 0]
    set width [expr {$fall - [lindex $wl end-1 0]}]
    set change [lindex [dict get $run edges $pin] end 0]
    set other [expr {$pin in {BL1 nBL1} ? "BL2" : "BL1"}]
    set steady [expr {[lindex [dict get $run edges $other] end 0] < [lindex $wl 1 0]}]
    lmap value [list [expr {$fall - $change}] $width] {format %.1f [expr {$value * 1e12}]}
}

test constraints-run-1 {setup moves the pair that long before WL falls, the other pair before WL rises} -body {
    list [timeline setup BL1 rise 2e-10] [timeline setup nBL2 fall -5e-11] [timeline setup BL2 rise 5e-10]
} -result {{200.0 300.0} {-50.0 300.0} {500.0 300.0}}

test constraints-run-2 {hold moves the pair that long after WL falls} -body {
    list [timeline hold BL1 fall 4e-11] [timeline hold nBL1 rise -4e-11] [timeline hold BL2 fall -4e-10]
} -result {{-40.0 300.0} {40.0 300.0} {400.0 300.0}}

test constraints-run-3 {the pulse run's WL pulse has the value's width} -body {
    lindex [timeline pulse WL rise 2.1e-10] 1
} -result {210.0}

# Times of each line's last edge before the last WL fall (ps), with every line late
proc late {kind pin edge value} {
    global description
    set thresholds {rise {input 0.5 ramp 1.6667} fall {input 0.5 ramp 1.6667}}
    set constraint [dict create kind $kind pin $pin edge $edge related 1e-11 constrained 2e-11]
    set data [lindex [constraints::written $description $constraint] 0]
    set run [constraints::run $description $constraint $value $data 3e-10 $thresholds all]
    set fall [lindex [dict get $run edges WL] end 0]
    lmap line {BL1 nBL1 BL2 nBL2} {format %.1f [expr {($fall - [lindex [dict get $run edges $line] end 0]) * 1e12}]}
}

test constraints-run-5 {with every line late, setup and hold move all four lines at the value} -body {
    list [late setup BL1 rise 2e-10] [late setup nBL2 fall 1e-10] [late hold BL2 fall 4e-11]
} -result {{200.0 200.0 200.0 200.0} {100.0 100.0 100.0 100.0} {-40.0 -40.0 -40.0 -40.0}}

test constraints-run-6 {late lines other than the pair or all of them fail} -body {
    set constraint [dict create kind setup pin BL1 edge rise related 1e-11 constrained 1e-11]
    constraints::run $description $constraint 1e-10 1 3e-10 {rise {input 0.5 ramp 1.6667} fall {input 0.5 ramp 1.6667}} some
} -returnCodes error -result {no late lines for setup BL1 rise with "some"}

test constraints-run-4 {steps leave room for the slower of the WL and line edges, either one} -body {
    set thresholds {rise {input 0.5 ramp 1.6667} fall {input 0.5 ramp 1.6667}}
    lmap slews {{1e-9 1e-11} {1e-11 1e-9}} {
        lassign $slews related constrained
        set constraint [dict create kind hold pin BL2 edge fall related $related constrained $constrained]
        set run [constraints::run $description $constraint 4e-11 1 4e-9 $thresholds]
        set waves {}
        dict for {line edges} [dict get $run edges] {
            lappend waves [llength [dict get [constraints::waveform $line [dict get $run initial $line] 1.8 $thresholds $edges] points]]
        }
        set waves
    }
} -result {{14 6 6 10 10} {14 6 6 10 10}}

# Liberty

test constraints-read-1 {the test Liberty gives sixteen setup and hold constraints and the pulse at each of two points} -body {
    set data [constraints::liberty $good rm_dice $description]
    set constraints [dict get $data constraints]
    list [llength $constraints] [format %.3g [dict get [lindex $constraints 16] value]] [format %.3g [dict get [lindex $constraints end] value]] [dict get $data loads]
} -result {34 3e-10 4e-10 {A 3e-14 B 3e-14 C 3e-14 D 3e-14}}

test constraints-read-8 {the first point takes the first entry of every axis, the last point the last} -body {
    set path [liberty points setup_nBL2_fall 0.123 slew_setup_nBL2_fall 0.02 last_setup 0.456]
    set result {}
    foreach constraint [dict get [constraints::liberty $path rm_dice $description] constraints] {
        if {[constraints::Label $constraint] eq "setup nBL2 fall"} {
            lappend result [lmap key {at value related constrained} {
                set value [dict get $constraint $key]
                expr {[string is double $value] ? [format %.3g $value] : $value}
            }]
        }
    }
    set result
} -result {{first 1.23e-10 1e-11 2e-11} {last 4.56e-10 1e-10 1e-10}}

test constraints-read-9 {a table with a row short of its index fails} -body {
    set path [edit shortrow $good {"0.5000000000, 0.38");} {"0.5000000000");}]
    constraints::liberty $path rm_dice $description
} -returnCodes error -match glob -result {*table does not match its 2 by 2 index}

test constraints-read-2 {one pin without hold fails, naming both edges} -body {
    constraints::liberty [file join $cases missing_hold.lib] rm_dice $description
} -returnCodes error -match glob -result {*lacks hold nBL2 rise, hold nBL2 fall}

test constraints-read-3 {a cut-off Liberty fails} -body {
    constraints::liberty [file join $cases garbled.lib] rm_dice $description
} -returnCodes error -match glob -result {*Liberty: text ends early}

test constraints-read-4 {the pulse as an attribute alone} -body {
    set path [edit attribute $good {timing_type : "min_pulse_width";} {timing_type : "min_pulse_width_low";}]
    set path [edit attribute $path {capacitance : 0.0020000000;} "capacitance : 0.002;\n            min_pulse_width_high : 0.25;"]
    set pulse [lindex [dict get [constraints::liberty $path rm_dice $description] constraints] end]
    list [dict get $pulse kind] [format %.3g [dict get $pulse value]] [format %.3g [dict get $pulse related]]
} -result {pulse 2.5e-10 1e-10}

test constraints-read-5 {no pulse at all fails} -body {
    set path [edit nopulse $good {timing_type : "min_pulse_width";} {timing_type : "min_pulse_width_low";}]
    constraints::liberty $path rm_dice $description
} -returnCodes error -match glob -result {*lacks pulse WL}

test constraints-read-6 {a table and an attribute that disagree fail} -body {
    set path [edit both $good {capacitance : 0.0020000000;} "capacitance : 0.002;\n            min_pulse_width_high : 0.25;"]
    constraints::liberty $path rm_dice $description
} -returnCodes error -match glob -result {*2 different min pulse widths on WL}

test constraints-read-7 {a node without max_capacitance fails} -body {
    set path [edit noload $good {max_capacitance : 0.03;
            function : "IQN";} {function : "IQN";}]
    constraints::liberty $path rm_dice $description
} -returnCodes error -match glob -result {*has no max_capacitance}

# ngspice results

proc log {name text} {
    global scratch
    set path [file join $scratch $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test constraints-results-1 {final voltages and swings by run} -body {
    set result [constraints::results [log good "Circuit: x\nresult 1 0 1.8 0 1.8 0 0 0 0\nresult 0 1.79 1E-06 1.8 -2e-3 0.01 0 2e-4 0\n"] 2 4]
    dict map {run values} $result {lmap value $values {format %.3g $value}}
} -result {1 {0 1.8 0 1.8 0 0 0 0} 0 {1.79 1e-06 1.8 -0.002 0.01 0 0.0002 0}}

test constraints-results-2 {a garbled value fails} -body {
    constraints::results [log garbled "result 0 1.8 0 1.8 0 0 0 0 0\nresult 1 0 1.8 0 1.8o 0 0 0 0\n"] 2 4
} -returnCodes error -match glob -result {*"1.8o" is not a number}

test constraints-results-3 {a missing measurement fails} -body {
    constraints::results [log short "result 0 1.8 0 1.8 0 0 0 0 0\nresult 1 0 1.8 0 1.8 0 0 0\n"] 2 4
} -returnCodes error -match glob -result {*cannot read "result 1 0 1.8 0 1.8 0 0 0"}

test constraints-results-4 {a missing run fails} -body {
    constraints::results [log missing "result 0 1.8 0 1.8 0 0 0 0 0\n"] 2 4
} -returnCodes error -match glob -result {*no result for run 1}

test constraints-results-5 {a run reported twice fails} -body {
    constraints::results [log twice "result 0 1.8 0 1.8 0 0 0 0 0\nresult 0 1.8 0 1.8 0 0 0 0 0\nresult 1 0 1.8 0 1.8 0 0 0 0\n"] 2 4
} -returnCodes error -match glob -result {*run 0 reported twice}

test constraints-results-6 {an ngspice error line fails} -body {
    constraints::results [log error "Error: unknown subckt\nresult 0 1.8 0 1.8 0 0 0 0 0\nresult 1 0 1.8 0 1.8 0 0 0 0\n"] 2 4
} -returnCodes error -match glob -result {*ngspice reports 1 error lines*}

test constraints-results-7 {nan fails} -body {
    constraints::results [log nan "result 0 1.8 0 1.8 0 0 nan 0 0\n"] 1 4
} -returnCodes error -match glob -result {*"nan" is not a number}

test constraints-results-8 {a failed window measurement fails} -body {
    constraints::results [log window "meas tran high_c failed!\nresult 0 1.8 0 1.8 0 0 0 0 0\n"] 1 4
} -returnCodes error -match glob -result {*ngspice reports 1 error lines, first: meas tran high_c failed!}

# The whole bench, without simulation

test constraints-bench-1 {every run reported as stored 1 fails all seventeen constraints at both points} -body {
    lassign [bench $good PATH $fakepath NGSPICE_FAULT none] status output
    list $status [figure $output]
} -result {0 34}

test constraints-bench-11 {runs that reach the rails but still move store nothing, and the rule is printed} -body {
    lassign [bench $good PATH $fakepath NGSPICE_FAULT moving] status output
    set verdicts [results $output]
    list $status [figure $output] [dict get $verdicts {setup BL1 rise 1}] [regexp -line {^setup BL1 rise\s+10\.0/10\.0\s+pair\s+1\s+\S+\s+moving\s} $output] \
        [regexp -line {^judged 5 ns after the last edge: stored when every node is within 10% of vdd of its rail and moved less than 1% of vdd over the last 1 ns$} $output]
} -result {0 34 {not stored at the stated value} 1 1}

test constraints-bench-12 {a negative swing fails the run} -body {
    bench $good PATH $fakepath NGSPICE_FAULT swing
} -match glob -result {1 {constraints: run 3: C has a negative swing, -0.01 V}}

test constraints-bench-2 {garbled ngspice output fails the run} -body {
    bench $good PATH $fakepath NGSPICE_FAULT garbled
} -match glob -result {1 {constraints: *"1.8o" is not a number}}

test constraints-bench-3 {a missing measurement fails the run} -body {
    bench $good PATH $fakepath NGSPICE_FAULT short
} -match glob -result {1 {constraints: *cannot read "result 3 1.8 0 1.8"}}

test constraints-bench-4 {a missing run fails} -body {
    bench $good PATH $fakepath NGSPICE_FAULT missing
} -match glob -result {1 {constraints: *no result for run 3}}

test constraints-bench-5 {an ngspice error fails} -body {
    bench $good PATH $fakepath NGSPICE_FAULT error
} -match glob -result {1 {constraints: *error lines, first: Error: unknown subckt*}}

test constraints-bench-6 {an ngspice crash fails} -body {
    bench $good PATH $fakepath NGSPICE_FAULT crash
} -match glob -result {1 {constraints: ngspice failed*}}

test constraints-bench-7 {a Liberty without one pin's hold fails} -body {
    bench [file join $cases missing_hold.lib]
} -match glob -result {1 {constraints: *lacks hold nBL2 rise, hold nBL2 fall}}

test constraints-bench-8 {a missing Liberty fails} -body {
    bench [file join $scratch absent.lib]
} -match glob -result {1 {constraints: cannot read Liberty *absent.lib}}

test constraints-bench-9 {a netlist without the cell fails} -body {
    bench $good SIGNOFF_NETLIST [file join $root cells rm_trinv_1.cdl]
} -match glob -result {1 {constraints: no .subckt rm_dice in *}}

test constraints-bench-10 {a missing header setting fails} -body {
    bench $good SIGNOFF_HEADER ""
} -result {1 {constraints: SIGNOFF_HEADER is not set}}

# Simulated on the hand netlist at tt

# Own search for the setup of BL1 writing 1 (slew 500 ps) and 0 (slew 10 ps): straight
# 20-80% ramps of slew / 0.6, timed at 50%, a 300 ps WL pulse, judged 5 ns after WL falls
# at the rails and still over the last 1 ns
proc boundaries {} {
    global header netlist scratch
    set lines [list "* own setup search" ".include $header" ".include $netlist" \
        "x_cell wl bl1 nbl1 bl2 nbl2 0 0 vpwr vpwr a b c d rm_dice" "v_vpwr vpwr 0 1.8"]
    lappend lines "v_wl wl 0 pwl(0 1.8 191.67p 1.8 208.33p 0 1991.67p 0 2008.33p 1.8 2291.67p 1.8 2308.33p 0)"
    foreach line {bl1 nbl1 bl2 nbl2} {
        lappend lines "v_$line $line 0 pwl(0 0 1 0)"
    }
    foreach node {a b c d} {
        lappend lines "c_$node $node 0 30f"
    }
    lappend lines ".control"
    foreach data {1 0} slew {500e-12 10e-12} {
        set high [expr {1.8 * $data}]
        set low [expr {1.8 - $high}]
        lappend lines "alter @v_bl2\[pwl\] = \[ 0 $low 491.67p $low 508.33p $high \]" \
            "alter @v_nbl2\[pwl\] = \[ 0 $high 491.67p $high 508.33p $low \]" \
            "let low = 0" "let high = 1e-9" "let ramp = $slew / 0.6" "let count = 0" \
            "while count < 10" \
            "let setup = (low + high) / 2" \
            "let start = 2.3e-9 - setup - ramp / 2" \
            "let stop = start + ramp" \
            "alter @v_bl1\[pwl\] = \[ 0 $low \$&start $low \$&stop $high \]" \
            "alter @v_nbl1\[pwl\] = \[ 0 $high \$&start $high \$&stop $low \]" \
            "tran 5p 7308.33p" \
            "let last = length(time) - 1" \
            "let ok = (abs(v(a)\[last\] - $high) lt 0.18) * (abs(v(b)\[last\] - $low) lt 0.18) * (abs(v(c)\[last\] - $high) lt 0.18) * (abs(v(d)\[last\] - $low) lt 0.18)" \
            {*}[concat {*}[lmap node {a b c d} {list "meas tran early_$node find v($node) at=6308.33p" \
                "let ok = ok * (abs(early_$node - v($node)\[last\]) lt 0.018)"}]] \
            "if ok" "let high = setup" "else" "let low = setup" "end" \
            "let count = count + 1" "end" "echo boundary $data \$&high"
    }
    lappend lines "quit" ".endc" ".end"
    set deck [file join $scratch own.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $scratch
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    cd $here
    foreach data {1 0} {
        if {![regexp -line "^boundary $data (\\S+)$" $output -> value] || ![string is double -strict $value] || $value >= 1e-9} {
            error "own search found no boundary for $data"
        }
        lappend result $value
    }
    return $result
}

# A Liberty value 10% or 2 ps above a boundary stores, and 30% short of it does not
proc above {boundary} {
    format %.4f [expr {($boundary + max(0.1 * abs($boundary), 2e-12)) * 1e9}]
}

# The own search moves BL1 late alone, so its rows are those with the pair late
test constraints-sim-1 {the bench agrees with an own search on BL1 setup, and catches the edges swapped} -body {
    lassign [boundaries] rise fall
    set right [liberty right setup_BL1_rise [above $rise] slew_setup_BL1_rise 0.5 setup_BL1_fall [above $fall]]
    set swapped [liberty swapped setup_BL1_rise [above $fall] slew_setup_BL1_rise 0.5 setup_BL1_fall [above $rise]]
    lassign [bench $right] status output
    lassign [bench $swapped] status2 output2
    set rows [rows $output]
    set rows2 [rows $output2]
    list [expr {$rise > 1.8 * $fall}] $status $status2 \
        [lrange [dict get $rows {{setup BL1 rise} 10.0/500.0 pair 1}] 0 1] [lrange [dict get $rows {{setup BL1 fall} 10.0/10.0 pair 0}] 0 1] \
        [lindex [dict get $rows2 {{setup BL1 rise} 10.0/500.0 pair 1}] 0] [lindex [dict get $rows2 {{setup BL1 fall} 10.0/10.0 pair 0}] 1]
} -result {1 0 0 {stored {not stored}} {stored {not stored}} {not stored} stored}

test constraints-sim-2 {a setup 30% too small and a hold so large it holds short are both caught} -body {
    set path [liberty faults setup_BL2_fall 0.203 hold_nBL1_rise 0.2]
    lassign [bench $path] status output
    set verdicts [results $output]
    list $status [figure $output] [dict get $verdicts {setup BL2 fall 0}] [dict get $verdicts {hold nBL1 rise 1}] \
        [dict get $verdicts {setup BL2 rise 1}] [llength [dict keys $verdicts]] [llength [dict keys [rows $output]]]
} -result {0 2 {not stored at the stated value} {still stored when short} ok 18 68}

# The hand netlist's edges at 10 ps slews, 30 fF: setup of BL1 rising 235.6 ps with its pair
# late alone and 260.3 ps with all four lines, hold of nBL2 falling -40.6 and -23.5 ps
test constraints-sim-4 {a setup and a hold that store with their pair late alone but not with all four lines late are caught} -body {
    set path [liberty pairs setup_BL1_rise 0.25 hold_nBL2_fall -0.032]
    lassign [bench $path] status output
    set rows [rows $output]
    list $status [figure $output] \
        [dict get $rows {{setup BL1 rise} 10.0/10.0 pair 1}] [dict get $rows {{setup BL1 rise} 10.0/10.0 all 1}] \
        [lindex [dict get $rows {{hold nBL2 fall} 10.0/10.0 pair 0}] 0] [lindex [dict get $rows {{hold nBL2 fall} 10.0/10.0 all 0}] 0]
} -result {0 2 {stored {not stored} {not stored at the stated value}} {{not stored} {not stored} {not stored at the stated value}} stored {not stored}}

# One pulse run writing 1, judged at the bench's time and 2 ns after WL falls, when A is
# within 10% of its rail (1.78 V) but still rising 0.36 V a ns
test constraints-sim-3 {a write judged while its nodes still move is not stored, and judged at the bench's time it is} -body {
    set data [constraints::liberty $good rm_dice $description]
    set thresholds [dict get $data thresholds]
    set pulse [lindex [dict get $data constraints] end]
    set run [dict merge [constraints::run $description $pulse [dict get $pulse value] 1 [dict get $pulse value] $thresholds] \
        [dict create constraint $pulse index 0 at stated value [dict get $pulse value]]]
    set result {}
    foreach {settle window} {5e-9 1e-9 2e-9 1e-9} {
        set constraints::settle $settle
        set constraints::window $window
        set folder [file join $scratch moving_$settle]
        file mkdir $folder
        set deck [file join $folder deck.sp]
        set channel [open $deck w]
        puts -nonewline $channel [constraints::deck rm_dice $description [dict get $data loads] [list $run] 1.8 $thresholds $header $netlist]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts -nonewline $channel [char::deck::spiceinit]
        close $channel
        exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
        set values [dict get [constraints::results [file join $folder run.log] 1 4] 0]
        lappend result [constraints::outcome $description 1 $values 1.8] [expr {[lindex $values 0] > 1.62}]
    }
    set result
} -cleanup {
    set constraints::settle 5e-9
    set constraints::window 1e-9
} -result {stored 1 moving 1}

test constraints-deck-1 {a judging window as long as the settling time fails} -body {
    set data [constraints::liberty $good rm_dice $description]
    set runs [constraints::runs $description [dict get $data constraints] [dict get $data thresholds]]
    set constraints::window $constraints::settle
    constraints::deck rm_dice $description [dict get $data loads] $runs 1.8 [dict get $data thresholds] $header $netlist
} -cleanup {
    set constraints::window 1e-9
} -returnCodes error -result {the judging window of 5000.0 ps must lie inside the 5000.0 ps after the last edge}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
