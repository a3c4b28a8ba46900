# Judging of the joint bench: storage and match levels, then the key-edge figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char results.tcl]
source [file join $root benches log.tcl]

namespace eval joint {
    # Writes in deck order with the bit each one stores, read after WL falls and
    # while it is still high
    variable writes {
        init 0 w1_early 1 w0_early 0 w1_late2 1 w0_late2 0 w1_late1 1 w0_late1 0
        w1_early_during 1 w0_early_during 0 w1_late2_during 1 w0_late2_during 0
        w1_late1_during 1 w0_late1_during 0
    }
    # Storage nodes with their level while the bit is 1
    variable nodes {a 1 b 0 c 1 d 0}
    variable codes {00 01 10 11}
    # Key edges: stored bit, and the edge of Y
    variable edges {q1_fall q1_rise q0_rise q0_fall}
    variable stages {
        ours {supply vpwr keys {in1 in2}}
        ref {supply vref keys {key}}
    }

    # A level counts when it is this share of vdd from its rail or closer
    variable rail 0.1
    # The deck's supply may differ from SIGNOFF_VDD by this share
    variable supply 0.01
}

# Names the deck prints

proc joint::checks {} {
    variable writes
    variable nodes
    variable codes
    set result {}
    foreach {write data} $writes {
        foreach {node level} $nodes {
            lappend result ${write}_$node [expr {$data ? $level : !$level}]
        }
    }
    foreach bit {1 0} {
        foreach code $codes {
            lassign [split $code ""] in1 in2
            lappend result y_q${bit}_k$code [expr {$bit ? !$in2 : !$in1}]
        }
    }
    return $result
}

proc joint::IsCheck {name} {
    return [regexp {^(init|w[0-9]\w*)_[a-z]$|^y_\w+$} $name]
}

proc joint::measures {} {
    variable edges
    variable stages
    set result {supply_v window_s}
    foreach edge $edges {
        dict for {stage parts} $stages {
            lappend result ${stage}_${edge}_s
            lappend result ${stage}_${edge}_c_[dict get $parts supply]
            foreach key [dict get $parts keys] {
                lappend result ${stage}_${edge}_c_$key
            }
            lappend result ${stage}_${edge}_a_[dict get $parts supply]
        }
    }
    return $result
}

# Values by name from an ngspice log, with every check exactly once
proc joint::read {path} {
    set expected [dict keys [checks]]
    set values [bench::values $path [list joint::Wanted [concat $expected [measures]]]]

    set found 0
    set unknown {}
    foreach name [dict keys $values] {
        if {[IsCheck $name]} {
            incr found
            if {$name ni $expected} {
                lappend unknown $name
            }
        }
    }
    if {[llength $unknown]} {
        error "$path: $found checks where [llength $expected] were expected, unknown [join $unknown {, }]"
    }
    set missing [bench::missing $values $expected]
    if {[llength $missing]} {
        error "$path: no value for [join $missing {, }]"
    }
    return $values
}

proc joint::Wanted {wanted name} {
    return [expr {$name in $wanted || [IsCheck $name]}]
}

# Checks that miss their rail, as name, level and expected rail
proc joint::judge {values vdd} {
    variable rail
    return [bench::off_rail $values [checks] $vdd $rail]
}

# A delay past its edge's window was measured on a later edge
proc joint::delays {values} {
    variable edges
    variable stages
    set window [dict get $values window_s]
    foreach edge $edges {
        foreach stage [dict keys $stages] {
            set delay [dict get $values ${stage}_${edge}_s]
            if {$delay <= 0 || $delay >= $window} {
                error "${stage}_${edge}_s $delay s is not inside its window of $window s"
            }
        }
    }
}

proc joint::slower {values stage edge} {
    return [expr {max([dict get $values ${stage}_q0_${edge}_s], [dict get $values ${stage}_q1_${edge}_s])}]
}

# Energy of one key edge. A source delivers the negative of its integrated current.
# A key source counts only what it delivers, because a driver takes no supply
# charge to pull a line down. Leakage is the supply current before the edge.
proc joint::energy {values stage edge vdd} {
    variable stages
    set window [dict get $values window_s]
    if {$window <= 0} {
        error "window_s $window is not a time"
    }
    set supply [dict get $stages $stage supply]
    set charge [expr {-[dict get $values ${stage}_${edge}_c_$supply]}]
    foreach key [dict get $stages $stage keys] {
        set charge [expr {$charge + max(0.0, -[dict get $values ${stage}_${edge}_c_$key])}]
    }
    set leakage [expr {-[dict get $values ${stage}_${edge}_a_$supply] * $window}]
    return [expr {$vdd * ($charge - $leakage)}]
}

proc joint::main {} {
    variable supply
    variable edges
    set vdd [bench::vdd]
    set path [file join [bench::environment SIGNOFF_DIR] run.log]
    set values [read $path]

    # Wrong levels are listed before any other fault stops the run, to help find it
    set wrong [judge $values $vdd]
    foreach item $wrong {
        lassign $item name value target
        puts [format "wrong: %s at %.4f V, expected %.4f V" $name $value $target]
    }
    char::results::log $path
    set missing [bench::missing $values [measures]]
    if {[llength $missing]} {
        error "$path: no value for [join $missing {, }]"
    }
    set level [dict get $values supply_v]
    if {abs($level - $vdd) > $supply * $vdd} {
        error "the deck's supply is $level V where SIGNOFF_VDD is $vdd V"
    }
    delays $values

    foreach stage {ours ref} {
        set line "$stage:"
        foreach edge $edges {
            append line [format "  %s %.1f ps %.2f fJ" $edge [expr {[dict get $values ${stage}_${edge}_s] * 1e12}] \
                [expr {[energy $values $stage $edge $vdd] * 1e15}]]
        }
        puts $line
    }

    # Delays of the slower stored state, energy the mean of the four key edges
    puts "failures = [llength $wrong]"
    foreach {stage name} {ours key ref ref} {
        foreach edge {rise fall} {
            puts [format "%s_%s_ps = %.2f" $name $edge [expr {[slower $values $stage $edge] * 1e12}]]
        }
        set total 0.0
        foreach edge $edges {
            set total [expr {$total + [energy $values $stage $edge $vdd]}]
        }
        puts [format "%s_energy_fj = %.3f" $name [expr {$total / [llength $edges] * 1e15}]]
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {joint::main} message]} {
        puts stderr "joint: $message"
        exit 1
    }
}
