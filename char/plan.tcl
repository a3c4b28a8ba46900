# Runs of a cell: one ngspice deck each, with the cases that it simulates

namespace eval char::plan {}

proc char::plan::Opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

proc char::plan::Levels {related edge} {
    if {$edge eq "rise"} {
        return [list [dict create $related 0] [dict create $related 1]]
    }
    return [list [dict create $related 1] [dict create $related 0]]
}

# Cases of a timing arc, from the function and three_state of its output
proc char::plan::ArcCases {cell arc} {
    set related [dict get $arc related]
    set output [dict get $arc output]
    set type [dict get $arc type]
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]

    set edges [switch -- $type {rising_edge {list rise} falling_edge {list fall} default {list rise fall}}]
    set cases {}
    foreach levels [char::describe::states $cell [list $related] $when] {
        foreach edge $edges {
            lassign [Levels $related $edge] before after
            lassign [char::describe::output $cell $output [dict merge $levels $before]] value0 float0
            lassign [char::describe::output $cell $output [dict merge $levels $after]] value1 float1
            set case [dict create levels $levels related_edge $edge]
            switch -- $type {
                combinational - rising_edge - falling_edge {
                    if {$float0 || $float1 || $value0 == $value1} {
                        continue
                    }
                    dict set case output_edge [expr {$value1 ? "rise" : "fall"}]
                    dict set case start $value0
                    dict set case final $value1
                    dict set case pull none
                    dict set case measure delay
                }
                three_state_enable {
                    if {!$float0 || $float1} {
                        continue
                    }
                    dict set case output_edge [expr {$value1 ? "rise" : "fall"}]
                    dict set case start [expr {!$value1}]
                    dict set case final $value1
                    dict set case pull switched
                    dict set case measure delay
                }
                three_state_disable {
                    if {$float0 || !$float1} {
                        continue
                    }
                    # Liberty takes cell_rise as 0 to Z and cell_fall as 1 to Z
                    dict set case output_edge [expr {$value0 ? "fall" : "rise"}]
                    dict set case start $value0
                    dict set case final [expr {!$value0}]
                    dict set case pull held
                    dict set case measure move
                }
            }
            lappend cases $case
        }
    }
    if {[llength $cases] == 0} {
        error "arc [dict get $arc related] to $output ($type) is never sensitised"
    }

    # Declared sense against the cases
    set senses {}
    foreach case $cases {
        if {$type in {combinational rising_edge falling_edge}} {
            set same [expr {[dict get $case related_edge] eq [dict get $case output_edge]}]
        } else {
            set same [expr {[dict get $case related_edge] eq "rise"}]
        }
        set sense [expr {$same ? "positive_unate" : "negative_unate"}]
        if {$sense ni $senses} {
            lappend senses $sense
        }
    }
    set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
    if {$sense ne [dict get $arc sense]} {
        error "arc [dict get $arc related] to $output ($type) is $sense, not [dict get $arc sense]"
    }
    return $cases
}

proc char::plan::CapacitanceCases {cell entry} {
    set pin [dict get $entry pin]
    set when [expr {[dict exists $entry when] ? [dict get $entry when] : ""}]
    set cases {}
    if {[dict get $cell pins $pin direction] eq "output"} {
        foreach levels [char::describe::states $cell {} $when] {
            lassign [char::describe::output $cell $pin $levels] value floating
            if {!$floating} {
                error "capacitance $pin: the output is driven in state $levels"
            }
            foreach edge {rise fall} {
                lappend cases [dict create levels $levels mover $pin edge $edge pins [list $pin] edges [dict create $pin $edge]]
            }
        }
    } else {
        foreach key {complement same} {
            if {[dict exists $cell pins $pin $key]} {
                set pin [dict get $cell pins $pin $key]
            }
        }
        # The move may pass outside the legal states, as WL does over lines at the stored
        # levels. The inner node check fails a move that writes a cell with inner nodes.
        set group [char::describe::group $cell $pin]
        foreach levels [char::describe::states $cell [list $pin] $when any] {
            foreach edge {rise fall} {
                set edges {}
                foreach member $group {
                    dict set edges $member [expr {[char::describe::polarity $cell $member] ? $edge : [Opposite $edge]}]
                }
                lappend cases [dict create levels $levels mover $pin edge $edge pins $group edges $edges]
            }
        }
    }
    if {[llength $cases] == 0} {
        error "capacitance $pin: no state satisfies \"$when\""
    }
    return $cases
}

proc char::plan::LeakageCases {cell} {
    set inputs [char::describe::inputs $cell]
    set states [char::describe::states $cell {}]
    set cases {}
    if {[llength [dict get $cell leakage]] == 0} {
        foreach levels $states {
            lappend cases [dict create levels $levels when [char::logic::when $inputs [char::describe::complete $cell $levels]]]
        }
        return $cases
    }
    foreach when [dict get $cell leakage] {
        set matches [char::describe::states $cell {} $when]
        if {[llength $matches] != 1} {
            error "leakage state \"$when\" must name exactly one legal state, not [llength $matches]"
        }
        lappend cases [dict create levels [lindex $matches 0] when $when]
    }
    return $cases
}

proc char::plan::PowerCases {cell entry} {
    set pin [dict get $entry pin]
    if {[dict exists $cell pins $pin complement]} {
        error "power $pin: give the independent input of the pair"
    }
    set cases {}
    foreach levels [char::describe::states $cell [list $pin] [dict get $entry when]] {
        foreach edge {rise fall} {
            lassign [Levels $pin $edge] before after
            foreach output [char::describe::outputs $cell] {
                set first [char::describe::output $cell $output [dict merge $levels $before]]
                set second [char::describe::output $cell $output [dict merge $levels $after]]
                if {!([lindex $first 1] && [lindex $second 1]) && $first ne $second} {
                    error "power $pin: output $output moves in state $levels"
                }
            }
            lappend cases [dict create levels $levels mover $pin edge $edge]
        }
    }
    if {[llength $cases] == 0} {
        error "power $pin: no state satisfies \"[dict get $entry when]\""
    }
    return $cases
}

# Every run of a cell, in a fixed order
proc char::plan::runs {cell} {
    set runs {}
    set names {}
    foreach arc [dict get $cell arcs] {
        set name [dict get $arc related]_[dict get $arc output]_[dict get $arc type]
        set base $name
        set count 1
        while {$name in $names} {
            set name ${base}_[incr count]
        }
        lappend names $name
        lappend runs [dict create name $name kind arc arc $arc cases [ArcCases $cell $arc]]
    }
    foreach entry [dict get $cell capacitance] {
        set name capacitance_[dict get $entry pin]
        if {$name in $names} {
            error "capacitance [dict get $entry pin] is described twice"
        }
        lappend names $name
        lappend runs [dict create name $name kind capacitance entry $entry cases [CapacitanceCases $cell $entry]]
    }
    lappend runs [dict create name leakage kind leakage cases [LeakageCases $cell]]
    foreach entry [dict get $cell power] {
        set name power_[dict get $entry pin]
        if {$name in $names} {
            error "power [dict get $entry pin] is described twice"
        }
        lappend names $name
        lappend runs [dict create name $name kind power entry $entry cases [PowerCases $cell $entry]]
    }
    if {[dict size [dict get $cell latch]]} {
        lappend runs {*}[char::latch::runs $cell]
    }
    return $runs
}

proc char::plan::run {cell name} {
    foreach run [runs $cell] {
        if {[dict get $run name] eq $name} {
            return $run
        }
    }
    error "cell [dict get $cell name] has no run $name"
}
