# Results of ngspice runs: the log's error lines, and one record a line in results.txt

namespace eval char::results {
    variable failures {
        {(?i)\merror\M}
        {(?i)simulation aborted}
        {(?i)timestep too small}
        {(?i)\mfailed\M}
        {(?i)\mignored\M}
        {(?i)singular matrix}
    }
}

# Error lines of an ngspice log
proc char::results::log {path} {
    variable failures
    if {![file readable $path]} {
        error "no ngspice log $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set bad {}
    foreach line $lines {
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                lappend bad [string trim $line]
                break
            }
        }
    }
    if {[llength $bad]} {
        error "$path: ngspice reports [llength $bad] error lines, first: [lindex $bad 0]"
    }
}

proc char::results::Value {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: \"$text\" is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) == Inf} {
        error "$where: \"$text\" is out of range"
    }
    return $value
}

# Records of a results file
proc char::results::read {path cell corner run} {
    if {![file readable $path]} {
        error "no results file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set header "begin $cell $corner $run"
    if {[lindex $lines 0] ne $header} {
        error "$path: first line is not \"$header\""
    }
    if {[lindex $lines end] ne "end" || [llength $lines] < 2} {
        error "$path: the run did not finish"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        set where "$path:$number"
        set words [split [string trim $line] " "]
        set type [lindex $words 0]
        if {$type eq "unsettled"} {
            error "$where: output did not settle ([lrange $words 1 end])"
        }
        if {$type ni {point charge leakage node search}} {
            error "$where: cannot read \"$line\""
        }
        set fields {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^([a-z_]+)=(.*)$} $word -> key value]} {
                error "$where: cannot read \"$word\""
            }
            if {[dict exists $fields $key]} {
                error "$where: $key given twice"
            }
            if {$key eq "pin"} {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                    error "$where: bad pin name \"$value\""
                }
                dict set fields $key $value
            } else {
                dict set fields $key [Value $value "$where $key"]
            }
        }
        lappend records [list $type $fields]
    }
    return $records
}

# Records by index
proc char::results::Collect {records type keys required path} {
    set result {}
    foreach record $records {
        lassign $record kind fields
        if {$kind ne $type} {
            error "$path: unexpected $kind record"
        }
        set key {}
        foreach name $keys {
            if {![dict exists $fields $name]} {
                error "$path: $type record without $name"
            }
            set value [dict get $fields $name]
            if {$name ne "pin"} {
                set value [expr {int($value)}]
            }
            lappend key $value
        }
        foreach name $required {
            if {![dict exists $fields $name]} {
                error "$path: $type record $key has no $name"
            }
        }
        if {[dict exists $result $key]} {
            error "$path: $type record $key given twice"
        }
        dict set result $key $fields
    }
    return $result
}

proc char::results::Expect {table keys path} {
    foreach key $keys {
        if {![dict exists $table $key]} {
            error "$path: no result for [join $key /]"
        }
    }
    if {[dict size $table] != [llength $keys]} {
        error "$path: [dict size $table] results where [llength $keys] were expected"
    }
}

proc char::results::Range {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

# Results of a run, checked against its plan
proc char::results::table {cell corner run path} {
    set records [read $path [dict get $cell name] [dict get $corner name] [dict get $run name]]
    set cases [Range [llength [dict get $run cases]]]
    set slews [Range [llength [dict get $cell grid slews]]]
    set loads [Range [llength [dict get $cell grid loads]]]
    set keys {}
    switch -- [dict get $run kind] {
        arc {
            set type [dict get $run arc type]
            set required [dict get {
                combinational {delay transition energy leakage window}
                rising_edge {delay transition energy leakage window}
                falling_edge {delay transition energy leakage window}
                three_state_enable {delay transition}
                three_state_disable {delay origin}
            } $type]
            set table [Collect $records point {case slew load} $required $path]
            foreach case $cases {
                foreach slew $slews {
                    foreach load $loads {
                        lappend keys [list $case $slew $load]
                    }
                }
            }
        }
        capacitance {
            set nodes [Split records node]
            set table [Collect $records charge {case pin} {charge standing window} $path]
            Inner $cell $corner $run [Collect $nodes node {case pin} {volts} $path] $path
            foreach case $cases {
                foreach pin [dict get [lindex [dict get $run cases] $case] pins] {
                    lappend keys [list $case $pin]
                }
            }
        }
        leakage {
            set nodes [Split records node]
            set table [Collect $records leakage {case} {power} $path]
            foreach case $cases {
                lappend keys [list $case]
            }
            if {[dict size [dict get $cell latch]]} {
                Held $cell $corner $run [Collect $nodes node {case pin} {volts} $path] $path
            } else {
                Inner $cell $corner $run [Collect $nodes node {case pin} {volts} $path] $path
            }
        }
        pulse - constraint {
            set table [Collect $records search {case related constrained} \
                {top bottom stored_top stored_bottom pass fail runs} $path]
            set points [Range [llength [dict get $cell constraint]]]
            set columns [expr {[dict get $run kind] eq "pulse" ? {0} : $points}]
            foreach case $cases {
                foreach related $points {
                    foreach constrained $columns {
                        lappend keys [list $case $related $constrained]
                    }
                }
            }
            Expect $table $keys $path
            char::latch::bounds $run $table
            return $table
        }
        power {
            set table [Collect $records point {case slew load} {energy leakage window} $path]
            foreach case $cases {
                foreach slew $slews {
                    lappend keys [list $case $slew 0]
                }
            }
        }
    }
    Expect $table $keys $path
    return $table
}

# Records of one type, taken out of the list
proc char::results::Split {name type} {
    upvar 1 $name records
    set found {}
    set rest {}
    foreach record $records {
        if {[lindex $record 0] eq $type} {
            lappend found $record
        } else {
            lappend rest $record
        }
    }
    set records $rest
    return $found
}

# Every stored node of every leakage state within the rail share of its level
proc char::results::Held {cell corner run nodes path} {
    set vdd [dict get $corner vdd]
    set index 0
    foreach case [dict get $run cases] {
        foreach pin [char::describe::outputs $cell] {
            set key [list $index $pin]
            if {![dict exists $nodes $key]} {
                error "$path: no level of $pin in state [dict get $case when]"
            }
            set level [lindex [char::describe::output $cell $pin [dict get $case levels]] 0]
            set volts [dict get $nodes $key volts]
            if {abs($volts - $level * $vdd) > $::char::latch::rail * $vdd} {
                error "$path: state [dict get $case when] is lost, $pin is at $volts V"
            }
        }
        incr index
    }
    if {[dict size $nodes] != $index * [llength [char::describe::outputs $cell]]} {
        error "$path: [dict size $nodes] node levels where [expr {$index * [llength [char::describe::outputs $cell]]}] were expected"
    }
}

# Every inner node at the level of its state when the run ends: after the move in a
# capacitance run, so that a state that writes or fights the cell fails
proc char::results::Inner {cell corner run nodes path} {
    set vdd [dict get $corner vdd]
    set names [char::describe::names [dict get $cell nodes]]
    set index 0
    foreach case [dict get $run cases] {
        set levels [dict get $case levels]
        if {[dict get $run kind] eq "capacitance" && [dict get $cell pins [dict get $case mover] direction] ne "output"} {
            dict set levels [dict get $case mover] [expr {[dict get $case edge] eq "rise"}]
        }
        dict for {name level} [char::describe::nodes $cell $levels] {
            set key [list $index $name]
            if {![dict exists $nodes $key]} {
                error "$path: no level of $name in case $index"
            }
            set volts [dict get $nodes $key volts]
            if {abs($volts - $level * $vdd) > $::char::latch::rail * $vdd} {
                error "$path: case $index leaves $name at $volts V, not at $level"
            }
        }
        incr index
    }
    if {[dict size $nodes] != $index * [llength $names]} {
        error "$path: [dict size $nodes] node levels where [expr {$index * [llength $names]}] were expected"
    }
}
