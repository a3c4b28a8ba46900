# Judging of the path bench: MATCH and storage levels, then delay and leakage of both sides

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char results.tcl]
source [file join $root benches log.tcl]
source [file join $root benches path_deck.tcl]

namespace eval path {
    variable sides {ours ref}
    # A level counts when it is this share of vdd from its rail or closer
    variable rail 0.1
    # The deck's supply may differ from SIGNOFF_VDD by this share
    variable supply 0.01
}

# Levels the deck prints, each with the rail it must sit on
proc path::checks {} {
    variable bits
    variable sides
    variable first_word
    variable leakage_states
    set result {}
    foreach phase {1 2} {
        foreach side $sides {
            lappend result ${side}_start$phase 1
        }
    }
    foreach edge [edges] {
        lassign $edge phase index miss
        foreach side $sides {
            lappend result ${side}_[Edge $phase $index $miss]_v [expr {!$miss}]
        }
    }
    set number 0
    foreach {word key} $leakage_states {
        lappend result leak${number}_match [expr {$word == $key}] leak${number}_rmatch [expr {$word == $key}]
        for {set index 0} {$index < $bits} {incr index} {
            set stored [bit $word $index]
            lappend result leak${number}_b$index [expr {!$stored}] leak${number}_q$index $stored
        }
        incr number
    }
    return $result
}

proc path::measures {} {
    variable sides
    variable leakage_states
    set result {supply_v slot_s}
    foreach edge [edges] {
        lassign $edge phase index miss
        foreach side $sides {
            lappend result ${side}_[Edge $phase $index $miss]_s
        }
    }
    for {set number 0} {$number < [llength $leakage_states] / 2} {incr number} {
        foreach side $sides {
            lappend result leak${number}_${side}_a
        }
    }
    return $result
}

# Values by name from an ngspice log; every name the bench needs exactly once
proc path::read {path} {
    set wanted [concat [dict keys [checks]] [measures]]
    set values [bench::values $path [list path::Wanted $wanted]]
    set missing [bench::missing $values $wanted]
    if {[llength $missing]} {
        error "$path: no value for [join [lrange $missing 0 9] {, }][expr {[llength $missing] > 10 ? " and [expr {[llength $missing] - 10}] more" : ""}]"
    }
    return $values
}

proc path::Wanted {wanted name} {
    return [expr {$name in $wanted}]
}

# Levels off their rail, as name, level and expected rail
proc path::judge {values vdd} {
    variable rail
    return [bench::off_rail $values [checks] $vdd $rail]
}

# Worst delay of a side, over the edges whose name matches, as {seconds name}
proc path::worst {values side {pattern *}} {
    set slot [dict get $values slot_s]
    set result {}
    foreach edge [edges] {
        lassign $edge phase index miss
        set name [Edge $phase $index $miss]
        if {![string match $pattern $name]} {
            continue
        }
        set delay [dict get $values ${side}_${name}_s]
        if {$delay <= 0 || $delay >= $slot} {
            error "${side}_${name}_s $delay s is not inside its slot of $slot s"
        }
        if {$result eq "" || $delay > [lindex $result 0]} {
            set result [list $delay $name]
        }
    }
    if {$result eq ""} {
        error "no edge of $side matches $pattern"
    }
    return $result
}

# Mean supply current of a side over the leakage states
proc path::leakage {values side} {
    variable leakage_states
    set count [expr {[llength $leakage_states] / 2}]
    set total 0.0
    for {set number 0} {$number < $count} {incr number} {
        set current [dict get $values leak${number}_${side}_a]
        if {$current <= 0} {
            error "leak${number}_${side}_a $current A: a supply that delivers no current"
        }
        set total [expr {$total + $current}]
    }
    return [expr {$total / $count}]
}

proc path::main {} {
    variable supply
    variable sides
    set vdd [bench::vdd]
    set path [file join [bench::environment SIGNOFF_DIR] run.log]
    char::results::log $path
    set values [read $path]
    set level [dict get $values supply_v]
    if {abs($level - $vdd) > $supply * $vdd} {
        error "the deck's supply is $level V where SIGNOFF_VDD is $vdd V"
    }
    set wrong [judge $values $vdd]
    foreach item $wrong {
        lassign $item name value target
        puts [format "wrong: %s at %.4f V, expected %.4f V" $name $value $target]
    }
    if {[llength $wrong]} {
        error "[llength $wrong] levels off their rail"
    }

    # MATCH falls on a miss edge and rises on a match edge
    foreach side $sides {
        lassign [worst $values $side] delay name
        lassign [worst $values $side *_miss] fall
        lassign [worst $values $side *_match] rise
        puts [format "%s: worst %.1f ps (%s), MATCH rise %.1f ps, fall %.1f ps, leakage %.2f pA" \
            $side [expr {$delay * 1e12}] $name [expr {$rise * 1e12}] [expr {$fall * 1e12}] [expr {[leakage $values $side] * 1e12}]]
    }
    set ours [lindex [worst $values ours] 0]
    set ref [lindex [worst $values ref] 0]
    puts [format "ours_delay_ps = %.2f" [expr {$ours * 1e12}]]
    puts [format "ref_delay_ps = %.2f" [expr {$ref * 1e12}]]
    puts [format "delay_ratio = %.4f" [expr {$ours / $ref}]]
    set ours [leakage $values ours]
    set ref [leakage $values ref]
    puts [format "ours_leakage_pa = %.3f" [expr {$ours * 1e12}]]
    puts [format "ref_leakage_pa = %.3f" [expr {$ref * 1e12}]]
    puts [format "leakage_ratio = %.4f" [expr {$ours / $ref}]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {path::main} message]} {
        puts stderr "path: $message"
        exit 1
    }
}
