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
        if {$type ni {point charge leakage}} {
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
            set table [Collect $records charge {case pin} {charge standing window} $path]
            foreach case $cases {
                foreach pin [dict get [lindex [dict get $run cases] $case] pins] {
                    lappend keys [list $case $pin]
                }
            }
        }
        leakage {
            set table [Collect $records leakage {case} {power} $path]
            foreach case $cases {
                lappend keys [list $case]
            }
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
