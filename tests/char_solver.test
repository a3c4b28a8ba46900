package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests char_solver [pid]]
file delete -force $scratch
file mkdir $scratch

set corner [char::corners::find [file join $root signoff rugged_match.limits.toml] ss]
set cell [char::describe::load rm_dice]
# The hand netlist, since the unit tests run before the build extracts one
set netlist [file join $root cells rm_dice.cdl]
# Stated ss pulses of the hand netlist by slew (ns), about 5% over its searches' 147 and 476 ps
set pulses {0.01 0.155 0.35 0.5}
# Finer than the characteriser's count, so that a step of the bracket is at most 0.11 ps
set count 14

# The characteriser's solver, and one 10 times tighter in reltol and 4 times in step
proc tighter {options step} {
    if {![regexp {(?:^|\s)reltol=(\S+)} $options -> reltol] || ![string is double -strict $reltol]} {
        error "no reltol in \"$options\""
    }
    regsub {((?:^|\s)reltol=)\S+} $options "\\1[expr {$reltol / 10}]" options
    return [list $options [expr {$step / 4}]]
}

set characteriser [list $char::latch::options $char::latch::step]
set tightened [tighter {*}$characteriser]

# Deck of case 0 (write 1 over 0, every node at 8 fF) of a run with both slews at one value
proc write {name run slew settings} {
    global scratch cell corner netlist pulses count
    set folder [file join $scratch $name]
    set reduced [dict replace $cell constraint [list $slew]]
    set plan [char::plan::run $reduced $run]
    dict set plan cases [lrange [dict get $plan cases] 0 0]
    set saved [list $char::latch::options $char::latch::step $char::latch::count]
    lassign $settings char::latch::options char::latch::step
    set char::latch::count $count
    set widths [expr {[dict get $plan kind] eq "pulse" ? {} : [list [dict get $pulses $slew]]}]
    try {
        char::deck::write $reduced $corner $netlist $plan $folder $widths
    } finally {
        lassign $saved char::latch::options char::latch::step char::latch::count
    }
    return [list $folder $reduced $plan]
}

# Last passing value of each search, every ngspice at once
proc searches {list} {
    global corner count
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set started {}
    foreach {name run slew settings} $list {
        lassign [write $name $run $slew $settings] folder reduced plan
        set channel [open "|sh -c {cd '$folder' && ngspice -b deck.sp > run.log 2>&1}"]
        lappend started $name $folder $reduced $plan $channel
    }
    set result {}
    set saved $char::latch::count
    set char::latch::count $count
    try {
        foreach {name folder reduced plan channel} $started {
            close $channel
            char::results::log [file join $folder run.log]
            set table [char::results::table $reduced $corner $plan [file join $folder results.part]]
            set bound [dict get [char::latch::bounds $plan $table] {0 0 0}]
            if {$bound eq ""} {
                error "$name: the write is never lost"
            }
            dict set result $name $bound
        }
    } finally {
        set char::latch::count $saved
    }
    return $result
}

# How far an edge moved between the two settings, where that is more than the
# characteriser's tolerance
proc moved {chosen tight} {
    if {abs($chosen - $tight) > $char::latch::tolerance * 1e-9} {
        return [list [format "moved %.3f ps" [expr {($chosen - $tight) * 1e12}]]]
    }
    return {}
}

# A stated value short of the guard band past the edge at the tighter settings
proc short {kind chosen tight} {
    if {$kind eq "pulse"} {
        set stated [expr {[char::latch::stated [expr {$chosen * 1e9}]] * 1e-9}]
        set least [expr {$tight * $char::latch::widen}]
    } else {
        set stated [expr {[lindex [char::latch::guarded [list [list [expr {$chosen * 1e9}]]]] 0 0] * 1e-9}]
        lassign $char::latch::guard band share
        set least [expr {$tight + max($band * 1e-9, $share * abs($tight))}]
    }
    if {$stated < $least} {
        return [list [format "stated %.3f ps inside %.3f ps" [expr {$stated * 1e12}] [expr {$least * 1e12}]]]
    }
    return {}
}

test char-solver-1 {the tighter settings divide reltol by 10 and the step by 4, and settings without reltol fail} -body {
    list [tighter "klu method=gear reltol=1e-3 trtol=0.15" 2e-11] [catch {tighter "klu method=gear" 2e-11} message] $message
} -result {{{klu method=gear reltol=0.0001 trtol=0.15} 5e-12} 1 {no reltol in "klu method=gear"}}

test char-solver-2 {an edge that moved just inside the tolerance agrees, one just outside does not, in both orders} -body {
    set result {}
    foreach share {0.99 1.01} {
        foreach sign {1 -1} {
            lappend result [llength [moved [expr {-1e-11 + $sign * $share * $char::latch::tolerance * 1e-9}] -1e-11]]
        }
    }
    set result
} -result {0 0 1 1}

test char-solver-3 {the stated value keeps its guard band past an edge that moved out by up to the tolerance, and not by more} -body {
    set result {}
    foreach kind {hold setup pulse} edge {-1.3e-11 1.7e-10 1.5e-10} {
        foreach share {0.95 1.05} {
            lappend result [llength [short $kind $edge [expr {$edge + $share * $char::latch::tolerance * 1e-9}]]]
        }
    }
    set result
} -result {0 1 0 1 0 1}

# The bench's point for the holds and the pulse, and the slowest WL and line ramps, where
# the solver moves the edges most, for a setup and a hold with one pair late and with every
# line late
set failure [catch {searches [list \
    hold_BL1_chosen hold_BL1_1 0.01 $characteriser hold_BL1_tight hold_BL1_1 0.01 $tightened \
    hold_BL2_chosen hold_BL2_1 0.01 $characteriser hold_BL2_tight hold_BL2_1 0.01 $tightened \
    slow_hold_chosen hold_BL2_1 0.35 $characteriser slow_hold_tight hold_BL2_1 0.35 $tightened \
    slow_setup_chosen setup_BL2_1 0.35 $characteriser slow_setup_tight setup_BL2_1 0.35 $tightened \
    all_hold_chosen hold_all_1 0.35 $characteriser all_hold_tight hold_all_1 0.35 $tightened \
    all_setup_chosen setup_all_1 0.35 $characteriser all_setup_tight setup_all_1 0.35 $tightened \
    pulse_chosen pulse_WL 0.01 $characteriser pulse_tight pulse_WL 0.01 $tightened]} edges]

foreach {number name kind label} {
    4 hold_BL1 hold {ss hold of BL1 falling, slews 10 ps}
    5 hold_BL2 hold {ss hold of BL2 falling, slews 10 ps}
    6 slow_hold hold {ss hold of BL2 falling, slews 350 ps}
    7 slow_setup setup {ss setup of BL2 rising, slews 350 ps}
    8 pulse pulse {ss shortest WL pulse, slew 10 ps}
    10 all_hold hold {ss hold of every line after writing 1, slews 350 ps}
    11 all_setup setup {ss setup of every line writing 1, slews 350 ps}
} {
    test char-solver-$number "$label: the tighter settings agree, and the stated value keeps its guard band" -body {
        if {$failure} {
            error $edges
        }
        set chosen [dict get $edges ${name}_chosen]
        set tight [dict get $edges ${name}_tight]
        concat [moved $chosen $tight] [short $kind $chosen $tight]
    } -result {}
}

test char-solver-9 {a search whose run did not finish fails} -body {
    lassign [write unfinished pulse_WL 0.01 $characteriser] folder reduced plan
    set channel [open [file join $folder results.part] w]
    puts $channel "begin rm_dice ss pulse_WL"
    close $channel
    char::results::table $reduced $corner $plan [file join $folder results.part]
} -returnCodes error -match glob -result {*the run did not finish}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
