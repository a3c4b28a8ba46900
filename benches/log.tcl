# Figures of an ngspice log, shared by the benches' judges

namespace eval bench {}

# Values by name of the lines "name = number" whose name the keep command accepts.
# meas appends its trig and targ or from and to times, which are dropped.
proc bench::values {path keep} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        if {![{*}$keep $name]} {
            continue
        }
        if {![regexp {^\s*(\S+)((\s+[a-z]+=\s*\S+)*)\s*$} $rest -> text]} {
            error "$path:$number: cannot read \"[string trim $line]\""
        }
        set value [char::results::Value $text "$path:$number $name"]
        if {[dict exists $values $name]} {
            error "$path:$number: $name printed twice"
        }
        dict set values $name $value
    }
    return $values
}

proc bench::missing {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend result $name
        }
    }
    return $result
}

# Levels further than rail times vdd from the rail they must sit on, as
# name, level and expected rail; checks holds each name with its rail, 0 or 1
proc bench::off_rail {values checks vdd rail} {
    set wrong {}
    foreach {name level} $checks {
        set value [dict get $values $name]
        set target [expr {$level * $vdd}]
        if {abs($value - $target) > $rail * $vdd} {
            lappend wrong [list $name $value $target]
        }
    }
    return $wrong
}

proc bench::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc bench::vdd {} {
    set vdd [environment SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a voltage"
    }
    return $vdd
}
