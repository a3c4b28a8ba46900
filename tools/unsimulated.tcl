# Delay arcs of the named cells that a sign-off report left unsimulated

package require json
package require huddle::json

namespace eval unsimulated {
    # Places that are not delay arcs: the first word after the cell
    variable others {capacitance energy leakage setup hold pulse recovery removal}
}

proc unsimulated::report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Each of these readers lets some broken text through, so all three must accept it
    if {[catch {huddle::json2huddle $text} report] || ![json::validate $text]
            || [catch {llength [json::many-json2dict $text]} count] || $count != 1} {
        error "$path is not JSON"
    }
    return $report
}

proc unsimulated::Node {report path what} {
    if {[catch {huddle type $report {*}$path} type]} {
        error "report has no $what"
    }
    return $type
}

# Notes and item names of the arcs check
proc unsimulated::arcs {report} {
    if {[Node $report checks "checks"] ne "dict"} {
        error "report has no checks"
    }
    if {[Node $report {checks arcs} "arcs check"] ne "dict"} {
        error "report has no arcs check"
    }
    set result {}
    foreach key {notes items} {
        if {[Node $report [list checks arcs $key] "arcs $key"] ne "list"} {
            error "arcs $key is not a list"
        }
        set values {}
        set count [huddle llength [huddle get $report checks arcs $key]]
        for {set index 0} {$index < $count} {incr index} {
            set path [list checks arcs $key $index]
            if {$key eq "items"} {
                if {[Node $report $path "arcs item"] ne "dict" || [Node $report [concat $path name] "item name"] ne "string"} {
                    error "arcs item $index has no name"
                }
                lappend path name
            } elseif {[Node $report $path "arcs note"] ne "string"} {
                error "arcs note $index is not text"
            }
            lappend values [huddle get_stripped $report {*}$path]
        }
        dict set result $key $values
    }
    return $result
}

# Places a note lists as not simulated, and whether the list is cut off
proc unsimulated::places {note} {
    if {![regexp -nocase {not simulated[^:]*:\s*(.*)$} $note -> list]} {
        return {places {} cut 0}
    }
    set cut [regsub {\s+and \d+ more\s*$} $list "" list]
    set places {}
    foreach place [split $list ,] {
        set place [string trim $place]
        if {$place ne ""} {
            lappend places $place
        }
    }
    return [dict create places $places cut $cut]
}

# delay, other, or unknown for a place of the cell
proc unsimulated::kind {place cell} {
    variable others
    set head "$cell "
    if {![string equal -length [string length $head] $head $place]} {
        return ""
    }
    set rest [string range $place [string length $head] end]
    if {[regexp {^[^\s/@~-]+-[^\s/@~]+(@[^\s/~]+)?(~[^\s/]+)?/(rise|fall)$} $rest]} {
        return delay
    }
    if {[lindex [split $rest /] 0] in $others} {
        return other
    }
    return unknown
}

# Problems for the named cells, and their delay items by corner
proc unsimulated::check {arcs cells} {
    set problems {}
    foreach note [dict get $arcs notes] {
        set listed [places $note]
        foreach cell $cells {
            set delays {}
            set unknown {}
            set named 0
            foreach place [dict get $listed places] {
                switch -- [kind $place $cell] {
                    delay {lappend delays $place}
                    unknown {lappend unknown $place}
                    other {}
                    default {continue}
                }
                set named 1
            }
            if {[llength $delays]} {
                lappend problems "$cell: delay arcs not simulated: [join $delays {, }]"
            }
            if {[llength $unknown]} {
                lappend problems "$cell: places not simulated that are not understood: [join $unknown {, }]"
            }
            if {$named && [dict get $listed cut]} {
                lappend problems "$cell: a note names its places and is cut off, so more may be delay arcs: $note"
            }
            # Under vectors signoff leaves constraints to the constraints bench and says so
            set constraints [regexp -nocase {^constraints were not simulated\M} $note]
            if {!$named && !$constraints && [string match -nocase "*not simulated*" $note] && [lsearch -exact [regexp -all -inline {[^\s,:;()]+} $note] $cell] >= 0} {
                lappend problems "$cell: a note on what is not simulated names it in a way not understood: $note"
            }
        }
    }

    # Corners of every arcs item
    set corners {}
    set counts {}
    foreach name [dict get $arcs items] {
        set parts [split $name /]
        if {[llength $parts] < 3} {
            continue
        }
        lassign $parts cell corner kind
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$kind eq "delay"} {
            dict incr counts $cell/$corner
        }
    }
    set found {}
    foreach cell $cells {
        set total 0
        set missing {}
        set counted {}
        foreach corner $corners {
            set count [expr {[dict exists $counts $cell/$corner] ? [dict get $counts $cell/$corner] : 0}]
            incr total $count
            lappend counted "$corner $count"
            if {$count == 0} {
                lappend missing $corner
            }
        }
        if {$total == 0} {
            lappend problems "$cell: no delay item in the arcs check"
        } elseif {[llength $missing]} {
            lappend problems "$cell: no delay item at [join $missing {, }]"
        }
        dict set found $cell "$cell: $total delay items ([join $counted {, }])"
    }
    return [dict create problems $problems found $found]
}

proc unsimulated::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh tools/unsimulated.tcl REPORT CELL ?CELL ...?"
    }
    set cells [lrange $arguments 1 end]
    set result [check [arcs [report [lindex $arguments 0]]] $cells]
    foreach cell $cells {
        puts [dict get $result found $cell]
    }
    foreach problem [dict get $result problems] {
        puts stderr $problem
    }
    return [expr {[llength [dict get $result problems]] > 0}]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {unsimulated::main $argv} status]} {
        puts stderr "unsimulated: $status"
        exit 1
    }
    exit $status
}
