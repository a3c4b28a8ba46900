# Corners from the locked limits file

namespace eval char::corners {}

proc char::corners::ParseValue {text line} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    error "limits line $line: cannot read value \"$text\""
}

# Corner tables in file order
proc char::corners::read {path} {
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set result {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                lappend result [Check $current $path]
            }
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $text -> key value]} {
            error "$path:$number: cannot read corner line \"$text\""
        }
        if {$key ni {name process vdd temp res cap}} {
            error "$path:$number: corner key $key is not known here"
        }
        dict set current $key [ParseValue $value $path:$number]
    }
    if {$current ne ""} {
        lappend result [Check $current $path]
    }
    if {[llength $result] == 0} {
        error "$path holds no \[\[corner\]\]"
    }
    return $result
}

proc char::corners::Check {corner path} {
    set line [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:$line: corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path:$line: corner $key is not a number"
        }
    }
    if {[dict exists $corner res] != [dict exists $corner cap]} {
        error "$path:$line: corner gives one of res and cap without the other"
    }
    if {[dict exists $corner res]} {
        set pair [list [dict get $corner res] [dict get $corner cap]]
        if {$pair ni {{high high} {low low}}} {
            error "$path:$line: res and cap must be both high or both low, not $pair"
        }
    }
    return [dict remove $corner line]
}

proc char::corners::find {path name} {
    foreach corner [read $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in $path"
}

# Condition name as the kit writes it, e.g. tt_025C_1v80 or ff_n40C_1v95
proc char::corners::condition {corner} {
    set temp [dict get $corner temp]
    if {$temp != round($temp)} {
        error "corner temperature $temp is not whole"
    }
    set temp [expr {round($temp)}]
    if {$temp < 0} {
        set degrees n[format %02d [expr {-$temp}]]
    } else {
        set degrees [format %03d $temp]
    }
    set volts [string map {. v} [format %.2f [dict get $corner vdd]]]
    return "[dict get $corner process]_${degrees}C_$volts"
}
