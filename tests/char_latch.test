package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char latch]
file delete -force $scratch
file mkdir $scratch

set limits [file join $root signoff rugged_match.limits.toml]
set corner [char::corners::find $limits tt]
set cell [char::describe::load rm_dice]

proc names {runs} {
    set result {}
    foreach run $runs {
        lappend result [dict get $run name] [llength [dict get $run cases]]
    }
    return $result
}

# Description and plan
test char-latch-1 {runs of rm_dice: arcs, pins, leakage, power, then the pulse before setup and hold} -body {
    names [char::plan::runs $cell]
} -result {WL_A_rising_edge 2 WL_B_rising_edge 2 WL_C_rising_edge 2 WL_D_rising_edge 2 BL1_A_combinational 2 BL1_C_combinational 2 BL1_B_combinational 2 BL1_D_combinational 2 capacitance_WL 4 capacitance_BL1 4 leakage 4 power_WL 4 power_BL1 4 pulse_WL 14 setup_BL1_1 14 setup_BL2_1 14 setup_all_1 14 setup_BL1_0 14 setup_BL2_0 14 setup_all_0 14 hold_BL1_1 14 hold_BL2_1 14 hold_all_1 14 hold_BL1_0 14 hold_BL2_0 14 hold_all_0 14}

test char-latch-2 {a write is an edge of WL from the other stored value, a transparent arc moves all four lines} -body {
    set result {}
    foreach name {WL_A_rising_edge WL_B_rising_edge BL1_B_combinational} {
        foreach case [dict get [char::plan::run $cell $name] cases] {
            lappend result [dict get $case levels] [dict get $case output_edge]
        }
    }
    lappend result [char::describe::group $cell BL1] [lmap pin {BL1 nBL1 BL2 nBL2} {char::describe::polarity $cell $pin}]
} -result {{BL1 0 IQ 1} fall {BL1 1 IQ 0} rise {BL1 0 IQ 1} rise {BL1 1 IQ 0} fall {WL 1} fall {WL 1} rise {BL1 nBL1 BL2 nBL2} {1 0 1 0}}

test char-latch-3 {outputs follow the data while WL is 1 and hold the stored value while it is 0} -body {
    list [char::describe::output $cell A {WL 1 BL1 0}] [char::describe::output $cell B {WL 0 BL1 0 IQ 1}] \
        [char::describe::known $cell {WL 0 BL1 1 IQ 0}]
} -result {{0 0} {0 0} {WL 0 BL1 1 IQ 0 nBL1 0 BL2 1 nBL2 0 A 0 B 1 C 0 D 1}}

test char-latch-4 {a shut latch with no stored value fails} -body {
    char::describe::output $cell A {WL 0 BL1 1}
} -returnCodes error -result "output A: no stored value in WL 0 BL1 1 nBL1 0 BL2 1 nBL2 0"

test char-latch-5 {loadings: every output heavy, then the true outputs, then the complement, then each lighter load on all} -body {
    char::latch::loadings $cell
} -result {{A 0.008 B 0.008 C 0.008 D 0.008} {A 0.008 B 0.0005 C 0.008 D 0.0005} {A 0.0005 B 0.008 C 0.0005 D 0.008} {A 0.004 B 0.004 C 0.004 D 0.004} {A 0.002 B 0.002 C 0.002 D 0.002} {A 0.001 B 0.001 C 0.001 D 0.001} {A 0.0005 B 0.0005 C 0.0005 D 0.0005}}

test char-latch-48 {a grid of one load gives one loading} -body {
    char::latch::loadings [dict replace $cell grid [dict replace [dict get $cell grid] loads {0.008}]]
} -result {{A 0.008 B 0.008 C 0.008 D 0.008}}

test char-latch-49 {a setup run moves its own pair late, the run of every line all four} -body {
    lmap name {setup_BL1_1 setup_BL2_1 hold_all_0} {
        set run [char::plan::run $cell $name]
        list [dict get $run late] [dict exists $run pair]
    }
} -result {{{BL1 nBL1} 1} {{BL2 nBL2} 1} {{BL1 nBL1 BL2 nBL2} 0}}

test char-latch-6 {setup and hold runs take the pulse run, in the list that Make reads} -body {
    set channel [open "|[list [info nameofexecutable] [file join $root char char.tcl] --limits $limits --cell rm_dice runs]"]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lsearch -all -inline $lines *:*]
} -result {26 {setup_BL1_1:pulse_WL setup_BL2_1:pulse_WL setup_all_1:pulse_WL setup_BL1_0:pulse_WL setup_BL2_0:pulse_WL setup_all_0:pulse_WL hold_BL1_1:pulse_WL hold_BL2_1:pulse_WL hold_all_1:pulse_WL hold_BL1_0:pulse_WL hold_BL2_0:pulse_WL hold_all_0:pulse_WL}}

test char-latch-7 {pairs that leave out a line of the data fail} -body {
    char::describe::read [file join $cases cells half_pair.tcl]
} -returnCodes error -match glob -result "*pairs must hold every line of BL1: BL1 nBL1 BL2 nBL2"

test char-latch-8 {an edge arc from a pin other than the enable fails} -body {
    char::describe::read [file join $cases cells edge_from_data.tcl]
} -returnCodes error -match glob -result "*an edge arc starts at the enable of a latch"

test char-latch-9 {an input cannot both follow and oppose, and a grid name must be one word} -body {
    set result {}
    foreach {name line} {both {input BL2 -same BL1 -complement BL1} grid {grid -name "two words"}} {
        set path [file join [temporaryDirectory] $name.tcl]
        makeFile "input BL1\n$line\n" $path
        catch {char::describe::read $path} message
        lappend result $message
    }
    set result
} -match glob -result {{*input BL2: give one of -complement and -same} {*grid -name: give a lower-case word, not "two words"}}

test char-latch-10 {a constraint deck without one shortest pulse a slew fails} -body {
    char::deck::text $cell $corner [file join $root cells rm_dice.cdl] [char::plan::run $cell setup_BL1_1] {0.1}
} -returnCodes error -result {setup_BL1_1 needs one shortest pulse for each WL slew, not "0.1"}

# The bisection, run in ngspice on a made-up outcome
proc searchdeck {folder top bottom threshold} {
    file mkdir $folder
    set body [list "let outcome = value gt $threshold"]
    # Batch mode wants an analysis, and the search wants the constant plot
    set lines [list "* search" "v1 n 0 1" "r1 n 0 1k" ".control" "op" "destroy all" "echo \"begin rm_dice tt setup_BL1_1\" > results.part"]
    lappend lines {*}[char::latch::search $char::latch::count $top $bottom $body "case=0 related=0 constrained=0"]
    lappend lines "echo \"end\" >> results.part" ".endc" ".end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [char::deck::spiceinit]
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    char::results::log [file join $folder run.log]
    set records [char::results::read [file join $folder results.part] rm_dice tt setup_BL1_1]
    return [lindex $records 0 1]
}

proc searchrun {kind} {
    return [dict create name made_up kind $kind]
}

test char-latch-11 {the bisection stops after its count, one step of the bracket around the answer} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set fields [searchdeck [file join $scratch search] 1e-9 -1e-9 3.137e-10]
    set step [expr {2e-9 / 1024}]
    set bound [dict get [char::latch::bounds [searchrun constraint] [dict create {0 0 0} $fields]] {0 0 0}]
    list [expr {int([dict get $fields runs])}] [expr {[dict get $fields fail] <= 3.137e-10 && 3.137e-10 < $bound}] \
        [expr {$bound - 3.137e-10 <= $step}]
} -result {12 1 1}

test char-latch-12 {a bracket whose top does not store fails after one run} -body {
    set fields [searchdeck [file join $scratch above] 1e-9 -1e-9 2e-9]
    list [expr {int([dict get $fields runs])}] [catch {char::latch::bounds [searchrun constraint] [dict create {0 0 0} $fields]} message] $message
} -result {1 1 {made_up case 0 at slews 0/0: the cell does not store even at the top of the bracket, 1e-09 s}}

test char-latch-13 {a pulse that stores at the bottom of its bracket fails after two runs} -body {
    set fields [searchdeck [file join $scratch below] 1e-9 0 -1e-9]
    list [expr {int([dict get $fields runs])}] [catch {char::latch::bounds [searchrun pulse] [dict create {0 0 0} $fields]} message] $message
} -result {2 1 {made_up case 0 at slews 0/0: the cell stores even at the bottom of the bracket, 0 s}}

test char-latch-14 {a pair that never loses the write sets no bound, and a point that no case bounds fails} -body {
    set fields [searchdeck [file join $scratch never] 1e-9 -1e-9 -2e-9]
    set bounds [char::latch::bounds [searchrun constraint] [dict create {0 0 0} $fields {1 0 0} $fields]]
    list $bounds [catch {char::latch::worst made_up $bounds 1 1} message] $message
} -result {{{0 0 0} {} {1 0 0} {}} 1 {made_up: no case bounds the point at slews 0/0}}

# Worst over starting values and loadings
test char-latch-15 {each point takes the greatest bound over the cases, in both orders} -body {
    set result {}
    foreach pair {{3e-11 7e-11} {7e-11 3e-11}} {
        lassign $pair first second
        set bounds [dict create {0 0 0} $first {1 0 0} $second {2 0 0} "" \
            {0 0 1} $second {1 0 1} $first {2 0 1} -5e-11]
        lappend result [char::latch::worst made_up $bounds 1 2]
    }
    set result
} -result {{{0.07 0.07}} {{0.07 0.07}}}

test char-latch-16 {the shortest pulse of each slew is the greatest over values and loadings} -body {
    set result {}
    foreach pair {{9e-11 4e-11} {4e-11 9e-11}} {
        lassign $pair first second
        lappend result [char::latch::worst made_up [dict create {0 0 0} $first {1 0 0} $second {0 1 0} 2e-10 {1 1 0} 1e-10] 2 1]
    }
    set result
} -result {{0.09 0.2} {0.09 0.2}}

test char-latch-17 {the stated shortest pulse is the greatest search result, moved out by the tolerance and widened} -body {
    set run [dict create name pulse_WL kind pulse cases {{} {}}]
    set table {}
    foreach case {0 1} pass {1.2e-10 1e-10} {
        foreach slew {0 1} {
            dict set table [list $case $slew 0] [dict create top 1e-9 bottom 0 stored_top 1 stored_bottom 0 \
                pass [expr {$pass * (1 + $slew)}] fail [expr {$pass * (1 + $slew) - 5e-13}] runs 12]
        }
    }
    lmap value [char::latch::shortest $cell $run $table] {format %.4f $value}
} -result {0.1268 0.2528}

test char-latch-17b {setup and hold take 2 ps past the tolerance below 100 ps and 2% above it, either sign} -body {
    lmap value [concat {*}[char::latch::guarded {{0.099 0.101} {-0.099 -0.101}}]] {format %.5f $value}
} -result {0.10180 0.10382 -0.09620 -0.09818}

test char-latch-18 {a step just wider than the bracket allows fails, one just inside passes} -body {
    set step [expr {2e-9 / 1024}]
    set result {}
    foreach share {1.04 1.06} {
        set fields [dict create top 1e-9 bottom -1e-9 stored_top 1 stored_bottom 0 pass 1e-10 \
            fail [expr {1e-10 - $share * $step}] runs 12]
        lappend result [catch {char::latch::bounds [searchrun constraint] [dict create {0 0 0} $fields]}]
    }
    set result
} -result {0 1}

test char-latch-19 {a search one run past its count fails} -body {
    set fields [dict create top 1e-9 bottom -1e-9 stored_top 1 stored_bottom 0 pass 1e-10 fail 9.9e-11 runs 13]
    char::latch::bounds [searchrun constraint] [dict create {0 0 0} $fields]
} -returnCodes error -result "made_up case 0 at slews 0/0: 13 runs where 12 were expected"

# The judgement of a search on made-up node waveforms: levels at stop, and a swing of d
# volts on C between 5.2 and 5.8 ns, inside the last ns before stop
test char-latch-46 {a node just inside its rail band and still is stored; one just outside, or moving just over 1% of vdd, is not} -body {
    set folder [file join $scratch stored]
    file mkdir $folder
    set lines [list "* stored" "va A 0 dc 0" "vb B 0 dc 0" "vc C 0 dc 0" "vd D 0 dc 0" ".control"]
    foreach {a c d} {1.8 1.8 0 1.63 1.8 0 1.61 1.8 0 1.8 1.8 0.0175 1.8 1.8 0.0185 1.8 1.63 0.0175} {
        lappend lines "alter @va\[dc\] = $a" "alter @vb\[dc\] = 0" "alter @vd\[dc\] = 0" \
            "alter @vc\[pwl\] = \[ 0 [expr {$c - $d}] 5.2e-9 [expr {$c - $d}] 5.8e-9 $c \]" \
            "let stop = 6e-9" [char::latch::Transient] \
            {*}[char::latch::Stored $cell $corner {WL 0 IQ 1}] \
            "echo outcome \$&outcome" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [string map {"vc C 0 dc 0" "vc C 0 pwl(0 0 1 0)"} $lines] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [char::deck::spiceinit]
    close $channel
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    lmap {- value} [regexp -all -inline -line {^outcome (\S+)$} $output] {set value}
} -result {1 1 0 1 0 1}

test char-latch-47 {a judging window as long as the time after the last edge fails} -body {
    set saved $char::latch::window
    set char::latch::window $char::latch::after
    try {
        char::latch::Stored $cell $corner {WL 0 IQ 1}
    } finally {
        set char::latch::window $saved
    }
} -returnCodes error -result {the judging window of 5 ns must lie inside the 5 ns after the last edge}

# Results files of a search
set reduced [dict replace $cell constraint {0.04}]
set search [char::plan::run $reduced setup_BL1_1]
dict set search cases [lrange [dict get $search cases] 0 1]

proc searches {name} {
    global reduced corner search cases
    char::results::table $reduced $corner $search [file join $cases results $name]
}

test char-latch-20 {a complete search file gives a bound and a pair that never loses} -body {
    char::latch::bounds $search [searches search_good.txt]
} -result {{0 0 0} 8.33545e-11 {1 0 0} {}}

foreach {number name message} {
    21 search_garbled.txt {*"nan" is not a number}
    22 search_missing.txt {*no result for 0/0/0}
    23 search_top.txt {*case 0 at slews 0/0: the cell does not store even at the top of the bracket*}
    24 search_steps.txt {*pass 8.33545e-11 s and fail 8.2e-11 s are not one step of the bracket apart}
    25 search_runs.txt {*11 runs where 12 were expected}
    26 search_field.txt {*search record 0 0 0 has no fail}
    27 search_unfinished.txt {*the run did not finish}
} {
    test char-latch-$number "$name fails" -body [list searches $name] -returnCodes error -match glob -result $message
}

test char-latch-28 {a table whose points no case bounds fails in the Liberty step} -body {
    char::latch::worst setup_BL1_1 [char::latch::bounds $search [searches search_never.txt]] 1 1
} -returnCodes error -result "setup_BL1_1: no case bounds the point at slews 0/0"

# Leakage states must hold
set leakage [char::plan::run $cell leakage]

test char-latch-29 {leakage states that hold give their power} -body {
    dict get [char::results::table $cell $corner $leakage [file join $cases results dice_leakage.txt]] {3} power
} -result 8.4e-12

test char-latch-30 {a leakage state that the operating point lost fails} -body {
    char::results::table $cell $corner $leakage [file join $cases results dice_leakage_lost.txt]
} -returnCodes error -match glob -result {*state !WL&!BL1&nBL1&!BL2&nBL2&A is lost, C is at 0.9 V}

test char-latch-31 {a leakage state without the level of a node fails} -body {
    char::results::table $cell $corner $leakage [file join $cases results dice_leakage_node.txt]
} -returnCodes error -match glob -result {*no level of D in state !WL&BL1&!nBL1&BL2&!nBL2&!A}

test char-latch-32 {a node just inside a tenth of vdd from its rail holds, one just past is lost} -body {
    set channel [open [file join $cases results dice_leakage.txt]]
    set text [read $channel]
    close $channel
    set result {}
    foreach volts {1.63 1.61} {
        set path [file join $scratch leakage_$volts.txt]
        set channel [open $path w]
        puts -nonewline $channel [string map [list "case=1 pin=A volts=1.8" "case=1 pin=A volts=$volts"] $text]
        close $channel
        lappend result [catch {char::results::table $cell $corner $leakage $path}]
    }
    set result
} -result {0 1}

# Energy of a write is shared by the four nodes that flip
set trinv [char::describe::load rm_trinv_1]

test char-latch-33 {a write flips four outputs; the other three keep the lightest load} -body {
    set run [char::plan::run $cell WL_B_rising_edge]
    set result {}
    foreach pair [list [list $cell $run] [list $trinv [char::plan::run $trinv A_Z_combinational]]] {
        lassign [char::liberty::Beside {*}$pair 1] count beside
        lappend result $count [format %.3g $beside]
    }
    set result
} -result {4 1.5e-15 1 0}

# Liberty and Verilog from made-up figures
proc grid {base} {
    set rows {}
    foreach slew {1 2 3 4 5} {
        set row {}
        foreach load {1 2 3 4 5} {
            lappend row [expr {$base * $slew + 0.01 * $load}]
        }
        lappend rows $row
    }
    return $rows
}

proc madeup {cell} {
    set arcs {}
    foreach arc [dict get $cell arcs] {
        set tables [dict create cell_rise [grid 0.02] cell_fall [grid 0.01] rise_transition [grid 0.03] fall_transition [grid 0.015]]
        if {[dict get $arc type] eq "rising_edge"} {
            dict set tables rise_power [grid 0.001]
            dict set tables fall_power [grid 0.0005]
        }
        lappend arcs [list $arc $tables]
    }
    set constraints {}
    foreach check {setup hold} base {0.1 -0.02} {
        foreach data {1 0} offset {0.01 0.02} {
            foreach pair {BL1 BL2} shift {0 0.001} {
                set value [expr {$base + $shift + $offset}]
                dict set constraints [list $check $pair $data] [list [list $value [expr {$value + 0.2}]] [list [expr {$value + 0.1}] [expr {$value + 0.3}]]]
            }
            # Every line late: above pair 1 and below pair 2 at the first point, above both below it
            set value [expr {$base + $offset}]
            dict set constraints [list $check * $data] [list [list [expr {$value + 0.0005}] [expr {$value + 0.15}]] [list [expr {$value + 0.2}] [expr {$value + 0.25}]]]
        }
    }
    set capacitance {}
    foreach pin {BL1 nBL1 BL2 nBL2} {
        dict set capacitance $pin {rise 0.00017 fall 0.00016}
    }
    dict set capacitance WL {rise 0.0017 fall 0.0016}
    return [dict create arcs $arcs capacitance $capacitance \
        leakage {!WL&!BL1&nBL1&!BL2&nBL2&!A 0.0084 !WL&!BL1&nBL1&!BL2&nBL2&A 0.0086 !WL&BL1&!nBL1&BL2&!nBL2&!A 0.0086 !WL&BL1&!nBL1&BL2&!nBL2&A 0.0084} \
        power [list [list {pin WL when BL1&A|!BL1&!A} {rise {-0.0007 -0.0007 -0.0007 -0.0007 -0.0007} fall {0.0007 0.0007 0.0007 0.0007 0.0007}}] \
            [list {pin BL1 when !WL} {rise {0 0 0 0 0} fall {0 0 0 0 0}}]] \
        pulse {0.09 0.35} constraints $constraints]
}

set path [file join $scratch made_up.lib]
set channel [open $path w]
puts -nonewline $channel [char::liberty::text rugged_match__tt_025C_1v80 $corner [list \
    [list $cell 12.512 [madeup $cell]] [list $trinv 7.5072 [dict create arcs {} capacitance \
        {A {rise 0.002 fall 0.002} EN {rise 0.001 fall 0.001} ENB {rise 0.001 fall 0.001} Z {rise 0.0005 fall 0.0005}} \
        leakage {!EN&ENB 0.001} power {}]]]]
close $channel
set channel [open $path]
set library [char::liberty::parse [read $channel]]
close $channel
set group [lindex [char::liberty::children $library cell rm_dice] 0]

proc timing {pin type} {
    global group
    set found {}
    foreach timing [char::liberty::children [lindex [char::liberty::children $group pin $pin] 0] timing] {
        if {[char::liberty::attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    return $found
}

proc table {timing name} {
    char::liberty::values [lindex [char::liberty::children $timing $name] 0]
}

test char-latch-34 {OpenSTA reads the latch, its constraints and pulse width with no complaint} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [file join $scratch read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    regexp -all -inline -line {^.*(?:Warning|Error).*$} $output
} -result {}

test char-latch-35 {Yosys reads the latch} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set output [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $output
} -result {}

test char-latch-36 {the reader gives back the latch, the setup of BL1 and its complement with the edges exchanged} -body {
    set latch [lindex [char::liberty::children $group latch] 0]
    set setup [lindex [timing BL1 setup_falling] 0]
    set other [lindex [timing nBL1 setup_falling] 0]
    list [lindex $latch 1] [char::liberty::attribute $latch enable] [char::liberty::attribute $latch data_in] \
        [char::liberty::attribute $setup related_pin] [table $setup rise_constraint] [table $setup fall_constraint] \
        [expr {[table $other rise_constraint] eq [table $setup fall_constraint]}]
} -result {{IQ IQN} WL BL1 WL {{0.1105000000 0.3100000000} {0.3100000000 0.4100000000}} {{0.1205000000 0.3200000000} {0.3200000000 0.4200000000}} 1}

test char-latch-37 {hold keeps the level its edge leaves; pair 2 has its own tables, each entry the larger of its pair's and every line's; the pulse is on WL} -body {
    set hold [lindex [timing BL2 hold_falling] 0]
    set pulse [lindex [timing WL min_pulse_width] 0]
    list [table $hold rise_constraint] [table $hold fall_constraint] [char::liberty::attribute $pulse related_pin] \
        [table $pulse rise_constraint] [lindex [char::liberty::children $pulse rise_constraint] 0 1]
} -result {{{0.0010000000 0.2010000000} {0.2000000000 0.3010000000}} {{-0.0090000000 0.1910000000} {0.1900000000 0.2910000000}} WL {{0.0900000000 0.3500000000}} pulse_2}

test char-latch-38 {the two cells keep their own grids} -body {
    set result {}
    foreach name {delay_storage_5x5 delay_5x5 constraint_2x2} axis {2 2 1} {
        set template [lindex [char::liberty::children $library lu_table_template $name] 0]
        foreach {key value} [lindex $template 2] {
            if {$key eq "index_$axis"} {
                lappend result [string trim [lindex [split [lindex $value 0] ,] end]]
            }
        }
    }
    list $result [char::liberty::attribute $group area]
} -result {{0.0080000000 0.0400000000 0.3500000000} 12.5120000000}

test char-latch-39 {a missing constraint table fails, of a pair or of every line} -body {
    set result {}
    foreach key {{hold BL2 0} {setup * 1}} {
        set data [madeup $cell]
        dict unset data constraints $key
        catch {char::liberty::text x $corner [list [list $cell 1 $data]]} message
        lappend result $message
    }
    set result
} -result {{no hold of BL2 writing 0 with its pair late} {no setup of BL1 writing 1 with every line late}}

test char-latch-50 {the larger of two tables is taken entry by entry, and tables of other shapes fail} -body {
    list [char::liberty::Larger {{1 5} {-2 0}} {{2 4} {-3 1}}] [char::liberty::Larger {{2 4} {-3 1}} {{1 5} {-2 0}}] \
        [char::liberty::Larger {} {{1 2}}] [catch {char::liberty::Larger {{1 2}} {{1 2} {3 4}}} message] $message \
        [catch {char::liberty::Larger {{1 2}} {{1 2 3}}} message] $message
} -result {{{2 5} {-2 1}} {{2 5} {-2 1}} {{1 2}} 1 {tables of 1 and 2 rows cannot be compared} 1 {table rows of 2 and 3 entries cannot be compared}}

test char-latch-40 {a size by hand gives the area, and a garbled one fails} -body {
    list [format %.4f [char::liberty::sizearea {4.6 2.72} rm_dice]] [catch {char::liberty::sizearea {4.6} rm_dice} message] $message
} -result {12.5120 1 {size of rm_dice: give width and height, not "4.6"}}

set verilog [file join $scratch rm_dice.v]
char::verilog::write $cell $path $verilog

test char-latch-41 {the Verilog model compiles, starts unknown, and while WL is 1 A and C follow BL1} -body {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on PATH"
    }
    set bench [file join $scratch bench.v]
    set channel [open $bench w]
    puts $channel {
module bench;
    reg wl = 0, bl = 0;
    wire a, b, c, d;
    rm_dice dut (.WL(wl), .BL1(bl), .nBL1(~bl), .BL2(bl), .nBL2(~bl), .A(a), .B(b), .C(c), .D(d));
    initial begin
        #5 $display("%b%b", a, b);
        bl = 1; wl = 1; #5 $display("%b%b%b%b", a, b, c, d);
        wl = 0; #5 bl = 0; #5 $display("%b%b%b%b", a, b, c, d);
        wl = 1; #5 $display("%b%b%b%b", a, b, c, d);
    end
endmodule}
    close $channel
    exec iverilog -g2012 -o [file join $scratch bench.out] $verilog $bench 2>@1
    exec vvp -n [file join $scratch bench.out]
} -result "xx\n1010\n1010\n0101"

test char-latch-42 {edge paths, transparent paths and checks come from the tables} -body {
    set channel [open $verilog]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^\s+(?:\(posedge WL => \((?:A|B)|\(BL1 => A|\$setup\(BL1|\$hold\(negedge WL, nBL2|\$width).*$} $text
} -result [list {        (posedge WL => (A +: BL1)) = (0.09, 0.06);} {        (BL1 => A) = (0.09, 0.06);} \
    {        (posedge WL => (B -: BL1)) = (0.09, 0.06);} {        $width(posedge WL, 0.35);} \
    {        $setup(BL1, negedge WL, 0.42);} {        $hold(negedge WL, nBL2, 0.301);}]

test char-latch-43 {two grids under one template name fail} -body {
    set other [dict replace $cell grid [dict replace [dict get $cell grid] loads {0.001 0.002 0.004 0.008 0.016}]]
    char::liberty::Header $corner [list $cell $other]
} -returnCodes error -result "two grids would share the template name delay_storage_5x5"

test char-latch-44 {a Verilog check takes the greatest entry of both tables, in both orders} -body {
    set result {}
    foreach pair {{{"0.5, 0.1"} {"0.2, 0.3"}} {{"0.2, 0.3"} {"0.1, 0.5"}}} {
        lassign $pair rise fall
        set timing [list timing {} {timing_type setup_falling} [list \
            [list rise_constraint {} [list values $rise] {}] [list fall_constraint {} [list values $fall] {}]]]
        lappend result [char::verilog::largest $timing {rise_constraint fall_constraint}]
    }
    set result
} -result {0.5 0.5}

cleanupTests
