# Verilog model of a cell, with specify delays from the centre of its typical Liberty tables

set folder [file dirname [file normalize [info script]]]
foreach part {logic describe liberty} {
    source [file join $folder $part.tcl]
}

namespace eval char::verilog {}

# Centre entry of a table, in ns
proc char::verilog::centre {table} {
    set rows [char::liberty::values $table]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    set value [lindex $row [expr {[llength $row] / 2}]]
    if {$value < 0} {
        error "centre of [lindex $table 0] is negative: $value"
    }
    return [format %.6g $value]
}

proc char::verilog::Timing {pin related type} {
    set found {}
    foreach timing [char::liberty::children $pin timing] {
        if {[char::liberty::attribute $timing related_pin] eq $related
                && [char::liberty::attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "pin [lindex $pin 1] has [llength $found] $type arcs from $related"
    }
    return [lindex $found 0]
}

proc char::verilog::Delay {timing name} {
    set tables [char::liberty::children $timing $name]
    if {[llength $tables] != 1} {
        error "arc from [char::liberty::attribute $timing related_pin] has [llength $tables] $name tables"
    }
    return [centre [lindex $tables 0]]
}

# Specify lines of one output pin
proc char::verilog::Paths {cell pin} {
    set output [lindex $pin 1 0]
    set lines {}
    set related {}
    foreach timing [char::liberty::children $pin timing] {
        set name [char::liberty::attribute $timing related_pin]
        if {$name ni $related} {
            lappend related $name
        }
    }
    foreach name $related {
        set types {}
        foreach timing [char::liberty::children $pin timing] {
            if {[char::liberty::attribute $timing related_pin] eq $name} {
                lappend types [char::liberty::attribute $timing timing_type]
            }
        }
        if {[lsort $types] eq "combinational"} {
            set timing [Timing $pin $name combinational]
            set delays [list [Delay $timing cell_rise] [Delay $timing cell_fall]]
        } elseif {[lsort $types] in {rising_edge falling_edge}} {
            set type [lindex $types 0]
            set timing [Timing $pin $name $type]
            set delays [list [Delay $timing cell_rise] [Delay $timing cell_fall]]
            set edge [dict get {rising_edge posedge falling_edge negedge} $type]
            lappend lines "        ($edge $name => ($output [Polarity $cell $output]: [dict get $cell latch data])) = ([join $delays {, }]);"
            continue
        } elseif {[lsort $types] eq "three_state_disable three_state_enable"} {
            set enable [Timing $pin $name three_state_enable]
            set disable [Timing $pin $name three_state_disable]
            set rise [Delay $enable cell_rise]
            set fall [Delay $enable cell_fall]
            # Order of six delays: 01 10 0z z1 1z z0
            set delays [list $rise $fall [Delay $disable cell_rise] $rise [Delay $disable cell_fall] $fall]
        } else {
            error "no Verilog path for arcs [lsort $types] from $name to $output"
        }
        lappend lines "        ($name => $output) = ([join $delays {, }]);"
    }
    return $lines
}

# Sign of a latch output against its data
proc char::verilog::Polarity {cell output} {
    set function [string trim [dict get $cell pins $output function]]
    lassign [char::describe::stored $cell] state complement
    if {$function eq $state} {
        return +
    }
    if {$function eq $complement} {
        return -
    }
    error "output $output of a latch is neither [join [char::describe::stored $cell] { nor }]"
}

# Largest entry of the tables of a timing group, in ns
proc char::verilog::largest {timing names} {
    set result ""
    foreach name $names {
        foreach table [char::liberty::children $timing $name] {
            foreach row [char::liberty::values $table] {
                foreach value $row {
                    if {$result eq "" || $value > $result} {
                        set result $value
                    }
                }
            }
        }
    }
    if {$result eq ""} {
        error "timing group of [char::liberty::attribute $timing timing_type] has no $names"
    }
    return [format %.6g $result]
}

# Timing checks of an input pin: setup and hold on the closing edge, and the pulse width
proc char::verilog::Checks {pin} {
    set name [lindex $pin 1 0]
    set lines {}
    foreach timing [char::liberty::children $pin timing] {
        set type [char::liberty::attribute $timing timing_type]
        set related [char::liberty::attribute $timing related_pin]
        switch -- $type {
            setup_falling {
                lappend lines "        \$setup($name, negedge $related, [largest $timing {rise_constraint fall_constraint}]);"
            }
            hold_falling {
                lappend lines "        \$hold(negedge $related, $name, [largest $timing {rise_constraint fall_constraint}]);"
            }
            min_pulse_width {
                lappend lines "        \$width(posedge $related, [largest $timing rise_constraint]);"
            }
            default {
                error "no Verilog check for $type of $name"
            }
        }
    }
    return $lines
}

proc char::verilog::text {cell library} {
    set name [dict get $cell name]
    set found {}
    foreach group [char::liberty::children $library cell $name] {
        lappend found $group
    }
    if {[llength $found] != 1} {
        error "Liberty [lindex $library 1 0] holds [llength $found] cells $name"
    }
    set liberty [lindex $found 0]

    set ports [dict keys [dict get $cell pins]]
    set lines {}
    lappend lines "// Generated by char/verilog.tcl from the tt Liberty [lindex $library 1 0]; do not edit."
    lappend lines "`timescale 1ns/1ps"
    lappend lines ""
    lappend lines "module $name ([join $ports {, }]);"
    dict for {pin description} [dict get $cell pins] {
        set pins [char::liberty::children $liberty pin $pin]
        if {[llength $pins] != 1} {
            error "Liberty cell $name has no pin $pin"
        }
        set direction [char::liberty::attribute [lindex $pins 0] direction]
        if {$direction ne [dict get $description direction]} {
            error "pin $pin is $direction in Liberty and [dict get $description direction] in the description"
        }
        lappend lines "    $direction $pin;"
    }
    lappend lines ""
    if {[dict get $cell logic] eq "none"} {
        lappend lines "    // No logic of its own: ports and directions only"
        lappend lines "endmodule"
        return [join $lines \n]\n
    }
    foreach line [split [dict get $cell verilog] \n] {
        lappend lines "    [string trim $line]"
    }
    lappend lines ""
    lappend lines "    specify"
    foreach output [char::describe::outputs $cell] {
        set pins [char::liberty::children $liberty pin $output]
        if {[llength $pins] != 1} {
            error "Liberty cell $name has no pin $output"
        }
        lappend lines {*}[Paths $cell [lindex $pins 0]]
    }
    foreach input [char::describe::inputs $cell] {
        set pins [char::liberty::children $liberty pin $input]
        if {[llength $pins] != 1} {
            error "Liberty cell $name has no pin $input"
        }
        lappend lines {*}[Checks [lindex $pins 0]]
    }
    lappend lines "    endspecify"
    lappend lines "endmodule"
    return [join $lines \n]\n
}

proc char::verilog::write {cell libertypath out} {
    set channel [open $libertypath]
    set library [char::liberty::parse [read $channel]]
    close $channel
    set text [text $cell $library]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create]
    foreach {key value} $argv {
        dict set options $key $value
    }
    if {[lsort [dict keys $options]] ne {--cell --liberty --out}} {
        puts stderr "usage: tclsh char/verilog.tcl --liberty TT.lib --cell NAME --out FILE"
        exit 2
    }
    if {[catch {
        char::verilog::write [char::describe::load [dict get $options --cell]] \
            [dict get $options --liberty] [dict get $options --out]
    } message]} {
        puts stderr "char verilog: $message"
        exit 1
    }
}
