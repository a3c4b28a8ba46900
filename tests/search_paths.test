package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool [file join $root tools search_paths.tcl]
set cases [file join $root tests cases search_paths]
set liberty [file join $root lib rugged_match__tt_025C_1v80.lib]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests search_paths [pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok sta] eq ""} {
    error "the search path tests need OpenSTA (sta)"
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit code and the tool's own lines; settings given as "" are left out
proc search {args} {
    global tool liberty cases root
    set settings [dict merge [dict create \
        SEARCH_NETLIST [file join $root tests cases char soft_bit.v] SEARCH_TOP soft_bit \
        SEARCH_LIBERTY $liberty SEARCH_SDC [file join $cases bit.sdc] \
        SEARCH_OUTPUTS MATCH SEARCH_KEYS {IN1 IN2} SEARCH_SPEF ""] $args]
    set command [list env -u SEARCH_SPEF]
    dict for {name value} $settings {
        if {$value ne ""} {
            lappend command $name=$value
        }
    }
    set code 0
    if {[catch {exec {*}$command sta -no_init -exit $tool 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set lines [regexp -all -inline -line {^(?:MATCH|search_paths).*$} $output]
    return [list $code $lines]
}

test search_paths-1 {both keys of a soft-word bit reach MATCH through their own group} -body {
    lassign [search] code lines
    list $code [llength $lines] \
        [string match "MATCH from IN1: worst IN1, arrival *, slack * ns, through g1/Y (rm_group1), combine/Y (rm_nand4_1), word/Y (rm_nor2_1)" [lindex $lines 0]] \
        [string match "MATCH from IN2: worst IN2, arrival *, slack * ns, through g2/Y (rm_group2), combine/Y (rm_nand4_1), word/Y (rm_nor2_1)" [lindex $lines 1]]
} -result {0 2 1 1}

test search_paths-2 {groups whose key arcs start at WL leave both keys with no timed path} -body {
    set text [slurp $liberty]
    set count [regsub -all {related_pin : "IN([12])";} $text {related_pin : "WL";} text]
    set copy [spill [file join $scratch keyless.lib] $text]
    list [expr {$count > 0}] [search SEARCH_LIBERTY $copy]
} -result {1 {1 {{search_paths: no timed path from IN1 to MATCH, IN2 to MATCH}}}}

test search_paths-3 {a key or output that is not in the netlist cannot run} -body {
    list [search SEARCH_KEYS {IN1 KEY}] [lindex [search SEARCH_OUTPUTS MISS] 1]
} -match glob -result {{2 {{MATCH from IN1: *} {search_paths: no port matches KEY*}}} {{search_paths: no port matches MISS}}}

test search_paths-4 {an unset setting cannot run} -body {
    search SEARCH_SDC ""
} -result {2 {{search_paths: SEARCH_SDC is not set}}}

test search_paths-5 {a missing netlist cannot run} -body {
    search SEARCH_NETLIST [file join $scratch absent.v]
} -match glob -result {2 {{search_paths: */absent.v: no such file}}}

test search_paths-6 {a missing parasitics file cannot run} -body {
    search SEARCH_SPEF [file join $scratch absent.spef]
} -match glob -result {2 {{search_paths: */absent.spef: no such file}}}

test search_paths-7 {a netlist whose top is not there cannot run} -body {
    search SEARCH_TOP nokit_top
} -match glob -result {2 {{search_paths: link_design nokit_top: *}}}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
